import subprocess
from pathlib import Path

import pytest

from benches import energy_check
from benches.energy_check import EnergyCheckError
from rerow.views import energy, liberty
from rerow.views.energy import EnergyError
from rerow.views.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/energy"
OURS = CASES / "re12__tt_025C_1v80.lib"
KIT = CASES / "sky130_fd_sc_hd__tt_025C_1v80.lib"
FJ = 1e-15


@pytest.fixture(scope="module")
def ours():
    return liberty.read(OURS)


@pytest.fixture(scope="module")
def kit():
    return liberty.read(KIT)


def edited(tmp_path, path, changes, name=None):
    """A copy of a case with each (old, new) replaced once; an old text missing from the case fails."""
    text = path.read_text()
    for old, new in changes:
        assert old in text, f"{old!r} is not in {path.name}"
        text = text.replace(old, new, 1)
    copy = tmp_path / (name or path.name)
    copy.write_text(text)
    return copy


def side(pair, which):
    return getattr(energy.PAIRS[pair], which)


# the study by hand
def test_inverter_by_hand(ours, kit):
    row = energy.compare(ours, kit, "inv_1")
    # ours: 0.05 pF lies a sixth of the way from 0.04 to 0.1 pF on the 0.122474 ns row
    mine = (0.011 + 0.002 / 6) + (-0.0010 - 0.0004 / 6)
    # the kit's: halfway from 0.03 to 0.07 pF on the 0.1224745 ns row
    theirs = (0.0542 + 0.1196) / 2 + (-0.0482 - 0.1132) / 2
    assert row["energy"] == pytest.approx((mine * 1e-12, theirs * 1e-12, mine / theirs), rel=1e-9)
    assert row["interpolated"] == (True, True)
    assert row["leakage"] == pytest.approx((0.3e-9, 0.0051e-9, 0.3 / 0.0051), rel=1e-9)
    assert row["capacitance"] == pytest.approx((4e-15, 2.5e-15, 1.6), rel=1e-9)


def test_ratio_is_ours_over_the_kits_in_both_orders(tmp_path, ours, kit):
    assert energy.compare(ours, kit, "inv_1")["leakage"][2] > 1
    lower = liberty.read(edited(tmp_path, OURS, [("cell_leakage_power : 0.3000000", "cell_leakage_power : 0.0017000")]))
    assert energy.compare(lower, kit, "inv_1")["leakage"][2] == pytest.approx(0.0017 / 0.0051, rel=1e-9)
    smaller = liberty.read(edited(tmp_path, OURS, [("capacitance : 0.0040000", "capacitance : 0.0020000")]))
    assert energy.compare(smaller, kit, "inv_1")["capacitance"][2] == pytest.approx(0.8, rel=1e-9)


def test_adder_reads_the_carry_in_group_wherever_it_stands(ours, kit):
    row = energy.compare(ours, kit, "fa_1")
    assert row["energy"][:2] == pytest.approx((80 * FJ, 21 * FJ), rel=1e-9)
    both = energy.compare(ours, kit, "fa_1_both")
    assert both["energy"][:2] == pytest.approx((80 * FJ, 28 * FJ), rel=1e-9)
    assert both["interpolated"] == (True, True)


def test_adder_group_order_does_not_matter(tmp_path, kit):
    # the CI group moved ahead of the A group
    text = OURS.read_text()
    start = text.index('            internal_power () {\n                related_pin : "A";', text.index('cell ("re12_fa_1")'))
    middle = text.index('            internal_power () {\n                related_pin : "CI";')
    end = text.index("        }\n    }\n}")
    moved = text[:start] + text[middle:end] + text[start:middle] + text[end:]
    assert moved != text
    path = tmp_path / OURS.name
    path.write_text(moved)
    assert energy.compare(liberty.read(path), kit, "fa_1")["energy"][0] == pytest.approx(80 * FJ, rel=1e-9)


