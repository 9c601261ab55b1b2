# Our own body label check: VPB on the n-well, VNB on the p-well, in every built cell

import subprocess
import sys

import klayout.db as db
import pytest

from rerow.checks.body import CheckError, check
from rerow.rules import LAYERS
from rerow.template import ROOT


@pytest.mark.parametrize("cell", ["re8_inv_1", "re8_tap", "re8_clkbuf_8", "re8_fa_1",
                                  "re12_inv_1", "re12_tap", "re12_clkbuf_8", "re12_fa_1"])
def test_every_built_cell_has_both_labels(library, cell):
    name, line = check(library[cell])
    assert name == cell and "VPB at" in line and "VNB at" in line


def move_label(net, layer_name, dy):
    """Move one body label by dy nm."""
    def change(layout, top, layer):
        shapes = top.shapes(layer(layer_name))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == net:
                text = shape.text.moved(db.Vector(0, dy))
                shapes.erase(shape)
                shapes.insert(text)
    return change


def nwell_edges(path):
    layout = db.Layout()
    layout.read(str(path))
    box = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).bbox()
    return box.bottom, box.top


def test_vpb_just_inside_the_nwell_passes(library, edit_layout):
    bottom, top = nwell_edges(library["re12_inv_1"])
    # VPB sits at the cell top; move it to 2 nm below the n-well's top edge
    path = edit_layout(library["re12_inv_1"], move_label("VPB", "nwell_label", top - 4080 - 2))
    assert "VPB at (0.690, " in check(path)[1]


def test_vpb_on_the_nwell_edge_fails(library, edit_layout):
    bottom, top = nwell_edges(library["re12_inv_1"])
    path = edit_layout(library["re12_inv_1"], move_label("VPB", "nwell_label", top - 4080))
    with pytest.raises(CheckError, match="VPB label at .* is not inside the n-well"):
        check(path)


def test_vnb_just_below_the_nwell_passes(library, edit_layout):
    bottom, top = nwell_edges(library["re12_inv_1"])
    path = edit_layout(library["re12_inv_1"], move_label("VNB", "pwell_label", bottom - 2))
    assert "VNB at (0.690, " in check(path)[1]


def test_vnb_on_the_nwell_fails(library, edit_layout):
    bottom, top = nwell_edges(library["re12_inv_1"])
    path = edit_layout(library["re12_inv_1"], move_label("VNB", "pwell_label", bottom + 1))
    with pytest.raises(CheckError, match="VNB label at .* is not outside the n-well"):
        check(path)


@pytest.mark.parametrize("layer_name, net", [("nwell_label", "VPB"), ("pwell_label", "VNB")])
def test_missing_label_fails(library, edit_layout, layer_name, net):
    def drop(layout, top, layer):
        top.shapes(layer(layer_name)).clear()
    path = edit_layout(library["re12_fa_1"], drop)
    with pytest.raises(CheckError, match=f"no {net} label"):
        check(path)


def test_a_second_label_fails(library, edit_layout):
    def add(layout, top, layer):
        top.shapes(layer("nwell_label")).insert(db.Text("VPB", db.Trans(100, 4000)))
    with pytest.raises(CheckError, match="2 VPB labels"):
        check(edit_layout(library["re12_inv_1"], add))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(CheckError):
        check(garbled)
    with pytest.raises(CheckError):
        check(tmp_path / "absent.gds")


def test_command_fails_on_a_bad_layout(tmp_path, library):
    done = subprocess.run([sys.executable, "-m", "rerow.checks.body", str(library["re12_tap"]),
                           str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "body: re12_tap: VPB at" in done.stdout
    assert "1 of 2 layouts failed" in done.stderr
