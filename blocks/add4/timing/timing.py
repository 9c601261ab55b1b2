"""Carry path of the routed add4 block: OpenSTA on the netlist and SPEF against ngspice on the extracted GDS."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from benches.liberty_crosscheck import model_section
from benches.measure import MeasureError, crossings, settle
from benches.spice import BenchError, ramp, simulate

HERE = Path(__file__).resolve().parent
LIBERTY_DIR = Path("lib")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# corner: Liberty, model section, supply and temperature
CORNERS = {
    "tt": ("re12__tt_025C_1v80.lib", "tt", 1.8, 25),
    "ss": ("re12__ss_100C_1v60.lib", "ss", 1.6, 100),
}
EDGES = ("rise", "fall")
ARROWS = {"^": "rise", "v": "fall"}
# the cells' supply pins, and the block nets that ORFS joins them to
SUPPLIES = {"VPWR": ("VPWR", "VDD"), "VGND": ("VGND", "VSS")}

# ngspice/STA must lie within 1/FACTOR to FACTOR on every edge. Our Liberty comes from ngspice on
# the same cells with the same models, so the cells agree to a few percent. The rest is the wiring
# (Magic's capacitance against OpenRCX's SPEF) and the side state of each adder, which the table
# takes as the slower of two. A factor of 2 lies far outside, and the path's rise and fall differ
# by more than this factor, which compare() checks on every run.
FACTOR = 1.2

# add4: carry in through the clock buffer, four carry stages and two inverters
ADD4_PATH = ("re12_clkbuf_8", "re12_fa_1", "re12_fa_1", "re12_fa_1", "re12_fa_1", "re12_inv_1", "re12_inv_1")
ADD4_STATES = {"a=1111 b=0000": {"a": 1, "b": 0}, "a=0000 b=1111": {"a": 0, "b": 1}}


class TimingError(RuntimeError):
    pass


# OpenSTA
def run_sta(liberty, netlist, spef, sdc, design, start, end, log):
    """sta.tcl's printout for one Liberty file; a failed or silent run raises."""
    environment = dict(os.environ)
    environment.update({
        "TIMING_LIBERTY": str(Path(liberty).resolve()), "TIMING_NETLIST": str(Path(netlist).resolve()),
        "TIMING_SPEF": str(Path(spef).resolve()), "TIMING_SDC": str(Path(sdc).resolve()),
        "TIMING_DESIGN": design, "TIMING_FROM": start, "TIMING_TO": end,
    })
    try:
        result = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")],
            env=environment, capture_output=True, text=True, timeout=300,
        )
    except FileNotFoundError:
        raise TimingError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TimingError("sta ran past 5 minutes") from None
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        said = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith(("sta.tcl:", "Error"))]
        last = (said or ["no message"])[-1]
        raise TimingError(f"sta exited {result.returncode}: {last} (see {log})")
    return result.stdout


