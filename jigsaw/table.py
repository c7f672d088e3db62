# ------------------------------------------------------------------------------
# table.py   Lookup tables and their interpolation
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np


class TableError(ValueError):
    pass


@dataclass
class Table:
    """Values in library units (ns, pF), indexed like a Liberty lu_table."""

    index_1: np.ndarray
    values: np.ndarray
    index_2: np.ndarray | None = None
    criterion: dict = field(default_factory=dict)

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.index_2 is not None:
            self.index_2 = np.asarray(self.index_2, dtype=float)
        shape = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise TableError(f"values have shape {self.values.shape}, indices give {shape}")
        for axis in (self.index_1, self.index_2):
            if axis is not None and (len(axis) < 2 or not np.all(np.isfinite(axis))
                                     or np.any(np.diff(axis) <= 0)):
                raise TableError("an index must hold two or more rising values")
        if not np.all(np.isfinite(self.values)):
            raise TableError("a table holds a value that is not finite")

    def axes(self):
        """The index values of each axis, as lists."""
        return [list(self.index_1)] + ([] if self.index_2 is None else [list(self.index_2)])

    def interpolate(self, x, y=None):
        """Linear in each axis between the two nearest points, extrapolated past the ends."""
        if self.index_2 is None:
            i, u = _bracket(self.index_1, x)
            return float(self.values[i] * (1 - u) + self.values[i + 1] * u)
        if y is None:
            raise TableError("a two-axis table needs both indices")
        i, u = _bracket(self.index_1, x)
        j, w = _bracket(self.index_2, y)
        v = self.values
        return float(v[i, j] * (1 - u) * (1 - w) + v[i + 1, j] * u * (1 - w)
                     + v[i, j + 1] * (1 - u) * w + v[i + 1, j + 1] * u * w)


def _bracket(axis, x):
    i = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def geometric_axis(low, high, count):
    return np.geomspace(low, high, count)
