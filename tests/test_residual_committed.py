# ------------------------------------------------------------------------------
# test_residual_committed.py   Committed residual rows against report and open items
# ------------------------------------------------------------------------------

import shutil

import pytest

from jigsaw import ROOT
from jigsaw.residual.report import listed_check
from jigsaw.residual.rows import read
from jigsaw.residual.steps import from_rows, paths
from jigsaw.residual.study import Run

CELL      = "sg13g2_dfrbp_1"
ROW_BYTES = 100_000


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """The report written again from copies of the committed rows."""
    folder = tmp_path_factory.mktemp("residual")
    for path in paths(CELL)[:2]:
        shutil.copy(path, folder / path.name)
    return from_rows(CELL, "test", Run(CELL), folder), folder


def test_rows_stay_small():
    samples, shifts, _ = paths(CELL)
    assert samples.stat().st_size + shifts.stat().st_size < ROW_BYTES


def test_report_is_recomputed_from_the_rows(rebuilt):
    found, folder = rebuilt
    committed = paths(CELL)[2].read_text()
    assert (folder / paths(CELL)[2].name).read_text() == committed


def test_every_miss_stands_on_pending(rebuilt):
    found, _ = rebuilt
    assert listed_check(CELL, found["figures"], (ROOT / "signoff" / "pending").read_text()) == []


def test_rows_hold_every_vertex_and_the_second_point():
    rows = read(*paths(CELL)[:2])
    reference = [p for p in rows.places.values() if p.kind == "reference"]
    second = [p for p in rows.places.values() if p.kind == "second"]
    assert len(reference) == 8 and all(p.samples == 50 for p in reference)
    assert second and all(p.samples == 200 for p in second)
    for place in reference:
        assert all((place.name, entry) in rows.samples for entry in rows.entries)
