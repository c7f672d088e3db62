# ------------------------------------------------------------------------------
# test_linearity.py   Interior points and face centres against the vertices
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.corners import CornerError
from jigsaw.corners.linearity import (check, excess_of, first_order, nonlinearity, pending_key,
                                      pending_lines, reported_beyond, residuals)
from jigsaw.corners.model import Point, coordinate_errors, interior, points
from jigsaw.corners.recheck import chosen_points, differences, listed
from jigsaw.corners.arcs import Arc, results
from jigsaw.corners.study import criteria_read, criteria_text, judge_labels, read_rows, write_rows

from test_corners import inverter_model, written_point

SIGMA     = 3.0
TOLERANCE = 1e-3
SETUP     = Arc("D setup_rising rise", "setup", "D")
DELAY     = Arc("CLK to Q cell_rise", "delay", "Q")


def box(kept=2, inner=()):
    """Nominal, vertices and face centres of a small box, and the given interior points."""
    found = points(kept, SIGMA)
    return found + [Point(f"interior_{k + 1}", "interior", tuple(z)) for k, z in enumerate(inner)]


def plane(z):
    """A value in ns, linear in z with unequal slopes."""
    return 0.200 + 0.004 * z[0] - 0.0025 * z[1]


def values_of(found, function, arc=SETUP, change=None):
    values = {p.name: {arc: function(p.z)} for p in found}
    for name, shift in (change or {}).items():
        values[name][arc] += shift
    return values


# ------------------------------------------------------------------------------
# Labels and interior draws
# ------------------------------------------------------------------------------

def test_random_label_recomputed_within_tolerance(tmp_path):
    subcircuit, found = inverter_model(0.9)
    drawn = interior(found.kept, SIGMA, 12, 7)
    paths = [written_point(tmp_path, subcircuit, found, p) for p in drawn]
    errors = coordinate_errors(paths, subcircuit, found)
    assert max(errors.values()) < 1e-9
    assert len(drawn[0].label.split("=")[1].split(",")[0].lstrip("+-").replace(".", "")) >= 10


@pytest.mark.parametrize("error, passes", [(0.99e-6, True), (1.01e-6, False)])
def test_label_either_side_of_the_tolerance(error, passes):
    errors = {Path("vertex_++.sp"): 1e-10, Path("interior_03.sp"): error}
    if passes:
        judge_labels(errors, 1e-6)
    else:
        with pytest.raises(CornerError, match="interior_03.sp: .* from its label"):
            judge_labels(errors, 1e-6)


def test_label_judged_on_the_worst_in_either_order():
    for order in ([2e-6, 5e-6], [5e-6, 2e-6]):
        errors = {Path(f"point_{k}.sp"): e for k, e in enumerate(order)}
        with pytest.raises(CornerError, match="lie 5e-06"):
            judge_labels(errors, 1e-6)


def test_no_netlist_to_judge_fails():
    with pytest.raises(CornerError):
        judge_labels({}, 1e-6)


def test_interior_draws_repeat_and_stay_in_the_box():
    first, again = interior(3, SIGMA, 50, 2011), interior(3, SIGMA, 50, 2011)
    assert [p.z for p in first] == [p.z for p in again]
    assert [p.name for p in first][:2] == ["interior_01", "interior_02"] and first[-1].name == "interior_50"
    assert {p.kind for p in first} == {"interior"}
    z = np.array([p.z for p in first])
    assert z.shape == (50, 3) and np.all(np.abs(z) <= SIGMA)
    assert z.min() < -2 and z.max() > 2
    assert [p.z for p in interior(3, SIGMA, 50, 2012)] != [p.z for p in first]


@pytest.mark.parametrize("count, sigma", [(0, 3.0), (5, 0.0)])
def test_interior_draw_past_its_limits_fails(count, sigma):
    with pytest.raises(CornerError):
        interior(3, sigma, count, 1)


# ------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, bounded", [(0.99 * TOLERANCE, True), (1.01 * TOLERANCE, False)])
def test_constraint_interior_either_side_of_the_tolerance(shift, bounded):
    # The plane's largest vertex is vertex_+- at 0.2195 ns; the interior point sits near it
    found = box(inner=[(2.5, -2.5)])
    values = values_of(found, plane, change={"interior_1": 0.2195 - plane((2.5, -2.5)) + shift})
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert bound.slowest == ("vertex_+-", pytest.approx(0.2195))
    assert bound.excess["interior_1"] == pytest.approx(shift)
    assert bound.bounded is bounded
    assert bound.beyond == ([] if bounded else ["interior_1"])


