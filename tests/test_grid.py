# ------------------------------------------------------------------------------
# test_grid.py   Midpoint checks and point insertion on made-up delays
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jigsaw.grid import STEP_RATIO, Grid, GridFailure, StepFound, bound, final_midpoints, refine

SLEWS = list(np.geomspace(0.01, 2.5, 5))
LOADS = list(np.geomspace(0.0005, 0.3, 5))
PCT, PS = 1.0, 0.5
UNSEEN_PCT, UNSEEN_PS = 5.0, 2.0
KINK = SLEWS[2] + 0.2 * (SLEWS[3] - SLEWS[2])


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


def hat(x, low, high):
    """Unit tent over [low, high]; it adds its height to that interval's midpoint error alone."""
    middle = 0.5 * (low + high)
    return max(0.0, 1 - abs(x - middle) / (middle - low))


def step(slew):
    return (0.0535 if slew < 0.2 else 0.0359) + 0.1 * slew


def kink(slew):
    return 0.05 + 0.1 * abs(slew - KINK)


def concave(slew, load):
    return 0.05 + 0.1 * np.log(1 + slew / 0.01) + load + slew * load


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


# ------------------------------------------------------------------------------
# Steps and kinks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function, axes", [(step, (SLEWS,)),
                                            (lambda slew, load: step(slew) + 2 * load, (SLEWS, LOADS))])
def test_step_fails_after_two_halvings(function, axes):
    grid = Grid([list(a) for a in axes], ["delay"])
    with pytest.raises(StepFound) as found:
        refine(grid, Evaluate(function), 9, UNSEEN_PCT, UNSEEN_PS)
    # Halvings count from the first interval no wider than its low end, a quarter of the first
    error = found.value
    narrow = SLEWS[2] + 0.25 * (SLEWS[3] - SLEWS[2])
    assert (error.axis, error.low, error.high) == (0, SLEWS[2], pytest.approx(narrow))
    assert error.within[0] < 0.2 < error.within[1]
    assert len(error.errors) == 3
    assert all(after > STEP_RATIO * before for before, after in zip(error.errors, error.errors[1:]))
    assert f"between {SLEWS[2]:.6g} and {narrow:.6g}" in str(error)
    assert [axis for axis, _ in grid.inserted] == [0, 0, 0, 0]
    assert grid.axes[1:] == [list(a) for a in axes[1:]]


@pytest.mark.parametrize("function, axes", [(kink, (SLEWS,)),
                                            (lambda slew, load: kink(slew) + 2 * load, (SLEWS, LOADS))])
def test_kink_passes_within_bound(function, axes):
    # The kink sits in the outer quarter of its interval, so the first halving keeps its error
    grid, _, log = run(function, axes=axes, pct=UNSEEN_PCT, ps=UNSEEN_PS)
    first = [max(share for number, _, share in log if number == n) for n in (0, 1)]
    assert first[1] > STEP_RATIO * first[0] > 0.5
    assert len([v for axis, v in grid.inserted if axis == 0 and SLEWS[2] < v < SLEWS[3]]) >= 2
    assert max(final_midpoints(grid, UNSEEN_PCT, UNSEEN_PS)) <= 0.5


@pytest.mark.parametrize("ratio, stepped", [(STEP_RATIO + 0.01, True), (STEP_RATIO - 0.01, False)])
def test_step_ratio_edge(ratio, stepped):
    # Midpoint errors of 4, 4 r and 4 r^2 bounds down the left halves; 2 ps wins over 5 %
    height = 0.008
    function = lambda x: (0.01 + height * hat(x, 1.0, 2.0) + height * ratio * hat(x, 1.0, 1.5)
                          + height * ratio ** 2 * hat(x, 1.0, 1.25))
    grid = Grid([[1.0, 2.0]], ["delay"])
    if stepped:
        with pytest.raises(StepFound) as found:
            refine(grid, Evaluate(function), 9, UNSEEN_PCT, UNSEEN_PS)
        assert found.value.errors == pytest.approx([4, 4 * ratio, 4 * ratio ** 2])
        assert (found.value.low, found.value.high, found.value.within) == (1.0, 2.0, (1.0, 1.25))
        return
    refine(grid, Evaluate(function), 9, UNSEEN_PCT, UNSEEN_PS)
    assert grid.axes[0] == [1.0, 1.125, 1.25, 1.5, 2.0]
    assert max(final_midpoints(grid, UNSEEN_PCT, UNSEEN_PS)) <= 0.5


# ------------------------------------------------------------------------------
# Held errors against the bound
# ------------------------------------------------------------------------------

HELD_SLEWS = [1.0, 2.0]
HELD_LOADS = [0.1, 0.3]


def held(errors):
    """Bilinear base with four unequal corners and a tent on each left half in turn.

    Each tent is linear over the finer intervals, so the midpoint errors on the left are the
    given shares of the 2 ps bound in turn and every other midpoint is exact.
    """
    tents = [(1.0, 2.0), (1.0, 1.5), (1.0, 1.25)]

    def function(slew, load):
        base = 0.010 + 0.002 * slew + 0.004 * load + 0.003 * slew * load
        return base + sum(1e-3 * UNSEEN_PS * share * hat(slew, *tent) for share, tent in zip(errors, tents))

    return function


def held_family(errors):
    from jigsaw.characterise import Family, run_family

    function = held(errors)
    key = ("Q", "rise_transition")
    family = Family("made hold", "delay", [list(HELD_SLEWS), list(HELD_LOADS)],
                    {key: ("Q", "CLK", "rising_edge", None, "rise_transition")},
                    lambda point, grid: [(lambda simulator, at: function(*at), (point,))],
                    lambda values, keys: {keys[0]: values[0]})
    return run_family(InlinePool(), family)


