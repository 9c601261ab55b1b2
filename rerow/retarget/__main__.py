"""python -m rerow.retarget SOURCE.gds -o TARGET.gds"""

import argparse
import sys
from pathlib import Path

from rerow.retarget import RetargetError, retarget, write
from rerow.row import RowError
from rerow.template import TemplateError, named


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rerow.retarget", description="retarget a source cell")
    parser.add_argument("source")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--source-template", default="re8")
    parser.add_argument("--target-template", default="re12")
    args = parser.parse_args(argv)
    try:
        source, target = named(args.source_template), named(args.target_template)
        geometry, taps, pins, problem = retarget(args.source, source, target)
        stem = Path(args.source).stem
        name = target.name + stem[len(source.name):] if stem.startswith(source.name + "_") else stem
        write(geometry, taps, target, args.output, name)
    except (RetargetError, RowError, TemplateError) as error:
        print(f"retarget: {error}", file=sys.stderr)
        return 1
    for pin, before, after in pins:
        print(f"retarget: {name} pin {pin} reaches {after} access points ({before} before widening)")
    if geometry.compaction:
        print(f"retarget: {name} {geometry.compaction.summary()}")
    if problem:
        print(f"retarget: {name}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
