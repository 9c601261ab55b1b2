# re8_fa_1_ciouter stick description: fa_1 with the carry stage's CI device on the rail side in both networks
name = "fa_1_ciouter"
sites = 19
ports = ["A", "B", "CI", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"]
outputs = ["COUT", "SUM"]

# held by the topology check in re8 and re12: no CI device has COBAR on its drain, where COBAR is
# the net that gates the devices whose drain is COUT
intent = {
    "define": {"COBAR": "gate of COUT"},
    "not_drain": [("nfet", "CI", "COBAR"), ("pfet", "CI", "COBAR")],
}

# Islands as in fa_1: SUM inverter | sum stage | carry stage | COUT inverter. The SUM inverter and
# the sum stage are drawn as in fa_1, except that one p contact of the sum stage has plain li1
# because no COBAR jog passes over it. With CI at the rails, COBAR ends the carry island on the
# left and crosses the channel there. The A pair's pad sits over the island's right end column,
# so the COUT inverter takes COBAR from the top lane.
stacks = [
    {"device": "nfet_01v8", "x": 0.40, "gates": ["SBAR"], "columns": ["SUM", "VGND"], "width": 0.65},
    {"device": "pfet_01v8", "x": 0.40, "gates": ["SBAR"], "columns": ["SUM", "VPWR"], "width": 0.67},
    {"device": "nfet_01v8", "x": 1.38, "gates": ["CI", "A", "B", "B", "A", "CI", "COBAR"],
     "columns": ["sn3", "VGND", "sn3", "VGND", "sn5", "sn4", "SBAR", "sn3"], "width": 0.42,
     "contacts": "11110011"},
    {"device": "pfet_01v8", "x": 1.38, "gates": ["CI", "A", "B", "B", "A", "CI", "COBAR"],
     "columns": ["VPWR", "sp3", "VPWR", "sp3", "sp4", "sp5", "SBAR", "sp3"], "width": 0.42,
     "contacts": "11110011"},
    {"device": "nfet_01v8", "x": 5.12, "gates": ["B", "CI", "B", "A", "A"],
     "columns": ["COBAR", "vn2", "VGND", "cn1", "COBAR", "vn2"], "width": 0.42, "contacts": "111011"},
    {"device": "pfet_01v8", "x": 5.12, "gates": ["B", "CI", "B", "A", "A"],
     "columns": ["COBAR", "vp1", "VPWR", "cp2", "vp1", "COBAR"], "width": 0.42, "contacts": "111011"},
    {"device": "nfet_01v8", "x": 7.94, "gates": ["COBAR"], "columns": ["VGND", "COUT"], "width": 0.65},
    {"device": "pfet_01v8", "x": 7.94, "gates": ["COBAR"], "columns": ["VPWR", "COUT"], "width": 0.67},
]

# One row of gate contacts. The B pair of the sum stage and the A pair of the carry stage each
# share a pad on a poly bar.
gate_contacts = [
    {"net": "SBAR", "x": 1.00, "y": 1.16, "stack": 0, "gate": 0},
    {"net": "CI", "x": 1.59, "y": 1.16, "stack": 2, "gate": 0},
    {"net": "A", "x": 2.07, "y": 1.16, "stack": 2, "gate": 1},
    {"net": "B", "x": 2.76, "y": 1.16, "stack": 2, "gate": 2},
    {"net": "A", "x": 3.43, "y": 1.16, "stack": 2, "gate": 4},
    {"net": "CI", "x": 3.91, "y": 1.16, "stack": 2, "gate": 5},
    {"net": "COBAR", "x": 4.60, "y": 1.16, "stack": 2, "gate": 6},
    {"net": "B", "x": 5.35, "y": 1.16, "stack": 4, "gate": 0},
    {"net": "CI", "x": 5.83, "y": 1.16, "stack": 4, "gate": 1},
    {"net": "B", "x": 6.31, "y": 1.16, "stack": 4, "gate": 2},
    {"net": "A", "x": 7.42, "y": 1.16, "stack": 4, "gate": 4},
    {"net": "COBAR", "x": 8.00, "y": 1.16, "stack": 6, "gate": 0},
]

# Wiring in the met1 lanes of fa_1: jumpers over the n contacts, low for CI, middle for A, high
# for B, jumpers over the p contacts and the top lane for SBAR and then COBAR.
straps = [
    # rails
    {"net": "VGND", "layer": "li1", "rects": [
        (0.775, 0.0, 0.945, 0.895), (1.755, 0.0, 1.925, 0.61), (2.675, 0.0, 2.845, 0.61),
        (5.955, 0.0, 6.125, 0.61), (7.855, 0.0, 8.025, 0.895)]},
    {"net": "VPWR", "layer": "li1", "rects": [
        (0.775, 1.49, 0.945, 2.72), (1.295, 1.785, 1.465, 2.72), (2.215, 1.785, 2.385, 2.72),
        (5.955, 1.785, 6.125, 2.72), (7.855, 1.49, 8.025, 2.72)]},

    # outputs
    {"net": "SUM", "layer": "li1", "rects": [
        (0.235, 0.305, 0.565, 0.855), (0.315, 1.47, 0.485, 2.16), (0.145, 0.305, 0.315, 2.16)]},
    {"net": "COUT", "layer": "li1", "rects": [
        (8.235, 0.305, 8.565, 0.855), (8.315, 1.47, 8.485, 2.16), (8.425, 0.305, 8.595, 2.16)]},

    # SBAR, as in fa_1
    {"net": "SBAR", "layer": "li1", "rects": [
        (0.835, 1.075, 1.165, 1.275),
        (4.055, 0.28, 4.225, 0.61), (4.165, 0.28, 4.335, 1.665), (4.055, 1.495, 4.225, 2.31)]},
    {"net": "SBAR", "layer": "met1", "rects": [
        (0.855, 1.075, 1.145, 1.305), (0.93, 1.19, 1.07, 2.34), (0.93, 2.20, 4.14, 2.34),
        (3.995, 2.11, 4.285, 2.34)],
     "vias": [(1.00, 1.19), (4.14, 2.225)]},

    # COBAR: the left end column crosses the channel beside the sum stage's COBAR pad, the n drain
    # at x = 6.96 rises to the p drain at x = 7.42, and the top lane joins both and drops to the
    # COUT inverter's pad
    {"net": "COBAR", "layer": "li1", "rects": [
        (4.515, 0.995, 4.685, 1.325), (4.515, 1.075, 5.095, 1.245),
        (5.035, 0.28, 5.205, 0.61), (4.925, 0.28, 5.095, 2.31), (5.035, 1.785, 5.205, 2.31),
        (6.875, 0.28, 7.045, 1.69), (6.875, 1.495, 7.505, 1.69), (7.335, 1.495, 7.505, 2.31),
        (7.835, 1.075, 8.165, 1.275)]},
    {"net": "COBAR", "layer": "met1", "rects": [
        (4.975, 2.11, 5.265, 2.34), (7.275, 2.11, 7.565, 2.34), (5.12, 2.20, 8.07, 2.34),
        (7.93, 1.19, 8.07, 2.34), (7.855, 1.075, 8.145, 1.305)],
     "vias": [(5.12, 2.225), (7.42, 2.225), (8.00, 1.19)]},

    # internal nodes joined over the contacts; the p contact under the COBAR jog has short li1
    {"net": "sn3", "layer": "li1", "rects": [
        (1.295, 0.28, 1.465, 0.61), (2.215, 0.28, 2.385, 0.61), (4.515, 0.28, 4.685, 0.61)]},
    {"net": "sn3", "layer": "met1", "rects": [(1.235, 0.38, 4.745, 0.61)],
     "vias": [(1.38, 0.495), (2.30, 0.495), (4.60, 0.495)]},
    {"net": "sp3", "layer": "li1", "rects": [
        (1.755, 1.785, 1.925, 2.115), (2.675, 1.785, 2.845, 2.115), (4.515, 1.785, 4.685, 2.115)]},
    {"net": "sp3", "layer": "met1", "rects": [
        (1.695, 1.83, 1.985, 2.06), (2.615, 1.83, 2.905, 2.06), (4.455, 1.83, 4.745, 2.06),
        (1.84, 1.83, 4.60, 1.97)],
     "vias": [(1.84, 1.945), (2.76, 1.945), (4.60, 1.945)]},
    {"net": "vn2", "layer": "li1", "rects": [(5.495, 0.28, 5.665, 0.61), (7.335, 0.28, 7.505, 0.61)]},
    {"net": "vn2", "layer": "met1", "rects": [(5.435, 0.38, 7.565, 0.61)], "vias": [(5.58, 0.495), (7.42, 0.495)]},
    {"net": "vp1", "layer": "li1", "rects": [(5.495, 1.785, 5.665, 2.115), (6.795, 1.86, 7.125, 2.035)]},
    {"net": "vp1", "layer": "met1", "rects": [
        (5.435, 1.83, 5.725, 2.06), (6.815, 1.83, 7.105, 2.06), (5.58, 1.83, 6.96, 1.97)],
     "vias": [(5.58, 1.945), (6.96, 1.945)]},

    # inputs
    {"net": "CI", "layer": "li1", "rects": [
        (1.505, 0.78, 1.695, 1.615), (3.825, 0.78, 3.995, 1.325), (5.745, 0.78, 5.915, 1.325)]},
    {"net": "CI", "layer": "met1", "rects": [
        (1.445, 0.75, 1.735, 0.98), (3.765, 0.75, 4.055, 0.98), (5.685, 0.75, 5.975, 0.98),
        (1.59, 0.76, 5.83, 0.90)],
     "vias": [(1.59, 0.865), (3.91, 0.865), (5.83, 0.865)]},
    {"net": "A", "layer": "poly", "rects": [(6.655, 0.995, 7.265, 1.325)]},
    {"net": "A", "layer": "li1", "rects": [
        (1.985, 0.995, 2.155, 1.615), (3.345, 0.995, 3.515, 1.325), (7.335, 0.995, 7.505, 1.325)]},
    {"net": "A", "layer": "met1", "rects": [
        (1.925, 1.075, 2.215, 1.305), (3.285, 1.075, 3.575, 1.305), (7.275, 1.075, 7.565, 1.305),
        (2.07, 1.12, 7.42, 1.26)],
     "vias": [(2.07, 1.19), (3.43, 1.19), (7.42, 1.19)]},
    {"net": "B", "layer": "poly", "rects": [(2.455, 0.995, 3.065, 1.325)]},
    {"net": "B", "layer": "li1", "rects": [
        (2.445, 0.78, 2.845, 1.615), (5.265, 0.995, 5.435, 1.615), (6.225, 0.995, 6.395, 1.615)]},
    {"net": "B", "layer": "met1", "rects": [
        (2.615, 1.415, 2.905, 1.645), (5.205, 1.415, 5.495, 1.645), (6.165, 1.415, 6.455, 1.645),
        (2.76, 1.46, 6.31, 1.60)],
     "vias": [(2.76, 1.53), (5.35, 1.53), (6.31, 1.53)]},
]

# pin labels on li1, each on a piece that reaches two access points
pins = {"A": (2.07, 1.19), "B": (2.53, 1.19), "CI": (1.61, 1.19), "COUT": (8.51, 1.19), "SUM": (0.23, 1.19)}
