"""OpenROAD's check_antennas on routed blocks, with the platform's technology LEF and our cell LEFs."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
PLATFORM = ROOT / "platform" / "re12"
TIME_LIMIT = 300
SHOWN = 5


class AntennaError(RuntimeError):
    pass


# OpenROAD runs

def run_openroad(script, environment, log):
    """One OpenROAD run of a Tcl script; its printout, or an error if it fails, hangs or stops short."""
    try:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
            env=dict(os.environ, **environment), capture_output=True, text=True, timeout=TIME_LIMIT,
        )
    except FileNotFoundError:
        raise AntennaError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AntennaError(f"openroad ran past {TIME_LIMIT} s on {Path(script).name}") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        said = [line for line in text.splitlines() if "ERROR" in line or "rror" in line]
        raise AntennaError(f"openroad exited {result.returncode} on {Path(script).name}: "
                           f"{(said or ['no message'])[-1].strip()} (see {log})")
    return text


def write_def(odb, folder):
    """The routed block of a final ODB as DEF."""
    if not Path(odb).is_file():
        raise AntennaError(f"{odb} does not exist; the block's flow writes it")
    block_def = Path(folder) / "block.def"
    block_def.unlink(missing_ok=True)
    text = run_openroad(HERE / "write_def.tcl", {"ANTENNA_ODB": str(Path(odb).resolve()),
                                                 "ANTENNA_DEF": str(block_def.resolve())}, Path(folder) / "write_def.log")
    if "antenna: def written" not in text or not block_def.is_file():
        raise AntennaError(f"openroad wrote no {block_def}")
    return block_def


def run_check(block_def, lefs, folder):
    """check.tcl on a DEF; its printout and the path of check_antennas' report."""
    missing = [str(lef) for lef in lefs if not Path(lef).is_file()]
    if missing:
        raise AntennaError(f"no {', '.join(missing)}")
    report = Path(folder) / "antennas.rpt"
    report.unlink(missing_ok=True)
    environment = {"ANTENNA_DEF": str(Path(block_def).resolve()), "ANTENNA_REPORT": str(report.resolve()),
                   "ANTENNA_LEFS": " ".join(str(Path(lef).resolve()) for lef in lefs)}
    return run_openroad(HERE / "check.tcl", environment, Path(folder) / "check.log"), report


