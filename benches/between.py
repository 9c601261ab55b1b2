"""Command bench: a cell's delay and slew tables against ngspice between their index points."""

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches.measure import figure_line
from benches.spice import BenchError, corner, environment_path
from rerow.characterise import cellfile, simulate as decks
from rerow.characterise.cellfile import CellFileError
from rerow.characterise.jobs import CORNERS, TIMING, CharacteriseError, batches, point_figures, run_job
from rerow.spice.netlist import NetlistError
from rerow.spice.run import SimulationError
from rerow.spice.waves import MeasureError
from rerow.views import liberty
from rerow.views.liberty import LibertyError

# the arcs check's allowance: 5% of ngspice or 2 ps, whichever is larger
SHARE = 0.05
FLOOR_NS = 0.002
DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")


@dataclass
class Item:
    related: str
    pin: str
    kind: str
    where: str
    transition: float
    load: float
    liberty: float
    ngspice: float

    @property
    def error(self):
        return self.liberty - self.ngspice

    @property
    def over(self):
        """The error over its allowance; above 1 is a miss."""
        return abs(self.error) / max(SHARE * abs(self.ngspice), FLOOR_NS)


# points
def middles(index):
    return [math.sqrt(low * high) for low, high in zip(index, index[1:])]


def between_points(index_1, index_2):
    """(where, transition, load) of every point between the index points.

    Geometric midpoints of neighbouring transitions at each load point, of neighbouring loads at
    each transition point, and of both.
    """
    if len(index_1) < 2 or len(index_2) < 2:
        raise BenchError(f"an index of {len(index_1)} by {len(index_2)} points has nothing between its points")
    points = [("transition", transition, load) for transition in middles(index_1) for load in index_2]
    points += [("load", transition, load) for transition in index_1 for load in middles(index_2)]
    points += [("both", transition, load) for transition in middles(index_1) for load in middles(index_2)]
    return points


# Liberty
def liberty_tables(path, cell, conditions):
    """Delay and slew tables of each timing arc of a cell, keyed by (related, pin) and kind, and their one index.

    Every arc of the Liberty must be an arc of the characterisation file and the other way round,
    so that no table goes unchecked.
    """
    library = liberty.read(path)
    for key, expected in (("nom_voltage", conditions["vdd"]), ("nom_temperature", conditions["temp"])):
        if abs(library.number(key) - expected) > 1e-6:
            raise BenchError(f"{path}: {key} is {library.number(key):g}, the corner's is {expected:g}")
    group = liberty.cell(library, cell.name)
    templates = liberty.templates(library)

    found = {}
    for pin in group.all("pin"):
        for timing in liberty.arcs(pin):
            key = (timing.get("related_pin"), pin.name)
            if key in found:
                raise BenchError(f"{path}: {cell.name} has two timing groups from {key[0]} to {key[1]}")
            found[key] = {kind: liberty.table(timing.one(kind), templates) for kind in TIMING}
    planned = {(arc.related, arc.pin) for arc in cell.arcs}
    for key in sorted(set(found) ^ planned):
        side = "the Liberty" if key in found else cell.path
        raise BenchError(f"{cell.name} arc {key[0]} to {key[1]} is only in {side}")

    indices = {(tuple(table.index_1), tuple(table.index_2)) for tables in found.values() for table in tables.values()}
    if len(indices) != 1:
        raise BenchError(f"{path}: the tables of {cell.name} do not share one index")
    index_1, index_2 = indices.pop()
    return found, list(index_1), list(index_2)


# judgement
def worst(items, kinds):
    """The item of the given kinds whose error is largest against its allowance; a tie keeps the first."""
    chosen = [item for item in items if item.kind in kinds]
    if not chosen:
        raise BenchError(f"no {' or '.join(kinds)} item was measured")
    found = chosen[0]
    for item in chosen[1:]:
        if item.over > found.over:
            found = item
    return found


def figures(items):
    delay, slew = worst(items, DELAYS), worst(items, SLEWS)
    return {
        "delay_over_allowance": delay.over,
        "slew_over_allowance": slew.over,
        "worst_delay_error_pct": 100 * delay.error / delay.ngspice,
        "worst_slew_error_pct": 100 * slew.error / slew.ngspice,
        "misses": sum(item.over > 1 for item in items),
        "items_measured": len(items),
    }


PLACES = {"transition": "between transitions", "load": "between loads", "both": "between transitions and loads"}


