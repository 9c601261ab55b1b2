# CIN is no net of the layout
intent = {
    "define": {"COBAR": "gate of COUT"},
    "drain": [("nfet", "CIN", "COBAR")],
}
