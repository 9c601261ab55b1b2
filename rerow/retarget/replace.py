"""Step 4: put each diffusion island into its target band with the width rule."""

import math

import klayout.db as db

from rerow.rules import dbu


def width_rule(width, ratio, step):
    """Scale a finger width by the band ratio and round half up to the step, all in um."""
    return math.floor(width * ratio / step + 0.5 + 1e-9) * step


def band_ratio(source, target, device):
    low, high = source.band(device)
    new_low, new_high = target.band(device)
    return (new_high - new_low) / (high - low)


def replace_island(island, ymap, source, target):
    """Rebuild the island's outline from its rail-side edge, snapping each distance to the step."""
    ratio = band_ratio(source, target, island.device)
    box = island.polygon.bbox()
    step = target.width_step
    if island.device == "nfet":
        anchor = box.bottom
        new_anchor = ymap.nm(anchor)
        place = lambda y: new_anchor + dbu(width_rule((y - anchor) / 1000, ratio, step))
    else:
        anchor = box.top
        new_anchor = ymap.nm(anchor)
        place = lambda y: new_anchor - dbu(width_rule((anchor - y) / 1000, ratio, step))
    polygon = db.Polygon([db.Point(p.x, place(p.y)) for p in island.polygon.each_point_hull()])
    for hole in range(island.polygon.holes()):
        polygon.insert_hole([db.Point(p.x, place(p.y)) for p in island.polygon.each_point_hole(hole)])
    return polygon


def replace(target_geometry, recognised, ymap, source, target):
    diff = db.Region()
    for island in recognised.islands:
        diff.insert(replace_island(island, ymap, source, target))
    target_geometry.regions["diff"] = diff.merged()
