"""licon.9 check: every poly licon keeps 0.11 um from psdm, a rule that neither signoff deck makes."""

import math
import sys

import klayout.db as db

from rerow.checks import command
from rerow.layout import open_cell
from rerow.rules import LAYERS, rule


class CheckError(RuntimeError):
    pass


def _point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0
    if length:
        t = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def _edge_to_edge(first, second):
    if first.intersects(second):
        return 0.0
    return min(_point_to_edge(first.p1, second), _point_to_edge(first.p2, second),
               _point_to_edge(second.p1, first), _point_to_edge(second.p2, first))


def distance(polygon, psdm, psdm_edges):
    """Euclidean distance in nm from one licon to the nearest psdm; 0 where they touch or overlap."""
    if not psdm.interacting(db.Region(polygon)).is_empty():
        return 0.0
    return min(_edge_to_edge(edge, other) for edge in polygon.each_edge() for other in psdm_edges)


def um(nm):
    # whole nanometres print as usual; a diagonal distance keeps a fourth digit so 109.7 nm never reads 0.110
    if abs(nm - round(nm)) < 1e-6:
        return f"{round(nm) / 1000:.3f}"
    return f"{nm / 1000:.4f}"


def check(path):
    """Return (cell, line) for a clean cell; raise CheckError naming the first poly licon too close to psdm."""
    layout, cell = open_cell(path, CheckError)
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    licon, poly, psdm = region("licon"), region("poly"), region("psdm")
    limit = rule("licon.9") * 1000

    cuts = sorted(licon.overlapping(poly).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    if not cuts:
        return cell.name, "no poly licon, nothing to check"
    count = f"{len(cuts)} poly licon{'s' if len(cuts) > 1 else ''}"
    if psdm.is_empty():
        return cell.name, f"{count}, no psdm in the cell"

    edges = list(psdm.edges().each())
    least = None
    for cut in cuts:
        gap = distance(cut, psdm, edges)
        if gap < limit - 1e-6:
            centre = cut.bbox().center()
            place = f"poly licon at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f})"
            if gap == 0:
                raise CheckError(f"{cell.name}: {place} touches or lies in psdm, licon.9 asks {um(limit)} um")
            raise CheckError(f"{cell.name}: {place} is {um(gap)} um from psdm, licon.9 asks {um(limit)} um")
        least = gap if least is None else min(least, gap)
    return cell.name, f"{count}, least distance to psdm {um(least)} um, licon.9 asks {um(limit)} um"


def main(argv=None):
    return command("licon9", "check licon.9 (poly licon to psdm)", check, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