def test_point_on_the_grid_is_not_interpolated(ours, kit):
    found, interpolated = energy.edges(ours, side("inv_1", "ours"), 0.1224745, 40)
    assert not interpolated
    assert found == pytest.approx({"rise_power": 0.011e-12, "fall_power": -0.0010e-12}, rel=1e-9)


def test_load_just_inside_the_table_is_interpolated(ours):
    total, interpolated = energy.energy(ours, side("inv_1", "ours"), 0.1224745, 99.99)
    assert interpolated
    weight = (0.09999 - 0.04) / 0.06
    assert total == pytest.approx((0.010 + 0.002 * weight - 0.0008 - 0.0006 * weight) * 1e-12, rel=1e-9)


def test_load_just_outside_the_table_fails(ours):
    with pytest.raises(EnergyError, match="outside the table"):
        energy.energy(ours, side("inv_1", "ours"), 0.1224745, 100.01)
    with pytest.raises(EnergyError, match="outside the table"):
        energy.energy(ours, side("inv_1", "ours"), 0.1224745, 9.99)


def test_transition_just_outside_the_table_fails(ours):
    assert energy.energy(ours, side("inv_1", "ours"), 0.1224, 50)[1]
    with pytest.raises(EnergyError, match="outside the table"):
        energy.energy(ours, side("inv_1", "ours"), 0.1226, 50)


# units
def test_units_of_both_cases(ours, kit):
    for library in (ours, kit):
        assert energy.units(library) == pytest.approx(
            {"time": 1e-9, "voltage": 1.0, "current": 1e-3, "leakage": 1e-9, "capacitance": 1e-12, "energy": 1e-12})


def test_femtofarad_file_reads_in_femtojoules(tmp_path):
    path = edited(tmp_path, KIT, [('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "ff")'),
                                  ('current_unit : "1mA"', 'current_unit : "1uA"')])
    library = liberty.read(path)
    assert energy.units(library)["energy"] == pytest.approx(1e-15)
    assert energy.input_capacitance(library, side("inv_1", "kit")) == pytest.approx(0.0025e-15)
    total, _ = energy.energy(library, side("inv_1", "kit"), 0.1224745, 0.05)
    assert total == pytest.approx(0.0062e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, says", [
    ('current_unit : "1mA"', 'current_unit : "1uA"', "energy unit is unclear"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "energy unit is unclear"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nJ"', "not a number of W"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "nW"', "not a number of W"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0000000000, "nf")', "neither ff nor pf"),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit("pf")', r"not \(number, unit\)"),
    ('    leakage_power_unit : "1nW";\n', "", "no leakage_power_unit"),
    ('    capacitive_load_unit(1.0000000000, "pf");\n', "", "no capacitive_load_unit"),
])
def test_wrong_or_missing_unit_fails(tmp_path, old, new, says):
    library = liberty.read(edited(tmp_path, KIT, [(old, new)]))
    with pytest.raises(EnergyError, match=says):
        energy.energy(library, side("inv_1", "kit"), 0.1224745, 50)


# what the study refuses
def test_missing_output_pin_fails(tmp_path, ours):
    library = liberty.read(edited(tmp_path, KIT, [('pin ("SUM")', 'pin ("S")')]))
    with pytest.raises(LibertyError, match=r"no pin\(SUM\)"):
        energy.compare(ours, library, "fa_1_both")


def test_missing_table_fails(tmp_path, ours):
    library = liberty.read(edited(tmp_path, KIT, [("fall_power (\"power_outputs_1\")", "fall_energy (\"power_outputs_1\")")]))
    with pytest.raises(LibertyError, match="no fall_power"):
        energy.compare(ours, library, "inv_1")


