# ------------------------------------------------------------------------------
# test_second_simulation.py   Committed constraint figures against own decks
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.workspace import read_criteria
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


# ------------------------------------------------------------------------------
# Boundaries on the bench's definitions
# ------------------------------------------------------------------------------

with open(ROOT / "spec" / "method.toml", "rb") as handle:
    METHOD = tomllib.load(handle)
with open(ROOT / "spec" / "accuracy.toml", "rb") as handle:
    ACCURACY = tomllib.load(handle)

LOAD_PF = METHOD["constraint"]["load_pf"]
RELAXED_BASE = METHOD["constraint"]["relaxed_ns"]
RELAXED = RELAXED_BASE + FULL / 2 + FULL / 2
WIDE = RELAXED_BASE + FULL
SETTLE = METHOD["delay"]["settle_ns"] + METHOD["delay"]["settle_ns_per_pf"] * LOAD_PF
WINDOW = RELAXED + FULL / 2 + SETTLE
PUSHOUT = 1 + ACCURACY["constraints"]["pushout_pct"] / 100
RESOLUTION = 0.0005
BAND = 0.1 * VDD

# Stimulus times in ns
STORE_EDGE = 0.3
STORE_FALL = 1.0
TEST_EDGE = 2.6
DATA_READY = 1.3
RELEASE_EDGE = 1.5

# The clear pin's pulse width grows with the hold after the capturing clock
# (reports/reset_pulse_history.md), so the pulse keeps the bench's spacing.
PULSE_FALL = STORE_EDGE + SETTLE
PULSE_START = PULSE_FALL + METHOD["constraint"]["pulse_spacing_ns"]

PROBE_DECK = """* sg13g2_dfrbp_1 boundary probe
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
cq Q 0 {load}p
cqn Q_N 0 {load}p
.control
set num_threads=1
set wr_singlescale
tran 1p {stop:.6f}n 0 2p
wrdata waves.txt v(clk) v(reset_b) v(q) v(q_n)
quit
.endc
.end
"""


def run_probe(folder, clk, d, reset, stop):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(PROBE_DECK.format(netlist=kit.spice, clk=clk, d=d, reset=reset,
                                                      load=LOAD_PF, stop=stop))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    assert data[-1, 0] * 1e9 >= stop * 0.999, f"transient stopped at {data[-1, 0] * 1e9:.3f} ns"
    time = data[:, 0] * 1e9
    return time, dict(zip(("CLK", "RESET_B", "Q", "Q_N"), data[:, 1:].T))


def first_crossing(time, value, rising, after):
    """First 50 % crossing after the given time, or None."""
    level = VDD / 2
    for k in np.nonzero(time > after)[0]:
        v0, v1 = value[k - 1], value[k]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0)
    return None


@dataclass
class Check:
    """A constraint experiment: stimulus at an offset and what the test edge must store."""

    stimulus: Callable
    pin: str
    rising: bool
    stored: int
    relaxed: float
    lowest: float


def setup_check(level):
    """The other level is stored first; D moves to level offset before the test edge."""
    def stimulus(offset):
        clk = levels(0, [(STORE_EDGE, 1), (STORE_FALL, 0), (TEST_EDGE, 1)])
        d = levels(1 - level, [(TEST_EDGE - offset, level)])
        return clk, d, levels(1, []), TEST_EDGE, TEST_EDGE + WINDOW
    return Check(stimulus, "CLK", True, level, RELAXED, -RELAXED)


def hold_check(level):
    """The other level is stored first; D is back at level offset after the test edge."""
    def stimulus(offset):
        clk = levels(0, [(STORE_EDGE, 1), (STORE_FALL, 0), (TEST_EDGE, 1)])
        d = levels(level, [(DATA_READY, 1 - level), (TEST_EDGE + offset, level)])
        return clk, d, levels(1, []), TEST_EDGE, TEST_EDGE + WINDOW
    return Check(stimulus, "CLK", True, 1 - level, RELAXED, -RELAXED)


def recovery_check():
    """D high, RESET_B low from the operating point and released offset before the edge."""
    def stimulus(offset):
        clk = levels(0, [(RELEASE_EDGE, 1)])
        reset = levels(0, [(RELEASE_EDGE - offset, 1)])
        return clk, levels(1, []), reset, RELEASE_EDGE, RELEASE_EDGE + WINDOW
    return Check(stimulus, "CLK", True, 1, RELAXED, -RELAXED)


