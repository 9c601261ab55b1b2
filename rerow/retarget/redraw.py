"""Wells, implants, areaid, rails and boundary, drawn fresh from a template."""

from dataclasses import dataclass

import klayout.db as db

from rerow.pcells import box, draw_rail
from rerow.rules import LAYERS, dbu, rule

REDRAWN = ("nwell", "nsdm", "psdm", "hvtp", "areaid_sc", "boundary", "met1", "nwell_label", "nwell_pin", "pwell_pin")

# wiring cut where it overlaps a rail before the stretch; li1 keeps its rail, which the redrawn one covers
CUT = ("met1", "met1_pin")
STUB_LAYERS = ("met1", "met1_pin", "li1")
FAR = 10**7


@dataclass(frozen=True)
class Stub:
    """Where wiring leaves a rail in the source: the rail's inner edge and the span in x, in nm."""
    net: str
    layer: str
    edge: int
    x0: int
    x1: int

    @property
    def bottom(self):
        return self.net == "VGND"


def rails(template, layer, height):
    """Centre and inner edge of each rail of one metal, by net, in nm."""
    width = template.rail_li1_width if layer == "li1" else template.rail_met1_width
    half = dbu(width) // 2
    return {"VGND": (0, half), "VPWR": (height, height - half)}


def rail_bars(template, layer, height):
    """Both rail bars of one metal, carried far past the cell sides."""
    bars = db.Region()
    for centre, edge in rails(template, layer, height).values():
        half = abs(edge - centre)
        bars.insert(db.Box(-FAR, centre - half, FAR, centre + half))
    return bars


def rail_stubs(geometry, template):
    """Every place where met1 or li1 wiring leaves a rail of the source."""
    stubs = []
    for layer in STUB_LAYERS:
        wiring = geometry.region(layer)
        for net, (_, edge) in rails(template, layer, geometry.height).items():
            low = edge if net == "VGND" else edge - 1
            strip = wiring & db.Region(db.Box(-FAR, low, FAR, low + 1))
            for polygon in strip.merged().each():
                box = polygon.bbox()
                stubs.append(Stub(net, layer, edge, box.left, box.right))
    return stubs


def cut_rails(geometry, template):
    """Take the source rails out of the wiring that is stretched; the target's are drawn fresh."""
    for layer in CUT:
        if layer in geometry.regions:
            geometry.regions[layer] = geometry.regions[layer] - rail_bars(template, layer, geometry.height)


def join_stubs(geometry, stubs, ymap, target):
    """Carry each cut stub from the mapped place of its cut to the edge of the redrawn rail.

    The cut lies inside a band of the y map, so it moves away from the rail, while the
    redrawn rail keeps its place at the cell edge.
    """
    for stub in stubs:
        if stub.layer not in CUT:
            continue
        _, edge = rails(target, stub.layer, geometry.height)[stub.net]
        moved = ymap.nm(stub.edge)
        low, high = (edge, moved) if stub.bottom else (moved, edge)
        if high > low:
            geometry.regions[stub.layer] = (geometry.region(stub.layer) +
                                            db.Region(db.Box(stub.x0, low, stub.x1, high))).merged()


def short_stub(geometry, stubs, ymap, target):
    """The first met1 or li1 stub that no longer meets its redrawn rail, as a message, or None."""
    for stub in stubs:
        if stub.layer not in ("met1", "li1"):
            continue
        centre, edge = rails(target, stub.layer, geometry.height)[stub.net]
        half = abs(edge - centre)
        bar = db.Region(db.Box(-FAR, centre - half, FAR, centre + half))
        moved = ymap.nm(stub.edge)
        low = moved if stub.bottom else moved - 1
        piece = geometry.region(stub.layer).interacting(db.Region(db.Box(stub.x0, low, stub.x1, low + 1)))
        if piece.interacting(bar).is_empty():
            return (f"{stub.layer} stub of {stub.net} at x = {stub.x0 / 1000:.3f} to {stub.x1 / 1000:.3f} um, "
                    f"y = {moved / 1000:.3f} um, does not reach the redrawn rail, whose edge is at "
                    f"y = {edge / 1000:.3f} um")
    return None


def _subtract(intervals, cut):
    low, high = cut
    result = []
    for a, b in intervals:
        if high <= a or low >= b:
            result.append((a, b))
            continue
        if a < low:
            result.append((a, low))
        if high < b:
            result.append((high, b))
    return result


def implant_intervals(template, taps):
    """nsdm and psdm as y intervals across the whole cell.

    Each tap gets the implant of its own tie, grown by the tap implant enclosure and
    carried to the implant that stays under its rail, and that box is cut out of the
    logic implant of the other kind. Pieces left narrower than nsd.1 or psd.1 are
    dropped, because nothing in them needs an implant.
    """
    height, overhang = template.height, template.implant_overhang
    enclosure = template.tap_implant_enclosure
    nsdm = [(-overhang, template.nsdm_top)]
    psdm = [(template.psdm_bottom, height + overhang)]
    tap_nsdm, tap_psdm = [], []
    for well, y0, y1 in taps:
        low, high = y0 - enclosure, y1 + enclosure
        if well == "ptap":
            low = min(low, overhang)
            tap_psdm.append((low, high))
            nsdm = _subtract(nsdm, (low, high))
        else:
            high = max(high, height - overhang)
            tap_nsdm.append((low, high))
            psdm = _subtract(psdm, (low, high))
    least = rule("nsd.1")
    # a neighbour's logic implant of the same kind runs up to the cell side
    for low, high in tap_psdm:
        if template.psdm_bottom - high < least - 1e-9:
            raise ValueError(f"p-tap implant ends at {high:.3f}, within psd.1 of the psdm band at "
                             f"{template.psdm_bottom:.3f}")
    for low, high in tap_nsdm:
        if low - template.nsdm_top < least - 1e-9:
            raise ValueError(f"n-tap implant starts at {low:.3f}, within nsd.1 of the nsdm band at "
                             f"{template.nsdm_top:.3f}")
    nsdm = [piece for piece in nsdm if piece[1] - piece[0] >= least - 1e-9] + tap_nsdm
    psdm = [piece for piece in psdm if piece[1] - piece[0] >= least - 1e-9] + tap_psdm
    return sorted(nsdm), sorted(psdm)


def draw_template(layout, cell, template, width, taps=()):
    """Draw every layer that the template owns; taps are (well, y0, y1) of each tap shape."""
    height = template.height
    layer = lambda name: layout.layer(*LAYERS[name])

    grow = template.nwell_overhang
    cell.shapes(layer("nwell")).insert(box(-grow, template.nwell_bottom, width + grow, height + grow))

    nsdm, psdm = implant_intervals(template, taps)
    for low, high in nsdm:
        cell.shapes(layer("nsdm")).insert(box(0, low, width, high))
    for low, high in psdm:
        cell.shapes(layer("psdm")).insert(box(0, low, width, high))

    if template.hvtp_bottom is not None:
        cell.shapes(layer("hvtp")).insert(box(0, template.hvtp_bottom, width, height + template.implant_overhang))

    cell.shapes(layer("areaid_sc")).insert(box(0, 0, width, height))
    cell.shapes(layer("boundary")).insert(box(0, 0, width, height))

    for y in (0.0, height):
        draw_rail(layout, cell, width, y, template.rail_met1_width, template.rail_li1_width,
                  template.mcon_pitch)
    rail_label = layer("met1_label")
    cell.shapes(rail_label).insert(db.DText("VGND", db.DTrans(width / 2, 0.0)))
    cell.shapes(rail_label).insert(db.DText("VPWR", db.DTrans(width / 2, height)))
