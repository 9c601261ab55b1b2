"""Second simulation of the energy study: supply energy in ngspice against our Liberty and the kit's, at one point."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches.spice import BenchError, instance as spice_instance, netlist_of
from rerow.spice import waves
from rerow.spice.netlist import NetlistError, model_library, model_section
from rerow.spice.run import SimulationError, ngspice, read_log
from rerow.spice.waves import MeasureError
from rerow.views import energy, liberty
from rerow.views.kit_ratio import RatioError, corner_of, kit_path
from rerow.views.liberty import LibertyError

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
START = 0.2e-9
PERIOD = 3e-9
STEP = 1e-12
# every output ends its window within 2% of its rail
SETTLED = 0.02
SUPPLY_PORTS = {"VPWR": "vdd{k}", "VPB": "vdd{k}", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temp: float


TT = Corner("tt", "tt_025C_1v80", 1.8, 25)
SS = Corner("ss", "ss_100C_1v60", 1.6, 100)

# Our cells run on the netlists they were characterised on and agreed within 3%, so they get 1.1.
# The kit's inverter was characterised by the kit's own flow on a netlist we do not have, and its
# rise plus fall sits 24% under ngspice on the cell as signoff extracts it, so it gets the 1.35
# that signoff's arcs check allows for energy. A halved or doubled figure still lands outside.
OURS_FACTOR = 1.1
KIT_FACTOR = 1.35


@dataclass(frozen=True)
class Instance:
    cell: str
    source: str
    input: str
    # the outputs that switch on every edge of the input, each loaded with the study's load
    outputs: tuple
    # how many outputs rise on the input's rise and on its fall
    rising: tuple
    held: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Row:
    instance: str
    library: str
    side: energy.Side
    # the edge of the input on which the table's output rises
    rises_on: str
    # the share of each rising output's CV^2 that the file takes from the rising and the falling edge; None where unknown
    share: tuple
    # None for a figure that is printed and not judged
    factor: float


WHOLE = (1.0, 0.0)
SPLIT = (0.5, 0.5)

# With A high and B low the adder's COUT follows CI and SUM is its inverse, so both switch.
INSTANCES = {
    "re12_inv_1": Instance("re12_inv_1", "ours", "A", ("Y",), (0, 1)),
    "sky130_fd_sc_hd__inv_1": Instance("sky130_fd_sc_hd__inv_1", "kit", "A", ("Y",), (0, 1)),
    "sky130_fd_sc_hd__inv_1 kit SPICE": Instance("sky130_fd_sc_hd__inv_1", "kit SPICE", "A", ("Y",), (0, 1)),
    "re12_fa_1": Instance("re12_fa_1", "ours", "CI", ("COUT", "SUM"), (1, 1), {"A": 1, "B": 0}),
    "sky130_fd_sc_hd__fa_1": Instance("sky130_fd_sc_hd__fa_1", "kit", "CIN", ("COUT", "SUM"), (1, 1), {"A": 1, "B": 0}),
}
ROWS = (
    Row("re12_inv_1", "ours", energy.PAIRS["inv_1"].ours, "fall", WHOLE, OURS_FACTOR),
    Row("sky130_fd_sc_hd__inv_1", "kit", energy.PAIRS["inv_1"].kit, "fall", SPLIT, KIT_FACTOR),
    Row("re12_fa_1", "ours", energy.PAIRS["fa_1"].ours, "rise", WHOLE, OURS_FACTOR),
    Row("sky130_fd_sc_hd__inv_1 kit SPICE", "kit", energy.PAIRS["inv_1"].kit, "fall", SPLIT, None),
    Row("sky130_fd_sc_hd__fa_1", "kit", energy.PAIRS["fa_1"].kit, "rise", None, None),
    Row("sky130_fd_sc_hd__fa_1", "kit", energy.PAIRS["fa_1_both"].kit, "rise", None, None),
)
# leakage of both inverters at both corners and their input capacitance at tt. The kit's leakage at
# ss is printed only: its file gives about 500 times what the kit's models give in ngspice.
CELL_ROWS = (
    ("re12_inv_1", "ours", TT, OURS_FACTOR),
    ("sky130_fd_sc_hd__inv_1", "kit", TT, KIT_FACTOR),
    ("re12_inv_1", "ours", SS, OURS_FACTOR),
    ("sky130_fd_sc_hd__inv_1", "kit", SS, None),
)


class EnergyCheckError(RuntimeError):
    pass


# deck
def instance_line(k, instance, ports):
    nodes = {instance.input: f"in{k}"}
    nodes.update((pin, f"out{k}_{pin.lower()}") for pin in instance.outputs)
    nodes.update((pin, f"vdd{k}" if level else "0") for pin, level in instance.held.items())
    supplies = {port: node.format(k=k) for port, node in SUPPLY_PORTS.items()}
    return spice_instance(k, instance.cell, ports, nodes, supplies)


def ramp(corner, transition):
    """Rises at START and falls a period later, as a straight ramp whose 20 to 80% time is the transition in ns."""
    full = transition * 1e-9 / 0.6
    vdd = corner.vdd
    points = [(0, 0), (START, 0), (START + full, vdd), (START + PERIOD, vdd), (START + PERIOD + full, 0)]
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def deck(instances, netlists, corner, transition, load, transient=True):
    vdd = corner.vdd
    cells = ", ".join(instance.cell for instance in instances)
    title = "supply energy of a rise and a fall" if transient else "leakage"
    lines = [f"* {cells}: {title} at {corner.name}",
             model_section(model_library(), corner.name).rstrip(), f".temp {corner.temp:g}"]
    lines += [f".include {Path(path).resolve()}" for path in dict.fromkeys(netlists)]
    probes = []
    for k, (instance, path) in enumerate(zip(instances, netlists)):
        _, ports = netlist_of(instance.cell, [path])
        lines += [f"vdd{k} vdd{k} 0 {vdd:g}", f"vin{k} in{k} 0 pwl({ramp(corner, transition)})",
                  instance_line(k, instance, ports)]
        lines += [f"cload{k}_{pin.lower()} out{k}_{pin.lower()} 0 {load * 1e-15:.6e}" for pin in instance.outputs]
        probes += [f"v(out{k}_{pin.lower()})" for pin in instance.outputs] + [f"i(vdd{k})", f"i(vin{k})"]

    # leakage at each level of the input, from an operating point
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for level, name in ((0, "low"), (1, "high")):
        for k in range(len(instances)):
            lines.append(f"alter @vin{k}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]")
        lines.append("op")
        for k in range(len(instances)):
            lines += [f"let leakage_{name}{k} = -{vdd:g}*i(vdd{k})", f"print leakage_{name}{k}"]
        lines.append("destroy all")

    if transient:
        for k in range(len(instances)):
            lines.append(f"alter @vin{k}[pwl] = [ {ramp(corner, transition)} ]")
        lines += [f"tran {STEP!r} {START + 2 * PERIOD!r} 0 {STEP!r}", f"wrdata energy.waves {' '.join(probes)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise EnergyCheckError(f"the log prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise EnergyCheckError(f"{name} is {found[0]!r}, not a number") from None


# measurement
def simulate(instances, netlists, folder, corner, transition=energy.TRANSITION, load=energy.LOAD, transient=True):
    """The run's log text and, for a transient, its waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "energy.waves").unlink(missing_ok=True)
    text, probes = deck(instances, netlists, corner, transition, load, transient)
    (folder / "energy.sp").write_text(text)
    ngspice(folder, "energy.sp", "energy.log", 10)
    log = read_log(folder / "energy.log")
    if not transient:
        return log, None
    data = waves.read_wrdata(folder / "energy.waves", probes)
    stop = START + 2 * PERIOD
    if data["time"][-1] < stop * (1 - 1e-6):
        raise EnergyCheckError(f"the transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return log, data


def figures_of(instances, corner, log, data):
    """Leakage in W at both input levels, and for a transient the supply energy in J of the input's rise and
    fall less leakage and the input capacitance in F, per instance."""
    found = []
    for k, instance in enumerate(instances):
        low, high = printed(log, f"leakage_low{k}"), printed(log, f"leakage_high{k}")
        figures = {"leakage": (low, high)}
        found.append(figures)
        if data is None:
            continue
        time = data["time"]
        vdd = corner.vdd
        power = [-vdd * current for current in data[f"i(vdd{k})"]]
        stop = START + 2 * PERIOD
        windows = {"rise": (START, START + PERIOD, high), "fall": (START + PERIOD, stop, low)}
        for edge, (begin, end, after) in windows.items():
            for pin in instance.outputs:
                values = data[f"v(out{k}_{pin.lower()})"]
                going = "fall" if waves.value_at(time, values, begin) > vdd / 2 else "rise"
                waves.crossing(time, values, vdd / 2, going, begin, end)
                waves.settle(time, values, vdd, going, end, end, SETTLED)
            figures[edge] = waves.integral(time, power, begin, end) - after * (end - begin)
        figures["capacitance"] = -waves.integral(time, data[f"i(vin{k})"], START, START + PERIOD) / vdd
    return found


# judgement
def simulated(instance, row, figures, load, vdd):
    """The rise and fall energy that the file would hold for the measured edges, under the file's sharing of CV^2.

    The rise plus fall does not depend on the sharing: every output rises once in a rise and a fall
    of the input, so the whole CV^2 of each output comes off once.
    """
    charge = load * 1e-15 * vdd ** 2
    falls_on = "fall" if row.rises_on == "rise" else "rise"
    total = figures["rise"] + figures["fall"] - len(instance.outputs) * charge
    if row.share is None:
        return {"sum": total}
    rising = dict(zip(("rise", "fall"), instance.rising))
    rise_share, fall_share = row.share
    up = figures[row.rises_on] - charge * (rise_share * rising[row.rises_on] + fall_share * rising[falls_on])
    down = figures[falls_on] - charge * (rise_share * rising[falls_on] + fall_share * rising[row.rises_on])
    return {"sum": total, "difference": up - down}


def from_liberty(tables):
    return {"sum": tables["rise_power"] + tables["fall_power"], "difference": tables["rise_power"] - tables["fall_power"]}


def within(measured, stated, factor, name):
    """ngspice over Liberty, and whether it lies in the band; values of unlike sign never agree and a zero fails."""
    if stated == 0 or measured == 0:
        raise EnergyCheckError(f"{name}: ngspice {measured:.4g}, Liberty {stated:.4g}; a zero has no ratio")
    quotient = measured / stated
    return quotient, quotient > 0 and 1 / factor <= quotient <= factor


def judge(measured, stated, factor):
    """(figure, ngspice, Liberty, ratio, inside) for each figure that ngspice gives; every one must be inside to agree."""
    results = []
    for key in ("sum", "difference"):
        if key not in measured:
            continue
        if key not in stated:
            raise EnergyCheckError(f"the Liberty gives no {key}")
        quotient, inside = within(measured[key], stated[key], factor, key)
        results.append((key, measured[key], stated[key], quotient, inside))
    if "sum" not in measured:
        raise EnergyCheckError("ngspice gives no rise plus fall")
    return results, all(inside for *_, inside in results)


# run
def sources(extracted, kit):
    kit_spice = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICE
    found = {}
    for name, instance in INSTANCES.items():
        if instance.source == "kit SPICE":
            path = kit_spice
        else:
            path = Path(kit if instance.source == "kit" else extracted) / f"{instance.cell}.spice"
        if not path.is_file():
            config = "kit" if instance.source == "kit" else "re12"
            raise EnergyCheckError(f"{path} does not exist; `signoff extract signoff/{config}.toml` writes it")
        found[name] = path
    return found


def read_libraries(ours, corner):
    libraries = {"ours": liberty.read(ours), "kit": liberty.read(kit_path(corner.library))}
    for name, library in libraries.items():
        if corner_of(library) != corner.library:
            raise EnergyCheckError(f"the {name} Liberty is {corner_of(library)}, where {corner.library} was expected")
    return libraries


def run(extracted, kit, liberties, folder):
    """Every row of both tables and whether every judged row agrees; liberties maps each corner to our Liberty."""
    paths = sources(extracted, kit)
    folder = Path(folder)
    # the kit's SPICE and its extracted cell share subcircuit names, so each gets a deck of its own
    measured = {TT.name: {}, SS.name: {}}
    for group in ("extracted", "kit SPICE"):
        names = [name for name, instance in INSTANCES.items() if (instance.source == "kit SPICE") == (group == "kit SPICE")]
        instances = [INSTANCES[name] for name in names]
        netlists = [paths[name] for name in names]
        log, data = simulate(instances, netlists, folder / f"tt_{group.replace(' ', '_')}", TT)
        measured[TT.name].update(zip(names, figures_of(instances, TT, log, data)))
    names = sorted({name for name, _, corner, _ in CELL_ROWS if corner is SS})
    instances = [INSTANCES[name] for name in names]
    log, _ = simulate(instances, [paths[name] for name in names], folder / "ss_leakage", SS, transient=False)
    measured[SS.name].update(zip(names, figures_of(instances, SS, log, None)))

    libraries = {corner.name: read_libraries(liberties[corner.name], corner) for corner in (TT, SS)}
    energy_rows, cell_rows, agree = [], [], True
    for row in ROWS:
        instance = INSTANCES[row.instance]
        tables, _ = energy.edges(libraries[TT.name][row.library], row.side, energy.TRANSITION, energy.LOAD)
        results, inside = judge(simulated(instance, row, measured[TT.name][row.instance], energy.LOAD, TT.vdd),
                                from_liberty(tables), row.factor or KIT_FACTOR)
        if row.factor is not None:
            agree = agree and inside
        energy_rows.append((row, results))

    for name, library, corner, factor in CELL_ROWS:
        figures = measured[corner.name][name]
        side = next(row.side for row in ROWS if row.instance == name)
        stated = libraries[corner.name][library]
        pairs = [("leakage", sum(figures["leakage"]) / 2, energy.leakage(stated, side), 1e9)]
        if "capacitance" in figures:
            pairs.append(("input capacitance", figures["capacitance"], energy.input_capacitance(stated, side), 1e15))
        for key, value, expected, scale in pairs:
            quotient, inside = within(value, expected, factor or KIT_FACTOR, f"{name} {key}")
            if factor is not None:
                agree = agree and inside
            cell_rows.append((name, corner.name, key, value * scale, expected * scale, quotient, inside, factor))
    return energy_rows, cell_rows, agree


# report
def rst(header, rows):
    widths = [max(len(header[k]), *(len(cells[k]) for cells in rows)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in rows] + [rule])


def band(factor):
    return f"{1 / factor:.3f} to {factor:.2f}" if factor else "printed only"


def verdict(inside, factor):
    return ("inside" if inside else "outside") if factor else "-"


def report(energy_rows, cell_rows):
    rows = []
    for row, results in energy_rows:
        instance = INSTANCES[row.instance]
        arc = f"{instance.cell} {row.side.input} to {' + '.join(row.side.outputs)}"
        for key, measured, stated, quotient, inside in results:
            rows.append([arc, instance.source, "rise + fall" if key == "sum" else "rise - fall", f"{measured * 1e15:.2f}",
                         f"{stated * 1e15:.2f}", f"{quotient:.3f}", band(row.factor), verdict(inside, row.factor)])
    first = rst(("arc", "netlist", "figure", "ngspice (fJ)", "Liberty (fJ)", "ratio", "band", "verdict"), rows)
    rows = [[name, corner, key, f"{value:.4f}", f"{stated:.4f}", f"{quotient:.3f}", band(factor), verdict(inside, factor)]
            for name, corner, key, value, stated, quotient, inside, factor in cell_rows]
    second = rst(("cell", "corner", "figure", "ngspice", "Liberty", "ratio", "band", "verdict"), rows)
    return f"{first}\n\nleakage in nW (mean of both input levels), input capacitance in fF\n\n{second}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.energy_check")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"),
                        help="the folder of our netlists that `signoff extract` writes")
    parser.add_argument("--kit", type=Path, default=Path("build/extracted/kit"),
                        help="the folder of the kit's netlists that `signoff extract signoff/kit.toml` writes")
    parser.add_argument("--liberty", type=Path, nargs=2, required=True, metavar=("TT", "SS"),
                        help=f"our Liberty at {TT.library} and at {SS.library}")
    parser.add_argument("--folder", type=Path, default=Path("build/energy"))
    arguments = parser.parse_args(argv)
    try:
        liberties = dict(zip((TT.name, SS.name), arguments.liberty))
        energy_rows, cell_rows, agree = run(arguments.extracted, arguments.kit, liberties, arguments.folder)
    except (BenchError, EnergyCheckError, energy.EnergyError, LibertyError, MeasureError, NetlistError, RatioError,
            SimulationError) as error:
        print(f"energy check: {error}", file=sys.stderr)
        return 1
    print(f"energy at {TT.name} ({TT.vdd:g} V, {TT.temp:g} C), {energy.TRANSITION:.7g} ns input transition, "
          f"{energy.LOAD:g} fF on each output")
    print()
    print(report(energy_rows, cell_rows))
    print(f"energy check: {'PASS' if agree else 'FAIL'}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
