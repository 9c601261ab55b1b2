# re8_tap stick description: a p-tap to VGND and an n-tap to VPWR in one site
name = "tap"
sites = 1
ports = ["VGND", "VNB", "VPB", "VPWR"]
outputs = []
stacks = []
gate_contacts = []
straps = []
taps = [
    {"well": "ptap", "net": "VGND", "x": 0.23, "y0": 0.315, "y1": 0.85},
    {"well": "ntap", "net": "VPWR", "x": 0.23, "y0": 1.525, "y1": 2.395},
]
pins = {}