def test_missing_or_doubled_group_fails(tmp_path, ours):
    library = liberty.read(edited(tmp_path, KIT, [('related_pin : "A";\n                rise_power', 'related_pin : "B";\n                rise_power')]))
    with pytest.raises(EnergyError, match="0 internal_power groups of Y related to A"):
        energy.compare(ours, library, "inv_1")
    library = liberty.read(edited(tmp_path, OURS, [('related_pin : "A";\n                rise_power ("pwr_2x3") {\n                    index_1 ("0.0531329, 0.1224740");\n                    index_2 ("0.0100000, 0.0400000, 0.1000000");\n                    values ("0.0900000',
                                                     'related_pin : "CI";\n                rise_power ("pwr_2x3") {\n                    index_1 ("0.0531329, 0.1224740");\n                    index_2 ("0.0100000, 0.0400000, 0.1000000");\n                    values ("0.0900000')]))
    with pytest.raises(EnergyError, match="2 internal_power groups of COUT related to CI"):
        energy.compare(library, liberty.read(KIT), "fa_1")


def test_transposed_template_fails(tmp_path, ours):
    library = liberty.read(edited(tmp_path, KIT, [('variable_1 : "input_transition_time";\n        variable_2 : "total_output_net_capacitance";',
                                                   'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_transition_time";')]))
    with pytest.raises(EnergyError, match="has variables"):
        energy.compare(ours, library, "inv_1")


def test_output_pin_named_as_the_input_fails(tmp_path, kit):
    library = liberty.read(edited(tmp_path, OURS, [("direction : input;\n            capacitance : 0.0040000",
                                                    "direction : output;\n            capacitance : 0.0040000")]))
    with pytest.raises(EnergyError, match="is not an input"):
        energy.compare(library, kit, "inv_1")


def test_zero_kit_value_has_no_ratio(tmp_path, ours):
    library = liberty.read(edited(tmp_path, KIT, [("cell_leakage_power : 0.0051000000", "cell_leakage_power : 0.0")]))
    with pytest.raises(EnergyError, match="a ratio means nothing"):
        energy.compare(ours, library, "inv_1")


# the command
def test_command_prints_the_point_and_the_units(capsys):
    assert energy.main([str(OURS), "--kit", str(KIT), "--pairs", "inv_1", "fa_1", "fa_1_both"]) == 0
    out = capsys.readouterr().out
    assert "at 0.1224745 ns input transition and 50 fF load, interpolated in our and the kit's tables" in out
    assert "units of sky130_fd_sc_hd__tt_025C_1v80: energy 1 pJ, leakage 1 nW, capacitance 1 pF" in out
    assert "fa_1, kit COUT + SUM" in out
    inverter = next(line for line in out.splitlines() if line.startswith("inv_1 "))
    assert inverter.split() == ["inv_1", "tt", "10.27", "6.20", "1.66", "0.3000", "0.0051", "58.82", "4.00", "2.50", "1.60"]


def test_command_names_the_tables_it_interpolated(capsys):
    assert energy.main([str(OURS), "--kit", str(KIT), "--pairs", "inv_1", "--load", "40"]) == 0
    assert "40 fF load, interpolated in the kit's tables\n" in capsys.readouterr().out
    assert energy.main([str(OURS), "--kit", str(KIT), "--pairs", "inv_1", "--transition", "0.0531329", "--load", "30"]) == 0
    assert "30 fF load, interpolated in our tables\n" in capsys.readouterr().out
    assert energy.main([str(OURS), "--kit", str(KIT), "--pairs", "inv_1", "--load", "5"]) == 1
    assert "outside the table" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = edited(tmp_path, KIT, [('cell ("sky130_fd_sc_hd__inv_1") {', 'cell ("sky130_fd_sc_hd__inv_1") {{')])
    assert energy.main([str(OURS), "--kit", str(path), "--pairs", "inv_1"]) == 1
    assert "energy:" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, capsys):
    path = edited(tmp_path, KIT, [('cell ("sky130_fd_sc_hd__fa_1")', 'cell ("sky130_fd_sc_hd__fa_2")')])
    assert energy.main([str(OURS), "--kit", str(path), "--pairs", "fa_1"]) == 1
    assert r"no cell(sky130_fd_sc_hd__fa_1)" in capsys.readouterr().err


