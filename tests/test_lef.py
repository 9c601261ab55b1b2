# Cell abstracts from the layout, and the SIZE of one macro read back from a LEF file

from pathlib import Path

import klayout.db as db
import pytest

from rerow.lef import POWER, LefError, check_cuts, macro, read_area, read_size
from rerow.rules import LAYERS
from rerow.stick import load_stick

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "tests" / "cases" / "lef" / "cells.lef"


def test_size_of_each_macro():
    assert read_size(CELLS, "nokit_inv_1") == (1.38, 2.72)
    assert read_size(CELLS, "nokit_tap_1") == (0.46, 2.72)


def test_area_is_the_product_of_the_size():
    assert read_area(CELLS, "nokit_inv_1") == float("1.380") * float("2.720")
    assert read_area(CELLS, "nokit_tap_1") == float("0.460") * float("2.720")


def test_area_of_a_macro_without_size_fails(tmp_path):
    with pytest.raises(LefError, match="no SIZE for nokit_fill_1"):
        read_area(CELLS, "nokit_fill_1")
    with pytest.raises(LefError, match="No such file"):
        read_area(tmp_path / "missing.lef", "nokit_inv_1")


def test_macro_without_size_does_not_take_the_next_one():
    # nokit_tap_1 follows with a SIZE of its own, which a search across macros would pick up
    with pytest.raises(LefError, match="no SIZE for nokit_fill_1"):
        read_size(CELLS, "nokit_fill_1")


@pytest.mark.parametrize("name", ["nokit_buf_1", "nokit_buf_2", "nokit_buf_4"])
def test_garbled_size_fails(name):
    with pytest.raises(LefError, match=f"SIZE of {name} is not read"):
        read_size(CELLS, name)


@pytest.mark.parametrize("name", ["nokit_nand2_1", "nokit_inv", "nokit_inv_1_x"])
def test_macro_that_is_not_there_fails(name):
    with pytest.raises(LefError, match=f"no SIZE for {name}"):
        read_size(CELLS, name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="No such file"):
        read_size(tmp_path / "missing.lef", "nokit_inv_1")


def test_macro_without_its_end_line_fails(tmp_path):
    path = tmp_path / "unended.lef"
    path.write_text("MACRO nokit_fill_1\n  CLASS CORE ;\nMACRO nokit_tap_1\n  SIZE 0.460 BY 2.720 ;\nEND nokit_tap_1\n")
    with pytest.raises(LefError):
        read_size(path, "nokit_fill_1")


# abstracts written from the layout

def pin_block(lines, pin):
    start = lines.index(f"  PIN {pin}")
    return lines[start:lines.index(f"  END {pin}", start) + 1]


def obstruction(lines, layer):
    start = lines.index("  OBS")
    block = lines[start:lines.index("  END", start)]
    rects, inside = [], False
    for line in block[1:]:
        if line.startswith("    LAYER "):
            inside = line == f"    LAYER {layer} ;"
        elif inside:
            rects.append(tuple(float(value) for value in line.split()[1:5]))
    return rects


def written(path, cell, template):
    return macro(path, load_stick(cell), template)


def gate_areas(schematic):
    """Sum of w times l over the devices of a schematic, keyed by gate net."""
    areas = {}
    for line in Path(schematic).read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        sizes = dict(field.split("=") for field in fields[6:])
        areas[fields[2]] = areas.get(fields[2], 0.0) + float(sizes["w"]) * float(sizes["l"])
    return areas


@pytest.fixture(scope="module")
def inv_1(library, target):
    return written(library["re12_inv_1"], "inv_1", target)


def test_inverter_gate_area_by_hand(inv_1):
    # one poly finger 0.15 um long over the 1.14 um nfet and the 1.32 um pfet band
    assert "    ANTENNAGATEAREA 0.369000 ;" in pin_block(inv_1, "A")
    assert 1.14 * 0.15 + 1.32 * 0.15 == pytest.approx(0.369)


def test_inverter_drain_area_by_hand(inv_1):
    # diffusion runs from x 0.335 to 1.045 and the gate from 0.615 to 0.765, so the Y side is
    # 1.045 - 0.765 = 0.28 um wide in both bands: 0.28 x 1.14 + 0.28 x 1.32 = 0.6888 um2
    assert "    ANTENNADIFFAREA 0.688800 ;" in pin_block(inv_1, "Y")
    assert 0.28 * 1.14 + 0.28 * 1.32 == pytest.approx(0.6888)


