"""rerow PCell library: device stacks, diffusion breaks, straps, rails and taps."""

import math

import klayout.db as db

from rerow.rules import GRID, LAYERS, rule, snap

LIBRARY = "rerow"


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


def contact_positions(low, high, size, space):
    """Centres of as many cuts as fit in [low, high], spread about the middle."""
    low = math.ceil(low / GRID - 1e-9) * GRID
    high = math.floor(high / GRID + 1e-9) * GRID
    span = high - low
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    start = snap(low + (span - used) / 2)
    return [start + size / 2 + i * (size + space) for i in range(count)]


class Stack(db.PCellDeclarationHelper):
    """A diffusion island with its gates and source and drain contacts.

    Contact columns sit on the site edges and gates on the site centres, so a
    stack of n gates is n sites wide. Column 0 is at x = 0 in cell space.
    """

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "nfet_01v8 or pfet_01v8", default="nfet_01v8")
        self.param("gates", self.TypeInt, "Gates", default=1)
        self.param("width", self.TypeDouble, "Device width (um)", default=0.65)
        self.param("length", self.TypeDouble, "Gate length (um)", default=0.15)
        self.param("pitch", self.TypeDouble, "Gate pitch (um)", default=0.46)
        self.param("edge", self.TypeDouble, "Diffusion edge on the rail side (um)", default=0.235)
        self.param("poly_to", self.TypeDouble, "Far end of the gate poly (um)", default=0.0)
        self.param("contacts", self.TypeString, "Contacted columns, 1 or 0 each", default="")

    def display_text_impl(self):
        return f"stack {self.device} x{self.gates} w={self.width}"

    def produce_impl(self):
        draw_stack(self.layout, self.cell, self.device, self.gates, self.width, self.length,
                   self.pitch, self.edge, self.poly_to, self.contacts)


def stack_extent(device, width, edge):
    if device.startswith("nfet"):
        return edge, edge + width
    return edge - width, edge


def stack_span(gates, pitch):
    """Left and right diffusion edge of a stack whose column 0 is at x = 0."""
    size = rule("licon.1")
    return -size / 2 - rule("licon.5a"), gates * pitch + size / 2 + rule("licon.5a")


