"""Step 1: load a source layout and hold it to the source template."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rerow.layout import open_cell
from rerow.rules import LAYERS, dbu


class RetargetError(RuntimeError):
    pass


@dataclass
class Geometry:
    """Flat shapes of one cell, a region per layer and labels per label layer, in nm."""
    name: str
    width: int
    height: int
    regions: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)
    compaction: object = None

    def region(self, layer):
        return self.regions.get(layer, db.Region())


LABEL_LAYERS = ("li1_label", "met1_label", "nwell_label", "pwell_label")


def read(path, template):
    path = Path(path)
    layout, top = open_cell(path, RetargetError)

    geometry = Geometry(name=top.name, width=0, height=0)
    known = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        known[index] = name
        if name in LABEL_LAYERS:
            geometry.texts[name] = _texts(layout, top, index)
        else:
            region = db.Region(top.begin_shapes_rec(index))
            if not region.is_empty():
                geometry.regions[name] = region.merged()

    for index in layout.layer_indexes():
        if index not in known and not db.Region(top.begin_shapes_rec(index)).is_empty():
            info = layout.get_info(index)
            raise RetargetError(f"{path}: layer {info.layer}/{info.datatype} is not a layer of the template")

    _check_outline(path, geometry, template)
    return geometry


def _texts(layout, top, index):
    result = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            result.append((text.string, text.x, text.y))
        iterator.next()
    return result


def _check_outline(path, geometry, template):
    boundary = geometry.region("boundary")
    if boundary.is_empty() or boundary.count() != 1:
        raise RetargetError(f"{path}: needs exactly one boundary rectangle on 236/0")
    outline = boundary.bbox()
    height, site = dbu(template.height), dbu(template.site_width)
    if outline.left != 0 or outline.bottom != 0:
        raise RetargetError(f"{path}: boundary {outline} must start at the origin")
    if outline.height() != height:
        raise RetargetError(f"{path}: boundary {outline} is {outline.height() / 1000} um high, "
                            f"the {template.name} row is {template.height} um")
    if outline.width() % site:
        raise RetargetError(f"{path}: boundary width {outline.width() / 1000} um is not a whole "
                            f"number of {template.site_width} um sites")
    geometry.width, geometry.height = outline.width(), outline.height()

    half = dbu(template.rail_met1_width) // 2
    met1 = geometry.region("met1")
    for y, net in ((0, "VGND"), (height, "VPWR")):
        rail = db.Region(db.Box(0, y - half, outline.width(), y + half))
        if not (rail - met1).is_empty():
            raise RetargetError(f"{path}: the {net} rail at y = {y / 1000} um is not a full-width "
                                f"met1 bar {template.rail_met1_width} um wide")