def platform_lefs(config, flow_home=None):
    """The technology LEF, site LEF and cell LEFs that ORFS reads for a block, in that order."""
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise AntennaError(f"{flow_home} does not hold OpenROAD-flow-scripts")
    names = ("TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS")
    try:
        result = subprocess.run(
            ["make", "-s", "--no-print-directory", "-f", str(flow_home / "Makefile"),
             f"DESIGN_CONFIG={Path(config).resolve()}", f"PLATFORM_DIR={PLATFORM}",
             *(f"print-{name}" for name in names)],
            cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT,
        )
    except FileNotFoundError:
        raise AntennaError("make is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AntennaError(f"ORFS's make ran past {TIME_LIMIT} s") from None
    if result.returncode != 0:
        raise AntennaError(f"ORFS's make could not print the platform's LEFs: {result.stderr.strip()[-300:]}")
    return read_printed_lefs(result.stdout, names)


def read_printed_lefs(text, names):
    """LEF paths from the NAME: value lines of ORFS's print targets; every name must give a path."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names and name not in values:
            values[name] = value.split()
    empty = [name for name in names if not values.get(name)]
    if empty:
        raise AntennaError(f"ORFS printed no {', '.join(empty)}")
    return [Path(path) for name in names for path in values[name]]


# Printout of check.tcl

SUMMARY = {
    "nets": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.$"),
    "pins": re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.$"),
}
GATE = re.compile(r"antenna: gate (\S+) (\S+)$")
NO_MODEL = re.compile(r"antenna: no gate area on (\S+)$")
ANT_PROBLEM = re.compile(r"\[(WARNING|ERROR) ANT-\d+\]|\[ERROR [A-Z]+-\d+\]")


@dataclass
class Printout:
    net_violations: int
    pin_violations: int
    gates: dict
    no_model: list


def read_printout(text):
    """Summary counts, gate pins and pins without a model from check.tcl's printout."""
    counts = {key: [] for key in SUMMARY}
    gates, no_model, done = {}, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if ANT_PROBLEM.search(line):
            raise AntennaError(f"openroad line {number}: {line.strip()}")
        for key, pattern in SUMMARY.items():
            found = pattern.search(line)
            if found:
                counts[key].append(int(found.group(1)))
        if not line.startswith("antenna:"):
            continue
        gate, missing = GATE.fullmatch(line), NO_MODEL.fullmatch(line)
        if gate:
            gates[gate.group(1)] = gate.group(2)
        elif missing:
            no_model.append(missing.group(1))
        elif line == "antenna: done":
            done = True
        else:
            raise AntennaError(f"openroad line {number} does not parse: {line}")
    if not done:
        raise AntennaError("check.tcl stopped before its end")
    for key, found in counts.items():
        if len(found) != 1:
            raise AntennaError(f"check_antennas printed {len(found)} counts of violating {key}, one is needed")
    return Printout(counts["nets"][0], counts["pins"][0], gates, no_model)


# check_antennas -verbose report

NET = re.compile(r"Net: (\S+)")
PIN = re.compile(r"  Pin: +(\S+) \((\S+)\)")
LAYER = re.compile(r"    Layer: (\S+)")
RATIO = re.compile(r"      (Partial|Cumulative) area ratio: +(\d+\.\d+)")
REQUIRED = re.compile(r"      Required ratio: +(\d+\.\d+) \((Gate area|Side area|Cumulative area|Cumulative side area)\)"
                      r"(?: \(VIOLATED\))?")
KINDS = {"Partial": ("Gate area", "Side area"), "Cumulative": ("Cumulative area", "Cumulative side area")}


@dataclass
class Ratio:
    net: str
    pin: str
    layer: str
    kind: str
    ratio: float
    required: float
    marked: bool

    @property
    def violated(self):
        return self.marked or (self.required > 0 and self.ratio > self.required)

    @property
    def share(self):
        """The ratio over its required ratio; a required ratio of zero sets no bound."""
        return self.ratio / self.required if self.required > 0 else 0.0


@dataclass
class Report:
    nets: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    ratios: list = field(default_factory=list)


def read_report(path):
    """Nets, gate pins and ratios of a check_antennas -verbose report; every line must parse."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AntennaError(f"cannot read the check_antennas report {path}: {error}") from None
    report = Report()
    net = pin = layer = pending = None
    for number, raw in enumerate(lines, start=1):
        line = raw.rstrip()
        where = f"{path} line {number}"
        if pending is not None:
            required = REQUIRED.fullmatch(line)
            if not required or required.group(2) not in KINDS[pending[0]]:
                raise AntennaError(f"{where}: a required ratio must follow the {pending[0].lower()} ratio: {line}")
            report.ratios.append(Ratio(net, pin, layer, required.group(2), pending[1], float(required.group(1)),
                                       line.endswith("(VIOLATED)")))
            pending = None
            continue
        if not line:
            continue
        for pattern in (NET, PIN, LAYER, RATIO):
            found = pattern.fullmatch(line)
            if found:
                break
        else:
            raise AntennaError(f"{where} does not parse: {line}")
        if pattern is NET:
            net, pin, layer = found.group(1), None, None
            report.nets.append(net)
        elif pattern is PIN:
            if net is None:
                raise AntennaError(f"{where}: a pin outside a net: {line}")
            pin, layer = found.group(1), None
            report.pins[pin] = (net, found.group(2))
        elif pattern is LAYER:
            if pin is None:
                raise AntennaError(f"{where}: a layer outside a pin: {line}")
            layer = found.group(1)
        else:
            if layer is None:
                raise AntennaError(f"{where}: a ratio outside a layer: {line}")
            pending = (found.group(1), float(found.group(2)))
    if pending is not None:
        raise AntennaError(f"{path} ends before the required ratio of its last line")
    return report


# Verdict

@dataclass
class Verdict:
    problems: list
    violating: list
    worst: Ratio = None


def judge(printout, report):
    """Problems with a block's antenna check; none means zero violating nets, every gate checked."""
    problems = []
    if printout.no_model:
        problems.append(f"no antenna gate area on {', '.join(printout.no_model)}, so check_antennas "
                        "cannot check the nets that reach them")
    if not printout.gates and not printout.no_model:
        problems.append("no gate pin on a signal net")

    unchecked = sorted(set(printout.gates) - set(report.pins))
    if unchecked:
        problems.append(f"{len(unchecked)} gate pins are not in the report ({', '.join(unchecked[:SHOWN])})")
    unknown = sorted(set(report.pins) - set(printout.gates))
    if unknown:
        problems.append(f"the report has {len(unknown)} pins that are no gate ({', '.join(unknown[:SHOWN])})")

    marked_nets = {ratio.net for ratio in report.ratios if ratio.marked}
    marked_pins = {ratio.pin for ratio in report.ratios if ratio.marked}
    if len(marked_nets) != printout.net_violations or len(marked_pins) != printout.pin_violations:
        problems.append(f"check_antennas counted {printout.net_violations} violating nets and "
                        f"{printout.pin_violations} pins, its report marks {len(marked_nets)} and {len(marked_pins)}")
    unmarked = [ratio for ratio in report.ratios if ratio.violated and not ratio.marked]
    if unmarked:
        first = unmarked[0]
        problems.append(f"{len(unmarked)} ratios exceed their required ratio with no mark, first {first.net} "
                        f"{first.pin} {first.layer} {first.kind} {first.ratio:.2f} > {first.required:.2f}")

    violating = sorted({ratio.net for ratio in report.ratios if ratio.violated})
    if violating:
        problems.append(f"{len(violating)} violating nets ({', '.join(violating[:SHOWN])})")
    bounded = [ratio for ratio in report.ratios if ratio.required > 0]
    worst = max(bounded, key=lambda ratio: ratio.share) if bounded else None
    return Verdict(problems, violating, worst)


def check_block(odb, lefs, folder):
    """Run and judge the antenna check of one routed block."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    block_def = write_def(odb, folder)
    text, report_path = run_check(block_def, lefs, folder)
    printout = read_printout(text)
    if not report_path.is_file():
        raise AntennaError(f"check_antennas wrote no report {report_path}")
    return judge(printout, read_report(report_path))


def summary(verdict):
    if verdict.worst is None:
        return "no ratio with a bound"
    worst = verdict.worst
    return (f"worst {worst.ratio:.2f} of {worst.required:.2f} ({worst.share:.0%}) on {worst.net} at {worst.pin}, "
            f"{worst.layer} {worst.kind.lower()}")


def routed_odb(block):
    return ROOT / "build" / "blocks" / block / "results" / "re12" / block / "base" / "6_final.odb"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blocks.antenna.check")
    parser.add_argument("blocks", nargs="+", help="blocks under blocks/, each routed by its make target")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "antenna")
    parser.add_argument("--lef", type=Path, nargs="+",
                        help="technology LEF first, then site and cell LEFs (default: the platform's, from ORFS)")
    arguments = parser.parse_args(argv)

    failed = 0
    for block in arguments.blocks:
        try:
            lefs = arguments.lef or platform_lefs(ROOT / "blocks" / block / "config.mk")
            verdict = check_block(routed_odb(block), lefs, arguments.folder / block)
        except AntennaError as error:
            print(f"antenna {block}: cannot check: {error}", file=sys.stderr)
            failed += 1
            continue
        if verdict.problems:
            print(f"antenna {block}: FAIL: {'; '.join(verdict.problems)}", file=sys.stderr)
            failed += 1
        else:
            print(f"antenna {block}: no violating net, {summary(verdict)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