def describe(item):
    return (f"{item.related} to {item.pin} {item.kind} at {item.transition:.6g} ns and {item.load * 1e3:.4g} fF "
            f"({PLACES[item.where]}): Liberty {item.liberty * 1e3:.2f} ps, ngspice {item.ngspice * 1e3:.2f} ps, "
            f"{item.over:.2f} times the allowance")


def write_items(path, items):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["related", "pin", "kind", "between", "transition_ns", "load_pf", "liberty_ns", "ngspice_ns",
                         "error_pct", "over_allowance"])
        for item in items:
            writer.writerow([item.related, item.pin, item.kind, item.where, f"{item.transition:.7g}", f"{item.load:.7g}",
                             f"{item.liberty:.6f}", f"{item.ngspice:.6f}", f"{100 * item.error / item.ngspice:.3f}",
                             f"{item.over:.4f}"])


def compare(cell, tables, points, events):
    """One item for each point, arc and table kind: the Liberty as OpenSTA reads it beside ngspice."""
    items = []
    for number, (where, transition, load) in enumerate(points):
        for arc in cell.arcs:
            measured = point_figures(cell, arc, events.get(number, []))
            for kind in TIMING:
                listed = liberty.interpolate(tables[(arc.related, arc.pin)][kind], transition, load)
                items.append(Item(arc.related, arc.pin, kind, where, transition, load, listed, measured[kind]))
    return items


# simulation
def simulate(cell, conditions, header, netlist, folder, points, workers):
    """The measured edges at each point, keyed by its position in points.

    Every edge has a transient of its own and starts from the operating point, as signoff's arcs
    check starts, whatever the characteriser puts together in one transient.
    """
    targets = [(number, transition, load) for number, (_, transition, load) in enumerate(points)]
    groups = decks.alone(decks.needed_edges(cell))
    jobs, transients, _ = batches(cell, conditions, Path(netlist).resolve(), None, Path(folder).resolve(), targets,
                                  header=Path(header).resolve(), groups=groups)
    started = time.monotonic()
    events = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for outcome in pool.map(run_job, jobs):
            for number, found in outcome["events"].items():
                events.setdefault(number, []).extend(found)
    print(f"between: {cell.name} {conditions['name']}: {len(points)} points, {transients} transients in {len(jobs)} "
          f"ngspice runs on {workers} workers, {time.monotonic() - started:.1f} s", file=sys.stderr)
    return events


def run(name, cellfiles, liberty_folder, header, netlist, folder, workers):
    corner_name, vdd = corner()
    if corner_name not in CORNERS:
        raise BenchError(f"corner {corner_name} is not characterised; the Liberty has {', '.join(CORNERS)}")
    conditions = CORNERS[corner_name]
    if abs(conditions["vdd"] - vdd) > 1e-6:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g}, the {corner_name} Liberty is made at {conditions['vdd']:g} V")

    cell = cellfile.read(Path(cellfiles) / f"{name}.toml")
    path = Path(liberty_folder) / f"re12__{conditions['library']}.lib"
    tables, index_1, index_2 = liberty_tables(path, cell, conditions)
    points = between_points(index_1, index_2)
    events = simulate(cell, conditions, header, netlist, folder, points, workers)

    items = compare(cell, tables, points, events)
    write_items(Path(folder) / "between.csv", items)
    for kinds in (DELAYS, SLEWS):
        print(f"between: {cell.name} {corner_name} worst: {describe(worst(items, kinds))}", file=sys.stderr)
    return figures(items)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.between", description=__doc__)
    parser.add_argument("cell", help="the cell, as named in its characterisation file")
    parser.add_argument("--cellfiles", type=Path, default=Path("cells/re12"))
    parser.add_argument("--liberty", type=Path, default=Path("lib"), help="the folder of the committed Liberty")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    if arguments.jobs < 1:
        print("between: -j must be at least 1", file=sys.stderr)
        return 2
    try:
        printed = run(arguments.cell, arguments.cellfiles, arguments.liberty, environment_path("SIGNOFF_HEADER"),
                      environment_path("SIGNOFF_NETLIST"), environment_path("SIGNOFF_DIR"), arguments.jobs)
        lines = [figure_line(key, value) for key, value in printed.items()]
    except (BenchError, CellFileError, CharacteriseError, LibertyError, MeasureError, NetlistError,
            SimulationError) as error:
        print(f"between {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
