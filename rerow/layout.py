"""Reading and tidying flat single-cell GDS files."""

from pathlib import Path

import klayout.db as db


def open_cell(path, error):
    """Load a GDS that holds one top cell in 1 nm units; raise error(message) otherwise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: cannot be read: {failure}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: expected one top cell, found {len(tops)}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise error(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return layout, tops[0]


def merge_layers(layout, cell):
    """Merge the polygons of every layer; labels are left as they are."""
    for index in layout.layer_indexes():
        region = db.Region(cell.shapes(index))
        if not region.is_empty():
            cell.shapes(index).clear()
            cell.shapes(index).insert(region.merged())
