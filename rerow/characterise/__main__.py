"""Characterise the re12 cells at tt and ss and write one Liberty file per corner."""

import argparse
import os
import sys

from rerow.characterise.cellfile import CellFileError
from rerow.characterise.jobs import CELLS, CORNERS, CharacteriseError, characterise
from rerow.characterise.writer import LibertyError
from rerow.lef import LefError
from rerow.spice.netlist import NetlistError
from rerow.spice.run import SimulationError
from rerow.spice.waves import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rerow.characterise", description=__doc__)
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cellfiles", default="cells/re12")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/re12/lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("-o", "--out", default="build/re12/lib")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        characterise(arguments.cells, arguments.corners, arguments.jobs, arguments.cellfiles, arguments.netlists,
                     arguments.lef, arguments.work, arguments.out)
    except (CellFileError, CharacteriseError, LefError, LibertyError, MeasureError, NetlistError,
            SimulationError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
