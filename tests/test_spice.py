# The ngspice layer: runs, wrdata files, crossings, slews, settling and netlist reading

import math
from pathlib import Path

import pytest

from waveforms import piecewise

from rerow.spice.netlist import MODELS, NetlistError, model_library, model_section, subckt_ports
from rerow.spice.run import SimulationError, read_log, tran_line, transient
from rerow.spice.waves import (
    MeasureError, crossing, crossings, integral, read_wrdata, settle, slew, value_at,
)

CASES = Path(__file__).resolve().parent / "cases" / "spice"
VDD = 1.8
PS = 1e-12
NS = 1e-9


# crossings
def test_crossings_are_interpolated():
    times = [0, 1, 2]
    assert crossings(times, [0, 0.4, 1.2], 0.9, "rise") == pytest.approx([1.625])
    assert crossings(times, [1.2, 0.4, 0], 0.9, "fall") == pytest.approx([0.375])
    assert crossings(times, [0, 0.4, 1.2], 0.9, "fall") == []


def test_crossings_finds_every_one_in_order():
    times = [index * 10 * PS for index in range(301)]
    values = piecewise([(0.5 * NS, 0), (0.6 * NS, VDD), (1.5 * NS, VDD), (1.6 * NS, 0), (2.0 * NS, 0), (2.1 * NS, VDD)], times)
    assert crossings(times, values, VDD / 2, "rise") == pytest.approx([0.55 * NS, 2.05 * NS])
    assert crossings(times, values, VDD / 2, "fall") == pytest.approx([1.55 * NS])


def test_first_crossing_is_the_same_float_as_every_crossing():
    # both read t[i] + (level - before) / (after - before) * (t[i+1] - t[i])
    times = [0.0, 0.3e-9, 0.7e-9, 1.1e-9, 1.3e-9, 2.0e-9]
    values = [0.0, 0.31, 1.17, 0.2, 1.79, 1.8]
    level = 0.9
    every = crossings(times, values, level, "rise")
    expected = times[1] + (level - values[1]) / (values[2] - values[1]) * (times[2] - times[1])
    assert every[0] == expected
    assert crossing(times, values, level, "rise", 0, 2e-9) == expected
    assert crossing(times, values, level, "rise", every[0] + 1e-15, 2e-9) == every[1]
    assert crossing(times, values, level, "fall", 0, 2e-9) == crossings(times, values, level, "fall")[0]


def test_crossing_of_a_ramp():
    times = [index * 10 * PS for index in range(201)]
    values = piecewise([(0.5 * NS, 0), (1.5 * NS, VDD)], times)
    assert crossing(times, values, VDD / 2, "rise", 0, 2 * NS) == pytest.approx(1.0 * NS)
    assert slew(times, values, VDD, "rise", 0, 2 * NS) == pytest.approx(0.6 * NS)


def test_slew_of_an_exponential():
    tau = 100 * PS
    times = [index * 0.1 * PS for index in range(20001)]
    values = [VDD * math.exp(-moment / tau) for moment in times]
    assert slew(times, values, VDD, "fall", 0, times[-1]) == pytest.approx(tau * math.log(4), rel=1e-4)
    assert crossing(times, values, VDD / 2, "fall", 0, times[-1]) == pytest.approx(tau * math.log(2), rel=1e-4)


def test_crossing_keeps_its_direction():
    times = [index * 10 * PS for index in range(301)]
    values = piecewise([(0.5 * NS, VDD), (0.6 * NS, 0), (2.0 * NS, 0), (2.1 * NS, VDD)], times)
    assert crossing(times, values, VDD / 2, "rise", 0, 3 * NS) == pytest.approx(2.05 * NS)
    assert crossing(times, values, VDD / 2, "fall", 0, 3 * NS) == pytest.approx(0.55 * NS)


