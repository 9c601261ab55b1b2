"""Instances, stimuli and the signoff corner of the command benches."""

import os
import re
from pathlib import Path

from rerow.spice.netlist import read, subckt_elements, subckt_ports

SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class BenchError(RuntimeError):
    pass


# netlists
def netlist_of(cell, sources):
    """The one file among sources that defines cell, and its ports."""
    holders = []
    for source in sources:
        ports = subckt_ports(source).get(cell)
        if ports is not None:
            holders.append((source, ports))
    if not holders:
        raise BenchError(f"no netlist defines {cell} (read {', '.join(str(source) for source in sources)})")
    if len(holders) > 1:
        raise BenchError(f"{cell} is defined in more than one netlist: {', '.join(str(h[0]) for h in holders)}")
    return holders[0]


def resistors(path, cell):
    return [line for line in subckt_elements(path, cell) if line[0] in "Rr"]


def devices(path, cell):
    """Model and parameters of every subcircuit call of a cell, without its nodes, sorted."""
    found = []
    for line in subckt_elements(path, cell):
        if line[0] not in "Xx":
            continue
        fields = line.split()
        names = [field for field in fields[1:] if "=" not in field]
        if not names:
            raise BenchError(f"{path}: {cell} has a device without a model: {line.strip()}")
        found.append((names[-1], *sorted(field for field in fields[1:] if "=" in field)))
    return sorted(found)


def with_resistance(path, cell):
    """Refuse a netlist of cell that carries no wire resistance."""
    if not resistors(path, cell):
        raise BenchError(
            f"{path}: {cell} holds no resistor, so it was extracted with capacitance only; this bench needs parasitics = \"rc\""
        )


def without_resistance(path, cell, twin):
    """Refuse a capacitance-only netlist of cell that holds a resistor, or other devices than its twin with resistance.

    Different devices mean that the two netlists come from different layouts, such as a
    capacitance-only netlist left from an older build.
    """
    count = len(resistors(path, cell))
    if count:
        raise BenchError(f"{path}: {cell} holds {count} resistors, where a capacitance-only netlist holds none")
    if devices(path, cell) != devices(twin, cell):
        raise BenchError(f"{path}: the devices of {cell} differ from those in {twin}, so the two come from different layouts")


def renamed(path, cell, name, folder):
    """A copy in folder of a netlist that defines cell alone, with the subcircuit renamed to name.

    ngspice takes one definition of a name, so a second netlist of the same cell is included
    under another name.
    """
    defined = list(subckt_ports(path))
    if defined != [cell]:
        raise BenchError(f"{path} must define {cell} alone, it defines {', '.join(defined) or 'nothing'}")
    pattern = re.compile(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(cell)}(?=\s|$)", re.I)
    text = "".join(pattern.sub(rf"\g<1>{name}", line) for line in read(path).splitlines(keepends=True))
    copy = Path(folder) / f"{name}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return copy


def instance(name, cell, ports, nodes, supplies=SUPPLY_PORTS):
    """One X line, with each port taken from nodes or from the supplies."""
    connected = []
    for port in ports:
        if port in nodes:
            connected.append(nodes[port])
        elif port in supplies:
            connected.append(supplies[port])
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
