"""Cell and site LEF abstracts, read off the cell's GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rerow.layout import net_pieces, open_cell
from rerow.rules import LAYERS
from rerow.stick import StickError, load_stick
from rerow.template import TemplateError, named

POWER = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
METALS = (("li1", "li1_label"), ("met1", "met1_label"))


class LefError(RuntimeError):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def rectangles(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"shape {polygon} is not rectilinear")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def pin_shapes(layout, cell):
    """Per net and metal, the pieces of each labelled net; the rest is obstruction.

    A signal pin takes every li1 and met1 piece that its label reaches through mcon, so a router
    can land on the met1 of its own net. The rails keep to the labelled met1, as in the kit.
    """
    drawn = {metal: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
             for metal, _ in METALS}
    mcon = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["mcon"]))).merged()
    pins, claimed = {}, {metal: db.Region() for metal, _ in METALS}
    for metal, label_layer in METALS:
        labels = db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[label_layer])))
        for text in labels.each():
            piece = drawn[metal].interacting(db.Texts(text))
            if piece.is_empty():
                raise LefError(f"label {text.string} on {metal} lies on no drawn {metal}")
            pieces = {metal: piece}
            if text.string not in POWER:
                pieces = net_pieces(drawn, mcon, metal, piece)
            for layer, region in pieces.items():
                if not region.is_empty():
                    pins.setdefault(text.string, []).append((layer, region))
                    claimed[layer] += region
    obstructions = {}
    for metal, _ in METALS:
        rest = drawn[metal] - claimed[metal]
        if not rest.is_empty():
            obstructions[metal] = rest
    return pins, obstructions


def macro(gds, stick, template):
    layout, cell = open_cell(gds, LefError)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["boundary"])))
    if boundary.is_empty():
        raise LefError(f"{gds} has no boundary on 236/0")
    size = boundary.bbox()
    expected = round(template.height * 1000)
    if size.bottom != 0 or size.left != 0 or size.height() != expected:
        raise LefError(f"{gds} boundary {size} does not fit the {template.name} row")
    pins, obstructions = pin_shapes(layout, cell)
    ports = stick["ports"]
    unknown = set(pins) - set(ports)
    if unknown:
        raise LefError(f"{gds} labels {sorted(unknown)} are not ports of {stick['name']}")

    name = cell.name
    tap = bool(stick.get("taps")) and not stick["stacks"]
    lines = [
        f"MACRO {name}",
        "  CLASS CORE WELLTAP ;" if tap else "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(size.width())} BY {um(size.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site} ;",
    ]
    outputs = set(stick.get("outputs", []))
    for port in ports:
        lines.append(f"  PIN {port}")
        if port in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[port]} ;"]
            if port in ("VPWR", "VGND"):
                lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += [f"    DIRECTION {'OUTPUT' if port in outputs else 'INPUT'} ;", "    USE SIGNAL ;"]
        shapes = pins.get(port, [])
        if port in ("VPWR", "VGND"):
            shapes = [(metal, region) for metal, region in shapes if metal == "met1"]
        if shapes:
            lines.append("    PORT")
            for metal, region in shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
                          for b in rectangles(region)]
            lines.append("    END")
        elif port not in ("VPB", "VNB"):
            raise LefError(f"{gds} has no labelled metal for port {port}")
        lines.append(f"  END {port}")

    # li1 under the rails and power straps is obstruction, as in the kit's abstracts
    for port in ("VPWR", "VGND"):
        for metal, region in pins.get(port, []):
            if metal != "met1":
                obstructions[metal] = obstructions.get(metal, db.Region()) + region
    if obstructions:
        lines.append("  OBS")
        for metal, _ in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
                          for b in rectangles(obstructions[metal])]
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def read_size(path, name):
    """Width and height of one macro in a LEF file, in um."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LefError(f"{path}: {error.strerror}") from None
    inside = False
    for line in lines:
        fields = line.split()
        if fields[:2] == ["MACRO", name]:
            inside = True
        elif inside and (fields[:2] == ["END", name] or fields[:1] == ["MACRO"]):
            break
        elif inside and fields and fields[0] == "SIZE":
            try:
                if fields[2] != "BY":
                    raise ValueError
                return float(fields[1]), float(fields[3])
            except (IndexError, ValueError):
                raise LefError(f"{path}: SIZE of {name} is not read: {line.strip()}") from None
    raise LefError(f"{path}: no SIZE for {name}")


def read_area(path, name):
    """Area of one macro in a LEF file, in um2."""
    width, height = read_size(path, name)
    return width * height


def header():
    return ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


def site(template):
    return [
        f"SITE {template.site}",
        "  SYMMETRY Y ;",
        "  CLASS CORE ;",
        f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;",
        f"END {template.site}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell or site LEF")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--site", action="store_true")
    parser.add_argument("--template", default="re12")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        template = named(args.template)
        if args.site:
            body = site(template)
        else:
            if not args.gds:
                raise LefError("no layout given")
            stem = Path(args.gds).stem
            if "_" not in stem:
                raise LefError(f"{args.gds}: expected a name LIBRARY_CELL.gds")
            cell = stem.split("_", 1)[1]
            body = macro(args.gds, load_stick(cell), template)
    except (LefError, StickError, TemplateError) as error:
        raise SystemExit(f"lef: {error}")
    text = "\n".join(["# written by rerow.lef from the cell's layout; edit the source, not this file"]
                     + header() + body + ["END LIBRARY", ""])
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    sys.exit(main())
