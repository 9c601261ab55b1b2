"""Command bench: one of our cells beside its kit twin, at the stated point and at fanout of four."""

import argparse
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from benches.measure import MeasureError, arc_delays, arcs_measured, figure_line, imbalance, ratio
from benches.spice import (
    BenchError, corner, environment_path, instance, netlist_of, ramp, renamed, with_resistance, without_resistance,
)
from rerow.lef import LefError, read_area
from rerow.spice.netlist import NetlistError
from rerow.spice.run import SimulationError, transient

SLEW = 0.1e-9
LOAD = 50e-15
FANOUT = 4
START = 0.5e-9
PERIOD = 5e-9
STEP = 10e-12
POINTS = ("stated", "fo4")
SIDES = ("ours", "kit", "ours_c", "kit_c")
# the capacitance-only netlists are included under this suffix, beside the cells with resistance
C_SUFFIX = "__c"
OUR_LEF = "lef/{cell}.lef"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


@dataclass(frozen=True)
class Arc:
    cell: str
    input: str
    output: str
    inverting: bool
    side: dict = field(default_factory=dict)
    spare: tuple = ()


# A and B are held unequal (A high, B low), so COUT follows the carry in.
PAIRS = {
    "inv_1": (
        Arc("re12_inv_1", "A", "Y", True),
        Arc("sky130_fd_sc_hd__inv_1", "A", "Y", True),
    ),
    "clkbuf_8": (
        Arc("re12_clkbuf_8", "A", "X", False),
        Arc("sky130_fd_sc_hd__clkbuf_8", "A", "X", False),
    ),
    "fa_1": (
        Arc("re12_fa_1", "CI", "COUT", False, {"A": "vdd", "B": "0"}, ("SUM",)),
        Arc("sky130_fd_sc_hd__fa_1", "CIN", "COUT", False, {"A": "vdd", "B": "0"}, ("SUM",)),
    ),
}


# deck
def arc_circuit(arc, ports, prefix, point):
    """The cell under test at one point, with its own load, driven from node in; spare outputs stay open."""
    output = f"{prefix}_{point}"
    nodes = {arc.input: "in", arc.output: output, **arc.side}
    nodes.update((port, f"{output}_{port.lower()}") for port in arc.spare)
    lines = [instance(output, arc.cell, ports, nodes)]

    if point == "stated":
        lines.append(f"c{prefix}_{point} {output} 0 {LOAD:.6g}")
    else:
        for copy in range(1, FANOUT + 1):
            load = f"{prefix}_{point}_load{copy}"
            load_nodes = {arc.input: output, **arc.side}
            load_nodes.update((port, f"{load}_{port.lower()}") for port in (arc.output, *arc.spare))
            lines.append(instance(load, arc.cell, ports, load_nodes))
    return lines, output


def measure(arcs, header, netlists, vdd, folder, name, title):
    """Delays of each arc at each point, keyed by cell, point and output edge, from one transient."""
    includes = []
    body = [f".include {Path(header).resolve()}"]
    circuits = []
    probes = ["in"]
    for index, arc in enumerate(arcs):
        source, ports = netlist_of(arc.cell, netlists)
        for pin in (arc.input, arc.output, *arc.side, *arc.spare):
            if pin not in ports:
                raise BenchError(f"{arc.cell} has no pin {pin} in {source}")
        if source not in includes:
            includes.append(source)
        for point in POINTS:
            lines, output = arc_circuit(arc, ports, f"dut{index}", point)
            circuits += lines
            probes.append(output)
    body += [f".include {Path(source).resolve()}" for source in includes]
    body += [f"vsupply vdd 0 {vdd:.6g}", ramp("in", vdd, START, SLEW, PERIOD), *circuits]

    data = transient(folder, name, title, "\n".join(body), START + 2 * PERIOD, STEP, probes)
    results = {}
    for index, arc in enumerate(arcs):
        results[arc.cell] = {}
        for point in POINTS:
            vout = data[f"v(dut{index}_{point})"]
            try:
                results[arc.cell][point] = arc_delays(data["time"], data["v(in)"], vout, vdd, arc.inverting)
            except MeasureError as error:
                raise BenchError(f"{arc.cell} {arc.input} to {arc.output} at {point}: {error}") from None
    return results


