# COBAR is defined through a net that no device touches
intent = {
    "define": {"COBAR": "gate of CARRY"},
    "drain": [("nfet", "CI", "COBAR")],
}
