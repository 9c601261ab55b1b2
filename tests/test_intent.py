# The topology check's intent: the CI device's drain is COBAR in fa_1, and not in its CI-outer variant

import subprocess
import sys

import pytest

from rerow.checks.topology import check_layouts, intent_violations
from rerow.draw import draw
from rerow.retarget import retarget, write
from rerow.stick import IntentError, load_intent, load_stick
from rerow.template import ROOT

CASES = ROOT / "tests" / "cases" / "intent"
FA_1 = ROOT / "cells" / "src" / "fa_1.py"
CIOUTER = ROOT / "cells" / "src" / "fa_1_ciouter.py"
MISSING_N = "no nfet gated by CI has COBAR (gate of COUT) on its drain"


@pytest.fixture(scope="module")
def ciouter(tmp_path_factory, source, target):
    """re8 and re12 GDS of the CI-outer variant."""
    folder = tmp_path_factory.mktemp("ciouter")
    layout, _ = draw(load_stick("fa_1_ciouter"), source)
    re8 = folder / "re8_fa_1_ciouter.gds"
    layout.write(str(re8))
    geometry, taps, _, problem = retarget(re8, source, target)
    assert problem is None, problem
    re12 = folder / "re12_fa_1_ciouter.gds"
    write(geometry, taps, target, re12, "re12_fa_1_ciouter")
    return re8, re12


def topology(*arguments):
    return subprocess.run([sys.executable, "-m", "rerow.checks.topology", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# the real cells

def test_fa_1_keeps_its_intent_in_re8_and_re12(library):
    assert check_layouts(library["re8_fa_1"], library["re12_fa_1"], load_intent(FA_1)) == []


def test_ciouter_keeps_its_own_intent(ciouter):
    assert check_layouts(*ciouter, load_intent(CIOUTER)) == []


def test_ciouter_breaks_the_intent_of_fa_1(ciouter):
    problems = check_layouts(*ciouter, load_intent(FA_1))
    assert problems == [f"intent in the source: {MISSING_N}", f"intent in the target: {MISSING_N}"]


def test_fa_1_breaks_the_intent_of_ciouter(library):
    problems = check_layouts(library["re8_fa_1"], library["re12_fa_1"], load_intent(CIOUTER))
    assert len(problems) == 2
    for side, problem in zip(("source", "target"), problems):
        assert problem.startswith(f"intent in the {side}: nfet ")
        assert problem.endswith("is gated by CI and has COBAR (gate of COUT) on its drain")


def test_misstated_intent_fails_on_the_real_layout(library):
    problems = check_layouts(library["re8_fa_1"], library["re12_fa_1"], load_intent(CASES / "b_drains_cobar.py"))
    assert problems[0] == "intent in the source: no nfet gated by B has COBAR (gate of COUT) on its drain"


@pytest.mark.parametrize("case, message", [
    ("undefined_net", "no device has CARRY on its drain, so COBAR is undefined"),
    ("unknown_gate", "net CIN is on no device"),
])
def test_intent_naming_absent_nets_fails(library, case, message):
    problems = check_layouts(library["re8_fa_1"], library["re12_fa_1"], load_intent(CASES / f"{case}.py"))
    assert problems[0] == f"intent in the source: {message}"


def test_ambiguous_definition_fails():
    def device(gate, source, drain):
        return {"kind": "nfet", "x": 0, "y": 0, "w": 0.42, "l": 0.15, "nets": {"S": source, "G": gate, "D": drain}}
    devices = [device("X", "VGND", "COUT"), device("Y", "COUT", "VGND"), device("CI", "X", "VGND")]
    intent = load_intent(FA_1)
    assert intent_violations(devices, intent) == [
        "the devices on COUT are gated by 2 nets (X, Y), so COBAR is ambiguous"]


# missing or garbled intent

@pytest.mark.parametrize("case, message", [
    ("no_intent", "has no intent"),
    ("not_a_dict", "intent must be a dict"),
    ("unknown_key", "unknown intent keys ['drains']"),
    ("unknown_device", "names device 'mosfet'"),
    ("short_entry", "is not (device, gate, net)"),
    ("bad_definition", "is not 'gate of NET'"),
    ("no_rule", "intent has no drain rule"),
    ("syntax_error", "cannot be read"),
    ("absent", "not found"),
])
def test_missing_or_garbled_intent_is_refused(case, message):
    with pytest.raises(IntentError, match=message.replace("(", r"\(").replace(")", r"\)").replace("[", r"\[")):
        load_intent(CASES / f"{case}.py")


# the command the Makefile runs

def test_command_passes_fa_1_with_its_intent(library):
    result = topology(library["re8_fa_1"], library["re12_fa_1"], "--intent", FA_1)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "both keep the intent" in result.stdout


def test_command_names_the_violation(ciouter):
    result = topology(*ciouter, "--intent", FA_1)
    assert result.returncode == 1
    assert f"re12_fa_1_ciouter: intent in the source: {MISSING_N}" in result.stdout


def test_command_fails_on_a_garbled_intent(library):
    result = topology(library["re8_fa_1"], library["re12_fa_1"], "--intent", CASES / "unknown_device.py")
    assert result.returncode == 2
    assert "mosfet" in result.stderr
    assert "Traceback" not in result.stderr
