"""Characterisation jobs: ngspice runs per cell and corner, and the Liberty tables they give."""

import itertools
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from rerow.characterise import cellfile, simulate, writer
from rerow.lef import read_area
from rerow.spice.netlist import model_library
from rerow.spice.run import SimulationError

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.80, "temp": 25, "library": "tt_025C_1v80"},
    "ss": {"name": "ss", "process": "ss", "vdd": 1.60, "temp": 100, "library": "ss_100C_1v60"},
}
CELLS = ["re12_inv_1", "re12_tap", "re12_clkbuf_8", "re12_fa_1"]
# pin capacitance comes from the grid's input slew nearest 50 ps, at the least load
CAPACITANCE_SLEW = 0.05
POINTS_PER_RUN = 150
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")
# budget of the netlists with wire resistance: 2,000 transients a corner for the whole core
TRANSIENTS_PER_CORNER = 2000


class CharacteriseError(RuntimeError):
    pass


# jobs
def check_budget(counts, limit=TRANSIENTS_PER_CORNER):
    """Refuse a plan whose transients at any corner exceed limit; counts maps (corner, cell) to (transients, ...)."""
    totals = {}
    for (corner, _), figures in counts.items():
        totals[corner] = totals.get(corner, 0) + figures[0]
    over = {corner: total for corner, total in totals.items() if total > limit}
    if over:
        text = ", ".join(f"{total} at {corner}" for corner, total in sorted(over.items()))
        raise CharacteriseError(f"{text} transients planned, {limit} a corner at most")
    return totals


def jobs_of(cell, corner, netlist, models, work):
    """ngspice runs for one cell at one corner, each of at most POINTS_PER_RUN transients."""
    grid = itertools.product(enumerate(cell.transitions), enumerate(cell.loads))
    targets = [(row * len(cell.loads) + column, transition, load) for (row, transition), (column, load) in grid]
    return batches(cell, corner, netlist, models, work, targets, leakage=True)


def batches(cell, corner, netlist, models, work, targets, leakage=False, header=None, groups=None):
    """ngspice runs that measure every needed edge at each (table, transition, load) of targets.

    Returns the jobs, the transient count and the edges a target. Leakage states go with the
    first run where asked for; header, where given, replaces the model library and temperature;
    groups, where given, replaces the characteriser's edges of each transient.
    """
    vdd = corner["vdd"]
    states = [tuple(state[pin] for pin in cell.inputs) for state in cell.legal_states()] if cell.inputs else [()]
    states = states if leakage else []
    if groups is None:
        groups = simulate.transients(simulate.needed_edges(cell)) if cell.outputs else []
    points = []
    for table, transition, load in targets:
        for walk in groups:
            points.append(simulate.plan(cell, len(points), table, transition, load, walk, vdd))

    runs = [points[start:start + POINTS_PER_RUN] for start in range(0, len(points), POINTS_PER_RUN)] or [[]]
    jobs = []
    for number, chosen in enumerate(runs):
        folder = Path(work) / corner["name"] / cell.name / f"run{number}"
        first = states if number == 0 else []
        text, vectors = simulate.deck(cell, corner, netlist, models, first, chosen, vdd, header)
        cost = sum(point.stop / point.step for point in chosen) + 1
        jobs.append({"cell": cell, "corner": corner, "folder": folder, "deck": text, "vectors": vectors,
                     "points": chosen, "states": first, "cost": cost})
    return jobs, len(points), sum(len(walk) for walk in groups)


def run_job(job):
    cell, vdd = job["cell"], job["corner"]["vdd"]
    started = time.monotonic()
    leakages = simulate.run(job["folder"], job["deck"])
    if sorted(leakages) != list(range(len(job["states"]))):
        raise SimulationError(f"{job['folder']}: ngspice printed leakage for {len(leakages)} of {len(job['states'])} states")
    events = {}
    for point in job["points"]:
        events.setdefault(point.table, []).extend(simulate.read_point(job["folder"], cell, point, job["vectors"], vdd))
    return {"leakage": leakages, "events": events, "seconds": time.monotonic() - started}


# worst side state
def slowest(candidates):
    """The (label, delay, slew) with the greatest delay; a tie keeps the first listed."""
    if not candidates:
        raise CharacteriseError("no side state was measured")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best


# tables
def side_label(cell, state):
    return " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, state))


def arc_events(cell, arc, events, rising):
    chosen = []
    for event in events:
        if event["pin"] != arc.related or arc.pin not in event["outputs"]:
            continue
        side = {pin: level for pin, level in zip(cell.inputs, event["before"]) if pin != arc.related}
        if side not in arc.sides or event["outputs"][arc.pin]["rising"] != rising:
            continue
        chosen.append(event)
    return chosen


