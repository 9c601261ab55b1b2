"""Command bench: CI to COUT of re12_fa_1 against its variant with CI on the rail side, each in a ripple chain of its own kind."""

import sys
from pathlib import Path

from benches.measure import MeasureError, arc_delays, arcs_measured, figure_line, mean, ratio
from benches.spice import BenchError, corner, environment_path, instance, netlist_of, ramp, with_resistance
from rerow.spice.netlist import NetlistError
from rerow.spice.run import SimulationError, transient

INNER = "re12_fa_1"
OUTER = "re12_fa_1_ciouter"
STAGES = 4
MEASURED = 3
SLEW = 0.1e-9
START = 0.5e-9
PERIOD = 5e-9
STEP = 10e-12
# A high and B low, so every COUT follows its CI
SIDE = {"A": "vdd", "B": "0"}
SPARE = ("SUM",)


def chain(cell, ports, prefix):
    """STAGES adders rippling CI to COUT from node in; the node before and after the measured stage."""
    for pin in ("CI", "COUT", *SIDE, *SPARE):
        if pin not in ports:
            raise BenchError(f"{cell} has no pin {pin}")
    lines = []
    carry = "in"
    for stage in range(1, STAGES + 1):
        out = f"{prefix}_c{stage}"
        nodes = {"CI": carry, "COUT": out, **SIDE}
        nodes.update((port, f"{prefix}_{port.lower()}{stage}") for port in SPARE)
        lines.append(instance(f"{prefix}{stage}", cell, ports, nodes))
        carry = out
    return lines, f"{prefix}_c{MEASURED - 1}", f"{prefix}_c{MEASURED}"


def measure(header, netlist, variant, vdd, folder, title):
    """Delays of the measured stage in each chain, keyed by cell and output edge."""
    inner_source, inner_ports = netlist_of(INNER, [netlist])
    outer_source, outer_ports = netlist_of(OUTER, [variant])
    with_resistance(inner_source, INNER)
    with_resistance(outer_source, OUTER)
    body = [f".include {Path(header).resolve()}"]
    body += [f".include {Path(source).resolve()}" for source in (inner_source, outer_source)]
    body += [f"vsupply vdd 0 {vdd:.6g}", ramp("in", vdd, START, SLEW, PERIOD)]

    probes = ["in"]
    ends = {}
    for cell, ports, prefix in ((INNER, inner_ports, "inner"), (OUTER, outer_ports, "outer")):
        lines, before, after = chain(cell, ports, prefix)
        body += lines
        probes += [before, after]
        ends[cell] = (before, after)

    data = transient(folder, "ci_placement", title, "\n".join(body), START + 2 * PERIOD, STEP, probes)
    delays = {}
    for cell, (before, after) in ends.items():
        try:
            delays[cell] = arc_delays(data["time"], data[f"v({before})"], data[f"v({after})"], vdd, False)
        except MeasureError as error:
            raise BenchError(f"{cell} stage {MEASURED} CI to COUT: {error}") from None
    return delays


def figures(delays):
    printed = {}
    for side, cell in (("inner", INNER), ("outer", OUTER)):
        printed[f"{side}_rise_ps"] = delays[cell]["rise"] * 1e12
        printed[f"{side}_fall_ps"] = delays[cell]["fall"] * 1e12
        printed[f"{side}_mean_ps"] = mean(delays[cell]["rise"], delays[cell]["fall"]) * 1e12
    printed["outer_minus_inner_ps"] = printed["outer_mean_ps"] - printed["inner_mean_ps"]
    printed["outer_over_inner"] = ratio(printed["outer_mean_ps"], printed["inner_mean_ps"])
    printed["arcs_measured"] = arcs_measured(delays[cell] for cell in (INNER, OUTER))
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m benches.ci_placement VARIANT_NETLIST", file=sys.stderr)
        return 2
    variant = Path(argv[0])
    try:
        if not variant.is_file():
            raise BenchError(f"{variant} does not exist; `signoff extract signoff/variants.toml` writes it")
        corner_name, vdd = corner()
        delays = measure(
            environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"), variant, vdd,
            environment_path("SIGNOFF_DIR"), f"CI to COUT, {INNER} against {OUTER} at {corner_name}",
        )
        lines = [figure_line(name, value) for name, value in figures(delays).items()]
    except (BenchError, MeasureError, NetlistError, SimulationError) as error:
        print(f"ci_placement: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
