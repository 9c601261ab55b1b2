# re8_inv_1 stick description: one gate, sources on the left, Y on the right
name = "inv_1"
sites = 3
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]

# stacks from left to right; column x of the first contact, nets of the columns between the gates
stacks = [
    {"device": "nfet_01v8", "x": 0.46, "gates": ["A"], "columns": ["VGND", "Y"], "width": 0.65},
    {"device": "pfet_01v8", "x": 0.46, "gates": ["A"], "columns": ["VPWR", "Y"], "width": 0.67},
]

# licon centre in the gate contact channel, and the gate it lands on
gate_contacts = [{"net": "A", "x": 0.46, "y": 1.16, "stack": 0, "gate": 0}]

# li1 wires as x0, y0, x1, y1; rails are drawn by the template.
# The rail stubs run out to the A pad's left edge, which cuts their resistance and lets the
# retargeter fit a fourth p contact.
straps = [
    {"net": "VGND", "layer": "li1", "rects": [(0.145, 0.0, 0.545, 0.895)]},
    {"net": "VPWR", "layer": "li1", "rects": [(0.145, 1.48, 0.545, 2.72)]},
    {"net": "A", "layer": "li1", "rects": [(0.145, 1.075, 0.775, 1.275)]},
    {"net": "Y", "layer": "li1", "rects": [(0.755, 0.255, 1.115, 0.885), (0.755, 1.485, 1.115, 2.465),
                                          (0.945, 0.765, 1.235, 1.485)]},
]

# pin labels on li1 at an access-grid point each
pins = {"A": (0.23, 1.19), "Y": (1.15, 1.19)}
