# Source cells that the draw step or the retargeter must refuse; each case is inv_1 with one change

import copy

import klayout.db as db
import pytest

from rerow.draw import draw, load_stick
from rerow.retarget import retarget
from rerow.retarget.read import RetargetError


def inverter(**changes):
    stick = copy.deepcopy(load_stick("inv_1"))
    stick.update(changes)
    return stick


def test_taps_beside_transistors_are_refused_by_draw(source):
    stick = inverter(name="inv_tapped", taps=[{"well": "ptap", "net": "VGND", "x": 0.23, "y0": 0.315, "y1": 0.85}])
    with pytest.raises(SystemExit, match="taps and transistors"):
        draw(stick, source)


def test_pin_short_of_two_access_points_is_refused_by_draw(source):
    # A's pad cut back from x = 0.775 to 0.625, so it reaches (0.23, 1.19) alone
    stick = inverter(name="inv_short_pin")
    pad = next(strap for strap in stick["straps"] if strap["net"] == "A")
    pad["rects"] = [(0.145, 1.075, 0.625, 1.275)]
    with pytest.raises(SystemExit, match="pin A of inv_short_pin reaches 1 access points, 2 needed"):
        draw(stick, source)


def test_taps_beside_transistors_are_refused_by_the_retargeter(library, edit_layout, source, target):
    def add_tap(layout, top, layer):
        top.shapes(layer("tap")).insert(db.DBox(0.145, 0.315, 0.315, 0.85))

    changed = edit_layout(library["re8_inv_1"], add_tap)
    with pytest.raises(RetargetError, match="taps and transistors"):
        retarget(changed, source, target)
