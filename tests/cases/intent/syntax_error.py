intent = {"define": {"COBAR": "gate of COUT"},
