"""Magic on the routed GDS and the flat netlist it writes."""

import os
import re
import subprocess
from pathlib import Path

from blocks.add4.timing.common import TimingError

HERE = Path(__file__).resolve().parent
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# the cells' supply pins, and the block nets that ORFS joins them to
SUPPLIES = {"VPWR": ("VPWR", "VDD"), "VGND": ("VGND", "VSS")}


def extract(gds, top, folder):
    """Flat netlist with wire resistance and parasitic capacitance, from Magic on the GDS."""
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
    """Devices, resistors and capacitors of the extracted top cell at top level, and its node names.

    The substrate and wells are nodes of the layout, so the .subckt wrapper is dropped and every
    node stays reachable from the testbench. Resistance splits a net into nodes named after it
    (VSS.t74, co.n2), and a body on such a node of a supply is on that supply.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    lines, nodes, subckts, resistors = [], set(), 0, 0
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
        elif head.startswith("r") and len(fields) == 4:
            nodes.update(fields[1:3])
            resistors += 1
        else:
            raise TimingError(f"{netlist}: a line we do not read: {line.strip()}")
        lines.append(line)
    if subckts != 1:
        raise TimingError(f"{netlist}: {subckts} .subckt lines, a flat extraction has one")
    if not devices["nfet"] or not devices["pfet"]:
        raise TimingError(f"{netlist}: no transistors")
    if not resistors:
        raise TimingError(f"{netlist}: no resistors, so the wires carry no resistance")

    supplies = {name: supply_node(nodes, names, netlist) for name, names in SUPPLIES.items()}

    # a body on any other net means a well or substrate without its tap
    for kind, supply in (("nfet", "VGND"), ("pfet", "VPWR")):
        loose = sorted(body for body in {fields[4] for fields in devices[kind]} if net_of(body) != supplies[supply])
        if loose:
            raise TimingError(f"{netlist}: {kind} bodies on {', '.join(loose[:3])}, not {supply}")
    return "\n".join(lines), nodes, supplies


def net_of(node):
    """The net a node of the resistance extraction belongs to (VSS.t74 and VSS.n3 are on VSS)."""
    return re.sub(r"\.[tn]\d+$", "", node)


def net_nodes(nodes, net):
    return sorted(node for node in nodes if net_of(node) == net)


def supply_node(nodes, names, netlist):
    """The one net that carries a supply's label.

    A block with supply ports names the net after its own port (VDD). One without them takes the
    name from one of its cells' rail labels, which flatten prefixes with the instance
    (re12_tap_0.VPWR). Two such nets mean a split supply.
    """
    found = sorted({net_of(node) for node in nodes for name in names
                    if net_of(node) == name or net_of(node).endswith(f".{name}")})
    if len(found) != 1:
        raise TimingError(f"{netlist}: {len(found)} nodes named {' or '.join(names)} "
                          f"({', '.join(found[:4]) or 'none'}), one is needed")
    return found[0]