def test_crossing_that_never_happens_fails():
    times = [0, 1, 2, 3]
    with pytest.raises(MeasureError, match="no rise"):
        crossing(times, [0, 0.5, 0.85, 0.89], 0.9, "rise", 0, 3)
    times = [index * 10 * PS for index in range(101)]
    values = piecewise([(0.2 * NS, 0), (0.8 * NS, 0.4 * VDD)], times)
    with pytest.raises(MeasureError, match="no rise"):
        crossing(times, values, VDD / 2, "rise", 0, 1 * NS)


def test_crossing_past_the_data_is_not_extrapolated():
    # the last two points head for 0.9 at t = 4, which lies beyond the data
    times = [0, 1, 2, 3]
    with pytest.raises(MeasureError):
        crossing(times, [0, 0.3, 0.6, 0.75], 0.9, "rise", 0, 10)
    times = [index * PS for index in range(501)]
    values = piecewise([(0.3 * NS, 0), (1.3 * NS, VDD)], times)
    assert values[-1] == pytest.approx(0.2 * VDD)
    with pytest.raises(MeasureError):
        crossing(times, values, VDD / 2, "rise", 0, 1 * NS)


def test_crossing_outside_its_window_fails():
    times = [0, 1, 2]
    with pytest.raises(MeasureError):
        crossing(times, [0, 0.4, 1.2], 0.9, "rise", 0, 1.5)
    with pytest.raises(MeasureError):
        crossing(times, [0, 0.4, 1.2], 0.9, "rise", 1.7, 2)


def test_crossing_just_past_its_window_fails():
    times = [index * PS for index in range(1001)]
    values = piecewise([(0.4 * NS, 0), (0.6 * NS, VDD)], times)
    assert crossing(times, values, VDD / 2, "rise", 0, 0.501 * NS) == pytest.approx(0.5 * NS)
    with pytest.raises(MeasureError):
        crossing(times, values, VDD / 2, "rise", 0, 0.499 * NS)
    assert crossing(times, values, VDD / 2, "rise", 0.499 * NS, NS) == pytest.approx(0.5 * NS)
    with pytest.raises(MeasureError):
        crossing(times, values, VDD / 2, "rise", 0.501 * NS, NS)


def test_slew_needs_both_thresholds():
    times = [index * PS for index in range(1001)]
    values = piecewise([(0.2 * NS, 0), (0.7 * NS, 0.79 * VDD)], times)
    with pytest.raises(MeasureError, match="no rise"):
        slew(times, values, VDD, "rise", 0, 1 * NS)


@pytest.mark.parametrize("direction", ["up", "Rise", None])
def test_unknown_direction_fails(direction):
    times, values = [0, 1, 2], [0, 0.4, 1.2]
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        crossings(times, values, 0.9, direction)
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        crossing(times, values, 0.9, direction, 0, 2)
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        slew(times, values, 1.2, direction, 0, 2)
    with pytest.raises(MeasureError, match="neither rise nor fall"):
        settle(times, values, 1.2, direction, 0, 2, 0.1)


# values and integrals
def test_value_at_interpolates_and_stays_inside_the_run():
    times = [0, 1 * NS, 2 * NS]
    assert value_at(times, [0, 1.0, 3.0], 1.5 * NS) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="outside the run"):
        value_at(times, [0, 1.0, 3.0], 2.1 * NS)


def test_integral_of_a_constant_over_part_of_the_run():
    times = [0, 1 * NS, 2 * NS, 3 * NS]
    assert integral(times, [2.0] * 4, 0.5 * NS, 2.5 * NS) == pytest.approx(4 * NS)
    with pytest.raises(MeasureError, match="empty window"):
        integral(times, [2.0] * 4, 2 * NS, 2 * NS)


# settling
SHARES = [0.1, 0.02]
NUDGE = 1e-6


