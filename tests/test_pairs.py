# ------------------------------------------------------------------------------
# test_pairs.py   The limiting pin, the closest pair and the answer over the points
# ------------------------------------------------------------------------------

from itertools import permutations

import pytest

from jigsaw.corners import CornerError
from jigsaw.corners.arcs import Arc
from jigsaw.corners.model import points
from jigsaw.corners.pairs import (answer, candidate_pairs, closest_pair, competing_tables, entry_kind,
                                  leader, pin_values, values_at)
from jigsaw.corners.study import read_rows, write_rows
from jigsaw.table import Table

from test_linearity import Setting, summary_of

SCE_RISE = Arc("SCE setup_rising rise", "setup", "SCE")
SCE_FALL = Arc("SCE setup_rising fall", "setup", "SCE")
D_RISE   = Arc("D setup_rising rise", "setup", "D")
RECOVERY = Arc("RESET_B recovery_rising rise", "recovery", "RESET_B")
HOLD     = Arc("D hold_rising rise", "hold", "D")
PULSE    = Arc("CLK min_pulse_width rise", "pulse", "CLK")


# ------------------------------------------------------------------------------
# The limiting pin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(0.120, 0.100), (0.100, 0.120)])
def test_scan_select_counts_by_its_larger_side_state(rise, fall):
    pins = pin_values({SCE_RISE: rise, SCE_FALL: fall, D_RISE: 0.110, HOLD: 0.500, PULSE: 0.900},
                      ("setup", "recovery"))
    assert pins == {"SCE": pytest.approx(0.120), "D": pytest.approx(0.110)}
    pin, value, runner, margin = leader(pins)
    assert (pin, runner) == ("SCE", "D") and margin == pytest.approx(0.010)


@pytest.mark.parametrize("d, reset, first", [(0.210, 0.200, "D"), (0.200, 0.210, "RESET_B")])
def test_leader_in_either_order(d, reset, first):
    pin, value, runner, margin = leader({"D": d, "RESET_B": reset})
    assert pin == first and value == pytest.approx(0.210) and margin == pytest.approx(0.010)


def inserted(order, values):
    """The pins of values, inserted in the order given."""
    return {pin: values[pin] for pin in order}


@pytest.mark.parametrize("order", [("D", "RESET_B"), ("RESET_B", "D")])
def test_two_pins_level_go_to_the_first_name(order):
    pins = inserted(order, {"D": 0.2, "RESET_B": 0.2})
    assert leader(pins) == ("D", 0.2, "RESET_B", 0.0)


@pytest.mark.parametrize("order", list(permutations(("D", "RESET_B", "SCE"))))
def test_three_pins_level_go_to_the_first_names(order):
    pins = inserted(order, {"D": 0.2, "RESET_B": 0.2, "SCE": 0.2})
    assert leader(pins) == ("D", 0.2, "RESET_B", 0.0)


@pytest.mark.parametrize("order", list(permutations(("D", "RESET_B", "SCE"))))
def test_runner_up_level_goes_to_the_first_name(order):
    pins = inserted(order, {"SCE": 0.3, "D": 0.2, "RESET_B": 0.2})
    pin, value, runner, margin = leader(pins)
    assert (pin, value, runner) == ("SCE", 0.3, "D") and margin == pytest.approx(0.1)


@pytest.mark.parametrize("order", list(permutations(("D", "RESET_B", "SCD", "SCE"))))
def test_three_runners_up_level_go_to_the_first_name(order):
    pins = inserted(order, {"SCE": 0.3, "D": 0.2, "RESET_B": 0.2, "SCD": 0.2})
    assert leader(pins)[:3] == ("SCE", 0.3, "D")


def test_single_pin_has_no_runner_up_rather_than_zero():
    assert leader({"D": 0.2}) == ("D", 0.2, None, None)
    found = points(1, 3.0)
    values = {p.name: {D_RISE: 0.2 + 0.01 * p.z[0], HOLD: -0.05} for p in found}
    result = answer(values, {}, found, "setup")
    assert result.runner is None and result.nominal_margin is None
    assert result.margins == {} and result.smallest is None


def test_no_entry_to_choose_from_fails():
    with pytest.raises(CornerError, match="no entry"):
        leader({})


