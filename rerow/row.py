"""The row template in a cell: wells, implants, rails and body labels, boundary and the access grid."""

import klayout.db as db

from rerow.pcells import box, draw_rail
from rerow.rules import LAYERS, dbu, rule

OWNED_LAYERS = ("nwell", "nsdm", "psdm", "hvtp", "areaid_sc", "boundary", "met1", "nwell_label",
                "pwell_label", "nwell_pin", "pwell_pin")
POWER = {"VPWR", "VGND", "VPB", "VNB"}
FAR = 10**7


class RowError(ValueError):
    pass


# rails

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


# implants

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
            raise RowError(f"p-tap implant ends at {high:.3f}, within psd.1 of the psdm band at "
                           f"{template.psdm_bottom:.3f}")
    for low, high in tap_nsdm:
        if low - template.nsdm_top < least - 1e-9:
            raise RowError(f"n-tap implant starts at {low:.3f}, within nsd.1 of the nsdm band at "
                           f"{template.nsdm_top:.3f}")
    nsdm = [piece for piece in nsdm if piece[1] - piece[0] >= least - 1e-9] + tap_nsdm
    psdm = [piece for piece in psdm if piece[1] - piece[0] >= least - 1e-9] + tap_psdm
    return sorted(nsdm), sorted(psdm)


# template layers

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
    # body labels where the kit's cells have them: VPB on the n-well under the VPWR rail,
    # VNB on the p-well under the VGND rail; Magic's resistance extraction needs both nets named
    cell.shapes(layer("nwell_label")).insert(db.DText("VPB", db.DTrans(width / 2, height)))
    cell.shapes(layer("pwell_label")).insert(db.DText("VNB", db.DTrans(width / 2, 0.0)))


# access grid

def landing(x, y):
    """The mcon square a router would drop at a grid point."""
    half = dbu(rule("ct.1")) // 2
    return db.Box(x - half, y - half, x + half, y + half)


def grid_points(template, width):
    return [(dbu(x), dbu(y)) for x in template.access_columns(width / 1000) for y in template.access_rows()]


def covered(piece, points):
    return [p for p in points if (db.Region(landing(*p)) - piece).is_empty()]


def pads(x, y):
    """The two least met1 pads over an mcon at a grid point, one long in x and one long in y."""
    half = dbu(rule("ct.1")) // 2
    side, end = dbu(rule("m1.4")), dbu(rule("m1.5"))
    return (db.Box(x - half - end, y - half - side, x + half + end, y + half + side),
            db.Box(x - half - side, y - half - end, x + half + side, y + half + end))


def open_from_met1(points, blockage):
    """The points where a met1 pad fits at m1.2 from met1 of other nets."""
    reach = dbu(rule("m1.2")) - 1
    return [p for p in points
            if any(blockage.interacting(db.Region(pad).sized(reach)).is_empty() for pad in pads(*p))]
