"""Verilog models: the hand-written body with a specify block read off the Liberty tables."""

import argparse
import re
import sys
from pathlib import Path

from rerow.views import liberty
from rerow.views.liberty import LibertyError

# the table entry every specify delay is taken from, by nearest index point
SLEW_NS = 0.0531329
LOAD_PF = 0.010
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
GENERATOR = "python3 -m rerow.views.verilog"


class ViewError(ValueError):
    pass


# Verilog body
def ports(body):
    """Input and output ports of the one module in a body, in declaration order."""
    modules = re.findall(r"^\s*module\s+(\w+)", body, re.M)
    if len(modules) != 1:
        raise ViewError(f"the body must hold exactly one module, found {len(modules)}")
    if not re.search(r"^\s*endmodule\b", body, re.M):
        raise ViewError(f"module {modules[0]} has no endmodule")
    directions = {}
    for direction, names in re.findall(r"^\s*(input|output|inout)\s+(?:wire\s+)?([\w\s,]+);", body, re.M):
        for name in names.replace(",", " ").split():
            directions[name] = direction
    return modules[0], directions


# Liberty conditions
CONDITION = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01])|(?P<op>[!'&*|+^()]))")


def condition(text, known):
    """A Liberty when expression as a Verilog expression; every pin it names must be known."""
    items = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = CONDITION.match(text, position)
        if not match or match.end() == position:
            raise ViewError(f"when {text!r}: cannot read {text[position:]!r}")
        items.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    items.append(("end", ""))
    index = 0

    def peek():
        return items[index]

    def take():
        nonlocal index
        index += 1
        return items[index - 1]

    def primary():
        kind, value = take()
        if value == "!":
            result = f"!{primary()}"
        elif value == "(":
            inner = either()
            result = inner if inner.startswith("(") and matched(inner) else f"({inner})"
            if take()[1] != ")":
                raise ViewError(f"when {text!r}: unbalanced parentheses")
        elif kind == "name":
            if value not in known:
                raise ViewError(f"when {text!r}: {value} is not an input of the cell")
            result = value
        elif kind == "constant":
            result = f"1'b{value}"
        else:
            raise ViewError(f"when {text!r}: unexpected {value or 'end'}")
        while peek()[1] == "'":
            take()
            result = f"!{result}"
        return result

    def exclusive():
        terms = [primary()]
        while peek()[1] == "^":
            take()
            terms.append(primary())
        return terms[0] if len(terms) == 1 else "(" + " ^ ".join(terms) + ")"

    def both():
        terms = [exclusive()]
        while peek()[1] in ("&", "*", "!", "(") or peek()[0] in ("name", "constant"):
            if peek()[1] in ("&", "*"):
                take()
            terms.append(exclusive())
        return " & ".join(terms), len(terms)

    def either():
        terms = [both()]
        while peek()[1] in ("|", "+"):
            take()
            terms.append(both())
        if len(terms) == 1:
            return terms[0][0]
        return " | ".join(f"({term})" if count > 1 else term for term, count in terms)

    result = either()
    if peek()[0] != "end":
        raise ViewError(f"when {text!r}: unexpected {peek()[1]}")
    return result


def matched(text):
    """True when the text is one parenthesised group from its first character to its last."""
    depth = 0
    for position, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0 and position < len(text) - 1:
            return False
    return depth == 0


# specify paths
def entry(group, kind, templates):
    """(value, index_1 point, index_2 point) of one delay table at the stated entry."""
    table = liberty.table(group.one(kind), templates)
    if not table.index_2:
        raise ViewError(f"line {table.line}: {kind} has no load index")
    row = liberty.nearest(table.index_1, SLEW_NS)
    column = liberty.nearest(table.index_2, LOAD_PF)
    return table.values[row][column], table.index_1[row], table.index_2[column]


def paths(cell, templates, directions):
    """One specify path per timing group, in the Liberty's order, with the entry it was read at."""
    found = []
    inputs = {name for name, direction in directions.items() if direction == "input"}
    for pin in cell.all("pin"):
        for timing in liberty.arcs(pin):
            related = timing.get("related_pin")
            if directions.get(pin.name) != "output":
                raise ViewError(f"line {timing.line}: timing on {pin.name}, which is not an output of the Verilog body")
            if related not in inputs:
                raise ViewError(f"line {timing.line}: related_pin {related} is not an input of the Verilog body")
            if timing.get("timing_type", "combinational") != "combinational":
                raise ViewError(f"line {timing.line}: timing_type {timing.get('timing_type')} is not written yet")
            sense = timing.get("timing_sense")
            if sense not in SENSES:
                raise ViewError(f"line {timing.line}: timing_sense {sense!r} is not one of {', '.join(SENSES)}")
            rise, rise_slew, rise_load = entry(timing, "cell_rise", templates)
            fall, fall_slew, fall_load = entry(timing, "cell_fall", templates)
            when = timing.get("when")
            found.append({
                "input": related, "output": pin.name, "sense": sense,
                "when": condition(when, inputs) if when else None,
                "rise": rise, "fall": fall,
                "points": {(rise_slew, rise_load), (fall_slew, fall_load)},
            })
    return found


def number(value):
    return repr(float(value))


def specify(found):
    lines = ["", "  specify"]
    for path in found:
        line = f"({path['input']} {SENSES[path['sense']]} {path['output']}) = ({number(path['rise'])}, {number(path['fall'])});"
        if path["when"]:
            line = f"if ({path['when']}) {line}"
        lines.append(f"    {line}")
    lines.append("  endspecify")
    return lines


def model(body, library, cell_name, liberty_name):
    """The timed model of one cell as text."""
    module, directions = ports(body)
    if module != cell_name:
        raise ViewError(f"the body's module is {module}, not {cell_name}")
    cell = liberty.cell(library, cell_name)
    found = paths(cell, liberty.templates(library), directions)

    if not found:
        if any(direction == "output" for direction in directions.values()):
            raise ViewError(f"{cell_name} has outputs but no timing in {liberty_name}")
        first = f"// {cell_name}: written by {GENERATOR} from {liberty_name}; no specify block, the cell has no timing arcs"
    else:
        points = set().union(*(path["points"] for path in found))
        if len(points) != 1:
            raise ViewError(f"{cell_name}: the tables do not share one entry nearest {SLEW_NS} ns and {LOAD_PF} pF")
        slew, load = next(iter(points))
        where = f"index_1 = {slew:g} ns and index_2 = {load:g} pF"
        first = (f"// {cell_name}: written by {GENERATOR} from {liberty_name}; specify delays are cell_rise and "
                 f"cell_fall at {where}, the entry nearest {SLEW_NS:g} ns and {LOAD_PF * 1000:g} fF")

    lines = body.rstrip("\n").split("\n")
    end = max(i for i, line in enumerate(lines) if re.match(r"\s*endmodule\b", line))
    if found:
        lines[end:end] = specify(found)
    return "\n".join([first, "`timescale 1ns / 1ps"] + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("body", type=Path, help="the hand-written body, cells/re12/re12_NAME.v")
    parser.add_argument("liberty", type=Path, help="the typical corner's Liberty")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        try:
            body = arguments.body.read_text()
        except OSError as error:
            raise ViewError(f"{arguments.body}: {error.strerror}") from None
        text = model(body, liberty.read(arguments.liberty), arguments.body.stem, str(arguments.liberty))
    except (ViewError, LibertyError) as error:
        print(f"verilog: {arguments.body.stem}: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
