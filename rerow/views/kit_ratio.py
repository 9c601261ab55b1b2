"""Our Liberty delays over the kit's, at the index points both tables cover."""

import argparse
import os
import statistics
import sys
from pathlib import Path

from rerow.views import liberty
from rerow.views.liberty import LibertyError

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
# ours, kit's, input, output
PAIRS = {
    "inv_1": ("re12_inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y"),
    "clkbuf_8": ("re12_clkbuf_8", "sky130_fd_sc_hd__clkbuf_8", "A", "X"),
}
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))


class RatioError(ValueError):
    pass


def corner_of(library):
    """tt_025C_1v80 from re12__tt_025C_1v80."""
    if "__" not in library.name:
        raise RatioError(f"library name {library.name!r} names no corner after '__'")
    return library.name.split("__", 1)[1]


def arc(library, cell_name, related, output):
    cell = liberty.cell(library, cell_name)
    found = [group for group in liberty.arcs(cell.one("pin", output)) if group.get("related_pin") == related]
    if len(found) != 1:
        raise RatioError(f"{cell_name}: {len(found)} timing groups from {related} to {output}, the comparison needs one")
    return found[0]


def value_at(table, slew, load):
    """The table at (slew, load), bilinear between its points; None outside it. Also whether it was interpolated."""
    rows = liberty.locate(table.index_1, slew)
    columns = liberty.locate(table.index_2, load)
    if rows is None or columns is None:
        return None, False
    return liberty.interpolate(table, slew, load), (rows[0] != rows[1] or columns[0] != columns[1])


def ratios(ours, kit):
    """Our value over the kit's at each of our points inside the kit's table.

    A slow input into a light load can give a delay of zero or less, where a ratio means nothing.
    Such points are returned apart, so that the table counts them instead of dividing by them.
    """
    found, not_positive = [], []
    for i, slew in enumerate(ours.index_1):
        for j, load in enumerate(ours.index_2):
            theirs, interpolated = value_at(kit, slew, load)
            if theirs is None:
                continue
            if theirs <= 0 or ours.values[i][j] <= 0:
                not_positive.append((slew, load, ours.values[i][j], theirs))
                continue
            found.append((slew, load, ours.values[i][j] / theirs, interpolated))
    return found, not_positive


def leave_one_out(table):
    """Error of linear interpolation across two of the table's steps, at each inner point of either index.

    Our points fall within one step of the kit's, so this bounds the interpolation error from above.
    """
    errors = []
    for row in table.values:
        errors += skipped(table.index_2, row)
    for j in range(len(table.index_2)):
        errors += skipped(table.index_1, [row[j] for row in table.values])
    if not errors:
        raise RatioError(f"line {table.line}: fewer than three points on either index, nothing to leave out")
    return errors


def skipped(index, values):
    errors = []
    for k in range(1, len(index) - 1):
        if values[k] == 0:
            raise RatioError(f"a table value of 0 at index point {index[k]}, against which no error can be given")
        weight = (index[k] - index[k - 1]) / (index[k + 1] - index[k - 1])
        estimate = values[k - 1] * (1 - weight) + values[k + 1] * weight
        errors.append(estimate / values[k] - 1)
    return errors


def compare(our_library, kit_library, pair):
    """One row per edge: edge, points, interpolated points, median, least and greatest ratio."""
    ours_name, kit_name, related, output = PAIRS[pair]
    our_arc = arc(our_library, ours_name, related, output)
    kit_arc = arc(kit_library, kit_name, related, output)
    if our_arc.get("timing_sense") != kit_arc.get("timing_sense"):
        raise RatioError(f"{pair}: our sense {our_arc.get('timing_sense')} differs from the kit's {kit_arc.get('timing_sense')}")
    rows = []
    for edge, kind in EDGES:
        ours = liberty.table(our_arc.one(kind), liberty.templates(our_library))
        kit = liberty.table(kit_arc.one(kind), liberty.templates(kit_library))
        found, not_positive = ratios(ours, kit)
        if not found:
            raise RatioError(f"{pair} {edge}: no point of our table lies inside the kit's")
        values = [ratio for _, _, ratio, _ in found]
        errors = leave_one_out(kit)
        rows.append({
            "edge": edge, "points": len(found), "interpolated": sum(1 for *_, flag in found if flag),
            "not_positive": len(not_positive),
            "median": statistics.median(values), "least": min(values), "greatest": max(values),
            "kit_error": (min(errors), max(errors)),
        })
    return rows


def kit_path(corner):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY.format(corner=corner)


def table_text(results):
    header = ("cell", "edge", "corner", "points", "interpolated", "not positive", "median", "least", "greatest",
              "kit's own error")
    rows = [(pair, row["edge"], corner.split("_")[0], str(row["points"]), str(row["interpolated"]),
             str(row["not_positive"]),
             f"{row['median']:.3f}", f"{row['least']:.3f}", f"{row['greatest']:.3f}",
             f"{row['kit_error'][0] * 100:+.1f} to {row['kit_error'][1] * 100:+.1f}%")
            for pair, corner, row in results]
    widths = [max(len(header[k]), *(len(row[k]) for row in rows)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def library_pairs(ours_paths, kit_paths):
    """(corner, our library, the kit's library) for each of our files; the kit's default to $PDK_ROOT."""
    if kit_paths and len(kit_paths) != len(ours_paths):
        raise RatioError(f"{len(ours_paths)} of our Liberty files but {len(kit_paths)} of the kit's")
    pairs = []
    for number, path in enumerate(ours_paths):
        ours = liberty.read(path)
        corner = corner_of(ours)
        kit = liberty.read(kit_paths[number] if kit_paths else kit_path(corner))
        if corner_of(kit) != corner:
            raise RatioError(f"{path} is {corner}, the kit's file is {corner_of(kit)}")
        pairs.append((corner, ours, kit))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rerow.views.kit_ratio")
    parser.add_argument("liberty", type=Path, nargs="+", help="our Liberty files, one per corner")
    parser.add_argument("--kit", type=Path, nargs="*", help="the kit's Liberty of each corner, in the same order (default: from $PDK_ROOT)")
    parser.add_argument("--pairs", nargs="+", default=list(PAIRS), choices=list(PAIRS))
    arguments = parser.parse_args(argv)

    try:
        results = []
        for corner, ours, kit in library_pairs(arguments.liberty, arguments.kit):
            for pair in arguments.pairs:
                results += [(pair, corner, row) for row in compare(ours, kit, pair)]
    except (RatioError, LibertyError) as error:
        print(f"kit ratio: {error}", file=sys.stderr)
        return 1
    print(table_text(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
