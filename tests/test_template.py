# Template loader

from pathlib import Path

import pytest

from rerow.template import TemplateError, load, named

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
