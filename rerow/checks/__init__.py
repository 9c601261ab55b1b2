"""Our own layout checks, for rules and properties that the signoff decks do not cover."""

import argparse
import sys


def command(name, description, check, error, argv=None):
    """Run check(path) on every layout named in argv, print one line each, and return the exit status."""
    parser = argparse.ArgumentParser(prog=f"rerow.checks.{name}", description=description)
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.layouts:
        try:
            cell, line = check(path)
        except error as problem:
            print(f"{name}: {problem}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: {cell}: {line}")
    if failed:
        print(f"{name}: {failed} of {len(args.layouts)} layouts failed", file=sys.stderr)
        return 1
    return 0
