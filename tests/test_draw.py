# Source cells that the draw step or the retargeter must refuse; each case is inv_1 with one change

import copy

import klayout.db as db
import pytest

from rerow.draw import GATE_LENGTH, DrawError, draw
from rerow.pcells import GateContact, Stack, draw_tap
from rerow.retarget import retarget
from rerow.retarget.read import RetargetError
from rerow.rules import LAYERS, rule
from rerow.stick import load_stick


def inverter(**changes):
    stick = copy.deepcopy(load_stick("inv_1"))
    stick.update(changes)
    return stick


def test_taps_beside_transistors_are_refused_by_draw(source):
    stick = inverter(name="inv_tapped", taps=[{"well": "ptap", "net": "VGND", "x": 0.23, "y0": 0.315, "y1": 0.85}])
    with pytest.raises(DrawError, match="taps and transistors"):
        draw(stick, source)


def test_pin_short_of_two_access_points_is_refused_by_draw(source):
    # A's pad cut back from x = 0.775 to 0.625, so it reaches (0.23, 1.19) alone
    stick = inverter(name="inv_short_pin")
    pad = next(strap for strap in stick["straps"] if strap["net"] == "A")
    pad["rects"] = [(0.145, 1.075, 0.625, 1.275)]
    with pytest.raises(DrawError, match="pin A of inv_short_pin reaches 1 access points, 2 needed"):
        draw(stick, source)


@pytest.mark.parametrize("neighbour", [(0.145, 1.445, 0.315, 1.615), (0.145, 0.765, 0.315, 0.935)],
                         ids=["above", "below"])
def test_short_pin_is_refused_beside_a_neighbours_pad(source, neighbour):
    # the neighbour's pad covers the access point next to A's only one, at (0.23, 1.53) or (0.23, 0.85)
    stick = inverter(name="inv_short_pin")
    pad = next(strap for strap in stick["straps"] if strap["net"] == "A")
    pad["rects"] = [(0.145, 1.075, 0.625, 1.275)]
    stick["straps"].append({"net": "B", "layer": "li1", "rects": [neighbour]})
    with pytest.raises(DrawError, match="pin A of inv_short_pin reaches 1 access points, 2 needed"):
        draw(stick, source)


@pytest.mark.parametrize("number, width", [(0, 0.65), (1, 0.67)])
def test_stack_that_fills_its_band_is_drawn(source, number, width):
    stick = copy.deepcopy(load_stick("inv_1"))
    stick["stacks"][number]["width"] = width
    layout, _ = draw(stick, source)
    assert layout.top_cell().name == "re8_inv_1"


@pytest.mark.parametrize("number, width, says", [
    (0, 0.655, r"stack 0 of inv_1 \(nfet_01v8 at x = 0.460\) is 0.655 um wide, past the re8 nfet band "
               r"of 0.650 um from 0.235 to 0.885"),
    (0, 0.70, r"stack 0 of inv_1 \(nfet_01v8 at x = 0.460\) is 0.700 um wide, past the re8 nfet band"),
    (1, 0.675, r"stack 1 of inv_1 \(pfet_01v8 at x = 0.460\) is 0.675 um wide, past the re8 pfet band "
               r"of 0.670 um from 1.490 to 2.160"),
])
def test_stack_past_its_band_is_refused_by_draw(source, number, width, says):
    stick = copy.deepcopy(load_stick("inv_1"))
    stick["stacks"][number]["width"] = width
    with pytest.raises(DrawError, match=says):
        draw(stick, source)


@pytest.mark.parametrize("width", [None, "wide", 0.0, float("nan")])
def test_stack_without_a_width_is_refused_by_draw(source, width):
    stick = copy.deepcopy(load_stick("inv_1"))
    if width is None:
        del stick["stacks"][0]["width"]
    else:
        stick["stacks"][0]["width"] = width
    with pytest.raises(DrawError, match="stack 0 of inv_1 has width .*, not a positive number of um"):
        draw(stick, source)


