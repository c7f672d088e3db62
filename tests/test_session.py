# ------------------------------------------------------------------------------
# test_session.py   Session engine against batch runs
# ------------------------------------------------------------------------------

import os
import signal
import sys
from pathlib import Path

import numpy as np
import pytest

import jigsaw.sim
from jigsaw import ROOT
from jigsaw.sim import (AT_CORNER, Deck, Drive, SimulationError, Simulator, Stop, points_before,
                        shared_corners, shared_until, with_corners)

sys.path.insert(0, str(Path(__file__).parent))
from test_sim import CORNER, NETLIST, PORTS, SPICEINIT, flop_deck  # noqa: E402

NS, PS   = 1e-9, 1e-12
VDD      = 1.08
BAND     = 0.1 * VDD
DIVIDERS = ROOT / "tests" / "cases" / "divider.spice"


def engine(folder, kind):
    return Simulator(folder, SPICEINIT, CORNER, engine=kind)


def moved(deck, data_edge):
    """The flop deck with D rising at another time."""
    deck.drives["D"] = Drive(0).to(data_edge, 1, 20 * PS)
    return deck


def same(first, second):
    return set(first) == set(second) and all(np.array_equal(first[k], second[k]) for k in first)


def divider_deck(share, stop=4 * NS):
    """A divider whose output settles at share of the input, loaded so that it takes
    about 0.5 ns; the input rises at 1 ns."""
    cell = f"unit_divider_{share}"
    drives = {"A": Drive(0).to(1 * NS, 1, 20 * PS)}
    return Deck(cell, cell, ["Y", "A", "VDD", "VSS"], DIVIDERS, drives, {"Y": 5e-15}, stop,
                ["v(a)", "v(y)"])


# ------------------------------------------------------------------------------
# Same circuit, same waveforms
# ------------------------------------------------------------------------------

def test_session_run_equals_batch_run(tmp_path):
    batch = engine(tmp_path / "batch", "batch").run(flop_deck())
    session = engine(tmp_path / "session", "session")
    assert same(session.run(flop_deck()), batch)
    session.close()


def test_altered_source_equals_its_own_batch_run(tmp_path):
    session = engine(tmp_path / "session", "session")
    session.run(flop_deck())
    server = session.session.process.pid
    second = session.run(moved(flop_deck(), 0.7 * NS))
    assert session.session.process.pid == server
    assert same(second, engine(tmp_path / "batch", "batch").run(moved(flop_deck(), 0.7 * NS)))
    session.close()


def test_early_stop_keeps_the_full_run_up_to_its_end(tmp_path):
    full = engine(tmp_path / "batch", "batch").run(flop_deck())
    deck = flop_deck()
    deck.stops = (Stop("settle", 1.0 * NS, (("v(q)", VDD, BAND), ("v(q_n)", 0.0, BAND))),)
    session = engine(tmp_path / "session", "session")
    early = session.run(deck)
    count = len(early["time"])
    assert early["time"][-1] < 0.8 * deck.stop
    assert early["v(q)"][-1] >= VDD - BAND and early["v(q_n)"][-1] <= BAND
    assert all(np.array_equal(early[k], full[k][:count]) for k in early)
    session.close()


# ------------------------------------------------------------------------------
# End conditions at the settle band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, stops", [("0p905", True), ("0p895", False)])
def test_settle_stop_at_the_band(tmp_path, share, stops):
    deck = divider_deck(share)
    deck.stops = (Stop("settle", 1.0 * NS, (("v(y)", VDD, BAND),)),)
    waves = engine(tmp_path, "session").run(deck)
    assert (waves["time"][-1] < deck.stop * 0.99) == stops
    if stops:
        assert waves["v(y)"][-1] >= VDD - BAND > waves["v(y)"][-2]


@pytest.mark.parametrize("share, stops", [("0p105", True), ("0p095", False)])
def test_leave_stop_at_the_band(tmp_path, share, stops):
    deck = divider_deck(share)
    deck.stops = (Stop("leave", 0.5 * NS, (("v(y)", 0.0, BAND),)),)
    waves = engine(tmp_path, "session").run(deck)
    assert (waves["time"][-1] < deck.stop * 0.99) == stops
    if stops:
        assert waves["v(y)"][-1] > BAND >= waves["v(y)"][-2]


