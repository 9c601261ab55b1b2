# Compactor: whole-site corridors, the least legal spacing, pins, garbled input and the real cells

import copy

import klayout.db as db
import pytest

import rerow.retarget as retarget_package
from rerow.draw import draw
from rerow.retarget import retarget, write
from rerow.retarget.compact import CompactError, compact, corridors
from rerow.retarget.read import Geometry, RetargetError
from rerow.rules import LAYERS, dbu, rule
from rerow.stick import load_stick

SITE = 460
HEIGHT = 4080


def cell(width, shapes, labels=()):
    """A re12-high geometry with li1 rails and rail mcons; shapes maps a layer to (x0, y0, x1, y1) boxes in nm."""
    regions = {
        "li1": db.Region([db.Box(0, -85, width, 85), db.Box(0, HEIGHT - 85, width, HEIGHT + 85)]),
        "mcon": db.Region([db.Box(x - 85, y - 85, x + 85, y + 85)
                           for x in range(230, width, SITE) for y in (0, HEIGHT)]),
    }
    for layer, boxes in shapes.items():
        region = regions.setdefault(layer, db.Region())
        for box in boxes:
            region.insert(db.Box(*box))
    return Geometry("synthetic", width, HEIGHT, regions, {"li1_label": list(labels)})


def spans(geometry, layer):
    """(left, right) of each piece of a layer away from the rails, left to right."""
    inner = db.Region(db.Box(-10**6, 200, 10**6, HEIGHT - 200))
    return sorted((p.bbox().left, p.bbox().right) for p in (geometry.region(layer) & inner).merged().each())


def pair(layer, gap, y=(1000, 1600)):
    """Two boxes of one layer, 0.3 um wide, facing each other across gap; the right margin makes up whole sites."""
    return {layer: [(200, y[0], 500, y[1]), (500 + gap, y[0], 800 + gap, y[1])]}


