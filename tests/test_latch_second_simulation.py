# ------------------------------------------------------------------------------
# test_latch_second_simulation.py   Latch checks that signoff does not re-simulate
# ------------------------------------------------------------------------------
# Latch setup by pushout, latch hold and the enable's pulse width of
# sg13g2_dlhq_1, each at the smallest slews, found again by decks written out
# by hand on the kit's own netlist and compared with the committed criteria,
# and setup at two unseen points compared with the written table. They share
# no code with the latch bench; the definitions (relaxed offset, window,
# phases of the cycle that stores the start level, pushout share, load) are
# read from spec/method.toml and spec/accuracy.toml as the bench reads them.

import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.kit import Kit
from jigsaw.liberty import read_tables
from jigsaw.workspace import read_criteria

VDD = 1.08
SLEW = 0.010
FULL = SLEW / 0.6
CRITERIA = ROOT / "reports" / "sg13g2_dlhq_1_constraints.csv"
LIBRARY = ROOT / "liberty" / "slow_1p08V_125C" / "sg13g2_dlhq_1.lib"

with open(ROOT / "spec" / "method.toml", "rb") as handle:
    METHOD = tomllib.load(handle)
with open(ROOT / "spec" / "accuracy.toml", "rb") as handle:
    ACCURACY = tomllib.load(handle)

LOAD_PF = METHOD["constraint"]["load_pf"]
RELAXED = METHOD["constraint"]["relaxed_ns"] + FULL
WIDE = METHOD["constraint"]["relaxed_ns"] + FULL
SETTLE = METHOD["delay"]["settle_ns"] + METHOD["delay"]["settle_ns_per_pf"] * LOAD_PF
WINDOW = RELAXED + FULL / 2 + SETTLE
PUSHOUT = 1 + ACCURACY["constraints"]["pushout_pct"] / 100
RESOLUTION = 0.0005
BAND = 0.1 * VDD
MARGIN_PASS_FAIL = 0.002
MARGIN_PUSHOUT = 0.003

# Stimulus times in ns. Setup and hold decks start with the latch open on the start
# level at the operating point; the latch closes at STORED, stays closed, opens again
# on the same level at REOPEN, and data moves from MOVE on. The pulse-width deck opens
# the latch at OPEN from the closed latch.
OPEN = 0.3
STORED = OPEN
REOPEN = STORED + METHOD["constraint"]["latch_closed_ns"]
MOVE = REOPEN + METHOD["constraint"]["latch_open_ns"]

DECK = """* sg13g2_dlhq_1 second simulation
.lib cornerMOSlv.lib mos_ss
.include {netlist}
.temp 125
.option method=gear reltol=1e-4
vdd VDD 0 1.08
vss VSS 0 0
vg GATE 0 pwl({gate})
vd D 0 pwl({d})
x1 Q D GATE VDD VSS sg13g2_dlhq_1
cq Q 0 {load}p
.control
set num_threads=1
set wr_singlescale
tran 1p {stop:.6f}n 0 2p
wrdata waves.txt v(gate) v(d) v(q)
quit
.endc
.end
"""


def ramps(start, edges):
    """PWL text in ns from a start level and (50 % time, level, full ramp) triples."""
    points = [f"0 {start * VDD}"]
    level = start
    for time, target, full in sorted(edges):
        points.append(f"{time - full / 2:.6f}n {level * VDD}")
        points.append(f"{time + full / 2:.6f}n {target * VDD}")
        level = target
    return " ".join(points)


def levels(start, edges, full=FULL):
    """PWL text in ns from a start level and (50 % time, level) pairs, ramps of full ns."""
    return ramps(start, [(time, target, full) for time, target in edges])


def run(folder, gate, d, stop):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(DECK.format(netlist=kit.spice, gate=gate, d=d, load=LOAD_PF,
                                                stop=stop))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    assert data[-1, 0] * 1e9 >= stop * 0.999, f"transient stopped at {data[-1, 0] * 1e9:.3f} ns"
    return data[:, 0] * 1e9, dict(zip(("GATE", "D", "Q"), data[:, 1:].T))


def crossing(time, value, rising, after):
    level = VDD / 2
    for k in np.nonzero(time > after)[0]:
        v0, v1 = value[k - 1], value[k]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0)
    return None


