"""Command bench: one of our cells beside its kit twin, at the stated point and at fanout of four."""

import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.measure import MeasureError, arc_delays, arcs_measured, figure_line, imbalance, ratio
from benches.spice import BenchError, corner, environment_path, instance, netlist_of, ramp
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
def figures(ours, kit, delays):
    """Printed figures of one pair; delays in ps, keyed by output edge."""
    printed = {}
    for point in POINTS:
        suffix = "" if point == "stated" else f"_{point}"
        for edge in ("rise", "fall"):
            mine = delays[ours.cell][point][edge]
            theirs = delays[kit.cell][point][edge]
            printed[f"ours{suffix}_{edge}_ps"] = mine * 1e12
            printed[f"kit{suffix}_{edge}_ps"] = theirs * 1e12
            printed[f"ratio{suffix}_{edge}"] = ratio(mine, theirs)
    for side, arc in (("ours", ours), ("kit", kit)):
        stated = delays[arc.cell]["stated"]
        printed[f"{side}_imbalance"] = imbalance(stated["rise"], stated["fall"])
    printed["arcs_measured"] = arcs_measured(delays[arc.cell][point] for arc in (ours, kit) for point in POINTS)
    return printed


def run(pair, header, netlist, folder):
    corner_name, vdd = corner()
    ours, kit = PAIRS[pair]
    delays = measure(
        (ours, kit), header, [netlist], vdd, folder, f"kit_{pair}",
        f"{ours.cell} beside {kit.cell} at {corner_name}",
    )
    printed = figures(ours, kit, delays)
    printed["ours_area_um2"] = read_area(OUR_LEF.format(cell=ours.cell), ours.cell)
    printed["kit_area_um2"] = read_area(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF, kit.cell)
    printed["area_ratio"] = printed["ours_area_um2"] / printed["kit_area_um2"]
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in PAIRS:
        print(f"usage: python3 -m benches.kit_compare {'|'.join(PAIRS)}", file=sys.stderr)
        return 2
    try:
        printed = run(
            argv[0], environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
            environment_path("SIGNOFF_DIR"),
        )
        lines = [figure_line(name, value) for name, value in printed.items()]
    except (BenchError, LefError, MeasureError, NetlistError, SimulationError) as error:
        print(f"kit_compare {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
