"""Body label check: each cell names its n-well VPB (64/5) and its p-well VNB (64/59), as the kit's cells do.

Magic's resistance extraction needs both body nets named, so a cell without them cannot be
extracted with wire resistance. VPB must lie at least 1 nm inside the merged n-well and VNB at
least 1 nm outside it; a label on the well's edge names neither well for certain and fails.
"""

import sys

import klayout.db as db

from rerow.checks import command
from rerow.checks.licon9 import CheckError
from rerow.layout import open_cell
from rerow.rules import LAYERS

BODY = {"VPB": "nwell_label", "VNB": "pwell_label"}


def _labels(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    return [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(index).each() if shape.is_text()]


def check(path):
    """Return (cell, line) for a cell with both body labels in place; raise CheckError otherwise."""
    layout, cell = open_cell(path, CheckError)
    nwell_index = layout.find_layer(*LAYERS["nwell"])
    nwell = db.Region() if nwell_index is None else db.Region(cell.begin_shapes_rec(nwell_index)).merged()
    found = []
    for net, layer in BODY.items():
        points = [point for text, point in _labels(layout, cell, layer) if text == net]
        number, datatype = LAYERS[layer]
        if not points:
            raise CheckError(f"{cell.name}: no {net} label on {number}/{datatype}")
        if len(points) > 1:
            raise CheckError(f"{cell.name}: {len(points)} {net} labels on {number}/{datatype}, one expected")
        point = points[0]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        place = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
        if net == "VPB" and not (probe - nwell).is_empty():
            raise CheckError(f"{cell.name}: VPB label at {place} is not inside the n-well")
        if net == "VNB" and not (probe & nwell).is_empty():
            raise CheckError(f"{cell.name}: VNB label at {place} is not outside the n-well")
        found.append(f"{net} at {place}")
    return cell.name, ", ".join(found)


def main(argv=None):
    return command("body", "check the VPB and VNB body labels", check, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
