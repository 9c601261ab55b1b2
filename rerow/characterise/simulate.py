"""ngspice decks for one worker: leakage operating points and the transients of its table points."""

import re
from dataclasses import dataclass
from pathlib import Path

from rerow.spice import run as spice
from rerow.spice import waves
from rerow.spice.netlist import subckt_ports
from rerow.spice.run import SimulationError
from rerow.spice.waves import MeasureError

SUPPLIES = (("VPWR", True), ("VPB", True), ("VGND", False), ("VNB", False))
OPTIONS = ".option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-10"
FIRST_EDGE = 0.1e-9
# every output ends its window within 2% of its rail
SETTLED = 0.02
SAMPLES_PER_WINDOW = 50


@dataclass
class Edge:
    pin: str
    rising: bool
    before: tuple
    after: tuple
    start: float = 0.0
    end: float = 0.0
    copy: int = 0


@dataclass
class Point:
    index: int
    table: int
    transition: float
    load: float
    ramp: float
    window: float
    stop: float
    step: float
    edges: list


# edge sequence
def needed_edges(cell):
    """Both edges of every input in every side state that one of its arcs lists, in a fixed order."""
    found = []
    for pin in cell.inputs:
        sides = []
        for arc in cell.arcs:
            if arc.related == pin:
                for side in arc.sides:
                    if side not in sides:
                        sides.append(side)
        for side in sorted(sides, key=lambda side: [side[name] for name in cell.inputs if name in side]):
            low = tuple(0 if name == pin else side[name] for name in cell.inputs)
            high = tuple(1 if name == pin else side[name] for name in cell.inputs)
            for before, after, rising in ((low, high, True), (high, low, False)):
                edge = Edge(pin, rising, before, after)
                if edge not in found:
                    found.append(edge)
    return found


def transients(edges):
    """The edges two to a transient: an input's fall and its rise in one side state.

    Each edge of a transient runs on its own copy of the cell, so every edge starts from the
    operating point, where signoff's arcs check starts. An edge that follows another on the same
    copy starts from the stack nodes that the first one left: in re12_fa_1 that made falls up to
    7% faster at tt, and the COUT rise after a CI fall 3% narrower at ss (1.5 ns, 0.5 fF). Two
    copies for one edge's time cost about what one copy for two edges' time does.
    """
    groups = []
    for edge in edges:
        if edge.rising:
            continue
        partner = [other for other in edges if other.rising and other.pin == edge.pin and other.before == edge.after]
        if len(partner) != 1:
            raise SimulationError(f"the fall of {edge.pin} from {edge.before} has no rising partner")
        groups.append([edge, partner[0]])
    return groups


def alone(edges):
    """Every edge in a transient of its own, on one copy of the cell."""
    return [[edge] for edge in edges]


# timing of one point
def plan(cell, index, table, transition, load, walk, vdd):
    """Times of the edges of one transient at one table point, scaled to its slew and load.

    The edges of walk start together, each on its own copy of the cell. The window is long
    enough for the outputs to settle: the cell's own settling time at no load, and an estimate of
    the output slew that grows with the load up to 1.6 ns at max_capacitance (at 1.8 V; it grows
    as 1/V^2 at a lower supply).
    """
    ramp = transition * 1e-9 / 0.6
    estimate = 0.05e-9 + 1.6e-9 * load / cell.max_capacitance * (1.8 / vdd) ** 2
    window = ramp + cell.settle * 1e-9 * (1.8 / vdd) ** 2 + 5 * estimate
    edges = [Edge(edge.pin, edge.rising, edge.before, edge.after, FIRST_EDGE, FIRST_EDGE + window, copy)
             for copy, edge in enumerate(walk)]
    stop = FIRST_EDGE + window
    return Point(index, table, transition, load, ramp, window, stop, window / SAMPLES_PER_WINDOW, edges)


def copies(points):
    """Copies of the cell that a deck needs: one for each edge of its largest transient."""
    return max([len(point.edges) for point in points] + [1])


def pwl(cell, pin, point, vdd, copy=0):
    """The source of one input of one copy: held at the before state of that copy's edge, then its ramp.

    A copy without an edge at this point holds the before state of the point's first edge.
    """
    position = cell.inputs.index(pin)
    mine = [edge for edge in point.edges if edge.copy == copy]
    held = mine[0] if mine else (point.edges[0] if point.edges else None)
    level = held.before[position] if held else 0
    values = [0.0, level * vdd]
    for edge in mine:
        if edge.pin != pin:
            continue
        values += [edge.start, (1 - edge.after[position]) * vdd, edge.start + point.ramp, edge.after[position] * vdd]
    values += [point.stop + 1e-9, values[-1]]
    return " ".join(f"{value:.9e}" for value in values)


# deck
def node(pin, copy=0):
    """The node of a port on a copy of the cell: the first copy keeps the port's name."""
    return pin.lower() if copy == 0 else f"{pin.lower()}_{copy}"


def vectors_of(cell, copy):
    names = [f"v({node(pin, copy)})" for pin in cell.inputs + list(cell.outputs)]
    return names + [f"i(v{node(pin, copy)})" for pin in cell.inputs] + [f"i(v{node(pin, copy)})" for pin, _ in SUPPLIES]


