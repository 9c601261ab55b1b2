"""Draw a source cell from its stick description into the re8 template."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rerow import pcells
from rerow.layout import merge_layers, net_pieces
from rerow.row import RowError, covered, draw_template, grid_points, open_from_met1
from rerow.rules import LAYERS, rule
from rerow.stick import StickError, load_stick
from rerow.template import TemplateError, named

DBU = 0.001
GATE_LENGTH = 0.15
STRAP_LAYERS = ("poly", "li1", "met1")


class DrawError(ValueError):
    pass


def place(layout, top, library, pcell, params, x=0.0, y=0.0):
    declaration = library.layout().pcell_declaration(pcell)
    variant = layout.add_pcell_variant(library, declaration.id(), params)

    # KLayout does not pass on an error raised in a PCell; it leaves the message as a text on
    # the error layer of the variant, so we look there before placing it
    failure = next(layout.cell(variant).shapes(layout.error_layer()).each(), None)
    if failure is not None:
        message = failure.text_string.splitlines()[0].removesuffix(" in PCellDeclaration.produce")
        message = message.split(": ", 1)[-1]
        where = f" at ({x:.3f}, {y:.3f}) um" if x or y else ""
        raise DrawError(f"{pcell} of {top.name}{where} is refused: {message}")
    top.insert(db.DCellInstArray(variant, db.DTrans(x, y)))


def draw(stick, template):
    if stick["stacks"] and stick.get("taps"):
        raise DrawError(f"{stick['name']} has taps and transistors; a tap's implant spans the "
                        f"whole cell, so taps live in tap cells only")
    library = pcells.library()
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(f"{template.name}_{stick['name']}")
    width = stick["sites"] * template.site_width

    for number, stack in enumerate(stick["stacks"]):
        nfet = stack["device"].startswith("nfet")
        band = "nfet" if nfet else "pfet"
        low, high = template.band(band)
        edge = low if nfet else high
        wide = stack.get("width")
        if isinstance(wide, bool) or not isinstance(wide, (int, float)) or not wide > 0:
            raise DrawError(f"stack {number} of {stick['name']} has width {wide!r}, not a positive number of um")
        if wide > high - low + 1e-9:
            raise DrawError(f"stack {number} of {stick['name']} ({stack['device']} at x = {stack['x']:.3f}) is "
                            f"{wide:.3f} um wide, past the {template.name} {band} band of "
                            f"{high - low:.3f} um from {low:.3f} to {high:.3f}")
        reach = [c["y"] for c in stick["gate_contacts"] if c["net"] in stack["gates"]]
        params = {
            "device": stack["device"], "gates": len(stack["gates"]), "width": stack["width"],
            "length": stack.get("length", GATE_LENGTH), "pitch": template.site_width, "edge": edge,
            "poly_to": (min(reach) if nfet else max(reach)) if reach else 0.0,
            "contacts": stack.get("contacts", ""),
        }
        place(layout, top, library, "stack", params, x=stack["x"])

    for x, y, gap in _breaks(stick, template):
        place(layout, top, library, "diffusion_break", {"gap": gap}, x=x, y=y)

    for contact in stick["gate_contacts"]:
        stack = stick["stacks"][contact["stack"]]
        gate_x = stack["x"] + (contact["gate"] + 0.5) * template.site_width
        place(layout, top, library, "gate_contact",
              {"x": contact["x"], "y": contact["y"], "gate_x": gate_x, "length": stack.get("length", GATE_LENGTH)})

    for strap in stick["straps"]:
        if strap["layer"] not in STRAP_LAYERS:
            raise DrawError(f"strap of {strap['net']} is on {strap['layer']}, "
                            f"not one of {', '.join(STRAP_LAYERS)}")
        rects = [",".join(f"{v:.3f}" for v in rect) for rect in strap["rects"]]
        vias = [",".join(f"{v:.3f}" for v in point) for point in strap.get("vias", [])]
        place(layout, top, library, "strap", {"layer": strap["layer"], "rects": rects, "vias": vias})

    taps = []
    for tap in stick.get("taps", []):
        rail_y = 0.0 if tap["well"] == "ptap" else template.height
        place(layout, top, library, "tap", {"well": tap["well"], "x": tap["x"], "y0": tap["y0"],
                                            "y1": tap["y1"], "rail_y": rail_y})
        taps.append((tap["well"], tap["y0"], tap["y1"]))

    top.flatten(-1, True)
    _close_npc(layout, top)
    draw_template(layout, top, template, width, taps)

    label = layout.layer(*LAYERS["li1_label"])
    for net, (x, y) in stick["pins"].items():
        top.shapes(label).insert(db.DText(net, db.DTrans(x, y)))

    merge_layers(layout, top)
    _check_pins(layout, top, template, stick)
    return layout, top


def _breaks(stick, template):
    """(x, y, width) of the gap between each two neighbouring islands of one band.

    x is the right diffusion edge of the left island and y the band's edge on the rail side.
    """
    for band in ("nfet", "pfet"):
        low, high = template.band(band)
        islands = sorted((stack for stack in stick["stacks"] if stack["device"].startswith(band)),
                         key=lambda stack: stack["x"])
        for first, second in zip(islands, islands[1:]):
            _, right = pcells.stack_span(len(first["gates"]), template.site_width)
            left, _ = pcells.stack_span(len(second["gates"]), template.site_width)
            start = first["x"] + right
            yield start, low if band == "nfet" else high, round(second["x"] + left - start, 3)


def _close_npc(layout, top):
    """Join npc squares closer than npc.2 along the row of gate contacts.

    Each gate contact carries its own npc square, and at the 0.48 um pad pitch two squares are
    0.11 um apart, so we fill such gaps in x. Mode 2 keeps the corners square.
    """
    npc = layout.layer(*LAYERS["npc"])
    half = round(rule("npc.2") * 1000) // 2
    closed = db.Region(top.shapes(npc)).merged().sized(half, 0, 2).sized(-half, 0, 2)
    top.shapes(npc).clear()
    top.shapes(npc).insert(closed)


def _check_pins(layout, top, template, stick):
    """Each signal pin of a source cell must already reach the template's access points.

    A router lands on an li1 pin from met1, so an li1 point counts only where a met1 pad fits
    there clear of met1 of other nets. Where the pin's own net has met1, each access column
    that met1 crosses counts once more, because a via from a met2 track can land on it there.
    """
    drawn = {metal: db.Region(top.shapes(layout.layer(*LAYERS[metal]))).merged() for metal in ("li1", "met1")}
    mcon = db.Region(top.shapes(layout.layer(*LAYERS["mcon"]))).merged()
    points = grid_points(template, round(stick["sites"] * template.site_width * 1000))
    for net, (x, y) in stick["pins"].items():
        point = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
        piece = drawn["li1"].interacting(db.Region(point))
        own = net_pieces(drawn, mcon, "li1", piece)
        blockage = drawn["met1"] - own["met1"]
        columns = {x for x, _ in points if _crosses(own["met1"], x)}
        reached = len(open_from_met1(covered(piece, points), blockage)) + len(columns)
        if reached < template.min_access_points:
            raise DrawError(f"pin {net} of {stick['name']} reaches {reached} access points, "
                            f"{template.min_access_points} needed")


def _crosses(met1, x):
    """met1 spans the mcon width about column x somewhere."""
    half = round(rule("ct.1") * 1000) // 2
    strip = db.Region(db.Box(x - half, -10**7, x + half, 10**7))
    return any(piece.bbox().left <= x - half and piece.bbox().right >= x + half
               for piece in (met1 & strip).each())


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a source cell into the re8 template")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--template", default="re8")
    args = parser.parse_args(argv)
    try:
        stick = load_stick(args.cell)
        template = named(args.template)
        layout, _ = draw(stick, template)
    except (DrawError, RowError, StickError, TemplateError) as error:
        raise SystemExit(f"draw: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)


if __name__ == "__main__":
    sys.exit(main())
