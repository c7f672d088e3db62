# ------------------------------------------------------------------------------
# unseen.py   Direct runs at points the tables never saw
# ------------------------------------------------------------------------------

import zlib
from dataclasses import dataclass, field

import numpy as np

from jigsaw.config import accuracy, method
from jigsaw.grid import bound


def draw(axes, count, name):
    """Points drawn log-uniform inside the table, the first ones in the last interval of each axis.

    The index grids are geometric, so a uniform draw would put most points in
    the flat upper end of each axis.
    """
    seed = method()["unseen"]["seed"] + zlib.crc32(name.encode())
    generator = np.random.default_rng(seed)
    points = []
    for number in range(count):
        point = []
        for axis_number, axis in enumerate(axes):
            low, high = (axis[-2], axis[-1]) if number == axis_number else (axis[0], axis[-1])
            point.append(float(np.exp(generator.uniform(np.log(low), np.log(high)))))
        points.append(tuple(point))
    return points


@dataclass
class TableError:
    """Worst unseen-point error of one table, in ns and as a share of the bound."""

    key: tuple
    worst: float = 0.0
    error: float = 0.0
    table: float = 0.0
    direct: float = 0.0
    point: tuple = ()
    rows: list = field(default_factory=list)

    @property
    def passed(self):
        return self.worst <= 1.0


def compare(tables, direct_values):
    """Per table the worst error of interpolation against the direct values."""
    bounds = accuracy()["unseen"]
    result = {}
    for key, table in tables.items():
        entry = TableError(key)
        for point, values in direct_values.items():
            if key not in values:
                raise KeyError(f"direct run at {point} lacks {key}")
            estimate = table.interpolate(*point)
            direct = values[key]
            error = abs(estimate - direct)
            share = error / bound(direct, bounds["error_pct"], bounds["error_ps"])
            entry.rows.append((point, estimate, direct, share))
            if share >= entry.worst:
                entry.worst, entry.error, entry.table, entry.direct, entry.point = \
                    share, error, estimate, direct, point
        if not entry.rows:
            raise ValueError(f"no unseen point for {key}")
        result[key] = entry
    return result
