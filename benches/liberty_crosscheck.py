"""Cross-check of the kit comparison bench: sky130_fd_sc_hd__inv_1 in ngspice against the kit's Liberty in OpenSTA."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from benches.kit_compare import LOAD, PAIRS, SLEW, measure
from benches.measure import MeasureError
from benches.spice import BenchError, with_resistance
from rerow.spice.netlist import NetlistError, model_library, model_section
from rerow.spice.run import SimulationError

CELL = "sky130_fd_sc_hd__inv_1"
CORNER = "tt"
VDD = 1.8
TEMP = 25
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
# ngspice on the extracted cell, with the kit's combined models, is 27% slower than the kit's
# Liberty on the rise at this point, so the band is a factor of 1.4 either way. A factor of 2 or
# a swapped edge still falls outside it.
FACTOR = 1.4


# ngspice
def ngspice_delays(netlist, folder):
    """Rise and fall of the kit cell at the stated point, tt, by the comparison bench's own code."""
    with_resistance(netlist, CELL)
    header = Path(folder) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* {CORNER}\n{model_section(model_library(), CORNER)}.temp {TEMP}\n")
    arc = next(kit for _, kit in PAIRS.values() if kit.cell == CELL)
    delays = measure((arc,), header, [netlist], VDD, folder, "crosscheck", f"{CELL} at {CORNER} for the Liberty cross-check")
    return delays[CELL]["stated"]


# OpenSTA
def sta_script(liberty, slew=SLEW, load=LOAD):
    return (
        f"read_liberty {liberty}\n"
        "read_verilog crosscheck.v\n"
        "link_design crosscheck\n"
        "set_cmd_units -time ns -capacitance pF\n"
        f"set_input_transition {slew * 1e9:.9g} [get_ports a]\n"
        f"set_load {load * 1e12:.9g} [get_ports y]\n"
        "report_dcalc -from [get_pins dut/A] -to [get_pins dut/Y] -digits 6\n"
        "exit\n"
    )


def read_dcalc(text):
    """Delays in s from report_dcalc output, keyed by the output's edge."""
    delays = {}
    edge = None
    for line in text.splitlines():
        arc = re.match(r"^\s*\w+ ([v^]) -> \w+ ([v^])\s*$", line)
        if arc:
            edge = "rise" if arc.group(2) == "^" else "fall"
            continue
        value = re.match(r"^\s*Delay = (\S+)\s*$", line)
        if value:
            if edge is None:
                raise BenchError(f"report_dcalc: a delay before any arc: {line.strip()}")
            if edge in delays:
                raise BenchError(f"report_dcalc: two delays for the {edge}")
            try:
                delays[edge] = float(value.group(1)) * 1e-9
            except ValueError:
                raise BenchError(f"report_dcalc: not a number: {line.strip()}") from None
            edge = None
    missing = [edge for edge in ("rise", "fall") if edge not in delays]
    if missing:
        raise BenchError(f"report_dcalc: no {' or '.join(missing)} delay")
    return delays


def liberty_delays(folder, liberty=None, cell=CELL, slew=SLEW, load=LOAD):
    """Rise and fall of an inverter from A to Y in OpenSTA, by default the kit's at the stated point."""
    liberty = Path(liberty or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY).resolve()
    if not liberty.is_file():
        raise BenchError(f"{liberty} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crosscheck.v").write_text(
        "module crosscheck (a, y);\n  input a;\n  output y;\n"
        f"  {cell} dut (.A(a), .Y(y));\nendmodule\n"
    )
    (folder / "crosscheck.tcl").write_text(sta_script(liberty, slew, load))
    try:
        result = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", "crosscheck.tcl"],
            cwd=folder, capture_output=True, text=True, timeout=300,
        )
    except FileNotFoundError:
        raise BenchError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError("sta ran past 5 minutes") from None
    (folder / "crosscheck.sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"sta exited {result.returncode}, see {folder / 'crosscheck.sta.log'}")
    problems = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if problems:
        raise BenchError(f"sta: {problems[0].strip()}")
    return read_dcalc(result.stdout)


# judgement
def judge(ngspice, liberty, factor=FACTOR):
    """One line per edge and whether every edge lies within the factor of the Liberty value."""
    lines = []
    agree = True
    for edge in ("rise", "fall"):
        if edge not in ngspice or edge not in liberty:
            raise BenchError(f"no {edge} delay to compare")
        if not (ngspice[edge] > 0 and liberty[edge] > 0):
            raise BenchError(f"{edge}: ngspice {ngspice[edge]} s, Liberty {liberty[edge]} s, both must be positive")
        ratio = ngspice[edge] / liberty[edge]
        inside = 1 / factor <= ratio <= factor
        agree = agree and inside
        lines.append(
            f"{edge}: ngspice {ngspice[edge] * 1e12:.1f} ps, Liberty {liberty[edge] * 1e12:.1f} ps, "
            f"ratio {ratio:.3f} ({'within' if inside else 'outside'} {1 / factor:.3f} to {factor:.3f})"
        )
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.liberty_crosscheck")
    parser.add_argument("netlist", type=Path, help=f"the extracted netlist of {CELL}")
    parser.add_argument("--folder", type=Path, default=Path("build/crosscheck"))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist.is_file():
            raise BenchError(f"{arguments.netlist} does not exist; `signoff extract signoff/kit.toml --to build/extracted/kit` writes it")
        ngspice = ngspice_delays(arguments.netlist, arguments.folder)
        liberty = liberty_delays(arguments.folder)
        lines, agree = judge(ngspice, liberty)
        _, swapped_agrees = judge({"rise": ngspice["fall"], "fall": ngspice["rise"]}, liberty)
    except (BenchError, MeasureError, NetlistError, SimulationError) as error:
        print(f"liberty cross-check: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} A to Y at {CORNER}, {SLEW * 1e9:g} ns input, {LOAD * 1e15:g} fF load")
    for line in lines:
        print(f"  {line}")
    if swapped_agrees:
        print("liberty cross-check: FAIL, the edges are too alike for a swap to show", file=sys.stderr)
        return 1
    print(f"liberty cross-check: {'PASS' if agree else 'FAIL'}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
