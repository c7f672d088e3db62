# ------------------------------------------------------------------------------
# test_failed_run.py   A failed run leaves no built library
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from jigsaw import ROOT, flow, workspace
from jigsaw.characterise import Outcome
from jigsaw.flow import FlowError

CELL   = "sg13g2_dfrbp_1"
GATE   = "sg13g2_slgcp_1"
CORNER = "slow_1p08V_125C"
PATCH  = ROOT / "tests" / "faults" / "failed_spot_run.patch"


def stale(root, cell):
    """A built library left by an earlier run, which a failed run must remove."""
    path = root / "build" / "lib" / CORNER / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "liberty" / CORNER / f"{cell}.lib", path)
    return path


# ------------------------------------------------------------------------------
# Patched copy of the project
# ------------------------------------------------------------------------------

def test_patched_spot_run_fails_without_a_library(tmp_path):
    copy = tmp_path / "project"
    for name in ("jigsaw", "spec", "liberty", "reports"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=copy,
                   check=True, capture_output=True)
    built = stale(copy, GATE)

    # The copy's own package comes first, so that its ROOT is the copy
    done = subprocess.run([sys.executable, "-m", "jigsaw", "sample", GATE, "--spots"], cwd=copy,
                          env=dict(os.environ, PYTHONPATH=str(copy)),
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 1, done.stdout + done.stderr
    errors = [line for line in done.stderr.splitlines() if line.startswith("python -m jigsaw")]
    assert len(errors) == 1 and "Traceback" not in done.stderr, done.stderr
    assert errors[0].startswith(f"python -m jigsaw sample: {GATE}: no library written")
    assert "GATE hold: ngspice exited -9" in errors[0]
    assert not built.exists()
    assert (copy / "build" / "runs" / GATE).is_dir()


# ------------------------------------------------------------------------------
# Sample and rebuild with a failing family
# ------------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """The project's ROOT moved to a folder with the committed library and criteria."""
    for name in ("liberty", "reports"):
        shutil.copytree(ROOT / name, tmp_path / name)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(workspace, "ROOT", tmp_path)
    return tmp_path


@pytest.fixture
def failing(monkeypatch):
    """Every family fails as a killed run would make it."""
    def run_all(workers, chosen, refined):
        return [Outcome(f, error=f"{f.name} at (0.01, 0.01): D setup: ngspice exited -9") for f in chosen]

    monkeypatch.setattr(flow, "run_all", run_all)
    monkeypatch.setattr(flow, "unseen", lambda workers, direct, outcomes: {})


@pytest.mark.parametrize("spots", [False, True])
def test_failed_sample_leaves_no_library(project, failing, spots):
    built = stale(project, CELL)
    with pytest.raises(FlowError, match="no library written, .* failed to run, first .*exited -9"):
        flow.sample(CELL, "test", spots_only=spots)
    assert not built.exists()


def test_failed_rebuild_leaves_no_library(project, failing):
    built = stale(project, CELL)
    with pytest.raises(FlowError, match="D setup_rising rise: .*exited -9"):
        flow.rebuild(CELL, ["D setup_rising rise"], "test")
    assert not built.exists()


def test_failed_row_rebuild_leaves_no_view(project, failing):
    view = project / "build" / "views" / f"{CELL}_D_setup_rising_fall_row.lib"
    view.parent.mkdir(parents=True)
    view.write_text("stale\n")
    with pytest.raises(FlowError, match="D setup_rising fall: .*exited -9"):
        flow.rebuild_rows(CELL, ["D setup_rising fall"], "test")
    assert not view.exists()
