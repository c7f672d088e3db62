# ------------------------------------------------------------------------------
# test_sim.py   Driver ramps, deck text and ngspice runs
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np
import pytest

import jigsaw.sim
from jigsaw.sim import Corner, Deck, Drive, SimulationError, Simulator

KIT       = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
NETLIST   = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
CORNER    = Corner("slow_1p08V_125C", 1.08, 125.0, 0.6)
CELL      = "sg13g2_dfrbp_1"
PORTS     = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
VDD       = 1.08
NS, PS    = 1e-9, 1e-12


def corners(pwl):
    numbers = [float(n) for n in re.fullmatch(r"pwl\((.*)\)", pwl).group(1).split()]
    return np.array(numbers).reshape(-1, 2)


def near(points):
    return pytest.approx(np.array(points), rel=1e-5, abs=1e-15)


def flop_deck(netlist=NETLIST, cell=CELL, ports=PORTS, vectors=("v(clk)", "v(q)", "v(q_n)")):
    drives = {
        "CLK":     Drive(0).to(1.0 * NS, 1, 20 * PS),
        "D":       Drive(0).to(0.5 * NS, 1, 20 * PS),
        "RESET_B": Drive(0).to(0.2 * NS, 1, 20 * PS),
    }
    loads = {"Q": 1e-15, "Q_N": 1e-15}
    return Deck("unit flop", cell, ports, netlist, drives, loads, 2 * NS, list(vectors))


# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------

def test_ramp_placed_by_slew():
    points = corners(Drive(0).to(1.0 * NS, 1, 60 * PS).pwl(VDD, 0.6))
    assert points == near([(0.0, 0.0), (0.95 * NS, 0.0), (1.05 * NS, VDD)])
    falling = corners(Drive(1).to(2.0 * NS, 0, 30 * PS).pwl(VDD, 0.6))
    assert falling == near([(0.0, VDD), (1.975 * NS, VDD), (2.025 * NS, 0.0)])


def test_ramps_sorted_and_repeats_skipped():
    drive = Drive(0).to(2.0 * NS, 0, 60 * PS).to(1.0 * NS, 1, 60 * PS).to(1.5 * NS, 1, 60 * PS)
    points = corners(drive.pwl(VDD, 0.6))
    assert points == near([(0.0, 0.0), (0.95 * NS, 0.0), (1.05 * NS, VDD),
                           (1.95 * NS, VDD), (2.05 * NS, 0.0)])


def test_short_pulse_meets_at_crossing():
    # Up 10.8 V/ns from 0.95 ns, down from 1.0 ns; the lines cross at 1.025 ns, 0.81 V
    drive = Drive(0).to(1.0 * NS, 1, 60 * PS).to(1.05 * NS, 0, 60 * PS)
    points = corners(drive.pwl(VDD, 0.6))
    assert points == near([(0.0, 0.0), (0.95 * NS, 0.0), (1.025 * NS, 0.81), (1.1 * NS, 0.0)])


def test_ramp_before_zero_fails():
    assert corners(Drive(0).to(51 * PS, 1, 60 * PS).pwl(VDD, 0.6))[1, 0] == pytest.approx(1 * PS)
    with pytest.raises(SimulationError, match="time zero"):
        Drive(0).to(49 * PS, 1, 60 * PS).pwl(VDD, 0.6)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_deck_text():
    text = flop_deck().render(CORNER)
    assert "set num_threads=1" in text
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert re.search(r"^write deck\.raw v\(clk\) v\(q\) v\(q_n\)$", text, re.M)
    assert ".meas" not in text.lower()
    assert ".temp 125.0" in text
    assert "vvdd VDD 0 1.08" in text
    assert f"xdut {' '.join(PORTS)} {CELL}" in text
    assert "cload_q Q 0 1.000000e-15" in text
    assert re.search(r"^vclk CLK 0 pwl\(", text, re.M)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    simulator = Simulator(tmp_path_factory.mktemp("flop"), SPICEINIT, CORNER)
    found = simulator.run(flop_deck())
    assert simulator.transients == 1
    return found


def test_flop_run_waveforms(waves):
    time, clock, q, q_n = waves["time"], waves["v(clk)"], waves["v(q)"], waves["v(q_n)"]
    assert len(time) == len(clock) == len(q) == len(q_n) > 100
    assert time[-1] == pytest.approx(2 * NS, rel=1e-3)
    before = time < 0.95 * NS
    assert np.all(q[before & (time > 0.4 * NS)] < 0.1 * VDD)
    assert np.all(q_n[before & (time > 0.4 * NS)] > 0.9 * VDD)
    assert q[-1] > 0.95 * VDD and q_n[-1] < 0.05 * VDD
    rise = time[np.argmax((time > 1.0 * NS) & (q > VDD / 2))]
    assert 1.0 * NS < rise < 1.5 * NS


def test_undefined_model_fails(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(".subckt unit_nokit Y A VDD VSS\n"
                       "XN0 Y A VSS VSS nokit_nmos w=740.00n l=130.00n\n"
                       ".ends\n")
    deck = Deck("unit nokit", "unit_nokit", ["Y", "A", "VDD", "VSS"], netlist,
                {"A": Drive(0).to(0.5 * NS, 1, 20 * PS)}, {"Y": 1e-15}, 1 * NS, ["v(y)"])
    with pytest.raises(SimulationError, match="nokit_nmos"):
        Simulator(tmp_path / "run", SPICEINIT, CORNER).run(deck)


def test_raw_lacking_vector_fails(tmp_path, monkeypatch):
    read = jigsaw.sim.read_raw

    def without_q_n(path):
        found = read(path)
        del found["v(q_n)"]
        return found

    monkeypatch.setattr(jigsaw.sim, "read_raw", without_q_n)
    with pytest.raises(SimulationError, match="v\\(q_n\\)"):
        Simulator(tmp_path, SPICEINIT, CORNER).run(flop_deck())


# ------------------------------------------------------------------------------
# Time-step failure at the stop time
# ------------------------------------------------------------------------------

STOP = 1.33444e-08
FAILURE = 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = {step}: trouble with node "vvss#branch"'


@pytest.mark.parametrize("time, step, kept", [
    ("1.33444e-08", "1.25e-24", False),
    ("1.33443e-08", "2.5e-24", False),
    ("1.33430e-08", "2.5e-24", True),
    ("6.747e-09", "2.5e-24", True),
    ("1.33444e-08", "3.2e-19", True),
])
def test_only_a_failure_at_the_stop_time_is_complete(time, step, kept):
    from jigsaw.sim import ERROR_PATTERN, _without_last_step

    log = "Reference value :  1.2e-08\n" + FAILURE.format(time=time, step=step) + "\n"
    assert bool(ERROR_PATTERN.search(_without_last_step(log, STOP))) == kept


def test_garbled_failure_line_is_kept():
    from jigsaw.sim import ERROR_PATTERN, _without_last_step

    log = "doAnalyses: TRAN:  Timestep too small; time = soon, timestep = 1e-24\n"
    assert ERROR_PATTERN.search(_without_last_step(log, STOP))
