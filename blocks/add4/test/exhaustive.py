"""Exhaustive Icarus test of the add4 block: all 512 input vectors through a netlist with our models."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
TESTBENCH = Path(__file__).resolve().parent / "add4_tb.v"
MODELS = ROOT / "verilog"
ROUTED = ROOT / "build" / "blocks" / "add4" / "results" / "re12" / "add4" / "base" / "6_final.v"
VECTORS = 512
TIME_LIMIT = 120

PORTS = {"a": ("input", 4), "b": ("input", 4), "ci": ("input", 1), "s": ("output", 4), "co": ("output", 1)}
POWER_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
DIRECTIONS = ("input", "output", "inout")
DECLARATIONS = ("wire", "tri", "supply0", "supply1", "assign")
KEYWORDS = {"always", "initial", "module", "endmodule", "reg", "integer", "parameter", "localparam",
            "generate", "function", "task"}
SUMMARY = re.compile(r"add4_tb: checked (\d+) vectors, (\d+) failed, (\d+) power pins wrong$")


class ExhaustiveError(RuntimeError):
    pass


# structural Verilog
SIMPLE = re.compile(r"[A-Za-z_][\w$]*")
IDENTIFIER = re.compile(r"\\\S+|[A-Za-z_][\w$]*")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def plain(name):
    """An escaped identifier without its backslash, as Verilog treats it."""
    return name[1:] if name.startswith("\\") else name


def reference(name):
    """A name as it must be written in a hierarchical reference."""
    return name if SIMPLE.fullmatch(name) else f"\\{name} "


def statements(words):
    """Split a token list at top-level semicolons."""
    current, depth = [], 0
    for word in words:
        if word == ";" and depth == 0:
            yield current
            current = []
            continue
        depth += {"(": 1, ")": -1}.get(word, 0)
        current.append(word)
    if current:
        yield current


def declared(words, direction, ports):
    """Record names and widths of a port declaration such as input [3:0] a, b."""
    width = 1
    rest = words[1:]
    if rest[:1] in (["wire"], ["reg"]):
        rest = rest[1:]
    if rest[:1] == ["["]:
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]" or not (rest[1].isdigit() and rest[3].isdigit()):
            raise ExhaustiveError(f"unparsed range in: {' '.join(words)}")
        width = abs(int(rest[1]) - int(rest[3])) + 1
        rest = rest[5:]
    for index, word in enumerate(rest):
        if index % 2 == 1:
            if word != ",":
                raise ExhaustiveError(f"unparsed declaration: {' '.join(words)}")
        else:
            ports[plain(word)] = (direction, width)


def connections(words, where):
    """Named pin connections .PIN(expression) of one instance."""
    pins, index = {}, 0
    while index < len(words):
        if words[index] == ",":
            index += 1
            continue
        if words[index] != "." or index + 2 >= len(words) or words[index + 2] != "(":
            raise ExhaustiveError(f"{where}: only named connections are read, found {' '.join(words)}")
        pin, index, depth, expression = words[index + 1], index + 3, 1, []
        while index < len(words):
            depth += {"(": 1, ")": -1}.get(words[index], 0)
            if depth == 0:
                break
            expression.append(words[index])
            index += 1
        if depth:
            raise ExhaustiveError(f"{where}: unclosed connection of pin {pin}")
        pins[plain(pin)] = expression
        index += 1
    return pins


def parse(text, top):
    """Ports and instances of module top, read from a flat structural netlist."""
    words = tokens(text)
    try:
        start = next(i for i in range(len(words) - 1) if words[i] == "module" and plain(words[i + 1]) == top)
        end = words.index("endmodule", start)
    except (StopIteration, ValueError):
        raise ExhaustiveError(f"no complete module {top}") from None

    ports, instances = {}, []
    body = list(statements(words[start + 2:end]))
    header = body.pop(0) if body else []
    if header[:1] != ["("] or header[-1:] != [")"]:
        raise ExhaustiveError(f"module {top}: unparsed header")
    listed = [plain(word) for word in header[1:-1] if word != ","]
    if any(word in DIRECTIONS for word in listed):
        raise ExhaustiveError(f"module {top}: ANSI port declarations are not read")

    for words in body:
        if words[0] in DIRECTIONS:
            declared(words, words[0], ports)
        elif words[0] in DECLARATIONS:
            continue
        elif (len(words) >= 4 and all(map(IDENTIFIER.fullmatch, words[:2])) and words[0] not in KEYWORDS
              and words[2] == "(" and words[-1] == ")"):
            name = plain(words[1])
            instances.append((words[0], name, connections(words[3:-1], f"instance {name}")))
        else:
            raise ExhaustiveError(f"module {top}: unparsed statement: {' '.join(words)}")

    if sorted(listed) != sorted(ports):
        raise ExhaustiveError(f"module {top}: header ports {sorted(listed)} differ from declared {sorted(ports)}")
    return ports, instances


# power
def master_counts(path, top):
    """Count each master instantiated in module top of a structural netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExhaustiveError(f"cannot read {path}: {error}") from error
    try:
        _, instances = parse(text, top)
    except ExhaustiveError as error:
        raise ExhaustiveError(f"{path}: {error}") from None
    if not instances:
        raise ExhaustiveError(f"{path} instantiates no cell")
    return Counter(master for master, _, _ in instances)


