"""Layout pictures of a cell GDS, drawn headless by klayout.lay with the kit's layer colours."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from rerow.layout import open_cell
from rerow.rules import LAYERS

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HEIGHT = 400


class PictureError(RuntimeError):
    pass


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"{path} does not exist")
    return path


def size(gds):
    """Width and height of the cell boundary in um."""
    layout, top = open_cell(gds, PictureError)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["boundary"])))
    if boundary.is_empty():
        raise PictureError(f"{gds} has no boundary on {LAYERS['boundary'][0]}/{LAYERS['boundary'][1]}")
    box = boundary.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def render(gds, output):
    """Draw the whole cell into a PNG whose width follows the cell's shape."""
    width, height = size(gds)
    pixels = max(160, min(1200, round(HEIGHT * width / height * 1.1)))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), pixels, HEIGHT, 0, 0, 0, db.DBox(), False)
    if not Path(output).is_file():
        raise PictureError(f"klayout wrote no picture to {output}")
    return Path(output).read_bytes()
