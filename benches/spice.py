"""Instances, stimuli and the signoff corner of the command benches."""

import os
from pathlib import Path

from rerow.spice.netlist import subckt_ports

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
