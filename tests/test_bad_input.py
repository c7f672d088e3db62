# ------------------------------------------------------------------------------
# test_bad_input.py   Bad committed inputs stop a command before it writes
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from jigsaw import ROOT, workspace
from jigsaw.workspace import FlowError

CORNER    = "slow_1p08V_125C"
UNBUILT   = "sg13g2_sdfrbp_1"
CUT       = "sg13g2_dfrbp_2"
BUILT     = "sg13g2_dfrbp_1"
REFERENCE = "build/signoff/jigsaw/models/reference.slow_1p08V_125C.csv"
CASES     = ROOT / "tests" / "cases"


@pytest.fixture
def copy(tmp_path):
    """The package and the committed files in a folder of their own."""
    root = tmp_path / "tree"
    for name in ("jigsaw", "spec", "liberty", "reports"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def listing(root, scratch=None):
    return {str(p.relative_to(root)): p.read_bytes() if p.is_file() else None for p in root.rglob("*")
            if scratch is None or not p.is_relative_to(root / scratch)}


def cut_short(root, cell):
    path = root / "liberty" / CORNER / f"{cell}.lib"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    return path


def fails(root, *arguments, scratch=None):
    """The one line that the command prints on standard error; it must exit 1 and
    leave every file of the copy as it was, those under the scratch folder aside."""
    before = listing(root, scratch)

    # A stand-in ngspice leaves its mark outside the copy, so that a case that
    # simulates fails at once and the listing below stays that of the copy
    simulator = root.parent / "bin" / "ngspice"
    started = root.parent / "ngspice_started"
    simulator.parent.mkdir(exist_ok=True)
    simulator.write_text(f"#!/bin/sh\ntouch {started}\nexit 1\n")
    simulator.chmod(0o755)

    # The copy's own package comes first, so that its ROOT is the copy
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1",
                       PATH=f"{simulator.parent}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run([sys.executable, "-m", "jigsaw", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)

    assert not started.exists(), f"{' '.join(arguments)} started ngspice"
    assert done.returncode == 1, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert listing(root, scratch) == before
    return lines[0]


# ------------------------------------------------------------------------------
# Kit cell with no committed Liberty
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command, tables", [("sample", []), ("rebuild", ["D setup_rising fall"]),
                                             ("capacitance", [])])
def test_no_committed_library(copy, command, tables):
    line = fails(copy, command, UNBUILT, *tables)
    assert line == (f"python -m jigsaw {command}: {UNBUILT} has no committed Liberty at "
                    f"{copy / 'liberty' / CORNER / UNBUILT}.lib")


# ------------------------------------------------------------------------------
# Committed Liberty cut short
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command, tables", [("rewrite", []), ("gate", []), ("offgrid", []),
                                             ("sample", []), ("capacitance", []),
                                             ("rebuild", ["D setup_rising fall"])])
def test_committed_library_cut_short(copy, command, tables):
    path = cut_short(copy, CUT)
    line = fails(copy, command, CUT, *tables)
    assert line.startswith(f"python -m jigsaw {command}: Liberty {path} does not parse: ")


def test_gate_checks_every_cell_first(copy):
    """The first cell would have its pending lines written before the second is read."""
    path = cut_short(copy, CUT)
    line = fails(copy, "gate", BUILT, CUT)
    assert line.startswith(f"python -m jigsaw gate: Liberty {path} does not parse: ")


def test_gate_without_record(copy):
    record = copy / "reports" / "offgrid" / f"{CUT}.csv"
    record.unlink()
    line = fails(copy, "gate", BUILT, CUT)
    assert line == f"python -m jigsaw gate: {record} is missing; run python -m jigsaw offgrid first"


def test_garbled_options_line(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "liberty", tmp_path / "liberty")
    path = tmp_path / "liberty" / CORNER / f"{BUILT}.lib"
    lines = path.read_text().splitlines(keepends=True)
    assert lines[1].startswith("   Its decks ran with .option ")
    lines[1] = "   Its decks ran with .option method=gear, a largest step of some ps.\n"
    path.write_text("".join(lines))
    monkeypatch.setattr(workspace, "ROOT", tmp_path)
    with pytest.raises(FlowError, match="names its deck options in a form that cannot be read"):
        workspace.committed_library(BUILT)


def test_intact_library_passes():
    assert workspace.committed_library(BUILT) == ROOT / "liberty" / CORNER / f"{BUILT}.lib"


# ------------------------------------------------------------------------------
# Unseen-points report
# ------------------------------------------------------------------------------

def test_unseen_report_before_signoff(copy):
    line = fails(copy, "unseen-report", BUILT)
    assert line == f"python -m jigsaw unseen-report: {REFERENCE} is missing; run signoff run signoff/jigsaw.toml first"


def test_unseen_report_of_cell_without_report(copy):
    line = fails(copy, "unseen-report", BUILT, UNBUILT, "--reference", str(CASES / "signoff_reference.csv"))
    assert line == (f"python -m jigsaw unseen-report: {UNBUILT} has no report at "
                    f"{copy / 'reports' / UNBUILT}.md")


# ------------------------------------------------------------------------------
# Corners answer
# ------------------------------------------------------------------------------

# Reading a cell's rows writes its point netlists under build/, which is not committed, so
# that folder is left out of the comparison
@pytest.mark.parametrize("first", [True, False])
def test_corners_answer_without_a_cell_rows(copy, first):
    cells = ["nokit_dff", BUILT] if first else [BUILT, "nokit_dff"]
    line = fails(copy, "corners-answer", *cells, scratch="build")
    assert line == ("python -m jigsaw corners-answer: nokit_dff: no corner rows at "
                    "reports/nokit_dff_corners.csv")
    assert (copy / "reports" / "corners.md").read_bytes() == (ROOT / "reports" / "corners.md").read_bytes()


def test_corners_answer_with_a_garbled_row(copy):
    rows = copy / "reports" / f"{CUT}_corners.csv"
    text = rows.read_text()
    assert ",CLK,242.989," in text
    rows.write_text(text.replace(",CLK,242.989,", ",CLK,242.9.89,", 1))
    line = fails(copy, "corners-answer", BUILT, CUT, scratch="build")
    assert line.startswith(f"python -m jigsaw corners-answer: {CUT}: {rows}: cannot read the row ['nominal', ")
    assert (copy / "reports" / "corners.md").read_bytes() == (ROOT / "reports" / "corners.md").read_bytes()
