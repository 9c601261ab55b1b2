# Exhaustive Icarus test of the add4 block

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from blocks.add4.test import exhaustive

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "add4"
PLANNED = ROOT / "blocks" / "add4" / "add4.v"
PLANNED_POWER = CASES / "add4_planned_power.v"


def patched(original, patch, folder):
    """A copy of original with one of our patches applied."""
    lines = patch.read_text().splitlines()
    assert "deliberate test bug" in lines[0]
    copy = folder / original.name
    result = subprocess.run(["patch", "--batch", "--forward", "-s", "-o", str(copy), str(original), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def edited(original, old, new, folder):
    text = original.read_text()
    assert text.count(old) == 1, old
    copy = folder / original.name
    copy.write_text(text.replace(old, new))
    return copy


def failure(netlist, folder, **options):
    with pytest.raises(exhaustive.ExhaustiveError) as error:
        exhaustive.run(netlist, folder / "run", **options)
    return str(error.value)


def slowed_models(folder, inverter_delay):
    """Copies of our models with every delay zero except the inverter's, which is inverter_delay ns."""
    folder.mkdir()
    for model in sorted((ROOT / "verilog").glob("re12_*.v")):
        delay = inverter_delay if model.name == "re12_inv_1.v" else 0
        text, count = re.subn(r"\) = \([\d.]+, [\d.]+\);", f") = ({delay}, {delay});", model.read_text())
        assert count or "endspecify" not in text
        (folder / model.name).write_text(text)
    return folder


# good netlists
@pytest.mark.parametrize("netlist", [PLANNED, PLANNED_POWER], ids=["planned", "planned_power"])
def test_planned_netlist_adds(netlist, tmp_path):
    checked, power = exhaustive.run(netlist, tmp_path)
    assert checked == 512
    assert ("tied" in power) == (netlist == PLANNED_POWER)


def test_openroad_netlist_forms_add(tmp_path):
    """Both forms OpenROAD writes: ORFS's final netlist without power pins, and -include_pwr_gnd."""
    assert shutil.which("openroad"), "openroad is not on PATH"
    environment = dict(os.environ, ROOT=str(ROOT), OUTPUT=str(tmp_path), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CASES / "orfs_netlists.tcl")],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    final = tmp_path / "add4_final.v"
    assert "VPWR" not in final.read_text() and "re12_tap" not in final.read_text()
    assert exhaustive.run(final, tmp_path / "final") == (512, exhaustive.run(PLANNED, tmp_path / "planned")[1])

    power = tmp_path / "add4_final_power.v"
    checked, report = exhaustive.run(power, tmp_path / "power")
    assert checked == 512
    assert report.startswith("36 cell power pins tied through 2 nets")


def test_escaped_instance_name_is_checked(tmp_path):
    netlist = edited(PLANNED_POWER, "re12_fa_1 bit2 (", "re12_fa_1 \\adder[2] (", tmp_path)
    assert exhaustive.run(netlist, tmp_path / "run")[0] == 512
    assert 'dut.\\adder[2] .VPWR' in (tmp_path / "run" / "add4_dut.vh").read_text()


def test_command_passes_and_counts(tmp_path, capsys):
    assert exhaustive.main([str(PLANNED), "--folder", str(tmp_path)]) == 0
    assert "checked 512 vectors" in capsys.readouterr().out


# planted faults
@pytest.mark.parametrize("patch, reason", [
    ("sum_swapped", "wrong sum"),
    ("carry_wrong_bit", "wrong sum"),
    ("sum_undriven", "X or Z on an output"),
    ("carry_out_contention", "X or Z on an output"),
])
def test_planted_fault_fails(patch, reason, tmp_path):
    netlist = patched(PLANNED, CASES / f"{patch}.patch", tmp_path)
    message = failure(netlist, tmp_path)
    assert reason in message
    assert "checked 512 vectors" in message


def test_undriven_output_shows_z(tmp_path):
    netlist = patched(PLANNED, CASES / "sum_undriven.patch", tmp_path)
    assert re.search(r"s=z\d{3}", failure(netlist, tmp_path))


def test_contention_shows_x(tmp_path):
    netlist = patched(PLANNED, CASES / "carry_out_contention.patch", tmp_path)
    assert "co=x" in failure(netlist, tmp_path)


def test_open_power_pin_fails(tmp_path):
    netlist = patched(PLANNED_POWER, CASES / "power_pin_open.patch", tmp_path)
    assert "power pin bit2.VPWR is z" in failure(netlist, tmp_path)


def test_power_net_on_both_levels_fails(tmp_path):
    netlist = edited(PLANNED_POWER, ".VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));\n\n  // carry out",
                     ".VGND(VGND), .VNB(VPWR), .VPB(VPWR), .VPWR(VPWR));\n\n  // carry out", tmp_path)
    assert "ties both power and ground" in failure(netlist, tmp_path)


# settling
def test_outputs_settling_just_inside_half_the_wait_pass(tmp_path):
    models = slowed_models(tmp_path / "models", 2.4)
    assert exhaustive.run(PLANNED, tmp_path / "run", models=models)[0] == 512


def test_outputs_settling_just_past_half_the_wait_fail(tmp_path):
    models = slowed_models(tmp_path / "models", 2.6)
    assert "output still moving" in failure(PLANNED, tmp_path, models=models)


# vector count
@pytest.mark.parametrize("count", [511, 513])
def test_other_vector_count_fails(count, tmp_path):
    testbench = edited(exhaustive.TESTBENCH, "VECTORS = 512;", f"VECTORS = {count};", tmp_path)
    assert f"checked {count} vectors, not 512" in failure(PLANNED, tmp_path, testbench=testbench)


# missing and garbled input
def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "nothing.v"
    assert "does not exist" in failure(missing, tmp_path)
    assert exhaustive.main([str(missing), "--folder", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_missing_models_fail(tmp_path):
    (tmp_path / "models").mkdir()
    assert "no re12_*.v models" in failure(PLANNED, tmp_path, models=tmp_path / "models")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "iverilog is not on PATH" in failure(PLANNED, tmp_path)


def test_unparsed_statement_fails(tmp_path):
    netlist = edited(PLANNED, "  wire carry_bar;", "  wire carry_bar;\n  always @(a) ;", tmp_path)
    assert "unparsed statement" in failure(netlist, tmp_path)


def test_other_top_module_fails(tmp_path):
    netlist = edited(PLANNED, "module add4 (", "module add5 (", tmp_path)
    assert "no complete module add4" in failure(netlist, tmp_path)


def test_narrow_port_fails(tmp_path):
    netlist = edited(PLANNED, "output [3:0] s;", "output [2:0] s;", tmp_path)
    assert "port s should be output of 4 bits, found output of 3 bits" in failure(netlist, tmp_path)


def test_positional_connection_fails(tmp_path):
    netlist = edited(PLANNED, "re12_inv_1 carry_out_second (.A(carry_bar), .Y(co));",
                     "re12_inv_1 carry_out_second (carry_bar, co);", tmp_path)
    assert "only named connections" in failure(netlist, tmp_path)


def test_compiler_warning_fails(tmp_path):
    netlist = edited(PLANNED, "  wire carry_bar;\n", "", tmp_path)
    assert "iverilog warned" in failure(netlist, tmp_path)


# routed block
def test_routed_netlist_adds(tmp_path, routed_add4):
    assert exhaustive.run(routed_add4, tmp_path)[0] == 512


def test_missing_routed_netlist_names_make_block(tmp_path):
    with pytest.raises(exhaustive.ExhaustiveError, match="run `make block` first"):
        exhaustive.routed_netlist(tmp_path / "absent" / "6_final.v")
