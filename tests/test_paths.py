# ------------------------------------------------------------------------------
# test_paths.py   Timed paths, their OpenSTA reports and measured arrivals
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from jigsaw import paths
from jigsaw.__main__ import main
from jigsaw.config import accuracy, method
from jigsaw.liberty import read_tables
from jigsaw.paths import (NS, PATHS, WRITTEN, Endpoint, PathError, Row, Thresholds, arrivals,
                          misses, read_constraints, read_paths, read_sta, run_sta, worst)

CASES     = Path(__file__).resolve().parent / "cases"
CORNER    = method()["kit"]["corner"]
BOUND     = accuracy()["paths"]["error_pct"]
# OpenSTA prints 4 digits in ns and the capacitance it shows is rounded alike
TOLERANCE = 0.0005


@pytest.fixture(scope="module")
def shift(tmp_path_factory):
    """OpenSTA's report of the shift register, run in a folder of its own."""
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    timed = read_paths(PATHS, ["shift"])[0]
    libraries = [WRITTEN / CORNER / f"{cell}.lib" for cell in timed.design.cells()]
    folder = tmp_path_factory.mktemp("shift")
    return timed, run_sta(folder, timed, libraries, "pytest tests/test_paths.py")


def one_line(capsys):
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert "Traceback" not in lines[0]
    return lines[0]


# ------------------------------------------------------------------------------
# Arrival against a hand sum of the written tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("end, edge", [("second/D", "rise"), ("second/D", "fall"),
                                       ("q", "rise"), ("q", "fall")])
def test_arrival_is_the_sum_of_the_written_tables(shift, end, edge):
    timed, log = shift
    found = read_sta(log, timed.endpoints)[(end, edge)]
    total, swapped, arcs = found.launch / NS, found.launch / NS, 0
    for before, after in zip(found.rows, found.rows[1:]):
        instance = before["pin"].split("/")[0]
        if "/" not in before["pin"] or not after["pin"].startswith(instance + "/"):
            assert after["delay"] == 0.0, after
            continue

        # One cell arc, looked up at the input slew and output load OpenSTA shows
        tables = read_tables(WRITTEN / CORNER / f"{after['cell']}.lib")
        output, related = after["pin"].split("/")[1], before["pin"].split("/")[1]
        key, other = ("cell_rise", "cell_fall") if after["edge"] == "^" else ("cell_fall", "cell_rise")
        address = [a for a in tables if a[0] == output and a[1] == related and a[4] == key]
        assert len(address) == 1, address
        value = tables[address[0]].interpolate(before["slew"], after["cap"])
        assert value == pytest.approx(after["delay"], abs=TOLERANCE)
        total += value
        swapped += tables[address[0][:4] + (other,)].interpolate(before["slew"], after["cap"])
        arcs += 1

    assert arcs == 1
    assert total == pytest.approx(found.arrival / NS, abs=TOLERANCE)
    # A swapped edge or a doubled delay would miss by more than the tolerance
    assert abs(swapped - total) > 2 * TOLERANCE
    assert total > 2 * TOLERANCE


# ------------------------------------------------------------------------------
# Garbled and missing report sections
# ------------------------------------------------------------------------------

def _drop_section(log):
    return re.sub(r"^@@ begin first/CLK second/D fall$.*?^@@ end first/CLK second/D fall\n", "",
                  log, flags=re.M | re.S)


def _drop_arrival(log):
    return re.sub(r"^\s+\S+\s+data arrival time\n", "", log, count=1, flags=re.M)


def _swap_edge(log):
    return log.replace("^ second/D (sg13g2_dfrbp_1)", "v second/D (sg13g2_dfrbp_1)", 1)


def _garble_number(log):
    return re.sub(r"(\d)\.(\d+)(\s+\^ second/D)", r"\1.x\2\3", log, count=1)


def _cut_short(log):
    return log[:log.rindex("@@ end")]


def _section(log, edge):
    return re.search(rf"^@@ begin first/CLK second/D {edge}$.*?^@@ end first/CLK second/D {edge}$",
                     log, flags=re.M | re.S).group(0)


def _unconstrained(log, edge="rise"):
    """The log with the second/D section of the edge as OpenSTA prints a path that no check
    ends: no launch clock line, and the path group unconstrained."""
    section = _section(log, edge)
    changed = re.sub(r"^Path Group: \w+$", "Path Group: unconstrained", section, flags=re.M)
    changed = re.sub(r"^.*clock (\w+ \((rise|fall) edge\)|source latency)\n", "", changed, flags=re.M)
    return log.replace(section, changed)