def power_pins(models):
    """Power pins of each model, taken from its inout declarations."""
    pins = {}
    for model in models:
        for name, ports in modules(model.read_text()):
            pins[name] = sorted(port for port, (direction, _) in ports.items()
                                if direction == "inout" and port in POWER_LEVELS)
    return pins


def modules(text):
    """Name and port declarations of every module in a model file."""
    words = tokens(text)
    for index, word in enumerate(words[:-1]):
        if word == "module":
            name = plain(words[index + 1])
            if "endmodule" not in words[index:]:
                raise ExhaustiveError(f"model {name} has no endmodule")
            end = words.index("endmodule", index)
            ports = {}
            for statement in statements(words[index + 2:end]):
                if statement and statement[0] in DIRECTIONS:
                    declared(statement, statement[0], ports)
            yield name, ports


def power_plan(ports, instances, pins):
    """How the testbench ties power: a level per net, or None when the netlist carries no power.

    OpenROAD's write_verilog leaves power pins out unless -include_pwr_gnd is given, and ORFS
    writes its final netlist without it, so both forms must be read.
    """
    used = [(name, pin, expression) for _, name, connected in instances
            for pin, expression in connected.items() if pin in POWER_LEVELS]
    if not used:
        return None

    levels = {}
    for name, pin, expression in used:
        if not expression:
            continue
        if len(expression) != 1 or re.fullmatch(r"1'b[01]", expression[0]):
            continue
        net = plain(expression[0])
        if levels.setdefault(net, POWER_LEVELS[pin]) != POWER_LEVELS[pin]:
            raise ExhaustiveError(f"net {net} ties both power and ground pins (instance {name}, pin {pin})")
    for net in levels:
        if net in ports and ports[net][0] == "output":
            raise ExhaustiveError(f"power net {net} is an output port")

    checks = []
    for cell, name, _ in instances:
        for pin in pins.get(cell, []):
            checks.append((name, pin, POWER_LEVELS[pin]))
    return levels, checks


def check_ports(ports, levels):
    for port, (direction, width) in PORTS.items():
        if ports.get(port) != (direction, width):
            found = ports.get(port)
            raise ExhaustiveError(f"port {port} should be {direction} of {width} bits, found "
                                  f"{'nothing' if found is None else f'{found[0]} of {found[1]} bits'}")
    for port in ports:
        if port not in PORTS and port not in levels:
            raise ExhaustiveError(f"port {port} is neither a logic port nor a power net")


def include(ports, plan, top):
    """The testbench's add4_dut.vh: the instance, its power ties and the power pin checks."""
    levels, checks = plan if plan else ({}, [])
    supplies = [f".{reference(net)}({'power' if levels[net] else 'ground'})" for net in ports if net in levels]
    logic = [f".{port}({port})" for port in PORTS]
    lines = ["// written by blocks/add4/test/exhaustive.py for one run",
             "  supply1 power;",
             "  supply0 ground;",
             f"  {reference(top)} dut ({', '.join(logic + supplies)});",
             "",
             "  task tie_power;",
             "    begin"]
    for net, level in sorted(levels.items()):
        if net not in ports:
            lines.append(f"      force dut.{reference(net)} = 1'b{level};")
    lines += ["    end", "  endtask", "", "  task check_power_pins;", "    begin"]
    for name, pin, level in checks:
        lines.append(f'      check_power("{name}.{pin}", dut.{reference(name)}.{pin}, 1\'b{level});')
    lines += ["    end", "  endtask", ""]
    return "\n".join(lines)


