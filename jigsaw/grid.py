# ------------------------------------------------------------------------------
# grid.py   Index grids, midpoint checks and point insertion
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

import numpy as np

from jigsaw.table import Table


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
    arithmetic midpoint, or both axes where neither edge alone misses.
    """
    log = log if log is not None else []
    round_number = 0
    while True:
        for point in grid.missing():
            if point in grid.checked:
                grid.values[point] = grid.checked[point]
        missing = grid.missing()
        if missing:
            grid.values.update(evaluate(missing, grid))
        cells = [c for c in grid.cells() if grid.midpoint(c) not in grid.checked]
        if not cells:
            return grid
        midpoints = [grid.midpoint(c) for c in cells]
        found = evaluate(midpoints, grid)
        grid.checked.update(found)
        failing = []
        for cell, point in zip(cells, midpoints):
            worst = _worst(grid, point, found[point], pct, ps)
            log.append((round_number, point, worst))
            if worst > 0.5:
                failing.append(cell)
        round_number += 1
        insert = [set() for _ in grid.axes]
        if failing:
            edges = _edge_checks(grid, failing, evaluate, pct, ps)
            for cell in failing:
                axes = [k for k in range(len(grid.axes)) if edges.get((cell, k), 0) > 0.5]
                for axis in axes or range(len(grid.axes)):
                    insert[axis].add(0.5 * (grid.axes[axis][cell[axis]] + grid.axes[axis][cell[axis] + 1]))
        added = False
        for axis, values in enumerate(insert):
            room = max_points - len(grid.axes[axis])
            for value in sorted(values)[:max(room, 0)]:
                grid.axes[axis] = sorted(grid.axes[axis] + [value])
                grid.inserted.append((axis, value))
                added = True
        if not added:
            return grid


def _worst(grid, point, direct, pct, ps):
    """Largest error over the keys, as a share of each key's bound."""
    worst = 0.0
    for key in grid.table_keys:
        value = direct[key]
        estimate = grid.table(key).interpolate(*point)
        worst = max(worst, abs(estimate - value) / bound(value, pct, ps))
    return worst


def _edge_checks(grid, cells, evaluate, pct, ps):
    """Errors at the midpoint of each failing cell's lower edge along each axis."""
    if len(grid.axes) == 1:
        return {(cell, 0): 1.0 for cell in cells}
    wanted = {}
    for cell in cells:
        for axis in range(len(grid.axes)):
            point = [grid.axes[k][cell[k]] for k in range(len(grid.axes))]
            point[axis] = 0.5 * (grid.axes[axis][cell[axis]] + grid.axes[axis][cell[axis] + 1])
            wanted[(cell, axis)] = tuple(point)
    points = sorted(set(wanted.values()) - set(grid.checked))
    if points:
        grid.checked.update(evaluate(points, grid))
    return {key: _worst(grid, point, grid.checked[point], pct, ps) for key, point in wanted.items()}


def final_midpoints(grid, pct, ps):
    """Errors of the final table at every cell midpoint that was run, as shares of the bound."""
    return [_worst(grid, grid.midpoint(cell), grid.checked[grid.midpoint(cell)], pct, ps)
            for cell in grid.cells() if grid.midpoint(cell) in grid.checked]
