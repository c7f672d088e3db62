# ------------------------------------------------------------------------------
# test_search_options.py   One set of simulator options in a search
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import pytest

from jigsaw import ROOT
from jigsaw.arcs import Behaviour, PinClass
from jigsaw.bench import FlopBench, Probe
from jigsaw.characterise import STRETCH, Recipe, constraint_task, stretched
from jigsaw.config import Options, method, options
from jigsaw.search import limits
from jigsaw.sim import Corner, SimulationError
from planted import run_planted

NS       = 1e-9
PS       = 1e-12
RELAXED  = 300 * PS
BOUNDARY = 20 * PS
GROWTH   = 1.7 * PS
PATCH    = ROOT / "tests" / "faults" / "tightened_last_probes.patch"
CORNER   = Corner(method()["kit"]["corner"], 1.08, 125.0, 0.6)
CHECK    = {"kind": "setup", "pin": "D", "related": "CLK", "edge": "rise", "side": {},
            "pushout": True, "level": 1}
SLEWS    = (0.0145, 0.0697)
START    = (0.0, None, 0.040, None, None)   # cold, in ns
SETS     = {"nominal": options("nominal"),
            "made": Options("made", "method=trap maxord=2", 4 * PS, 8 * PS)}


def flop():
    """A D flip-flop on the rising edge of CLK, with one output Q."""
    classes = {"CLK": PinClass("CLK", "edge_clock", 1), "D": PinClass("D", "data")}
    return Behaviour("made_flop", ["CLK", "D"], ["Q"], classes, "ff", "D", {"Q": 1}, {}, [])


def recipe(chosen=None):
    # The netlist is only named in the deck text, and no measurement reads the header
    return Recipe(flop(), ("CLK", "D", "Q", "VDD", "VSS"), Path("made_flop.sp"), CORNER, None,
                  chosen)


def offset_of(deck):
    """Setup offset of a deck, from the edge of D to the test edge of CLK."""
    def last(pin):
        return max(time for time, _, _ in deck.drives[pin].edges)

    return last("CLK") - last("D")


@dataclass
class Run:
    offset: float
    options: Options
    max_step: float
    line: str
    first_edge: float
    stop: float


class Recorder:
    """Stands in for the simulator: keeps what each deck runs with, and stops the runs
    numbered in stops as ngspice stops on a time step too small."""

    def __init__(self, stops=()):
        self.stops = set(stops)
        self.runs = []
        self.transients = 0

    def run(self, deck):
        self.transients += 1
        line = next(text for text in deck.render(CORNER).splitlines() if text.startswith(".option"))
        first_edge = min(time for drive in deck.drives.values() for time, _, _ in drive.edges)
        self.runs.append(Run(offset_of(deck), deck.options, deck.max_step, line, first_edge,
                             deck.stop))
        if len(self.runs) in self.stops:
            raise SimulationError(f"{deck.title}: ngspice log holds 'timestep too small'")
        return {}


@pytest.fixture
def curve(monkeypatch):
    """Probes from a made-up curve in place of waveforms; every deck is still built by
    the bench. The delay grows as GROWTH / (offset - BOUNDARY) above the boundary."""
    def check_probe(self, waves, marks, offset, relaxed=None):
        if offset <= BOUNDARY:
            return Probe(offset, False, None, None)
        return Probe(offset, True, RELAXED * (1 + GROWTH / (offset - BOUNDARY)), relaxed["Q"])

    monkeypatch.setattr(FlopBench, "check_probe", check_probe)
    monkeypatch.setattr(FlopBench, "relaxed_delays", lambda self, waves, marks: {"Q": RELAXED})


def sets_of(runs):
    return {(run.options, run.max_step, run.line) for run in runs}