def rails(share):
    """(direction, a value just inside its band, one just outside) for each rail and each side of it."""
    band = share * VDD
    return [
        ("rise", VDD - band + NUDGE, VDD - band - NUDGE),
        ("rise", VDD + band - NUDGE, VDD + band + NUDGE),
        ("fall", band - NUDGE, band + NUDGE),
        ("fall", -band + NUDGE, -band - NUDGE),
    ]


@pytest.mark.parametrize("share", SHARES)
def test_settling_over_a_window_just_inside_and_outside(share):
    times = [0, 1 * NS, 2 * NS, 3 * NS]
    for direction, inside, outside in rails(share):
        start = VDD / 2
        assert settle(times, [start, start, inside, start], VDD, direction, 0.5 * NS, 2.5 * NS, share) is None
        with pytest.raises(MeasureError, match=f"within {share:.0%}"):
            settle(times, [start, start, outside, start], VDD, direction, 0.5 * NS, 2.5 * NS, share)


@pytest.mark.parametrize("share", SHARES)
def test_settling_at_one_moment_just_inside_and_outside(share):
    times = [0, 1 * NS]
    for direction, inside, outside in rails(share):
        assert settle(times, [VDD / 2, inside], VDD, direction, 1 * NS, 1 * NS, share) is None
        with pytest.raises(MeasureError, match=f"not within {share:.0%}"):
            settle(times, [VDD / 2, outside], VDD, direction, 1 * NS, 1 * NS, share)


def test_characteriser_limit_just_past_the_rail():
    times = [0, 1 * NS]
    assert settle(times, [0, 0.981 * VDD], VDD, "rise", 1 * NS, 1 * NS, 0.02) is None
    with pytest.raises(MeasureError, match="not within 2%"):
        settle(times, [0, 0.979 * VDD], VDD, "rise", 1 * NS, 1 * NS, 0.02)


def test_zero_length_window_is_interpolated():
    times = [0, 1 * NS, 2 * NS]
    values = [0, 0, VDD]
    # halfway up the last step the output is at 0.9 V, and at 1.95 ns it is 0.09 V short of the rail
    with pytest.raises(MeasureError, match="at 0.9 V"):
        settle(times, values, VDD, "rise", 1.5 * NS, 1.5 * NS, 0.1)
    assert settle(times, values, VDD, "rise", 1.95 * NS, 1.95 * NS, 0.1) is None
    # a window of some length reads only its samples, and there is none between 1.2 and 1.95 ns
    with pytest.raises(MeasureError, match="within 10%"):
        settle(times, values, VDD, "rise", 1.2 * NS, 1.95 * NS, 0.1)


def test_settling_reads_only_the_samples_in_the_window():
    times = [0, 1 * NS, 2 * NS, 3 * NS]
    values = [0, VDD, VDD / 2, VDD]
    assert settle(times, values, VDD, "rise", 1 * NS, 2 * NS, 0.1) is None
    assert settle(times, values, VDD, "rise", 2 * NS, 3 * NS, 0.1) is None
    with pytest.raises(MeasureError):
        settle(times, values, VDD, "rise", 1.5 * NS, 2.5 * NS, 0.1)


def test_settling_window_that_ends_before_it_starts_fails():
    with pytest.raises(MeasureError, match="empty window"):
        settle([0, 1 * NS, 2 * NS], [0, VDD, VDD], VDD, "rise", 1.5 * NS, 1 * NS, 0.1)


# wrdata files
@pytest.mark.parametrize(
    "name, probes, times, column",
    [
        ("ramp.waves", ["v(in)", "v(out)"], [0, 1e-10, 2e-10, 3e-10], [1.8, 1.8, 0.9, 0]),
        ("ramp_ten_digits.waves", ["v(a)", "v(y)"], [0, 1e-10, 2e-10, 3e-10], [1.8, 1.8, 0.9, 0]),
    ],
)
def test_wrdata_columns(name, probes, times, column):
    data = read_wrdata(CASES / name, probes)
    assert data["time"] == pytest.approx(times)
    assert data[probes[1]] == pytest.approx(column)


