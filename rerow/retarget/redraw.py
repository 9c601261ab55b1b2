"""Rail stubs: wiring that leaves a source rail, cut before the stretch and joined to the redrawn rail."""

from dataclasses import dataclass

import klayout.db as db

from rerow.row import FAR, rail_bars, rails

# wiring cut where it overlaps a rail before the stretch; li1 keeps its rail, which the redrawn one covers
CUT = ("met1", "met1_pin")
STUB_LAYERS = ("met1", "met1_pin", "li1")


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
