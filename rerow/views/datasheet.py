"""One-page datasheets of the re12 cells, read off the Liberty of both corners and the cell GDS."""

import argparse
import re
import sys
from pathlib import Path

from rerow.views import liberty
from rerow.views.liberty import LibertyError
from rerow.views.picture import PictureError, render, size
from rerow.views.verilog import LOAD_PF, SLEW_NS, ViewError, entry

GENERATOR = "python3 -m rerow.views.datasheet"
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}


class DatasheetError(ValueError):
    pass


# library
def check_units(library, source):
    for key, expected in UNITS.items():
        if library.get(key) != expected:
            raise DatasheetError(f"{source}: {key} is {library.get(key)!r}, the datasheet reads {expected!r}")
    load = library.complex_values("capacitive_load_unit")
    if not load or len(load) != 2 or load[1].lower() != "pf" or not re.fullmatch(r"1(\.0*)?", load[0]):
        raise DatasheetError(f"{source}: capacitive_load_unit is {load}, the datasheet reads (1, pf)")


def corner_label(library):
    """tt (1.80 V, 25 C) from the library name and its nominal conditions."""
    name = library.name.split("__", 1)[-1]
    return f"{name.split('_')[0]} ({library.number('nom_voltage'):.2f} V, {library.number('nom_temperature'):g} C)"


def energy(group, kind, templates):
    """An internal power table at the stated point; an input pin's table may have one index or none."""
    table = liberty.table(group.one(kind), templates)
    row = liberty.nearest(table.index_1, SLEW_NS) if table.index_1 else 0
    column = liberty.nearest(table.index_2, LOAD_PF) if table.index_2 else 0
    return table.values[row][column]


# formats
def ps(value):
    return f"{value * 1000:.1f}"


def ff(value):
    return f"{value * 1000:.2f}"


def figure(value):
    return f"{value:.4g}"


def code(text):
    """Liberty text in a table cell; a bare | would end the cell."""
    return "`" + text.replace("|", "\\|") + "`"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


# sections
def pins_section(cells, labels):
    header = ["pin", "direction"] + [f"capacitance {label.split()[0]} (fF)" for label in labels] + ["max load (fF)"]
    rows = []
    for pin in cells[0].all("pin"):
        direction = pin.get("direction", "")
        row = [pin.name, direction]
        for cell in cells:
            row.append(ff(cell.one("pin", pin.name).number("capacitance")) if direction == "input" else "")
        row.append(ff(pin.number("max_capacitance")) if direction == "output" else "")
        rows.append(row)
    return rows and markdown_table(header, rows)


def arc_name(timing, pin):
    name = f"{timing.get('related_pin')} to {pin.name}"
    if timing.get("when"):
        name += f" when {code(timing.get('when'))}"
    return name


def timing_section(cells, libraries, labels):
    rows, points = [], []
    for number, (cell, library) in enumerate(zip(cells, libraries)):
        templates = liberty.templates(library)
        for pin in cell.all("pin"):
            for timing in liberty.arcs(pin):
                figures = []
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    value, slew, load = entry(timing, kind, templates)
                    points.append((number, slew, load))
                    figures.append(ps(value))
                if number == 0:
                    rows.append([arc_name(timing, pin), timing.get("timing_sense", "")] + figures)
                else:
                    key = arc_name(timing, pin)
                    match = [row for row in rows if row[0] == key and row[1] == timing.get("timing_sense", "")]
                    if len(match) != 1:
                        raise DatasheetError(f"{cell.name}: arc {key} is not in the {labels[0]} Liberty exactly once")
                    match[0].extend(figures)
        if number > 0 and any(len(row) != 2 + 4 * (number + 1) for row in rows):
            raise DatasheetError(f"{cell.name}: the {labels[number]} Liberty lacks an arc of the {labels[0]} Liberty")
    if not rows:
        return [], []
    header = ["arc", "sense"]
    for label in labels:
        corner = label.split()[0]
        header += [f"delay rise {corner}", f"delay fall {corner}", f"transition rise {corner}", f"transition fall {corner}"]
    return markdown_table(header, rows), points


def leakage_section(cells, labels):
    header = ["input state"] + [f"{label.split()[0]} (nW)" for label in labels]
    rows = {}
    for cell in cells:
        for group in cell.all("leakage_power"):
            rows.setdefault(group.get("when", "any"), []).append(figure(group.number("value")))
    if any(len(row) != len(cells) for row in rows.values()):
        raise DatasheetError(f"{cells[0].name}: the corners do not list the same leakage states")
    table = [[code(when)] + values for when, values in rows.items()]
    table.append(["cell (mean)"] + [figure(cell.number("cell_leakage_power")) for cell in cells])
    return markdown_table(header, table)


