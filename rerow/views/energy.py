"""Internal energy, leakage and input capacitance of our cells beside their kit twins, from both Liberty files."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rerow.views import liberty
from rerow.views.kit_ratio import RatioError, library_pairs, value_at
from rerow.views.liberty import LibertyError

# the point, in ns and fF; 0.1224745 ns lies on both transition indices
TRANSITION = 0.1224745
LOAD = 50.0
VARIABLES = ("input_transition_time", "total_output_net_capacitance")
# two readings of one unit that differ by more than this disagree
AGREE = 1e-9


@dataclass(frozen=True)
class Side:
    cell: str
    input: str
    outputs: tuple


@dataclass(frozen=True)
class Pair:
    ours: Side
    kit: Side
    label: str


# Our re12_fa_1 gives the whole energy of an edge to each output that it switches, so COUT alone
# holds the cell's energy for a CI edge. The kit's file does not say how it shares such an edge,
# so the adder is printed with the kit's COUT alone and with COUT and SUM added.
PAIRS = {
    "inv_1": Pair(Side("re12_inv_1", "A", ("Y",)), Side("sky130_fd_sc_hd__inv_1", "A", ("Y",)), "inv_1"),
    "clkbuf_8": Pair(Side("re12_clkbuf_8", "A", ("X",)), Side("sky130_fd_sc_hd__clkbuf_8", "A", ("X",)), "clkbuf_8"),
    "fa_1": Pair(Side("re12_fa_1", "CI", ("COUT",)), Side("sky130_fd_sc_hd__fa_1", "CIN", ("COUT",)), "fa_1"),
    "fa_1_both": Pair(Side("re12_fa_1", "CI", ("COUT",)), Side("sky130_fd_sc_hd__fa_1", "CIN", ("COUT", "SUM")),
                      "fa_1, kit COUT + SUM"),
}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class EnergyError(ValueError):
    pass


# units
def scaled(text, unit, where):
    """'1nW' with unit W as 1e-9; anything else fails."""
    match = re.fullmatch(rf"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?){unit}\s*", text or "")
    if not match:
        raise EnergyError(f"{where}: {text!r} is not a number of {unit}")
    try:
        return float(match[1]) * PREFIXES[match[2]]
    except ValueError:
        raise EnergyError(f"{where}: {text!r} is not a number of {unit}") from None


def simple_unit(library, key, unit):
    if key not in library.attributes:
        raise EnergyError(f"{library.name}: no {key}")
    return scaled(library.get(key), unit, f"{library.name} {key}")


def capacitance_unit(library):
    values = library.complex_values("capacitive_load_unit")
    if values is None:
        raise EnergyError(f"{library.name}: no capacitive_load_unit")
    if len(values) != 2:
        raise EnergyError(f"{library.name}: capacitive_load_unit {values} is not (number, unit)")
    number, unit = values
    match = re.fullmatch(r"([fp])f", unit.strip().lower())
    if not match:
        raise EnergyError(f"{library.name}: capacitive_load_unit {unit!r} is neither ff nor pf")
    try:
        return float(number) * PREFIXES[match[1]]
    except ValueError:
        raise EnergyError(f"{library.name}: capacitive_load_unit {number!r} is not a number") from None


def units(library):
    """SI size of each unit of the file; energy is read two ways, which must agree.

    An internal_power table holds energy in capacitive_load_unit times voltage_unit squared, and
    voltage_unit times current_unit times time_unit gives the same unit in a consistent file.
    """
    found = {
        "time": simple_unit(library, "time_unit", "s"),
        "voltage": simple_unit(library, "voltage_unit", "V"),
        "current": simple_unit(library, "current_unit", "A"),
        "leakage": simple_unit(library, "leakage_power_unit", "W"),
        "capacitance": capacitance_unit(library),
    }
    charge = found["capacitance"] * found["voltage"] ** 2
    product = found["voltage"] * found["current"] * found["time"]
    if abs(charge - product) > AGREE * max(charge, product):
        raise EnergyError(
            f"{library.name}: capacitive_load_unit times voltage_unit squared is {charge:g} J, but "
            f"voltage_unit times current_unit times time_unit is {product:g} J, so the energy unit is unclear"
        )
    found["energy"] = charge
    return found


# tables
def power_groups(cell, output, related):
    pin = cell.one("pin", output)
    found = [group for group in pin.all("internal_power") if group.get("related_pin") == related]
    if len(found) != 1:
        raise EnergyError(f"{cell.name}: {len(found)} internal_power groups of {output} related to {related}, the study needs one")
    return found[0]


def power_table(library, group, kind):
    templates = liberty.templates(library)
    source = group.one(kind)
    template = templates.get(source.name)
    if template is None:
        raise EnergyError(f"line {source.line}: {kind} names the template {source.name!r}, which the file lacks")
    variables = (template.get("variable_1"), template.get("variable_2"))
    if variables != VARIABLES:
        raise EnergyError(f"line {source.line}: template {source.name} has variables {variables}, the study reads {VARIABLES}")
    return liberty.table(source, templates)


def edges(library, side, transition, load):
    """Rise and fall internal energy in J, each summed over the outputs of one side, and whether any table was interpolated."""
    scale = units(library)
    cell = liberty.cell(library, side.cell)
    slew = transition / (scale["time"] * 1e9)
    capacitance = load * 1e-15 / scale["capacitance"]
    found, interpolated = {"rise_power": 0.0, "fall_power": 0.0}, False
    for output in side.outputs:
        group = power_groups(cell, output, side.input)
        for kind in found:
            table = power_table(library, group, kind)
            value, between = value_at(table, slew, capacitance)
            if value is None:
                raise EnergyError(
                    f"{side.cell} {side.input} to {output} {kind}: {transition:g} ns, {load:g} fF lies outside "
                    f"the table (line {table.line})"
                )
            found[kind] += value * scale["energy"]
            interpolated = interpolated or between
    return found, interpolated


def energy(library, side, transition, load):
    """Rise plus fall internal energy in J, and whether any table was interpolated."""
    found, interpolated = edges(library, side, transition, load)
    return found["rise_power"] + found["fall_power"], interpolated


def leakage(library, side):
    """cell_leakage_power in W."""
    cell = liberty.cell(library, side.cell)
    return cell.number("cell_leakage_power") * units(library)["leakage"]


def input_capacitance(library, side):
    """The capacitance of the arc's input pin in F."""
    pin = liberty.cell(library, side.cell).one("pin", side.input)
    if pin.get("direction") != "input":
        raise EnergyError(f"{side.cell} pin {side.input} is not an input")
    return pin.number("capacitance") * units(library)["capacitance"]