@pytest.mark.parametrize(
    "name, says",
    [
        ("garbled.waves", "not a number"),
        ("garbled_exponent.waves", "not a number"),
        ("short_row.waves", "2 fields"),
        ("truncated.waves", "2 fields"),
        ("no_header.waves", "header"),
        ("backwards.waves", "does not increase"),
        ("repeated.waves", "does not increase"),
        ("nan.waves", "not finite"),
        ("empty.waves", "empty"),
        ("header_only.waves", "fewer than two"),
        ("one_row.waves", "fewer than two"),
        ("missing.waves", "No such file"),
    ],
)
def test_bad_wrdata_fails(name, says):
    probes = ["v(a)", "v(y)"] if name in ("garbled_exponent.waves", "truncated.waves") else ["v(in)", "v(out)"]
    with pytest.raises(MeasureError, match=says):
        read_wrdata(CASES / name, probes)


def test_wrdata_without_a_probe_fails():
    with pytest.raises(MeasureError, match="no column v\\(y\\)"):
        read_wrdata(CASES / "ramp.waves", ["v(in)", "v(y)"])
    with pytest.raises(MeasureError, match="no column v\\(cout\\)"):
        read_wrdata(CASES / "ramp_ten_digits.waves", ["v(a)", "v(cout)"])


# logs
@pytest.mark.parametrize(
    "line", ["Error: no such vector", "Warning: singular matrix:  check node y", "doAnalyses: TRAN:  Timestep too small",
             "Note: No convergence in transient analysis"],
)
def test_a_failure_in_the_log_fails(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(f"Circuit: * test\n{line}\n")
    with pytest.raises(SimulationError, match="ngspice says"):
        read_log(path)


def test_a_clean_log_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: * test\nNo. of Data Rows : 201\n")
    assert "201" in read_log(path)
    with pytest.raises(SimulationError, match="No such file"):
        read_log(tmp_path / "missing.log")


# transients
RC = "vsupply vdd 0 1.8\nvstimulus in 0 pwl(0 0 1n 0 1.1n 1.8)\nr1 in out 1k\nc1 out 0 10f"


def test_transient_reads_its_own_run(tmp_path):
    data = transient(tmp_path, "rc", "rc test", RC, 2e-9, 10e-12, ["in", "out"])
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["v(out)"][-1] == pytest.approx(1.8, abs=1e-3)
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1


def test_transient_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(SimulationError):
        transient(tmp_path, "bad", "bad test", RC + "\nxbroken in out nokit_cell", 2e-9, 10e-12, ["in", "out"])


def test_transient_fails_on_a_probe_that_is_not_there(tmp_path):
    with pytest.raises(SimulationError):
        transient(tmp_path, "rc", "rc test", RC, 2e-9, 10e-12, ["in", "nowhere"])


def fake_ngspice(folder, monkeypatch, status, log, waves=None):
    """An ngspice on PATH that writes the given log and waveforms and exits with status."""
    bin = folder / "bin"
    bin.mkdir()
    copy = f"cp {waves} rc.waves\n" if waves else ""
    script = bin / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{log}' > \"$4\"\n{copy}exit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin}:/usr/bin:/bin")


def test_transient_fails_on_an_exit_status(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 1, "done", CASES / "ramp.waves")
    with pytest.raises(SimulationError, match="exited 1"):
        transient(tmp_path / "run", "rc", "rc test", RC, 3e-10, 1e-10, ["in", "out"])


def test_transient_fails_on_an_error_in_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0, "Error: no such vector", CASES / "ramp.waves")
    with pytest.raises(SimulationError, match="no such vector"):
        transient(tmp_path / "run", "rc", "rc test", RC, 3e-10, 1e-10, ["in", "out"])


def test_transient_fails_without_waveforms(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0, "done")
    with pytest.raises(SimulationError, match="No such file"):
        transient(tmp_path / "run", "rc", "rc test", RC, 3e-10, 1e-10, ["in", "out"])