def test_nokit_corner_fails(tmp_path, capsys):
    path = edited(tmp_path, OURS, [('library ("re12__tt_025C_1v80")', 'library ("re12__nokit_025C_1v80")')],
                  "re12__nokit_025C_1v80.lib")
    assert energy.main([str(path), "--pairs", "inv_1"]) == 1
    err = capsys.readouterr().err
    assert "sky130_fd_sc_hd__nokit_025C_1v80.lib" in err and "No such file" in err
    kit = edited(tmp_path, KIT, [('library ("sky130_fd_sc_hd__tt_025C_1v80")', 'library ("sky130_fd_sc_hd__nokit")')],
                 "nokit.lib")
    assert energy.main([str(OURS), "--kit", str(kit), "--pairs", "inv_1"]) == 1
    assert "the kit's file is nokit" in capsys.readouterr().err


def test_kit_files_must_match_ours_in_count(capsys):
    assert energy.main([str(OURS), str(OURS), "--kit", str(KIT)]) == 1
    assert "2 of our Liberty files but 1 of the kit's" in capsys.readouterr().err


# second simulation: judgement on doctored figures
INVERTER = energy_check.INSTANCES["re12_inv_1"]
OUR_ROW = energy_check.ROWS[0]
KIT_ROW = energy_check.ROWS[1]
ADDER = energy_check.INSTANCES["re12_fa_1"]
ADDER_ROW = energy_check.ROWS[2]
# 50 fF at 1.8 V
CHARGE = 50e-15 * 1.8 ** 2
# supply energy of an input rise (output falls) and fall (output rises), less leakage
EDGES = {"rise": -0.8 * FJ, "fall": CHARGE + 10.6 * FJ}


def test_sharing_of_the_load_by_hand():
    ours = energy_check.simulated(INVERTER, OUR_ROW, EDGES, 50, 1.8)
    assert ours["sum"] == pytest.approx(9.8 * FJ, rel=1e-9)
    assert ours["difference"] == pytest.approx(10.6 * FJ + 0.8 * FJ, rel=1e-9)
    theirs = energy_check.simulated(INVERTER, KIT_ROW, EDGES, 50, 1.8)
    assert theirs["sum"] == pytest.approx(ours["sum"], rel=1e-9)
    assert theirs["difference"] == pytest.approx(CHARGE + 10.6 * FJ + 0.8 * FJ, rel=1e-9)


def test_adder_takes_one_load_from_each_edge():
    edges = {"rise": CHARGE + 33 * FJ, "fall": CHARGE + 55 * FJ}
    found = energy_check.simulated(ADDER, ADDER_ROW, edges, 50, 1.8)
    assert found == pytest.approx({"sum": 88 * FJ, "difference": -22 * FJ}, rel=1e-9)


def stated(rise, fall):
    return energy_check.from_liberty({"rise_power": rise, "fall_power": fall})


def test_figures_that_agree_pass():
    measured = energy_check.simulated(INVERTER, OUR_ROW, EDGES, 50, 1.8)
    results, agree = energy_check.judge(measured, stated(10.6 * FJ, -0.8 * FJ), 1.1)
    assert agree and [key for key, *_ in results] == ["sum", "difference"]


def test_swapped_sense_fails():
    measured = energy_check.simulated(INVERTER, OUR_ROW, EDGES, 50, 1.8)
    # a file that adds the load's CV^2 where it should take it off
    _, agree = energy_check.judge(measured, stated(10.6 * FJ + 2 * CHARGE, -0.8 * FJ), 1.35)
    assert not agree


def test_swapped_edges_fail():
    measured = energy_check.simulated(INVERTER, OUR_ROW, EDGES, 50, 1.8)
    results, agree = energy_check.judge(measured, stated(-0.8 * FJ, 10.6 * FJ), 1.35)
    assert not agree and results[0][4] and not results[1][4]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    measured = energy_check.simulated(INVERTER, KIT_ROW, EDGES, 50, 1.8)
    half = CHARGE / 2
    _, agree = energy_check.judge(measured, stated(10.6 * FJ * factor + half, -0.8 * FJ * factor - half), 1.35)
    assert not agree


