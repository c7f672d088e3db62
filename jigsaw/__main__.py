# ------------------------------------------------------------------------------
# __main__.py   Command line of the characteriser
# ------------------------------------------------------------------------------

import argparse
import logging
import shlex
import sys

from jigsaw.flow import capacitance, library, sample


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("library", help="characterise cells fully and write their Liberty")
    build.add_argument("cells", nargs="+")
    build.add_argument("--no-copy", action="store_true", help="leave liberty/ and reports/ alone")
    pins = commands.add_parser("capacitance", help="measure pin capacitance into the committed Liberty")
    pins.add_argument("cell")
    check = commands.add_parser("sample", help="rebuild the CI sample warm and check its unseen points")
    check.add_argument("cell")
    arguments = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(asctime)s %(message)s", datefmt="%H:%M:%S")
    command = "python -m jigsaw " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))

    if arguments.command == "library":
        misses = []
        for cell in arguments.cells:
            summary = library(cell, command, copy=not arguments.no_copy)
            misses += [f"{cell} {name}: {reason}" for name, reason in summary["misses"]]
            print(f"{cell}: {summary['seconds'] / 60:.1f} minutes, left out {len(summary['misses'])} tables")
        for line in misses:
            print("left out:", line)
        return 0

    if arguments.command == "capacitance":
        for pin, value in capacitance(arguments.cell, command).items():
            print(f"{pin}: rise {value['rise'] * 1e3:.3f} fF, fall {value['fall'] * 1e3:.3f} fF")
        return 0

    summary = sample(arguments.cell, command)
    for step, count in summary["spent"].items():
        print(f"{step}: {count} transients")
    for line in summary["failures"]:
        print("FAIL", line)
    print(f"sample of {arguments.cell}: {'failed' if summary['failures'] else 'passed'}, "
          f"{summary['seconds'] / 60:.1f} minutes")
    return 1 if summary["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