def test_transient_fails_on_a_short_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 0, "done", CASES / "ramp.waves")
    assert transient(tmp_path / "run", "rc", "rc test", RC, 3e-10, 1e-10, ["in", "out"])["v(out)"][-1] == 0
    with pytest.raises(SimulationError, match="stopped at"):
        transient(tmp_path / "run", "rc", "rc test", RC, 4e-10, 1e-10, ["in", "out"])


def test_transient_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        transient(tmp_path / "run", "rc", "rc test", RC, 3e-10, 1e-10, ["in", "out"])


def test_tran_line_keeps_every_digit_of_the_stop_time():
    # a stop of 12.3446 ns written to four digits was 12.34 ns, short of the time the run is held to
    words = tran_line(1e-11, 1.23446e-08).split()
    assert words[0] == "tran"
    assert float(words[2]) == 1.23446e-08 and float(words[1]) == 1e-11 and float(words[4]) == 1e-11


# subcircuit ports
def test_ports_of_every_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* two cells\n"
        ".subckt nokit_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n"
        ".SUBCKT ours_fa_1 A B CI COUT SUM\n+ VGND VNB\n+ VPB VPWR w=1 l=0.15\n.ends\n"
        ".subckt ours_inv_1 A Y VGND VPWR params: w=1 l=0.15\n.ends\n"
    )
    ports = subckt_ports(netlist)
    assert list(ports) == ["nokit_fa_1", "ours_fa_1", "ours_inv_1"]
    assert ports["nokit_fa_1"] == ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
    assert ports["ours_fa_1"] == ["A", "B", "CI", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"]
    assert ports["ours_inv_1"] == ["A", "Y", "VGND", "VPWR"]


def test_netlist_without_a_subcircuit_has_no_ports(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text("* flat\nr1 a b 1k\n.end\n")
    assert subckt_ports(netlist) == {}


@pytest.mark.parametrize(
    "text, says",
    [(".subckt\n.ends\n", "without a name"),
     (".subckt ours_inv_1 A Y\n.ends\n.subckt ours_inv_1 A Y VGND\n.ends\n", "defined twice")],
)
def test_bad_subcircuit_fails(tmp_path, text, says):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(NetlistError, match=says):
        subckt_ports(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        subckt_ports(tmp_path / "missing.spice")


# model library sections
LIBRARY = """* corners
.lib tt_mm
.include "mismatch.spice"
.endl tt_mm
.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
.include models/all.spice
.endl tt
.lib ss
.include "corners/ss.spice"
.endl ss
"""


def test_model_section_with_absolute_includes(tmp_path):
    library = tmp_path / "models" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text(LIBRARY)
    assert model_section(library, "tt") == (
        ".param mc_mm_switch=0\n"
        f".include {library.parent / 'corners/tt.spice'}\n"
        f".include {library.parent / 'models/all.spice'}\n"
    )
    assert model_section(library, "ss") == f".include {library.parent / 'corners/ss.spice'}\n"


@pytest.mark.parametrize(
    "text, section",
    [(LIBRARY, "ff"), (LIBRARY, "tt_m"), (LIBRARY.replace(".endl ss\n", ""), "ss"), (LIBRARY.replace(".lib tt\n", ""), "tt")],
)
def test_model_section_that_is_not_whole_fails(tmp_path, text, section):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(text)
    with pytest.raises(NetlistError, match=f"no complete section {section}"):
        model_section(library, section)


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        model_section(tmp_path / "missing.lib.spice", "tt")


def test_model_library_lies_under_the_kit_root(tmp_path, monkeypatch):
    library = tmp_path / MODELS
    library.parent.mkdir(parents=True)
    library.write_text(LIBRARY)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert model_library() == library


def test_kit_root_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NetlistError, match="no device models at"):
        model_library()