def test_output_at_its_level_when_armed_runs_to_the_end(tmp_path):
    deck = divider_deck("0p905", stop=5 * NS)
    deck.stops = (Stop("settle", 3.5 * NS, (("v(y)", VDD, BAND),)),)
    waves = engine(tmp_path, "session").run(deck)
    assert waves["time"][-1] == pytest.approx(deck.stop, rel=1e-6)


def test_stop_lines():
    settle = Stop("settle", 2e-9, (("v(q)", 1.08, 0.108), ("v(q_n)", 0.0, 0.108)))
    assert settle.lines() == ["stop when v(q) > 0.972 when v(q) < 1.188 when v(q_n) > -0.108 "
                              "when v(q_n) < 0.108 when time > 2.000000000e-09"]
    leave = Stop("leave", 1e-9, (("v(q)", 0.0, 0.108),))
    assert leave.lines() == ["stop when v(q) < -0.108 when time > 1.000000000e-09",
                             "stop when v(q) > 0.108 when time > 1.000000000e-09"]
    with pytest.raises(SimulationError, match="no stop of kind"):
        Stop("wait", 1e-9, ()).lines()


def test_stop_met_only_after_it_arms():
    waves = {"time": np.array([0.0, 1e-9, 2e-9]), "v(q)": np.array([0.0, 1.0, 1.0])}
    assert Stop("settle", 0.5e-9, (("v(q)", 1.0, 0.1),)).met(waves)
    assert not Stop("settle", 2e-9, (("v(q)", 1.0, 0.1),)).met(waves)
    assert Stop("leave", 0.5e-9, (("v(q)", 0.0, 0.1),)).met(waves)
    assert not Stop("leave", 0.5e-9, (("v(q)", 1.0, 0.1),)).met(waves)


# ------------------------------------------------------------------------------
# Shared stretch of two decks
# ------------------------------------------------------------------------------

def test_shared_until_the_earlier_ramp():
    early, late = moved(flop_deck(), 0.5 * NS), moved(flop_deck(), 0.7 * NS)
    start = 0.5 * NS - 20 * PS / CORNER.span / 2
    for first, second in ((early, late), (late, early)):
        shared = shared_until(first, second, CORNER)
        assert shared["D"] == pytest.approx(start)
        assert shared["CLK"] == shared["RESET_B"] == float("inf")
    assert set(shared_until(early, moved(flop_deck(), 0.5 * NS), CORNER).values()) == {float("inf")}


def test_shared_until_zero_where_loads_differ():
    other = flop_deck()
    other.loads = {"Q": 2e-15, "Q_N": 1e-15}
    assert set(shared_until(flop_deck(), other, CORNER).values()) == {0.0}


def test_shared_corners_up_to_the_first_parting():
    early, late = moved(flop_deck(), 0.5 * NS), moved(flop_deck(), 0.7 * NS)
    half = 20 * PS / CORNER.span / 2
    shared = shared_until(early, late, CORNER)
    for first, second in ((early, late), (late, early)):
        # RESET_B's ramp; D's earlier ramp start lies on the parting, but only one deck has it
        assert shared_corners(first, second, shared, CORNER) == \
            pytest.approx((0.2 * NS - half, 0.2 * NS + half))
    shared["CLK"] = 0.1 * NS
    assert shared_corners(early, late, shared, CORNER) == ()


def test_corner_on_the_parting_that_both_decks_have():
    short, wide = (Drive(1).to(1.0 * NS, 0, 60 * PS).to(1.0 * NS + width, 1, 60 * PS)
                   for width in (0.01 * PS, 0.2 * NS))
    decks = []
    for drive in (short, wide):
        deck = flop_deck()
        deck.drives["RESET_B"] = drive
        decks.append(deck)
    start = 1.0 * NS - 60 * PS / CORNER.span / 2
    found = shared_corners(*decks, shared_until(*decks, CORNER), CORNER)
    assert any(abs(time - start) < 1e-15 for time in found)
    assert max(found) < 1.0 * NS


def test_point_a_rounding_error_short_of_the_corner_is_the_corner():
    step, corner = 2 * PS, 3.405e-9
    assert points_before([0.0, 3.4e-9, 3.4049999999999997e-9, 3.4055e-9], corner, step) == 2
    assert points_before([0.0, 3.4e-9, corner - 0.9 * AT_CORNER * step], corner, step) == 2
    assert points_before([0.0, 3.4e-9, corner - 1.1 * AT_CORNER * step], corner, step) == 3
    assert points_before([0.0, corner], corner, step) == 1