# ------------------------------------------------------------------------------
# Decks of one search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", SETS)
def test_every_deck_of_a_search_shares_one_set_of_options(curve, name):
    chosen = SETS[name]
    simulator = Recorder()
    found = constraint_task(simulator, recipe(chosen), CHECK, *SLEWS, START)
    assert "value" in found, found
    assert len(simulator.runs) >= 8

    # the relaxed deck first
    bench = recipe(chosen).bench()
    relaxed = bench.relaxed_offset(CHECK, SLEWS[0] * NS, SLEWS[1] * NS)
    assert simulator.runs[0].offset == pytest.approx(relaxed, abs=1e-18)

    seen = sets_of(simulator.runs)
    assert seen == {(chosen, chosen.constraint_step, f".option {chosen.spice}")}, \
        f"{len(seen)} sets of options over {len(simulator.runs)} decks: {sorted(seen, key=str)}"


# The relaxed deck, the first run, sits at the end of the deck's range and moves inward
@pytest.mark.parametrize("stop, direction", [(4, 1.0), (1, -1.0)])
def test_time_step_stop_runs_the_deck_again_a_fifth_of_the_resolution_away(curve, stop, direction):
    simulator = Recorder(stops={stop})
    found = constraint_task(simulator, recipe(), CHECK, *SLEWS, START)
    assert "value" in found, found

    stopped, again = simulator.runs[stop - 1], simulator.runs[stop]
    assert (again.offset - stopped.offset) * direction == \
        pytest.approx(0.2 * limits()["resolution"], abs=1e-18)
    assert len(sets_of(simulator.runs)) == 1
    assert found["transients"] == len(simulator.runs)


# A corner before the pin's own edge stays put when the offset moves, so a second stop
# runs the first offset once more with the deck stretched in time
@pytest.mark.parametrize("stops, direction", [({4, 5}, 1.0), ({1, 2}, -1.0)])
def test_second_time_step_stop_runs_the_deck_stretched(curve, stops, direction):
    simulator = Recorder(stops=stops)
    found = constraint_task(simulator, recipe(), CHECK, *SLEWS, START)
    assert "value" in found, found

    first = min(stops) - 1
    stopped, moved, stretched_run = simulator.runs[first:first + 3]
    step = 0.2 * limits()["resolution"]
    assert (moved.offset - stopped.offset) * direction == pytest.approx(step, abs=1e-18)
    assert stretched_run.offset == pytest.approx(stopped.offset, abs=1e-21)
    assert stretched_run.first_edge == pytest.approx(stopped.first_edge * STRETCH, abs=1e-21)
    assert stretched_run.first_edge - stopped.first_edge > 1e-15
    assert len(sets_of(simulator.runs)) == 1
    assert found["transients"] == len(simulator.runs)


def test_third_time_step_stop_gives_no_value(curve):
    simulator = Recorder(stops={4, 5, 6})
    found = constraint_task(simulator, recipe(), CHECK, *SLEWS, START)
    assert "value" not in found and "timestep too small" in found["error"], found
    assert len(simulator.runs) == 6 and len(sets_of(simulator.runs)) == 1
    assert found["transients"] == 6


def test_stretched_deck_keeps_its_slews_and_marks_with_its_edges():
    bench = recipe().bench()
    constrained, related = SLEWS[0] * NS, SLEWS[1] * NS
    deck, marks = bench.check_deck(CHECK, constrained / STRETCH, related / STRETCH, 30 * PS / STRETCH,
                                   1e-15)
    clock_edge = max(time for time, _, _ in deck.drives["CLK"].edges)
    deck, moved = stretched(deck, marks, STRETCH)
    assert offset_of(deck) == pytest.approx(30 * PS, abs=1e-21)
    assert max(deck.drives["CLK"].edges)[2] == pytest.approx(related, abs=1e-21)
    assert max(deck.drives["D"].edges)[2] == pytest.approx(constrained, abs=1e-21)
    assert max(time for time, _, _ in deck.drives["CLK"].edges) == pytest.approx(clock_edge * STRETCH,
                                                                                 abs=1e-21)
    assert (moved.edge, moved.slew) == pytest.approx((marks.edge * STRETCH, related), abs=1e-21)
    assert moved.pulse_end is None


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_tightened_last_probes_fail_the_options_test(tmp_path):
    done = run_planted(PATCH, __file__, "test_every_deck_of_a_search_shares_one_set_of_options",
                       tmp_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "2 failed" in done.stdout and "sets of options over" in done.stdout, done.stdout
