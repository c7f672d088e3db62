# ------------------------------------------------------------------------------
# test_unseen.py   Unseen point draws and their error bounds
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jigsaw.table import Table
from jigsaw.unseen import compare, draw

SLEWS = [0.01, 0.05, 0.3, 2.5]
LOADS = [0.0005, 0.01, 0.3]
KEY   = ("Q", "CLK", "cell_rise")


@pytest.fixture
def table():
    values = 0.02 + 0.4 * np.array(SLEWS)[:, None] + 3.0 * np.array(LOADS)[None, :] \
        + 1.5 * np.outer(SLEWS, LOADS)
    return Table(SLEWS, values, LOADS)


def exact(table, points):
    return {p: {KEY: table.interpolate(*p)} for p in points}


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def test_draw_count_and_range():
    points = draw([SLEWS, LOADS], 8, "sg13g2_dfrbp_1/Q/CLK")
    assert len(points) == 8
    assert len(set(points)) == 8
    for slew, load in points:
        assert SLEWS[0] <= slew <= SLEWS[-1]
        assert LOADS[0] <= load <= LOADS[-1]


def test_draw_first_points_in_last_intervals():
    points = draw([SLEWS, LOADS], 8, "sg13g2_dfrbp_1/Q/CLK")
    assert SLEWS[-2] <= points[0][0] <= SLEWS[-1]
    assert LOADS[-2] <= points[1][1] <= LOADS[-1]


def test_draw_repeats_by_name():
    first = draw([SLEWS, LOADS], 8, "sg13g2_dfrbp_1/Q/CLK")
    assert draw([SLEWS, LOADS], 8, "sg13g2_dfrbp_1/Q/CLK") == first
    assert draw([SLEWS, LOADS], 8, "sg13g2_dfrbp_1/Q_N/CLK") != first


def test_draw_one_axis():
    points = draw([SLEWS], 3, "sg13g2_dfrbp_1/CLK")
    assert len(points) == 3 and all(len(p) == 1 for p in points)
    assert SLEWS[-2] <= points[0][0] <= SLEWS[-1]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_exact_values_pass(table):
    points = draw([SLEWS, LOADS], 8, "exact")
    entry = compare({KEY: table}, exact(table, points))[KEY]
    assert entry.passed
    assert entry.worst == pytest.approx(0.0, abs=1e-9)
    assert len(entry.rows) == 8


@pytest.mark.parametrize("point, shift, passed", [
    # 5 % of the direct value wins
    ((2.0, 0.2), lambda e: e / 1.0501 - e, False),
    ((2.0, 0.2), lambda e: e / 1.0499 - e, True),
    # 2 ps wins
    ((0.02, 0.001), lambda e: 0.00201, False),
    ((0.02, 0.001), lambda e: 0.00199, True),
])
def test_bound_edge(table, point, shift, passed):
    points = draw([SLEWS, LOADS], 4, "edge") + [point]
    direct = exact(table, points)
    estimate = direct[point][KEY]
    direct[point] = {KEY: estimate + shift(estimate)}
    entry = compare({KEY: table}, direct)[KEY]
    assert entry.passed is passed
    assert entry.point == point
    assert entry.direct == direct[point][KEY]
    assert entry.table == pytest.approx(estimate)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_errors(table, order):
    small, large = (0.012, 0.0006), (0.02, 0.001)
    pair = [small, large]
    points = [pair[k] for k in order]
    direct = exact(table, points)
    direct[small] = {KEY: direct[small][KEY] + 0.0006}
    direct[large] = {KEY: direct[large][KEY] + 0.0014}
    entry = compare({KEY: table}, direct)[KEY]
    assert entry.point == large
    assert entry.error == pytest.approx(0.0014)
    assert entry.worst == pytest.approx(0.0014 / 0.002)
    assert entry.passed


def test_missing_key_fails(table):
    direct = exact(table, [(0.5, 0.05), (1.0, 0.1)])
    direct[(1.0, 0.1)] = {("Q", "CLK", "rise_transition"): 0.1}
    with pytest.raises(KeyError):
        compare({KEY: table}, direct)


def test_no_points_fails(table):
    with pytest.raises(ValueError):
        compare({KEY: table}, {})


def test_draw_is_log_uniform():
    """The median lies at the geometric middle of each axis, not the arithmetic one."""
    points = np.array(draw([[0.01, 1.0, 100.0], [0.5, 5.0]], 4000, "spread")[2:])
    assert np.median(points[:, 0]) == pytest.approx(1.0, rel=0.15)
    assert np.median(points[:, 1]) == pytest.approx(np.sqrt(0.5 * 5.0), rel=0.1)
    assert np.mean(points[:, 0] < 0.1) == pytest.approx(0.25, abs=0.03)
