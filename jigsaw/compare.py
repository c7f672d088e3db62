# ------------------------------------------------------------------------------
# compare.py   Written tables against the kit's own, for checks only
# ------------------------------------------------------------------------------

import tempfile
from pathlib import Path

import numpy as np

from jigsaw.liberty import read_tables

DELAY_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_tables(kit, cell, corner):
    """The kit's tables of one cell, read in place through a scratch copy of its group."""
    text = f"library (kit) {{\n{kit.kit_cell_text(cell, corner)}\n}}\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "kit.lib"
        path.write_text(text)
        return read_tables(path)


def kit_errors(own, kit):
    """Percentage errors of own delay and slew tables at the kit's index points inside own range."""
    errors = []
    for address, table in own.items():
        if address[4] not in DELAY_KEYS or address not in kit:
            continue
        reference = kit[address]
        for i, slew in enumerate(reference.index_1):
            for j, load in enumerate(reference.index_2):
                if not (table.index_1[0] <= slew <= table.index_1[-1]
                        and table.index_2[0] <= load <= table.index_2[-1]):
                    continue
                expected = reference.values[i, j]
                errors.append(100 * abs(table.interpolate(slew, load) - expected) / abs(expected))
    if not errors:
        raise ValueError("no delay or slew table matches the kit's")
    return np.array(errors)


def kit_median(own_path, kit, cell, corner):
    errors = kit_errors(read_tables(own_path), kit_tables(kit, cell, corner))
    return float(np.median(errors)), len(errors)