def draw_stack(layout, cell, device, gates, width, length, pitch, edge, poly_to, contacts):
    diff = layout.layer(*LAYERS["diff"])
    poly = layout.layer(*LAYERS["poly"])
    licon = layout.layer(*LAYERS["licon"])
    size = rule("licon.1")
    y0, y1 = stack_extent(device, width, edge)

    left, right = stack_span(gates, pitch)
    cell.shapes(diff).insert(box(left, y0, right, y1))

    endcap = rule("poly.8")
    for index in range(gates):
        centre = (index + 0.5) * pitch
        low, high = y0 - endcap, y1 + endcap
        if poly_to:
            low, high = min(low, poly_to), max(high, poly_to)
        cell.shapes(poly).insert(box(centre - length / 2, low, centre + length / 2, high))

    flags = contacts or "1" * (gates + 1)
    margin = rule("licon.5c")
    for column in range(gates + 1):
        if flags[column] != "1":
            continue
        x = column * pitch
        for y in contact_positions(y0 + margin, y1 - margin, size, rule("licon.2")):
            cell.shapes(licon).insert(box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


class DiffusionBreak(db.PCellDeclarationHelper):
    """Marks the gap between two islands on one band; it draws nothing but the keep-out."""

    def __init__(self):
        super().__init__()
        self.param("gap", self.TypeDouble, "Gap (um)", default=rule("difftap.3"))

    def produce_impl(self):
        least = rule("difftap.3")
        if self.gap < least - 1e-9:
            raise ValueError(f"diffusion break {self.gap:.3f} um is under difftap.3, {least:.3f} um")


class Strap(db.PCellDeclarationHelper):
    """A wire on poly, li1 or met1 made of rectangles, with mcon at the listed points."""

    def __init__(self):
        super().__init__()
        self.param("layer", self.TypeString, "poly, li1 or met1", default="li1")
        self.param("rects", self.TypeList, "x0,y0,x1,y1 per rectangle", default=[])
        self.param("vias", self.TypeList, "x,y of each mcon", default=[])

    def produce_impl(self):
        draw_strap(self.layout, self.cell, self.layer, self.rects, self.vias)


def draw_strap(layout, cell, layer, rects, vias):
    target = layout.layer(*LAYERS[layer])
    for text in rects:
        x0, y0, x1, y1 = (float(v) for v in str(text).split(","))
        cell.shapes(target).insert(box(x0, y0, x1, y1))
    mcon = layout.layer(*LAYERS["mcon"])
    size = rule("ct.1")
    for text in vias:
        x, y = (float(v) for v in str(text).split(","))
        cell.shapes(mcon).insert(box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


class GateContact(db.PCellDeclarationHelper):
    """Poly head with its licon and npc, joined to a gate stripe."""

    def __init__(self):
        super().__init__()
        self.param("x", self.TypeDouble, "licon centre x (um)", default=0.0)
        self.param("y", self.TypeDouble, "licon centre y (um)", default=0.0)
        self.param("gate_x", self.TypeDouble, "centre of the gate it joins (um)", default=0.0)
        self.param("length", self.TypeDouble, "gate length (um)", default=0.15)

    def produce_impl(self):
        draw_gate_contact(self.layout, self.cell, self.x, self.y, self.gate_x, self.length)


def draw_gate_contact(layout, cell, x, y, gate_x, length):
    poly = layout.layer(*LAYERS["poly"])
    licon = layout.layer(*LAYERS["licon"])
    npc = layout.layer(*LAYERS["npc"])
    half = rule("licon.1") / 2
    side, end = rule("licon.8"), rule("licon.8a")
    x0, x1 = x - half - side, x + half + side
    x0, x1 = min(x0, gate_x - length / 2), max(x1, gate_x + length / 2)
    cell.shapes(poly).insert(box(x0, y - half - end, x1, y + half + end))
    cell.shapes(licon).insert(box(x - half, y - half, x + half, y + half))
    grow = rule("licon.15")
    cell.shapes(npc).insert(box(x - half - grow, y - half - grow, x + half + grow, y + half + grow))


class Rail(db.PCellDeclarationHelper):
    """met1 rail with li1 under it and one mcon per site."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "cell width (um)", default=0.46)
        self.param("y", self.TypeDouble, "rail centre (um)", default=0.0)
        self.param("met1_width", self.TypeDouble, "met1 rail width (um)", default=0.48)
        self.param("li1_width", self.TypeDouble, "li1 rail width (um)", default=0.17)
        self.param("pitch", self.TypeDouble, "mcon pitch (um)", default=0.46)

    def produce_impl(self):
        draw_rail(self.layout, self.cell, self.width, self.y, self.met1_width, self.li1_width, self.pitch)


def draw_rail(layout, cell, width, y, met1_width, li1_width, pitch):
    met1 = layout.layer(*LAYERS["met1"])
    li1 = layout.layer(*LAYERS["li1"])
    mcon = layout.layer(*LAYERS["mcon"])
    cell.shapes(met1).insert(box(0, y - met1_width / 2, width, y + met1_width / 2))
    cell.shapes(li1).insert(box(0, y - li1_width / 2, width, y + li1_width / 2))
    half = rule("ct.1") / 2
    x = pitch / 2
    while x < width - 1e-9:
        cell.shapes(mcon).insert(box(x - half, y - half, x + half, y + half))
        x += pitch


class Tap(db.PCellDeclarationHelper):
    """A p-tap or n-tap column with licon and an li1 strap to its rail."""

    def __init__(self):
        super().__init__()
        self.param("well", self.TypeString, "ptap or ntap", default="ptap")
        self.param("x", self.TypeDouble, "column centre (um)", default=0.23)
        self.param("y0", self.TypeDouble, "tap bottom (um)", default=0.32)
        self.param("y1", self.TypeDouble, "tap top (um)", default=0.845)
        self.param("rail_y", self.TypeDouble, "rail centre (um)", default=0.0)

    def produce_impl(self):
        draw_tap(self.layout, self.cell, self.well, self.x, self.y0, self.y1, self.rail_y)


def draw_tap(layout, cell, well, x, y0, y1, rail_y):
    tap = layout.layer(*LAYERS["tap"])
    licon = layout.layer(*LAYERS["licon"])
    li1 = layout.layer(*LAYERS["li1"])
    half = rule("licon.1") / 2
    cell.shapes(tap).insert(box(x - half, y0, x + half, y1))
    enclosure = rule("licon.7")
    centres = contact_positions(y0 + enclosure, y1 - enclosure, 2 * half, rule("licon.2"))
    if not centres:
        raise ValueError(f"{well} from {y0} to {y1} um holds no licon")
    for y in centres:
        cell.shapes(licon).insert(box(x - half, y - half, x + half, y + half))

    # the strap runs from the rail over every cut, whichever end of the tap the rail is at
    reach = rule("li.5")
    low = min(rail_y, centres[0] - half - reach)
    high = max(rail_y, centres[-1] + half + reach)
    cell.shapes(li1).insert(box(x - half, low, x + half, high))


def library():
    """Register the rerow library so cells can be placed from the KLayout editor too."""
    existing = db.Library.library_by_name(LIBRARY)
    if existing is not None:
        return existing
    lib = db.Library()
    lib.description = "rerow source-template PCells"
    for name, declaration in (("stack", Stack), ("diffusion_break", DiffusionBreak), ("strap", Strap),
                              ("gate_contact", GateContact), ("rail", Rail), ("tap", Tap)):
        lib.layout().register_pcell(name, declaration())
    lib.register(LIBRARY)
    return lib
