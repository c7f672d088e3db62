# ------------------------------------------------------------------------------
# test_compare.py   Own delay tables against the kit's Liberty
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from jigsaw import ROOT, compare
from jigsaw.compare import MEDIAN_LEAD, kit_errors, kit_median, kit_tables, median_line, rewrite_median_line
from jigsaw.kit import Kit, KitError
from jigsaw.report import library_report
from jigsaw.table import Table

CORNER     = "slow_1p08V_125C"
CELL       = "sg13g2_dfrbp_1"
CLK_RISE   = ("Q", "CLK", "rising_edge", None, "cell_rise")
CLK_FALL   = ("Q_N", "CLK", "rising_edge", None, "cell_fall")
SETUP      = ("D", "CLK", "setup_rising", None, "rise_constraint")
DELAY_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CASES      = Path(__file__).parent / "cases"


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


@pytest.mark.parametrize("stretch, count", [
    pytest.param(1.0, 9, id="at_kit_ends"),
    pytest.param(1.0001, 1, id="just_past_kit_ends"),
])
def test_points_outside_kit_range_not_used(reference, stretch, count):
    theirs = reference[CLK_RISE]
    index_1 = [theirs.index_1[0] / stretch, 0.3, theirs.index_1[-1] * stretch]
    index_2 = [theirs.index_2[0] / stretch, 0.05, theirs.index_2[-1] * stretch]
    own = cut(scaled(theirs, 1.1), index_1, index_2)
    errors = kit_errors({CLK_RISE: own}, reference)
    assert len(errors) == count
    assert errors == pytest.approx(np.full(count, 10.0))


def test_slew_and_load_ranges_apart(reference):
    theirs = reference[CLK_RISE]
    loads = [theirs.index_2[0], theirs.index_2[2], 2 * theirs.index_2[-1]]
    own = cut(theirs, list(theirs.index_1), loads)
    assert len(kit_errors({CLK_RISE: own}, reference)) == 7 * 2
    slews = [theirs.index_1[0], theirs.index_1[2], 2 * theirs.index_1[-1]]
    own = cut(theirs, slews, list(theirs.index_2))
    assert len(kit_errors({CLK_RISE: own}, reference)) == 2 * 7


@pytest.mark.parametrize("addresses", [
    pytest.param([], id="empty"),
    pytest.param([("Q", "CLK", "falling_edge", None, "cell_rise")], id="other_arc"),
    pytest.param([SETUP], id="constraint_only"),
])
def test_no_matching_table_fails(reference, addresses):
    own = {address: reference[CLK_RISE] for address in addresses}
    with pytest.raises(ValueError, match="no delay or slew table"):
        kit_errors(own, reference)


# ------------------------------------------------------------------------------
# Kit median over side states
# ------------------------------------------------------------------------------

class CaseKit:
    """The kit's cell text taken from a case file in place of the kit's Liberty."""

    kit_cell_text = Kit.kit_cell_text

    def liberty(self, corner):
        return CASES / "median_kit.lib"


# Errors in % of made_dfr against the kit, worked from the case files by hand: CLK to Q at
# its four points inside the kit's range, then RESET_B clear with D high and with D low,
# whose two side states are each compared with the kit's one clear arc. Between its index
# points the kit gives 0.30 and 0.375 ns at a 0.3 ns slew, and 0.125 and 0.25 ns at 0.03 pF.
HAND_ERRORS = [2, 4, 6, 8] + [10, 12, 14, 16] + [20, 22, 24, 26]


def test_kit_median_over_side_states_by_hand():
    median, entries, unpaired = kit_median(CASES / "median_own.lib", CaseKit(), "made_dfr", CORNER)
    assert median == pytest.approx(np.median(HAND_ERRORS)) == pytest.approx(13.0)
    assert entries == len(HAND_ERRORS)
    assert unpaired == 1


def test_side_state_errors_by_hand():
    from jigsaw.liberty import read_tables

    own = read_tables(CASES / "median_own.lib")
    errors = kit_errors(own, kit_tables(CaseKit(), "made_dfr", CORNER))
    assert sorted(errors) == pytest.approx(HAND_ERRORS)


def test_median_line_names_unpaired_tables():
    line = median_line("made_dfr", CASES / "median_own.lib", CaseKit(), corner=CORNER)
    assert line.startswith(MEDIAN_LEAD)
    assert "is 13.00 % over 12 entries (bound 25 %)" in line
    assert "Each of its 2 tables written with a when where the kit writes none" in line
    assert "1 of its delay and slew tables has no kit table" in line


# ------------------------------------------------------------------------------
# Kit-median line of a written report
# ------------------------------------------------------------------------------

