intent = {
    "define": {"COBAR": "gate of COUT"},
    "drain": [("nfet", "CI")],
}