@pytest.mark.parametrize("side", ["slow", "fast"])
@pytest.mark.parametrize("share, bounded", [(0.99, True), (1.01, False)])
def test_delay_either_side_of_the_tolerance(side, share, bounded):
    found = box(inner=[(0.0, 0.0)])
    values = values_of(found, plane, arc=DELAY)
    edge = 0.2195 + share * TOLERANCE if side == "slow" else 0.1805 - share * TOLERANCE
    values["interior_1"][DELAY] = edge
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert bound.fastest == ("vertex_-+", pytest.approx(0.1805))
    assert bound.excess["interior_1"] == pytest.approx(share * TOLERANCE)
    assert bound.bounded is bounded


def test_constraint_below_the_fastest_vertex_is_bounded():
    found = box(inner=[(0.0, 0.0)])
    values = values_of(found, plane, change={"interior_1": -0.05})
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert bound.bounded and bound.fastest is None


@pytest.mark.parametrize("high, low", [("vertex_++", "vertex_--"), ("vertex_--", "vertex_++")])
def test_worst_vertex_taken_in_either_order(high, low):
    found = box(inner=[(0.0, 0.0)])
    values = values_of(found, lambda z: 0.2)
    values[high][SETUP], values[low][SETUP] = 0.230, 0.225
    values["interior_1"][SETUP] = 0.2305
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert bound.slowest == (high, 0.230)
    assert bound.excess["interior_1"] == pytest.approx(0.0005)
    assert bound.bounded


def test_face_centre_beyond_the_worst_vertex():
    found = box()
    values = values_of(found, plane, change={"face_-2": 0.2195 - plane((0.0, -3.0)) + 0.002})
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert bound.beyond == ["face_-2"]
    assert bound.largest("face", {p.name: p.kind for p in found}) == ("face_-2", pytest.approx(0.002))
    lines = nonlinearity([bound], found)
    assert lines == ["NONLINEARITY D setup_rising rise at face_-2 (z = +0.000 -3.000): 2.00 ps beyond "
                     "its worst vertex"]


@pytest.mark.parametrize("gap", ["missing", "nan"])
def test_point_without_a_value_is_undecided(gap):
    found = box(inner=[(1.0, 1.0)])
    values = values_of(found, plane)
    if gap == "missing":
        del values["interior_1"]
    else:
        values["interior_1"][SETUP] = math.nan
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert bound.missing == ["interior_1"]
    assert not bound.decided and not bound.bounded


def test_failed_search_at_a_vertex_is_undecided():
    found = box()
    values = values_of(found, plane)
    del values["vertex_+-"][SETUP]
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert not bound.bounded and bound.slowest is None


def test_values_at_an_unknown_point_fail():
    found = box()
    values = dict(values_of(found, plane), interior_9={SETUP: 0.2})
    with pytest.raises(CornerError, match="interior_9"):
        check(values, found, TOLERANCE, SIGMA)


def test_box_without_vertices_fails():
    with pytest.raises(CornerError, match="no vertex"):
        check({"nominal": {SETUP: 0.2}}, [Point("nominal", "nominal", (0.0, 0.0))], TOLERANCE, SIGMA)


def test_excess_of_a_delay_takes_the_further_side():
    assert excess_of(DELAY, 0.25, ("a", 0.24), ("b", 0.20)) == pytest.approx(0.01)
    assert excess_of(DELAY, 0.19, ("a", 0.24), ("b", 0.20)) == pytest.approx(0.01)
    assert excess_of(SETUP, 0.19, ("a", 0.24), None) == pytest.approx(-0.05)


# ------------------------------------------------------------------------------
# First-order model
# ------------------------------------------------------------------------------

def test_first_order_of_a_plane_has_no_residual():
    found = box()
    values = values_of(found, plane)
    faces = {p.name: values[p.name][SETUP] for p in found if p.kind == "face"}
    constant, slopes = first_order(faces, SIGMA, 2)
    assert constant == pytest.approx(0.200) and slopes == pytest.approx([0.004, -0.0025])
    vertices = {p.name: values[p.name][SETUP] for p in found if p.kind == "vertex"}
    assert max(abs(r) for r in residuals(vertices, (constant, slopes), {p.name: p for p in found}).values()) \
        < 1e-15


