# re8_fa_1 stick description: 28-transistor full adder, carry stage with CI inner, sum stage reusing COBAR
name = "fa_1"
sites = 20
ports = ["A", "B", "CI", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"]
outputs = ["COUT", "SUM"]

# held by the topology check in re8 and re12: the CI device's drain is COBAR in both networks,
# where COBAR is the net that gates the devices whose drain is COUT
intent = {
    "define": {"COBAR": "gate of COUT"},
    "drain": [("nfet", "CI", "COBAR"), ("pfet", "CI", "COBAR")],
}

# Islands from left to right, a diffusion break between each:
#   SUM inverter | sum stage | carry, CI branch | COUT inverter | carry, A-B branch
# The carry stage is split at COBAR, so that COBAR crosses the gate contact channel in a
# break on li1. The pull-up networks have the same series-parallel shape as the pull-downs.
stacks = [
    {"device": "nfet_01v8", "x": 0.40, "gates": ["SBAR"], "columns": ["SUM", "VGND"], "width": 0.65},
    {"device": "pfet_01v8", "x": 0.40, "gates": ["SBAR"], "columns": ["SUM", "VPWR"], "width": 0.67},
    {"device": "nfet_01v8", "x": 1.38, "gates": ["CI", "A", "B", "B", "A", "CI", "COBAR"],
     "columns": ["SBAR", "sn4", "sn5", "VGND", "sn3", "VGND", "sn3", "SBAR"], "width": 0.42,
     "contacts": "10011111"},
    {"device": "pfet_01v8", "x": 1.38, "gates": ["CI", "A", "B", "B", "A", "CI", "COBAR"],
     "columns": ["SBAR", "sp5", "sp4", "VPWR", "sp3", "VPWR", "sp3", "SBAR"], "width": 0.42,
     "contacts": "10011111"},
    {"device": "nfet_01v8", "x": 5.12, "gates": ["CI", "A", "B"], "columns": ["COBAR", "cn2", "VGND", "cn2"],
     "width": 0.42},
    {"device": "pfet_01v8", "x": 5.12, "gates": ["CI", "A", "B"], "columns": ["COBAR", "cp1", "VPWR", "cp1"],
     "width": 0.42},
    {"device": "nfet_01v8", "x": 7.02, "gates": ["COBAR"], "columns": ["COUT", "VGND"], "width": 0.65},
    {"device": "pfet_01v8", "x": 7.02, "gates": ["COBAR"], "columns": ["COUT", "VPWR"], "width": 0.67},
    {"device": "nfet_01v8", "x": 8.00, "gates": ["A", "B"], "columns": ["COBAR", "cn1", "VGND"], "width": 0.42,
     "contacts": "101"},
    {"device": "pfet_01v8", "x": 8.00, "gates": ["A", "B"], "columns": ["COBAR", "cp2", "VPWR"], "width": 0.42,
     "contacts": "101"},
]

# One row of gate contacts. The B pair of the sum stage shares one pad, the pad of the sum
# stage's COBAR gate sits in the next break, and the inverter pads sit off their gates.
gate_contacts = [
    {"net": "SBAR", "x": 0.68, "y": 1.16, "stack": 0, "gate": 0},
    {"net": "CI", "x": 1.59, "y": 1.16, "stack": 2, "gate": 0},
    {"net": "A", "x": 2.07, "y": 1.16, "stack": 2, "gate": 1},
    {"net": "B", "x": 2.76, "y": 1.16, "stack": 2, "gate": 2},
    {"net": "A", "x": 3.43, "y": 1.16, "stack": 2, "gate": 4},
    {"net": "CI", "x": 3.91, "y": 1.16, "stack": 2, "gate": 5},
    {"net": "COBAR", "x": 4.86, "y": 1.16, "stack": 2, "gate": 6},
    {"net": "CI", "x": 5.35, "y": 1.16, "stack": 4, "gate": 0},
    {"net": "A", "x": 5.83, "y": 1.16, "stack": 4, "gate": 1},
    {"net": "B", "x": 6.31, "y": 1.16, "stack": 4, "gate": 2},
    {"net": "COBAR", "x": 7.55, "y": 1.16, "stack": 6, "gate": 0},
    {"net": "A", "x": 8.23, "y": 1.16, "stack": 8, "gate": 0},
    {"net": "B", "x": 8.71, "y": 1.16, "stack": 8, "gate": 1},
]

# Wiring, net by net. met1 lanes: low (y 0.76 to 0.90) for B, middle (1.12 to 1.26) for CI and
# then A, high (1.46 to 1.60) for A, over the contacts for the internal jumpers, and a top lane
# (2.20 to 2.34) that carries SBAR and COBAR between their breaks.
# Where one li1 piece joins an n and a p contact in the same column, its li1 reaches 0.67 in the
# n band and 1.725 in the p band, because the retargeter then spreads that column's contacts
# over the whole stretched diffusion.
straps = [
    # rails
    {"net": "VGND", "layer": "li1", "rects": [
        (0.775, 0.0, 0.945, 0.895), (2.675, 0.0, 2.845, 0.61), (3.595, 0.0, 3.765, 0.61),
        (5.955, 0.0, 6.125, 0.61), (7.395, 0.0, 7.565, 0.895), (8.835, 0.0, 9.005, 0.61)]},
    {"net": "VPWR", "layer": "li1", "rects": [
        (0.775, 1.49, 0.945, 2.72), (2.675, 1.785, 2.845, 2.72), (3.595, 1.785, 3.765, 2.72),
        (5.955, 1.785, 6.125, 2.72), (7.395, 1.49, 7.565, 2.72), (8.835, 1.785, 9.005, 2.72)]},

    # outputs
    {"net": "SUM", "layer": "li1", "rects": [
        (0.235, 0.305, 0.565, 0.855), (0.315, 1.47, 0.485, 2.16), (0.145, 0.305, 0.315, 2.16)]},
    {"net": "COUT", "layer": "li1", "rects": [
        (6.855, 0.305, 7.185, 0.855), (6.935, 1.47, 7.105, 2.16), (7.045, 0.305, 7.215, 2.16)]},

    # SBAR: both ends of the sum stage, the SUM inverter's gate and the top lane between them
    {"net": "SBAR", "layer": "li1", "rects": [
        (0.515, 1.075, 1.335, 1.245),
        (1.295, 0.28, 1.465, 0.825), (1.165, 0.61, 1.335, 1.96), (1.295, 1.725, 1.465, 2.31),
        (4.515, 0.28, 4.685, 0.825), (4.435, 0.61, 4.605, 1.96), (4.515, 1.725, 4.685, 2.31)]},
    {"net": "SBAR", "layer": "met1", "rects": [
        (1.235, 2.11, 1.525, 2.34), (4.455, 2.11, 4.745, 2.34), (1.38, 2.20, 4.60, 2.34)],
     "vias": [(1.38, 2.225), (4.60, 2.225)]},

    # COBAR: both carry halves, the sum stage's COBAR gate, the COUT inverter's gate, the top lane
    {"net": "COBAR", "layer": "li1", "rects": [
        (4.775, 0.995, 5.095, 1.325), (4.925, 0.61, 5.095, 1.96),
        (5.035, 0.28, 5.205, 0.825), (5.035, 1.725, 5.205, 2.31),
        (7.385, 1.075, 7.975, 1.245), (7.805, 0.61, 7.975, 1.96),
        (7.915, 0.28, 8.085, 0.825), (7.915, 1.725, 8.085, 2.31)]},
    {"net": "COBAR", "layer": "met1", "rects": [
        (4.975, 2.11, 5.265, 2.34), (7.855, 2.11, 8.145, 2.34), (5.12, 2.20, 8.00, 2.34)],
     "vias": [(5.12, 2.225), (8.00, 2.225)]},

    # internal jumpers over a rail column
    {"net": "sn3", "layer": "li1", "rects": [(3.135, 0.28, 3.305, 0.61), (4.055, 0.28, 4.225, 0.61)]},
    {"net": "sn3", "layer": "met1", "rects": [(3.075, 0.38, 4.285, 0.61)], "vias": [(3.22, 0.495), (4.14, 0.495)]},
    {"net": "sp3", "layer": "li1", "rects": [(3.135, 1.785, 3.305, 2.115), (4.055, 1.785, 4.225, 2.115)]},
    {"net": "sp3", "layer": "met1", "rects": [(3.075, 1.83, 4.285, 2.06)], "vias": [(3.22, 1.945), (4.14, 1.945)]},
    {"net": "cn2", "layer": "li1", "rects": [(5.495, 0.28, 5.665, 0.61), (6.415, 0.28, 6.585, 0.61)]},
    {"net": "cn2", "layer": "met1", "rects": [(5.435, 0.38, 6.645, 0.61)], "vias": [(5.58, 0.495), (6.50, 0.495)]},
    {"net": "cp1", "layer": "li1", "rects": [(5.495, 1.785, 5.665, 2.115), (6.415, 1.785, 6.585, 2.115)]},
    {"net": "cp1", "layer": "met1", "rects": [(5.435, 1.83, 6.645, 2.06)], "vias": [(5.58, 1.945), (6.50, 1.945)]},

    # inputs; A moves from the high lane to the middle lane on its pad at x = 5.83
    {"net": "A", "layer": "li1", "rects": [
        (1.985, 0.995, 2.155, 1.615), (3.345, 0.995, 3.515, 1.615), (5.745, 0.995, 5.915, 1.615),
        (8.145, 0.995, 8.315, 1.325)]},
    {"net": "A", "layer": "met1", "rects": [
        (1.925, 1.415, 2.215, 1.645), (3.285, 1.415, 3.575, 1.645), (5.685, 1.055, 5.975, 1.645),
        (8.085, 1.075, 8.375, 1.305), (2.07, 1.46, 5.83, 1.60), (5.83, 1.12, 8.23, 1.26)],
     "vias": [(2.07, 1.53), (3.43, 1.53), (5.83, 1.53), (5.83, 1.17), (8.23, 1.19)]},
    {"net": "B", "layer": "poly", "rects": [(2.455, 0.995, 3.065, 1.325)]},
    {"net": "B", "layer": "li1", "rects": [
        (2.445, 0.78, 2.845, 1.615), (6.225, 0.78, 6.395, 1.325), (8.625, 0.78, 8.795, 1.325)]},
    {"net": "B", "layer": "met1", "rects": [
        (2.615, 0.75, 2.905, 0.98), (6.165, 0.75, 6.455, 0.98), (8.565, 0.75, 8.855, 0.98),
        (2.76, 0.76, 8.71, 0.90)],
     "vias": [(2.76, 0.865), (6.31, 0.865), (8.71, 0.865)]},
    {"net": "CI", "layer": "li1", "rects": [
        (1.505, 0.995, 1.675, 1.325), (3.825, 0.995, 3.995, 1.615), (5.265, 0.995, 5.435, 1.325)]},
    {"net": "CI", "layer": "met1", "rects": [
        (1.445, 1.075, 1.735, 1.305), (3.765, 1.075, 4.055, 1.305), (5.205, 1.075, 5.495, 1.305),
        (1.59, 1.12, 5.35, 1.26)],
     "vias": [(1.59, 1.19), (3.91, 1.19), (5.35, 1.19)]},
]

# pin labels on li1, each on a piece that reaches two access points
pins = {"A": (2.07, 1.19), "B": (2.53, 1.19), "CI": (3.91, 1.19), "COUT": (7.13, 1.19), "SUM": (0.23, 1.19)}
