# Contact re-array: the open range of a column and the cuts placed in it

import copy
import math

import klayout.db as db
import pytest

from rerow.draw import draw
from rerow.pcells import contact_positions
from rerow.retarget import retarget, write
from rerow.retarget.contacts import column_range, covered_runs
from rerow.retarget.read import Geometry, RetargetError
from rerow.retarget.recognise import Column
from rerow.rules import LAYERS, dbu, rule
from rerow.stick import load_stick

SIZE, SPACE = rule("licon.1"), rule("licon.2")

# nfet diffusion across the re12 band, open from 420 to 1440 nm after licon.5c
DIFF = (360, 1500)


def column_geometry(li1, diff=DIFF):
    geometry = Geometry(name="column", width=1380, height=4080)
    if diff:
        geometry.regions["diff"] = db.Region(db.Box(-205, diff[0], 500, diff[1]))
    if li1:
        boxes = li1 if isinstance(li1[0], tuple) else [li1]
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*box))
        geometry.regions["li1"] = region.merged()
    return geometry


def open_range(li1, diff=DIFF, cuts=((800, 970),)):
    column = Column("diff", -85, 85)
    moved = [db.Box(-85, low, 85, high) for low, high in cuts]
    return column_range(column, column_geometry(li1, diff), moved)


# an li1 strip as wide as the cut loses li.5 (80 nm) at each end
@pytest.mark.parametrize("li1, expected", [
    ((-85, 0, 85, 2000), (420, 1440)),
    ((-85, 700, 85, 1200), (780, 1120)),
    ((-85, 200, 85, 1200), (420, 1120)),
    ((-85, 700, 85, 2000), (780, 1440)),
])
def test_range_takes_the_tighter_bound_at_each_end(li1, expected):
    assert open_range(li1) == expected


def test_li1_wide_enough_for_li5_keeps_its_ends():
    assert open_range((-165, 700, 165, 1200)) == (700, 1200)


def test_li1_one_nm_short_of_li5_loses_its_ends():
    assert open_range((-164, 700, 165, 1200)) == (780, 1120)


def test_column_without_li1_fails():
    with pytest.raises(RetargetError, match="no li1"):
        open_range(None)


def test_column_without_diffusion_fails():
    with pytest.raises(RetargetError, match="lost its diff"):
        open_range((-85, 0, 85, 2000), diff=None)


# li1 runs across the strip

def test_covered_runs_join_touching_pieces_and_split_at_gaps():
    region = db.Region()
    for box in [(-85, 0, 85, 300), (-85, 300, 85, 500), (-85, 700, 85, 900), (-200, 1000, 200, 1100)]:
        region.insert(db.Box(*box))
    assert covered_runs(region.merged(), -85, 85) == [(0, 500), (700, 900), (1000, 1100)]
    assert covered_runs(region.merged(), -86, 85) == [(1000, 1100)]
    assert covered_runs(db.Region(), -85, 85) == []


# a column whose n and p pieces are joined beside it; pieces 300 to 1100 and 1300 to 2000
LOWER, UPPER = (-85, 300, 85, 1100), (-85, 1300, 85, 2000)
TALL_DIFF = (360, 2000)
LOW_CUT, HIGH_CUT = (800, 970), (1500, 1670)


@pytest.mark.parametrize("jog", [
    [(165, 1000, 335, 1400), (-85, 1000, 335, 1100), (-85, 1300, 335, 1400)],
    [(-335, 1000, -165, 1400), (-335, 1000, 85, 1100), (-335, 1300, 85, 1400)],
    [(50, 1000, 300, 1400)],
    [(-84, 1000, 300, 1400)],
    [(-85, 1000, 84, 1400)],
], ids=["beside", "mirrored", "overlapping", "one_nm_short_left", "one_nm_short_right"])
@pytest.mark.parametrize("cut, expected", [(LOW_CUT, (420, 1020)), (HIGH_CUT, (1380, 1920))],
                         ids=["lower", "upper"])
def test_joined_column_keeps_to_the_piece_over_its_contacts(jog, cut, expected):
    assert open_range([LOWER, UPPER, *jog], TALL_DIFF, [cut]) == expected