def reset_pulse_check():
    """Q stores 1, then RESET_B is low for the width, 50 % to 50 %."""
    def stimulus(width):
        clk = levels(0, [(STORE_EDGE, 1), (PULSE_FALL, 0)])
        reset = levels(1, [(PULSE_START, 0), (PULSE_START + width, 1)])
        return clk, levels(1, []), reset, PULSE_START, PULSE_START + width + FULL + SETTLE
    return Check(stimulus, "RESET_B", False, 0, WIDE, 0.0)


class Boundaries:
    """Probes of one check, kept so that both criteria share them."""

    def __init__(self, check, folder):
        self.check, self.folder = check, folder
        self.probes = {}

    def probe(self, offset):
        key = round(offset, 7)
        if key not in self.probes:
            clk, d, reset, edge, stop = self.check.stimulus(offset)
            time, waves = run_probe(self.folder, clk, d, reset, stop)
            targets = {"Q": self.check.stored * VDD, "Q_N": (1 - self.check.stored) * VDD}

            # The last entry into the band must hold to the stop, so the final sample decides
            settled = all(abs(waves[o][-1] - target) <= BAND for o, target in targets.items())

            start = first_crossing(time, waves[self.check.pin], self.check.rising, edge - FULL)
            delays = {}
            for output, target in targets.items():
                arrival = first_crossing(time, waves[output], target > 0, start)
                delays[output] = None if arrival is None else arrival - start
            self.probes[key] = settled, delays
        return self.probes[key]

    def relaxed_delays(self):
        settled, delays = self.probe(self.check.relaxed)
        assert settled and None not in delays.values(), "the relaxed deck does not store"
        return delays

    def passes(self, offset):
        return offset > self.check.lowest and self.probe(offset)[0]

    def pushes_little(self, offset):
        if not self.passes(offset):
            return False
        delays, relaxed = self.probe(offset)[1], self.relaxed_delays()
        if None in delays.values():
            return False
        return max(delays[o] / relaxed[o] for o in delays) <= PUSHOUT

    def boundary(self, passes, committed, margin):
        """Smallest passing offset, found from a bracket about the committed one."""
        low, high, step = committed - margin, committed + margin, 2 * margin
        while passes(low):
            low, high, step = low - step, low, 2 * step
            assert low > -self.check.relaxed, "no failing offset inside the deck's range"
        while not passes(high):
            low, high, step = high, high + step, 2 * step
            assert high < self.check.relaxed, "no passing offset inside the deck's range"
        while high - low > RESOLUTION * (1 + 1e-6):
            middle = (low + high) / 2
            if passes(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2


BOUNDARY_CHECKS = {
    "D setup_rising rise": setup_check(1),
    "D setup_rising fall": setup_check(0),
    "D hold_rising rise": hold_check(1),
    "D hold_rising fall": hold_check(0),
    "RESET_B recovery_rising rise": recovery_check(),
    "RESET_B min_pulse_width fall": reset_pulse_check(),
}
BOUNDARY_IDS = [name.replace(" ", "-") for name in BOUNDARY_CHECKS]


@pytest.fixture(scope="module")
def boundaries(tmp_path_factory):
    return {name: Boundaries(check, tmp_path_factory.mktemp(name.replace(" ", "-")))
            for name, check in BOUNDARY_CHECKS.items()}


@pytest.mark.parametrize("name", BOUNDARY_CHECKS, ids=BOUNDARY_IDS)
def test_pass_fail_boundary(committed, boundaries, name):
    assert name in committed, f"{CRITERIA.name} has no {name} table"
    expected, _ = committed[name]
    experiment = boundaries[name]
    found = experiment.boundary(experiment.passes, expected, MARGIN_PASS_FAIL)
    print(f"{name} pass-fail {found * 1e3:.2f} ps, committed {expected * 1e3:.2f} ps")
    assert abs(found - expected) <= MARGIN_PASS_FAIL, \
        f"second simulation {found * 1e3:.2f} ps against committed {expected * 1e3:.2f} ps"


@pytest.mark.parametrize("name", BOUNDARY_CHECKS, ids=BOUNDARY_IDS)
def test_pushout_boundary(committed, boundaries, name):
    assert name in committed, f"{CRITERIA.name} has no {name} table"
    _, expected = committed[name]
    experiment = boundaries[name]
    experiment.relaxed_delays()
    found = experiment.boundary(experiment.pushes_little, expected, MARGIN_PUSHOUT)
    print(f"{name} pushout {found * 1e3:.2f} ps, committed {expected * 1e3:.2f} ps")
    assert abs(found - expected) <= MARGIN_PUSHOUT, \
        f"second simulation {found * 1e3:.2f} ps against committed {expected * 1e3:.2f} ps"
