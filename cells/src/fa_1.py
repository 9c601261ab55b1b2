# re8_fa_1 stick description: 28-transistor complementary full adder, carry stage with CI inner, sum stage reusing COBAR
name = "fa_1"
sites = 19
ports = ["A", "B", "CI", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"]
outputs = ["COUT", "SUM"]

# held by the topology check in re8 and re12: the CI device's drain is COBAR in both networks,
# where COBAR is the net that gates the devices whose drain is COUT
intent = {
    "define": {"COBAR": "gate of COUT"},
    "drain": [("nfet", "CI", "COBAR"), ("pfet", "CI", "COBAR")],
}

# Islands from left to right, a diffusion break between each:
#   SUM inverter | sum stage | carry stage | COUT inverter
# Each pull-up is the series-parallel dual of its pull-down. The sum stage's COBAR gate and the
# carry stage's CI gate face each other across the middle break, where COBAR reaches both.
stacks = [
    {"device": "nfet_01v8", "x": 0.40, "gates": ["SBAR"], "columns": ["SUM", "VGND"], "width": 0.65},
    {"device": "pfet_01v8", "x": 0.40, "gates": ["SBAR"], "columns": ["SUM", "VPWR"], "width": 0.67},
    {"device": "nfet_01v8", "x": 1.38, "gates": ["CI", "A", "B", "B", "A", "CI", "COBAR"],
     "columns": ["sn3", "VGND", "sn3", "VGND", "sn5", "sn4", "SBAR", "sn3"], "width": 0.42,
     "contacts": "11110011"},
    {"device": "pfet_01v8", "x": 1.38, "gates": ["CI", "A", "B", "B", "A", "CI", "COBAR"],
     "columns": ["VPWR", "sp3", "VPWR", "sp3", "sp4", "sp5", "SBAR", "sp3"], "width": 0.42,
     "contacts": "11110011"},
    {"device": "nfet_01v8", "x": 5.12, "gates": ["CI", "A", "B", "B", "A"],
     "columns": ["cn2", "COBAR", "cn1", "VGND", "cn2", "VGND"], "width": 0.42, "contacts": "110111"},
    {"device": "pfet_01v8", "x": 5.12, "gates": ["CI", "A", "B", "B", "A"],
     "columns": ["COBAR", "cp1", "VPWR", "cp1", "cp2", "COBAR"], "width": 0.42, "contacts": "111101"},
    {"device": "nfet_01v8", "x": 7.94, "gates": ["COBAR"], "columns": ["VGND", "COUT"], "width": 0.65},
    {"device": "pfet_01v8", "x": 7.94, "gates": ["COBAR"], "columns": ["VPWR", "COUT"], "width": 0.67},
]

# One row of gate contacts. Each B pair shares a pad on a poly bar. The pads of the sum stage's
# COBAR gate and the carry stage's CI gate sit over the end columns of their islands, and each
# inverter pad sits on the rail side of its gate.
gate_contacts = [
    {"net": "SBAR", "x": 1.00, "y": 1.16, "stack": 0, "gate": 0},
    {"net": "CI", "x": 1.59, "y": 1.16, "stack": 2, "gate": 0},
    {"net": "A", "x": 2.07, "y": 1.16, "stack": 2, "gate": 1},
    {"net": "B", "x": 2.76, "y": 1.16, "stack": 2, "gate": 2},
    {"net": "A", "x": 3.43, "y": 1.16, "stack": 2, "gate": 4},
    {"net": "CI", "x": 3.91, "y": 1.16, "stack": 2, "gate": 5},
    {"net": "COBAR", "x": 4.60, "y": 1.16, "stack": 2, "gate": 6},
    {"net": "CI", "x": 5.12, "y": 1.16, "stack": 4, "gate": 0},
    {"net": "A", "x": 5.83, "y": 1.16, "stack": 4, "gate": 1},
    {"net": "B", "x": 6.50, "y": 1.16, "stack": 4, "gate": 2},
    {"net": "A", "x": 7.15, "y": 1.16, "stack": 4, "gate": 4},
    {"net": "COBAR", "x": 8.05, "y": 1.16, "stack": 6, "gate": 0},
]

# Wiring, net by net. met1 lanes: jumpers over the n contacts (0.38 to 0.61), low (0.76 to 0.90)
# for CI, middle (1.12 to 1.26) for A, high (1.46 to 1.60) for B, jumpers over the p contacts
# (1.83 to 2.06) and a top lane (2.20 to 2.34) for SBAR and then COBAR.
straps = [
    # rails
    {"net": "VGND", "layer": "li1", "rects": [
        (0.775, 0.0, 0.945, 0.895), (1.755, 0.0, 1.925, 0.61), (2.675, 0.0, 2.845, 0.61),
        (6.415, 0.0, 6.585, 0.61), (7.335, 0.0, 7.505, 0.61), (7.855, 0.0, 8.025, 0.895)]},
    {"net": "VPWR", "layer": "li1", "rects": [
        (0.775, 1.49, 0.945, 2.72), (1.295, 1.785, 1.465, 2.72), (2.215, 1.785, 2.385, 2.72),
        (5.955, 1.785, 6.125, 2.72), (7.855, 1.49, 8.025, 2.72)]},

    # outputs
    {"net": "SUM", "layer": "li1", "rects": [
        (0.235, 0.305, 0.565, 0.855), (0.315, 1.47, 0.485, 2.16), (0.145, 0.305, 0.315, 2.16)]},
    {"net": "COUT", "layer": "li1", "rects": [
        (8.235, 0.305, 8.565, 0.855), (8.315, 1.47, 8.485, 2.16), (8.425, 0.305, 8.595, 2.16)]},

    # SBAR: the sum stage's drains cross the channel at x = 4.14 and reach the SUM inverter's
    # pad over the top lane
    {"net": "SBAR", "layer": "li1", "rects": [
        (0.835, 1.075, 1.165, 1.275),
        (4.055, 0.28, 4.225, 0.61), (4.165, 0.28, 4.335, 1.665), (4.055, 1.495, 4.225, 2.31)]},
    {"net": "SBAR", "layer": "met1", "rects": [
        (0.855, 1.075, 1.145, 1.305), (0.93, 1.19, 1.07, 2.34), (0.93, 2.20, 4.14, 2.34),
        (3.995, 2.11, 4.285, 2.34)],
     "vias": [(1.00, 1.19), (4.14, 2.225)]},

    # COBAR: the n drain at x = 5.58 rises beside the CI pad, runs left over it to the p drain at
    # x = 5.12 and the sum stage's COBAR pad, and the top lane takes it to the p drain at x = 7.42,
    # which drops to the COUT inverter's pad
    {"net": "COBAR", "layer": "li1", "rects": [
        (4.515, 0.995, 4.685, 1.69), (4.515, 1.495, 5.545, 1.69),
        (5.495, 0.28, 5.665, 0.61), (5.375, 0.28, 5.545, 1.69), (5.035, 1.495, 5.205, 2.31),
        (7.335, 1.785, 7.505, 2.31), (7.405, 1.075, 7.575, 1.96), (7.405, 1.075, 8.215, 1.245)]},
    {"net": "COBAR", "layer": "met1", "rects": [
        (4.975, 2.11, 5.265, 2.34), (7.275, 2.11, 7.565, 2.34), (5.12, 2.20, 7.42, 2.34)],
     "vias": [(5.12, 2.225), (7.42, 2.225)]},

    # internal nodes joined over the contacts; the p contacts under the COBAR jog have short li1
    {"net": "sn3", "layer": "li1", "rects": [
        (1.295, 0.28, 1.465, 0.61), (2.215, 0.28, 2.385, 0.61), (4.515, 0.28, 4.685, 0.61)]},
    {"net": "sn3", "layer": "met1", "rects": [(1.235, 0.38, 4.745, 0.61)],
     "vias": [(1.38, 0.495), (2.30, 0.495), (4.60, 0.495)]},
    {"net": "sp3", "layer": "li1", "rects": [
        (1.755, 1.785, 1.925, 2.115), (2.675, 1.785, 2.845, 2.115), (4.435, 1.86, 4.765, 2.035)]},
    {"net": "sp3", "layer": "met1", "rects": [
        (1.695, 1.83, 1.985, 2.06), (2.615, 1.83, 2.905, 2.06), (4.455, 1.83, 4.745, 2.06),
        (1.84, 1.83, 4.60, 1.97)],
     "vias": [(1.84, 1.945), (2.76, 1.945), (4.60, 1.945)]},
    {"net": "cn2", "layer": "li1", "rects": [(5.035, 0.28, 5.205, 0.61), (6.875, 0.28, 7.045, 0.61)]},
    {"net": "cn2", "layer": "met1", "rects": [(4.975, 0.38, 7.105, 0.61)], "vias": [(5.12, 0.495), (6.96, 0.495)]},
    {"net": "cp1", "layer": "li1", "rects": [(5.415, 1.86, 5.745, 2.035), (6.415, 1.785, 6.585, 2.115)]},
    {"net": "cp1", "layer": "met1", "rects": [
        (5.435, 1.83, 5.725, 2.06), (6.355, 1.83, 6.645, 2.06), (5.58, 1.83, 6.50, 1.97)],
     "vias": [(5.58, 1.945), (6.50, 1.945)]},

    # inputs
    {"net": "CI", "layer": "li1", "rects": [
        (1.505, 0.78, 1.695, 1.615), (3.825, 0.78, 3.995, 1.325), (5.035, 0.78, 5.205, 1.325)]},
    {"net": "CI", "layer": "met1", "rects": [
        (1.445, 0.75, 1.735, 0.98), (3.765, 0.75, 4.055, 0.98), (4.975, 0.75, 5.265, 0.98),
        (1.59, 0.76, 5.12, 0.90)],
     "vias": [(1.59, 0.865), (3.91, 0.865), (5.12, 0.865)]},
    {"net": "A", "layer": "li1", "rects": [
        (1.985, 0.995, 2.155, 1.615), (3.345, 0.995, 3.515, 1.325), (5.745, 0.995, 5.915, 1.325),
        (7.065, 0.995, 7.235, 1.325)]},
    {"net": "A", "layer": "met1", "rects": [
        (1.925, 1.075, 2.215, 1.305), (3.285, 1.075, 3.575, 1.305), (5.685, 1.075, 5.975, 1.305),
        (7.005, 1.075, 7.295, 1.305), (2.07, 1.12, 7.15, 1.26)],
     "vias": [(2.07, 1.19), (3.43, 1.19), (5.83, 1.19), (7.15, 1.19)]},
    {"net": "B", "layer": "poly", "rects": [(2.455, 0.995, 3.065, 1.325), (6.195, 0.995, 6.805, 1.325)]},
    {"net": "B", "layer": "li1", "rects": [(2.445, 0.78, 2.845, 1.615), (6.415, 0.995, 6.585, 1.615)]},
    {"net": "B", "layer": "met1", "rects": [
        (2.615, 1.415, 2.905, 1.645), (6.355, 1.415, 6.645, 1.645), (2.76, 1.46, 6.50, 1.60)],
     "vias": [(2.76, 1.53), (6.50, 1.53)]},
]

# pin labels on li1, each on a piece that reaches two access points
pins = {"A": (2.07, 1.19), "B": (2.53, 1.19), "CI": (1.61, 1.19), "COUT": (8.51, 1.19), "SUM": (0.23, 1.19)}