def test_strap_across_the_whole_strip_is_one_run():
    li1 = [LOWER, UPPER, (-85, 1000, 300, 1400)]
    assert open_range(li1, TALL_DIFF, [LOW_CUT]) == (420, 1920)
    assert open_range(li1, TALL_DIFF, [HIGH_CUT]) == (420, 1920)


def test_contacts_on_two_pieces_fail():
    li1 = [LOWER, UPPER, (165, 1000, 335, 1400), (-85, 1000, 335, 1100), (-85, 1300, 335, 1400)]
    with pytest.raises(RetargetError, match="no li1 over all of its contacts from 0.8 to 1.67 um"):
        open_range(li1, TALL_DIFF, [LOW_CUT, HIGH_CUT])


def test_contact_beside_the_li1_fails():
    with pytest.raises(RetargetError, match="no li1"):
        open_range((-85, 1000, 85, 2000))


# cuts in the range

def check_cuts(low, high):
    centres = contact_positions(low, high, SIZE, SPACE)
    # a cut has its edges on the 5 nm grid, so only the part of the range on the grid counts
    if math.floor(high / 0.005 + 1e-9) * 0.005 - math.ceil(low / 0.005 - 1e-9) * 0.005 >= SIZE - 1e-9:
        assert centres, (low, high)
    for centre in centres:
        assert centre - SIZE / 2 >= low - 1e-9 and centre + SIZE / 2 <= high + 1e-9, (low, high, centre)
    for lower, upper in zip(centres, centres[1:]):
        assert upper - lower - SIZE >= SPACE - 1e-9, (low, high)
    return centres


@pytest.mark.parametrize("li1", [(-85, 0, 85, 2000), (-85, 700, 85, 1200), (-85, 200, 85, 1200),
                                 (-85, 700, 85, 2000), (-165, 700, 165, 1200)])
def test_cuts_keep_licon2_inside_the_range(li1):
    low, high = open_range(li1)
    assert check_cuts(low / 1000, high / 1000)


def test_cuts_in_every_range_on_the_grid():
    for low in range(400, 500, 5):
        for span in range(100, 1300, 5):
            check_cuts(low / 1000, (low + span) / 1000)


def test_range_shorter_than_a_cut_gets_none():
    assert contact_positions(0.42, 0.585, SIZE, SPACE) == []
    assert len(contact_positions(0.42, 0.59, SIZE, SPACE)) == 1


def test_cuts_in_a_range_off_the_grid():
    check_cuts(0.422, 0.593)


def test_retargeted_diffusion_contacts_keep_enclosure_and_spacing(library):
    layout = db.Layout()
    layout.read(str(library["re12_inv_1"]))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    diff, licon = region("diff"), region("licon")
    cuts = licon.interacting(diff)

    assert cuts.count() >= 4
    assert (cuts.sized(dbu(rule("licon.5a")), dbu(rule("licon.5c"))) - diff).is_empty()
    assert licon.space_check(dbu(SPACE)).is_empty()


# one li1 piece joining the n and p contacts of a column

def enclosed(cut, li1, reach):
    """li.5: li1 reaches past the cut on both ends of one axis."""
    across = db.Region(cut.enlarged(reach, 0))
    along = db.Region(cut.enlarged(0, reach))
    return (across - li1).is_empty() or (along - li1).is_empty()