def read_sta(text, start, end, masters):
    """The path from start to end in sta.tcl's printout, as a report.

    Every line must parse. The path must leave start on the edge it is named for, end at end, and
    pass exactly the given cell masters in order.
    """
    slews, loads, paths = {}, {}, {}
    current = None
    annotated = finished = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("Warning"):
            continue
        try:
            kind = fields[0]
            if kind == "annotation" and len(fields) == 5:
                annotated = fields[2] == "0" and fields[4] == "0"
            elif kind == "slew" and len(fields) == 5 and fields[4] == "ns":
                slews[fields[1]] = (float(fields[2]) * 1e-9, float(fields[3]) * 1e-9)
            elif kind == "load" and len(fields) == 4 and fields[3] == "F":
                loads[fields[1]] = float(fields[2])
            elif kind == "path" and len(fields) == 2 and fields[1] in EDGES and fields[1] not in paths:
                current = paths[fields[1]] = []
            elif kind == "point" and len(fields) == 6 and fields[3] in ARROWS and fields[5] == "s" and current is not None:
                current.append((fields[1], fields[2], ARROWS[fields[3]], float(fields[4])))
            elif kind == "paths" and len(fields) == 2:
                finished = int(fields[1]) == len(EDGES)
            else:
                raise ValueError
        except ValueError:
            raise TimingError(f"sta output line {number} does not parse: {line.strip()}") from None
    if not annotated:
        raise TimingError("sta did not report every driver annotated from the SPEF")
    if not finished or set(paths) != set(EDGES):
        raise TimingError("sta did not report a path for both edges")
    if start not in slews:
        raise TimingError(f"sta gave no input transition on {start}")

    delays = {}
    for edge, points in paths.items():
        if len(points) < 2 or points[0][:2] != (start, "port") or points[-1][:2] != (end, "port"):
            raise TimingError(f"the {edge} path does not run from port {start} to port {end}")
        if points[0][2] != edge:
            raise TimingError(f"the {edge} path leaves {start} on a {points[0][2]}")
        passed = []
        for pin, master, _, _ in points[1:-1]:
            instance = pin.rsplit("/", 1)[0]
            if not passed or passed[-1][0] != instance:
                passed.append((instance, master))
        if tuple(master for _, master in passed) != tuple(masters):
            raise TimingError(f"the {edge} path passes {', '.join(m for _, m in passed) or 'no cell'}, not {', '.join(masters)}")
        delays[edge] = {"out": points[-1][2], "delay": points[-1][3] - points[0][3],
                        "instances": [instance for instance, _ in passed]}

    rise, fall = slews[start]
    if not (rise > 0 and fall > 0 and math.isclose(rise, fall, rel_tol=1e-6)):
        raise TimingError(f"the input transition on {start} is {rise} s rising and {fall} s falling; "
                          "the ramp needs one positive value")
    if not all(load >= 0 for load in loads.values()) or loads.get(end, 0) <= 0:
        raise TimingError(f"the load on {end} is {loads.get(end)}, it must be positive")
    return {"tool": "sta", "from": start, "to": end, "slew": rise, "loads": loads, "delays": delays}


