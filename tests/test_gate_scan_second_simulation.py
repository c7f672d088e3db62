# ------------------------------------------------------------------------------
# test_gate_scan_second_simulation.py   Enable and release-order checks, own decks
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.kit import Kit
from jigsaw.liberty import read_tables

VDD       = 1.08
SLEW      = 0.010
FULL      = SLEW / 0.6
LIBRARIES = ROOT / "liberty" / "slow_1p08V_125C"

with open(ROOT / "spec" / "method.toml", "rb") as handle:
    METHOD = tomllib.load(handle)
with open(ROOT / "spec" / "accuracy.toml", "rb") as handle:
    ACCURACY = tomllib.load(handle)

LOAD_PF          = METHOD["constraint"]["load_pf"]
RELAXED          = METHOD["constraint"]["relaxed_ns"] + FULL / 2 + FULL / 2
SETTLE           = METHOD["delay"]["settle_ns"] + METHOD["delay"]["settle_ns_per_pf"] * LOAD_PF
WINDOW           = RELAXED + FULL / 2 + SETTLE
PUSHOUT          = 1 + ACCURACY["constraints"]["pushout_pct"] / 100
RESOLUTION       = 0.0005
BAND             = 0.1 * VDD
MARGIN_PASS_FAIL = 0.002
MARGIN_PUSHOUT   = 0.003
MOST_RUNS        = 12

# Release order, in ns. RESET_B rises at EDGE, from the operating point.
EDGE = 0.3 + RELAXED + FULL

# Enables, in ns. A clock pulse first stores the start state, because the
# pushout boundary lies 3 ps later when the deck starts from the operating point.
SHARP      = METHOD["simulation"]["side_slew_ps"] * 1e-3 / 0.6
STORE      = 0.2 + SHARP
READY      = STORE + SETTLE + METHOD["constraint"]["relaxed_ns"] / 2
SETUP_EDGE = READY + FULL + RELAXED
HOLD_EDGE  = READY + FULL + 2 * RELAXED

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

GATE_DECK = """* sg13g2_slgcp_1 enable second simulation
.lib cornerMOSlv.lib mos_ss
.include {netlist}
.temp 125
.option method=gear reltol=1e-4
vdd VDD 0 1.08
vss VSS 0 0
vclk CLK 0 pwl({clk})
vgate GATE 0 pwl({gate})
vsce SCE 0 0
x1 GCLK CLK GATE SCE VDD VSS sg13g2_slgcp_1
cgclk GCLK 0 {load}p
.control
set num_threads=1
set wr_singlescale
tran 1p {stop:.6f}n 0 2p
wrdata waves.txt v(clk) v(gclk)
quit
.endc
.end
"""

SCAN_DECK = """* sg13g2_sdfbbp_1 release-order second simulation
.lib cornerMOSlv.lib mos_ss
.include {netlist}
.temp 125
.option method=gear reltol=1e-4
vdd VDD 0 1.08
vss VSS 0 0
vclk CLK 0 0
vd D 0 0
vscd SCD 0 0
vsce SCE 0 0
vreset RESET_B 0 pwl({reset})
vset SET_B 0 pwl({set})
x1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS sg13g2_sdfbbp_1
cq Q 0 {load}p
cqn Q_N 0 {load}p
.control
set num_threads=1
set wr_singlescale
tran 1p {stop:.6f}n 0 2p
wrdata waves.txt v(q) v(q_n)
quit
.endc
.end
"""


def pwl(start, edges):
    """PWL text in ns from a start level and (50 % time, level[, full ramp]) edges."""
    points = [f"0 {start * VDD}"]
    level = start
    for time, target, *ramp in sorted(edges):
        full = ramp[0] if ramp else FULL
        points.append(f"{time - full / 2:.6f}n {level * VDD}")
        points.append(f"{time + full / 2:.6f}n {target * VDD}")
        level = target
    return " ".join(points)