def test_first_order_residual_of_a_square_by_hand():
    # f = c + z1^2 with n = 3: faces give c + 9 twice and c four times, so the model is c + 3
    # everywhere and every vertex, at c + 9, has a residual of 9 - 9/3 = 6
    found = box(kept=3)
    values = values_of(found, lambda z: 1.0 + z[0] ** 2)
    (bound,) = check(values, found, TOLERANCE, SIGMA)
    assert set(bound.residuals) == {p.name for p in found if p.kind == "vertex"}
    assert list(bound.residuals.values()) == pytest.approx([6.0] * 8)


def test_first_order_without_a_face_fails():
    with pytest.raises(CornerError, match="face_\\+2"):
        first_order({"face_-1": 0.1, "face_+1": 0.2, "face_-2": 0.1}, SIGMA, 2)


# ------------------------------------------------------------------------------
# Reports and open items
# ------------------------------------------------------------------------------

def test_reported_worst_vertex_that_a_point_exceeds_fails():
    found = box(inner=[(0.0, 0.0)])
    values = values_of(found, plane, change={"interior_1": 0.03})
    kinds = {p.name: p.kind for p in found}
    row = {"arc": SETUP, "worst": ("vertex_+-", 0.2195)}
    lines = reported_beyond([row], values, kinds, TOLERANCE)
    assert len(lines) == 1 and "interior_1 lies 10.50 ps beyond it" in lines[0]
    assert reported_beyond([{"arc": SETUP}], values, kinds, TOLERANCE) == []
    assert "without a fastest" in reported_beyond([{"arc": DELAY, "worst": ("vertex_+-", 0.3)}],
                                                  values, kinds, TOLERANCE)[0]


def test_unbounded_arc_has_no_worst_vertex_in_the_report():
    found = box(inner=[(0.0, 0.0)])
    values = values_of(found, plane, change={"interior_1": 0.03})
    bounds = check(values, found, TOLERANCE, SIGMA)
    summary = {"setting": type("Setting", (), {"points": found})(), "values": values, "bounds": bounds}
    (row,), _ = results(summary)
    assert "worst" not in row and not row["bounded"]
    assert reported_beyond([row], values, {p.name: p.kind for p in found}, TOLERANCE) == []


def test_pending_line_names_the_arc_and_its_excess():
    found = box(inner=[(0.0, 0.0), (0.5, 0.5)])
    values = values_of(found, plane, change={"interior_1": 0.03, "interior_2": 0.03})
    bounds = check(values, found, TOLERANCE, SIGMA)
    (line,) = pending_lines("made_cell", bounds, {p.name: p.kind for p in found}, "test run")
    key, reason = line.split(maxsplit=1)
    assert key == "project:corners:unbounded:made_cell/D/setup_rising/rise" == pending_key("made_cell", SETUP)
    assert "2 points" in reason and "the furthest interior_2 (interior) by 11.25 ps" in reason