# Magic
def extract(gds, top, folder):
    """Flat netlist with parasitic capacitance, from Magic on the GDS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise TimingError(f"{gds} does not exist")
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    if not magicrc.is_file():
        raise TimingError(f"{magicrc} does not exist")
    netlist = folder / f"{top}.spice"
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, EXTRACT_GDS=str(Path(gds).resolve()), EXTRACT_TOP=top, EXTRACT_NETLIST=netlist.name)
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(HERE / "extract.tcl")],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=600,
        )
    except FileNotFoundError:
        raise TimingError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TimingError("magic ran past 10 minutes") from None
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "extract.tcl: done" not in result.stdout:
        problem = [line for line in (result.stdout + result.stderr).splitlines() if "extract.tcl:" in line or "rror" in line]
        raise TimingError(f"magic failed: {(problem or ['no message'])[-1].strip()} (see {folder / 'magic.log'})")
    if not netlist.is_file():
        raise TimingError(f"magic wrote no {netlist}")
    return netlist


def flat_body(netlist):
    """Devices and capacitors of the extracted top cell at top level, and its node names.

    The substrate and wells are nodes of the layout, so the .subckt wrapper is dropped and every
    node stays reachable from the testbench.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    lines, nodes, subckts = [], set(), 0
    devices = {"nfet": [], "pfet": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            subckts += 1
            continue
        if head in (".ends", ".end"):
            continue
        if head.startswith("x") and len(fields) >= 6:
            nodes.update(fields[1:5])
            for kind in devices:
                if fields[5] == f"sky130_fd_pr__{kind}_01v8":
                    devices[kind].append(fields)
        elif head.startswith("c") and len(fields) == 4:
            nodes.update(fields[1:3])
        else:
            raise TimingError(f"{netlist}: a line we do not read: {line.strip()}")
        lines.append(line)
    if subckts != 1:
        raise TimingError(f"{netlist}: {subckts} .subckt lines, a flat extraction has one")
    if not devices["nfet"] or not devices["pfet"]:
        raise TimingError(f"{netlist}: no transistors")

    supplies = {name: supply_node(nodes, names, netlist) for name, names in SUPPLIES.items()}

    # a body on any other node means a well or substrate without its tap
    for kind, supply in (("nfet", "VGND"), ("pfet", "VPWR")):
        loose = sorted({fields[4] for fields in devices[kind]} - {supplies[supply]})
        if loose:
            raise TimingError(f"{netlist}: {kind} bodies on {', '.join(loose[:3])}, not {supply}")
    return "\n".join(lines), nodes, supplies


def supply_node(nodes, names, netlist):
    """The one node that carries a supply's label.

    A block with supply ports names the node after its own net (VDD). One without them takes the
    name from one of its cells' rail labels, which flatten prefixes with the instance
    (re12_tap_0.VPWR). Two such nodes mean a split supply.
    """
    found = sorted(node for node in nodes for name in names if node == name or node.endswith(f".{name}"))
    if len(found) != 1:
        raise TimingError(f"{netlist}: {len(found)} nodes named {' or '.join(names)} "
                          f"({', '.join(found[:4]) or 'none'}), one is needed")
    return found[0]


# ngspice
def testbench(body, nodes, supplies, corner, state, start, end, slew, loads, period):
    """The deck body: models, layout, supplies, side inputs, the ramp and the loads."""
    _, section, vdd, temperature = CORNERS[corner]
    models = model_section(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS, section)
    lines = [models, f".temp {temperature}", body, f"vsupply {supplies['VPWR']} 0 {vdd}", f"vground {supplies['VGND']} 0 0"]

    # side inputs: every bit of each bus named in the state
    for bus, level in state.items():
        bits = sorted(node for node in nodes if re.fullmatch(rf"{re.escape(bus)}\[\d+\]", node))
        if not bits:
            raise TimingError(f"the layout has no port {bus}[0] or the like")
        for node in bits:
            lines.append(f"vside_{node.replace('[', '_').replace(']', '')} {node} 0 {vdd * level}")
    for node in (start, end):
        if node not in nodes:
            raise TimingError(f"the layout has no node {node}")
    lines.append(ramp(start, vdd, 1e-9, slew, period))

    # the SDC's load on every output that the layout names
    for index, (port, load) in enumerate(sorted(loads.items())):
        if port in nodes and load > 0:
            lines.append(f"cload{index} {port} 0 {load:.6g}")
        elif port == end:
            raise TimingError(f"the layout has no node {end} for its load")
    return "\n".join(lines)


def path_delays(time_points, vin, vout, vdd):
    """Delay from each edge of the input to the next output edge, 50% to 50%, with its direction."""
    half = vdd / 2
    rising = crossings(time_points, vin, half, "rise")
    falling = crossings(time_points, vin, half, "fall")
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise TimingError(f"the input must rise once and then fall once, it rose {len(rising)} and fell {len(falling)} times")
    windows = {"rise": (rising[0], falling[0]), "fall": (falling[0], time_points[-1])}
    delays = {}
    for edge, (begin, finish) in windows.items():
        found = [(moment, out) for out in EDGES for moment in crossings(time_points, vout, half, out) if begin <= moment < finish]
        if not found:
            raise TimingError(f"the output does not switch after the input's {edge}")
        moment, out = min(found)
        try:
            settle(time_points, vout, vdd, out, moment, finish)
        except MeasureError as error:
            raise TimingError(str(error)) from None
        delays[edge] = {"out": out, "delay": moment - begin}
    return delays


def run_ngspice(netlist, corner, sta, states, folder):
    """ngspice on the extracted path in each side state, and the slower state for each edge."""
    body, nodes, supplies = flat_body(netlist)
    start, end, slew = sta["from"], sta["to"], sta["slew"]
    vdd = CORNERS[corner][2]
    # five times the STA delay, in whole tenths of a ns, leaves room for a slow layout without a
    # long transient
    period = max(2e-9, math.ceil(50 * max(edge["delay"] for edge in sta["delays"].values()) / 1e-9) * 1e-10)
    stop = 1e-9 + 2 * period
    by_state = {}
    for index, (name, state) in enumerate(states.items()):
        deck = testbench(body, nodes, supplies, corner, state, start, end, slew, sta["loads"], period)
        try:
            waves = simulate(folder, f"{corner}_state{index}", f"carry path {start} to {end}, {corner}, {name}",
                             deck, stop, slew / 20, [start, end], minutes=20)
        except BenchError as error:
            raise TimingError(str(error)) from None
        by_state[name] = path_delays(waves["time"], waves[f"v({start})"], waves[f"v({end})"], vdd)

    return {"tool": "ngspice", "from": start, "to": end, "slew": slew, "loads": sta["loads"],
            "delays": slower(by_state), "states": by_state}


def slower(by_state):
    """For each start edge, the delay of the slowest side state, as the Liberty tables hold it."""
    if not by_state:
        raise TimingError("no side state was simulated")
    delays = {}
    for edge in EDGES:
        outs = {delays_of[edge]["out"] for delays_of in by_state.values()}
        if len(outs) != 1:
            raise TimingError(f"the output's edge after an input {edge} depends on the side state")
        worst = max(by_state, key=lambda name: by_state[name][edge]["delay"])
        delays[edge] = dict(by_state[worst][edge], state=worst)
    return delays


# comparison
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


# command line
def results_files(results):
    """The routed block's files in an ORFS results folder."""
    files = {
        "netlist": Path(results) / "6_final.v", "spef": Path(results) / "6_final.spef",
        "sdc": Path(results) / "6_final.sdc", "gds": Path(results) / "6_final.gds",
    }
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise TimingError(f"no {', '.join(missing)}; the block's flow writes them")
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.add4.timing.timing")
    parser.add_argument("--results", type=Path, help="the ORFS results folder of the routed block")
    parser.add_argument("--folder", type=Path, default=Path("build/block_timing"))
    parser.add_argument("--liberty", type=Path, default=LIBERTY_DIR)
    parser.add_argument("--design", default="add4")
    parser.add_argument("--only", choices=("sta", "ngspice", "compare"), action="append",
                        help="run only these steps (compare reads the reports in --folder)")
    arguments = parser.parse_args(argv)
    steps = arguments.only or ["sta", "ngspice", "compare"]
    folder = arguments.folder

    try:
        if {"sta", "ngspice"} & set(steps):
            if arguments.results is None:
                raise TimingError("--results is needed for sta and ngspice")
            files = results_files(arguments.results)
            folder.mkdir(parents=True, exist_ok=True)
        if "sta" in steps:
            for corner, (liberty, *_) in CORNERS.items():
                begun = time.monotonic()
                text = run_sta(arguments.liberty / liberty, files["netlist"], files["spef"], files["sdc"],
                               arguments.design, "ci", "co", folder / f"sta_{corner}.log")
                write_report(read_sta(text, "ci", "co", ADD4_PATH), folder / f"sta_{corner}.json", corner)
                print(f"sta {corner}: {time.monotonic() - begun:.1f} s")
        if "ngspice" in steps:
            begun = time.monotonic()
            netlist = extract(files["gds"], arguments.design, folder / "extracted")
            print(f"magic: {time.monotonic() - begun:.1f} s")
            for corner in CORNERS:
                begun = time.monotonic()
                sta = load_report(folder / f"sta_{corner}.json", "sta", corner)
                report = run_ngspice(netlist, corner, sta, ADD4_STATES, folder / f"ngspice_{corner}")
                write_report(report, folder / f"ngspice_{corner}.json", corner)
                print(f"ngspice {corner}: {time.monotonic() - begun:.1f} s")
        if "compare" in steps:
            lines, passed = check(folder)
            for line in lines:
                print(line)
            print(table(folder))
    except TimingError as error:
        print(f"block timing: {error}", file=sys.stderr)
        return 1

    if "compare" in steps:
        print(f"block timing: {'PASS' if passed else 'FAIL'} (band {1 / FACTOR:.3f} to {FACTOR:.3f})")
        return 0 if passed else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
