# ------------------------------------------------------------------------------
# test_compare.py   Own delay tables against the kit's Liberty
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jigsaw.compare import kit_errors, kit_tables
from jigsaw.kit import Kit, KitError
from jigsaw.table import Table

CORNER     = "slow_1p08V_125C"
CELL       = "sg13g2_dfrbp_1"
CLK_RISE   = ("Q", "CLK", "rising_edge", None, "cell_rise")
CLK_FALL   = ("Q_N", "CLK", "rising_edge", None, "cell_fall")
SETUP      = ("D", "CLK", "setup_rising", None, "rise_constraint")
DELAY_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def reference(kit):
    return kit_tables(kit, CELL, CORNER)


def scaled(table, factor):
    return Table(table.index_1, table.values * factor, table.index_2)


def cut(table, index_1, index_2):
    values = [[table.interpolate(x, y) for y in index_2] for x in index_1]
    return Table(index_1, values, index_2)


# ------------------------------------------------------------------------------
# Kit tables
# ------------------------------------------------------------------------------

def test_kit_clock_to_q_table(reference):
    table = reference[CLK_RISE]
    assert table.values.shape == (7, 7)
    assert table.index_1[0] == pytest.approx(0.0186)
    assert table.index_1[-1] == pytest.approx(2.5074)
    assert table.index_2[0] == pytest.approx(0.001)
    assert table.index_2[-1] == pytest.approx(0.3)
    assert table.values[0, 0] == pytest.approx(0.293439)
    assert table.values[-1, -1] == pytest.approx(2.05722)


def test_kit_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit_tables(kit, "sg13g2_nocell_1", CORNER)


# ------------------------------------------------------------------------------
# Errors against the kit
# ------------------------------------------------------------------------------

def test_copy_has_no_error(reference):
    errors = kit_errors(dict(reference), reference)
    delays = [a for a in reference if a[4] in DELAY_KEYS]
    assert len(errors) == 49 * len(delays)
    assert np.all(errors == 0)


def test_scaled_table_has_ten_percent(reference):
    errors = kit_errors({CLK_RISE: scaled(reference[CLK_RISE], 1.1)}, reference)
    assert len(errors) == 49
    assert errors == pytest.approx(np.full(49, 10.0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_errors_of_unequal_tables(reference, order):
    pair = [(CLK_RISE, scaled(reference[CLK_RISE], 1.1)), (CLK_FALL, scaled(reference[CLK_FALL], 0.8))]
    errors = kit_errors(dict(pair[k] for k in order), reference)
    assert sorted(errors) == pytest.approx([10.0] * 49 + [20.0] * 49)


def test_constraint_tables_not_used(reference):
    own = {CLK_RISE: scaled(reference[CLK_RISE], 1.1), SETUP: scaled(reference[SETUP], 3.0)}
    assert kit_errors(own, reference) == pytest.approx(np.full(49, 10.0))


@pytest.mark.parametrize("shrink, count", [
    pytest.param(1.0, 25, id="at_inner_points"),
    pytest.param(1.0001, 9, id="just_inside_inner_points"),
])
def test_points_outside_own_range_not_used(reference, shrink, count):
    theirs = reference[CLK_RISE]
    index_1 = [theirs.index_1[1] * shrink, 0.3, theirs.index_1[-2] / shrink]
    index_2 = [theirs.index_2[1] * shrink, 0.05, theirs.index_2[-2] / shrink]
    own = cut(scaled(theirs, 1.1), index_1, index_2)
    errors = kit_errors({CLK_RISE: own}, reference)
    assert len(errors) == count


def test_slew_and_load_ranges_apart(reference):
    theirs = reference[CLK_RISE]
    own = cut(theirs, list(theirs.index_1), [theirs.index_2[0], theirs.index_2[2]])
    assert len(kit_errors({CLK_RISE: own}, reference)) == 7 * 3
    own = cut(theirs, [theirs.index_1[0], theirs.index_1[2]], list(theirs.index_2))
    assert len(kit_errors({CLK_RISE: own}, reference)) == 3 * 7


@pytest.mark.parametrize("addresses", [
    pytest.param([], id="empty"),
    pytest.param([("Q", "CLK", "falling_edge", None, "cell_rise")], id="other_arc"),
    pytest.param([SETUP], id="constraint_only"),
])
def test_no_matching_table_fails(reference, addresses):
    own = {address: reference[CLK_RISE] for address in addresses}
    with pytest.raises(ValueError, match="no delay or slew table"):
        kit_errors(own, reference)