def test_listed_key(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nproject:corners:unbounded:made_cell/D/setup_rising/rise   reason\n")
    assert listed("project:corners:unbounded:made_cell/D/setup_rising/rise", pending)
    assert not listed("project:corners:unbounded:made_cell/D/setup_rising", pending)


# ------------------------------------------------------------------------------
# Rows, criteria and the recheck's choices
# ------------------------------------------------------------------------------

def test_criteria_round_trip():
    found = {"pass_fail": 0.17469, "pushout": 0.21472, "slope": -1.25, "tau": None,
             "pass_fail@side1": 0.1, "pushout@side1": 0.12}
    assert criteria_read(criteria_text(found)) == pytest.approx(found)


@pytest.mark.parametrize("text", ["pushout=214.7", "pass_fail=abc", "pass_fail=nan", "width=3 pass_fail=1",
                                  "pass_fail="])
def test_garbled_criteria_fail(text):
    with pytest.raises(ValueError):
        criteria_read(text)


class Setting:
    def __init__(self, found):
        self.points = found


def summary_of(found, values):
    return {"command": "test run", "setting": Setting(found), "values": values, "seconds": 1.0,
            "cores": 1, "discovery": 0, "spent": {p.name: 3 for p in found}, "failed": {},
            "criteria": {name: {arc: {"pass_fail": v - 0.04, "pushout": v} for arc, v in found_values.items()}
                         for name, found_values in values.items()}}


def test_rows_round_trip(tmp_path):
    found = box(inner=[(1.234567890123, -0.5)])
    values = values_of(found, plane)
    path = tmp_path / "rows.csv"
    write_rows(path, summary_of(found, values))
    back = read_rows(path, "made_cell", "again", Setting(found))
    assert back["values"]["interior_1"][SETUP] == pytest.approx(values["interior_1"][SETUP], abs=1e-6)
    assert back["criteria"]["vertex_++"][SETUP]["pass_fail"] == pytest.approx(values["vertex_++"][SETUP] - 0.04)


@pytest.mark.parametrize("change", ["z", "kind", "criteria", "value"])
def test_garbled_rows_fail(tmp_path, change):
    found = box(inner=[(1.0, -0.5)])
    path = tmp_path / "rows.csv"
    write_rows(path, summary_of(found, values_of(found, plane)))
    text = path.read_text()
    text = {"z": text.replace("interior_1,interior,1 -0.5", "interior_1,interior,1 -0.6"),
            "kind": text.replace("interior_1,interior", "interior_1,face"),
            "criteria": text.replace("pass_fail=", "pass_fall="),
            "value": text.replace(",205.250,", ",2O5.250,")}[change]
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(CornerError):
        read_rows(path, "made_cell", "again", Setting(found))


def test_missing_rows_fail(tmp_path):
    with pytest.raises(CornerError, match="cannot read the rows"):
        read_rows(tmp_path / "none.csv", "made_cell", "again", Setting(box()))


def test_recheck_takes_the_interior_points_nearest_the_worst_vertex():
    found = box(inner=[(-2.9, 2.9), (2.0, -2.0), (2.9, -2.9), (0.0, 0.0)])
    values = values_of(found, plane)
    worst, chosen = chosen_points(Setting(found), values, SETUP, 2)
    assert worst == "vertex_+-"
    assert [p.name for p in chosen if p.kind == "interior"] == ["interior_3", "interior_2"]
    assert len([p for p in chosen if p.kind == "vertex"]) == 4 and len(chosen) == 4 + 4 + 2
    with pytest.raises(CornerError, match="5 interior points"):
        chosen_points(Setting(found), values, SETUP, 5)


@pytest.mark.parametrize("gap, fails", [(0.19e-3, False), (0.21e-3, True)])
def test_recheck_difference_either_side_of_twice_the_resolution(gap, fails):
    found = box()
    committed = values_of(found, plane)
    fresh = values_of(found, plane, change={"face_+1": gap})
    lines = differences(fresh, committed, SETUP, found[1:], 0.2e-3)
    assert len(lines) == (1 if fails else 0)


def test_recheck_without_a_fresh_value_fails():
    found = box()
    committed = values_of(found, plane)
    fresh = {k: v for k, v in committed.items() if k != "face_+1"}
    assert differences(fresh, committed, SETUP, found[1:], 0.2e-3) == [
        "D setup_rising rise at face_+1: no value to compare (fresh run)"]


# ------------------------------------------------------------------------------
# Committed study
# ------------------------------------------------------------------------------

def test_committed_unbounded_arcs_stand_on_pending(tmp_path):
    from jigsaw.config import accuracy
    from jigsaw.corners.study import inside_of, set_up
    from jigsaw.workspace import context

    cell = "sg13g2_dfrbp_1"
    setting = set_up(context(cell, build=tmp_path), inside_of(cell))
    summary = read_rows(ROOT / "reports" / f"{cell}_corners.csv", cell, "test", setting)
    assert {p.kind for p in setting.points} >= {"vertex", "face", "interior"}
    bounds = check(summary["values"], setting.points, accuracy()["corners"]["interior_tolerance_ps"] * 1e-3,
                   accuracy()["corners"]["vertex_sigma"])
    assert all(b.decided for b in bounds)
    pending = ROOT / "signoff" / "pending"
    for bound in bounds:
        assert listed(pending_key(cell, bound.arc), pending) is not bound.bounded, bound.arc.name