def _unconstrained_without_startpoint(log):
    changed = _unconstrained(log)
    section = _section(changed, "rise")
    return changed.replace(section, re.sub(r"^Startpoint: .*\n", "", section, flags=re.M))


def _unconstrained_from_a_pin(log):
    changed = _unconstrained(log)
    section = _section(changed, "rise")
    return changed.replace(section, section.replace("clk (in)", "clk (sg13g2_dfrbp_1)", 1))


@pytest.mark.parametrize("garble", [_drop_section, _drop_arrival, _swap_edge, _garble_number,
                                    _cut_short, _unconstrained_without_startpoint,
                                    _unconstrained_from_a_pin])
def test_garbled_report_fails(shift, garble):
    timed, log = shift
    changed = garble(log)
    assert changed != log
    with pytest.raises(PathError):
        read_sta(changed, timed.endpoints)


def test_unconstrained_path_launches_at_the_clock_port(shift):
    timed, log = shift
    changed = _unconstrained(log)
    assert "Path Group: unconstrained" in _section(changed, "rise")
    assert "(rise edge)" not in _section(changed, "rise")
    before = read_sta(log, timed.endpoints)[("second/D", "rise")]
    after = read_sta(changed, timed.endpoints)[("second/D", "rise")]
    assert (after.arrival, after.launch, after.clock) == (before.arrival, before.launch, before.clock)


def test_sdc_line_the_testbench_cannot_repeat_fails(tmp_path):
    text = (paths.CONSTRAINTS.read_text() + "set_clock_uncertainty 0.1 [all_clocks]\n")
    (tmp_path / "extra.sdc").write_text(text)
    with pytest.raises(PathError, match="cannot repeat 'set_clock_uncertainty"):
        read_constraints(tmp_path / "extra.sdc")


# ------------------------------------------------------------------------------
# Arrivals from waveforms
# ------------------------------------------------------------------------------

PERIOD = 4e-9
RISES  = [2e-9, 6e-9, 10e-9, 14e-9]
VDD    = 1.2
HALF   = Thresholds(50.0, 50.0, 50.0, 50.0)


def wave(time, initial, edges, full=40e-12):
    """Straight ramps of the given full length, placed by their 50 % times."""
    points, level = [(0.0, initial * VDD)], initial
    for middle, target in edges:
        points += [(middle - full / 2, level * VDD), (middle + full / 2, target * VDD)]
        level = target
    points.append((time[-1], level * VDD))
    return np.interp(time, *zip(*points))


@pytest.fixture
def synthetic():
    time = np.arange(0.0, 18e-9, 1e-12)
    clock = wave(time, 0, [(t, v) for rise in RISES for t, v in ((rise, 1), (rise + PERIOD / 2, 0))])
    data = wave(time, 0, [(RISES[1] + 300e-12, 1), (RISES[2] + 250e-12, 0)], full=80e-12)
    latched = wave(time, 0, [(RISES[1] + PERIOD / 2 + 180e-12, 1),
                             (RISES[2] + PERIOD / 2 + 120e-12, 0)], full=60e-12)
    return {"time": time, "v(clk)": clock, "v(n)": data, "v(q)": latched}


ENDPOINTS = [Endpoint("a/CLK", "b/D", "rise", {"rise": 1, "fall": 2}),
             Endpoint("b/GATE_N", "q", "fall", {"rise": 1, "fall": 2})]


def test_arrivals_from_known_crossings(synthetic):
    found = arrivals(synthetic, "v(clk)", {"b/D": "v(n)", "q": "v(q)"}, ENDPOINTS, RISES, PERIOD,
                     VDD, HALF)
    assert found[("b/D", "rise")] == pytest.approx(300e-12, abs=1e-15)
    assert found[("b/D", "fall")] == pytest.approx(250e-12, abs=1e-15)
    assert found[("q", "rise")] == pytest.approx(180e-12, abs=1e-15)
    assert found[("q", "fall")] == pytest.approx(120e-12, abs=1e-15)


def test_endpoint_that_does_not_switch_fails(synthetic):
    late = [Endpoint("a/CLK", "b/D", "rise", {"rise": 0, "fall": 2})]
    with pytest.raises(PathError, match="does not rise within a period of cycle 0"):
        arrivals(synthetic, "v(clk)", {"b/D": "v(n)"}, late, RISES, PERIOD, VDD, HALF)