@pytest.mark.parametrize("timing_type, kind", [("setup_rising", "setup"), ("recovery_falling", "recovery"),
                                               ("hold_falling", "hold"), ("removal_rising", "removal"),
                                               ("non_seq_setup_rising", None), ("min_pulse_width", None),
                                               ("combinational", None), ("setup", None)])
def test_entry_kind(timing_type, kind):
    assert entry_kind(timing_type) == kind


# ------------------------------------------------------------------------------
# The closest pair of the tables
# ------------------------------------------------------------------------------

def table(base, slope_x, slope_y, index_1=(0.01, 0.1, 1.0), index_2=(0.01, 0.1, 1.0)):
    """A table whose corners all differ, linear in each index."""
    return Table(list(index_1), [[base + slope_x * x + slope_y * y for y in index_2] for x in index_1],
                 list(index_2))


def tables_of(**found):
    return {(pin, "CLK", timing, None, f"{edge}_constraint"): t
            for (pin, timing, edge), t in found.items()}


def test_competing_tables_leave_out_asynchronous_checks_and_pulses():
    tables = {("D", "CLK", "setup_rising", "!SCE", "rise_constraint"): table(0.1, 0.01, 0.02),
              ("D", "CLK", "setup_rising", "SCE", "rise_constraint"): table(0.2, 0.01, 0.02),
              ("SET_B", "RESET_B", "non_seq_setup_rising", None, "rise_constraint"): table(0.9, 0, 0),
              ("D", "CLK", "hold_rising", None, "rise_constraint"): table(0.5, 0, 0),
              ("CLK", "CLK", "min_pulse_width", None, "rise_constraint"): Table([0.01, 1.0], [0.3, 0.4])}
    found = competing_tables(tables, ("setup", "recovery"))
    assert list(found) == [D_RISE] and len(found[D_RISE]) == 2
    assert values_at(found, (0.01, 0.01))[D_RISE] == pytest.approx(0.2 + 0.0001 + 0.0002)


def test_entries_of_two_clock_edges_fail():
    tables = {("D", "CLK", "setup_rising", None, "rise_constraint"): table(0.1, 0, 0),
              ("E", "CLK", "setup_falling", None, "rise_constraint"): table(0.1, 0, 0)}
    with pytest.raises(CornerError, match="2 clock edges"):
        competing_tables(tables, ("setup", "recovery"))


def test_candidates_are_the_index_points_inside_every_table():
    first = table(0.1, 0, 0, (0.01, 0.1, 1.0), (0.01, 0.5, 1.0))
    second = table(0.1, 0, 0, (0.02, 0.3, 2.0), (0.01, 1.0))
    pairs = candidate_pairs({D_RISE: [first], RECOVERY: [second]})
    assert pairs[0] == (0.02, 0.01) and (0.01, 0.01) not in pairs and (2.0, 0.01) not in pairs
    # Each table's own index points: (0.3, 0.5) mixes the two and is none of them
    assert (0.3, 0.5) not in pairs and (1.0, 1.0) in pairs and (0.3, 1.0) in pairs
    assert len(pairs) == 2 * 3 + 2 * 2


@pytest.mark.parametrize("swap", [False, True])
def test_closest_pair_off_the_shared_points(swap):
    # D leads everywhere; at x = 0.5, an index point of the recovery table alone, the D
    # entry interpolated in its own table comes within 2.1 ps of it, its closest
    d = table(0.200, 0.040, 0.010, (0.01, 0.1, 1.0), (0.01, 0.1, 1.0))
    r = Table([0.01, 0.5, 1.0], [[0.150, 0.151, 0.152], [0.218, 0.2185, 0.219], [0.100, 0.101, 0.102]],
              [0.01, 0.1, 1.0])
    entries = {D_RISE: [d], RECOVERY: [r]} if not swap else {RECOVERY: [r], D_RISE: [d]}
    found = closest_pair(entries, "setup", 0.020)
    expected_d = d.interpolate(0.5, 0.01)
    assert found.pair == (0.5, 0.01)
    assert found.gap == pytest.approx(abs(expected_d - 0.218))
    assert {found.leader, found.runner} == {"D", "RESET_B"}
    assert [a.name for a in found.entries] == [D_RISE.name, RECOVERY.name]