WITHIN = [(0.71, 0.62, 0.50), (0.71, 0.62, 0.503), (0.99, 0.99, 0.99), (1.2, 1.1, 0.99)]
PAST   = [(4.42, 4.35, 4.35), (1.01, 1.01, 1.01)]


@pytest.mark.parametrize("errors", WITHIN + PAST)
def test_held_corners_differ(errors):
    function = held(errors)
    corners = [function(slew, load) for slew in HELD_SLEWS for load in HELD_LOADS]
    assert len(set(corners)) == 4
    assert max(corners) * UNSEEN_PCT / 100 < UNSEEN_PS * 1e-3


@pytest.mark.parametrize("errors", WITHIN)
def test_held_within_bound_ends_refinement(errors):
    grid, _, log = run(held(errors), axes=(HELD_SLEWS, HELD_LOADS), pct=UNSEEN_PCT, ps=UNSEEN_PS)
    assert [max(share for number, _, share in log if number == n) for n in (0, 1, 2)] == pytest.approx(errors)
    assert grid.axes == [[1.0, 1.25, 1.5, 2.0], HELD_LOADS]
    assert max(final_midpoints(grid, UNSEEN_PCT, UNSEEN_PS)) == pytest.approx(errors[-1])

    outcome = held_family(errors)
    assert outcome.error is None
    assert outcome.grid.axes == grid.axes
    assert outcome.grid.table(outcome.grid.table_keys[0]).values.shape == (4, 2)


@pytest.mark.parametrize("errors", PAST)
def test_held_past_bound_is_step(errors):
    grid = Grid([list(HELD_SLEWS), list(HELD_LOADS)], ["delay"])
    with pytest.raises(StepFound) as found:
        refine(grid, Evaluate(held(errors)), 9, UNSEEN_PCT, UNSEEN_PS)
    assert found.value.errors == pytest.approx(errors)
    assert (found.value.axis, found.value.low, found.value.high, found.value.within) == (0, 1.0, 2.0, (1.0, 1.25))

    outcome = held_family(errors)
    assert outcome.grid is None
    assert "step or discontinuity on axis 0 between 1 and 2" in outcome.error


# ------------------------------------------------------------------------------
# Growth and placement
# ------------------------------------------------------------------------------

def test_growth_past_nine_points():
    capped, _, _ = run(concave, max_points=9, pct=UNSEEN_PCT, ps=UNSEEN_PS)
    assert max(final_midpoints(capped, UNSEEN_PCT, UNSEEN_PS)) > 0.5

    grid, _, log = run(concave, max_points=13, pct=UNSEEN_PCT, ps=UNSEEN_PS)
    assert 9 < len(grid.axes[0]) <= 13
    assert max(final_midpoints(grid, UNSEEN_PCT, UNSEEN_PS)) <= 0.5

    # Every insertion halves an interval that missed
    axes = [list(SLEWS), list(LOADS)]
    for axis, value in grid.inserted:
        low = max(v for v in axes[axis] if v < value)
        high = min(v for v in axes[axis] if v > value)
        assert value == 0.5 * (low + high)
        assert any(point[axis] == value and share > 0.5 for _, point, share in log)
        axes[axis] = sorted(axes[axis] + [value])


@pytest.mark.parametrize("left, right, taken", [(0.004, 0.006, 1.5), (0.006, 0.004, 0.5)])
def test_worst_interval_takes_last_slot(left, right, taken):
    function = lambda x: 0.01 + left * hat(x, 0.0, 1.0) + right * hat(x, 1.0, 2.0)
    grid, _, log = run(function, max_points=4, axes=([0.0, 1.0, 2.0],), pct=UNSEEN_PCT, ps=UNSEEN_PS)
    assert sorted(share for number, _, share in log if number == 0) == pytest.approx([2, 3])
    assert grid.inserted == [(0, taken)]


# ------------------------------------------------------------------------------
# Missing values
# ------------------------------------------------------------------------------

def test_midpoint_without_key_fails():
    def evaluate(points, grid):
        return {p: {"delay": smooth(*p)} if p in grid.points() else {"slew": 0.1} for p in points}

    grid = Grid([list(SLEWS), list(LOADS)], ["delay"])
    with pytest.raises(GridFailure, match="gave no value for delay"):
        refine(grid, evaluate, 9, PCT, PS)


# ------------------------------------------------------------------------------
# A step ends the family
# ------------------------------------------------------------------------------

class InlinePool:
    """Runs each task in this process, one transient each."""

    def run(self, tasks, each=None):
        return [(function(None, *arguments), None, 1) for function, arguments in tasks]


def _stepped(simulator, point):
    return 0.050 if point[0] < 0.4 else 0.030


def test_step_ends_the_family_with_its_cause():
    from jigsaw.characterise import Family, run_family

    key = ("Q", "rise_transition")
    family = Family("made step", "delay", [[0.01, 0.04, 0.158, 0.629, 2.5]],
                    {key: ("Q", "R", "clear", None, "rise_transition")},
                    lambda point, grid: [(_stepped, (point,))],
                    lambda values, keys: {keys[0]: values[0]})
    outcome = run_family(InlinePool(), family)
    assert outcome.grid is None
    assert "step or discontinuity" in outcome.error and "between 0.3935 and 0.629" in outcome.error