def energy_section(cells, libraries, labels):
    rows = []
    for cell, library in zip(cells, libraries):
        templates = liberty.templates(library)
        found = []
        for pin in cell.all("pin"):
            for group in pin.all("internal_power"):
                found.append((pin.name, group.get("related_pin", "own edge"),
                              figure(energy(group, "rise_power", templates) * 1000),
                              figure(energy(group, "fall_power", templates) * 1000)))
        rows.append(found)
    keys = [row[:2] for row in rows[0]]
    if any([row[:2] for row in other] != keys for other in rows[1:]):
        raise DatasheetError(f"{cells[0].name}: the corners do not list the same internal power groups")
    if not keys:
        return []
    header = ["pin", "related pin"]
    for label in labels:
        corner = label.split()[0]
        header += [f"rise {corner} (fJ)", f"fall {corner} (fJ)"]
    table = []
    for position, key in enumerate(keys):
        line = list(key)
        for found in rows:
            line += list(found[position][2:])
        table.append(line)
    return markdown_table(header, table)


def page(name, libraries, sources, gds, picture):
    """The datasheet of one cell as Markdown; picture is the file name beside the page or None."""
    for library, source in zip(libraries, sources):
        check_units(library, source)
    labels = [corner_label(library) for library in libraries]
    cells = [liberty.cell(library, name) for library in libraries]
    width, height = size(gds)

    lines = [
        f"<!-- {name} datasheet, written by {GENERATOR} from {', '.join(sources)} and {gds}; edit the generator, not this page -->",
        f"# {name}",
        "",
    ]
    outputs = [pin for pin in cells[0].all("pin") if pin.get("direction") == "output"]
    if outputs:
        lines.append("Function, as the Liberty states it:")
        lines.append("")
        lines += [f"- `{pin.name} = {pin.get('function', '?')}`" for pin in outputs]
    else:
        lines.append(f"{name} has no signal pins and no logic.")
    lines += [
        "",
        f"Every figure on this page is read from the Liberty files at {' and '.join(labels)}, "
        "and the size from the cell boundary of the layout.",
        "",
        "## Pins",
        "",
    ]
    pins = pins_section(cells, labels)
    lines += pins if pins else ["The cell has no signal pins."]
    power = [group.name for group in cells[0].all("pg_pin")]
    lines += ["", f"Power pins: {', '.join(power) if power else 'none'}.", ""]

    lines += [
        "## Area",
        "",
        f"{cells[0].number('area'):.4f} um2 in Liberty. The layout is {width:.2f} um wide and {height:.2f} um high.",
        "",
    ]

    timing, points = timing_section(cells, libraries, labels)
    if timing:
        lines += ["## Delay and transition", ""]
        for number, label in enumerate(labels):
            used = {(slew, load) for index, slew, load in points if index == number}
            if len(used) != 1:
                raise DatasheetError(f"{name}: the {label} tables do not share one entry nearest {SLEW_NS} ns and {LOAD_PF} pF")
            slew, load = next(iter(used))
            lines.append(f"At {label.split()[0]} the figures are the table entries at an input transition of "
                         f"{slew:g} ns and a load of {load * 1000:.3g} fF.")
        lines += ["Delays are taken from 50% of the input to 50% of the output, transitions from 20% to 80%, all in ps.", ""]
        lines += timing + [""]

    lines += ["## Leakage", ""] + leakage_section(cells, labels) + [""]

    energies = energy_section(cells, libraries, labels)
    if energies:
        lines += [
            "## Energy per edge",
            "",
            "Internal energy per edge, drawn from the supplies less leakage and less the energy that charges "
            "the load, at the same table entry as the delays (an input pin's own table at its input transition).",
            "",
        ] + energies + [""]

    lines += ["## Layout", ""]
    if picture:
        lines.append(f"![{name} layout]({picture})")
    else:
        lines.append(f"The layout picture is not committed, because two renders of {gds} gave different bytes. "
                     f"`make datasheets` writes it to build/re12/doc/unstable/{name}.png.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cell")
    parser.add_argument("--liberty", type=Path, nargs="+", required=True, help="the Liberty of each corner, typical first")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("-o", "--output", type=Path, required=True, help="the page; its picture is written beside it")
    arguments = parser.parse_args(argv)

    try:
        libraries = [liberty.read(path) for path in arguments.liberty]
        if not arguments.gds.is_file():
            raise DatasheetError(f"{arguments.gds} does not exist")

        # two renders, so a picture that changes between builds is never committed
        picture = arguments.output.with_suffix(".png")
        unstable = arguments.output.parent / "unstable" / picture.name
        first = render(arguments.gds, picture)
        second = render(arguments.gds, unstable)
        if first == second:
            unstable.unlink()
            if not any(unstable.parent.iterdir()):
                unstable.parent.rmdir()
            shown = picture.name
        else:
            picture.unlink()
            shown = None
        text = page(arguments.cell, libraries, [str(path) for path in arguments.liberty], str(arguments.gds), shown)
    except (DatasheetError, LibertyError, PictureError, ViewError) as error:
        print(f"datasheet: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
