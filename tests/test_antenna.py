"""The antenna check: check.tcl's printout, check_antennas' report, the verdict, and OpenROAD on the routed add4."""

import os
import re
import shutil
from pathlib import Path

import pytest

from blocks.antenna import check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/antenna"

GATES = ["antenna: gate bit0/A re12_fa_1", "antenna: gate bit1/CI re12_fa_1"]


def printout(nets=0, pins=0, lines=GATES, done=True):
    text = ["[INFO ODB-0227] LEF file: re12_fa_1.lef, created 1 library cells", *lines,
            f"[INFO ANT-0002] Found {nets} net violations.", f"[INFO ANT-0001] Found {pins} pin violations."]
    return "\n".join(text + (["antenna: done"] if done else [])) + "\n"


def verdict(report, nets=0, pins=0, lines=GATES):
    return check.judge(check.read_printout(printout(nets, pins, lines)), check.read_report(CASES / report))


# Verdict

def test_report_at_the_limit_passes():
    result = verdict("at_limit.rpt")
    assert result.problems == [] and result.violating == []
    assert (result.worst.net, result.worst.layer, result.worst.ratio) == ("a[0]", "met3", 400.0)


def test_one_violating_net_fails():
    result = verdict("past_limit.rpt", nets=1, pins=1)
    assert result.violating == ["a[0]"]
    assert result.problems == ["1 violating nets (a[0])"]


def test_ratio_past_its_bound_without_a_mark_fails(tmp_path):
    unmarked = (CASES / "past_limit.rpt").read_text().replace(" (VIOLATED)", " ")
    (tmp_path / "unmarked.rpt").write_text(unmarked)
    result = check.judge(check.read_printout(printout()), check.read_report(tmp_path / "unmarked.rpt"))
    assert result.violating == ["a[0]"]
    assert any("exceed their required ratio with no mark" in problem for problem in result.problems)


def test_counts_that_disagree_with_the_report_fail():
    assert any("counted 0 violating nets" in problem for problem in verdict("past_limit.rpt").problems)
    assert any("counted 2 violating nets" in problem for problem in verdict("at_limit.rpt", nets=2, pins=2).problems)


def test_pins_without_a_gate_area_fail():
    lines = ["antenna: no gate area on re12_fa_1/A", "antenna: no gate area on re12_fa_1/CI"]
    result = verdict("no_model.rpt", lines=lines)
    assert result.problems == ["no antenna gate area on re12_fa_1/A, re12_fa_1/CI, so check_antennas cannot "
                               "check the nets that reach them"]


def test_gate_missing_from_the_report_fails():
    result = verdict("at_limit.rpt", lines=GATES + ["antenna: gate bit2/B re12_fa_1"])
    assert result.problems == ["1 gate pins are not in the report (bit2/B)"]


def test_report_pin_that_is_no_gate_fails():
    result = verdict("at_limit.rpt", lines=GATES[:1])
    assert result.problems == ["the report has 1 pins that are no gate (bit1/CI)"]


def test_block_without_gates_fails():
    result = verdict("no_model.rpt", lines=[])
    assert "no gate pin on a signal net" in result.problems


@pytest.mark.parametrize("order", [1, -1])
def test_worst_share_is_found_in_either_order(tmp_path, order):
    nets = (CASES / "at_limit.rpt").read_text().replace("400.00\n      Required ratio:  400.00", "100.00\n"
                                                        "      Required ratio:  400.00").split("\n\n\n")
    (tmp_path / "two.rpt").write_text("\n\n\n".join(nets[::order]))
    result = check.judge(check.read_printout(printout()), check.read_report(tmp_path / "two.rpt"))
    # 100 of 400 on met3 of a[0] is 25%, and 0.11 of 6 on its via under 2%
    assert (result.worst.net, result.worst.layer, result.worst.kind) == ("a[0]", "met3", "Side area")
    assert result.worst.share == pytest.approx(0.25)


# Printout of check.tcl

def test_printout_is_read():
    read = check.read_printout(printout(3, 4, GATES + ["antenna: no gate area on re12_inv_1/A"]))
    assert (read.net_violations, read.pin_violations) == (3, 4)
    assert read.gates == {"bit0/A": "re12_fa_1", "bit1/CI": "re12_fa_1"}
    assert read.no_model == ["re12_inv_1/A"]


def test_printout_that_stops_short_fails():
    with pytest.raises(check.AntennaError, match="stopped before its end"):
        check.read_printout(printout(done=False))


def test_printout_without_counts_fails():
    text = printout().replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(check.AntennaError, match="0 counts of violating nets"):
        check.read_printout(text)


def test_printout_with_two_counts_fails():
    text = printout().replace("antenna: done", "[INFO ANT-0001] Found 0 pin violations.\nantenna: done")
    with pytest.raises(check.AntennaError, match="2 counts of violating pins"):
        check.read_printout(text)


def test_antenna_warning_fails():
    text = printout().replace("antenna: done", "[WARNING ANT-0013] No THICKNESS is provided for layer met2.\n"
                                               "antenna: done")
    with pytest.raises(check.AntennaError, match="ANT-0013"):
        check.read_printout(text)


def test_garbled_printout_line_fails():
    with pytest.raises(check.AntennaError, match="does not parse"):
        check.read_printout(printout(lines=GATES + ["antenna: gate bit2/B"]))