@pytest.mark.parametrize("distance, kept", [(0.01999, True), (0.02001, False)])
def test_entries_within_the_window_of_the_leader(distance, kept):
    flat = lambda value: table(value, 0, 0)
    entries = {D_RISE: [flat(0.200)], RECOVERY: [flat(0.195)], SCE_FALL: [flat(0.200 - distance)],
               SCE_RISE: [flat(0.100)]}
    found = closest_pair(entries, "setup", 0.020)
    names = {a.name for a in found.entries}
    assert {D_RISE.name, RECOVERY.name} <= names
    assert (SCE_FALL.name in names) is kept and SCE_RISE.name not in names


def test_runner_up_runs_even_far_from_the_leader():
    entries = {D_RISE: [table(0.300, 0.01, 0.02)], RECOVERY: [table(0.100, 0.02, 0.01)]}
    found = closest_pair(entries, "setup", 0.020)
    assert [a.name for a in found.entries] == [D_RISE.name, RECOVERY.name]


def test_one_pin_has_no_closest_pair():
    assert closest_pair({D_RISE: [table(0.2, 0.01, 0.02)], Arc("D setup_rising fall", "setup", "D"):
                         [table(0.1, 0.02, 0.01)]}, "setup", 0.020) is None


# ------------------------------------------------------------------------------
# The answer over the points
# ------------------------------------------------------------------------------

def margins_values(found):
    """D leads RESET_B by 5 ps at nominal; the first component moves D by 4 ps a sigma and
    RESET_B by -2, so the margin is 5 + 6 z1 ps."""
    return {p.name: {D_RISE: 0.200 + 0.004 * p.z[0], RECOVERY: 0.195 - 0.002 * p.z[0] + 0.001 * p.z[1],
                     HOLD: -0.030} for p in found}


def test_answer_by_hand():
    found = points(2, 3.0)
    result = answer(margins_values(found), {}, found, "setup")
    assert (result.leader, result.runner) == ("D", "RESET_B")
    assert result.nominal_margin == pytest.approx(0.005)
    # At vertex_-+ the margin is 5 - 18 - 3 = -16 ps, the smallest; at vertex_-- 5 - 18 + 3 = -10
    assert result.smallest[0] == "vertex_-+" and result.smallest[1] == pytest.approx(-0.016)
    assert result.flipped == ["vertex_--", "vertex_-+", "face_-1"]
    assert set(result.takers.values()) == {"RESET_B"}
    assert result.margins["face_+1"] == pytest.approx(0.023)


def test_answer_leaves_out_interior_points():
    from jigsaw.corners.model import Point
    found = points(2, 3.0) + [Point("interior_1", "interior", (-2.9, 2.9))]
    values = margins_values(found)
    values["interior_1"][RECOVERY] = 0.900
    result = answer(values, {}, found, "setup")
    assert "interior_1" not in result.margins


def test_failed_search_fails_the_answer():
    found = points(2, 3.0)
    values = margins_values(found)
    del values["vertex_+-"][RECOVERY]
    with pytest.raises(CornerError, match="vertex_\\+-: RESET_B recovery_rising rise failed"):
        answer(values, {"vertex_+-": {RECOVERY.name: "no crossing"}}, found, "setup")
    with pytest.raises(CornerError, match="vertex_\\+-: no value of RESET_B"):
        answer(values, {}, found, "setup")


def test_answer_of_named_entries_needs_each_at_nominal():
    found = points(2, 3.0)
    with pytest.raises(CornerError, match="no nominal value of SCE setup_rising fall"):
        answer(margins_values(found), {}, found, "setup", {D_RISE.name, SCE_FALL.name})


def test_rows_keep_their_pair(tmp_path):
    found = points(2, 3.0)
    values = {p.name: {D_RISE: 0.2} for p in found}
    summary = dict(summary_of(found, values), pair=(0.745611, 0.01))
    path = tmp_path / "rows.csv"
    write_rows(path, summary)
    assert read_rows(path, "made_cell", "again", Setting(found))["pair"] == pytest.approx((0.745611, 0.01))
    path.write_text(path.read_text().replace("related_ns=0.01", "related_ns=O.01"))
    with pytest.raises(CornerError, match="run line"):
        read_rows(path, "made_cell", "again", Setting(found))


