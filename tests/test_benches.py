# Measurements of the kit comparison and Ci placement benches, and the Liberty cross-check

import fnmatch
import math
import subprocess
import tomllib
from pathlib import Path

import pytest

from waveforms import piecewise

from benches import ci_placement, kit_compare, liberty_crosscheck
from benches.kit_compare import Arc
from benches.liberty_crosscheck import FACTOR, judge, read_dcalc
from benches.measure import MeasureError, arc_delays, arcs_measured, figure_line, imbalance, mean, ratio
from benches.spice import BenchError, devices, instance, netlist_of, renamed, resistors, with_resistance, without_resistance
from rerow.spice.netlist import NetlistError, subckt_elements, subckt_ports
from rerow.spice.run import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
LEF = ROOT / "tests" / "cases" / "lef" / "cells.lef"
VDD = 1.8
PS = 1e-12
NS = 1e-9


# synthetic waveforms
TIMES = [index * 7 * PS for index in range(int(5 * NS / (7 * PS)) + 1)]
INPUT = [(1.0 * NS, 0), (1.1 * NS, VDD), (3.0 * NS, VDD), (3.1 * NS, 0)]


def edge(center, rising, width=100 * PS, low=0.0, high=VDD):
    start, end = (low, high) if rising else (high, low)
    return [(center - width / 2, start), (center + width / 2, end)]


def inverter(fall_delay, rise_delay, low=0.0, high=VDD):
    """Output of an inverter whose 50% points lag the input's by the given delays."""
    points = [(0, high)] + edge(1.05 * NS + fall_delay, False, low=low, high=high)
    points += edge(3.05 * NS + rise_delay, True, low=low, high=high) + [(5 * NS, high)]
    return piecewise(points, TIMES)


def buffer(rise_delay, fall_delay):
    points = [(0, 0)] + edge(1.05 * NS + rise_delay, True) + edge(3.05 * NS + fall_delay, False) + [(5 * NS, 0)]
    return piecewise(points, TIMES)


VIN = piecewise(INPUT, TIMES)


# arcs
def test_inverter_rise_and_fall_kept_apart():
    delays = arc_delays(TIMES, VIN, inverter(20 * PS, 30 * PS), VDD, inverting=True)
    assert delays["fall"] == pytest.approx(20 * PS, abs=0.01 * PS)
    assert delays["rise"] == pytest.approx(30 * PS, abs=0.01 * PS)