@dataclass
class Experiment:
    """A stimulus at an offset, the level Q must end at or keep, and the delay's start pin."""

    stimulus: object
    target: int
    start_pin: str
    start_rising: bool
    keeps: bool
    relaxed: float


def setup(level, d_slew=SLEW, gate_slew=SLEW):
    """GATE high and D at the other level at the operating point; after the storing
    cycle D moves to level offset before the closing edge. D and the closing edge have
    their own slews, the cycle's edges 10 ps."""
    full_d, full_gate = d_slew / 0.6, gate_slew / 0.6
    relaxed = METHOD["constraint"]["relaxed_ns"] + full_d / 2 + full_gate / 2
    close = MOVE + full_d / 2 + full_gate / 2 + relaxed

    def stimulus(offset):
        moved = close - offset
        gate = ramps(1, [(STORED, 0, FULL), (REOPEN, 1, FULL), (close, 0, full_gate)])
        d = ramps(1 - level, [(moved, level, full_d)])
        return gate, d, moved, close + relaxed + full_d / 2 + SETTLE
    return Experiment(stimulus, level, "D", level == 1, False, relaxed)


def hold(level):
    """GATE high and D at the other level at the operating point; after the storing
    cycle D and Q move to level, and D leaves level offset after the closing edge."""
    close = MOVE + FULL + 2 * RELAXED

    def stimulus(offset):
        gate = levels(1, [(STORED, 0), (REOPEN, 1), (close, 0)])
        d = levels(1 - level, [(MOVE + FULL / 2, level), (close + offset, 1 - level)])
        return gate, d, close, close + WINDOW
    return Experiment(stimulus, level, "GATE", False, True, RELAXED)


def pulse(stored):
    """The latch first stores the other level; D moves while it is closed, then GATE is
    high for the width, 50 % to 50 %, and Q must take D and keep it."""
    first_close = OPEN + SETTLE
    start = first_close + 1.5 * SETTLE

    def stimulus(width):
        gate = levels(0, [(OPEN, 1), (first_close, 0), (start, 1), (start + width, 0)])
        d = levels(1 - stored, [(first_close + 0.5 * SETTLE, stored)])
        return gate, d, start, start + width + FULL + SETTLE
    return Experiment(stimulus, stored, "GATE", True, False, WIDE)


