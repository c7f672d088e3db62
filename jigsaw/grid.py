# ------------------------------------------------------------------------------
# grid.py   Index grids, midpoint checks and point insertion
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

import numpy as np

from jigsaw.table import Table


# Step test
# A smooth curve's midpoint error falls by four when its interval is halved, a kink's by
# about two and a step's not at all; a worse half above this share has not fallen.
STEP_RATIO = 0.75
# A kink in the outer quarter of an interval keeps its whole error through one halving,
# so a step is named only after this many halvings in a row without a fall, and only where
# the error is then past the bound. An interval that holds within the bound is not halved
# again, and the off-grid gate judges its table.
STEP_HALVINGS = 2
# The fall by four needs an even curvature over the interval. Slew and load tables curve
# most near zero, so a wide interval halved towards its low end can keep most of its
# error while smooth; halvings count only from an interval no wider than this share of
# its low end.
STEP_WIDTH = 1.0


class GridFailure(ValueError):
    pass


class StepFound(GridFailure):
    """An interval whose midpoint error held past the bound through STEP_HALVINGS halvings."""

    def __init__(self, axis, low, high, errors, within):
        self.axis, self.low, self.high, self.errors, self.within = axis, low, high, errors, within
        after = ", ".join(f"{e:.3g}" for e in errors[1:])
        super().__init__(
            f"step or discontinuity on axis {axis} between {low:.6g} and {high:.6g}: midpoint error "
            f"{errors[0]:.3g} of the bound before halving and {after} after {len(errors) - 1} halvings, "
            f"now between {within[0]:.6g} and {within[1]:.6g}")


@dataclass
class Halving:
    """A run of halvings in which the midpoint error did not fall, from its first interval."""

    low: float
    high: float
    errors: list
    held: int = 0


def nearest(points, point):
    """The point nearest in log distance, since index axes are geometric."""
    return min(points, key=lambda p: sum(abs(np.log(a / b)) for a, b in zip(p, point)))


def bound(value, pct, ps):
    """The larger of pct of the value and ps, in the value's unit (ns)."""
    return max(abs(value) * pct / 100, ps * 1e-3)


@dataclass
class Grid:
    """Index axes and the values found at their points, one dict of keys a point."""

    axes: list[list[float]]
    table_keys: list = field(default_factory=list)
    warm: object = None
    values: dict = field(default_factory=dict)
    checked: dict = field(default_factory=dict)
    inserted: list = field(default_factory=list)

    def points(self):
        return list(itertools.product(*self.axes))

    def missing(self):
        return [p for p in self.points() if p not in self.values]

    def table(self, key):
        shape = [len(a) for a in self.axes]
        values = np.array([self.values[p][key] for p in self.points()]).reshape(shape)
        if len(self.axes) == 1:
            return Table(self.axes[0], values)
        return Table(self.axes[0], values, self.axes[1])

    def cells(self):
        ranges = [range(len(a) - 1) for a in self.axes]
        return list(itertools.product(*ranges))

    def midpoint(self, cell):
        return tuple(0.5 * (a[i] + a[i + 1]) for a, i in zip(self.axes, cell))