def test_edges_in_the_other_order():
    delays = arc_delays(TIMES, VIN, inverter(30 * PS, 20 * PS), VDD, inverting=True)
    assert delays["fall"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert delays["rise"] == pytest.approx(20 * PS, abs=0.01 * PS)


def test_buffer_edges():
    delays = arc_delays(TIMES, VIN, buffer(45 * PS, 25 * PS), VDD, inverting=False)
    assert delays["rise"] == pytest.approx(45 * PS, abs=0.01 * PS)
    assert delays["fall"] == pytest.approx(25 * PS, abs=0.01 * PS)


def test_wrong_sense_fails():
    with pytest.raises(MeasureError):
        arc_delays(TIMES, VIN, inverter(20 * PS, 30 * PS), VDD, inverting=False)
    with pytest.raises(MeasureError):
        arc_delays(TIMES, VIN, buffer(20 * PS, 30 * PS), VDD, inverting=True)


def test_output_that_stays_put_fails():
    with pytest.raises(MeasureError, match="no fall"):
        arc_delays(TIMES, VIN, [VDD] * len(TIMES), VDD, inverting=True)


def test_settling_just_past_the_limit():
    reached = inverter(20 * PS, 30 * PS, low=0.1 * VDD - 0.001, high=0.9 * VDD + 0.001)
    assert arc_delays(TIMES, VIN, reached, VDD, inverting=True)["fall"] > 0
    short = inverter(20 * PS, 30 * PS, low=0.1 * VDD + 0.001, high=VDD)
    with pytest.raises(MeasureError, match="within 10%"):
        arc_delays(TIMES, VIN, short, VDD, inverting=True)
    short = inverter(20 * PS, 30 * PS, low=0, high=0.9 * VDD - 0.001)
    with pytest.raises(MeasureError, match="within 10%"):
        arc_delays(TIMES, VIN, short, VDD, inverting=True)


def test_input_must_rise_then_fall():
    twice = piecewise(INPUT + [(3.5 * NS, 0), (3.6 * NS, VDD)], TIMES)
    with pytest.raises(MeasureError, match="rise once"):
        arc_delays(TIMES, twice, inverter(20 * PS, 30 * PS), VDD, inverting=True)
    falling_first = [VDD - value for value in VIN]
    with pytest.raises(MeasureError, match="rise once"):
        arc_delays(TIMES, falling_first, inverter(20 * PS, 30 * PS), VDD, inverting=True)


# figures
def test_imbalance_and_mean_in_both_orders():
    assert imbalance(30, 20) == pytest.approx(0.4)
    assert imbalance(20, 30) == pytest.approx(0.4)
    assert mean(30, 20) == mean(20, 30) == 25


def test_ratio_keeps_its_order():
    assert ratio(30, 20) == pytest.approx(1.5)
    assert ratio(20, 30) == pytest.approx(2 / 3)


@pytest.mark.parametrize("bad", [0, -1e-12, float("nan"), float("inf"), None])
def test_a_delay_that_is_not_positive_fails(bad):
    with pytest.raises(MeasureError):
        ratio(bad, 1)
    with pytest.raises(MeasureError):
        imbalance(1, bad)


SIDES = {
    "ours": Arc("ours", "A", "Y", True), "kit": Arc("kit", "A", "Y", True),
    "ours_c": Arc("ours__c", "A", "Y", True), "kit_c": Arc("kit__c", "A", "Y", True),
}


def pair_delays(ours, kit, ours_c, kit_c):
    """Delays of the four netlists of a pair from (rise, fall) pairs in ps, at the stated point and fo4 alike."""
    delays = {}
    for cell, (rise, fall) in (("ours", ours), ("kit", kit), ("ours__c", ours_c), ("kit__c", kit_c)):
        delays[cell] = {point: {"rise": rise * PS, "fall": fall * PS} for point in kit_compare.POINTS}
    return delays


def test_pair_figures_take_ours_over_the_kits():
    delays = pair_delays((30, 20), (60, 10), (25, 20), (50, 10))
    delays["ours"]["fo4"] = {"rise": 12 * PS, "fall": 8 * PS}
    delays["kit"]["fo4"] = {"rise": 6 * PS, "fall": 16 * PS}
    printed = kit_compare.figures(SIDES, delays)
    assert printed["ours_rise_ps"] == pytest.approx(30)
    assert printed["kit_fall_ps"] == pytest.approx(10)
    assert printed["ratio_rise"] == pytest.approx(0.5)
    assert printed["ratio_fall"] == pytest.approx(2)
    assert printed["ratio_fo4_rise"] == pytest.approx(2)
    assert printed["ratio_fo4_fall"] == pytest.approx(0.5)
    assert printed["ours_imbalance"] == pytest.approx(0.4)
    assert printed["ours_c_rise_ps"] == pytest.approx(25)
    assert printed["kit_c_fo4_rise_ps"] == pytest.approx(50)


def test_resistance_ratios_in_both_orders():
    # resistance costs ours 20% on the rise and the kit's 10%, and the other way round on the fall
    printed = kit_compare.figures(SIDES, pair_delays((36, 22), (55, 12), (30, 20), (50, 10)))
    assert printed["ours_rc_over_c_rise"] == pytest.approx(1.2)
    assert printed["kit_rc_over_c_rise"] == pytest.approx(1.1)
    assert printed["rc_over_c_ratio_rise"] == pytest.approx(1.2 / 1.1)
    assert printed["ours_rc_over_c_fall"] == pytest.approx(1.1)
    assert printed["kit_rc_over_c_fall"] == pytest.approx(1.2)
    assert printed["rc_over_c_ratio_fall"] == pytest.approx(1.1 / 1.2)
    assert printed["rc_over_c_ratio_fo4_rise"] == printed["rc_over_c_ratio_rise"]


def test_resistance_ratio_just_past_its_bound():
    bound = ROWS["kit_inv_1_rc_over_c_ratio_rise"]["max"]
    over = kit_compare.figures(SIDES, pair_delays((100.001, 20), (100, 10), (100, 20), (100, 10)))
    assert over["rc_over_c_ratio_rise"] > bound
    under = kit_compare.figures(SIDES, pair_delays((99.999, 20), (100, 10), (100, 20), (100, 10)))
    assert under["rc_over_c_ratio_rise"] <= bound


def test_resistance_ratio_needs_a_positive_delay():
    with pytest.raises(MeasureError):
        kit_compare.figures(SIDES, pair_delays((30, 20), (60, 10), (0, 20), (50, 10)))


def test_ci_placement_ratio_in_both_orders():
    slower_outer = {"re12_fa_1": {"rise": 20 * PS, "fall": 40 * PS}, "re12_fa_1_ciouter": {"rise": 30 * PS, "fall": 42 * PS}}
    assert ci_placement.figures(slower_outer)["outer_over_inner"] == pytest.approx(1.2)
    assert ci_placement.figures(slower_outer)["outer_minus_inner_ps"] == pytest.approx(6)
    slower_inner = {"re12_fa_1": {"rise": 30 * PS, "fall": 42 * PS}, "re12_fa_1_ciouter": {"rise": 20 * PS, "fall": 40 * PS}}
    assert ci_placement.figures(slower_inner)["outer_over_inner"] == pytest.approx(1 / 1.2)
    assert ci_placement.figures(slower_inner)["outer_minus_inner_ps"] == pytest.approx(-6)


# printed figures and the rows that judge them
CONFIG = tomllib.loads((ROOT / "signoff" / "re12.toml").read_text())
ROWS = {row["name"]: row for row in CONFIG["spec"]}
MARGIN = ROWS["ci_placement_outer_minus_inner"]["min"]


def read_back(line):
    name, value = line.split(" = ")
    return name, float(value)


@pytest.mark.parametrize(
    "value",
    [math.nextafter(1, 2), math.nextafter(1, 0), 1.00004, 0.99996, math.nextafter(0.1, 1), 0.10001, 449.985 / 450, 261.53],
)
def test_a_figure_reads_back_exactly(value):
    assert read_back(figure_line("ratio_rise", value)) == ("ratio_rise", value)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, True, "1.0"])
