# ------------------------------------------------------------------------------
# test_report.py   Unseen-point summary over cells and kit medians per cell
# ------------------------------------------------------------------------------

import pytest

from jigsaw.report import ReportError, kit_medians, read_unseen_section, unseen_points_report

SECTION = """# made_cell at slow_1p08V_125C

Made by `python -m jigsaw library made_cell` on vm with 8 cores. It took 12.5 minutes and 4321 transients.

## 4 Unseen points

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
{rows}

## 5 Pin capacitance

## 6 Left out

{left_out}
"""
ROW_A = "| CLK to outputs | Q cell_rise | 3.69 | 0.82 | 0.16 | pass |"
ROW_B = "| D setup_rising rise | D rise_constraint | 1.40 | 3.74 | 0.70 | pass |"
REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
made_cell,CLK-Q,rising_edge,cell_rise,1 1,103.0,100.0
made_cell,CLK-Q,rising_edge,cell_rise,1 2,190.0,200.0
made_cell,CLK-Q,rising_edge,cell_fall,1 3,300.0,300.0
made_cell,D-CLK,setup_rising,rise_constraint,1 1,50.0,40.0
other_cell,CLK-Q,rising_edge,cell_rise,1 1,120.0,100.0
"""


def write(tmp_path, rows, left_out=()):
    listed = "\n".join(f"- {line}" for line in left_out) or "Every table passed and is in the written library."
    (tmp_path / "made_cell.md").write_text(SECTION.format(rows="\n".join(rows), left_out=listed))
    (tmp_path / "reference.csv").write_text(REFERENCE)


@pytest.mark.parametrize("rows", [[ROW_A, ROW_B], [ROW_B, ROW_A]])
def test_worst_table_either_order(tmp_path, rows):
    write(tmp_path, rows)
    unseen_points_report(tmp_path / "out.md", ["made_cell"], tmp_path, tmp_path / "reference.csv", "test")
    text = (tmp_path / "out.md").read_text()
    assert "| made_cell | 2 | 0 | 0.70 | D setup_rising rise: D rise_constraint | 0.70 | 3.00 | 3 | 25.00 |" in text
    assert "| made_cell | `python -m jigsaw library made_cell` | 8 | 12.5 | 4321 |" in text


@pytest.mark.parametrize("line", ["Made by `python -m jigsaw library made_cell` on vm with 8 cores.",
                                  "It took 12.5 minutes and 4321 transients.", ""])
def test_report_without_its_build_line_fails(tmp_path, line):
    write(tmp_path, [ROW_A])
    path = tmp_path / "made_cell.md"
    text = path.read_text().replace(
        "Made by `python -m jigsaw library made_cell` on vm with 8 cores. It took 12.5 minutes and 4321 transients.", line)
    path.write_text(text)
    with pytest.raises(ReportError, match="does not say which build made it"):
        unseen_points_report(tmp_path / "out.md", ["made_cell"], tmp_path, tmp_path / "reference.csv", "t")


def test_kit_median_by_hand():
    """Errors of made_cell's delays are 3 %, 5 % and 0 %: the median is 3 %; its one
    setup is 25 % off and counts apart."""
    import tempfile
    from pathlib import Path

    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "reference.csv"
        path.write_text(REFERENCE)
        found = kit_medians(path)
    assert found["made_cell"] == (pytest.approx(3.0), pytest.approx(25.0), 3)
    assert found["other_cell"] == (pytest.approx(20.0), None, 1)


@pytest.mark.parametrize("row", ["| CLK to outputs | Q cell_rise | 3.69 | 0.82 | much | pass |",
                                 "| CLK to outputs | Q cell_rise | 3.69 | 0.82 | 0.16 |",
                                 "| CLK to outputs | Q cell_rise | 3.69 | 0.82 | 0.16 | maybe |"])
def test_garbled_unseen_row_fails(tmp_path, row):
    write(tmp_path, [ROW_A, row])
    with pytest.raises(ReportError, match="cannot read"):
        read_unseen_section(tmp_path / "made_cell.md")


def test_missing_section_fails(tmp_path):
    (tmp_path / "made_cell.md").write_text("# made_cell\n\n## 5 Pin capacitance\n")
    with pytest.raises(ReportError, match="no section 4"):
        read_unseen_section(tmp_path / "made_cell.md")


def test_empty_section_fails(tmp_path):
    write(tmp_path, [])
    with pytest.raises(ReportError, match="no unseen-point table"):
        read_unseen_section(tmp_path / "made_cell.md")


def test_reference_without_columns_fails(tmp_path):
    (tmp_path / "reference.csv").write_text("cell,own\nmade_cell,1\n")
    with pytest.raises(ReportError, match="lacks the columns"):
        kit_medians(tmp_path / "reference.csv")


def test_cell_missing_from_reference_fails(tmp_path):
    write(tmp_path, [ROW_A])
    (tmp_path / "nokit_cell.md").write_text(SECTION.format(rows=ROW_A, left_out="Every table passed and is in the written library."))
    with pytest.raises(ReportError, match="no delay or slew entry of nokit_cell"):
        unseen_points_report(tmp_path / "out.md", ["nokit_cell"], tmp_path, tmp_path / "reference.csv", "t")


def test_left_out_counts_tables_that_gave_no_value(tmp_path):
    """A table whose search found no value has no unseen row, yet counts as left out."""
    write(tmp_path, [ROW_A, ROW_B.replace("| pass |", "| miss |")],
          ["D setup_rising rise: D rise_constraint: unseen-point error 9.00 ps",
           "D hold_rising fall: no failing offset found after widening the bracket"])
    unseen_points_report(tmp_path / "out.md", ["made_cell"], tmp_path, tmp_path / "reference.csv", "t")
    assert "| made_cell | 3 | 2 | 0.70 |" in (tmp_path / "out.md").read_text()


@pytest.mark.parametrize("section", ["", "- a table\nEvery table passed and is in the written library."])
def test_garbled_left_out_section_fails(tmp_path, section):
    write(tmp_path, [ROW_A])
    path = tmp_path / "made_cell.md"
    path.write_text(path.read_text().replace("Every table passed and is in the written library.", section))
    with pytest.raises(ReportError, match="section 6"):
        unseen_points_report(tmp_path / "out.md", ["made_cell"], tmp_path, tmp_path / "reference.csv", "t")
