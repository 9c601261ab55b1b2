"""STA against ngspice: the reports, the band and the table."""

import json
import math
from pathlib import Path

from blocks.add4.timing.common import CORNERS, EDGES, TimingError

# ngspice/STA must lie within 1/FACTOR to FACTOR on every edge. Our Liberty comes from ngspice on
# the same cells with the same models, so the cells agree to a few percent. The rest is the wiring
# (Magic's capacitance against OpenRCX's SPEF) and the side state of each adder, which the table
# takes as the slower of two. A factor of 2 lies far outside, and the path's rise and fall differ
# by more than this factor, which compare() checks on every run.
FACTOR = 1.2


def load_report(path, tool, corner):
    """One report as written by this module; a missing, garbled or foreign file raises."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TimingError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(report, dict) or report.get("tool") != tool or report.get("corner") != corner:
        raise TimingError(f"{path}: not an {tool} report for {corner}")
    try:
        for edge in EDGES:
            entry = report["delays"][edge]
            if entry["out"] not in EDGES:
                raise TimingError(f"{path}: output edge {entry['out']!r}")
            delay = entry["delay"]
            if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
                raise TimingError(f"{path}: the {edge} delay is {delay!r}, not a positive number")
        float(report["slew"])
    except (KeyError, TypeError, ValueError) as error:
        raise TimingError(f"{path}: no complete delays ({error})") from None
    return report


def compare(sta, spice, factor=FACTOR):
    """Lines of the comparison and whether it passes.

    Each start edge must give the same output edge in both tools and an ngspice/STA ratio within
    1/factor to factor. The same band must reject the ngspice figures with rise and fall swapped,
    or the check could not tell a swapped edge.
    """
    if (sta["from"], sta["to"]) != (spice["from"], spice["to"]):
        raise TimingError(f"STA times {sta['from']} to {sta['to']}, ngspice {spice['from']} to {spice['to']}")
    if not math.isclose(sta["slew"], spice["slew"], rel_tol=1e-6):
        raise TimingError(f"input transition {sta['slew']} s in STA, {spice['slew']} s in ngspice")
    lines, agree, swapped = [], True, True
    for edge, other in zip(EDGES, reversed(EDGES)):
        mine, theirs = spice["delays"][edge], sta["delays"][edge]
        ratio = mine["delay"] / theirs["delay"]
        inside = 1 / factor <= ratio <= factor and mine["out"] == theirs["out"]
        agree = agree and inside
        swapped = swapped and 1 / factor <= spice["delays"][other]["delay"] / theirs["delay"] <= factor
        lines.append(
            f"{sta['from']} {edge}: STA {theirs['delay'] * 1e12:.1f} ps to a {theirs['out']}, "
            f"ngspice {mine['delay'] * 1e12:.1f} ps to a {mine['out']}, ratio {ratio:.3f} "
            f"({'within' if inside else 'outside'} {1 / factor:.3f} to {factor:.3f})"
        )
    if swapped:
        lines.append("the rise and fall are too alike for a swapped edge to show")
    return lines, agree and not swapped


def check(folder, corners=tuple(CORNERS), factor=FACTOR):
    """Compare the reports in folder for every corner; lines and the verdict."""
    lines, passed = [], True
    for corner in corners:
        sta = load_report(Path(folder) / f"sta_{corner}.json", "sta", corner)
        spice = load_report(Path(folder) / f"ngspice_{corner}.json", "ngspice", corner)
        corner_lines, corner_passed = compare(sta, spice, factor)
        lines += [f"{corner}: {line}" for line in corner_lines]
        passed = passed and corner_passed
    return lines, passed


def write_report(report, path, corner):
    Path(path).write_text(json.dumps(dict(report, corner=corner), indent=2, sort_keys=True) + "\n")


def table(folder, corners=tuple(CORNERS)):
    """The figures as an RST table, from the reports in folder."""
    rows = []
    for corner in corners:
        sta = load_report(Path(folder) / f"sta_{corner}.json", "sta", corner)
        spice = load_report(Path(folder) / f"ngspice_{corner}.json", "ngspice", corner)
        for edge in EDGES:
            mine, theirs = spice["delays"][edge], sta["delays"][edge]
            rows.append((corner, f"{edge} to {theirs['out']}", f"{theirs['delay'] * 1e12:.1f}",
                         f"{mine['delay'] * 1e12:.1f}", f"{mine['delay'] / theirs['delay']:.3f}", mine.get("state", "")))
    header = ("corner", "ci edge", "STA (ps)", "ngspice (ps)", "ratio", "slower side state")
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(text + [rule])