# run
def routed_netlist(path=None):
    """The routed add4 netlist at path (relative to the repository) or where `make block` writes it."""
    netlist = ROOT / (path or ROUTED)
    if not netlist.is_file():
        raise ExhaustiveError(f"no routed add4 netlist at {netlist}; run `make block` first")
    return netlist


def run(netlist, folder, top="add4", models=MODELS, testbench=TESTBENCH):
    """Compile and simulate; returns the vector count and a line on power, or raises ExhaustiveError."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise ExhaustiveError(f"netlist {netlist} does not exist")
    model_files = sorted(Path(models).glob("re12_*.v"))
    if not model_files:
        raise ExhaustiveError(f"no re12_*.v models in {models}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ExhaustiveError(f"{tool} is not on PATH")

    ports, instances = parse(netlist.read_text(), top)
    if not instances:
        raise ExhaustiveError(f"module {top} has no instances")
    plan = power_plan(ports, instances, power_pins(model_files))
    check_ports(ports, plan[0] if plan else {})

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "add4_dut.vh").write_text(include(ports, plan, top))
    compiled = folder / "add4_tb.vvp"
    compiled.unlink(missing_ok=True)

    # the models come first, so the netlist (which has no `timescale) takes theirs
    command = ["iverilog", "-g2012", "-gspecify", "-Wall", "-Wno-timescale", "-I", str(folder),
               "-s", "add4_tb", "-o", str(compiled), *map(str, model_files), str(netlist), str(testbench)]
    compile_run = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    messages = (compile_run.stdout + compile_run.stderr).strip()
    if compile_run.returncode != 0 or messages:
        raise ExhaustiveError(f"iverilog {'failed' if compile_run.returncode else 'warned'}:\n{messages}")

    simulation = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=TIME_LIMIT)
    output = simulation.stdout.splitlines()
    report = [line for line in output if line.startswith("add4_tb:")]
    if simulation.returncode != 0 or simulation.stderr.strip():
        raise ExhaustiveError(f"vvp ended with status {simulation.returncode}:\n{simulation.stderr.strip()}")
    summary = [SUMMARY.match(line) for line in report]
    summary = [match for match in summary if match]
    if len(summary) != 1:
        raise ExhaustiveError("the testbench printed no summary:\n" + "\n".join(output))
    checked, failed, power_wrong = map(int, summary[0].groups())
    problems = [line for line in report if "FAIL" in line]
    if checked != VECTORS:
        problems.append(f"checked {checked} vectors, not {VECTORS}")
    if failed or power_wrong or problems:
        raise ExhaustiveError("\n".join(problems + [summary[0].group(0)]))

    power = "not in the netlist, so the cells' power ports are left open (the models do not read them)"
    if plan:
        power = f"{len(plan[1])} cell power pins tied through {len(plan[0])} nets and checked"
    return checked, power


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/add4/test/exhaustive.py")
    parser.add_argument("netlist", type=Path, help="structural netlist of add4 in our cells")
    parser.add_argument("--top", default="add4")
    parser.add_argument("--models", type=Path, default=MODELS)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "blocks" / "add4" / "exhaustive")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        checked, power = run(arguments.netlist, arguments.folder, arguments.top, arguments.models)
    except (ExhaustiveError, OSError, subprocess.TimeoutExpired) as error:
        print(f"add4 exhaustive: {error}", file=sys.stderr)
        print(f"add4 exhaustive: FAIL on {arguments.netlist}", file=sys.stderr)
        return 1
    print(f"add4 exhaustive: power: {power}")
    print(f"add4 exhaustive: checked {checked} vectors in {time.monotonic() - started:.2f} s")
    print(f"add4 exhaustive: PASS on {arguments.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
