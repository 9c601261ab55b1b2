# Our own licon.9 check: poly licon to psdm

import subprocess
import sys

import klayout.db as db
import pytest

from rerow.checks.licon9 import CheckError, check
from rerow.rules import LAYERS
from rerow.template import ROOT


def probe(tmp_path, licons, psdm, name="probe", diff_licons=()):
    """A cell with a poly head under each poly licon centre, a bare diffusion licon at each
    diff_licons centre, and psdm boxes, all in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = lambda name: layout.layer(*LAYERS[name])
    for x, y in licons:
        top.shapes(layer("poly")).insert(db.Box(x - 135, y - 165, x + 135, y + 165))
        top.shapes(layer("licon")).insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    for x, y in diff_licons:
        top.shapes(layer("diff")).insert(db.Box(x - 125, y - 125, x + 125, y + 125))
        top.shapes(layer("licon")).insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    for box in psdm:
        top.shapes(layer("psdm")).insert(db.Box(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# the real cells

@pytest.mark.parametrize("cell, line", [
    ("re8_inv_1", "1 poly licon, least distance to psdm 0.110 um, licon.9 asks 0.110 um"),
    ("re12_inv_1", "1 poly licon, least distance to psdm 0.130 um, licon.9 asks 0.110 um"),
    ("re8_tap", "no poly licon, nothing to check"),
    ("re12_tap", "no poly licon, nothing to check"),
])
def test_real_cells_pass(library, cell, line):
    assert check(library[cell]) == (cell, line)


# re12_inv_1 with its psdm edge moved to the limit and 5 nm past it

def psdm_above_the_gate_contact(gap):
    def change(layout, top, layer):
        licon = db.Region(top.shapes(layer("licon")))
        cut = licon.overlapping(db.Region(top.shapes(layer("poly")))).bbox()
        psdm = db.Region(top.shapes(layer("psdm"))).bbox()
        top.shapes(layer("psdm")).clear()
        top.shapes(layer("psdm")).insert(db.Box(psdm.left, cut.top + gap, psdm.right, psdm.top))
    return change


def test_psdm_at_the_limit_passes(library, edit_layout):
    path = edit_layout(library["re12_inv_1"], psdm_above_the_gate_contact(110))
    assert check(path)[1].startswith("1 poly licon, least distance to psdm 0.110 um")


def test_psdm_just_past_the_limit_fails(library, edit_layout):
    path = edit_layout(library["re12_inv_1"], psdm_above_the_gate_contact(105))
    with pytest.raises(CheckError) as error:
        check(path)
    assert str(error.value) == ("re12_inv_1: poly licon at (0.460, 1.835) is 0.105 um from psdm, "
                                "licon.9 asks 0.110 um")


def test_poly_licon_inside_psdm_fails(tmp_path):
    path = probe(tmp_path, [(500, 500)], [(0, 0, 1000, 1000)])
    with pytest.raises(CheckError, match=r"poly licon at \(0.500, 0.500\) touches or lies in psdm"):
        check(path)


@pytest.mark.parametrize("corner, verdict", [(75, "0.1061"), (80, None)])
def test_distance_to_a_corner_is_euclidean(tmp_path, corner, verdict):
    # psdm's lower left corner sits diagonally off the cut's upper right one, 106.1 or 113.1 nm away
    path = probe(tmp_path, [(500, 500)], [(585 + corner, 585 + corner, 2000, 2000)])
    if verdict:
        with pytest.raises(CheckError, match=f"is {verdict} um from psdm"):
            check(path)
    else:
        assert "least distance to psdm 0.1131 um" in check(path)[1]


# least and first, with unequal values in both orders

@pytest.mark.parametrize("gaps", [(150, 200), (200, 150)])
def test_least_distance_is_the_nearer_cut(tmp_path, gaps):
    # two cuts side by side, tops at y = 1085, each under its own psdm box
    boxes = [(0, 1085 + gaps[0], 1000, 2000), (1000, 1085 + gaps[1], 2000, 2000)]
    path = probe(tmp_path, [(500, 1000), (1500, 1000)], boxes)
    assert check(path)[1] == "2 poly licons, least distance to psdm 0.150 um, licon.9 asks 0.110 um"


@pytest.mark.parametrize("licons", [[(500, 1100), (1500, 1050)], [(1500, 1050), (500, 1100)]])
def test_first_cut_too_close_is_named(tmp_path, licons):
    # 0.050 um at (0.500, 1.100) and 0.100 um at (1.500, 1.050); cuts are taken from the bottom up
    path = probe(tmp_path, licons, [(0, 1235, 2000, 2000)])
    with pytest.raises(CheckError, match=r"poly licon at \(1.500, 1.050\) is 0.100 um from psdm"):
        check(path)


# nothing to check

def test_cell_without_poly_licon_says_so(tmp_path):
    path = probe(tmp_path, [], [(0, 0, 1000, 1000)], diff_licons=[(500, 500)])
    assert check(path) == ("probe", "no poly licon, nothing to check")


def test_cell_without_psdm_says_so(tmp_path):
    path = probe(tmp_path, [(500, 500)], [])
    assert check(path) == ("probe", "1 poly licon, no psdm in the cell")


# missing and garbled input

def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check(tmp_path / "re12_nokit.gds")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "re12_garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(CheckError, match="cannot be read"):
        check(garbled)


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "rerow.checks.licon9", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_passes_on_the_real_cells(library):
    result = run(library["re8_inv_1"], library["re12_inv_1"], library["re12_tap"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "licon9: re8_inv_1: 1 poly licon, least distance to psdm 0.110 um, licon.9 asks 0.110 um",
        "licon9: re12_inv_1: 1 poly licon, least distance to psdm 0.130 um, licon.9 asks 0.110 um",
        "licon9: re12_tap: no poly licon, nothing to check",
    ]


def test_command_fails_on_a_missing_file_among_good_ones(library, tmp_path):
    result = run(library["re12_inv_1"], tmp_path / "re12_nokit.gds")
    assert result.returncode == 1
    assert "re12_nokit.gds not found" in result.stderr
    assert "1 of 2 layouts failed" in result.stderr
    assert "Traceback" not in result.stderr


def test_command_fails_on_a_close_cut(library, edit_layout):
    result = run(edit_layout(library["re12_inv_1"], psdm_above_the_gate_contact(105)))
    assert result.returncode == 1
    assert "poly licon at (0.460, 1.835) is 0.105 um from psdm" in result.stderr


def test_command_needs_a_layout():
    result = run()
    assert result.returncode == 2