def test_corners_added_at_their_own_level():
    values = {"vclk": "pwl(0.000000e+00 0 1.000000e-09 0 2.000000e-09 1.08)",
              "cload_q": "1.000000e-15"}
    found = with_corners(values, (0.5e-9, 1.0e-9, 1.5e-9))
    assert found["cload_q"] == values["cload_q"]
    assert found["vclk"] == ("pwl(0.000000e+00 0 5.000000e-10 0 1.000000e-09 0 1.500000e-09 0.54 "
                             "2.000000e-09 1.08)")


# ------------------------------------------------------------------------------
# Failed runs and fresh servers
# ------------------------------------------------------------------------------

def test_failed_probe_starts_a_fresh_server(tmp_path):
    session = engine(tmp_path, "session")
    session.run(flop_deck())
    server = session.session.process.pid
    broken = flop_deck()
    broken.vectors = ["v(clk)", "v(nokit_node)"]
    with pytest.raises(SimulationError, match="nokit_node"):
        session.run(broken)
    assert session.session.process is None
    session.run(flop_deck())
    assert session.session.process.pid != server
    session.close()


def test_cut_raw_file_fails_and_the_next_run_is_fresh(tmp_path, monkeypatch):
    session = engine(tmp_path, "session")
    session.run(flop_deck())
    server = session.session.process.pid
    read = jigsaw.sim.read_raw

    def cut(path):
        data = Path(path).read_bytes()
        Path(path).write_bytes(data[:len(data) - 800])
        return read(path)

    monkeypatch.setattr(jigsaw.sim, "read_raw", cut)
    with pytest.raises(SimulationError, match="holds .* of .* values"):
        session.run(flop_deck())
    monkeypatch.setattr(jigsaw.sim, "read_raw", read)
    session.run(flop_deck())
    assert session.session.process.pid != server
    session.close()


def test_ended_server_fails_the_run_and_the_next_is_fresh(tmp_path):
    session = engine(tmp_path, "session")
    session.run(flop_deck())
    server = session.session.process.pid
    os.killpg(server, signal.SIGKILL)
    session.session.process.wait()
    with pytest.raises(SimulationError, match="server has ended"):
        session.run(flop_deck())
    waves = session.run(flop_deck())
    assert session.session.process.pid != server
    assert waves["time"][-1] == pytest.approx(2 * NS, rel=1e-6)
    session.close()


def test_time_step_stop_in_the_session_runs_the_deck_as_written(tmp_path, monkeypatch):
    """A session run that stops on a time step too small gives the batch run of its deck,
    counted as a second transient, and the next deck starts a fresh server."""
    batch = engine(tmp_path / "batch", "batch").run(flop_deck())
    session = engine(tmp_path / "session", "session")
    session.run(flop_deck())
    server = session.session.process.pid
    run = jigsaw.sim.Session.run

    def stopped(self, deck):
        raise SimulationError(f"{deck.title}: ngspice log holds 'Timestep too small'")

    monkeypatch.setattr(jigsaw.sim.Session, "run", stopped)
    assert same(session.run(flop_deck()), batch)
    assert session.transients == 3
    monkeypatch.setattr(jigsaw.sim.Session, "run", run)
    session.run(flop_deck())
    assert session.session.process.pid != server
    session.close()


def test_time_step_stop_in_both_engines_fails(tmp_path, monkeypatch):
    session = engine(tmp_path, "session")

    def stopped(self, deck):
        raise SimulationError(f"{deck.title}: ngspice log holds 'Timestep too small'")

    def batch_stopped(self, deck):
        raise SimulationError(f"{deck.title}: batch: ngspice log holds 'Timestep too small'")

    monkeypatch.setattr(jigsaw.sim.Session, "run", stopped)
    monkeypatch.setattr(jigsaw.sim.Simulator, "_batch", batch_stopped)
    with pytest.raises(SimulationError, match="batch: ngspice log holds 'Timestep too small'"):
        session.run(flop_deck())
    assert session.transients == 2


