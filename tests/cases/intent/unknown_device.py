intent = {
    "define": {"COBAR": "gate of COUT"},
    "drain": [("mosfet", "CI", "COBAR")],
}
