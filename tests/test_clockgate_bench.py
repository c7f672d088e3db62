# ------------------------------------------------------------------------------
# test_clockgate_bench.py   Clock-gate decks and the gated-clock pulse judge
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.bench import Marks
from jigsaw.characterise import NS, PF, Recipe, _gate_pulses, families
from jigsaw.clockgate import ClockGateBench
from jigsaw.workspace import context
from jigsaw.sim import SimulationError

SLEW = 0.05 * NS
LOAD = 0.001 * PF


def gate_behaviour():
    """A clock gate whose latch is open while CK is low, enabled by EN or TE."""
    sides = [{"EN": e, "TE": t} for e in (0, 1) for t in (0, 1)]
    classes = {"CK": PinClass("CK", "gated_clock", 1), "EN": PinClass("EN", "data"),
               "TE": PinClass("TE", "data")}
    arcs = [ArcSpec("GCK", "CK", "combinational", "positive_unate", None, sides),
            ArcSpec("CK", "CK", "min_pulse_width", None, None, sides),
            ArcSpec("EN", "CK", "setup_rising", None, None, [{"TE": 0}]),
            ArcSpec("EN", "CK", "hold_rising", None, None, [{"TE": 0}])]
    sequential = {"input_nodes": "CK EN TE", "internal_node": "IQ",
                  "table": "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N",
                  "state_function": "CK&IQ"}
    return Behaviour("made_gate", ["CK", "EN", "TE"], ["GCK"], classes, "statetable", "EN|TE",
                     {"GCK": 1}, sequential, arcs)


@pytest.fixture(scope="module")
def recipe():
    ctx = context("sg13g2_slgcp_1", build=Path("/tmp/jigsaw-gate-bench"))
    return Recipe(gate_behaviour(), ("GCK", "CK", "EN", "TE", "VDD", "VSS"), ctx.prepared,
                  ctx.corner, ctx.header)


def test_recipe_picks_the_clock_gate_bench(recipe):
    assert type(recipe.bench()) is ClockGateBench


def test_families_of_a_clock_gate(recipe):
    found = {f.name: f for f in families(recipe.behaviour, recipe, recipe.header)}
    assert set(found) == {"CK to outputs", "CK min_pulse_width rise", "CK min_pulse_width fall",
                          "EN setup_rising rise", "EN setup_rising fall",
                          "EN hold_rising rise", "EN hold_rising fall"}

    # the delay runs only in the side states that open the gate
    tasks = found["CK to outputs"].tasks((0.01, 0.001), None)
    assert sorted(tuple(sorted(t[1][2].items())) for t in tasks) == [
        (("EN", 0), ("TE", 1)), (("EN", 1), ("TE", 0)), (("EN", 1), ("TE", 1))]


@pytest.mark.parametrize("kind, edge, pulses", [("setup", "rise", True), ("setup", "fall", False),
                                                 ("hold", "rise", False), ("hold", "fall", True)])
def test_pushout_only_where_the_gated_clock_pulses(recipe, kind, edge, pulses):
    check = {"pin": "EN", "side": {"TE": 0}, "level": 1 if edge == "rise" else 0}
    assert _gate_pulses(recipe.bench(), check, kind) is pulses


def test_shut_gate_must_keep_the_gated_clock_low(recipe):
    bench = recipe.bench()
    _, marks = bench.setup_deck("EN", "fall", {"TE": 0}, SLEW, SLEW, 0.3 * NS, LOAD)
    assert (marks.stored, marks.stays) == (0, True)
    _, marks = bench.setup_deck("EN", "rise", {"TE": 0}, SLEW, SLEW, 0.3 * NS, LOAD)
    assert (marks.stored, marks.stays) == (1, False)


def test_gate_deck_needs_an_open_gate(recipe):
    with pytest.raises(SimulationError, match="stays shut"):
        recipe.bench().gate_deck({"EN": 0, "TE": 0}, SLEW, LOAD)


def test_high_pulse_is_judged_with_the_gate_open(recipe):
    bench = recipe.bench()
    deck, marks = bench.pulse_deck("CK", 1, SLEW, 0.2 * NS, LOAD, stored=1)
    assert marks.pulse_end - marks.edge == pytest.approx(0.2 * NS)
    assert deck.drives["EN"].initial == 1 or deck.drives["TE"].initial == 1
    with pytest.raises(SimulationError, match="gate open"):
        bench.pulse_deck("CK", 1, SLEW, 0.2 * NS, LOAD, stored=0)


# ------------------------------------------------------------------------------
# Pulse judge on drawn waveforms
# ------------------------------------------------------------------------------

def _waves(peak, tail):
    """CK pulses from 1 to 1.2 ns; GCK follows to the peak and ends at the tail level."""
    time = np.linspace(0, 3e-9, 3001)
    clock = np.interp(time, [0, 0.99e-9, 1.01e-9, 1.19e-9, 1.21e-9, 3e-9], [0, 0, 1.08, 1.08, 0, 0])
    gated = np.interp(time, [0, 1.0e-9, 1.05e-9, 1.2e-9, 1.3e-9, 3e-9], [0, 0, peak, peak, tail, tail])
    return {"time": time, "v(ck)": clock, "v(gck)": gated, "v(en)": np.full_like(time, 1.08),
            "v(te)": np.zeros_like(time)}


@pytest.mark.parametrize("peak, tail, passed", [(1.08, 0.0, True), (0.95, 0.0, False),
                                                (0.98, 0.0, True), (1.08, 0.12, False)])
def test_pulse_judge(recipe, peak, tail, passed):
    marks = Marks(1.0e-9, 1, "CK", "rise", SLEW, pulse_end=1.2e-9)
    probe = recipe.bench().check_probe(_waves(peak, tail), marks, 0.2e-9)
    assert probe.passed is passed


def test_family_check_carries_the_gate_pushout(recipe):
    # the history runs take the family's own check, so it must agree with its searches
    found = {f.name: f for f in families(recipe.behaviour, recipe, recipe.header)}
    for name, pulses in (("EN setup_rising rise", True), ("EN setup_rising fall", False),
                         ("EN hold_rising rise", False), ("EN hold_rising fall", True)):
        assert found[name].check["pushout"] is pulses
        tasks = found[name].tasks((0.01, 0.01), _Empty())
        assert [t[1][1]["pushout"] for t in tasks] == [pulses]


class _Empty:
    values, checked, warm = {}, {}, None

    def missing(self):
        return []