def tables(cell, corner, leakage, events):
    """Liberty figures from the measured edges, in the kit's units.

    A delay table keeps the slowest side state and a slew table the largest slew, so both bound
    every state. An energy table keeps the mean over the side states, since power is an average.
    An edge that switches both outputs of re12_fa_1 puts its whole energy on each output's
    table, as signoff's arcs check counts it.
    """
    result = {"leakage": [], "inputs": {}, "timing": {}, "power": {}}
    states = cell.legal_states() if cell.inputs else [{}]
    for number, state in enumerate(states):
        result["leakage"].append((state, leakage[number] * 1e9))
    if not cell.outputs:
        return result

    size = len(cell.loads)
    nearest = min(range(len(cell.transitions)), key=lambda row: abs(cell.transitions[row] - CAPACITANCE_SLEW))
    for pin in cell.inputs:
        figures = {}
        for rising, key in ((True, "rise_capacitance"), (False, "fall_capacitance")):
            found = [event["capacitance"] for event in events[nearest * size] if event["pin"] == pin and event["rising"] == rising]
            if not found:
                raise CharacteriseError(f"{cell.name}: no {key} edge of {pin}")
            figures[key] = sum(found) / len(found) * 1e12
        result["inputs"][pin] = figures

    for arc in cell.arcs:
        timing = {kind: [[0.0] * size for _ in cell.transitions] for kind in TIMING}
        power = {kind: [[0.0] * size for _ in cell.transitions] for kind in POWER}
        for row, column in itertools.product(range(len(cell.transitions)), range(size)):
            figures = point_figures(cell, arc, events[row * size + column])
            for kind in TIMING:
                timing[kind][row][column] = figures[kind]
            for kind in POWER:
                power[kind][row][column] = figures[kind]
        result["timing"][(arc.related, arc.pin)] = timing
        result["power"][(arc.related, arc.pin)] = power
    return result


def point_figures(cell, arc, events):
    """Delay, slew and energy of one arc at one table point, in ns and pJ, from that point's edges."""
    figures = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        chosen = arc_events(cell, arc, events, rising)
        expected = len(arc.sides)
        if len(chosen) != expected:
            raise CharacteriseError(
                f"{cell.name} {arc.related} to {arc.pin} {edge}: {len(chosen)} edges measured, {expected} expected"
            )
        candidates = [(side_label(cell, event["before"]), event["outputs"][arc.pin]["delay"],
                       event["outputs"][arc.pin]["slew"]) for event in chosen]
        _, delay, _ = slowest(candidates)
        figures[f"cell_{edge}"] = delay * 1e9
        figures[f"{edge}_transition"] = max(slew for _, _, slew in candidates) * 1e9
        figures[f"{edge}_power"] = sum(event["energy"] for event in chosen) / len(chosen) * 1e12
    return figures


# whole library
def read_cells(folder, names):
    cells = [cellfile.read(Path(folder) / f"{name}.toml") for name in names]
    for cell, name in zip(cells, names):
        if cell.name != name:
            raise CharacteriseError(f"{cell.path} describes {cell.name}, not {name}")
    return cells


def characterise(names, corners, workers, cellfiles, netlists, lef, work, out):
    """Run every job on workers threads and write one Liberty file per corner to out."""
    library = model_library()
    cells = read_cells(cellfiles, names)
    areas = {cell.name: read_area(Path(lef) / f"{cell.name}.lef", cell.name) for cell in cells}

    jobs, counts = [], {}
    for corner_name in corners:
        corner = CORNERS[corner_name]
        for cell in cells:
            netlist = Path(netlists).resolve() / f"{cell.name}.spice"
            found, transients, edges = jobs_of(cell, corner, netlist, library, Path(work).resolve())
            jobs += found
            counts[(corner_name, cell.name)] = (transients, edges, len(found))
    check_budget(counts)

    started = time.monotonic()
    order = sorted(range(len(jobs)), key=lambda number: -jobs[number]["cost"])
    left = {key: count for key, (_, _, count) in counts.items()}
    outcomes = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, jobs[number]): number for number in order}
        for future in as_completed(futures):
            number = futures[future]
            outcomes[number] = future.result()

            # progress, as each cell finishes at a corner
            key = (jobs[number]["corner"]["name"], jobs[number]["cell"].name)
            left[key] -= 1
            if not left[key]:
                done = sum(not count for count in left.values())
                print(f"characterise: {key[1]} {key[0]} done at {time.monotonic() - started:.1f} s "
                      f"({done} of {len(left)})", flush=True)

    Path(out).mkdir(parents=True, exist_ok=True)
    for corner_name in corners:
        corner = CORNERS[corner_name]
        results = {}
        for cell in cells:
            leakage, events, seconds = {}, {}, 0.0
            for number, job in enumerate(jobs):
                if job["cell"] is cell and job["corner"] is corner:
                    leakage.update(outcomes[number]["leakage"])
                    for table, found in outcomes[number]["events"].items():
                        events.setdefault(table, []).extend(found)
                    seconds += outcomes[number]["seconds"]
            results[cell.name] = tables(cell, corner, leakage, events)
            transients, edges, runs = counts[(corner_name, cell.name)]
            print(f"characterise: {cell.name} {corner_name}: {transients} transients ({edges} edges a table point) "
                  f"in {runs} ngspice runs, {len(leakage)} leakage states, {seconds:.1f} s of ngspice")
        name = f"re12__{corner['library']}"
        text = writer.write(name, corner, cells, results, areas)
        (Path(out) / f"{name}.lib").write_text(text)
        total = sum(counts[(corner_name, cell.name)][0] for cell in cells)
        print(f"characterise: {corner_name}: {total} transients, wrote {Path(out) / (name + '.lib')}")
    print(f"characterise: {len(jobs)} ngspice runs on {workers} workers in {time.monotonic() - started:.1f} s")
