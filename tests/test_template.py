# Template loader

import re
from pathlib import Path

import pytest

from rerow.template import ROOT, SCHEMA, TemplateError, load, named

CASES = Path(__file__).resolve().parent / "cases"


def refused(path, key):
    with pytest.raises(TemplateError) as error:
        load(path)
    assert f"'{key}'" in str(error.value), str(error.value)
    return str(error.value)


def test_both_templates_load():
    assert named("re8").height == pytest.approx(2.72)
    assert named("re12").height == pytest.approx(4.08)


# missing and garbled files

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        load(tmp_path / "nokit.toml")


def test_empty_file_misses_the_name(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    refused(path, "name")


@pytest.mark.parametrize("case, line", [("garbled.toml", 5), ("unterminated.toml", 6)])
def test_garbled_toml_names_file_and_line(case, line):
    # tomllib reports where parsing stopped, not which key it was reading
    with pytest.raises(TemplateError) as error:
        load(CASES / "templates" / case)
    message = str(error.value)
    assert case in message and f"line {line}" in message, message


@pytest.mark.parametrize("section, key", [("row", "height"), ("bands", "pfet"), ("tap", "max_spacing")])
def test_missing_key(template_variant, section, key):
    refused(template_variant("re12", section, key, None), f"{section}.{key}")


# types

@pytest.mark.parametrize("section, key, value", [
    ("row", "height", '"4.08"'),
    ("row", "height", "true"),
    ("row", "flip", "1"),
    ("row", "site", "46"),
    ("tracks", "count", "12.0"),
    ("tracks", "count", "true"),
    ("bands", "nfet", '[0.36, "1.50"]'),
    ("bands", "nfet", "[0.36]"),
    ("bands", "nfet", "[1.50, 0.36]"),
])
def test_wrong_type(template_variant, section, key, value):
    refused(template_variant("re12", section, key, value), f"{section}.{key}")


@pytest.mark.parametrize("section, key", [("row", "colour"), ("wells", "pwell_bottom")])
def test_unknown_key(template_variant, section, key):
    refused(template_variant("re12", section, key, "1.0", add=True), f"{section}.{key}")


# limits

def test_tap_spacing_at_28um_loads(template_variant):
    assert load(template_variant("re12", "tap", "max_spacing", "28.0")).tap_max_spacing == 28.0


def test_tap_spacing_past_28um_is_refused(template_variant):
    refused(template_variant("re12", "tap", "max_spacing", "28.01"), "tap.max_spacing")


# re12 values at each kit rule, then 5 nm past it
RULE_LIMITS = [
    ("wells", "nwell_bottom", "1.84", "1.835", "difftap.9"),
    ("wells", "nwell_bottom", "2.02", "2.025", "difftap.8"),
    ("wells", "nsdm_top", "1.625", "1.62", "nsd.5a"),
    ("wells", "psdm_bottom", "2.075", "2.08", "psd.5a"),
    ("bands", "nfet", "[0.36, 0.72]", "[0.36, 0.715]", "nfet_min"),
]


@pytest.mark.parametrize("section, key, limit, past, rule", RULE_LIMITS)
def test_value_at_rule_limit_loads(template_variant, section, key, limit, past, rule):
    load(template_variant("re12", section, key, limit))


@pytest.mark.parametrize("section, key, limit, past, rule", RULE_LIMITS)
def test_value_past_rule_limit_is_refused(template_variant, section, key, limit, past, rule):
    message = refused(template_variant("re12", section, key, past), f"{section}.{key}")
    assert rule in message


def test_nfet_band_below_the_cell(template_variant):
    load(template_variant("re12", "bands", "nfet", "[0.005, 1.50]"))
    refused(template_variant("re12", "bands", "nfet", "[-0.005, 1.50]"), "bands.nfet")


def test_pfet_band_at_the_top_edge_loads(template_variant):
    load(template_variant("re12", "bands", "pfet", "[2.20, 4.075]"))


def test_pfet_band_above_the_cell(template_variant):
    refused(template_variant("re12", "bands", "pfet", "[2.20, 4.085]"), "bands.pfet")


@pytest.mark.parametrize("section, key", [("tap", "max_spacing"), ("width_rule", "step"), ("row", "height")])
def test_not_a_number_is_refused(template_variant, section, key):
    refused(template_variant("re12", section, key, "nan"), f"{section}.{key}")


# rail implants and the pin grid

def test_implant_overhang_just_under_half_of_nsd1(template_variant):
    refused(template_variant("re12", "wells", "implant_overhang", "0.185"), "wells.implant_overhang")
    assert load(template_variant("re12", "wells", "implant_overhang", "0.19")).implant_overhang == 0.19


@pytest.mark.parametrize("key, value", [("y_offset", "0.10"), ("y_pitch", "0.37")])
def test_access_rows_off_the_tracks(template_variant, key, value):
    refused(template_variant("re12", "access", key, value), "access.y_offset")


# every numeric key just past its least and greatest; the bounds are written out here, not read
# from SCHEMA, so a bound moved in the loader shows as a failing case

BOUNDS = {
    "row.height": (1.0, 10.0),
    "row.site_width": (0.1, 2.0),
    "rails.met1_width": (0.14, 1.0),
    "rails.li1_width": (0.17, 1.0),
    "rails.mcon_pitch": (0.36, 2.0),
    "tracks.pitch": (0.1, 1.0),
    "tracks.offset": (0.0, 1.0),
    "tracks.count": (1, 40),
    "access.x_offset": (0.0, 2.0),
    "access.x_pitch": (0.1, 2.0),
    "access.y_offset": (0.0, 2.0),
    "access.y_pitch": (0.1, 2.0),
    "access.min_points": (1, 8),
    "wells.nwell_bottom": (0.0, 10.0),
    "wells.nwell_overhang": (0.0, 1.0),
    "wells.nsdm_top": (0.0, 10.0),
    "wells.psdm_bottom": (0.0, 10.0),
    "wells.implant_overhang": (0.0, 1.0),
    "wells.hvtp_bottom": (0.0, 10.0),
    "width_rule.step": (0.005, 0.1),
    "width_rule.nfet_min": (0.36, 10.0),
    "width_rule.pfet_min": (0.42, 10.0),
    "tap.implant_enclosure": (0.125, 1.0),
    "tap.max_spacing": (1.0, 28.0),
}


def edited(tmp_path, name, changes):
    """A copy of a real template with each 'section.key' set to its value."""
    lines, section, hits = [], None, set()
    for line in (ROOT / "templates" / f"{name}.toml").read_text().splitlines():
        header = re.match(r"\s*\[([\w.]+)\]", line)
        if header:
            section = header.group(1)
        entry = re.match(r"\s*(\w+)\s*=", line)
        if entry and f"{section}.{entry.group(1)}" in changes:
            key = f"{section}.{entry.group(1)}"
            hits.add(key)
            line = f"{entry.group(1)} = {changes[key]}"
        lines.append(line)
    assert hits == set(changes), f"not in templates/{name}.toml: {set(changes) - hits}"
    path = tmp_path / f"{name}_edited.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def toml(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml(v) for v in value) + "]"
    return str(value) if isinstance(value, int) else repr(round(value, 6))