def test_strap_off_the_strap_layers_is_refused_by_draw(source):
    stick = inverter(name="inv_met2")
    stick["straps"][0]["layer"] = "met2"
    with pytest.raises(DrawError, match="strap of VGND is on met2, not one of poly, li1, met1"):
        draw(stick, source)


def test_error_inside_a_pcell_is_refused_by_draw(source):
    stick = copy.deepcopy(load_stick("tap"))
    stick["taps"][0]["y1"] = 0.72
    with pytest.raises(DrawError, match=r"tap of re8_tap is refused: ptap from 0.315 to 0.72 um holds no licon"):
        draw(stick, source)


def test_taps_beside_transistors_are_refused_by_the_retargeter(library, edit_layout, source, target):
    def add_tap(layout, top, layer):
        top.shapes(layer("tap")).insert(db.DBox(0.145, 0.315, 0.315, 0.85))

    changed = edit_layout(library["re8_inv_1"], add_tap)
    with pytest.raises(RetargetError, match="taps and transistors"):
        retarget(changed, source, target)


# tap strap

def tap_shapes(well, y0, y1, rail_y):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tap")
    draw_tap(layout, cell, well, 0.23, y0, y1, rail_y)
    shapes = lambda name: db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()
    return shapes("li1"), shapes("licon")


@pytest.mark.parametrize("well, y0, y1, rail_y", [
    ("ptap", 0.315, 0.85, 0.0),
    ("ptap", 0.0, 0.535, 0.0),
    ("ptap", -0.1, 0.535, 0.0),
    ("ntap", 1.525, 2.395, 2.72),
    ("ntap", 2.185, 2.72, 2.72),
    ("ntap", 2.185, 2.82, 2.72),
])
def test_tap_strap_covers_every_licon_and_meets_the_rail(well, y0, y1, rail_y):
    li1, licon = tap_shapes(well, y0, y1, rail_y)
    assert licon.count() >= 1 and li1.count() == 1
    assert (licon - li1).is_empty()
    rail = round(rail_y * 1000)
    assert li1.bbox().bottom <= rail <= li1.bbox().top
    # li.5: the strap ends 0.08 um past the last cut on its far side
    reach = 80
    assert li1.bbox().bottom <= licon.bbox().bottom - reach and li1.bbox().top >= licon.bbox().top + reach


def test_tap_too_short_for_a_licon_is_refused():
    with pytest.raises(ValueError, match="ptap from 0.315 to 0.72 um holds no licon"):
        tap_shapes("ptap", 0.315, 0.72, 0.0)


# diffusion breaks

@pytest.mark.parametrize("shift", [0.0, 0.005])
def test_islands_closer_than_difftap_3_are_refused(source, shift):
    # in fa_1 the nfet of the SUM inverter and that of the sum stage are exactly difftap.3 apart
    stick = copy.deepcopy(load_stick("fa_1"))
    stick["name"] = "fa_1_close"
    stick["stacks"][2]["x"] -= shift
    if not shift:
        draw(stick, source)
        return
    with pytest.raises(DrawError, match=r"diffusion_break of re8_fa_1_close at \(0.985, 0.235\) um is refused: "
                                        r"diffusion break 0.265 um is under difftap.3, 0.270 um"):
        draw(stick, source)


# gate contact length

def test_default_gate_length_is_the_pcells_and_the_kits_least():
    defaults = [{p.name: p.default for p in declaration.get_parameters()}["length"]
                for declaration in (Stack(), GateContact())]
    assert defaults == [GATE_LENGTH, GATE_LENGTH]
    assert GATE_LENGTH == rule("poly.1a")