def simulate(folder, deck, names, stop, **sources):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck.format(netlist=kit.spice, load=LOAD_PF, stop=stop,
                                                **sources))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(folder / "waves.txt")
    assert data[-1, 0] * 1e9 >= stop * 0.999, f"transient stopped at {data[-1, 0] * 1e9:.3f} ns"
    return data[:, 0] * 1e9, dict(zip(names, data[:, 1:].T))


def crossing(time, value, rising, after):
    level = VDD / 2
    for k in np.nonzero(time > after)[0]:
        v0, v1 = value[k - 1], value[k]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0)
    return None


# ------------------------------------------------------------------------------
# Experiments
# ------------------------------------------------------------------------------

def enable_setup(folder, offset):
    """The latch holds 0, GATE rises offset before CLK, and GCLK must rise and stay high."""
    clk = pwl(0, [(STORE, 1, SHARP), (STORE + SETTLE, 0, SHARP), (SETUP_EDGE, 1)])
    time, waves = simulate(folder, GATE_DECK, ("CLK", "GCLK"), SETUP_EDGE + WINDOW, clk=clk,
                           gate=pwl(0, [(SETUP_EDGE - offset, 1)]))
    if abs(waves["GCLK"][-1] - VDD) > BAND:
        return False, None
    start = crossing(time, waves["CLK"], True, SETUP_EDGE - FULL)
    arrival = crossing(time, waves["GCLK"], True, start)
    return True, None if arrival is None else arrival - start


def enable_hold(folder, offset):
    """The latch holds 1, GATE falls, rises again offset after CLK, and GCLK must stay low."""
    clk = pwl(0, [(STORE, 1, SHARP), (STORE + SETTLE, 0, SHARP), (HOLD_EDGE, 1)])
    time, waves = simulate(folder, GATE_DECK, ("CLK", "GCLK"), HOLD_EDGE + WINDOW, clk=clk,
                           gate=pwl(1, [(READY + FULL / 2, 0), (HOLD_EDGE + offset, 1)]))
    judged = time >= HOLD_EDGE - FULL / 2
    return bool(np.all(np.abs(waves["GCLK"][judged]) <= BAND)), None


def release_setup(folder, offset):
    """SET_B releases offset before RESET_B, and Q must end cleared."""
    time, waves = simulate(folder, SCAN_DECK, ("Q", "Q_N"), EDGE + WINDOW,
                           reset=pwl(0, [(EDGE, 1)]), set=pwl(0, [(EDGE - offset, 1)]))
    cleared = abs(waves["Q"][-1]) <= BAND and abs(waves["Q_N"][-1] - VDD) <= BAND
    return bool(cleared), None


# Both outputs are judged. Q_N follows the set node through one inverter and
# shows the glitch first; on Q alone the boundary lies near -124 ps.
def release_hold(folder, offset):
    """SET_B releases offset after RESET_B, and Q must keep the 1 that both asserted give."""
    time, waves = simulate(folder, SCAN_DECK, ("Q", "Q_N"), EDGE + WINDOW,
                           reset=pwl(0, [(EDGE, 1)]), set=pwl(0, [(EDGE + offset, 1)]))
    judged = time >= min(EDGE, EDGE + offset) - FULL / 2
    kept = (np.all(np.abs(waves["Q"][judged] - VDD) <= BAND)
            and np.all(np.abs(waves["Q_N"][judged]) <= BAND))
    return bool(kept), None