def bound_cases():
    for key, (least, greatest) in BOUNDS.items():
        step = 1 if isinstance(least, int) else 0.005
        yield pytest.param(key, least, least - step, "below", id=f"{key}-least")
        yield pytest.param(key, greatest, greatest + step, "above", id=f"{key}-greatest")


def test_bounds_cover_every_numeric_key():
    assert set(BOUNDS) == {key for key, (_, least, _) in SCHEMA.items() if least is not None}


@pytest.mark.parametrize("key, limit, past, side", list(bound_cases()))
def test_numeric_bound(tmp_path, key, limit, past, side):
    name = "re8" if key == "wells.hvtp_bottom" else "re12"
    # at the bound the key may still break a rule between keys, but never its own bound
    try:
        load(edited(tmp_path, name, {key: toml(limit)}))
    except TemplateError as error:
        assert "its limit" not in str(error), str(error)
    message = refused(edited(tmp_path, name, {key: toml(past)}), key)
    assert f"is {side} its limit" in message


# each rule between keys at its limit and 5 nm past it; at the limit another rule may refuse the
# template, but not this one
CONSISTENCY = [
    ("re12", {"row.height": 4.08}, {"row.height": 4.085}, "tracks.count", "do not make the height"),
    ("re12", {"row.height": 4.08}, {"row.height": 4.075}, "tracks.count", "do not make the height"),
    ("re12", {"tracks.offset": 0.17}, {"tracks.offset": 0.175}, "tracks.offset", "half a pitch"),
    ("re12", {"tracks.offset": 0.17}, {"tracks.offset": 0.165}, "tracks.offset", "half a pitch"),
    ("re12", {"bands.nfet": [0.005, 1.5]}, {"bands.nfet": [0.0, 1.5]}, "bands.nfet", "inside the cell"),
    ("re12", {"bands.nfet": [0.36, 2.195]}, {"bands.nfet": [0.36, 2.2]}, "bands.nfet", "below the pfet band"),
    ("re12", {"bands.pfet": [2.2, 4.075]}, {"bands.pfet": [2.2, 4.08]}, "bands.pfet", "inside the cell"),
    ("re12", {"wells.nwell_overhang": 0.0, "bands.pfet": [3.43, 3.86], "wells.nwell_bottom": 3.24},
     {"wells.nwell_overhang": 0.0, "bands.pfet": [3.43, 3.86], "wells.nwell_bottom": 3.245},
     "wells.nwell_bottom", "nwell.1"),
    ("re12", {"wells.psdm_bottom": 1.71}, {"wells.psdm_bottom": 1.705}, "wells.psdm_bottom", "overlaps nsdm"),
    ("re8", {"wells.hvtp_bottom": 2.34}, {"wells.hvtp_bottom": 2.335}, "wells.hvtp_bottom", "hvtp.4"),
    ("re8", {"wells.implant_overhang": 0.2, "wells.hvtp_bottom": 2.53},
     {"wells.implant_overhang": 0.2, "wells.hvtp_bottom": 2.535}, "wells.hvtp_bottom", "hvtp.1"),
    ("re8", {"wells.implant_overhang": 0.185, "wells.hvtp_bottom": 2.525},
     {"wells.implant_overhang": 0.185, "wells.hvtp_bottom": 2.53}, "wells.hvtp_bottom", "hvtp.1"),
    ("re12", {"access.y_offset": 0.17}, {"access.y_offset": 0.175}, "access.y_offset", "pin access rows"),
    ("re12", {"access.y_offset": 0.17}, {"access.y_offset": 0.165}, "access.y_offset", "pin access rows"),
    ("re12", {"access.y_pitch": 0.34}, {"access.y_pitch": 0.345}, "access.y_offset", "pin access rows"),
    ("re12", {"access.y_pitch": 0.34}, {"access.y_pitch": 0.335}, "access.y_offset", "pin access rows"),
    ("re12", {"bands.pfet": [3.1, 3.52]}, {"bands.pfet": [3.105, 3.52]}, "bands.pfet", "pfet_min"),
]


@pytest.mark.parametrize("name, limit, past, key, phrase", CONSISTENCY,
                         ids=[f"{case[3]}-{case[4]}-{toml(list(case[2].values())[-1])}" for case in CONSISTENCY])
def test_rule_between_keys(tmp_path, name, limit, past, key, phrase):
    try:
        load(edited(tmp_path, name, {k: toml(v) for k, v in limit.items()}))
    except TemplateError as error:
        assert phrase not in str(error), str(error)
    message = refused(edited(tmp_path, name, {k: toml(v) for k, v in past.items()}), key)
    assert phrase in message
