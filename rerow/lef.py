"""Cell and site LEF abstracts, read off the cell's GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rerow.layout import net_pieces, open_cell
from rerow.rules import LAYERS, dbu, rule
from rerow.stick import StickError, load_stick
from rerow.template import TemplateError, named

POWER = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
METALS = (("li1", "li1_label"), ("met1", "met1_label"))
BODY = {"VPB": ("nwell", "nwell_label"), "VNB": ("pwell", "pwell_label")}
DRAWN = ("li1", "mcon", "met1", "licon", "poly", "diff", "nwell", "boundary")


class LefError(RuntimeError):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def um2(value):
    return f"{value / 1e6:.6f}"


def place(point):
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f})"


def rectangles(region):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"shape {polygon} is not rectilinear")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def drawn_layers(layout, cell):
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in DRAWN}


def pin_shapes(layout, cell, drawn):
    """Per net and metal, the pieces of each labelled net; the rest is obstruction.

    A signal pin takes every li1 and met1 piece that its label reaches through mcon, so a router
    can land on the met1 of its own net. The rails keep to the labelled met1, as in the kit.
    """
    pins, claimed = {}, {metal: db.Region() for metal, _ in METALS}
    for metal, label_layer in METALS:
        labels = db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[label_layer])))
        for text in labels.each():
            piece = drawn[metal].interacting(db.Texts(text))
            if piece.is_empty():
                raise LefError(f"label {text.string} on {metal} lies on no drawn {metal}")
            pieces = {metal: piece}
            if text.string not in POWER:
                pieces = net_pieces(drawn, drawn["mcon"], metal, piece)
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


# body pins

def body_shapes(layout, cell, drawn, nets):
    """The n-well under the VPB label and the p-well under the VNB label, as the kit's LEF gives them.

    The p-well is not drawn, so it is taken as the cell's boundary outside the n-well.
    """
    wells = {"nwell": drawn["nwell"], "pwell": (drawn["boundary"] - drawn["nwell"]).merged()}
    shapes = {}
    for net in nets:
        well, label_layer = BODY[net]
        number, datatype = LAYERS[label_layer]
        labels = [text for text in db.Texts(cell.begin_shapes_rec(layout.layer(number, datatype))).each()
                  if text.string == net]
        if not labels:
            raise LefError(f"{cell.name} has no {net} label on {number}/{datatype}")
        piece = db.Region()
        for text in labels:
            point = text.bbox().center()
            probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            found = wells[well].interacting(db.Region(probe))
            if found.is_empty():
                raise LefError(f"{cell.name}: {net} label at {place(point)} lies on no {well}")
            piece += found
        shapes[net] = (well, piece.merged())
    return shapes


# antenna areas

def antenna_areas(drawn, net):
    """Gate area and drain diffusion area, in nm2, that the li1 of one net reaches through licon.

    The gate is the poly of the net over diffusion. The drain is every piece of diffusion outside
    poly that a licon of the net lands on.
    """
    contacts = drawn["licon"].overlapping(net)
    gates = drawn["poly"].interacting(contacts) & drawn["diff"]
    drains = (drawn["diff"] - drawn["poly"]).merged().interacting(contacts)
    stray = contacts.not_interacting(drawn["poly"]).not_interacting(drawn["diff"])
    if not stray.is_empty():
        raise LefError(f"licon at {place(stray.bbox().center())} lands on neither poly nor diffusion")
    return gates.area(), drains.area()


# cuts a router must see

def check_cuts(cuts, visible, landings):
    """Refuse a cut that is missing from the abstract and lies within ct.2 of li1 a router may land on.

    landings maps each signal pin to its declared li1; a router may drop an mcon anywhere on it,
    and it keeps ct.2 only from the cuts the LEF shows.
    """
    space = dbu(rule("ct.2"))
    for cut in sorted((cuts - visible).merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        hidden = db.Region(cut)
        for name in sorted(landings):
            li1 = landings[name]
            if not li1.interacting(hidden).is_empty() or not hidden.separation_check(li1, space).is_empty():
                raise LefError(f"mcon at {place(cut.bbox().center())} is not in the abstract and lies "
                               f"within ct.2 ({rule('ct.2')} um) of pin {name}'s li1")


def layer_lines(layer, region, indent):
    return [f"{indent}LAYER {layer} ;"] + [
        f"{indent}  RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(region)]


def macro(gds, stick, template):
    layout, cell = open_cell(gds, LefError)
    drawn = drawn_layers(layout, cell)
    if drawn["boundary"].is_empty():
        raise LefError(f"{gds} has no boundary on 236/0")
    size = drawn["boundary"].bbox()
    expected = round(template.height * 1000)
    if size.bottom != 0 or size.left != 0 or size.height() != expected:
        raise LefError(f"{gds} boundary {size} does not fit the {template.name} row")
    pins, obstructions = pin_shapes(layout, cell, drawn)
    ports = stick["ports"]
    unknown = set(pins) - set(ports)
    if unknown:
        raise LefError(f"{gds} labels {sorted(unknown)} are not ports of {stick['name']}")
    body = body_shapes(layout, cell, drawn, [port for port in ports if port in BODY])

    # li1 under the rails and power straps is obstruction, as in the kit's abstracts
    for port in ("VPWR", "VGND"):
        for metal, region in pins.get(port, []):
            if metal != "met1":
                obstructions[metal] = obstructions.get(metal, db.Region()) + region

    # Every mcon goes into OBS. A pin declared on li1 lets the router drop its own mcon there, and
    # it keeps ct.2 only from the cuts it is shown.
    if not drawn["mcon"].is_empty():
        obstructions["mcon"] = drawn["mcon"]
    landings = {port: sum((region for metal, region in pins.get(port, []) if metal == "li1"), db.Region())
                for port in ports if port not in POWER}
    check_cuts(drawn["mcon"], obstructions.get("mcon", db.Region()), landings)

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
            output = port in outputs
            lines += [f"    DIRECTION {'OUTPUT' if output else 'INPUT'} ;", "    USE SIGNAL ;"]
            if port not in pins:
                raise LefError(f"{gds} has no labelled metal for port {port}")
            gate, drain = antenna_areas(drawn, landings[port])
            if output and not drain:
                raise LefError(f"{gds}: output {port} reaches no drain diffusion")
            if not output and not gate:
                raise LefError(f"{gds}: input {port} reaches no gate")
            if gate:
                lines.append(f"    ANTENNAGATEAREA {um2(gate)} ;")
            if drain:
                lines.append(f"    ANTENNADIFFAREA {um2(drain)} ;")
        shapes = pins.get(port, [])
        if port in ("VPWR", "VGND"):
            shapes = [(metal, region) for metal, region in shapes if metal == "met1"]
        if port in body:
            shapes = [body[port]]
        if not shapes:
            raise LefError(f"{gds} has no labelled metal for port {port}")
        lines.append("    PORT")
        for metal, region in shapes:
            lines += layer_lines(metal, region, "      ")
        lines.append("    END")
        lines.append(f"  END {port}")

    if obstructions:
        lines.append("  OBS")
        for layer in ("li1", "mcon", "met1"):
            if layer in obstructions:
                lines += layer_lines(layer, obstructions[layer], "    ")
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