def test_a_figure_that_is_not_a_number_fails(bad):
    with pytest.raises(MeasureError, match="not a finite number"):
        figure_line("ratio_rise", bad)


def test_arcs_measured_counts_only_whole_arcs():
    whole = {"rise": 20 * PS, "fall": 30 * PS}
    assert arcs_measured([whole, whole]) == 2
    assert arcs_measured([whole, {"rise": 20 * PS}]) == 1
    assert arcs_measured([{"fall": 30 * PS}, whole]) == 1
    assert arcs_measured([whole, {"rise": 0, "fall": 30 * PS}]) == 1
    assert arcs_measured([]) == 0


def ci_delays(inner, outer):
    """Delays of both chains from (rise, fall) pairs in ps."""
    return {
        "re12_fa_1": {"rise": inner[0] * PS, "fall": inner[1] * PS},
        "re12_fa_1_ciouter": {"rise": outer[0] * PS, "fall": outer[1] * PS},
    }


def ci_difference(inner, outer):
    printed = ci_placement.figures(ci_delays(inner, outer))
    return read_back(figure_line("outer_minus_inner_ps", printed["outer_minus_inner_ps"]))[1]


def test_ci_placement_margin_is_one_ps():
    assert MARGIN == 1
    assert "stretch" not in ROWS["ci_placement_outer_minus_inner"]
    assert ROWS["ci_placement_outer_over_inner"]["stretch"] is True


def test_ci_placement_tie_fails():
    assert ci_difference((400, 500), (400, 500)) == 0 < MARGIN
    # the tie that four decimal places printed as a ratio of 1.0000
    assert ci_difference((450, 450), (449.985, 449.985)) < MARGIN


def test_ci_placement_just_past_the_margin():
    assert ci_difference((400, 500), (401.001, 501.001)) >= MARGIN
    assert ci_difference((400, 500), (400.999, 500.999)) < MARGIN
    assert ci_difference((400, 500), (400, 502.002)) >= MARGIN
    assert ci_difference((400, 500), (401.998, 500)) < MARGIN


def test_ci_placement_slower_inner_fails():
    assert ci_difference((401.001, 501.001), (400, 500)) < 0