def refine(grid, evaluate, max_points, pct, ps, log=None):
    """Run every grid point, check every cell's midpoint, insert where it misses.

    evaluate(points, grid) returns {point: {key: value}} for the points, in ns.
    A cell whose midpoint misses the bilinear value by more than half the
    bound gets its edge midpoints run; the axis whose edge misses takes the
    arithmetic midpoint, or both axes where neither edge alone misses. Each
    round the failing intervals take the room of their axis worst first. One
    whose error holds through STEP_HALVINGS halvings is halved no further, and
    raises StepFound where that error is past the bound.
    """
    log = log if log is not None else []
    halved = {}
    round_number = 0
    while True:
        for point in grid.missing():
            if point in grid.checked:
                grid.values[point] = grid.checked[point]
        missing = grid.missing()
        if missing:
            grid.values.update(_complete(evaluate(missing, grid), missing, grid.table_keys))
        cells = [c for c in grid.cells() if grid.midpoint(c) not in grid.checked]
        if not cells:
            return grid

        # Cell midpoints
        midpoints = [grid.midpoint(c) for c in cells]
        found = _complete(evaluate(midpoints, grid), midpoints, grid.table_keys)
        grid.checked.update(found)
        failing = {}
        for cell, point in zip(cells, midpoints):
            worst = _worst(grid, point, found[point], pct, ps)
            log.append((round_number, point, worst))
            if worst > 0.5:
                failing[cell] = worst
        round_number += 1

        # Failing intervals, worst first
        intervals = _intervals(grid, failing, evaluate, pct, ps)
        order = sorted(intervals, key=lambda interval: (-intervals[interval], interval))
        runs = {interval: _held(halved.get(interval), interval, intervals[interval]) for interval in order}

        # Insertion while the axis has room
        added = False
        for interval in order:
            axis, low, high = interval
            if runs[interval].held >= STEP_HALVINGS or len(grid.axes[axis]) >= max_points:
                continue
            middle = 0.5 * (low + high)
            grid.axes[axis] = sorted(grid.axes[axis] + [middle])
            grid.inserted.append((axis, middle))
            halved[(axis, low, middle)] = halved[(axis, middle, high)] = runs[interval]
            added = True
        if not added:
            return grid


def _complete(found, points, keys):
    """The values run at the points, once each point holds every table key."""
    for point in points:
        for key in keys:
            if found.get(point, {}).get(key) is None:
                raise GridFailure(f"the run at {point} gave no value for {key}")
    return found


def _worst(grid, point, direct, pct, ps):
    """Largest error over the keys, as a share of each key's bound."""
    worst = 0.0
    for key in grid.table_keys:
        value = direct[key]
        estimate = grid.table(key).interpolate(*point)
        worst = max(worst, abs(estimate - value) / bound(value, pct, ps))
    return worst


def _intervals(grid, failing, evaluate, pct, ps):
    """The worst midpoint error of each failing interval, keyed by axis and bounds.

    An edge that misses names its axis with its own error, and a cell where
    neither edge alone misses names both axes with the error of its midpoint.
    """
    edges = _edge_checks(grid, list(failing), evaluate, pct, ps) if len(grid.axes) > 1 else {}
    intervals = {}
    for cell, worst in failing.items():
        missed = {k: edges[(cell, k)] for k in range(len(grid.axes)) if edges.get((cell, k), 0) > 0.5}
        for axis in missed or range(len(grid.axes)):
            key = (axis, grid.axes[axis][cell[axis]], grid.axes[axis][cell[axis] + 1])
            intervals[key] = max(intervals.get(key, 0.0), missed.get(axis, worst))
    return intervals


def _held(run, interval, error):
    """The run of halvings that the interval carries on, or StepFound where it holds past the bound."""
    axis, low, high = interval
    if run is None or error <= STEP_RATIO * run.errors[-1] or not _narrow(run.low, run.high):
        return Halving(low, high, [error])
    run = Halving(run.low, run.high, run.errors + [error], run.held + 1)
    if run.held >= STEP_HALVINGS and error > 1.0:
        raise StepFound(axis, run.low, run.high, run.errors, (low, high))
    return run


def _narrow(low, high):
    return low > 0 and high - low <= STEP_WIDTH * low


def _edge_checks(grid, cells, evaluate, pct, ps):
    """Errors at the midpoint of each failing cell's lower edge along each axis."""
    wanted = {}
    for cell in cells:
        for axis in range(len(grid.axes)):
            point = [grid.axes[k][cell[k]] for k in range(len(grid.axes))]
            point[axis] = 0.5 * (grid.axes[axis][cell[axis]] + grid.axes[axis][cell[axis] + 1])
            wanted[(cell, axis)] = tuple(point)
    points = sorted(set(wanted.values()) - set(grid.checked))
    if points:
        grid.checked.update(_complete(evaluate(points, grid), points, grid.table_keys))
    return {key: _worst(grid, point, grid.checked[point], pct, ps) for key, point in wanted.items()}


def final_midpoints(grid, pct, ps):
    """Errors of the final table at every cell midpoint that was run, as shares of the bound."""
    return [_worst(grid, grid.midpoint(cell), grid.checked[grid.midpoint(cell)], pct, ps)
            for cell in grid.cells() if grid.midpoint(cell) in grid.checked]
