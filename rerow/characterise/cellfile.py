"""Characterisation files: a cell's pins, logic, arcs, side states and table grid."""

import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_TRANSITIONS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
# a grid may add the geometric midpoint of two neighbouring kit points where delay bends sharply
MIDPOINTS = tuple(round(math.sqrt(low * high), 7) for low, high in zip(KIT_TRANSITIONS, KIT_TRANSITIONS[1:]))
LEAST_LOAD = 0.0005
LOADS = (2, 13)
SENSES = ("positive_unate", "negative_unate", "non_unate")
NAME = re.compile(r"[A-Z][A-Z0-9_]*")


class CellFileError(RuntimeError):
    pass


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    sides: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    arcs: list
    legal: str
    max_capacitance: float
    transitions: list
    loads: list
    path: Path
    settle: float = 0.3

    def logic(self, expression, state):
        return evaluate(expression, state, self.path)

    def legal_states(self):
        """Every input state that the cell's legal rule allows, in counting order."""
        states = []
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, values))
            if self.logic(self.legal, state):
                states.append(state)
        return states


# logic expressions
def evaluate(expression, state, where="expression"):
    """Value (0 or 1) of a Liberty function (! & | ^ and parentheses) in one input state."""
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S)", expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression) or not tokens:
        raise CellFileError(f"{where}: cannot read {expression!r}")
    python = []
    for token in tokens:
        if token in state:
            python.append(f"({state[token]})")
        elif token in ("0", "1", "&", "|", "^", "(", ")"):
            python.append(token)
        elif token == "!":
            python.append("~")
        else:
            raise CellFileError(f"{where}: {expression!r} names {token!r}, which is no input")
    try:
        value = eval("".join(python), {"__builtins__": {}}, {})
    except SyntaxError:
        raise CellFileError(f"{where}: cannot read {expression!r}") from None
    return value & 1


def sides_of(text, where):
    state = {}
    for term in text.split():
        match = re.fullmatch(r"([A-Z][A-Z0-9_]*)=([01])", term)
        if not match:
            raise CellFileError(f"{where}: side state {text!r} is not written as PIN=0 or PIN=1")
        state[match[1]] = int(match[2])
    return state


def geometric(first, last, count):
    ratio = (last / first) ** (1 / (count - 1))
    points = [round(first * ratio**index, 7) for index in range(count - 1)]
    return points + [last]


