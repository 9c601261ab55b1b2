"""Step 3: the monotone y map between two templates, applied to flat geometry."""

import math

import klayout.db as db

from rerow.retarget.read import Geometry, RetargetError
from rerow.rules import GRID, dbu

RIGID = ("licon", "mcon")
STRETCHED = ("diff", "tap", "poly", "npc", "li1", "met1", "li1_pin", "met1_pin")


class MapError(RetargetError):
    pass


def channel_tracks(source, target):
    """Pin each source track of the gate contact channel to the nearest target track.

    Gate pads in the channel then cover their landing squares in the target by construction,
    because the map has a slope of at least 1 on both sides of the fixed point.
    """
    low, high = source.nfet_band[1], source.pfet_band[0]
    new_low, new_high = target.nfet_band[1], target.pfet_band[0]
    pairs = []
    for track in source.tracks():
        if low < track < high:
            linear = new_low + (track - low) * (new_high - new_low) / (high - low)
            inside = [t for t in target.tracks() if new_low < t < new_high]
            if not inside:
                raise MapError(f"no {target.name} track in the gate contact channel for {track} um")
            pairs.append((track, min(inside, key=lambda t: (abs(t - linear), t))))
    return pairs


class YMap:
    """Piecewise-linear map through the band edges of both templates.

    Outside the cell the map is a shift, so shapes that overhang an edge keep their overhang.
    Every segment has a slope of at least 1, so no gap or width can shrink.
    """

    def __init__(self, source, target):
        self.points = [
            (0.0, 0.0),
            (source.nfet_band[0], target.nfet_band[0]),
            (source.nfet_band[1], target.nfet_band[1]),
            *channel_tracks(source, target),
            (source.pfet_band[0], target.pfet_band[0]),
            (source.pfet_band[1], target.pfet_band[1]),
            (source.height, target.height),
        ]
        for (x0, y0), (x1, y1) in zip(self.points, self.points[1:]):
            if x1 <= x0:
                raise MapError(f"source breakpoints not rising at {x0} um")
            if (y1 - y0) < (x1 - x0) - 1e-9:
                raise MapError(f"map slope {(y1 - y0) / (x1 - x0):.3f} below 1 between {x0} and {x1} um")

    def slopes(self):
        return [(y1 - y0) / (x1 - x0) for (x0, y0), (x1, y1) in zip(self.points, self.points[1:])]

    def __call__(self, y):
        points = self.points
        if y <= points[0][0]:
            return points[0][1] + (y - points[0][0])
        if y >= points[-1][0]:
            return points[-1][1] + (y - points[-1][0])
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= y <= x1:
                return y0 + (y - x0) * (y1 - y0) / (x1 - x0)
        raise AssertionError(y)

    def nm(self, y_nm):
        """Map a coordinate in nm and round half up onto the manufacturing grid."""
        value = self(y_nm / 1000.0)
        return dbu(math.floor(value / GRID + 0.5 + 1e-9) * GRID)


def map_polygon(polygon, ymap):
    hull = [db.Point(p.x, ymap.nm(p.y)) for p in polygon.each_point_hull()]
    result = db.Polygon(hull)
    for hole in range(polygon.holes()):
        result.insert_hole([db.Point(p.x, ymap.nm(p.y)) for p in polygon.each_point_hole(hole)])
    return result


def stretch_region(region, ymap):
    result = db.Region()
    for polygon in region.each():
        result.insert(map_polygon(polygon, ymap))
    return result.merged()


def shift_of(box, ymap):
    """How far a rigid shape moves: the map of its centre."""
    centre = (box.bottom + box.top) // 2
    return ymap.nm(centre) - centre


def move_rigid(region, ymap):
    """Cuts keep their size and move with the map of their centre."""
    result = db.Region()
    for polygon in region.each():
        result.insert(polygon.moved(0, shift_of(polygon.bbox(), ymap)))
    return result


def stretch(geometry, ymap):
    target = Geometry(name=geometry.name, width=geometry.width, height=ymap.nm(geometry.height))
    for layer, region in geometry.regions.items():
        if layer in RIGID:
            target.regions[layer] = move_rigid(region, ymap)
        elif layer in STRETCHED:
            target.regions[layer] = stretch_region(region, ymap)
        else:
            target.regions[layer] = region.dup()
    for layer, texts in geometry.texts.items():
        target.texts[layer] = [(text, x, ymap.nm(y)) for text, x, y in texts]
    return target
