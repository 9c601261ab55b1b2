"""Topology check: the target cell has the source's nets, device order and scaled widths."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rerow.layout import open_cell
from rerow.retarget.replace import band_ratio, width_rule
from rerow.rules import LAYERS
from rerow.stick import DEFINITION, StickError, load_intent
from rerow.template import TemplateError, named


class TopologyError(RuntimeError):
    pass


def extract(path):
    """Flat devices and nets of a cell, with labelled nets named."""
    layout, top = open_cell(path, TopologyError)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    def texts(name):
        return l2n.make_text_layer(layout.layer(*LAYERS[name]), name)

    nwell, diff, tap, poly = polygons("nwell"), polygons("diff"), polygons("tap"), polygons("poly")
    licon, li1, mcon, met1 = polygons("licon"), polygons("li1"), polygons("mcon"), polygons("met1")
    li1_label, met1_label = texts("li1_label"), texts("met1_label")

    gate = poly & diff
    pgate, ngate = gate & nwell, gate - nwell
    psd, nsd = (diff & nwell) - gate, (diff - nwell) - gate
    l2n.register(pgate, "pgate")
    l2n.register(ngate, "ngate")
    l2n.register(psd, "psd")
    l2n.register(nsd, "nsd")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"), {"SD": psd, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"), {"SD": nsd, "G": ngate, "P": poly})

    for layer in (psd, nsd, poly, tap, li1, met1):
        l2n.connect(layer)
    for layer in (psd, nsd, poly, tap):
        l2n.connect(layer, licon)
    l2n.connect(licon)
    l2n.connect(licon, li1)
    l2n.connect(li1, mcon)
    l2n.connect(mcon)
    l2n.connect(mcon, met1)
    l2n.connect(li1, li1_label)
    l2n.connect(met1, met1_label)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise TopologyError(f"{path}: nothing was extracted")
    devices = []
    for device in circuit.each_device():
        position = device.trans.disp
        devices.append({
            "kind": device.device_class().name,
            "x": round(position.x * 1000), "y": round(position.y * 1000),
            "w": round(device.parameter("W"), 4), "l": round(device.parameter("L"), 4),
            "nets": {t: device.net_for_terminal(t) for t in ("S", "G", "D")},
        })
    devices.sort(key=lambda d: (d["kind"], d["y"], d["x"]))

    # name every net by its label, or else by the device terminals it touches, while l2n lives
    touches = {}
    for index, device in enumerate(devices):
        for terminal, net in device["nets"].items():
            if net is not None:
                touches.setdefault(net.cluster_id, (net, set()))[1].add((index, "G" if terminal == "G" else "SD"))
    names = {}
    for key, (net, terminals) in touches.items():
        names[key] = net.name or "{" + ",".join(f"{i}.{t}" for i, t in sorted(terminals)) + "}"
    for device in devices:
        device["nets"] = {t: (names[net.cluster_id] if net is not None else "none")
                          for t, net in device["nets"].items()}
    return devices


def describe(device, index):
    return f"{device['kind']} {index} (gate at x = {device['x'] / 1000:.3f} um)"


def compare(source_path, target_path, source, target):
    """Return a list of differences; the first is the one reported."""
    before, after = extract(source_path), extract(target_path)
    if len(before) != len(after):
        return [f"{len(before)} devices in the source, {len(after)} in the target"]
    problems = []
    for index, (old, new) in enumerate(zip(before, after)):
        what = describe(old, index)
        if old["kind"] != new["kind"] or old["x"] != new["x"]:
            problems.append(f"{what}: device order differs, target has {describe(new, index)}")
            continue
        name_a, name_b = old["nets"]["G"], new["nets"]["G"]
        if name_a != name_b:
            # an unlabelled net that touches only gates is driven by nothing
            terminals = name_b.strip("{}").split(",") if name_b.startswith("{") else []
            floating = bool(terminals) and all(t.endswith(".G") for t in terminals)
            state = (f"floating in the target, where it reaches only {name_b}" if floating
                     else f"on {name_b} in the target")
            problems.append(f"{what}: gate on {name_a} in the source, {state}")
        sd_a = sorted(old["nets"][t] for t in "SD")
        sd_b = sorted(new["nets"][t] for t in "SD")
        if sd_a != sd_b:
            problems.append(f"{what}: source and drain on {sd_a} in the source, {sd_b} in the target")
        ratio = band_ratio(source, target, old["kind"])
        expected = round(width_rule(old["w"], ratio, target.width_step), 4)
        if abs(new["w"] - expected) > 1e-4:
            problems.append(f"{what}: width {new['w']} um, the width rule gives {expected} um")
        if abs(new["l"] - old["l"]) > 1e-4:
            problems.append(f"{what}: length {new['l']} um, the source has {old['l']} um")
    return problems


# intent

def _resolve(devices, define):
    """Bind each defined name to an extracted net name; return the bindings and any violation."""
    bound = {}
    for name, meaning in define.items():
        label = DEFINITION.match(meaning).group(1)
        gates = sorted({d["nets"]["G"] for d in devices if label in (d["nets"]["S"], d["nets"]["D"])})
        if not gates:
            return bound, f"no device has {label} on its drain, so {name} is undefined"
        if len(gates) > 1:
            return bound, f"the devices on {label} are gated by {len(gates)} nets ({', '.join(gates)}), so {name} is ambiguous"
        bound[name] = gates[0]
    return bound, None


def intent_violations(devices, intent):
    """The first violation of the intent in one extracted layout, as a list of at most one line."""
    bound, problem = _resolve(devices, intent["define"])
    if problem:
        return [problem]
    present = {net for d in devices for net in d["nets"].values()}

    def net(name):
        return bound.get(name, name)

    def described(name):
        meaning = intent["define"].get(name)
        return f"{name} ({meaning})" if meaning else name

    for key, kind, gate, drain in intent["rules"]:
        for name in (gate, drain):
            if net(name) not in present:
                return [f"net {name} is on no device"]
        # the extractor cannot tell source from drain, so either diffusion terminal counts
        found = [d for d in devices if d["kind"] == kind and d["nets"]["G"] == net(gate)
                 and net(drain) in (d["nets"]["S"], d["nets"]["D"])]
        if key == "drain" and not found:
            return [f"no {kind} gated by {gate} has {described(drain)} on its drain"]
        if key == "not_drain" and found:
            return [f"{describe(found[0], devices.index(found[0]))} is gated by {gate} "
                    f"and has {described(drain)} on its drain"]
    return []


def check_layouts(source_path, target_path, intent):
    problems = []
    for side, path in (("source", source_path), ("target", target_path)):
        problems += [f"intent in the {side}: {line}" for line in intent_violations(extract(path), intent)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rerow.checks.topology")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("-o", "--output", help="stamp written when the check passes")
    parser.add_argument("--source-template", default="re8")
    parser.add_argument("--target-template", default="re12")
    parser.add_argument("--intent", help="stick file whose intent both layouts must keep")
    args = parser.parse_args(argv)
    try:
        intent = load_intent(args.intent) if args.intent else None
        problems = compare(args.source, args.target, named(args.source_template), named(args.target_template))
        if intent:
            problems += check_layouts(args.source, args.target, intent)
    except (TopologyError, StickError, TemplateError, RuntimeError) as error:
        print(f"topology: {error}", file=sys.stderr)
        return 2
    name = Path(args.target).stem
    if problems:
        for problem in problems:
            print(f"topology: {name}: {problem}")
        return 1
    verdict = "nets, device order and widths agree with the source"
    if intent:
        verdict += ", and both keep the intent"
    print(f"topology: {name}: {verdict}")
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(verdict + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
