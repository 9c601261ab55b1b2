# inv_1 with its A pad cut back to one access point (0.23, 1.19)
name = "inv_short_pin"
sites = 3
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]
stacks = [
    {"device": "nfet_01v8", "x": 0.46, "gates": ["A"], "columns": ["VGND", "Y"], "width": 0.65},
    {"device": "pfet_01v8", "x": 0.46, "gates": ["A"], "columns": ["VPWR", "Y"], "width": 0.67},
]
gate_contacts = [{"net": "A", "x": 0.46, "y": 1.16, "stack": 0, "gate": 0}]
straps = [
    {"net": "VGND", "layer": "li1", "rects": [(0.375, 0.0, 0.545, 0.895)]},
    {"net": "VPWR", "layer": "li1", "rects": [(0.375, 1.48, 0.545, 2.72)]},
    {"net": "A", "layer": "li1", "rects": [(0.145, 1.075, 0.625, 1.275)]},
    {"net": "Y", "layer": "li1", "rects": [(0.755, 0.255, 1.115, 0.885), (0.755, 1.485, 1.115, 2.465),
                                          (0.945, 0.765, 1.235, 1.485)]},
]
pins = {"A": (0.23, 1.19), "Y": (1.15, 1.19)}