def test_antenna_lines_come_before_the_port(inv_1):
    block = pin_block(inv_1, "A")
    assert block.index("    ANTENNAGATEAREA 0.369000 ;") == block.index("    USE SIGNAL ;") + 1
    assert block.index("    PORT") == block.index("    USE SIGNAL ;") + 2
    assert not [line for line in pin_block(inv_1, "Y") if "ANTENNAGATEAREA" in line]
    assert not [line for line in block if "ANTENNADIFFAREA" in line]


@pytest.mark.parametrize("cell", ["inv_1", "clkbuf_8", "fa_1"])
def test_gate_areas_agree_with_the_schematic(library, target, cell):
    # the schematic is written apart from the layout, so it is a second source for every input
    lines = written(library[f"re12_{cell}"], cell, target)
    schematic = gate_areas(ROOT / "cells" / "re12" / f"re12_{cell}.spice")
    stick = load_stick(cell)
    inputs = [port for port in stick["ports"] if port not in POWER and port not in stick["outputs"]]
    assert inputs
    for pin in inputs:
        figures = [line.split()[1] for line in pin_block(lines, pin) if "ANTENNAGATEAREA" in line]
        assert figures == [f"{schematic[pin]:.6f}"], pin


def without_licon_at(x, y):
    def change(layout, top, layer):
        shapes = top.shapes(layer("licon"))
        hits = [shape for shape in shapes.each() if shape.bbox().contains(db.Point(x, y))]
        assert len(hits) == 1
        shapes.erase(hits[0])
    return change


def test_input_that_reaches_no_gate_fails(library, target, edit_layout):
    # the only poly contact of A, in the gate contact channel
    cut = edit_layout(library["re12_inv_1"], without_licon_at(460, 1835))
    with pytest.raises(LefError, match="input A reaches no gate"):
        written(cut, "inv_1", target)


def test_output_that_reaches_no_drain_fails(library, target, edit_layout):
    def change(layout, top, layer):
        shapes = top.shapes(layer("licon"))
        for shape in [shape for shape in shapes.each() if shape.bbox().left == 835]:
            shapes.erase(shape)
    cut = edit_layout(library["re12_inv_1"], change)
    with pytest.raises(LefError, match="output Y reaches no drain diffusion"):
        written(cut, "inv_1", target)


def test_contact_on_neither_poly_nor_diffusion_fails(library, target, edit_layout):
    def change(layout, top, layer):
        # a licon under A's li1 strap, off the poly and off both bands
        top.shapes(layer("licon")).insert(db.Box(145, 1700, 315, 1870))
        top.shapes(layer("li1")).insert(db.Box(145, 1700, 315, 1900))
    stray = edit_layout(library["re12_inv_1"], change)
    with pytest.raises(LefError, match=r"licon at \(0.230, 1.785\) lands on neither poly nor diffusion"):
        written(stray, "inv_1", target)


def test_garbled_layout_fails(tmp_path, target):
    garbled = tmp_path / "re12_inv_1.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(LefError, match="cannot be read"):
        written(garbled, "inv_1", target)


def test_missing_layout_fails(tmp_path, target):
    with pytest.raises(LefError, match="not found"):
        written(tmp_path / "re12_inv_1.gds", "inv_1", target)


# body pins

def test_body_pins_are_the_wells(inv_1):
    assert pin_block(inv_1, "VPB")[3:7] == ["    PORT", "      LAYER nwell ;",
                                            "        RECT -0.190 1.960 1.570 4.270 ;", "    END"]
    assert pin_block(inv_1, "VNB")[3:7] == ["    PORT", "      LAYER pwell ;",
                                            "        RECT 0.000 0.000 1.380 1.960 ;", "    END"]


@pytest.mark.parametrize("net, layer", [("VPB", "nwell_label"), ("VNB", "pwell_label")])
def test_missing_body_label_fails(library, target, edit_layout, net, layer):
    bare = edit_layout(library["re12_inv_1"], lambda layout, top, index: top.shapes(index(layer)).clear())
    with pytest.raises(LefError, match=f"no {net} label"):
        written(bare, "inv_1", target)


