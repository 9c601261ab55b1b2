"""Carry path of the routed add4 block: OpenSTA against ngspice."""

import argparse
import sys
import time
from pathlib import Path

from blocks.add4.timing.bench import run_ngspice
from blocks.add4.timing.common import CORNERS, TimingError
from blocks.add4.timing.compare import FACTOR, check, load_report, table, write_report
from blocks.add4.timing.extraction import extract
from blocks.add4.timing.sta import read_sta, run_sta

LIBERTY_DIR = Path("lib")

# add4: carry in through the clock buffer, four carry stages and two inverters
ADD4_PATH = ("re12_clkbuf_8", "re12_fa_1", "re12_fa_1", "re12_fa_1", "re12_fa_1", "re12_inv_1", "re12_inv_1")
ADD4_STATES = {"a=1111 b=0000": {"a": 1, "b": 0}, "a=0000 b=1111": {"a": 0, "b": 1}}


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