# check_antennas report

def test_missing_report_fails(tmp_path):
    with pytest.raises(check.AntennaError, match="cannot read the check_antennas report"):
        check.read_report(tmp_path / "absent.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("Partial area ratio:  400.00", "Partial area ratio:     nan", "does not parse"),
    ("Required ratio:  400.00 (Side area) ", "Required ratio:  400.00 (Side area) (MET)", "required ratio must follow"),
    ("      Required ratio:    6.00 (Gate area) \n", "", "required ratio must follow"),
    ("  Pin:   bit0/A (re12_fa_1)\n", "", "a layer outside a pin"),
    ("Net: a[0]\n", "", "a pin outside a net"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    text = (CASES / "at_limit.rpt").read_text()
    assert old in text
    (tmp_path / "garbled.rpt").write_text(text.replace(old, new, 1))
    with pytest.raises(check.AntennaError, match=message):
        check.read_report(tmp_path / "garbled.rpt")


def test_report_cut_after_a_ratio_fails(tmp_path):
    text = (CASES / "at_limit.rpt").read_text()
    (tmp_path / "cut.rpt").write_text(text[:text.rindex("      Required ratio")])
    with pytest.raises(check.AntennaError, match="ends before the required ratio"):
        check.read_report(tmp_path / "cut.rpt")


# Platform LEFs

def test_printed_lefs_are_read_in_order():
    text = "TECH_LEF: /pdk/tech.tlef\nSC_LEF: /lef/site.lef\nADDITIONAL_LEFS: /lef/a.lef /lef/b.lef \n"
    names = ("TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS")
    assert check.read_printed_lefs(text, names) == [Path(p) for p in ("/pdk/tech.tlef", "/lef/site.lef",
                                                                      "/lef/a.lef", "/lef/b.lef")]


def test_empty_technology_lef_fails():
    with pytest.raises(check.AntennaError, match="printed no TECH_LEF"):
        check.read_printed_lefs("TECH_LEF: \nSC_LEF: /lef/site.lef\n", ("TECH_LEF", "SC_LEF"))


# OpenROAD runs

@pytest.fixture
def fake_openroad(tmp_path, monkeypatch):
    """Put a shell script named openroad first on PATH."""
    def install(body):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "openroad"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


def test_openroad_crash_fails(tmp_path, fake_openroad):
    fake_openroad('echo "[ERROR ODB-0001] planted crash" >&2; kill -SEGV $$')
    with pytest.raises(check.AntennaError, match="openroad exited -11"):
        check.run_openroad(tmp_path / "any.tcl", {}, tmp_path / "run.log")
    assert "planted crash" in (tmp_path / "run.log").read_text()


def test_silent_openroad_writes_no_def(tmp_path, fake_openroad):
    fake_openroad("exit 0")
    (tmp_path / "block.odb").write_text("")
    with pytest.raises(check.AntennaError, match="wrote no"):
        check.write_def(tmp_path / "block.odb", tmp_path)


def test_openroad_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(check.AntennaError, match="not on PATH"):
        check.run_openroad(tmp_path / "any.tcl", {}, tmp_path / "run.log")


def test_missing_odb_fails(tmp_path):
    with pytest.raises(check.AntennaError, match="does not exist"):
        check.write_def(tmp_path / "absent.odb", tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(check.AntennaError, match="no .*absent.lef"):
        check.run_check(tmp_path / "block.def", [tmp_path / "absent.lef"], tmp_path)


# OpenROAD on the routed add4

def with_gate_area(lef, area):
    """A cell LEF with the given gate area on each input pin, any antenna area of its own taken out."""
    text = re.sub(r"\n\s*ANTENNA(GATE|DIFF)AREA [^;]*;", "", Path(lef).read_text())
    return re.sub(r"(\n    DIRECTION INPUT ;)", rf"\1\n    ANTENNAGATEAREA {area} ;", text)


def planted_lefs(folder, area):
    lefs = check.platform_lefs(ROOT / "blocks/add4/config.mk")
    folder.mkdir()
    planted = []
    for lef in lefs:
        if lef.name.startswith("re12_"):
            copy = folder / lef.name
            copy.write_text(with_gate_area(lef, area))
            lef = copy
        planted.append(lef)
    assert len(planted) == len(lefs) and any(lef.parent == folder for lef in planted)
    return planted


@pytest.fixture
def routed_add4_odb(routed_add4):
    odb = Path(routed_add4).with_name("6_final.odb")
    if not odb.is_file():
        pytest.fail(f"no {odb}; run `make block` first", pytrace=False)
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH", pytrace=False)
    return odb


def test_add4_passes_with_ample_gate_areas(tmp_path, routed_add4_odb):
    result = check.check_block(routed_add4_odb, planted_lefs(tmp_path / "lef", 1.0), tmp_path / "run")
    assert result.problems == []
    assert 0 < result.worst.share < 1


def test_add4_fails_with_tiny_gate_areas(tmp_path, routed_add4_odb):
    result = check.check_block(routed_add4_odb, planted_lefs(tmp_path / "lef", 0.0001), tmp_path / "run")
    assert "a[0]" in result.violating and result.problems[-1].endswith(")")
    assert not any("counted" in problem or "no mark" in problem for problem in result.problems)