def deck(cell, corner, netlist, models, states, points, vdd, header=None):
    """One ngspice deck; the models come from a section of the model library, or from a header that holds them and the temperature.

    Leakage is measured on the first copy of the cell; every copy holds the same state.
    """
    ports = subckt_ports(netlist).get(cell.name)
    if ports is None:
        raise SimulationError(f"{netlist}: no .subckt {cell.name}")
    known = set(cell.inputs) | set(cell.outputs) | {pin for pin, _ in SUPPLIES}
    if set(ports) != known:
        raise SimulationError(
            f"{netlist}: {cell.name} has ports {' '.join(ports)}, the characterisation file {' '.join(sorted(known))}"
        )
    outputs = list(cell.outputs)
    count = copies(points)
    lines = [
        f"* {cell.name} at {corner['name']}, {vdd:g} V, {corner['temp']:g} C: {len(states)} leakage states, "
        f"{len(points)} transients on {count} {'copy' if count == 1 else 'copies'} of the cell",
        *([f".include {header}"] if header else [f".lib {models} {corner['process']}", f".temp {corner['temp']:g}"]),
        f".include {netlist}",
    ]
    for copy in range(count):
        lines.append(f"{node('xcell', copy)} {' '.join(node(port, copy) for port in ports)} {cell.name}")
        for pin, high in SUPPLIES:
            lines.append(f"v{node(pin, copy)} {node(pin, copy)} 0 {vdd if high else 0:g}")
        for pin in cell.inputs:
            lines.append(f"v{node(pin, copy)} {node(pin, copy)} 0 pwl(0 0 1 0)")
        for pin in outputs:
            lines.append(f"cload_{node(pin, copy)} {node(pin, copy)} 0 1f")
    lines.append(OPTIONS)

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    supplies = [f"{vdd if high else 0:g}*i(v{node(pin)})" for pin, high in SUPPLIES]
    for number, state in enumerate(states):
        for copy in range(count):
            for pin, level in zip(cell.inputs, state):
                lines.append(f"alter @v{node(pin, copy)}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]")
        # every source counts, the input drivers too, since gate leakage flows through them
        drivers = [f"{level * vdd:g}*i(v{node(pin)})" for pin, level in zip(cell.inputs, state)]
        lines.append("op")
        lines.append(f"let leakage{number} = -({' + '.join(supplies + drivers)})")
        lines.append(f"print leakage{number}")
        lines.append("destroy all")

    vectors = [name for copy in range(count) for name in vectors_of(cell, copy)]
    if points:
        lines.append(f"save {' '.join(vectors)}")
    for point in points:
        for copy in range(count):
            for pin in cell.inputs:
                lines.append(f"alter @v{node(pin, copy)}[pwl] = [ {pwl(cell, pin, point, vdd, copy)} ]")
            for pin in outputs:
                lines.append(f"alter cload_{node(pin, copy)} = {point.load * 1e-12:.6e}")
        lines.append(f"tran {point.step:.6e} {point.stop:.9e} 0 {point.step:.6e}")
        lines.append(f"wrdata point{point.index}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# running
def run(folder, text, minutes=30):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("point*.txt"):
        old.unlink()
    (folder / "deck.sp").write_text(text)
    spice.ngspice(folder, "deck.sp", "deck.log", minutes)
    return read_log(folder / "deck.log")


def read_log(path):
    """The leakage figures that a run printed; an error line fails."""
    text = spice.read_log(path)
    leakages = {}
    for match in re.finditer(r"^leakage(\d+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            leakages[int(match[1])] = float(match[2])
        except ValueError:
            raise SimulationError(f"{path}: leakage{match[1]} is {match[2]!r}, not a number") from None
    return leakages


# measuring one transient
def events(cell, point, data, vdd):
    """Delay, slew, input charge and supply energy of every measured edge of one transient."""
    time = data["time"]
    found = []
    for edge in point.edges:
        direction = "rise" if edge.rising else "fall"
        pin = node(edge.pin, edge.copy)
        start = waves.crossing(time, data[f"v({pin})"], vdd / 2, direction, edge.start, edge.end)
        record = {
            "pin": edge.pin,
            "rising": edge.rising,
            "before": edge.before,
            "after": edge.after,
            "outputs": {},
        }

        charge = -waves.integral(time, data[f"i(v{pin})"], edge.start, edge.end)
        record["capacitance"] = abs(charge) / vdd

        supply = [0.0] * len(time)
        for name, high in SUPPLIES:
            if high:
                current = data[f"i(v{node(name, edge.copy)})"]
                supply = [total - vdd * value for total, value in zip(supply, current)]
        energy = waves.integral(time, supply, edge.start, edge.end)
        energy -= waves.value_at(time, supply, edge.end) * (edge.end - edge.start)

        before = dict(zip(cell.inputs, edge.before))
        after = dict(zip(cell.inputs, edge.after))
        for output, function in cell.outputs.items():
            old, new = cell.logic(function, before), cell.logic(function, after)
            values = data[f"v({node(output, edge.copy)})"]
            waves.settle(time, values, vdd, "rise" if new else "fall", edge.end, edge.end, SETTLED)
            if old == new:
                continue
            going = "rise" if new else "fall"
            delay = waves.crossing(time, values, vdd / 2, going, edge.start, edge.end) - start
            record["outputs"][output] = {
                "rising": bool(new),
                "delay": delay,
                "slew": waves.slew(time, values, vdd, going, edge.start, edge.end),
            }
            if new:
                energy -= point.load * 1e-12 * vdd * vdd
        record["energy"] = energy
        found.append(record)
    return found


def read_point(folder, cell, point, vectors, vdd):
    path = Path(folder) / f"point{point.index}.txt"
    try:
        data = waves.read_wrdata(path, vectors)
        if data["time"][-1] < point.stop * (1 - 1e-6):
            raise MeasureError(f"{path}: the run stopped at {data['time'][-1]:.4g} s of {point.stop:.4g} s")
        return events(cell, point, data, vdd)
    except MeasureError as error:
        raise SimulationError(f"{cell.name} point {point.index}: {error}") from None