def pair_width(gap):
    """Whole sites that leave the right box a margin of at least 0.2 um and less than a site."""
    width = -(-(1000 + gap) // SITE) * SITE
    assert width - 800 - gap < SITE, f"gap {gap} leaves a site of margin"
    return width


# a wide empty corridor

def stacks():
    """Two nfet stacks seven sites apart, each with a gate, two contacts and li1 over them."""
    shapes = {"diff": [], "poly": [], "licon": [], "li1": []}
    for shift in (0, 7 * SITE):
        shapes["diff"].append((335 + shift, 360, 1045 + shift, 1500))
        shapes["poly"].append((615 + shift, 160, 765 + shift, 1640))
        for x in (375, 835):
            shapes["licon"].append((x + shift, 500, x + 170 + shift, 670))
            shapes["li1"].append((x + shift, 420, x + 170 + shift, 750))
    return cell(10 * SITE, shapes)


def test_wide_corridor_shrinks_by_whole_sites(target):
    geometry = stacks()
    record = compact(geometry, target)
    assert (record.before, record.after) == (10 * SITE, 6 * SITE)
    assert geometry.width == 6 * SITE
    assert [length for _, length in record.taken] == [4 * SITE]
    assert record.summary() == "width 10 sites, 6 after compaction"
    # five sites would bring the islands 0.21 um apart, under difftap.3
    assert [reason for _, _, reason in record.held] == ["difftap.3 would fail"]


def test_wide_corridor_keeps_the_order_of_every_shape(target):
    before = stacks()
    after = stacks()
    compact(after, target)
    for layer in ("diff", "poly", "licon", "li1"):
        expected = [(left, right) if right <= 1045 else (left - 4 * SITE, right - 4 * SITE)
                    for left, right in spans(before, layer)]
        assert spans(after, layer) == expected, layer
    gates = lambda g: [p.bbox().left for p in (g.region("poly") & g.region("diff")).each()]
    assert sorted(gates(after)) == [615, 615 + 3 * SITE]


def test_rails_follow_the_new_width(target):
    geometry = stacks()
    compact(geometry, target)
    rail = geometry.region("li1").interacting(db.Region(db.Box(0, -1, 1, 1)))
    assert rail.bbox().right == 6 * SITE
    # rail mcons are left to the template, which draws them for the new width
    assert geometry.region("mcon").interacting(db.Region(db.Box(0, -100, 10**6, 100))).is_empty()


def test_written_cell_has_template_layers_for_the_new_width(target, tmp_path):
    geometry = stacks()
    compact(geometry, target)
    path = tmp_path / "re12_stacks.gds"
    write(geometry, [], target, path, "re12_stacks")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    assert region("boundary").bbox() == db.Box(0, 0, 6 * SITE, HEIGHT)
    assert region("areaid_sc").bbox().right == 6 * SITE
    assert region("met1").bbox().right == 6 * SITE
    rail_mcons = region("mcon").interacting(region("met1"))
    assert rail_mcons.count() == 12 and rail_mcons.bbox().right <= 6 * SITE


# the least spacing, and a case just past each limit

LIMITS = [("li1", "li.3"), ("met1", "m1.2"), ("poly", "poly.2"), ("diff", "difftap.3"), ("npc", "npc.2")]


@pytest.mark.parametrize("layer, name", LIMITS)
def test_gap_at_the_least_spacing_stays(target, layer, name):
    gap = dbu(rule(name))
    width = pair_width(gap)
    geometry = cell(width, pair(layer, gap))
    record = compact(geometry, target)
    assert record.after == width and not record.taken
    assert spans(geometry, layer)[1][0] == 500 + gap


@pytest.mark.parametrize("layer, name", LIMITS)
def test_one_site_leaves_exactly_the_least_spacing(target, layer, name):
    gap = SITE + dbu(rule(name))
    width = pair_width(gap)
    geometry = cell(width, pair(layer, gap))
    record = compact(geometry, target)
    assert record.after == width - SITE
    assert spans(geometry, layer)[1][0] - 500 == dbu(rule(name))


@pytest.mark.parametrize("layer, name", LIMITS)
def test_five_nm_short_of_a_site_does_not_shrink(target, layer, name):
    gap = SITE + dbu(rule(name)) - 5
    width = pair_width(gap)
    geometry = cell(width, pair(layer, gap))
    record = compact(geometry, target)
    assert record.after == width and not record.taken
    assert [reason for _, _, reason in record.held] == [f"{name} would fail"]


@pytest.mark.parametrize("layer, name", LIMITS)
def test_five_nm_short_of_two_sites_takes_one(target, layer, name):
    gap = 2 * SITE + dbu(rule(name)) - 5
    width = pair_width(gap)
    geometry = cell(width, pair(layer, gap))
    record = compact(geometry, target)
    assert record.after == width - SITE
    assert spans(geometry, layer)[1][0] - 500 == gap - SITE


@pytest.mark.parametrize("layer, name, margin, after", [
    ("li1", "li.3", SITE + 85, 2), ("li1", "li.3", SITE + 80, 3),
    ("diff", "difftap.3", SITE + 135, 2), ("diff", "difftap.3", SITE + 130, 3),
])
def test_cell_side_keeps_half_the_spacing(target, layer, name, margin, after):
    width = 3 * SITE
    geometry = cell(width, {layer: [(width - margin - 400, 1000, width - margin, 1600)]})
    record = compact(geometry, target)
    assert record.after == after * SITE
    if after == 3:
        assert [reason for _, _, reason in record.held] == [f"{name} at the cell side would fail"]
    else:
        assert geometry.width - spans(geometry, layer)[0][1] == dbu(rule(name)) // 2


@pytest.mark.parametrize("layer, name", LIMITS)
def test_shape_is_never_moved_flush_with_the_side(target, layer, name):
    # the left corridor is exactly one site; taking it would put the box on the side
    geometry = cell(3 * SITE, {layer: [(SITE, 1000, SITE + 300, 1600)]})
    record = compact(geometry, target)
    assert record.after == 2 * SITE
    assert spans(geometry, layer)[0][0] == SITE
    assert [(low, reason) for low, _, reason in record.held] == [(0, f"{name} at the cell side would fail")]


def rail_stub(side, margin):
    """A li1 stub from a rail that lands margin nm from one side once a site is taken, and a pad on the other side."""
    width = 3 * SITE
    if side == "left":
        stub, pad = (SITE + margin, 0, SITE + margin + 170, 600), (935, 1000, 1235, 1600)
    else:
        right = width - SITE - margin
        stub, pad = (right - 170, HEIGHT - 600, right, HEIGHT), (145, 1000, 445, 1600)
    return cell(width, {"li1": [stub, pad]})


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("margin, taken", [(85, True), (80, False)])
def test_stub_joined_to_a_rail_keeps_half_the_spacing(target, side, margin, taken):
    # the stub merges with its rail, so only its own edges tell how near the side it is
    geometry = rail_stub(side, margin)
    record = compact(geometry, target)
    if taken:
        assert record.after == 2 * SITE and not record.held
    else:
        assert record.after == 3 * SITE and not record.taken
        assert [reason for _, _, reason in record.held] == ["li.3 at the cell side would fail"]
    stub = spans(geometry, "li1")[0 if side == "left" else 1]
    gap = stub[0] if side == "left" else geometry.width - stub[1]
    assert gap == (margin if taken else SITE + margin)


def test_gap_of_exactly_one_site_is_not_closed(target):
    # the space check sees nothing once two shapes touch, so the move is held for the merge
    geometry = cell(3 * SITE, {"li1": [(200, 1000, 500, 1600), (500 + SITE, 1000, 800 + SITE, 1600)]})
    record = compact(geometry, target)
    assert record.after == 3 * SITE
    assert [reason for _, _, reason in record.held] == ["two li1 shapes would merge"]


def test_contact_cut_is_not_moved_onto_other_wiring(target):
    # an mcon that came to touch li1 would join nets; no spacing rule of ours holds it back
    shapes = {"mcon": [(200, 1000, 370, 1170)], "met1": [(140, 940, 1300, 1230)],
              "li1": [(370 + SITE, 1000, 670 + SITE, 1600)]}
    geometry = cell(3 * SITE, shapes)
    record = compact(geometry, target)
    assert record.after == 3 * SITE
    assert [reason for _, _, reason in record.held] == ["li1 and mcon would touch"]


@pytest.mark.parametrize("pads, gaps", [
    ([(200, 500), (600, 900), (1990, 2290)], [100, 170]),
    ([(200, 500), (1590, 1890), (1990, 2290)], [170, 100]),
])
def test_break_the_input_already_has_does_not_hold_the_move(target, pads, gaps):
    # two li1 pads 0.1 um apart, under li.3, on either side of a corridor with two sites to spare
    geometry = cell(6 * SITE, {"li1": [(x0, 1000, x1, 1600) for x0, x1 in pads]})
    record = compact(geometry, target)
    assert record.after == 4 * SITE
    pieces = spans(geometry, "li1")
    assert [b[0] - a[1] for a, b in zip(pieces, pieces[1:])] == gaps


def test_break_across_the_corridor_holds_it(target):
    # a 0.1 um li1 wire, under li.1, spans the corridor; its marker would change with the move
    geometry = cell(4 * SITE, {"li1": [(200, 1000, 1500, 1100)]})
    record = compact(geometry, target)
    assert record.after == 4 * SITE
    assert [reason for _, _, reason in record.held] == ["li.1 would fail"]


# unequal slack and unequal rules, in both orders

@pytest.mark.parametrize("gaps, margins", [((2 * SITE + 170, SITE + 170), (200, 400)),
                                           ((SITE + 170, 2 * SITE + 170), (400, 200))])
def test_two_corridors_with_unequal_slack(target, gaps, margins):
    left, right = margins
    x = left
    shapes = []
    for gap in (*gaps, None):
        shapes.append((x, 1000, x + 300, 1600))
        x += 300 + (gap or 0)
    width = x + right
    assert width == 7 * SITE
    geometry = cell(width, {"li1": shapes})
    record = compact(geometry, target)
    assert record.after == 4 * SITE
    pieces = spans(geometry, "li1")
    assert [b[0] - a[1] for a, b in zip(pieces, pieces[1:])] == [170, 170]


@pytest.mark.parametrize("extra, taken", [(155, False), (170, True)])
@pytest.mark.parametrize("upper", ["li1", "met1"])
def test_tighter_of_two_rules_in_one_corridor_wins(target, upper, extra, taken):
    lower = "met1" if upper == "li1" else "li1"
    gap = SITE + extra
    width = pair_width(gap)
    shapes = {**pair(upper, gap, y=(2400, 3000)), **pair(lower, gap, y=(1000, 1600))}
    geometry = cell(width, shapes)
    record = compact(geometry, target)
    if taken:
        assert record.after == width - SITE
    else:
        # m1.2 alone would allow it, li.3 does not
        assert record.after == width
        assert [reason for _, _, reason in record.held] == ["li.3 would fail"]


# pins

def pin_cell(sites, bar_right, pad_left):
    """Pin A: a bar on the 1.87 um track from 0.145 um with a leg down at its left end; pin Y: a pad."""
    shapes = {"li1": [(145, 1785, bar_right, 1955), (145, 1500, 315, 1955),
                      (pad_left, 1500, pad_left + 230, 2300)]}
    labels = [("A", 230, 1870), ("Y", pad_left + 145, 1870)]
    return cell(sites * SITE, shapes, labels)


def test_pin_that_would_lose_an_access_point_stops_the_move(target):
    geometry = pin_cell(3, 775, 1005)
    record = compact(geometry, target)
    assert record.after == 3 * SITE
    assert [reason for _, _, reason in record.held] == ["pin A would reach 1 access points"]


def test_pin_keeps_two_access_points_and_its_label_stays_on_the_grid(target):
    geometry = pin_cell(4, 1235, 1465)
    record = compact(geometry, target)
    # two sites would leave pin A one access point
    assert record.after == 3 * SITE
    assert [length for _, length in record.taken] == [SITE]
    labels = {name: (x, y) for name, x, y in geometry.texts["li1_label"]}
    assert labels == {"A": (230, 1870), "Y": (1150, 1870)}


# gates

def test_corridor_never_crosses_a_gate(target):
    shapes = {"diff": [(300, 360, 1900, 1500)], "poly": [(600, 160, 1300, 1640)]}
    geometry = cell(5 * SITE, shapes)
    inside = {layer: region for layer, region in geometry.regions.items() if layer != "mcon"}
    assert corridors(inside, geometry.width, SITE) == [(1300, 1900)]
    record = compact(geometry, target)
    # the diffusion beyond the gate would fall under poly.7
    assert record.after == 5 * SITE
    assert [reason for _, _, reason in record.held] == ["poly.7 would fail"]


# rounding and garbled input

def test_width_is_rounded_up_to_whole_sites(target):
    geometry = cell(1610, {"li1": [(x, 1000, x + 300, 1600) for x in (145, 615, 1085)]})
    record = compact(geometry, target)
    assert (record.before, record.after) == (1610, 4 * SITE)
    assert geometry.region("li1").bbox().right == 4 * SITE
    assert record.summary() == "width 3.500 sites, 4 after compaction"


@pytest.mark.parametrize("width, height, text", [
    (0, HEIGHT, "has no boundary"), (-SITE, HEIGHT, "negative width"), (SITE, 0, "has no boundary"),
])
def test_outline_that_is_not_a_cell_fails(target, width, height, text):
    geometry = Geometry("garbled", width, height, {"li1": db.Region(db.Box(0, 0, 100, 100))})
    with pytest.raises(CompactError, match=text):
        compact(geometry, target)


def test_shape_outside_the_cell_fails(target):
    geometry = cell(3 * SITE, {"li1": [(1200, 1000, 1500, 1600)]})
    with pytest.raises(CompactError, match=r"li1 at x = 1.2 to 1.5 um lies outside"):
        compact(geometry, target)


def test_template_layer_left_in_the_geometry_fails(target):
    geometry = cell(3 * SITE, {"boundary": [(0, 0, 3 * SITE, HEIGHT)]})
    with pytest.raises(CompactError, match="still holds boundary"):
        compact(geometry, target)


def test_compaction_failure_still_returns_the_geometry_to_write(library, source, target, monkeypatch):
    def broken(geometry, template):
        raise CompactError("broken on purpose")
    monkeypatch.setattr(retarget_package, "compact", broken)
    geometry, _, _, problem = retarget(library["re8_inv_1"], source, target)
    assert isinstance(problem, RetargetError) and "broken on purpose" in str(problem)
    assert geometry.compaction is None and geometry.width == 3 * SITE


# the real cells

@pytest.mark.parametrize("name, sites", [("inv_1", 3), ("tap", 1), ("clkbuf_8", 11)])
def test_real_cells_come_out_unchanged(library, source, target, name, sites):
    geometry, _, _, problem = retarget(library[f"re8_{name}"], source, target)
    assert problem is None
    record = geometry.compaction
    assert (record.before, record.after) == (sites * SITE, sites * SITE) and not record.taken
    regions = {layer: region.dup() for layer, region in geometry.regions.items()}
    again = compact(geometry, target)
    assert not again.taken
    for layer, region in regions.items():
        assert (geometry.region(layer) ^ region).is_empty(), layer

    layout = db.Layout()
    layout.read(str(library[f"re12_{name}"]))
    top = layout.top_cell()
    outline = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["boundary"]))).bbox()
    assert outline == db.Box(0, 0, sites * SITE, HEIGHT)