REPORT = """# made_dfr at slow_1p08V_125C

Made by `python -m jigsaw library made_dfr` on vm with 2 cores.

{median}

## 1 Tables
"""


def test_rewrite_replaces_the_median_line_alone(tmp_path):
    old = f"{MEDIAN_LEAD}slow_1p08V_125C tables is 5.0 % over 4 kit entries (bound 25 %)."
    report = tmp_path / "made_dfr.md"
    report.write_text(REPORT.format(median=old))
    written = rewrite_median_line(report, "made_dfr", CASES / "median_own.lib", CaseKit())
    assert report.read_text() == REPORT.format(median=written)
    assert "13.00 % over 12 entries" in written
    assert written.endswith("The figure is read from `tests/cases/median_own.lib` with no simulation.")

    again = rewrite_median_line(report, "made_dfr", CASES / "median_own.lib", CaseKit())
    assert again == written


@pytest.mark.parametrize("median", ["", f"{MEDIAN_LEAD}x.\n\n{MEDIAN_LEAD}y."])
def test_rewrite_without_one_median_line_fails(tmp_path, median):
    report = tmp_path / "made_dfr.md"
    report.write_text(REPORT.format(median=median))
    with pytest.raises(ValueError, match="kit-median lines, not one"):
        rewrite_median_line(report, "made_dfr", CASES / "median_own.lib", CaseKit())
    assert report.read_text() == REPORT.format(median=median)


# ------------------------------------------------------------------------------
# Kit-median line of a build's report
# ------------------------------------------------------------------------------

@pytest.fixture
def built_root(tmp_path, monkeypatch):
    """The committed Liberty of CELL, and the same file under build/ where the build wrote it."""
    for folder in ("liberty", "build/lib"):
        (tmp_path / folder / CORNER).mkdir(parents=True)
        shutil.copy(ROOT / "liberty" / CORNER / f"{CELL}.lib", tmp_path / folder / CORNER)
    (tmp_path / "reports").mkdir()
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    monkeypatch.setattr("jigsaw.report.ROOT", tmp_path)
    return tmp_path


def built_summary(root):
    """A build's summary with no table run, as much as the report writer reads."""
    return {"cell": CELL, "command": f"python -m jigsaw library {CELL}", "seconds": 0.0, "cores": 1,
            "library": root / "build" / "lib" / CORNER / f"{CELL}.lib", "ledger": {}, "outcomes": [],
            "unseen": {}, "capacitance": {}, "misses": [], "record": None}


def test_build_and_compare_write_the_same_median_paragraph(built_root, capsys):
    path = built_root / "reports" / f"{CELL}.md"
    library_report(path, built_summary(built_root))
    written = path.read_text()
    paragraph = written.splitlines()[4]
    assert paragraph.startswith(f"{MEDIAN_LEAD}{CORNER} tables is ")
    assert paragraph.endswith(f"The figure is read from `liberty/{CORNER}/{CELL}.lib` with no simulation.")

    assert compare.main([CELL]) == 0
    assert path.read_text() == written


def test_uncopied_build_names_its_own_liberty(built_root):
    own = built_root / "build" / "lib" / CORNER / f"{CELL}.lib"
    own.write_text(own.read_text() + "\n")
    path = built_root / "reports" / f"{CELL}.md"
    library_report(path, built_summary(built_root))
    paragraph = path.read_text().splitlines()[4]
    assert paragraph.endswith(f"The figure is read from `build/lib/{CORNER}/{CELL}.lib` with no simulation.")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture
def made_root(tmp_path, monkeypatch):
    (tmp_path / "liberty" / CORNER).mkdir(parents=True)
    (tmp_path / "reports").mkdir()
    (tmp_path / "liberty" / CORNER / "made_dfr.lib").write_text((CASES / "median_own.lib").read_text())
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    monkeypatch.setattr(compare, "Kit", CaseKit)
    return tmp_path


def test_command_rewrites_each_report(made_root, capsys):
    old = f"{MEDIAN_LEAD}slow_1p08V_125C tables is 5.0 % over 4 kit entries (bound 25 %)."
    (made_root / "reports" / "made_dfr.md").write_text(REPORT.format(median=old))
    assert compare.main(["made_dfr"]) == 0
    assert capsys.readouterr().out == "made_dfr: kit median 13.00 % over 12 entries\n"
    text = (made_root / "reports" / "made_dfr.md").read_text()
    assert f"The figure is read from `liberty/{CORNER}/made_dfr.lib` with no simulation.\n" in text


def test_command_without_a_report_fails(made_root, capsys):
    assert compare.main(["made_dfr"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "made_dfr.md" in error
