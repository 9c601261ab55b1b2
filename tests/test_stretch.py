# Stretch map, rigid and stretched shapes, and the width rule

import dataclasses
import math
from fractions import Fraction

import pytest

from rerow.retarget.read import read
from rerow.retarget.replace import band_ratio, width_rule
from rerow.retarget.stretch import MapError, YMap, stretch


@pytest.fixture(scope="module")
def ymap(source, target):
    return YMap(source, target)


# map shape

def test_slopes_are_at_least_one(ymap):
    slopes = ymap.slopes()
    assert len(slopes) == 6
    assert min(slopes) >= 1 - 1e-9
    assert slopes[-1] == pytest.approx(1.0)


def test_map_is_monotone_and_never_shrinks_on_samples(ymap):
    samples = [i * 0.01 for i in range(-50, 330)]
    for low, high in zip(samples, samples[1:]):
        assert ymap(high) - ymap(low) >= high - low - 1e-9, (low, high)


@pytest.mark.parametrize("before, after", [
    (0.0, 0.0), (0.235, 0.36), (0.885, 1.50), (1.19, 1.87), (1.49, 2.20), (2.16, 3.52), (2.72, 4.08),
])
def test_breakpoints_map_to_target_breakpoints(ymap, before, after):
    assert ymap(before) == pytest.approx(after, abs=1e-12)
    assert ymap.nm(round(before * 1000)) == round(after * 1000)


@pytest.mark.parametrize("before, after", [(-0.19, -0.19), (-1.0, -1.0), (2.91, 4.27), (3.72, 5.08)])
def test_outside_the_cell_is_a_shift(ymap, before, after):
    assert ymap(before) == pytest.approx(after, abs=1e-12)
    assert ymap.nm(round(before * 1000)) == round(after * 1000)


def test_distance_on_the_grid_never_shrinks(ymap):
    grid = list(range(-300, 3005, 5))
    mapped = {y: ymap.nm(y) for y in grid}
    for a in grid:
        for b in grid:
            assert abs(mapped[a] - mapped[b]) >= abs(a - b), (a, b)


# squeezed bands

def test_band_of_equal_height_gives_slope_one(source, target):
    equal = dataclasses.replace(target, nfet_band=(0.36, 1.01))
    assert YMap(source, equal).slopes()[1] == pytest.approx(1.0)


def test_channel_pad_covers_its_landing_in_the_target(ymap):
    # the re8 pad of inv_1's A, 1.075 to 1.275 um, once came out 5 nm short of the 1.87 um landing
    low, high = ymap.nm(1075), ymap.nm(1275)
    assert low <= 1870 - 85 and high >= 1870 + 85, (low, high)


def test_channel_without_a_target_track_is_refused(source, target):
    narrow = dataclasses.replace(target, nfet_band=(0.36, 1.88), pfet_band=(2.20, 3.52))
    with pytest.raises(MapError, match="no re12 track in the gate contact channel"):
        YMap(source, narrow)


@pytest.mark.parametrize("band, field", [((0.36, 1.005), "nfet_band"), ((2.20, 3.525), "pfet_band")])
def test_squeezed_segment_is_refused(source, target, band, field):
    squeezed = dataclasses.replace(target, **{field: band})
    with pytest.raises(MapError, match="below 1"):
        YMap(source, squeezed)


# rigid and stretched shapes

def boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))


@pytest.fixture(scope="module")
def stretched(library, source, ymap):
    geometry = read(library["re8_inv_1"], source)
    return geometry, stretch(geometry, ymap)


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_cuts_keep_their_size_and_follow_their_centre(stretched, ymap, layer):
    before, after = (boxes(g.region(layer)) for g in stretched)
    assert before and len(before) == len(after)
    for old, new in zip(before, after):
        assert (new.width(), new.height()) == (old.width(), old.height()) == (170, 170)
        assert new.center().y == ymap.nm(old.center().y)


def test_diffusion_and_poly_grow(stretched):
    before, after = stretched
    for layer in ("diff", "poly"):
        old, new = boxes(before.region(layer)), boxes(after.region(layer))
        assert old and len(old) == len(new)
        for a, b in zip(old, new):
            assert b.height() > a.height(), layer
    assert after.height == 4080


@pytest.mark.xfail(strict=True, reason="listed miss: npc around a gate contact stretches, "
                                       "though the plan keeps it rigid with its poly head "
                                       "(doc/templates.rst gives the reason)")
def test_gate_contact_npc_keeps_its_size(stretched):
    before, after = (boxes(g.region("npc")) for g in stretched)
    assert before
    assert [b.height() for b in after] == [b.height() for b in before]


# width rule

@pytest.mark.parametrize("width, ratio, expected", [
    (0.6449, 1.0, 0.64),
    (0.6451, 1.0, 0.65),
    (0.645, 1.0, 0.65),
    (0.6499, 1.0, 0.65),
    (0.6501, 1.0, 0.65),
    (0.6549, 1.0, 0.65),
    (0.655, 1.0, 0.66),
    (0.43, 1.5, 0.65),
    (0.4299, 1.5, 0.64),
    (0.65, 0.6499 / 0.65, 0.65),
    (0.65, 0.6449 / 0.65, 0.64),
])
def test_width_rule_rounds_half_up(width, ratio, expected):
    assert width_rule(width, ratio, 0.01) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_width_rule_matches_exact_arithmetic(source, target, device):
    # exact ratio from the band edges, so float error in the product shows as a wrong step
    low, high = (Fraction(str(v)) for v in source.band(device))
    new_low, new_high = (Fraction(str(v)) for v in target.band(device))
    exact_ratio = (new_high - new_low) / (high - low)
    ratio = band_ratio(source, target, device)
    for k in range(30, 1000):
        width = Fraction(k, 200)
        steps = math.floor(width * exact_ratio / Fraction(1, 100) + Fraction(1, 2))
        assert width_rule(float(width), ratio, 0.01) == pytest.approx(steps / 100, abs=1e-9), float(width)
