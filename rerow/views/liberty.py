"""A small Liberty reader: groups, simple and complex attributes, and lookup tables."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


# index points closer than this share a point; the kit prints 0.0531329 and 0.05313293 for the same one
SAME = 1e-5


TOKEN = re.compile(
    r"(?P<space>[ \t\r\n]+|\\[ \t]*\r?\n)"
    r'|(?P<comment>/\*.*?\*/|//[^\n]*)'
    r'|(?P<string>"(?:[^"\\\n]|\\.)*")'
    r'|(?P<punct>[{}();:,])'
    r'|(?P<word>(?!/\*)[^\s{}();:,"\\]+)',
    re.S,
)


def tokens(text, source):
    """(kind, text, line) for every token; an unclosed comment or string fails."""
    position, line = 0, 1
    result = []
    for match in TOKEN.finditer(text):
        if match.start() != position:
            break
        kind = match.lastgroup
        value = match.group()
        if kind in ("word", "string", "punct"):
            result.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    if position != len(text):
        snippet = text[position:position + 30].splitlines()[0] if text[position:].strip() else ""
        raise LibertyError(f"{source}:{line}: cannot read from {snippet!r}")
    return result


@dataclass
class Group:
    kind: str
    names: list
    line: int = 0
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def number(self, key):
        """A simple attribute as a float; a missing or non-numeric value fails."""
        if key not in self.attributes:
            raise LibertyError(f"line {self.line}: {self.kind}({self.name}) has no {key}")
        try:
            return float(self.attributes[key])
        except ValueError:
            raise LibertyError(f"line {self.line}: {self.kind}({self.name}) {key} is not a number: {self.attributes[key]!r}") from None

    def complex_values(self, key):
        found = [values for name, values in self.complex if name == key]
        if len(found) > 1:
            raise LibertyError(f"line {self.line}: {self.kind}({self.name}) has {key} {len(found)} times")
        return found[0] if found else None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]
        label = f"{kind}({name})" if name is not None else kind
        if not found:
            raise LibertyError(f"line {self.line}: {self.kind}({self.name}) has no {label}")
        if len(found) > 1:
            raise LibertyError(f"line {self.line}: {self.kind}({self.name}) has {len(found)} of {label}")
        return found[0]


def unquote(value):
    return value[1:-1] if len(value) >= 2 and value[0] == value[-1] == '"' else value


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.items = tokens(text, source)
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.items[self.index][2] if self.index < len(self.items) else (self.items[-1][2] if self.items else 1)
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self, offset=0):
        position = self.index + offset
        return self.items[position] if position < len(self.items) else ("end", "", None)

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind == "end":
            self.fail(f"file ends where {expected or 'more'} was expected")
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def arguments(self):
        """The values between parentheses, commas between them."""
        self.take("(")
        values = []
        while self.peek()[1] != ")":
            kind, value, _ = self.take()
            if kind not in ("word", "string"):
                self.fail(f"unexpected {value!r} in a parenthesised list")
            values.append(unquote(value))
            if self.peek()[1] == ",":
                self.take(",")
            elif self.peek()[1] != ")":
                self.fail(f"expected ',' or ')', found {self.peek()[1]!r}")
        self.take(")")
        return values

    def statement(self, parent):
        kind, key, line = self.take()
        if kind != "word":
            self.fail(f"expected an attribute or group name, found {key!r}", line)
        if self.peek()[0] == "end":
            self.fail(f"file ends after {key}", line)
        following = self.peek()[1]
        if following == ":":
            self.take(":")
            parts = []
            while self.peek()[1] != ";":
                part_kind, part, part_line = self.take()
                if part_kind == "punct" and part in "{}":
                    self.fail(f"{key}: missing ';' before {part!r}", part_line)
                parts.append(part)
            self.take(";")
            if not parts:
                self.fail(f"{key} has no value", line)
            if key in parent.attributes:
                self.fail(f"{key} given twice in {parent.kind}({parent.name})", line)
            parent.attributes[key] = unquote(" ".join(parts)) if len(parts) > 1 else unquote(parts[0])
            return
        if following != "(":
            self.fail(f"{key}: expected ':' or '(', found {following!r}", line)
        values = self.arguments()
        if self.peek()[1] == "{":
            self.take("{")
            group = Group(key, values, line)
            while self.peek()[1] != "}":
                if self.peek()[0] == "end":
                    self.fail(f"{key}({', '.join(values)}) opened on line {line} is never closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
            return
        self.take(";")
        parent.complex.append((key, values))

    def library(self):
        root = Group("file", [], 1)
        while self.peek()[0] != "end":
            if self.peek()[1] == "}":
                self.fail("'}' with no group open")
            self.statement(root)
        if len(root.groups) != 1 or root.groups[0].kind != "library" or root.attributes or root.complex:
            self.fail("a Liberty file holds exactly one library group and nothing else", 1)
        return root.groups[0]


def parse(text, source="<text>"):
    return Parser(text, source).library()


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return parse(text, str(path))


# tables
def numbers(text, where):
    try:
        return [float(part) for part in text.replace("\\", " ").split(",") if part.strip()]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text!r}") from None


@dataclass
class Table:
    kind: str
    template: str
    index_1: list
    index_2: list
    values: list
    line: int


def templates(library):
    """Index lists of every lu_table_template and power_lut_template, by name."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.all(kind):
            found[group.name] = group
    return found