def badly_covered(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    li1, licon = region("li1"), region("licon")
    return [cut.bbox() for cut in licon.each() if not enclosed(cut.bbox(), li1, dbu(rule("li.5")))]


def thin_inverter(name, y_li1, a_li1=((0.145, 1.075, 0.775, 1.275),)):
    """inv_1 with 0.42 um devices, short rail stubs and the given Y and A wiring."""
    stick = copy.deepcopy(load_stick("inv_1"))
    stick["name"] = name
    for stack in stick["stacks"]:
        stack["width"] = 0.42
    rects = {"VGND": [(0.375, 0.0, 0.545, 0.61)], "VPWR": [(0.375, 1.785, 0.545, 2.72)],
             "A": list(a_li1), "Y": list(y_li1)}
    for strap in stick["straps"]:
        strap["rects"] = rects[strap["net"]]
    return stick


def mirrored(stick):
    """The same cell flipped about its vertical centre line."""
    stick = copy.deepcopy(stick)
    pitch = 0.46
    width = stick["sites"] * pitch
    flip = lambda x: round(width - x, 3)
    for stack in stick["stacks"]:
        stack["x"] = flip(stack["x"] + pitch * len(stack["gates"]))
        stack["gates"].reverse()
        stack["columns"].reverse()
    for contact in stick["gate_contacts"]:
        gates = len(stick["stacks"][contact["stack"]]["gates"])
        contact["x"], contact["gate"] = flip(contact["x"]), gates - 1 - contact["gate"]
    for strap in stick["straps"]:
        strap["rects"] = [(flip(x1), y0, flip(x0), y1) for x0, y0, x1, y1 in strap["rects"]]
    stick["pins"] = {net: (flip(x), y) for net, (x, y) in stick["pins"].items()}
    return stick


# Y's column at x = 0.92 (li1 0.835 to 1.005) ends inside the diffusion in both bands
JOG = [(0.835, 0.28, 1.005, 0.825), (0.835, 1.785, 1.005, 2.115), (1.065, 0.61, 1.235, 1.96),
       (0.835, 0.61, 1.235, 0.825), (0.835, 1.785, 1.235, 1.96)]
# a strap that overlaps the column by 0.04 um in the channel
OVERLAP = [(0.835, 0.28, 1.005, 0.825), (0.835, 1.785, 1.005, 2.115), (0.965, 0.61, 1.235, 1.96)]
# A's pad stays 0.17 um clear of a straight Y strap and reaches (0.23, 1.19) and (0.23, 1.53)
STRAIGHT = [(0.835, 0.28, 1.235, 2.115)]
SIDE_PAD = ((0.145, 1.075, 0.625, 1.275), (0.145, 1.075, 0.315, 1.615))

SHARED_COLUMNS = {
    "jog": thin_inverter("inv_jog", JOG),
    "jog_mirrored": mirrored(thin_inverter("inv_jog_mirrored", JOG)),
    "overlap": thin_inverter("inv_overlap", OVERLAP),
    "straight": thin_inverter("inv_straight", STRAIGHT, SIDE_PAD),
}


@pytest.mark.parametrize("case", SHARED_COLUMNS)
def test_column_joined_across_the_channel_keeps_its_contacts_under_li1(case, source, target, tmp_path):
    stick = SHARED_COLUMNS[case]
    layout, _ = draw(stick, source)
    re8 = tmp_path / f"re8_{stick['name']}.gds"
    layout.write(str(re8))
    assert badly_covered(re8) == []

    geometry, taps, _, problem = retarget(re8, source, target)
    assert problem is None
    re12 = tmp_path / f"re12_{stick['name']}.gds"
    write(geometry, taps, target, re12, f"re12_{stick['name']}")
    assert badly_covered(re12) == []

    diff = geometry.region("diff").merged()
    cuts = geometry.region("licon").interacting(diff)
    assert (cuts.sized(dbu(rule("licon.5a")), dbu(rule("licon.5c"))) - diff).is_empty()
    for island in diff.each():
        for x in (460, 920):
            column = db.Region(db.Box(x - 1, island.bbox().bottom, x + 1, island.bbox().top))
            assert not cuts.interacting(column).is_empty(), (case, island.bbox(), x)


def test_mirrored_case_is_the_mirror_image():
    jog, flipped = SHARED_COLUMNS["jog"], SHARED_COLUMNS["jog_mirrored"]
    y_rects = next(strap["rects"] for strap in flipped["straps"] if strap["net"] == "Y")
    assert (0.145, 0.61, 0.315, 1.96) in y_rects
    assert mirrored(flipped)["straps"] == jog["straps"]
    assert flipped["stacks"][0]["columns"] == ["Y", "VGND"]


@pytest.mark.parametrize("cell", ["inv_1", "tap", "clkbuf_8", "fa_1"])
def test_library_contacts_lie_under_li1(library, cell):
    assert badly_covered(library[f"re8_{cell}"]) == []
    assert badly_covered(library[f"re12_{cell}"]) == []
