# ------------------------------------------------------------------------------
# conftest.py   Failing cases listed on signoff/pending
# ------------------------------------------------------------------------------

import pytest

from jigsaw import ROOT

PREFIX = "project:test:"


def _listed():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith(PREFIX):
            key, _, reason = line.partition(" ")
            rows[key[len(PREFIX):]] = reason.strip()
    return rows


LISTED = _listed()
SEEN = {"missed": [], "passed": []}


# A listed case still runs. Its failure is printed as a listed miss and does
# not fail the run; a listed case that passes fails the run, so that its row
# is removed.
@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if report.when != "call" or item.nodeid not in LISTED:
        return
    if report.failed:
        SEEN["missed"].append(item.nodeid)
        report.outcome = "passed"
        report.sections.append(("listed miss", LISTED[item.nodeid]))
    else:
        SEEN["passed"].append(item.nodeid)
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} passes but stands on signoff/pending; remove its row"


def pytest_terminal_summary(terminalreporter):
    for nodeid in SEEN["missed"]:
        terminalreporter.write_line(f"LISTED MISS {nodeid}: {LISTED[nodeid]}")