def table(group, library_templates=None):
    """A lookup table group as a Table; indices must rise and the values must fill them."""
    where = f"line {group.line}: {group.kind}({group.name})"
    template = (library_templates or {}).get(group.name)
    indices = []
    for key in ("index_1", "index_2"):
        values = group.complex_values(key)
        if values is None and template is not None:
            values = template.complex_values(key)
        if values is None:
            indices.append([])
            continue
        if len(values) != 1:
            raise LibertyError(f"{where}: {key} must be one quoted list")
        indices.append(numbers(values[0], f"{where} {key}"))
    index_1, index_2 = indices
    if not index_1 and index_2:
        raise LibertyError(f"{where}: index_2 without index_1")
    for key, index in (("index_1", index_1), ("index_2", index_2)):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{where}: {key} does not rise: {index}")

    rows = group.complex_values("values")
    if rows is None:
        raise LibertyError(f"{where}: no values")
    values = [numbers(row, f"{where} values") for row in rows]
    if not index_1:
        if len(values) != 1 or len(values[0]) != 1:
            raise LibertyError(f"{where}: a table without indices holds one value")
    elif not index_2:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise LibertyError(f"{where}: {sum(map(len, values))} values for {len(index_1)} index_1 points")
    else:
        if len(values) != len(index_1):
            raise LibertyError(f"{where}: {len(values)} rows of values for {len(index_1)} index_1 points")
        short = [i for i, row in enumerate(values) if len(row) != len(index_2)]
        if short:
            raise LibertyError(f"{where}: row {short[0] + 1} has {len(values[short[0]])} values for {len(index_2)} index_2 points")
    return Table(group.kind, group.name, index_1, index_2, values, group.line)


def nearest(index, target):
    """Position of the index point nearest the target on a log scale; a tie takes the lower point."""
    if not index or target <= 0 or index[0] <= 0:
        raise LibertyError(f"no positive index point near {target} in {index}")
    distances = [abs(math.log(point / target)) for point in index]
    return distances.index(min(distances))


# cells
def cell(library, name):
    return library.one("cell", name)


def arcs(pin):
    """The timing groups of a pin; each must name its related pin."""
    found = pin.all("timing")
    for group in found:
        if not group.get("related_pin"):
            raise LibertyError(f"line {group.line}: timing of pin {pin.name} has no related_pin")
    return found


def locate(index, point):
    """(lower, upper, weight) for linear interpolation; an index point has weight 0 and lower == upper, outside is None."""
    for position, value in enumerate(index):
        if abs(value - point) <= SAME * max(abs(value), abs(point)):
            return position, position, 0.0
    if not index or not index[0] < point < index[-1]:
        return None
    upper = next(position for position, value in enumerate(index) if value > point)
    lower = upper - 1
    return lower, upper, (point - index[lower]) / (index[upper] - index[lower])


def interpolate(table, transition, load):
    """A 2-D table's value at one point inside its index range, bilinear as OpenSTA reads it."""
    places = []
    for index, value, key in ((table.index_1, transition, "index_1"), (table.index_2, load, "index_2")):
        place = locate(index, value)
        if place is None:
            span = f"runs from {index[0]} to {index[-1]}" if index else "is empty"
            raise LibertyError(f"line {table.line}: {table.kind} {key} {span}, not to {value}")
        places.append(place)
    (row, next_row, across), (column, next_column, up) = places
    values = table.values
    low = values[row][column] * (1 - up) + values[row][next_column] * up
    high = values[next_row][column] * (1 - up) + values[next_row][next_column] * up
    return low * (1 - across) + high * across