def test_endpoint_already_switched_fails(synthetic):
    early = [Endpoint("a/CLK", "b/D", "rise", {"rise": 2, "fall": 2})]
    with pytest.raises(PathError, match="not at its starting level when cycle 2"):
        arrivals(synthetic, "v(clk)", {"b/D": "v(n)"}, early, RISES, PERIOD, VDD, HALF)


# ------------------------------------------------------------------------------
# Worst error and the bound
# ------------------------------------------------------------------------------

def rows_with(errors_pct):
    return [Row("path", f"end{k}", "rise", 300e-12 * (1 + error / 100), 300e-12)
            for k, error in enumerate(errors_pct)]


@pytest.mark.parametrize("errors_pct", [(3.0, -5.0, 4.0), (4.0, -5.0, 3.0), (-5.0, 4.0, 3.0)])
def test_worst_is_the_largest_magnitude_in_any_order(errors_pct):
    assert worst(rows_with(errors_pct)).error == pytest.approx(-0.05)


@pytest.mark.parametrize("errors_pct, missed", [((BOUND - 0.01, -3.0), 0), ((-3.0, BOUND + 0.01), 1),
                                                ((-(BOUND + 0.01), 2.0), 1)])
def test_bound_of_the_specification(errors_pct, missed):
    assert len(misses(rows_with(errors_pct), BOUND)) == missed


@pytest.mark.parametrize("past, status", [(-0.01, 0), (0.01, 1)])
def test_command_fails_just_past_the_bound(monkeypatch, tmp_path, capsys, past, status):
    """ngspice's arrival at q rise is set so that STA misses it by the bound plus past."""
    timing = {}
    read = paths.read_sta

    def keep(text, endpoints):
        timing.update(read(text, endpoints))
        return timing

    def measured(folder, timed, *rest):
        found = {key: value.arrival for key, value in timing.items()}
        found[("q", "rise")] /= 1 + (BOUND + past) / 100
        return found

    monkeypatch.setattr(paths, "read_sta", keep)
    monkeypatch.setattr(paths, "run_ngspice", measured)
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    assert main(["paths", "shift", "--report", str(tmp_path / "timed_paths.md")]) == status
    out = capsys.readouterr().out
    assert (f"FAIL shift q rise misses by +{BOUND + 0.01:.2f} %" in out) == bool(status)
    assert (tmp_path / "timed_paths.md").read_text().startswith(
        "# Timed paths against ngspice, from `python -m jigsaw paths shift --report ")


# ------------------------------------------------------------------------------
# Command failures
# ------------------------------------------------------------------------------

def test_design_with_unwritten_cell(capsys):
    assert main(["paths", "--paths", str(CASES / "paths_unwritten.toml")]) == 1
    line = one_line(capsys)
    assert line.startswith("python -m jigsaw paths: path unwritten names sg13g2_inv_1, whose "
                           "Liberty is not written")


def test_design_that_does_not_parse(capsys):
    assert main(["paths", "--paths", str(CASES / "paths_garbled.toml")]) == 1
    assert one_line(capsys) == ("python -m jigsaw paths: path_garbled.v line 12: cannot read the "
                                "connection '.Q_N(' of second")


@pytest.mark.parametrize("kind, row_edge, launch_edge", [
    ("rising edge-triggered flip-flop", "^", "rise"), ("falling edge-triggered flip-flop", "v", "fall"),
    ("positive level-sensitive latch", "^", "rise"), ("negative level-sensitive latch", "v", "fall"),
])
def test_unconstrained_launch_edge_of_each_startpoint(kind, row_edge, launch_edge):
    from jigsaw.paths import _unconstrained_launch

    lines = [f"Startpoint: front ({kind} clocked by clk)", "Path Group: unconstrained", "",
             f"   0.0066    0.0500    0.0000    2.0000 {row_edge} clk (in)",
             f"             0.0500    0.0000    2.0000 {row_edge} front/GATE (sg13g2_dlhq_1)"]
    launch, rest = _unconstrained_launch(lines, "capture/D fall")
    assert launch == (2.0, launch_edge) and rest == lines[3:]
    with pytest.raises(PathError):
        _unconstrained_launch([lines[0].replace("clocked by", "clocked as")] + lines[1:], "capture/D fall")
