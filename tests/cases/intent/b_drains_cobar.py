# an intent that fa_1 does not keep: B's nfet is on the rail side of the series branch
intent = {
    "define": {"COBAR": "gate of COUT"},
    "drain": [("nfet", "B", "COBAR")],
}
