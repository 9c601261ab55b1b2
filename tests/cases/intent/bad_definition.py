intent = {
    "define": {"COBAR": "COUT"},
    "drain": [("nfet", "CI", "COBAR")],
}