# netlists and instances
def test_ports_follow_each_cells_own_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt nokit_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n"
        ".subckt ours_fa_1 A B CI COUT SUM\n+ VGND VNB VPB VPWR\n.ends\n"
    )
    ports = subckt_ports(netlist)
    assert ports["ours_fa_1"] == ["A", "B", "CI", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"]
    line = instance("k", "nokit_fa_1", ports["nokit_fa_1"], {"A": "vdd", "B": "0", "CIN": "in", "COUT": "out", "SUM": "s"})
    assert line == "xk vdd 0 in 0 0 vdd vdd out s nokit_fa_1"
    line = instance("o", "ours_fa_1", ports["ours_fa_1"], {"A": "vdd", "B": "0", "CI": "in", "COUT": "out", "SUM": "s"})
    assert line == "xo vdd 0 in out s 0 0 vdd vdd ours_fa_1"


def test_unconnected_or_unknown_port_fails():
    with pytest.raises(BenchError, match="SUM"):
        instance("k", "nokit_fa_1", ["A", "CI", "COUT", "SUM", "VPWR"], {"A": "a", "CI": "c", "COUT": "o"})
    with pytest.raises(BenchError, match="no port CIN"):
        instance("k", "nokit_fa_1", ["A", "Y"], {"A": "a", "Y": "y", "CIN": "c"})


ADDER = Arc("nokit_fa_1", "CI", "COUT", False, {"A": "vdd", "B": "0"}, ("SUM",))
ADDER_PORTS = ["A", "B", "CI", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR"]


def test_fanout_of_four_loads_the_measured_input():
    lines, output = kit_compare.arc_circuit(ADDER, ADDER_PORTS, "dut0", "fo4")
    assert output == "dut0_fo4"
    assert lines[0] == "xdut0_fo4 vdd 0 in dut0_fo4 dut0_fo4_sum 0 0 vdd vdd nokit_fa_1"
    loads = lines[1:]
    assert len(loads) == 4
    assert all(line.split()[1:4] == ["vdd", "0", "dut0_fo4"] for line in loads)
    lines, _ = kit_compare.arc_circuit(ADDER, ADDER_PORTS, "dut0", "stated")
    assert lines[1] == "cdut0_stated dut0_stated 0 5e-14"


def test_a_port_the_bench_does_not_know_fails():
    with pytest.raises(BenchError, match="port D"):
        kit_compare.arc_circuit(ADDER, ADDER_PORTS + ["D"], "dut0", "stated")
    with pytest.raises(BenchError, match="port D"):
        ci_placement.chain("nokit_fa_1", ADDER_PORTS + ["D"], "inner")


def test_netlist_of_finds_the_one_file_that_defines_a_cell(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(".subckt ours_inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    second.write_text(".subckt ours_buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    assert netlist_of("ours_buf_1", [first, second]) == (second, ["A", "VGND", "VNB", "VPB", "VPWR", "X"])
    with pytest.raises(BenchError, match="no netlist defines ours_fa_1"):
        netlist_of("ours_fa_1", [first, second])
    with pytest.raises(BenchError, match="more than one netlist"):
        netlist_of("ours_inv_1", [first, first])
    with pytest.raises(NetlistError, match="No such file"):
        netlist_of("ours_inv_1", [first, tmp_path / "missing.spice"])


# netlists with and without resistance
def test_resistors_are_counted_in_their_own_subcircuit():
    assert len(resistors(CASES / "re12_rc.spice", "re12_clkbuf_8")) == 4
    assert len(resistors(CASES / "re12_rc.spice", "re12_fa_1")) == 2
    assert resistors(CASES / "re12_clkbuf_8_c.spice", "re12_clkbuf_8") == []
    # one of them written in lower case and over two lines
    assert len(resistors(CASES / "kit_clkbuf_8_rc.spice", "sky130_fd_sc_hd__clkbuf_8")) == 2


def test_a_netlist_without_resistors_is_refused():
    with_resistance(CASES / "kit_clkbuf_8_rc.spice", "sky130_fd_sc_hd__clkbuf_8")
    with pytest.raises(BenchError, match="holds no resistor"):
        with_resistance(CASES / "kit_clkbuf_8_c.spice", "sky130_fd_sc_hd__clkbuf_8")
    with pytest.raises(BenchError, match="holds no resistor"):
        with_resistance(CASES / "re12_c.spice", "re12_fa_1")


def test_a_capacitance_only_netlist_with_resistors_is_refused():
    without_resistance(CASES / "kit_clkbuf_8_c.spice", "sky130_fd_sc_hd__clkbuf_8", CASES / "kit_clkbuf_8_rc.spice")
    with pytest.raises(BenchError, match="holds 2 resistors"):
        without_resistance(CASES / "kit_clkbuf_8_rc.spice", "sky130_fd_sc_hd__clkbuf_8", CASES / "kit_clkbuf_8_rc.spice")


def test_devices_leave_out_the_nodes():
    rc = devices(CASES / "kit_clkbuf_8_rc.spice", "sky130_fd_sc_hd__clkbuf_8")
    assert rc == devices(CASES / "kit_clkbuf_8_c.spice", "sky130_fd_sc_hd__clkbuf_8")
    assert len(rc) == 4
    assert rc[-1][0] == "sky130_fd_pr__pfet_01v8_hvt"


def test_a_capacitance_only_netlist_of_another_layout_is_refused():
    without_resistance(CASES / "re12_clkbuf_8_c.spice", "re12_clkbuf_8", CASES / "re12_rc.spice")
    with pytest.raises(BenchError, match="different layouts"):
        without_resistance(CASES / "re12_clkbuf_8_c_other_layout.spice", "re12_clkbuf_8", CASES / "re12_rc.spice")
    with pytest.raises(BenchError, match="different layouts"):
        without_resistance(CASES / "re12_clkbuf_8_c.spice", "re12_clkbuf_8", CASES / "re12_clkbuf_8_c_other_layout.spice")


def test_a_cell_the_netlist_does_not_define_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not define re12_inv_1"):
        resistors(CASES / "re12_rc.spice", "re12_inv_1")
    twice = tmp_path / "twice.spice"
    twice.write_text((CASES / "re12_clkbuf_8_c.spice").read_text() * 2)
    with pytest.raises(NetlistError, match="defined twice"):
        subckt_elements(twice, "re12_clkbuf_8")
    with pytest.raises(NetlistError, match="No such file"):
        with_resistance(tmp_path / "missing.spice", "re12_clkbuf_8")


def test_a_device_without_a_model_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt re12_inv_1 A Y\nX0 w=1 l=0.15\n.ends\n")
    with pytest.raises(BenchError, match="without a model"):
        devices(garbled, "re12_inv_1")


def test_renamed_copy_defines_the_new_name_alone(tmp_path):
    copy = renamed(CASES / "kit_clkbuf_8_c.spice", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__clkbuf_8__c", tmp_path)
    assert copy == tmp_path / "sky130_fd_sc_hd__clkbuf_8__c.spice"
    assert list(subckt_ports(copy)) == ["sky130_fd_sc_hd__clkbuf_8__c"]
    assert ".ends sky130_fd_sc_hd__clkbuf_8__c" in copy.read_text()
    assert devices(copy, "sky130_fd_sc_hd__clkbuf_8__c") == devices(CASES / "kit_clkbuf_8_c.spice", "sky130_fd_sc_hd__clkbuf_8")


def test_renamed_copy_refuses_a_netlist_of_two_cells(tmp_path):
    with pytest.raises(BenchError, match="must define re12_fa_1 alone"):
        renamed(CASES / "re12_rc.spice", "re12_fa_1", "re12_fa_1__c", tmp_path)
    with pytest.raises(BenchError, match="it defines sky130_fd_sc_hd__clkbuf_8"):
        renamed(CASES / "kit_clkbuf_8_c.spice", "re12_clkbuf_8", "re12_clkbuf_8__c", tmp_path)


# commands
def test_ci_placement_fails_without_the_variant(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert ci_placement.main([str(tmp_path / "re12_fa_1_ciouter.spice")]) == 1
    assert "re12_fa_1_ciouter.spice does not exist" in capsys.readouterr().err


def test_ci_placement_fails_when_the_variant_file_lacks_it(tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt re12_fa_1 A B CI COUT SUM VGND VNB VPB VPWR\n.ends\n")
    variant = tmp_path / "variant.spice"
    variant.write_text(".subckt re12_fa_1 A B CI COUT SUM VGND VNB VPB VPWR\n.ends\n")
    for name, value in (("CORNER", "tt"), ("VDD", "1.8"), ("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert ci_placement.main([str(variant)]) == 1
    assert "no netlist defines re12_fa_1_ciouter" in capsys.readouterr().err


# commands on synthetic waveforms
def fake_transient(waves):
    """A stand-in for transient that hands back the given waveform of each probe."""
    def transient(folder, name, title, body, stop, step, probes):
        return {"time": TIMES, **{f"v({probe})": waves[probe] for probe in probes}}
    return transient


@pytest.fixture
def bench_files(tmp_path, monkeypatch):
    """Header, netlists and LEF for a command bench run outside signoff at tt; the variant's netlist."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    lef = tmp_path / "cells.lef"
    lef.write_text(
        "MACRO re12_clkbuf_8\n  SIZE 5.06 BY 4.08 ;\nEND re12_clkbuf_8\n"
        "MACRO sky130_fd_sc_hd__clkbuf_8\n  SIZE 5.06 BY 2.72 ;\nEND sky130_fd_sc_hd__clkbuf_8\n"
    )
    monkeypatch.setattr(kit_compare, "OUR_LEF", str(lef))
    monkeypatch.setattr(kit_compare, "KIT_LEF", str(lef))
    folder = tmp_path / "run"
    netlist = CASES / "re12_rc.spice"
    for name, value in (("CORNER", "tt"), ("VDD", VDD), ("HEADER", header), ("NETLIST", netlist), ("DIR", folder)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return CASES / "re12_fa_1_ciouter_rc.spice"


def clkbuf_command(kit="kit_clkbuf_8_rc.spice", ours_c="re12_clkbuf_8_c.spice", kit_c="kit_clkbuf_8_c.spice"):
    return ["clkbuf_8", "--kit", str(CASES / kit), "--ours-c", str(CASES / ours_c), "--kit-c", str(CASES / kit_c)]


def printed_figures(out):
    return dict(read_back(line) for line in out.splitlines())


def clkbuf_waves(ours_rise, ours_fall, kit_rise, kit_fall, ours_c=(90, 80), kit_c=(95, 85)):
    """Waves of the four netlists: ours and the kit's with resistance, then each with capacitance only."""
    waves = {"in": VIN}
    edges = ((ours_rise, ours_fall), (kit_rise, kit_fall), ours_c, kit_c)
    for index, (rise, fall) in enumerate(edges):
        waves[f"dut{index}_stated"] = waves[f"dut{index}_fo4"] = buffer(rise * PS, fall * PS)
    return waves


def test_clkbuf_rows_are_not_rounded_onto_their_bound(bench_files, monkeypatch, capsys):
    # a ratio of 1.0000048 and an imbalance of 0.10001, which four places print as the bound
    monkeypatch.setattr(kit_compare, "transient", fake_transient(clkbuf_waves(105.0005, 94.9995, 105, 95)))
    assert kit_compare.main(clkbuf_command()) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert f"{printed['ratio_rise']:.4f}" == "1.0000"
    assert printed["ratio_rise"] > ROWS["kit_clkbuf_8_ratio_rise"]["max"]
    assert printed["ratio_fall"] <= ROWS["kit_clkbuf_8_ratio_fall"]["max"]
    assert f"{printed['ours_imbalance']:.4f}" == "0.1000"
    assert printed["ours_imbalance"] > ROWS["kit_clkbuf_8_imbalance"]["max"]


def test_clkbuf_imbalance_just_inside(bench_files, monkeypatch, capsys):
    monkeypatch.setattr(kit_compare, "transient", fake_transient(clkbuf_waves(104.9995, 95.0005, 105, 95)))
    assert kit_compare.main(clkbuf_command()) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["ours_imbalance"] <= ROWS["kit_clkbuf_8_imbalance"]["max"]
    assert printed["ratio_rise"] <= ROWS["kit_clkbuf_8_ratio_rise"]["max"]
    assert printed["arcs_measured"] == ROWS["kit_clkbuf_8_arcs_measured"]["min"]


def test_kit_bench_that_fails_prints_no_arc_count(bench_files, monkeypatch, capsys):
    waves = clkbuf_waves(100, 100, 100, 100)
    waves["dut1_fo4"] = [0.0] * len(TIMES)
    monkeypatch.setattr(kit_compare, "transient", fake_transient(waves))
    assert kit_compare.main(clkbuf_command()) == 1
    captured = capsys.readouterr()
    assert "arcs_measured" not in captured.out
    assert "sky130_fd_sc_hd__clkbuf_8 A to X at fo4: no rise" in captured.err


def test_kit_bench_without_a_size_fails(bench_files, monkeypatch, capsys):
    monkeypatch.setattr(kit_compare, "transient", fake_transient(clkbuf_waves(100, 100, 100, 100)))
    monkeypatch.setattr(kit_compare, "KIT_LEF", str(LEF))
    assert kit_compare.main(clkbuf_command()) == 1
    captured = capsys.readouterr()
    assert "no SIZE for sky130_fd_sc_hd__clkbuf_8" in captured.err
    assert "arcs_measured" not in captured.out


def test_kit_bench_whose_run_fails_prints_nothing(bench_files, monkeypatch, capsys):
    def failed(*arguments):
        raise SimulationError("ngspice exited 1")

    monkeypatch.setattr(kit_compare, "transient", failed)
    assert kit_compare.main(clkbuf_command()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice exited 1" in captured.err
    monkeypatch.setattr(ci_placement, "transient", failed)
    assert ci_placement.main([str(bench_files)]) == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def test_kit_bench_sets_all_four_netlists_in_one_deck(bench_files, monkeypatch, capsys):
    decks = []

    def recorded(folder, name, title, body, stop, step, probes):
        decks.append(body)
        return fake_transient(clkbuf_waves(100, 110, 120, 130, ours_c=(80, 100), kit_c=(110, 125)))(
            folder, name, title, body, stop, step, probes
        )

    monkeypatch.setattr(kit_compare, "transient", recorded)
    assert kit_compare.main(clkbuf_command()) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["ours_rc_over_c_rise"] == pytest.approx(100 / 80, abs=1e-3)
    assert printed["kit_rc_over_c_fall"] == pytest.approx(130 / 125, abs=1e-3)
    assert printed["rc_over_c_ratio_rise"] > 1
    assert printed["arcs_measured"] == 8

    (deck,) = decks
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes[1:3] == [str(CASES / "re12_rc.spice"), str(CASES / "kit_clkbuf_8_rc.spice")]
    copies = [Path(path) for path in includes[3:]]
    assert [path.name for path in copies] == ["re12_clkbuf_8__c.spice", "sky130_fd_sc_hd__clkbuf_8__c.spice"]
    assert all(path.is_file() and path.parent.name == "run" for path in copies)
    cells = [line.split()[-1] for line in deck.splitlines() if line.startswith("xdut") and "_load" not in line]
    named = ("re12_clkbuf_8", "sky130_fd_sc_hd__clkbuf_8", "re12_clkbuf_8__c", "sky130_fd_sc_hd__clkbuf_8__c")
    assert cells == [cell for cell in named for point in kit_compare.POINTS]


@pytest.mark.parametrize(
    "files, says",
    [
        ({"kit": "kit_clkbuf_8_c.spice"}, "sky130_fd_sc_hd__clkbuf_8 holds no resistor"),
        ({"kit_c": "kit_clkbuf_8_rc.spice"}, "holds 2 resistors"),
        ({"ours_c": "re12_clkbuf_8_c_other_layout.spice"}, "different layouts"),
        ({"ours_c": "re12_rc.spice"}, "holds 4 resistors"),
        ({"kit": "missing.spice"}, "missing.spice does not exist"),
        ({"ours_c": "missing.spice"}, "missing.spice does not exist"),
        ({"kit_c": "missing.spice"}, "missing.spice does not exist"),
    ],
)
def test_kit_bench_refuses_a_netlist_of_the_wrong_kind(bench_files, monkeypatch, capsys, files, says):
    monkeypatch.setattr(kit_compare, "transient", fake_transient(clkbuf_waves(100, 100, 100, 100)))
    assert kit_compare.main(clkbuf_command(**files)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_kit_bench_refuses_our_netlist_without_resistance(bench_files, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "re12_c.spice"))
    monkeypatch.setattr(kit_compare, "transient", fake_transient(clkbuf_waves(100, 100, 100, 100)))
    assert kit_compare.main(clkbuf_command()) == 1
    assert "re12_clkbuf_8 holds no resistor" in capsys.readouterr().err


def test_kit_bench_refuses_the_kit_cell_handed_by_signoff_too(bench_files, monkeypatch, capsys, tmp_path):
    # a kit cell named again in the bench's cell key comes with capacitance only, beside the one read by path
    both = tmp_path / "both.spice"
    both.write_text((CASES / "re12_rc.spice").read_text() + (CASES / "kit_clkbuf_8_c.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(both))
    monkeypatch.setattr(kit_compare, "transient", fake_transient(clkbuf_waves(100, 100, 100, 100)))
    assert kit_compare.main(clkbuf_command()) == 1
    assert "sky130_fd_sc_hd__clkbuf_8 is defined in more than one netlist" in capsys.readouterr().err


def ci_waves(inner, outer):
    return {
        "in": VIN, "inner_c2": VIN, "inner_c3": buffer(inner[0] * PS, inner[1] * PS),
        "outer_c2": VIN, "outer_c3": buffer(outer[0] * PS, outer[1] * PS),
    }


def test_ci_placement_command_at_a_tie(bench_files, monkeypatch, capsys):
    monkeypatch.setattr(ci_placement, "transient", fake_transient(ci_waves((400, 500), (400, 500))))
    assert ci_placement.main([str(bench_files)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["outer_minus_inner_ps"] == 0
    assert printed["outer_over_inner"] == 1
    assert printed["arcs_measured"] == ROWS["ci_placement_arcs_measured"]["min"]


def test_ci_placement_command_past_the_margin(bench_files, monkeypatch, capsys):
    monkeypatch.setattr(ci_placement, "transient", fake_transient(ci_waves((400, 500), (401.01, 501.01))))
    assert ci_placement.main([str(bench_files)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["outer_minus_inner_ps"] == pytest.approx(1.01, abs=0.001)
    assert printed["outer_minus_inner_ps"] >= MARGIN


def test_ci_placement_that_fails_prints_no_arc_count(bench_files, monkeypatch, capsys):
    waves = ci_waves((400, 500), (400, 500))
    waves["outer_c3"] = [VDD] * len(TIMES)
    monkeypatch.setattr(ci_placement, "transient", fake_transient(waves))
    assert ci_placement.main([str(bench_files)]) == 1
    captured = capsys.readouterr()
    assert "arcs_measured" not in captured.out
    assert "re12_fa_1_ciouter stage 3 CI to COUT" in captured.err


def test_ci_placement_refuses_a_variant_without_resistance(bench_files, monkeypatch, capsys):
    monkeypatch.setattr(ci_placement, "transient", fake_transient(ci_waves((400, 500), (420, 520))))
    assert ci_placement.main([str(CASES / "re12_fa_1_ciouter_c.spice")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "re12_fa_1_ciouter holds no resistor" in captured.err
    assert ci_placement.main([str(bench_files)]) == 0


def test_ci_placement_refuses_an_adder_without_resistance(bench_files, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "re12_c.spice"))
    monkeypatch.setattr(ci_placement, "transient", fake_transient(ci_waves((400, 500), (420, 520))))
    assert ci_placement.main([str(bench_files)]) == 1
    assert "re12_fa_1 holds no resistor" in capsys.readouterr().err


# every command bench has a binding row that only a finished run meets
def pending_keys():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def covers(key, row):
    parts = key.split(":")
    if len(parts) == 2:
        return fnmatch.fnmatch("re12", parts[0]) and parts[1] == "spec"
    return len(parts) == 3 and fnmatch.fnmatch("re12", parts[0]) and parts[1] == "spec" and fnmatch.fnmatch(row, parts[2])


def test_covers_reads_wildcards():
    assert covers("re12:spec", "kit_inv_1_arcs_measured")
    assert covers("re*:spec:kit_*", "kit_inv_1_arcs_measured")
    assert not covers("re12:spec:ci_*", "kit_inv_1_arcs_measured")
    assert not covers("re12:liberty", "kit_inv_1_arcs_measured")


WHOLE = {"rise": 20 * PS, "fall": 30 * PS}


# the between-point benches count items instead, in tests/test_between.py
@pytest.mark.parametrize("bench", [bench["name"] for bench in CONFIG["bench"]
                                   if "command" in bench and not bench["name"].startswith("between_")])
def test_command_bench_has_a_binding_arc_count(bench):
    rows = [row for row in CONFIG["spec"] if row["figure"] == f"{bench}.arcs_measured"]
    assert len(rows) == 1
    row = rows[0]
    assert not row.get("stretch", False)
    assert not any(covers(key, row["name"]) for key in pending_keys())

    if bench == "ci_placement":
        finished = ci_placement.figures({"re12_fa_1": WHOLE, "re12_fa_1_ciouter": WHOLE})
    else:
        ours, kit = kit_compare.PAIRS[bench.removeprefix("kit_")]
        arcs = {"ours": ours, "kit": kit, "ours_c": Arc(ours.cell + "__c", "A", "Y", True), "kit_c": Arc(kit.cell + "__c", "A", "Y", True)}
        delays = {arc.cell: {point: WHOLE for point in kit_compare.POINTS} for arc in arcs.values()}
        finished = kit_compare.figures(arcs, delays)
    assert finished["arcs_measured"] == row["min"]


def test_kit_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    paths = ["--kit", "kit.spice", "--ours-c", "ours.spice", "--kit-c", "kit_c.spice"]
    assert kit_compare.main(["inv_1", *paths]) == 1
    assert "is not set" in capsys.readouterr().err
    assert kit_compare.main(["nokit_cell", *paths]) == 2
    assert kit_compare.main(["inv_1"]) == 2


# Liberty cross-check
def test_dcalc_report():
    delays = read_dcalc((CASES / "inv_1_dcalc.txt").read_text())
    assert delays["rise"] == pytest.approx(339.702 * PS)
    assert delays["fall"] == pytest.approx(214.457 * PS)


@pytest.mark.parametrize("name, says", [("inv_1_dcalc_no_fall.txt", "no fall"), ("inv_1_dcalc_garbled.txt", "not a number")])
def test_bad_dcalc_report_fails(name, says):
    with pytest.raises(BenchError, match=says):
        read_dcalc((CASES / name).read_text())


LIBERTY = {"rise": 340 * PS, "fall": 214 * PS}


def test_crosscheck_band_just_past_each_end():
    for edge in ("rise", "fall"):
        for inside, outside in ((FACTOR * 0.999, FACTOR * 1.001), (1 / FACTOR * 1.001, 1 / FACTOR * 0.999)):
            near = dict(LIBERTY)
            near[edge] = LIBERTY[edge] * inside
            assert judge(near, LIBERTY)[1]
            near[edge] = LIBERTY[edge] * outside
            assert not judge(near, LIBERTY)[1]


def test_crosscheck_catches_a_factor_of_two_and_a_swap():
    measured = {"rise": 433 * PS, "fall": 207 * PS}
    assert judge(measured, LIBERTY)[1]
    for edge in ("rise", "fall"):
        for factor in (2, 0.5):
            scaled = dict(measured)
            scaled[edge] *= factor
            assert not judge(scaled, LIBERTY)[1]
    assert not judge({"rise": measured["fall"], "fall": measured["rise"]}, LIBERTY)[1]


def test_crosscheck_needs_both_edges():
    with pytest.raises(BenchError, match="no fall"):
        judge({"rise": 1 * PS}, LIBERTY)


def test_crosscheck_without_the_netlist_fails(tmp_path, capsys):
    assert liberty_crosscheck.main([str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_crosscheck_refuses_a_netlist_without_resistance(tmp_path, capsys):
    netlist = tmp_path / "sky130_fd_sc_hd__inv_1.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nC0 Y VGND 1e-15\n.ends\n")
    assert liberty_crosscheck.main([str(netlist), "--folder", str(tmp_path)]) == 1
    assert "holds no resistor" in capsys.readouterr().err


def test_liberty_crosscheck_runs():
    result = subprocess.run(
        ["make", "--no-print-directory", "liberty-crosscheck"], cwd=ROOT, capture_output=True, text=True, timeout=600
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "liberty cross-check: PASS" in result.stdout
