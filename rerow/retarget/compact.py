"""Step 8: take whole sites out of empty vertical corridors, so a cell gets narrower in x.

A corridor is a full-height strip at least one site wide that no vertical edge and no gate
crosses, so the shapes that span it are horizontal there and only get shorter. We take sites
out of one corridor at a time and move everything right of it left by that many sites, which
keeps every pin on the access grid and the order of every shape and every gate. Each corridor
gets the most sites that add no rule marker, join no two shapes and leave every pin its access
points, and we search again after every move until no corridor gives up a site.
"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from rerow.retarget.read import RetargetError
from rerow.row import OWNED_LAYERS, POWER, covered, grid_points, rail_bars
from rerow.rules import GRID, dbu, rule


class CompactError(RetargetError):
    pass


@dataclass
class Compaction:
    """Widths in nm before and after, each strip taken as (x, length) and each corridor left as it was."""
    site: int
    before: int
    after: int
    taken: list = field(default_factory=list)
    held: list = field(default_factory=list)

    def sites(self, width):
        return str(width // self.site) if width % self.site == 0 else f"{width / self.site:.3f}"

    def summary(self):
        unit = "site" if self.before == self.site else "sites"
        return f"width {self.sites(self.before)} {unit}, {self.sites(self.after)} after compaction"


# rule names of the kit for the layers that move
WIDTH = (("diff", "difftap.1"), ("tap", "difftap.1"), ("poly", "poly.1a"), ("npc", "npc.1"),
         ("li1", "li.1"), ("met1", "m1.1"))
SPACE = (("difftap", "difftap.3"), ("poly", "poly.2"), ("licon", "licon.2"), ("npc", "npc.2"),
         ("li1", "li.3"), ("mcon", "ct.2"), ("met1", "m1.2"))
SEPARATION = (("poly_field", "diff", "poly.4"), ("diff_licon", "gate", "licon.11"),
              ("poly_licon", "difftap", "licon.14"), ("npc", "gate", "npc.4"))
ENCLOSURE = (("diff", "diff_licon", "licon.5a"), ("diff", "diff_licon", "licon.5c"),
             ("tap", "tap_licon", "licon.7"), ("poly", "poly_licon", "licon.8"),
             ("poly", "poly_licon", "licon.8a"), ("npc", "poly_licon", "licon.15"),
             ("li1", "licon", "li.5"), ("met1", "mcon", "m1.4"), ("met1", "mcon", "m1.5"),
             ("diff", "gate", "poly.7"), ("poly", "gate", "poly.8"))
AREA = (("li1", "li.6"), ("met1", "m1.6"))

# every edge keeps half its layer's spacing from a cell side, flush included, so two abutted cells
# keep the whole of it; the rails run to the side by design and are left out
SIDE = (("diff", "difftap.3"), ("tap", "difftap.3"), ("poly", "poly.2"), ("licon", "licon.2"),
        ("npc", "npc.2"), ("li1", "li.3"), ("mcon", "ct.2"), ("met1", "m1.2"))

TEMPLATE_LAYERS = tuple(layer for layer in OWNED_LAYERS if layer != "met1" and not layer.endswith("_label"))


def compact(geometry, template):
    """Compact the geometry in place and return the record; geometry is left alone when nothing moves."""
    _check(geometry)
    site = dbu(template.site_width)
    record = Compaction(site, geometry.width, geometry.width)

    # rail mcons belong to the template and are drawn again for the new width
    rails = _rail_mcons(geometry, template)
    regions = {layer: region.merged() for layer, region in geometry.regions.items()}
    if "mcon" in regions:
        regions["mcon"] = regions["mcon"].not_interacting(rails)
    bars = {layer: rail_bars(template, layer, geometry.height) for layer in ("li1", "met1")}
    texts = {layer: list(items) for layer, items in geometry.texts.items()}
    width = geometry.width

    extra = -width % site
    if extra:
        regions = {layer: _shifted(region, width - 1, extra) for layer, region in regions.items()}
        texts = {layer: [(t, x + extra if x >= width else x, y) for t, x, y in items]
                 for layer, items in texts.items()}
        width += extra

    while True:
        found = corridors(regions, width, site)
        if not found:
            break
        markers = _markers(regions, width, bars)
        contacts = _contacts(regions)
        pins = _pins(regions, texts, width, template)
        held = []
        for low, high in found:
            move, reason = None, None
            for count in range((high - low) // site, 0, -1):
                length = count * site
                moved = {layer: _shifted(region, low, -length) for layer, region in regions.items()}
                moved_texts = {layer: [(t, _label_x(x, low, high, length), y) for t, x, y in items]
                               for layer, items in texts.items()}
                reason = _refusal(moved, moved_texts, width - length, (low, high, length),
                                  markers, contacts, pins, template, bars)
                if reason is None:
                    move = moved, moved_texts, length
                    break
            if move:
                regions, texts, length = move
                width -= length
                record.taken.append((low, length))
                break
            held.append((low, high, reason))
        else:
            record.held = held
            break

    record.after = width
    if width != geometry.width:
        geometry.regions = {layer: region for layer, region in regions.items() if not region.is_empty()}
        geometry.texts = texts
        geometry.width = width
    return record


def _check(geometry):
    if geometry.width == 0 or geometry.height == 0:
        raise CompactError(f"{geometry.name}: has no boundary (width {geometry.width}, height {geometry.height} nm)")
    if geometry.width < 0 or geometry.height < 0:
        raise CompactError(f"{geometry.name}: negative width or height "
                           f"({geometry.width} by {geometry.height} nm)")
    for layer in TEMPLATE_LAYERS:
        if not geometry.region(layer).is_empty():
            raise CompactError(f"{geometry.name}: still holds {layer}, which the template draws "
                               f"after compaction")
    for layer, region in geometry.regions.items():
        for polygon in region.each():
            box = polygon.bbox()
            if box.left < 0 or box.right > geometry.width:
                raise CompactError(f"{geometry.name}: {layer} at x = {box.left / 1000} to {box.right / 1000} um "
                                   f"lies outside the cell's 0 to {geometry.width / 1000} um")


def _rail_mcons(geometry, template):
    half = dbu(template.rail_met1_width) // 2
    bars = db.Region()
    for y in (0, geometry.height):
        bars.insert(db.Box(0, y - half, geometry.width, y + half))
    return geometry.region("mcon").interacting(bars)


def corridors(regions, width, site):
    """Open x intervals, at least a site wide, that no vertical edge and no gate crosses."""
    blocked = [(0, 0), (width, width)]
    for region in regions.values():
        for polygon in region.each():
            for edge in polygon.each_edge():
                if edge.y1 != edge.y2:
                    blocked.append((min(edge.x1, edge.x2), max(edge.x1, edge.x2)))
    gates = regions.get("poly", db.Region()) & regions.get("diff", db.Region())
    for gate in gates.each():
        box = gate.bbox()
        blocked.append((box.left, box.right))

    result = []
    reach = 0
    for low, high in sorted(blocked):
        if low - reach >= site:
            result.append((reach, low))
        reach = max(reach, high)
    return result


def _shifted(region, at, by):
    """Move every vertex right of x = at by `by`; no vertex lies inside a strip being taken."""
    move = lambda p: db.Point(p.x + by if p.x > at else p.x, p.y)
    result = db.Region()
    for polygon in region.each():
        shape = db.Polygon([move(p) for p in polygon.each_point_hull()])
        for hole in range(polygon.holes()):
            shape.insert_hole([move(p) for p in polygon.each_point_hole(hole)])
        result.insert(shape)
    return result


def _label_x(x, low, high, length):
    # a label inside the corridor sits on a wire that spans it, so any x left in the corridor is on
    # the same wire; keeping x or x - length keeps it on its grid column where that is possible
    if x <= low:
        return x
    if x - length >= low:
        return x - length
    return min(x, high - length)


def _derived(regions):
    layer = lambda name: regions.get(name, db.Region())
    diff, tap, poly, licon = layer("diff"), layer("tap"), layer("poly"), layer("licon")
    derived = dict(regions)
    derived["difftap"] = (diff + tap).merged()
    derived["gate"] = poly & diff
    derived["poly_field"] = poly - diff
    derived["diff_licon"] = licon.interacting(diff)
    derived["tap_licon"] = licon.interacting(tap)
    derived["poly_licon"] = licon.interacting(poly).not_interacting(diff).not_interacting(tap)
    return derived


def _key(rule_name, pair):
    edges = sorted((edge.x1, edge.y1, edge.x2, edge.y2) for edge in (pair.first, pair.second))
    return rule_name, tuple(edges)


def _markers(regions, width, bars):
    """Every rule marker of the moving layers, as hashable keys whose x values come in even places.

    bars holds the rail bars of each layer that has them, which the side check leaves out.
    """
    layers = _derived(regions)
    layer = lambda name: layers.get(name, db.Region())
    found = set()

    def add(rule_name, pairs):
        found.update(_key(rule_name, pair) for pair in pairs.each())

    for name, rule_name in WIDTH:
        add(rule_name, layer(name).width_check(dbu(rule(rule_name))))
    for name, rule_name in SPACE:
        add(rule_name, layer(name).space_check(dbu(rule(rule_name))))
    for first, second, rule_name in SEPARATION:
        add(rule_name, layer(first).separation_check(layer(second), dbu(rule(rule_name))))
    for outer, inner, rule_name in ENCLOSURE:
        add(rule_name, layer(outer).enclosing_check(layer(inner), dbu(rule(rule_name))))

    for name, rule_name in AREA:
        least = round(rule(rule_name) * 1e6)
        for polygon in layer(name).each():
            if polygon.area() < least:
                box = polygon.bbox()
                found.add((rule_name, ((box.left, box.bottom, box.right, box.top),)))

    # edge by edge, because a shape merged with its rail has a box that spans the cell; a
    # horizontal edge near a side always ends on one that is not, so those are skipped
    for name, rule_name in SIDE:
        least = math.ceil(dbu(rule(rule_name)) / 2 / dbu(GRID)) * dbu(GRID)
        pieces = layer(name) - bars.get(name, db.Region())
        for polygon in pieces.each():
            for edge in polygon.each_edge():
                if edge.y1 == edge.y2:
                    continue
                if min(edge.x1, edge.x2) < least or max(edge.x1, edge.x2) > width - least:
                    ends = sorted(((edge.x1, edge.y1), (edge.x2, edge.y2)))
                    found.add((f"{rule_name} at the cell side", ((*ends[0], *ends[1]),)))
    return found


def _shift_key(key, by):
    rule_name, edges = key
    return rule_name, tuple(tuple(v + by if i % 2 == 0 else v for i, v in enumerate(edge)) for edge in edges)


def _xs(key):
    return [v for edge in key[1] for v in edge[0::2]]


def _inherited(key, markers, move):
    """A marker that the input had in the same place, or wholly right of the strip before it moved."""
    _, high, length = move
    if key in markers:
        return True
    return min(_xs(key)) >= high - length and _shift_key(key, length) in markers


def _contacts(regions):
    """Polygons per layer and touching pairs per pair of layers."""
    merged = {name: region.merged() for name, region in regions.items() if not region.is_empty()}
    names = sorted(merged)
    counts = {}
    for i, first in enumerate(names):
        counts[first] = merged[first].count()
        for second in names[i + 1:]:
            counts[first, second] = sum(merged[second].interacting(db.Region(polygon)).count()
                                        for polygon in merged[first].each())
    return counts


def _pins(regions, texts, width, template):
    li1 = regions.get("li1", db.Region()).merged()
    points = grid_points(template, width)
    result = []
    for name, x, y in texts.get("li1_label", []):
        if name in POWER:
            continue
        piece = li1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        result.append((name, len(covered(piece, points)) if not piece.is_empty() else 0))
    return result


def _refusal(regions, texts, width, move, markers, contacts, pins, template, bars):
    """Why a move is not legal, or None."""
    for key, count in _contacts(regions).items():
        if count != contacts.get(key, 0):
            if isinstance(key, tuple):
                return f"{key[0]} and {key[1]} would touch"
            return f"two {key} shapes would merge"

    # markers of the input, such as a licon flush with its li1 on one side, belong to the input
    for key in sorted(_markers(regions, width, bars)):
        if not _inherited(key, markers, move):
            return f"{key[0]} would fail"

    for (name, before), (_, reached) in zip(pins, _pins(regions, texts, width, template)):
        if reached < min(before, template.min_access_points):
            return f"pin {name} would reach {reached} access points"
    return None
