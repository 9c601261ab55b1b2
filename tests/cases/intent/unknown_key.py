intent = {
    "define": {"COBAR": "gate of COUT"},
    "drains": [("nfet", "CI", "COBAR")],
}
