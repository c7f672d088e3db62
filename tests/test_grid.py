# ------------------------------------------------------------------------------
# test_grid.py   Midpoint checks and point insertion on made-up delays
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jigsaw.grid import Grid, bound, final_midpoints, refine

SLEWS = list(np.geomspace(0.01, 2.5, 5))
LOADS = list(np.geomspace(0.0005, 0.3, 5))
PCT, PS = 1.0, 0.5


def smooth(slew, load):
    return 0.1 + 0.5 * slew + 2 * load + 0.3 * np.sqrt(slew)


def planar(slew, load):
    return 0.1 + 0.5 * slew + 2 * load + 3 * slew * load


class Evaluate:
    def __init__(self, function):
        self.function = function
        self.seen = []

    def __call__(self, points, grid):
        self.seen.extend(points)
        return {p: {"delay": float(self.function(*p))} for p in points}


def run(function, max_points=9, axes=None, pct=PCT, ps=PS):
    grid = Grid([list(a) for a in axes or (SLEWS, LOADS)], ["delay"])
    evaluate = Evaluate(function)
    log = []
    refine(grid, evaluate, max_points, pct, ps, log)
    return grid, evaluate, log


def misses(function, slews, loads, pct=PCT, ps=PS):
    """Slew cells whose midpoint misses the corner average by more than half the bound."""
    failing = set()
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            corners = [function(slews[i + a], loads[j + b]) for a in (0, 1) for b in (0, 1)]
            direct = function(0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1]))
            if abs(np.mean(corners) - direct) > 0.5 * bound(direct, pct, ps):
                failing.add(i)
    return failing


# ------------------------------------------------------------------------------
# Insertion
# ------------------------------------------------------------------------------

def test_curved_axis_takes_points():
    grid, _, _ = run(smooth)
    expected = {0.5 * (SLEWS[i] + SLEWS[i + 1]) for i in misses(smooth, SLEWS, LOADS)}
    assert expected
    assert expected <= set(grid.axes[0])
    assert grid.axes[1] == LOADS
    assert all(axis == 0 for axis, _ in grid.inserted)


def test_refined_grid_meets_half_bound():
    grid, _, _ = run(smooth, max_points=20)
    assert len(grid.axes[0]) < 20
    assert misses(smooth, grid.axes[0], grid.axes[1]) == set()


def test_max_points_kept():
    for max_points in (6, 9):
        grid, _, _ = run(smooth, max_points=max_points, pct=0.01, ps=0.001)
        assert len(grid.axes[0]) == max_points
        assert len(grid.axes[1]) <= max_points


def test_bilinear_takes_no_points():
    grid, _, log = run(planar, pct=0.01, ps=0.001)
    assert grid.inserted == []
    assert grid.axes == [SLEWS, LOADS]
    assert len(log) == 16
    assert max(share for _, _, share in log) < 1e-6
    assert {number for number, _, _ in log} == {0}


def test_axes_stay_sorted():
    grid, _, _ = run(smooth, pct=0.1, ps=0.01)
    for axis in grid.axes:
        assert axis == sorted(axis)
        assert len(set(axis)) == len(axis)
    assert set(grid.values) == set(grid.points())


def test_no_point_evaluated_twice():
    _, evaluate, _ = run(smooth, pct=0.1, ps=0.01)
    assert len(evaluate.seen) == len(set(evaluate.seen))


# ------------------------------------------------------------------------------
# Half-bound edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("miss, inserted", [(0.00101, True), (0.00099, False)])
def test_half_bound_edge(miss, inserted):
    # Bilinear midpoint of c s^2 over [0, 1] misses by c / 4; 2 ps bound wins over 1 %
    grid, _, _ = run(lambda slew, load: 4 * miss * slew ** 2, axes=([0.0, 1.0], [0.0, 1.0]),
                     pct=1.0, ps=2.0)
    assert grid.axes[0] == ([0.0, 0.5, 1.0] if inserted else [0.0, 1.0])
    assert grid.axes[1] == [0.0, 1.0]


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

def test_bound_larger_of_pct_and_ps():
    assert bound(1.0, 5, 2) == pytest.approx(0.05)
    assert bound(0.01, 5, 2) == pytest.approx(0.002)
    assert bound(-1.0, 5, 2) == pytest.approx(0.05)
    assert bound(0.0401, 5, 2) == pytest.approx(0.002005)
    assert bound(0.0399, 5, 2) == pytest.approx(0.002)


def test_final_midpoints_after_insertion():
    grid, _, log = run(smooth, max_points=17)
    assert {number for number, _, _ in log} >= {0, 1}
    assert max(share for number, _, share in log if number == 0) > 0.5
    final = final_midpoints(grid, PCT, PS)
    assert len(final) == len(grid.cells())
    assert max(final) <= 0.5 < max(share for _, _, share in log)