class Boundary:
    def __init__(self, experiment, folder):
        self.experiment, self.folder, self.runs = experiment, folder, {}

    def probe(self, offset):
        key = round(offset, 7)
        if key not in self.runs:
            gate, d, start, stop = self.experiment.stimulus(offset)
            time, waves = run(self.folder, gate, d, stop)
            q, target = waves["Q"], self.experiment.target * VDD
            if self.experiment.keeps:
                passed = bool(np.all(np.abs(q[time >= start - FULL / 2] - target) <= BAND))
            else:
                passed = abs(q[-1] - target) <= BAND
            begin = crossing(time, waves[self.experiment.start_pin], self.experiment.start_rising,
                             start - FULL)
            arrival = crossing(time, q, self.experiment.target == 1, begin)
            self.runs[key] = passed, None if arrival is None else arrival - begin
        return self.runs[key]

    def passes(self, offset):
        return offset > -RELAXED and self.probe(offset)[0]

    def pushes_little(self, offset):
        passed, delay = self.probe(offset) if offset > -RELAXED else (False, None)
        relaxed = self.probe(self.experiment.relaxed)[1]
        assert relaxed is not None, "the relaxed deck gives no output edge"
        return passed and delay is not None and delay / relaxed <= PUSHOUT

    def find(self, passes, committed, margin):
        low, high, step = committed - margin, committed + margin, 2 * margin
        while passes(low):
            low, high, step = low - step, low, 2 * step
            assert low > -RELAXED, "no failing offset inside the deck's range"
        while not passes(high):
            low, high, step = high, high + step, 2 * step
            assert high < RELAXED, "no passing offset inside the deck's range"
        while high - low > RESOLUTION * (1 + 1e-6):
            middle = (low + high) / 2
            if passes(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2


@pytest.fixture(scope="module")
def committed():
    if not CRITERIA.is_file():
        pytest.fail(f"{CRITERIA.relative_to(ROOT)} is missing")
    found = {}
    for name, entries in read_criteria(CRITERIA).items():
        smallest = min(entries)
        found[name] = entries[smallest]
    return found


@pytest.mark.parametrize("name, level", [("D setup_falling rise", 1), ("D setup_falling fall", 0)],
                         ids=["D-setup_falling-rise", "D-setup_falling-fall"])
def test_latch_setup_pushout(tmp_path, committed, name, level):
    assert name in committed, f"the criteria file holds no entry of {name}"
    pass_fail, pushout = committed[name]
    experiment = Boundary(setup(level), tmp_path)
    found = experiment.find(experiment.pushes_little, pushout, MARGIN_PUSHOUT)
    print(f"{name} pushout {found * 1e3:.2f} ps, committed {pushout * 1e3:.2f} ps")
    assert abs(found - pushout) <= MARGIN_PUSHOUT


@pytest.mark.parametrize("name, level", [("D hold_falling rise", 0), ("D hold_falling fall", 1)],
                         ids=["D-hold_falling-rise", "D-hold_falling-fall"])
def test_latch_hold(tmp_path, committed, name, level):
    assert name in committed, f"the criteria file holds no entry of {name}"
    expected, pushout = committed[name]
    assert pushout is None, "a latch hold has no pushout"
    experiment = Boundary(hold(level), tmp_path)
    found = experiment.find(experiment.passes, expected, MARGIN_PASS_FAIL)
    print(f"{name} pass-fail {found * 1e3:.2f} ps, committed {expected * 1e3:.2f} ps")
    assert abs(found - expected) <= MARGIN_PASS_FAIL


def test_enable_pulse_width(tmp_path, committed):
    """The committed value is the larger over both stored values, so both are found."""
    pass_fail, pushout = committed["GATE min_pulse_width rise"]
    value = max(pass_fail, pushout)
    found = []
    for stored in (1, 0):
        experiment = Boundary(pulse(stored), tmp_path / str(stored))
        found.append(max(experiment.find(experiment.passes, value, MARGIN_PASS_FAIL * 8),
                         experiment.find(experiment.pushes_little, value, MARGIN_PUSHOUT * 8)))
    print(f"pulse width {max(found) * 1e3:.2f} ps ({found[0] * 1e3:.2f} storing 1, "
          f"{found[1] * 1e3:.2f} storing 0), committed {value * 1e3:.2f} ps")
    assert abs(max(found) - value) <= MARGIN_PUSHOUT


# ------------------------------------------------------------------------------
# Written setup at unseen points, from a latch whose data has settled
# ------------------------------------------------------------------------------

UNSEEN_SLEW = 0.2
SETTLED_SLEWS = (2.185, 2.126)


def written_and_direct(tmp_path, slews):
    """The written D setup_falling fall_constraint at slews (D, GATE) in ns, the
    direct pushout setup and the unseen-point bound, in ns. A pushout probe must also
    pass, so the pushout boundary is the larger criterion."""
    tables = read_tables(LIBRARY)
    address = ("D", "GATE", "setup_falling", None, "fall_constraint")
    assert address in tables, f"{LIBRARY.name} holds no D setup_falling fall_constraint table"
    written = tables[address].interpolate(*slews)
    experiment = Boundary(setup(0, *slews), tmp_path)
    direct = experiment.find(experiment.pushes_little, written, MARGIN_PUSHOUT)
    bound = max(abs(direct) * ACCURACY["unseen"]["error_pct"] / 100, ACCURACY["unseen"]["error_ps"] / 1e3)
    print(f"D setup_falling fall at {slews} ns: written {written * 1e3:.2f} ps, "
          f"direct {direct * 1e3:.2f} ps, bound {bound * 1e3:.2f} ps")
    return written, direct, bound


def test_setup_after_the_start_level_is_held(tmp_path):
    """D falling, 0.2 ns on D and GATE."""
    written, direct, bound = written_and_direct(tmp_path, (UNSEEN_SLEW, UNSEEN_SLEW))
    assert abs(written - direct) <= bound


def test_setup_from_settled_data(tmp_path):
    """D falling, 2.185 ns on D and 2.126 ns on GATE."""
    written, direct, bound = written_and_direct(tmp_path, SETTLED_SLEWS)
    assert abs(written - direct) <= bound
