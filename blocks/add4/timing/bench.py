"""ngspice testbench on the extracted carry path."""

import math
import re

from benches.measure import SETTLE
from benches.spice import ramp
from blocks.add4.timing.common import CORNERS, EDGES, TimingError
from blocks.add4.timing.extraction import flat_body, net_nodes
from rerow.spice.netlist import NetlistError, model_library, model_section
from rerow.spice.run import SimulationError, transient
from rerow.spice.waves import MeasureError, crossings, settle



def testbench(body, nodes, supplies, corner, state, start, end, slew, loads, period):
    """The deck body: models, layout, supplies, side inputs, the ramp and the loads."""
    _, section, vdd, temperature = CORNERS[corner]
    try:
        models = model_section(model_library(), section)
    except NetlistError as error:
        raise TimingError(str(error)) from None
    lines = [models, f".temp {temperature}", body]

    # supplies, held ideal at every node of their nets, because OpenSTA's SPEF gives the rails no
    # resistance either; only the signal wires add resistance to the path
    for name, level in (("VPWR", vdd), ("VGND", 0)):
        for number, node in enumerate(net_nodes(nodes, supplies[name])):
            lines.append(f"v{name.lower()}{number} {node} 0 {level}")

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
            settle(time_points, vout, vdd, out, moment, finish, SETTLE)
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
            waves = transient(folder, f"{corner}_state{index}", f"carry path {start} to {end}, {corner}, {name}",
                              deck, stop, slew / 20, [start, end], minutes=20)
        except SimulationError as error:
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