def test_other_session_failure_is_not_run_again(tmp_path, monkeypatch):
    session = engine(tmp_path, "session")

    def failed(self, deck):
        raise SimulationError(f"{deck.title}: ngspice log holds 'singular matrix'")

    monkeypatch.setattr(jigsaw.sim.Session, "run", failed)
    monkeypatch.setattr(jigsaw.sim.Simulator, "_batch", lambda self, deck: pytest.fail("ran again"))
    with pytest.raises(SimulationError, match="singular matrix"):
        session.run(flop_deck())
    assert session.transients == 1


def test_unknown_engine_fails(tmp_path):
    with pytest.raises(SimulationError, match="no simulation engine"):
        Simulator(tmp_path, SPICEINIT, CORNER, engine="nokit")


# ------------------------------------------------------------------------------
# Probes of a real cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    from jigsaw.characterise import Recipe
    from jigsaw.config import options
    from jigsaw.workspace import context, discover

    ctx = context("sg13g2_dfrbp_1", build=tmp_path_factory.mktemp("build"))
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    options("nominal"))
    return ctx, recipe.bench()


def probe_waves(simulator, bench, check, offset):
    from jigsaw.characterise import check_waves

    return check_waves(simulator, bench, check, 0.158 * NS, 0.158 * NS, offset, 1e-15)


@pytest.mark.parametrize("kind, pin, edge, offsets", [
    ("setup", "D", "rise", (0.40 * NS, 0.25 * NS)),
    ("hold", "D", "fall", (-0.04 * NS, -0.091 * NS)),
    # The wide clock pulse pauses the server, and the narrow one's peak is a corner that
    # only its own waveform has, right after the pause
    ("pulse", "CLK", "rise", (1.2633 * NS, 0.222395 * NS)),
])
def test_resumed_probe_equals_its_batch_run(tmp_path, flop, kind, pin, edge, offsets):
    ctx, bench = flop
    check = {"kind": kind, "pin": pin, "edge": edge, "side": {}, "level": 1}
    session = Simulator(tmp_path / "session", ctx.kit.spiceinit, ctx.corner, engine="session")
    batch = Simulator(tmp_path / "batch", ctx.kit.spiceinit, ctx.corner, engine="batch")
    for offset in offsets:
        _, resumed, _ = probe_waves(session, bench, check, offset)
        _, full, _ = probe_waves(batch, bench, check, offset)
        assert session.session.paused is not None
        assert len(resumed["time"]) == len(full["time"])

        # The same time points; a corner written again after the pause rounds once more
        assert np.max(np.abs(resumed["time"] - full["time"])) < 1e-21
        assert all(np.max(np.abs(resumed[k] - full[k])) < 1e-9 for k in full if k != "time")
    session.close()


def test_passing_removal_probe_runs_to_its_window_end(tmp_path, flop):
    ctx, bench = flop
    check = {"kind": "removal", "pin": "RESET_B", "edge": "rise", "side": {}, "preceding": 1}
    session = Simulator(tmp_path, ctx.kit.spiceinit, ctx.corner, engine="session")
    offset = 0.9 * bench.relaxed(0.158 * NS, 0.158 * NS)
    _, waves, marks = probe_waves(session, bench, check, offset)
    assert bench.check_probe(waves, marks, offset).passed
    deck, _ = bench.check_deck(check, 0.158 * NS, 0.158 * NS, offset, 1e-15, 1)
    assert waves["time"][-1] == pytest.approx(deck.stop, rel=1e-6)

    # Released well before the clock, the flip-flop captures and Q leaves its band at once
    _, waves, marks = probe_waves(session, bench, check, -offset)
    assert not bench.check_probe(waves, marks, -offset).passed
    assert waves["time"][-1] < marks.edge + 1 * NS
    session.close()


def test_long_waveform_loads_afresh(tmp_path):
    def toggling(start):
        drive = Drive(0)
        for k in range(40):
            drive.to(start + k * 40 * PS, (k + 1) % 2, 20 * PS)
        return drive

    session = engine(tmp_path / "session", "session")
    decks = []
    for start in (0.3 * NS, 0.31 * NS):
        deck = flop_deck(vectors=("v(clk)", "v(d)", "v(q)", "v(q_n)"))
        deck.drives["D"] = toggling(start)
        decks.append(deck)
    session.run(decks[0])
    server = session.session.process.pid
    waves = session.run(decks[1])
    assert session.session.process.pid != server
    assert same(waves, engine(tmp_path / "batch", "batch").run(decks[1]))
    session.close()
