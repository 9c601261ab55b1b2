# Retargeted re12 cells: widths against the schematics, tap implants, pins, topology check, LEF and rail stubs

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rerow.checks.topology import TopologyError, compare, extract
from rerow.lef import LefError, macro
from rerow.retarget import retarget, write
from rerow.retarget.read import read
from rerow.retarget.redraw import cut_rails, join_stubs, rail_stubs, short_stub
from rerow.retarget.replace import band_ratio, width_rule
from rerow.retarget.stretch import YMap, stretch
from rerow.row import RowError, implant_intervals
from rerow.rules import LAYERS
from rerow.stick import load_stick
from rerow.template import ROOT

POWER = {"VPWR", "VGND", "VPB", "VNB"}


def layer_region(path, name):
    # a Region made straight from the iterator reads the layout lazily, so copy the shapes
    # before the layout goes out of scope
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region()
    region.insert(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[name])))
    return region


def subckt(path):
    """Name, ports and (device, w) of each transistor of the first .subckt in a SPICE file."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    assert start is not None, f"{path} has no .subckt line"
    header = lines[start].split()
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        models = [w for w in words[1:] if "=" not in w and ("nfet" in w or "pfet" in w)]
        if words[0][0] in "XxMm" and models:
            values = dict(w.lower().split("=", 1) for w in words if "=" in w)
            devices.append(("nfet" if "nfet" in models[0] else "pfet", float(values["w"])))
    return header[1], header[2:], devices


def widths(devices):
    return sorted((kind, round(w, 4)) for kind, w in devices)


# widths against the schematics

def test_extracted_widths_equal_the_re12_schematic(library):
    name, _, devices = subckt(ROOT / "cells" / "re12" / "re12_inv_1.spice")
    assert name == "re12_inv_1" and len(devices) == 2
    extracted = [(device["kind"], device["w"]) for device in extract(library["re12_inv_1"])]
    assert widths(extracted) == widths(devices)


def test_width_rule_of_re8_schematic_gives_re12_schematic(source, target):
    _, _, before = subckt(ROOT / "cells" / "re8" / "re8_inv_1.spice")
    _, _, after = subckt(ROOT / "cells" / "re12" / "re12_inv_1.spice")
    assert before
    scaled = [(kind, width_rule(w, band_ratio(source, target, kind), target.width_step)) for kind, w in before]
    assert widths(scaled) == widths(after)


# tap implants

def test_each_tap_has_its_own_implant(library):
    path = library["re12_tap"]
    tap, nwell = layer_region(path, "tap").merged(), layer_region(path, "nwell")
    psdm, nsdm = layer_region(path, "psdm"), layer_region(path, "nsdm")
    enclosure = 125

    ptaps, ntaps = tap.not_interacting(nwell), tap.inside(nwell)
    assert ptaps.count() == 1 and ntaps.count() == 1 and tap.count() == 2

    assert (ptaps.sized(enclosure) - psdm).is_empty()
    assert nsdm.interacting(ptaps).is_empty()
    assert (ntaps.sized(enclosure) - nsdm).is_empty()
    assert psdm.interacting(ntaps).is_empty()


@pytest.mark.parametrize("well, limit, past", [("ptap", (0.5, 1.545), (0.5, 1.55)),
                                               ("ntap", (2.215, 3.755), (2.21, 3.755))])
def test_tap_implant_keeps_clear_of_the_same_logic_implant(target, well, limit, past):
    implant_intervals(target, [(well, *limit)])
    with pytest.raises(RowError, match="psd.1" if well == "ptap" else "nsd.1"):
        implant_intervals(target, [(well, *past)])


def covering(intervals, low, high):
    found = [piece for piece in intervals if piece[0] <= low and high <= piece[1]]
    assert len(found) == 1, (intervals, low, high)
    return found[0]


@pytest.mark.parametrize("y0, bottom", [(0.50, 0.19), (0.25, 0.125)])
def test_ptap_implant_reaches_down_to_the_rail_implant(target, y0, bottom):
    nsdm, psdm = implant_intervals(target, [("ptap", y0, 0.85)])
    assert covering(psdm, y0, 0.85)[0] == pytest.approx(bottom)


@pytest.mark.parametrize("y1, top", [(3.755, 3.89), (3.80, 3.925)])
def test_ntap_implant_reaches_up_to_the_rail_implant(target, y1, top):
    nsdm, psdm = implant_intervals(target, [("ntap", 2.27, y1)])
    assert covering(nsdm, 2.27, y1)[1] == pytest.approx(top)


# pins

def test_signal_pins_reach_two_access_points(library):
    path = library["re12_inv_1"]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    outline = layer_region(path, "boundary").bbox()
    li1 = layer_region(path, "li1").merged()
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*LAYERS["li1_label"])))
    points = [(x, y) for x in range(230, outline.right, 460) for y in range(170, outline.top, 340)]

    _, ports, _ = subckt(ROOT / "cells" / "re12" / "re12_inv_1.spice")
    signals = {text.string for text in labels.each()} - POWER
    assert signals == set(ports) - POWER
    for text in labels.each():
        if text.string in POWER:
            continue
        pin = li1.interacting(db.Texts(text))
        assert pin.count() == 1, text.string
        reached = [(x, y) for x, y in points if (db.Region(db.Box(x - 85, y - 85, x + 85, y + 85)) - pin).is_empty()]
        assert len(reached) >= 2, (text.string, reached)


# topology check

def test_clean_pair_has_no_problem(library, source, target):
    assert compare(library["re8_inv_1"], library["re12_inv_1"], source, target) == []


def drop_poly_contact(layout, top, layer):
    licon = db.Region(top.shapes(layer("licon")))
    poly, diff = db.Region(top.shapes(layer("poly"))), db.Region(top.shapes(layer("diff")))
    gate_contacts = licon.interacting(poly).not_interacting(diff)
    assert gate_contacts.count() == 1
    top.shapes(layer("licon")).clear()
    top.shapes(layer("licon")).insert(licon - gate_contacts)


def move_top_edge(kind, delta):
    """Move the top edge of the nfet or pfet diffusion by delta nm."""
    def change(layout, top, layer):
        diff, nwell = db.Region(top.shapes(layer("diff"))), db.Region(top.shapes(layer("nwell")))
        island = diff.interacting(nwell) if kind == "pfet" else diff.not_interacting(nwell)
        box = island.bbox()
        top.shapes(layer("diff")).clear()
        moved = db.Region(db.Box(box.left, box.bottom, box.right, box.top + delta))
        top.shapes(layer("diff")).insert((diff - island) + moved)
    return change


def test_dropped_poly_contact_floats_the_gate(library, source, target, edit_layout):
    damaged = edit_layout(library["re12_inv_1"], drop_poly_contact)
    problems = compare(library["re8_inv_1"], damaged, source, target)
    assert problems
    assert "gate on A in the source, floating in the target" in problems[0]


@pytest.mark.parametrize("kind, delta, width, expected", [
    ("nfet", -50, "1.09", "1.14"), ("nfet", 50, "1.19", "1.14"), ("pfet", -50, "1.27", "1.32"),
])
def test_changed_width_is_reported(library, source, target, edit_layout, kind, delta, width, expected):
    damaged = edit_layout(library["re12_inv_1"], move_top_edge(kind, delta))
    problems = compare(library["re8_inv_1"], damaged, source, target)
    assert len(problems) == 1
    assert problems[0].startswith(kind)
    assert f"width {width} um" in problems[0] and f"gives {expected} um" in problems[0]


def test_missing_target_layout_fails(library, source, target, tmp_path):
    with pytest.raises(TopologyError, match="not found"):
        compare(library["re8_inv_1"], tmp_path / "re12_inv_1.gds", source, target)


# pin-purpose shapes, which hand-drawn sources often carry

def test_pin_shape_follows_its_wire(library, source, target, edit_layout):
    def pin_shape(layout, top, layer):
        top.shapes(layer("li1_pin")).insert(db.Box(145, 1075, 775, 1275))
    drawn = edit_layout(library["re8_inv_1"], pin_shape)
    geometry, _, _, problem = retarget(drawn, source, target)
    assert problem is None
    assert not geometry.region("li1_pin").is_empty()
    assert (geometry.region("li1_pin") - geometry.region("li1")).is_empty()


# LEF

@pytest.fixture(scope="module")
def lef(library, target):
    return macro(library["re12_inv_1"], load_stick("inv_1"), target)


def test_lef_pin_order_follows_the_schematic(lef):
    _, ports, _ = subckt(ROOT / "cells" / "re12" / "re12_inv_1.spice")
    pins = [line.split()[1] for line in lef if line.startswith("  PIN ")]
    assert pins == ports


def test_lef_size_and_site(lef):
    assert "  SIZE 1.380 BY 4.080 ;" in lef
    assert "  SITE re12site ;" in lef


def test_lef_needs_a_boundary(library, target, edit_layout):
    bare = edit_layout(library["re12_inv_1"], lambda layout, top, layer: top.shapes(layer("boundary")).clear())
    with pytest.raises(LefError, match="236/0"):
        macro(bare, load_stick("inv_1"), target)


def test_lef_refuses_missing_layout_and_two_top_cells(library, target, tmp_path, edit_layout):
    with pytest.raises(LefError, match="not found"):
        macro(tmp_path / "re12_inv_1.gds", load_stick("inv_1"), target)
    doubled = edit_layout(library["re12_inv_1"], lambda layout, top, layer: layout.create_cell("stray"))
    with pytest.raises(LefError, match="one top cell"):
        macro(doubled, load_stick("inv_1"), target)


def test_lef_refuses_a_source_row(library, target):
    with pytest.raises(LefError, match="does not fit"):
        macro(library["re8_inv_1"], load_stick("inv_1"), target)


# rail stubs: wiring that leaves a rail in the source meets the redrawn rail in the target

STUBS = {
    ("met1", "VGND"): (0.145, 0.0, 0.315, 0.6),
    ("met1", "VPWR"): (0.145, 2.1, 0.315, 2.72),
    ("li1", "VGND"): (0.145, 0.0, 0.315, 0.5),
    ("li1", "VPWR"): (0.145, 2.0, 0.315, 2.72),
}


def with_stub(layer, net):
    def change(layout, top, layer_index):
        top.shapes(layer_index(layer)).insert(db.DBox(*STUBS[layer, net]))
    return change


@pytest.mark.parametrize("layer, net", sorted(STUBS))
def test_stub_meets_the_redrawn_rail(library, source, target, edit_layout, tmp_path, layer, net):
    stubbed = edit_layout(library["re8_inv_1"], with_stub(layer, net), name="re8_stub.gds")
    geometry, taps, _, problem = retarget(stubbed, source, target)
    assert problem is None
    written = tmp_path / "re12_stub.gds"
    write(geometry, taps, target, written, "re12_stub")

    x0, y0, x1, y1 = STUBS[layer, net]
    ymap = YMap(source, target)
    middle = ymap.nm(round((y0 + y1) * 500))
    centre = 0 if net == "VGND" else 4080
    metal = layer_region(written, layer).merged()
    rail = metal.interacting(db.Region(db.Box(0, centre - 1, 1380, centre + 1)))
    assert not rail.interacting(db.Region(db.Box(229, middle - 1, 231, middle + 1))).is_empty()


def test_stub_left_short_is_named(library, source, target, edit_layout):
    stubbed = edit_layout(library["re8_inv_1"], with_stub("met1", "VGND"), name="re8_stub.gds")
    geometry = read(stubbed, source)
    ymap = YMap(source, target)
    stubs = rail_stubs(geometry, source)
    cut_rails(geometry, source)
    moved = stretch(geometry, ymap)
    assert short_stub(moved, stubs, ymap, target) == (
        "met1 stub of VGND at x = 0.145 to 0.315 um, y = 0.370 um, does not reach the redrawn rail, "
        "whose edge is at y = 0.240 um")
    join_stubs(moved, stubs, ymap, target)
    assert short_stub(moved, stubs, ymap, target) is None


def test_stub_left_short_fails_after_the_write(library, edit_layout, tmp_path):
    # the retargeter runs from a copy of the package with a deliberate test bug in its join step
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rerow", copy / "rerow", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "templates", copy / "templates")
    patch = ROOT / "tests" / "cases" / "patches" / "rail_stub_unjoined.patch"
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    stubbed = edit_layout(library["re8_inv_1"], with_stub("met1", "VGND"), name="re8_stub.gds")
    output = tmp_path / "out" / "re12_stub.gds"
    result = subprocess.run([sys.executable, "-m", "rerow.retarget", str(stubbed), "-o", str(output)],
                            cwd=copy, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "met1 stub of VGND at x = 0.145 to 0.315 um" in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert output.is_file()
