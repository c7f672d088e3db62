# ------------------------------------------------------------------------------
# test_listed_misses.py   Listed-miss rows against a throwaway session
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CONFTEST = Path(__file__).resolve().parent / "conftest.py"

SAMPLE = """
def test_fails():
    assert 1 == 2


def test_passes():
    assert 1 == 1
"""

CRASH = """
def test_crashes():
    raise KeyError("no such table")
"""

OTHER = """
def test_elsewhere():
    assert False
"""


@pytest.fixture
def session(tmp_path):
    """Runs pytest on a small test folder with its own pending file."""
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    tests = tmp_path / "tests"
    tests.mkdir()
    shutil.copy(CONFTEST, tests / "conftest.py")
    (tests / "test_sample.py").write_text(SAMPLE)
    (tests / "test_other.py").write_text(OTHER)
    (tests / "test_crash.py").write_text(CRASH)

    def run(rows, *arguments):
        pending = tmp_path / "pending"
        pending.write_text("".join(f"project:test:{key}   {reason}\n" for key, reason in rows))
        environment = dict(os.environ, JIGSAW_PENDING=str(pending))
        result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                                 *arguments], cwd=tmp_path, env=environment,
                                capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    return run


FAILS = ("tests/test_sample.py::test_fails", "known failure")
PASSES = ("tests/test_sample.py::test_passes", "fixed")


def test_listed_failure_passes_run(session):
    code, output = session([FAILS], "tests/test_sample.py")
    assert code == 0, output
    assert f"LISTED MISS {FAILS[0]}: {FAILS[1]}" in output


def test_listed_crash_fails_run(session):
    crash = ("tests/test_crash.py::test_crashes", "known failure")
    code, output = session([crash], "tests/test_crash.py")
    assert code == 1, output
    assert "crashed instead of failing an assertion" in output
    assert f"LISTED MISS {crash[0]}" not in output


def test_listed_pass_fails_run(session):
    code, output = session([FAILS, PASSES], "tests/test_sample.py")
    assert code == 1, output
    assert "1 failed, 1 passed" in output
    assert f"{PASSES[0]} passes but stands on" in output
    assert f"LISTED MISS {FAILS[0]}" in output


@pytest.mark.parametrize("key", [
    "tests/test_sample.py::test_gone",
    "tests/test_sample.py::test_fails[1]",
    "tests/test_missing.py::test_fails",
], ids=["unknown-test", "unknown-parameter", "missing-file"])
def test_row_without_test_fails_run(session, key):
    code, output = session([FAILS, (key, "no such case")], "tests/test_sample.py")
    assert code == 1, output
    assert "2 passed" in output
    assert f"LISTED ROW WITHOUT TEST project:test:{key}" in output


# Only the sample file runs, so test_other.py's row is out of this session
def test_row_of_file_not_run_is_ignored(session):
    code, output = session([FAILS, ("tests/test_other.py::test_elsewhere", "not run here")],
                           "tests/test_sample.py")
    assert code == 0, output
    assert "LISTED ROW WITHOUT TEST" not in output


def test_row_of_test_picked_by_id_is_ignored(session):
    code, output = session([FAILS], "tests/test_sample.py::test_passes")
    assert code == 0, output
    assert "LISTED ROW WITHOUT TEST" not in output


def test_rows_checked_on_whole_folder(session):
    other = ("tests/test_other.py::test_elsewhere", "fails on purpose")
    code, output = session([FAILS, other, ("tests/test_other.py::test_gone", "no such case")])
    assert code == 1, output
    assert f"LISTED MISS {other[0]}" in output
    assert "LISTED ROW WITHOUT TEST project:test:tests/test_other.py::test_gone" in output
