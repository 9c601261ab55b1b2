# an inverter with its own p-tap, which the templates do not allow
name = "inv_tapped"
sites = 4
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]
stacks = [
    {"device": "nfet_01v8", "x": 0.92, "gates": ["A"], "columns": ["VGND", "Y"], "width": 0.65},
    {"device": "pfet_01v8", "x": 0.92, "gates": ["A"], "columns": ["VPWR", "Y"], "width": 0.67},
]
gate_contacts = [{"net": "A", "x": 0.92, "y": 1.16, "stack": 0, "gate": 0}]
straps = []
taps = [{"well": "ptap", "net": "VGND", "x": 0.23, "y0": 0.315, "y1": 0.85}]
pins = {}
