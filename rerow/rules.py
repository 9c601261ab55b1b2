"""SKY130 periphery rule values used by the PCells and the retargeter, in um, under the kit's rule names."""

GRID = 0.005

# layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "hvtp": (78, 44),
    "areaid_sc": (81, 4),
    "boundary": (236, 0),
}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15,      # diff or tap width
    "difftap.3": 0.27,      # diff or tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,      # n+ diffusion to nwell
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap to nwell
    # poly
    "poly.1a": 0.15,        # poly width, the least gate length
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly on field to diffusion
    "poly.7": 0.25,         # diffusion extension beyond gate
    "poly.8": 0.13,         # poly endcap beyond diffusion
    # local interconnect contact
    "licon.1": 0.17,        # exact licon size
    "licon.2": 0.17,        # licon spacing
    "licon.5a": 0.04,       # diffusion enclosure of licon
    "licon.5c": 0.06,       # diffusion enclosure of licon on one of two adjacent sides
    "licon.7": 0.12,        # tap enclosure of licon in one direction
    "licon.8": 0.05,        # poly enclosure of poly licon
    "licon.8a": 0.08,       # poly enclosure of poly licon on one of two adjacent sides
    "licon.9": 0.11,        # poly licon to psdm; neither of signoff's decks checks it
    "licon.11": 0.055,      # diffusion licon to gate
    "licon.14": 0.19,       # poly licon to diffusion
    "licon.15": 0.10,       # npc enclosure of poly licon
    "npc.1": 0.27,          # npc width
    "npc.2": 0.27,          # npc spacing
    "npc.4": 0.09,          # npc to gate
    # li1
    "li.1": 0.17,           # li1 width
    "li.3": 0.17,           # li1 spacing
    "li.5": 0.08,           # li1 enclosure of licon on one of two adjacent sides
    "li.6": 0.0561,         # li1 area, um2
    # mcon and met1
    "ct.1": 0.17,           # exact mcon size
    "ct.2": 0.19,           # mcon spacing
    "ct.4": 0.0,            # li1 enclosure of mcon
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon on one of two adjacent sides
    "m1.6": 0.083,          # met1 area, um2
    # wells and implants
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "nsd.1": 0.38,          # nsdm width and spacing
    "psd.1": 0.38,          # psdm width and spacing
    "nsd.5a": 0.125,        # nsdm enclosure of n+ diffusion or tap
    "psd.5a": 0.125,        # psdm enclosure of p+ diffusion or tap
    "hvtp.1": 0.38,         # hvtp width and spacing
    "hvtp.4": 0.18,         # hvtp to a pfet gate outside it
    # devices under areaid.standardc
    "nfet.w_min": 0.36,
    "pfet.w_min": 0.42,
}


def rule(name):
    return RULES[name]


def snap(value, grid=GRID):
    """Round half up onto the grid; monotone, so a distance on the grid never shrinks."""
    import math
    return math.floor(value / grid + 0.5 + 1e-9) * grid


def dbu(value):
    """um to database units of 1 nm."""
    return int(round(value * 1000))