# figures
def figures(arcs, delays):
    """Printed figures of one pair, delays in ps, from its arcs keyed by side and their delays keyed by cell, point and edge."""
    printed = {}
    for point in POINTS:
        suffix = "" if point == "stated" else f"_{point}"
        for edge in ("rise", "fall"):
            delay = {side: delays[arc.cell][point][edge] for side, arc in arcs.items()}
            printed[f"ours{suffix}_{edge}_ps"] = delay["ours"] * 1e12
            printed[f"kit{suffix}_{edge}_ps"] = delay["kit"] * 1e12
            printed[f"ratio{suffix}_{edge}"] = ratio(delay["ours"], delay["kit"])
            printed[f"ours_c{suffix}_{edge}_ps"] = delay["ours_c"] * 1e12
            printed[f"kit_c{suffix}_{edge}_ps"] = delay["kit_c"] * 1e12
            ours_slowdown = ratio(delay["ours"], delay["ours_c"])
            kit_slowdown = ratio(delay["kit"], delay["kit_c"])
            printed[f"ours_rc_over_c{suffix}_{edge}"] = ours_slowdown
            printed[f"kit_rc_over_c{suffix}_{edge}"] = kit_slowdown
            printed[f"rc_over_c_ratio{suffix}_{edge}"] = ratio(ours_slowdown, kit_slowdown)
    for side in ("ours", "kit"):
        stated = delays[arcs[side].cell]["stated"]
        printed[f"{side}_imbalance"] = imbalance(stated["rise"], stated["fall"])
    printed["arcs_measured"] = arcs_measured(delays[arc.cell][point] for arc in arcs.values() for point in POINTS)
    return printed


# netlists
def bench_netlists(pair, netlist, kit, ours_c, kit_c, folder):
    """The arcs of a pair keyed by side, and the netlists that define them.

    Ours and the kit's cell come with wire resistance, and each again with capacitance only under
    a renamed subcircuit.
    """
    ours_arc, kit_arc = PAIRS[pair]
    for path in (kit, ours_c, kit_c):
        if not Path(path).is_file():
            raise BenchError(f"{path} does not exist; `make variant-netlists` writes it")
    with_resistance(netlist, ours_arc.cell)
    with_resistance(kit, kit_arc.cell)
    without_resistance(ours_c, ours_arc.cell, netlist)
    without_resistance(kit_c, kit_arc.cell, kit)

    arcs = {"ours": ours_arc, "kit": kit_arc}
    sources = [netlist, kit]
    for side, arc, path in (("ours_c", ours_arc, ours_c), ("kit_c", kit_arc, kit_c)):
        arcs[side] = replace(arc, cell=arc.cell + C_SUFFIX)
        sources.append(renamed(path, arc.cell, arcs[side].cell, folder))
    return arcs, sources


def run(pair, header, netlist, kit, ours_c, kit_c, folder):
    corner_name, vdd = corner()
    arcs, sources = bench_netlists(pair, netlist, kit, ours_c, kit_c, folder)
    ours, kit_arc = arcs["ours"], arcs["kit"]
    delays = measure(
        [arcs[side] for side in SIDES], header, sources, vdd, folder, f"kit_{pair}",
        f"{ours.cell} beside {kit_arc.cell}, each with and without wire resistance, at {corner_name}",
    )
    printed = figures(arcs, delays)
    printed["ours_area_um2"] = read_area(OUR_LEF.format(cell=ours.cell), ours.cell)
    printed["kit_area_um2"] = read_area(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF, kit_arc.cell)
    printed["area_ratio"] = printed["ours_area_um2"] / printed["kit_area_um2"]
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.kit_compare")
    parser.add_argument("pair", choices=PAIRS)
    parser.add_argument("--kit", type=Path, required=True, help="the kit cell's netlist with wire resistance")
    parser.add_argument("--ours-c", type=Path, required=True, help="our cell's netlist with capacitance only")
    parser.add_argument("--kit-c", type=Path, required=True, help="the kit cell's netlist with capacitance only")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    try:
        printed = run(
            arguments.pair, environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
            arguments.kit, arguments.ours_c, arguments.kit_c, environment_path("SIGNOFF_DIR"),
        )
        lines = [figure_line(name, value) for name, value in printed.items()]
    except (BenchError, LefError, MeasureError, NetlistError, SimulationError) as error:
        print(f"kit_compare {arguments.pair}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
