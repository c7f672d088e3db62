# ------------------------------------------------------------------------------
# planted.py   One test run again on a patched copy
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jigsaw import ROOT


def run_planted(patch, test_file, test_name, folder):
    """The pytest run of one test of test_file on a copy of the package with patch applied."""
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail(f"patch is not on PATH, so {Path(patch).relative_to(ROOT)} cannot be applied")
    copy = Path(folder) / "project"
    for name in ("jigsaw", "spec"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    (copy / "tests").mkdir()
    shutil.copy(test_file, copy / "tests")
    shutil.copy(__file__, copy / "tests")
    applied = subprocess.run([tool, "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # The copy's own package comes first, so that its ROOT is the copy
    test = f"tests/{Path(test_file).name}::{test_name}"
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                          capture_output=True, text=True, timeout=300)