@pytest.mark.parametrize("net, layer, y, well", [("VPB", "nwell_label", 1955, "nwell"),
                                                 ("VNB", "pwell_label", 1965, "pwell")])
def test_body_label_off_its_well_fails(library, target, edit_layout, net, layer, y, well):
    # 5 nm past the n-well edge at 1.96, on the wrong side
    def change(layout, top, index):
        top.shapes(index(layer)).clear()
        top.shapes(index(layer)).insert(db.Text(net, db.Trans(690, y)))
    moved = edit_layout(library["re12_inv_1"], change)
    with pytest.raises(LefError, match=f"{net} label at \\(0.690, {y / 1000:.3f}\\) lies on no {well}"):
        written(moved, "inv_1", target)


def test_body_label_just_inside_its_well_passes(library, target, edit_layout):
    def change(layout, top, index):
        top.shapes(index("nwell_label")).clear()
        top.shapes(index("nwell_label")).insert(db.Text("VPB", db.Trans(690, 1965)))
        top.shapes(index("pwell_label")).clear()
        top.shapes(index("pwell_label")).insert(db.Text("VNB", db.Trans(690, 1955)))
    moved = edit_layout(library["re12_inv_1"], change)
    lines = written(moved, "inv_1", target)
    assert "        RECT -0.190 1.960 1.570 4.270 ;" in pin_block(lines, "VPB")


# cuts a router must see

def cuts_of(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["mcon"])))
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                  for b in (polygon.bbox() for polygon in region.each()))


def test_every_cut_of_the_adder_is_shown(library, target):
    lines = written(library["re12_fa_1"], "fa_1", target)
    shown = obstruction(lines, "mcon")
    assert sorted(shown) == cuts_of(library["re12_fa_1"])
    # B's own mcon under its met1 strap, 0.06 um from the landing at the access point (2.53, 2.21)
    # of B's li1, where a router that could not see it placed a cut
    assert (2.675, 2.195, 2.845, 2.365) in shown
    assert "        RECT 2.445 1.315 2.845 2.445 ;" in pin_block(lines, "B")


def test_cut_planted_beside_an_output_is_shown(library, target, edit_layout):
    # a met1 strap of SUM's net with its mcon, next to the li1 that SUM offers a router
    def change(layout, top, layer):
        top.shapes(layer("mcon")).insert(db.Box(145, 2500, 315, 2670))
        top.shapes(layer("met1")).insert(db.Box(85, 2470, 375, 2700))
    planted = edit_layout(library["re12_fa_1"], change)
    lines = written(planted, "fa_1", target)
    assert (0.145, 2.5, 0.315, 2.67) in obstruction(lines, "mcon")
    assert "      LAYER met1 ;" in pin_block(lines, "SUM")


LI1 = db.Region(db.Box(0, 0, 170, 1000))


def hidden_cut(gap):
    return db.Region(db.Box(170 + gap, 400, 340 + gap, 570))


@pytest.mark.parametrize("gap", [0, 60, 185])
def test_hidden_cut_within_ct2_of_a_pin_fails(gap):
    with pytest.raises(LefError, match="pin A's li1"):
        check_cuts(hidden_cut(gap), db.Region(), {"A": LI1})


def test_hidden_cut_on_the_pin_fails():
    with pytest.raises(LefError, match=r"mcon at \(0.085, 0.485\) is not in the abstract"):
        check_cuts(db.Region(db.Box(0, 400, 170, 570)), db.Region(), {"A": LI1})


def test_hidden_cut_at_ct2_passes():
    check_cuts(hidden_cut(190), db.Region(), {"A": LI1})


def test_shown_cut_next_to_a_pin_passes():
    check_cuts(hidden_cut(60), hidden_cut(60), {"A": LI1})


@pytest.mark.parametrize("near, far", [("A", "B"), ("B", "A")])
def test_hidden_cut_names_the_pin_it_is_near(near, far):
    far_li1 = db.Region(db.Box(2000, 0, 2170, 1000))
    with pytest.raises(LefError, match=f"pin {near}'s li1"):
        check_cuts(hidden_cut(60), db.Region(), {near: LI1, far: far_li1})