# ------------------------------------------------------------------------------
# reports/corners.md
# ------------------------------------------------------------------------------

def test_table_rows_by_hand():
    from jigsaw.corners.answers import Row, table_lines
    found = points(2, 3.0)
    flipped = answer(margins_values(found), {}, found, "setup")
    alone = answer({p.name: {D_RISE: 0.2} for p in found}, {}, found, "setup")
    lines = table_lines([Row("made_cell", 2, 0.93, "setup", "closest", (0.7456, 0.01), [], flipped, "run"),
                         Row("made_cell", 2, 0.93, "setup", "reference", (0.158, 0.158), [], alone, "run")])
    assert lines[2] == ("| made_cell | 2 | 93.0% | setup or recovery | closest | 745.6, 10.0 | D | RESET_B | "
                        "+5.00 | vertex_--, vertex_-+, face_-1 | -16.00 | vertex_-+ | 1 |")
    assert lines[3].endswith("| D | none, one pin | | | | | 1 |")


def test_cell_without_rows_is_named_and_fails(tmp_path, monkeypatch):
    import jigsaw.corners.answers as answers
    monkeypatch.setattr(answers, "ROOT", tmp_path)
    path = tmp_path / "corners.md"
    with pytest.raises(CornerError, match="^made_cell: no corner rows at reports/made_cell_corners.csv$"):
        answers.write_answers(path, ["made_cell"], "test run")
    assert not path.exists()


def test_answer_lines_by_hand():
    from jigsaw.corners.answers import Row, answer_lines
    found = points(2, 3.0)
    flipped = answer(margins_values(found), {}, found, "setup")
    steady = answer({p.name: {D_RISE: 0.210 + 0.001 * p.z[0] - 0.0005 * p.z[1], RECOVERY: 0.200} for p in found}, {}, found,
                    "setup")
    alone = answer({p.name: {D_RISE: 0.2} for p in found}, {}, found, "setup")
    lines = answer_lines([Row("flipped_cell", 2, 0.9, "setup", "closest", (0.1, 0.1), [], flipped, "a"),
                          Row("steady_cell", 2, 0.9, "setup", "reference", (0.1, 0.1), [], steady, "b"),
                          Row("lone_cell", 2, 0.9, "setup", "reference", (0.1, 0.1), [], alone, "c")])
    assert lines[0] == ("- flipped_cell: yes, CD flips the limiting pin: setup or recovery at the closest "
                        "pair, RESET_B over D at 3 of 9 points, by up to 16.00 ps.")
    assert lines[1] == ("- steady_cell: no point of the study flips it; the smallest margin is +5.50 ps, D over "
                        "the other pins of setup or recovery at vertex_-+, at the reference pair.")
    assert lines[2].startswith("- lone_cell: one pin alone")


def test_cost_counts_each_run_once():
    from jigsaw.corners.answers import Row, cost_lines
    rows = [Row("a_cell", 2, 0.9, kind, "reference", (0.1, 0.1), [], None, "run a", 1000, 1800.0, 2)
            for kind in ("setup", "hold")]
    rows += [Row("a_cell", 2, 0.9, "setup", "closest", (0.1, 0.1), [], None, "run b", 300, 360.0, 4)]
    (line, _) = cost_lines(rows)
    assert line.startswith("At the reference pairs, 1 run took 1000 transients at their nominal points, "
                           "vertices and face centres, and 1.0 worker-hours in all. At the closest pairs, "
                           "1 run took 300 transients at their nominal points, vertices and face centres, "
                           "and 0.4 worker-hours in all.")


def test_pin_that_takes_over_is_named_at_each_point():
    found = points(1, 3.0)
    scd = Arc("SCD setup_rising rise", "setup", "SCD")
    values = {p.name: {D_RISE: 0.200, RECOVERY: 0.195 - 0.004 * p.z[0], scd: 0.190 + 0.004 * p.z[0]}
              for p in found}
    result = answer(values, {}, found, "setup")
    assert result.runner == "RESET_B"
    assert result.takers == {"vertex_-": "RESET_B", "vertex_+": "SCD", "face_-1": "RESET_B", "face_+1": "SCD"}
