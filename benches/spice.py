"""Netlists, decks and ngspice runs for the benches."""

import os
import re
from pathlib import Path

from rerow.characterise.measure import MeasureError, read_wrdata
from rerow.characterise.simulate import SimulationError, ngspice

SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
class BenchError(RuntimeError):
    pass


# netlists
def subcircuits(path):
    """Port lists of every .subckt in a netlist file, keyed by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise BenchError(f"{path}: a .subckt line without a name")
            ports = [field for field in fields[2:] if "=" not in field]
            found[fields[1]] = ports
    return found


def netlist_of(cell, sources):
    """The one file among sources that defines cell, and its ports."""
    holders = []
    for source in sources:
        ports = subcircuits(source).get(cell)
        if ports is not None:
            holders.append((source, ports))
    if not holders:
        raise BenchError(f"no netlist defines {cell} (read {', '.join(str(source) for source in sources)})")
    if len(holders) > 1:
        raise BenchError(f"{cell} is defined in more than one netlist: {', '.join(str(h[0]) for h in holders)}")
    return holders[0]


def instance(name, cell, ports, nodes):
    """One X line, with each port taken from nodes or from the supplies."""
    connected = []
    for port in ports:
        if port in nodes:
            connected.append(nodes[port])
        elif port in SUPPLY_PORTS:
            connected.append(SUPPLY_PORTS[port])
        else:
            raise BenchError(f"{cell} port {port} of {name} is not connected")
    unknown = set(nodes) - set(ports)
    if unknown:
        raise BenchError(f"{cell} has no port {', '.join(sorted(unknown))}")
    return f"x{name} {' '.join(connected)} {cell}"


def ramp(node, vdd, delay, slew, period):
    """A straight ramp that rises at delay and falls a period later, slew from 20 to 80%."""
    full = slew / 0.6
    points = [(0, 0), (delay, 0), (delay + full, vdd), (delay + period, vdd), (delay + period + full, 0)]
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"vstimulus {node} 0 pwl({text})"


# corner
def corner():
    """Supply and name of the corner that signoff set for this run."""
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff sets it for a command bench") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    path = Path(value)
    if name != "SIGNOFF_DIR" and not path.is_file():
        raise BenchError(f"{name} names {path}, which does not exist")
    return path


# ngspice
def tran_line(step, stop):
    """The tran command with its times in full, so the run reaches the stop time checked below."""
    return f"tran {step!r} {stop!r} 0 {step!r}"


def simulate(folder, name, title, body, stop, step, probes, minutes=10):
    """Run one transient and return its waveforms; any sign of a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = f"{name}.waves"
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    (folder / waves).unlink(missing_ok=True)
    vectors = " ".join(f"v({probe})" for probe in probes)
    deck.write_text(
        f"* {title}\n{body}\n"
        ".control\n"
        "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
        f"{tran_line(step, stop)}\n"
        f"wrdata {waves} {vectors}\n"
        "quit\n.endc\n.end\n"
    )

    try:
        ngspice(folder, deck.name, log.name, minutes)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    errors = [line for line in log.read_text().splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise BenchError(f"ngspice reported an error on {deck}: {errors[0].strip()}")

    try:
        data = read_wrdata(folder / waves, [f"v({probe})" for probe in probes])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{deck}: the transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data