class Boundary:
    """Probes of one experiment, cached by offset, and the search for its boundary."""

    def __init__(self, experiment, folder):
        self.experiment, self.folder, self.probes = experiment, folder, {}

    def probe(self, offset):
        key = round(offset, 7)
        if key not in self.probes:
            self.probes[key] = self.experiment(self.folder / f"run{len(self.probes)}", offset)
        return self.probes[key]

    def passes(self, offset):
        return offset > -RELAXED and self.probe(offset)[0]

    def pushes_little(self, offset):
        relaxed = self.probe(RELAXED)[1]
        assert relaxed is not None, "the relaxed deck gives no output edge"
        if not self.passes(offset):
            return False
        delay = self.probe(offset)[1]
        return delay is not None and delay <= PUSHOUT * relaxed

    def within_budget(self, low, high):
        assert len(self.probes) < MOST_RUNS, \
            f"after {len(self.probes)} transients the boundary lies between {low * 1e3:.2f} ps " \
            f"and {high * 1e3:.2f} ps"

    def find(self, passes, committed, margin):
        """Smallest passing offset, bracketed about the committed one and halved to 0.5 ps."""
        low, high, step = committed - margin, committed + margin, 2 * margin
        while passes(low):
            low, high, step = low - step, low, 2 * step
            assert low > -RELAXED, "no failing offset inside the deck's range"
            self.within_budget(-RELAXED, high)
        while not passes(high):
            low, high, step = high, high + step, 2 * step
            assert high < RELAXED, "no passing offset inside the deck's range"
            self.within_budget(low, RELAXED)
        while high - low > RESOLUTION * (1 + 1e-6):
            self.within_budget(low, high)
            middle = (low + high) / 2
            if passes(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2


def committed(cell, pin, related, timing_type, key):
    """The committed entry at the smallest slews of both pins, in ns."""
    path = LIBRARIES / f"{cell}.lib"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")
    found = [table for address, table in read_tables(path).items()
             if address[:3] == (pin, related, timing_type) and address[4] == key]
    assert len(found) == 1, f"{path.name} holds {len(found)} {pin} {timing_type} {key} tables"
    table = found[0]
    assert table.index_1[0] == pytest.approx(SLEW) and table.index_2[0] == pytest.approx(SLEW)
    return float(table.values[0, 0])


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_enable_setup(tmp_path):
    expected = committed("sg13g2_slgcp_1", "GATE", "CLK", "setup_rising", "rise_constraint")
    experiment = Boundary(enable_setup, tmp_path)
    found = experiment.find(experiment.pushes_little, expected, MARGIN_PUSHOUT)
    print(f"GATE setup_rising rise pushout {found * 1e3:.2f} ps, committed {expected * 1e3:.2f} ps")
    assert abs(found - expected) <= MARGIN_PUSHOUT, \
        f"second simulation {found * 1e3:.2f} ps against committed {expected * 1e3:.2f} ps"


def test_enable_hold(tmp_path):
    expected = committed("sg13g2_slgcp_1", "GATE", "CLK", "hold_rising", "rise_constraint")
    experiment = Boundary(enable_hold, tmp_path)
    found = experiment.find(experiment.passes, expected, MARGIN_PASS_FAIL)
    print(f"GATE hold_rising rise pass-fail {found * 1e3:.2f} ps, committed {expected * 1e3:.2f} ps")
    assert abs(found - expected) <= MARGIN_PASS_FAIL, \
        f"second simulation {found * 1e3:.2f} ps against committed {expected * 1e3:.2f} ps"


@pytest.mark.parametrize("timing_type, experiment", [("non_seq_setup_rising", release_setup),
                                                      ("non_seq_hold_rising", release_hold)],
                         ids=["setup", "hold"])
def test_release_order(tmp_path, timing_type, experiment):
    expected = committed("sg13g2_sdfbbp_1", "SET_B", "RESET_B", timing_type, "rise_constraint")
    boundary = Boundary(experiment, tmp_path)
    found = boundary.find(boundary.passes, expected, MARGIN_PASS_FAIL)
    print(f"SET_B {timing_type} rise {found * 1e3:.2f} ps, committed {expected * 1e3:.2f} ps")
    assert abs(found - expected) <= MARGIN_PASS_FAIL, \
        f"second simulation {found * 1e3:.2f} ps against committed {expected * 1e3:.2f} ps"
