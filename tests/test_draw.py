# Source cells that the draw step or the retargeter must refuse

import klayout.db as db
import pytest

from rerow.draw import draw, load_stick
from rerow.retarget import retarget
from rerow.retarget.read import RetargetError
from rerow.template import ROOT

STICKS = ROOT / "tests" / "cases" / "sticks"


def test_taps_beside_transistors_are_refused_by_draw(source):
    with pytest.raises(SystemExit, match="taps and transistors"):
        draw(load_stick("inv_tapped", STICKS), source)


def test_pin_short_of_two_access_points_is_refused_by_draw(source):
    with pytest.raises(SystemExit, match="pin A of inv_short_pin reaches 1 access points, 2 needed"):
        draw(load_stick("inv_short_pin", STICKS), source)


def test_taps_beside_transistors_are_refused_by_the_retargeter(library, edit_layout, source, target):
    def add_tap(layout, top, layer):
        top.shapes(layer("tap")).insert(db.DBox(0.145, 0.315, 0.315, 0.85))

    copy = edit_layout(library["re8_inv_1"], add_tap)
    with pytest.raises(RetargetError, match="taps and transistors"):
        retarget(copy, source, target)