# reading
def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellFileError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellFileError(f"{path}: {error}") from None

    name = data.get("cell")
    if not isinstance(name, str) or not name:
        raise CellFileError(f"{path}: no cell name")
    inputs = data.get("inputs")
    if not isinstance(inputs, list) or not all(isinstance(pin, str) and NAME.fullmatch(pin) for pin in inputs):
        raise CellFileError(f"{path}: inputs must be a list of pin names")
    outputs = data.get("outputs", {})
    if not isinstance(outputs, dict) or not all(isinstance(text, str) for text in outputs.values()):
        raise CellFileError(f"{path}: outputs must map each output pin to its function")
    known = {"cell", "inputs", "outputs", "arc", "legal", "max_capacitance", "transitions", "loads", "settle"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise CellFileError(f"{path}: unknown key {', '.join(unknown)}")
    legal = data.get("legal", "1")

    cell = Cell(name, list(inputs), dict(outputs), [], legal, 0.0, [], [], path)
    for state in cell.legal_states() or [dict.fromkeys(inputs, 0)]:
        for pin, function in outputs.items():
            cell.logic(function, state)
    if inputs and not cell.legal_states():
        raise CellFileError(f"{path}: no input state is legal")

    if not outputs:
        if data.get("arc"):
            raise CellFileError(f"{path}: arcs on a cell with no outputs")
        return cell

    # table grid
    capacitance = data.get("max_capacitance")
    if not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance) or capacitance <= LEAST_LOAD:
        raise CellFileError(f"{path}: max_capacitance must be a number of pF above {LEAST_LOAD}")
    transitions = data.get("transitions")
    if not isinstance(transitions, list) or not all(isinstance(point, (int, float)) for point in transitions):
        raise CellFileError(f"{path}: transitions must be a list of times in ns")
    if transitions != sorted(set(transitions)) or not set(KIT_TRANSITIONS) <= set(transitions):
        raise CellFileError(f"{path}: transitions must rise and hold all of the kit's points {KIT_TRANSITIONS}")
    extra = [point for point in transitions if point not in KIT_TRANSITIONS and point not in MIDPOINTS]
    if extra:
        raise CellFileError(f"{path}: transition {extra[0]} is neither a kit point nor one of the midpoints {MIDPOINTS}")
    loads = data.get("loads")
    if isinstance(loads, bool) or not isinstance(loads, int) or not LOADS[0] <= loads <= LOADS[1]:
        raise CellFileError(f"{path}: loads must be a whole number of load points from {LOADS[0]} to {LOADS[1]}")
    settle = data.get("settle", 0.3)
    if not isinstance(settle, (int, float)) or not 0 < settle < 100:
        raise CellFileError(f"{path}: settle must be a time in ns above 0")
    cell.settle = float(settle)
    cell.max_capacitance = float(capacitance)
    cell.transitions = [float(point) for point in transitions]
    cell.loads = geometric(LEAST_LOAD, cell.max_capacitance, loads)

    # arcs
    for number, entry in enumerate(data.get("arc", []), start=1):
        where = f"{path}: arc {number}"
        if not isinstance(entry, dict):
            raise CellFileError(f"{where}: not a table")
        related, pin, sense = entry.get("from"), entry.get("to"), entry.get("sense")
        if related not in inputs:
            raise CellFileError(f"{where}: from {related!r} is no input")
        if pin not in outputs:
            raise CellFileError(f"{where}: to {pin!r} is no output")
        if sense not in SENSES:
            raise CellFileError(f"{where}: sense {sense!r} is not one of {', '.join(SENSES)}")
        others = [other for other in inputs if other != related]
        texts = entry.get("sides", [] if not others else None)
        if not isinstance(texts, list) or (others and not texts):
            raise CellFileError(f"{where}: side states must be listed for {', '.join(others)}")
        sides = [sides_of(text, where) for text in texts] or [{}]
        for side in sides:
            if sorted(side) != sorted(others):
                raise CellFileError(f"{where}: side state {side} must set exactly {', '.join(others)}")
        check_arc(cell, Arc(related, pin, sense, sides), where)
        cell.arcs.append(Arc(related, pin, sense, sides))

    # every sensitising state must be listed
    for pin, function in outputs.items():
        for related in inputs:
            listed = [arc for arc in cell.arcs if arc.pin == pin and arc.related == related]
            needed = sensitising(cell, related, function)
            if needed and not listed:
                raise CellFileError(f"{path}: {pin} follows {related}, but no arc says so")
            if len(listed) > 1:
                raise CellFileError(f"{path}: more than one arc from {related} to {pin}")
            if listed:
                given = [dict(sorted(side.items())) for side in listed[0].sides]
                missing = [side for side in needed if dict(sorted(side.items())) not in given]
                if missing:
                    raise CellFileError(f"{path}: arc {related} to {pin} misses side state {missing[0]}")
    return cell


def sensitising(cell, related, function):
    """Side states in which the output follows the input, with both input levels legal."""
    found = []
    others = [pin for pin in cell.inputs if pin != related]
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = {**side, related: 0}, {**side, related: 1}
        if not (cell.logic(cell.legal, low) and cell.logic(cell.legal, high)):
            continue
        if cell.logic(function, low) != cell.logic(function, high):
            found.append(side)
    return found


def check_arc(cell, arc, where):
    """Each side state must move the output, and the senses must fit the stated one."""
    function = cell.outputs[arc.pin]
    senses = set()
    for side in arc.sides:
        low, high = {**side, arc.related: 0}, {**side, arc.related: 1}
        for state in (low, high):
            if not cell.logic(cell.legal, state):
                raise CellFileError(f"{where}: side state {side} is not legal")
        before, after = cell.logic(function, low), cell.logic(function, high)
        if before == after:
            raise CellFileError(f"{where}: {arc.pin} does not follow {arc.related} with {side}")
        senses.add("positive_unate" if after > before else "negative_unate")
    expected = senses.pop() if len(senses) == 1 else "non_unate"
    if expected != arc.sense:
        raise CellFileError(f"{where}: the function makes this arc {expected}, the file says {arc.sense}")