def ratio(ours, kit, name):
    if kit == 0:
        raise EnergyError(f"{name}: the kit's value is 0, a ratio means nothing")
    return ours / kit


def compare(our_library, kit_library, pair, transition=TRANSITION, load=LOAD):
    """Ours, the kit's and their ratio for energy (J), leakage (W) and input capacitance (F) of one pair."""
    sides = PAIRS[pair]
    row = {"pair": sides.label}
    ours, our_between = energy(our_library, sides.ours, transition, load)
    kit, kit_between = energy(kit_library, sides.kit, transition, load)
    row["energy"] = (ours, kit, ratio(ours, kit, f"{pair} energy"))
    row["interpolated"] = (our_between, kit_between)
    for key, read in (("leakage", leakage), ("capacitance", input_capacitance)):
        ours, kit = read(our_library, sides.ours), read(kit_library, sides.kit)
        row[key] = (ours, kit, ratio(ours, kit, f"{pair} {key}"))
    return row


# output
def table_text(results):
    header = ("pair", "corner", "energy ours (fJ)", "kit (fJ)", "ratio", "leakage ours (nW)", "kit (nW)", "ratio",
              "input ours (fF)", "kit (fF)", "ratio")
    rows = []
    for corner, row in results:
        cells = [row["pair"], corner.split("_")[0]]
        for key, scale, digits in (("energy", 1e15, 2), ("leakage", 1e9, 4), ("capacitance", 1e15, 2)):
            ours, kit, quotient = row[key]
            cells += [f"{ours * scale:.{digits}f}", f"{kit * scale:.{digits}f}", f"{quotient:.2f}"]
        rows.append(cells)
    widths = [max(len(header[k]), *(len(cells[k]) for cells in rows)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in rows] + [rule])


def point_text(results, transition, load):
    flags = [row["interpolated"] for _, row in results]
    sides = [name for number, name in enumerate(("our", "the kit's")) if any(flag[number] for flag in flags)]
    where = f"interpolated in {' and '.join(sides)} tables" if sides else "on the points of every table"
    return f"internal energy of a rise plus a fall at {transition:.7g} ns input transition and {load:g} fF load, {where}"


def unit_text(library):
    scale = units(library)
    parts = [f"{name} {spoken(scale[key], unit)}" for key, name, unit in
             (("energy", "energy", "J"), ("leakage", "leakage", "W"), ("capacitance", "capacitance", "F"))]
    return f"units of {library.name}: {', '.join(parts)}"


def spoken(value, unit):
    """1e-12 and J as '1 pJ'."""
    for prefix, size in sorted(PREFIXES.items(), key=lambda item: -item[1]):
        if value >= size * (1 - AGREE):
            return f"{value / size:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rerow.views.energy")
    parser.add_argument("liberty", type=Path, nargs="+", help="our Liberty files, one per corner")
    parser.add_argument("--kit", type=Path, nargs="*", help="the kit's Liberty of each corner, in the same order (default: from $PDK_ROOT)")
    parser.add_argument("--pairs", nargs="+", default=list(PAIRS), choices=list(PAIRS))
    parser.add_argument("--transition", type=float, default=TRANSITION, help="input transition in ns")
    parser.add_argument("--load", type=float, default=LOAD, help="output load in fF")
    arguments = parser.parse_args(argv)

    try:
        results, unit_lines = [], []
        for corner, ours, kit in library_pairs(arguments.liberty, arguments.kit):
            unit_lines += [unit_text(ours), unit_text(kit)]
            for pair in arguments.pairs:
                results.append((corner, compare(ours, kit, pair, arguments.transition, arguments.load)))
    except (EnergyError, RatioError, LibertyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print(point_text(results, arguments.transition, arguments.load))
    print("\n".join(unit_lines))
    print()
    print(table_text(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
