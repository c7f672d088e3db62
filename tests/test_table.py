# ------------------------------------------------------------------------------
# test_table.py   Lookup table checks and bilinear interpolation
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jigsaw.table import Table, TableError, geometric_axis

SLEWS = np.array([0.5, 1.0, 3.0, 7.0])
LOADS = np.array([0.1, 0.4, 2.0])

# Not bilinear; a transposed lookup gives other values
ROWS    = np.array([0.0, 1.0, 3.0])
COLUMNS = np.array([0.0, 2.0, 3.0])
CORNERS = np.array([[1.0, 2.0, 4.0],
                    [3.0, 7.0, 6.0],
                    [5.0, 11.0, 20.0]])


def bilinear(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


@pytest.fixture
def planar():
    return Table(SLEWS, bilinear(SLEWS[:, None], LOADS[None, :]), LOADS)


@pytest.fixture
def bumpy():
    return Table(ROWS, CORNERS, COLUMNS)


# ------------------------------------------------------------------------------
# Two axes
# ------------------------------------------------------------------------------

def test_grid_points_exact(planar, bumpy):
    for x in SLEWS:
        for y in LOADS:
            assert planar.interpolate(x, y) == pytest.approx(bilinear(x, y), rel=1e-12)
    for i, x in enumerate(ROWS):
        for j, y in enumerate(COLUMNS):
            assert bumpy.interpolate(x, y) == pytest.approx(CORNERS[i, j], rel=1e-12)


def test_off_grid_both_axes(planar):
    for x, y in [(0.7, 0.25), (2.2, 1.3), (6.1, 0.3), (0.8, 1.9), (5.5, 1.7)]:
        assert planar.interpolate(x, y) == pytest.approx(bilinear(x, y), rel=1e-12)


def test_hand_bilinear(bumpy):
    assert bumpy.interpolate(0.25, 0.5) == pytest.approx(1.9375)
    assert bumpy.interpolate(2.5, 1.0) == pytest.approx(7.25)
    assert bumpy.interpolate(0.5, 2.75) == pytest.approx(4.875)
    assert bumpy.interpolate(2.5, 2.75) == pytest.approx(14.875)


def test_extrapolated_past_ends(bumpy):
    assert bumpy.interpolate(4.0, 3.0) == pytest.approx(27.0)
    assert bumpy.interpolate(0.0, 4.0) == pytest.approx(6.0)


def test_two_axes_need_two_indices(planar):
    with pytest.raises(TableError):
        planar.interpolate(1.0)


# ------------------------------------------------------------------------------
# One axis
# ------------------------------------------------------------------------------

def test_one_axis():
    table = Table([0.1, 0.3, 1.0], [2.0, 5.0, 4.0])
    assert [table.interpolate(x) for x in (0.1, 0.3, 1.0)] == pytest.approx([2.0, 5.0, 4.0])
    assert table.interpolate(0.2) == pytest.approx(3.5)
    assert table.interpolate(0.65) == pytest.approx(4.5)
    assert table.interpolate(1.7) == pytest.approx(3.0)


def test_geometric_axis():
    axis = geometric_axis(0.01, 2.5, 5)
    assert axis[0] == pytest.approx(0.01) and axis[-1] == pytest.approx(2.5)
    assert np.diff(np.log(axis)) == pytest.approx(np.full(4, np.log(250) / 4))


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("index_1, values, index_2", [
    pytest.param([0.1, 0.2, 0.3], np.ones((2, 3)), [1.0, 2.0], id="transposed"),
    pytest.param([0.1, 0.2, 0.3], np.ones(2), None, id="short"),
    pytest.param([0.1, 0.2, 0.3], np.ones((3, 2)), None, id="two_axes_of_values"),
    pytest.param([0.1, 0.2], np.ones(2), [1.0, 2.0], id="one_axis_of_values"),
    pytest.param([0.1, 0.1, 0.3], np.ones(3), None, id="repeated_index"),
    pytest.param([0.1, 0.3, 0.2], np.ones(3), None, id="falling_index_1"),
    pytest.param([0.1, 0.2], np.ones((2, 2)), [2.0, 1.0], id="falling_index_2"),
    pytest.param([0.1], np.ones(1), None, id="single_point"),
    pytest.param([0.1, 0.2], [1.0, np.nan], None, id="nan_value"),
    pytest.param([0.1, 0.2], [[1.0, 2.0], [np.inf, 3.0]], [1.0, 2.0], id="infinite_value"),
    pytest.param([0.1, np.nan, 0.3], np.ones(3), None, id="nan_index_1"),
    pytest.param([0.1, 0.2], np.ones((2, 2)), [1.0, np.nan], id="nan_index_2"),
])
def test_garbled_table_fails(index_1, values, index_2):
    with pytest.raises(TableError):
        Table(index_1, values, index_2)
