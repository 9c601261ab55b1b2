"""OpenSTA on the routed block: sta.tcl and its printout."""

import math
import os
import subprocess
from pathlib import Path

from blocks.add4.timing.common import EDGES, TimingError

HERE = Path(__file__).resolve().parent
ARROWS = {"^": "rise", "v": "fall"}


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
