"""Step 2: find diffusion islands, contact columns, gate contacts and taps in flat source geometry."""

from dataclasses import dataclass, field

import klayout.db as db

from rerow.retarget.read import RetargetError
from rerow.rules import dbu


@dataclass
class Island:
    device: str            # nfet or pfet
    polygon: db.Polygon


@dataclass
class Column:
    """Contacts of one source or drain column, or of one tap."""
    kind: str              # diff or tap
    x0: int
    x1: int
    contacts: list = field(default_factory=list)


@dataclass
class Recognised:
    islands: list
    columns: list
    gate_contacts: list
    taps: list             # (well, box)


def recognise(geometry, template):
    diff = geometry.region("diff")
    poly = geometry.region("poly")
    licon = geometry.region("licon")
    tap = geometry.region("tap")
    nwell = geometry.region("nwell")

    islands = []
    for polygon in diff.each():
        island = db.Region(polygon)
        device = "pfet" if not (island & nwell).is_empty() else "nfet"
        if device == "pfet" and not (island - nwell).is_empty():
            raise RetargetError(f"{geometry.name}: diffusion {polygon.bbox()} crosses the n-well edge")
        band = template.band(device)
        box = polygon.bbox()
        if box.bottom < dbu(band[0]) or box.top > dbu(band[1]):
            raise RetargetError(f"{geometry.name}: {device} diffusion {box} leaves its band {band}")
        islands.append(Island(device, polygon))
    islands.sort(key=lambda i: (i.device, i.polygon.bbox().left))

    columns = {}
    gate_contacts = []
    for cut in licon.each():
        box = cut.bbox()
        on_diff = not (db.Region(box) & diff).is_empty()
        on_tap = not (db.Region(box) & tap).is_empty()
        on_poly = not (db.Region(box) & poly).is_empty()
        if on_poly and (on_diff or on_tap):
            raise RetargetError(f"{geometry.name}: licon {box} lands on poly and diffusion at once")
        if on_poly:
            gate_contacts.append(box)
            continue
        if not (on_diff or on_tap):
            raise RetargetError(f"{geometry.name}: licon {box} lands on nothing")
        kind = "diff" if on_diff else "tap"
        owner = (diff if on_diff else tap).interacting(db.Region(box))
        key = (kind, box.left, box.right, owner.bbox().bottom)
        columns.setdefault(key, Column(kind, box.left, box.right)).contacts.append(box)

    if islands and not tap.is_empty():
        raise RetargetError(f"{geometry.name}: taps and transistors in one cell; a tap's implant spans "
                            f"the whole cell, so taps live in tap cells only")
    taps = []
    for polygon in tap.each():
        well = "ntap" if not (db.Region(polygon) & nwell).is_empty() else "ptap"
        taps.append((well, polygon.bbox()))

    return Recognised(islands, sorted(columns.values(), key=lambda c: (c.kind, c.x0, c.contacts[0].bottom)),
                      gate_contacts, taps)
