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


def net_pieces(drawn, mcon, metal, piece):
    """The li1 and met1 joined to piece through mcon, grown until nothing new is reached.

    drawn maps "li1" and "met1" to merged regions; piece lies on drawn[metal].
    """
    net = {"li1": db.Region(), "met1": db.Region()}
    net[metal] = piece
    while True:
        cuts = mcon.interacting(net["li1"]) + mcon.interacting(net["met1"])
        grown = {layer: (drawn[layer].interacting(cuts) + net[layer]).merged() for layer in net}
        if all((grown[layer] ^ net[layer]).is_empty() for layer in net):
            return net
        net = grown
