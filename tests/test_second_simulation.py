# ------------------------------------------------------------------------------
# test_second_simulation.py   Committed constraint figures against own decks
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.flow import read_criteria
from jigsaw.kit import Kit
from jigsaw.liberty import read_tables

VDD = 1.08
SLEW = 0.010
FULL = SLEW / 0.6
CRITERIA = ROOT / "reports" / "sg13g2_dfrbp_1_constraints.csv"
LIBRARY = ROOT / "liberty" / "slow_1p08V_125C" / "sg13g2_dfrbp_1.lib"

# These decks are written out by hand, with their own stimulus, step and
# output format, so that they share no code with the benches they check.
DECK = """* second simulation of sg13g2_dfrbp_1
.lib cornerMOSlv.lib mos_ss
.include {netlist}
.temp 125
.option method=gear reltol=1e-4
vdd VDD 0 1.08
vss VSS 0 0
vclk CLK 0 pwl({clk})
vd D 0 pwl({d})
vr RESET_B 0 pwl({reset})
x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
cq Q 0 1f
cqn Q_N 0 1f
.control
set num_threads=1
tran 1p {stop}n 0 2p
wrdata out.txt v(clk) v(q)
quit
.endc
.end
"""


def levels(start, edges):
    """PWL text in ns from a start level and (50 % time, level) pairs, 10 ps ramps."""
    points = [f"0 {start * VDD}"]
    level = start
    for time, target in edges:
        points.append(f"{time - FULL / 2:.6f}n {level * VDD}")
        points.append(f"{time + FULL / 2:.6f}n {target * VDD}")
        level = target
    return " ".join(points)


def simulate(folder, clk, d, reset, stop):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text())
    (folder / "deck.sp").write_text(DECK.format(netlist=kit.spice, clk=clk, d=d, reset=reset, stop=stop))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(folder / "out.txt")
    return data[:, 0] * 1e9, data[:, 1], data[:, 3]


def cross(time, value, level, rising, after):
    mask = time > after
    time, value = time[mask], value[mask]
    above = value >= level if rising else value <= level
    index = int(np.argmax(above))
    assert above[index], "no crossing"
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_to_q(time, clk, q, edge, rising):
    start = cross(time, clk, VDD / 2, True, edge - 0.1)
    final = q[-1]
    settled = abs(final - (VDD if rising else 0.0)) <= 0.1 * VDD
    if not settled:
        return None
    return cross(time, q, VDD / 2, rising, start) - start


@pytest.fixture(scope="module")
def committed():
    entries = read_criteria(CRITERIA)
    point = (SLEW, SLEW)
    found = {}
    for name, table in entries.items():
        key = point if name.split()[1] != "min_pulse_width" else (SLEW,)
        found[name] = table[min(table, key=lambda p: sum(abs(a - b) for a, b in zip(p, key)))]
    return found


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------

EDGE = 2.0


def setup_rise(folder, offset):
    """Cleared, D rises offset before the edge, Q must rise."""
    time, clk, q = simulate(folder, levels(0, [(EDGE, 1)]), levels(0, [(EDGE - offset, 1)]),
                            levels(0, [(0.3, 1)]), 4.0)
    return clock_to_q(time, clk, q, EDGE, True)


def hold_rise(folder, offset):
    """Q holds 1, D is low at the edge and rises offset after it, Q must fall."""
    edge = 3.0
    time, clk, q = simulate(folder, levels(0, [(0.5, 1), (1.5, 0), (edge, 1)]),
                            levels(1, [(1.7, 0), (edge + offset, 1)]), levels(1, []), 5.0)
    return clock_to_q(time, clk, q, edge, False)


def recovery(folder, offset):
    """D high, RESET_B releases offset before the edge, Q must rise."""
    time, clk, q = simulate(folder, levels(0, [(EDGE, 1)]), levels(1, []),
                            levels(0, [(EDGE - offset, 1)]), 4.0)
    return clock_to_q(time, clk, q, EDGE, True)


def removal(folder, offset):
    """D high, RESET_B releases offset after the edge, Q must stay low."""
    time, clk, q = simulate(folder, levels(0, [(EDGE, 1)]), levels(1, []),
                            levels(0, [(EDGE + offset, 1)]), 4.0)
    return bool(np.all(q[time > EDGE - 0.1] <= 0.1 * VDD))


def clock_high(folder, width):
    """Cleared, D high, a high pulse of the width, Q must rise."""
    time, clk, q = simulate(folder, levels(0, [(EDGE, 1), (EDGE + width, 0)]), levels(1, []),
                            levels(0, [(0.3, 1)]), 4.0)
    return clock_to_q(time, clk, q, EDGE, True)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

MARGIN_PASS_FAIL = 0.002
MARGIN_PUSHOUT = 0.003

CASES = [
    ("D setup_rising rise", setup_rise, 1.0),
    ("D hold_rising rise", hold_rise, 1.0),
    ("RESET_B recovery_rising rise", recovery, 1.0),
    ("CLK min_pulse_width rise", clock_high, 1.0),
]


@pytest.mark.parametrize("name, scenario, relaxed", CASES, ids=[c[0].replace(" ", "-") for c in CASES])
def test_pass_fail_edge(tmp_path, committed, name, scenario, relaxed):
    pass_fail, _ = committed[name]
    assert scenario(tmp_path / "above", pass_fail + MARGIN_PASS_FAIL) is not None
    assert scenario(tmp_path / "below", pass_fail - MARGIN_PASS_FAIL) is None


@pytest.mark.parametrize("name, scenario, relaxed", CASES, ids=[c[0].replace(" ", "-") for c in CASES])
def test_pushout_edge(tmp_path, committed, name, scenario, relaxed):
    _, pushout = committed[name]
    reference = scenario(tmp_path / "relaxed", relaxed)
    above = scenario(tmp_path / "above", pushout + MARGIN_PUSHOUT)
    below = scenario(tmp_path / "below", pushout - MARGIN_PUSHOUT)
    assert above is not None and above <= 1.1 * reference
    assert below is None or below > 1.1 * reference


def test_removal_edge(tmp_path, committed):
    pass_fail, pushout = committed["RESET_B removal_rising rise"]
    assert pushout is None
    assert removal(tmp_path / "above", pass_fail + MARGIN_PASS_FAIL)
    assert not removal(tmp_path / "below", pass_fail - MARGIN_PASS_FAIL)


def test_relaxed_delay_matches_table(tmp_path):
    """The relaxed clock-to-output delay of the setup deck is the CLK to Q table's."""
    table = read_tables(LIBRARY)[("Q", "CLK", "rising_edge", None, "cell_rise")]
    delay = setup_rise(tmp_path, 1.0)
    expected = table.interpolate(SLEW, 0.001)
    assert abs(delay - expected) <= max(0.05 * expected, 0.002)
