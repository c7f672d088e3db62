# ------------------------------------------------------------------------------
# compare.py   Written tables against the kit's own, and the kit median
# ------------------------------------------------------------------------------

import argparse
import itertools
import sys
import tempfile
from pathlib import Path

import numpy as np

from jigsaw import ROOT
from jigsaw.config import accuracy
from jigsaw.kit import Kit, KitError
from jigsaw.liberty import read_tables

DELAY_KEYS  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CORNER      = "slow_1p08V_125C"
MEDIAN_LEAD = "The median error of its delay and slew tables against the kit's "


def kit_tables(kit, cell, corner):
    """The kit's tables of one cell, read in place through a scratch copy of its group."""
    text = f"library (kit) {{\n{kit.kit_cell_text(cell, corner)}\n}}\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "kit.lib"
        path.write_text(text)
        return read_tables(path)


# ------------------------------------------------------------------------------
# Errors against the kit
# ------------------------------------------------------------------------------

def partner(address, kit):
    """The kit's table of the same address, or else of the same pins, timing type and table
    with no when. The kit writes one clear or preset arc where each side state has its own."""
    if address in kit:
        return kit[address]
    return kit.get(address[:3] + (None,) + address[4:])


def unpaired(own, kit):
    """Own delay and slew tables that have no partner in the kit."""
    return [a for a in own if a[4] in DELAY_KEYS and partner(a, kit) is None]


def paired_without_when(own, kit):
    """Own delay and slew tables with a when that pair with a kit table written without one."""
    return [a for a in own if a[4] in DELAY_KEYS and a not in kit and partner(a, kit) is not None]


def kit_errors(own, kit):
    """Percentage errors of own delay and slew tables at their own index points inside the
    kit's range, against the kit's table interpolated there. signoff's reference check also
    counts points up to 1 % past the kit's range, and takes the largest of overlapping kit arcs
    where the kit writes a when of its own."""
    errors, paired = [], False
    for address, table in own.items():
        if address[4] not in DELAY_KEYS:
            continue
        reference = partner(address, kit)
        if reference is None:
            continue
        paired = True
        axes, limits = table.axes(), reference.axes()
        if len(axes) != len(limits):
            raise ValueError(f"{address} has {len(axes)} axes and the kit's table {len(limits)}")
        inside = [[k for k, x in enumerate(axis) if limit[0] <= x <= limit[-1]]
                  for axis, limit in zip(axes, limits)]
        for index in itertools.product(*inside):
            point = [axis[k] for axis, k in zip(axes, index)]
            expected = reference.interpolate(*point)
            if expected == 0:
                raise ValueError(f"the kit's table of {address} is zero at {point}, so no "
                                 f"relative error can be taken")
            errors.append(100 * abs(table.values[index] - expected) / abs(expected))
    if not paired:
        raise ValueError("no delay or slew table matches the kit's")
    if not errors:
        raise ValueError("no index point of the delay and slew tables lies inside the kit's range")
    return np.array(errors)


def kit_median(own_path, kit, cell, corner):
    """Median error in %, its entry count and the own tables left out for want of a kit partner."""
    return _figures(read_tables(own_path), kit_tables(kit, cell, corner))


def _figures(own, theirs):
    errors = kit_errors(own, theirs)
    return float(np.median(errors)), len(errors), len(unpaired(own, theirs))


# ------------------------------------------------------------------------------
# Kit-median line of a cell's report
# ------------------------------------------------------------------------------

def median_line(cell, library, kit, corner=CORNER):
    """The kit-median paragraph of a cell's report, naming the Liberty it was read from."""
    own, theirs = read_tables(library), kit_tables(kit, cell, corner)
    median, entries, missing = _figures(own, theirs)
    conditional = len(paired_without_when(own, theirs))
    limit = accuracy()["kit"]["median_error_pct"]
    line = (f"{MEDIAN_LEAD}{corner} tables is {median:.2f} % over {entries} entries (bound {limit} %). "
            f"An entry is one of its own index points inside the kit's range.")
    if conditional:
        line += (f" Each of its {conditional} tables written with a when where the kit writes none is "
                 f"compared with the kit's table of the same pins and timing type.")
    if missing:
        one = missing == 1
        line += (f" {missing} of its delay and slew tables {'has' if one else 'have'} no kit table of "
                 f"the same pins and timing type, so {'it is' if one else 'they are'} not counted.")
    source = Path(library).resolve()
    shown = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    return line + f" The figure is read from `{shown}` with no simulation."


def rewrite_median_line(report, cell, library, kit):
    """Replace the kit-median line of a written report and leave every other line as it is."""
    lines = Path(report).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(MEDIAN_LEAD)]
    if len(found) != 1:
        raise ValueError(f"{report} holds {len(found)} kit-median lines, not one")
    lines[found[0]] = median_line(cell, library, kit)
    Path(report).write_text("\n".join(lines) + "\n")
    return lines[found[0]]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw.compare",
                                     description="write the kit-median line of each cell's report "
                                                 "again from its committed Liberty")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        kit = Kit()
        for cell in arguments.cells:
            library = ROOT / "liberty" / CORNER / f"{cell}.lib"
            report = ROOT / "reports" / f"{cell}.md"
            line = rewrite_median_line(report, cell, library, kit)
            figure = line.removeprefix(f"{MEDIAN_LEAD}{CORNER} tables is ").split(" (bound")[0]
            print(f"{cell}: kit median {figure}")
    except (OSError, ValueError, KitError) as error:
        print(f"python -m jigsaw.compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