def widened(stick, sites, shift):
    """The stick moved right by shift um in a cell sites wider."""
    stick = copy.deepcopy(stick)
    stick["sites"] += sites
    for item in stick["stacks"] + stick["gate_contacts"]:
        item["x"] += shift
    for strap in stick["straps"]:
        strap["rects"] = [(x0 + shift, y0, x1 + shift, y1) for x0, y0, x1, y1 in strap["rects"]]
    stick["pins"] = {name: (x + shift, y) for name, (x, y) in stick["pins"].items()}
    return stick


def written(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region()
        region.insert(top.begin_shapes_rec(index))
        texts = sorted((t.text.string, t.text.x, t.text.y) for t in top.shapes(index).each() if t.is_text())
        shapes[info.layer, info.datatype] = (region.merged(), texts)
    return shapes


@pytest.mark.parametrize("sites, shift", [(2, 0.0), (2, 0.92), (1, 0.46)])
def test_inv_1_drawn_wider_comes_back_to_its_own_layout(library, source, target, tmp_path, sites, shift):
    layout, _ = draw(widened(load_stick("inv_1"), sites, shift), source)
    wide = tmp_path / "re8_inv_1.gds"
    layout.write(str(wide))
    geometry, taps, _, problem = retarget(wide, source, target)
    assert problem is None
    record = geometry.compaction
    assert (record.before, record.after) == ((3 + sites) * SITE, 3 * SITE)
    assert [length for _, length in record.taken] == [sites * SITE]

    path = tmp_path / "re12_inv_1.gds"
    write(geometry, taps, target, path, "re12_inv_1")
    expected, result = written(library["re12_inv_1"]), written(path)
    assert sorted(result) == sorted(expected)
    for layer, (region, texts) in expected.items():
        assert (result[layer][0] ^ region).is_empty(), layer
        assert result[layer][1] == texts, layer


def moved_inv_1(change):
    """inv_1 drawn one site right in a four-site cell, with one change to its li1 straps."""
    stick = widened(load_stick("inv_1"), 1, 0.46)
    change(stick["straps"])
    return stick


def pad_from_the_site(straps):
    strap = next(strap for strap in straps if strap["net"] == "A")
    x0, y0, x1, y1 = strap["rects"][0]
    strap["rects"][0] = (0.46, y0, x1, y1)


def stub_off_the_ground_rail(straps):
    straps.append({"net": "VGND", "layer": "li1", "rects": [(0.49, 0.0, 0.66, 0.5)]})


@pytest.mark.parametrize("change, left", [(pad_from_the_site, SITE), (stub_off_the_ground_rail, 490)])
def test_inv_1_is_not_compacted_into_its_neighbour(source, target, tmp_path, change, left):
    # A's pad would land flush with the side, and the stub, merged with its rail, 0.03 um from it;
    # either fails li.3 against the cell abutted on the left
    layout, _ = draw(moved_inv_1(change), source)
    path = tmp_path / "re8_inv_1.gds"
    layout.write(str(path))
    geometry, _, _, problem = retarget(path, source, target)
    assert problem is None
    record = geometry.compaction
    assert (record.before, record.after) == (4 * SITE, 4 * SITE) and not record.taken
    assert [(low, reason) for low, _, reason in record.held] == [(0, "li.3 at the cell side would fail")]
    assert spans(geometry, "li1")[0][0] == left
