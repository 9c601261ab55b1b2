# Contact re-array: the open range of a column and the cuts placed in it

import math

import klayout.db as db
import pytest

from rerow.pcells import contact_positions
from rerow.retarget.contacts import column_range
from rerow.retarget.read import Geometry, RetargetError
from rerow.retarget.recognise import Column
from rerow.rules import LAYERS, dbu, rule

SIZE, SPACE = rule("licon.1"), rule("licon.2")

# nfet diffusion across the re12 band, open from 420 to 1440 nm after licon.5c
DIFF = (360, 1500)


def column_geometry(li1, diff=DIFF):
    geometry = Geometry(name="column", width=1380, height=4080)
    if diff:
        geometry.regions["diff"] = db.Region(db.Box(-205, diff[0], 500, diff[1]))
    if li1:
        geometry.regions["li1"] = db.Region(db.Box(*li1))
    return geometry


def open_range(li1, diff=DIFF):
    column = Column("diff", -85, 85)
    cut = db.Box(-85, 800, 85, 970)
    return column_range(column, column_geometry(li1, diff), [cut])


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
