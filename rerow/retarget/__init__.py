"""Layout retargeter: moves a source-template cell into a taller template."""

import os
from pathlib import Path

import klayout.db as db

from rerow.layout import merge_layers
from rerow.retarget.compact import compact
from rerow.retarget.contacts import rearray
from rerow.retarget.pins import widen
from rerow.retarget.read import RetargetError, read
from rerow.retarget.recognise import recognise
from rerow.retarget.redraw import cut_rails, join_stubs, rail_stubs, short_stub
from rerow.retarget.replace import replace
from rerow.retarget.stretch import YMap, stretch
from rerow.row import OWNED_LAYERS, draw_template
from rerow.rules import LAYERS

__all__ = ["RetargetError", "retarget", "write"]


def retarget(path, source, target):
    """Run steps 1 to 8 up to the write; return the target geometry, its taps, the pin log and any problem.

    The compactor's record is kept as geometry.compaction, or None where it could not run.
    """
    geometry = read(path, source)
    found = recognise(geometry, source)
    ymap = YMap(source, target)
    # the rails belong to the template and are drawn again; wiring cut off a rail is joined
    # to the new one after the stretch
    stubs = rail_stubs(geometry, source)
    cut_rails(geometry, source)
    moved = stretch(geometry, ymap)
    join_stubs(moved, stubs, ymap, target)
    replace(moved, found, ymap, source, target)
    rearray(moved, found, ymap)

    for layer in OWNED_LAYERS:
        if layer != "met1":
            moved.regions.pop(layer, None)
    moved.texts.pop("nwell_label", None)
    moved.texts.pop("pwell_label", None)
    moved.texts.pop("met1_label", None)

    taps = []
    for well, box in found.taps:
        low, high = ymap.nm(box.bottom), ymap.nm(box.top)
        taps.append((well, low / 1000, high / 1000))
    # a stub short of its rail or a pin that cannot be widened fails the build, but only
    # after the GDS is written
    short = short_stub(moved, stubs, ymap, target)
    try:
        pins, problem = widen(moved, target), None
    except RetargetError as error:
        pins, problem = [], error
    if short:
        problem = RetargetError(short if problem is None else f"{short}; {problem}")
    try:
        moved.compaction = compact(moved, target)
    except RetargetError as error:
        moved.compaction, problem = None, problem or error
    return moved, taps, pins, problem


def write(geometry, taps, target, path, name):
    """Write the target GDS through a temporary file, so a failure leaves nothing half-written."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, region in geometry.regions.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
    draw_template(layout, cell, target, geometry.width / 1000, taps)
    for layer, texts in geometry.texts.items():
        index = layout.layer(*LAYERS[layer])
        for text, x, y in texts:
            cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    merge_layers(layout, cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.gds")
    layout.write(str(partial))
    os.replace(partial, path)