def test_band_just_inside_and_just_past_each_end():
    for ratio, inside in ((1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False)):
        quotient, agree = energy_check.within(ratio * 5 * FJ, 5 * FJ, 1.35, "sum")
        assert quotient == pytest.approx(ratio) and agree == inside


def test_unlike_signs_and_zero():
    assert energy_check.within(-5 * FJ, 5 * FJ, 1.35, "sum")[1] is False
    with pytest.raises(EnergyCheckError, match="a zero has no ratio"):
        energy_check.within(0.0, 5 * FJ, 1.35, "sum")
    with pytest.raises(EnergyCheckError, match="a zero has no ratio"):
        energy_check.within(5 * FJ, 0.0, 1.35, "sum")


def test_a_row_without_a_sharing_compares_the_sum_alone():
    row = energy_check.ROWS[4]
    assert row.share is None and row.factor is None
    measured = energy_check.simulated(energy_check.INSTANCES[row.instance], row, {"rise": 2 * CHARGE, "fall": CHARGE}, 50, 1.8)
    results, _ = energy_check.judge(measured, stated(20 * FJ, 1 * FJ), 1.35)
    assert [key for key, *_ in results] == ["sum"]
    with pytest.raises(EnergyCheckError, match="no rise plus fall"):
        energy_check.judge({}, stated(1 * FJ, 1 * FJ), 1.35)


# second simulation: reading the run
def test_printed_leakage_is_read_once(tmp_path):
    assert energy_check.printed("leakage_low0 = 2.5e-10\n", "leakage_low0") == 2.5e-10
    with pytest.raises(EnergyCheckError, match="0 times"):
        energy_check.printed("leakage_low1 = 2.5e-10\n", "leakage_low0")
    with pytest.raises(EnergyCheckError, match="2 times"):
        energy_check.printed("leakage_low0 = 1\nleakage_low0 = 2\n", "leakage_low0")
    with pytest.raises(EnergyCheckError, match="not a number"):
        energy_check.printed("leakage_low0 = nan(x)\n", "leakage_low0")


def test_instance_follows_the_ports_and_holds_the_side_inputs():
    line = energy_check.instance_line(3, ADDER, ["A", "B", "CI", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"])
    assert line == "x3 vdd3 0 in3 0 0 vdd3 vdd3 out3_cout out3_sum re12_fa_1"
    with pytest.raises(energy_check.BenchError, match="port X of 0 is not connected"):
        energy_check.instance_line(0, INVERTER, ["A", "X", "VGND", "VNB", "VPB", "VPWR", "Y"])
    with pytest.raises(energy_check.BenchError, match="has no port Y"):
        energy_check.instance_line(0, INVERTER, ["A", "VGND", "VNB", "VPB", "VPWR"])


def test_missing_netlist_fails(tmp_path, capsys):
    assert energy_check.main(["--extracted", str(tmp_path), "--liberty", str(OURS), str(OURS), "--folder", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


# second simulation in ngspice
def test_energy_check_runs():
    result = subprocess.run(["make", "--no-print-directory", "energy"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "energy check: PASS" in result.stdout
    assert "internal energy of a rise plus a fall at 0.1224745 ns input transition and 50 fF load" in result.stdout

    # the kit's inverter from its own file by hand: the 0.1224745 ns row, 0.05 pF between 0.0254232 and 0.06788835 pF
    weight = (0.05 - 0.0254232) / (0.06788835 - 0.0254232)
    rise = 0.0478142 + weight * (0.1160948 - 0.0478142)
    fall = -0.0422169 + weight * (-0.1107988 + 0.0422169)
    inverter = next(line for line in result.stdout.splitlines() if line.split()[:2] == ["inv_1", "tt"])
    assert inverter.split()[3] == f"{(rise + fall) * 1e3:.2f}" == "5.42"