@pytest.mark.parametrize("length", [None, 0.18, 0.25])
def test_gate_contact_head_spans_its_gate(source, length):
    stick = inverter(name="inv_long")
    if length is not None:
        for stack in stick["stacks"]:
            stack["length"] = length
    layout, top = draw(stick, source)
    shapes = lambda name: db.Region(top.shapes(layout.layer(*LAYERS[name]))).merged()
    poly, diff = shapes("poly"), shapes("diff")

    (width,) = {gate.bbox().width() for gate in (poly & diff).each()}
    assert width == round((length or 0.15) * 1000)

    # the head's rows hold the head and the gate stripes under it, so the head's x extent shows
    contact = stick["gate_contacts"][0]
    stack = stick["stacks"][contact["stack"]]
    x, y = round(contact["x"] * 1000), round(contact["y"] * 1000)
    gate_x = round((stack["x"] + (contact["gate"] + 0.5) * source.site_width) * 1000)
    rows = 85 + 80
    head = (poly & db.Region(db.Box(-10**6, y - rows + 1, 10**6, y + rows - 1))).bbox()
    assert head.left == min(x - 85 - 50, gate_x - width // 2)
    assert head.right == max(x + 85 + 50, gate_x + width // 2)


# npc.2 between gate contacts at the pad pitch

def npc_gaps(layout, top):
    region = db.Region(top.shapes(layout.layer(*LAYERS["npc"])))
    return region.space_check(round(rule("npc.2") * 1000))


@pytest.mark.parametrize("pitch, merged", [(0.48, True), (0.64, True), (0.645, False)])
def test_neighbouring_gate_contacts_share_one_npc(source, pitch, merged):
    stick = inverter(name="inv_two_pads")
    first = stick["gate_contacts"][0]
    stick["gate_contacts"] = [first, dict(first, x=first["x"] + pitch)]
    layout, top = draw(stick, source)
    assert npc_gaps(layout, top).is_empty()
    count = db.Region(top.shapes(layout.layer(*LAYERS["npc"]))).merged().count()
    assert count == (1 if merged else 2)


def test_fa_1_has_no_npc_gap_under_npc_2(source):
    layout, top = draw(load_stick("fa_1"), source)
    assert npc_gaps(layout, top).is_empty()


# pins under met1 of other nets

def test_pin_under_met1_of_another_net_is_refused(source):
    # clkbuf_8 as first drawn: column 0 of mid runs on met1 across the channel, over the A pad
    stick = copy.deepcopy(load_stick("clkbuf_8"))
    mid = next(strap for strap in stick["straps"] if strap["net"] == "mid" and strap["layer"] == "met1")
    mid["rects"] = [(0.345, 0.38, 0.575, 1.97), (0.345, 1.045, 1.525, 1.275)]
    mid["vias"] = [(0.46, 0.525), (0.46, 1.825), (1.38, 1.16)]
    with pytest.raises(DrawError, match="pin A of clkbuf_8 reaches 0 access points"):
        draw(stick, source)


@pytest.mark.parametrize("bottom, reached", [(1.445, True), (1.44, False)])
def test_met1_of_another_net_above_the_pin_row(source, bottom, reached):
    # a pad long in x over the mcon at y = 1.19 um reaches up to 1.305 um, and m1.2 asks 0.14 um
    stick = inverter(name="inv_met1_above")
    stick["straps"].append({"net": "VPWR", "layer": "met1", "rects": [(0.1, bottom, 1.3, bottom + 0.16)]})
    if reached:
        draw(stick, source)
    else:
        with pytest.raises(DrawError, match="pin A of inv_met1_above reaches 0 access points"):
            draw(stick, source)


def test_met1_of_the_pin_net_counts_its_columns(source):
    # A's own met1 crosses the columns at 0.23 and 0.69 um, so a pad cut back to one li1 point still passes
    stick = inverter(name="inv_own_met1")
    pad = next(strap for strap in stick["straps"] if strap["net"] == "A")
    pad["rects"] = [(0.145, 1.075, 0.315, 1.275)]
    with pytest.raises(DrawError, match="reaches 1 access points"):
        draw(stick, source)
    pad["rects"] = [(0.145, 1.075, 0.775, 1.275)]
    stick["straps"].append({"net": "A", "layer": "met1", "rects": [(0.115, 1.045, 0.805, 1.335)],
                            "vias": [(0.46, 1.19)]})
    pad["rects"] = [(0.145, 1.075, 0.545, 1.275)]
    draw(stick, source)
