intent = [("nfet", "CI", "COBAR")]
