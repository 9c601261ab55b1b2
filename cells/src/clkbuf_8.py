# re8_clkbuf_8 stick description: three input fingers drive mid, six output fingers drive X
name = "clkbuf_8"
sites = 11
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
outputs = ["X"]

# narrow nfets against full-band pfets balance rise and fall; both stages share one island per band
GATES = ["A"] * 3 + ["mid"] * 6
stacks = [
    {"device": "nfet_01v8", "x": 0.46, "gates": GATES, "width": 0.36,
     "columns": ["mid", "VGND", "mid", "VGND", "X", "VGND", "X", "VGND", "X", "VGND"]},
    {"device": "pfet_01v8", "x": 0.46, "gates": GATES, "width": 0.67,
     "columns": ["mid", "VPWR", "mid", "VPWR", "X", "VPWR", "X", "VPWR", "X", "VPWR"]},
]

gate_contacts = [
    {"net": "A", "x": 0.69, "y": 1.16, "stack": 0, "gate": 0},
    {"net": "mid", "x": 2.07, "y": 1.16, "stack": 0, "gate": 3},
    {"net": "mid", "x": 2.41, "y": 1.16, "stack": 0, "gate": 4},
]


def column(index):
    return 0.46 + 0.46 * index


# n drains are too short for li1 to pass their cuts above and below, so their li1 is wide instead
def n_drain(index):
    return (column(index) - 0.165, 0.255, column(index) + 0.165, 0.61)


# The p drains and n sources reach 15 nm past the diffusion and the p sources are 0.33 um wide,
# so those stretched columns hold as many contacts as their diffusion allows. Three n drains keep
# one contact, because the rail's li1 stops them growing down.
def p_drain(index):
    return (column(index) - 0.085, 1.475, column(index) + 0.085, 2.175)


def n_source(index):
    return (column(index) - 0.125, 0.0, column(index) + 0.125, 0.615)


def p_source(index):
    return (column(index) - 0.165, 1.49, column(index) + 0.165, 2.72)


def crossing(index):
    return (column(index) - 0.085, 0.5, column(index) + 0.085, 1.6)


straps = [
    # gate bars in the channel, as tall as the pads so that no notch is left between them
    {"net": "A", "layer": "poly", "rects": [(0.555, 0.995, 1.685, 1.325)]},
    {"net": "mid", "layer": "poly", "rects": [(1.935, 0.995, 4.445, 1.325)]},

    # rail stubs
    {"net": "VGND", "layer": "li1", "rects": [n_source(i) for i in (1, 3, 5, 7, 9)]},
    {"net": "VPWR", "layer": "li1", "rects": [p_source(i) for i in (1, 3, 5, 7, 9)]},

    # input pin and its pad
    {"net": "A", "layer": "li1", "rects": [(0.145, 1.075, 0.855, 1.275)]},

    # mid: column 2 crosses the channel on li1 and runs on to the mid gate pads
    {"net": "mid", "layer": "li1", "rects": [n_drain(0), p_drain(0), n_drain(2), p_drain(2), crossing(2),
                                             (1.295, 1.075, 2.575, 1.245)]},
    # column 0 joins column 2 on met1 over the diffusion in each band, so nothing of mid crosses the
    # channel beside the A pad and a router can land on A from met1
    {"net": "mid", "layer": "met1", "rects": [(0.315, 0.38, 1.525, 0.61), (0.315, 1.74, 1.525, 1.97)],
     "vias": [(0.46, 0.495), (1.38, 0.495), (0.46, 1.855), (1.38, 1.855)]},

    # X: columns 6 and 8 cross on li1 and carry the pin bar
    {"net": "X", "layer": "li1", "rects": [n_drain(4), p_drain(4), n_drain(6), p_drain(6), n_drain(8), p_drain(8),
                                           crossing(6), crossing(8), (3.135, 1.075, 4.225, 1.275)]},
    # column 4 crosses over the mid pads on met1
    {"net": "X", "layer": "met1", "rects": [(2.185, 0.38, 2.415, 1.97), (2.185, 1.06, 3.595, 1.29)],
     "vias": [(2.30, 0.525), (2.30, 1.825), (3.45, 1.175)]},
]

pins = {"A": (0.23, 1.19), "X": (3.91, 1.19)}
