# ------------------------------------------------------------------------------
# conftest.py   Failing cases listed on signoff/pending
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from jigsaw import ROOT

PREFIX = "project:test:"
PENDING = Path(os.environ.get("JIGSAW_PENDING", ROOT / "signoff" / "pending"))


def _listed():
    rows = {}
    for line in PENDING.read_text().splitlines():
        if line.startswith(PREFIX):
            key, _, reason = line.partition(" ")
            rows[key[len(PREFIX):]] = reason.strip()
    return rows


LISTED = _listed()
SEEN = {"missed": [], "passed": [], "unmatched": {}}
CHILDREN = {}


# A listed case still runs. Its failed assertion is printed as a listed miss
# and does not fail the run; a crash still fails it, and a listed case that
# passes fails the run, so that its row is removed.
@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if report.when != "call" or item.nodeid not in LISTED:
        return
    if report.failed and not call.excinfo.errisinstance(AssertionError):
        report.longrepr = (f"{item.nodeid} stands on {PENDING} as a miss, but it crashed "
                           f"instead of failing an assertion:\n{report.longrepr}")
        return
    if report.failed:
        SEEN["missed"].append(item.nodeid)
        report.outcome = "passed"
        report.sections.append(("listed miss", LISTED[item.nodeid]))
    else:
        SEEN["passed"].append(item.nodeid)
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} passes but stands on {PENDING}; remove its row"


# pytest reports a module's children only when the whole module is collected,
# not when one test is picked by its id, so a row is judged only against the
# files this session collected in full.
def pytest_collectreport(report):
    if report.passed:
        CHILDREN[report.nodeid] = {node.nodeid for node in report.result}


def _unmatched(root):
    found = {}
    for nodeid in LISTED:
        parent, *names = nodeid.split("::")
        if parent not in CHILDREN:
            if not (root / parent).is_file():
                found[nodeid] = f"{parent} does not exist"
            continue
        for name in names:
            child = f"{parent}::{name}"
            if child not in CHILDREN[parent]:
                found[nodeid] = f"{parent} was collected without it"
                break
            if child not in CHILDREN:
                break
            parent = child
    return found


def pytest_sessionfinish(session):
    if session.exitstatus not in (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED):
        return
    SEEN["unmatched"] = _unmatched(session.config.rootpath)
    if SEEN["unmatched"]:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    for nodeid in SEEN["missed"]:
        terminalreporter.write_line(f"LISTED MISS {nodeid}: {LISTED[nodeid]}")
    for nodeid, why in SEEN["unmatched"].items():
        terminalreporter.write_line(f"LISTED ROW WITHOUT TEST {PREFIX}{nodeid}: {why}", red=True)
