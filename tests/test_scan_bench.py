# ------------------------------------------------------------------------------
# test_scan_bench.py   Scan flip-flop with clear and set: sides and ordering decks
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.characterise import NS, PF, Recipe, _constraint_sides, families
from jigsaw.workspace import context
from jigsaw.sim import SimulationError

SLEW = 0.05 * NS
LOAD = 0.001 * PF


def scan_behaviour(both="H"):
    """A scan flip-flop: SE picks SI over D, R_N clears, S_N sets, both together give `both`."""
    classes = {"CK": PinClass("CK", "edge_clock", 1), "D": PinClass("D", "data"),
               "SI": PinClass("SI", "data"), "SE": PinClass("SE", "scan_select"),
               "R_N": PinClass("R_N", "async", 0, {"Q": 0}),
               "S_N": PinClass("S_N", "async", 0, {"Q": 1})}
    quiet = {"R_N": 1, "S_N": 1}
    arcs = [ArcSpec("Q", "CK", "rising_edge", "non_unate", None,
                    [dict(quiet, D=d, SI=s, SE=e) for d in (0, 1) for s in (0, 1) for e in (0, 1)]),
            ArcSpec("D", "CK", "setup_rising", None, "!SE", [dict(quiet, SI=0, SE=0), dict(quiet, SI=1, SE=0)]),
            ArcSpec("SE", "CK", "setup_rising", None, None, [dict(quiet, D=0, SI=1), dict(quiet, D=1, SI=0)]),
            ArcSpec("S_N", "R_N", "non_seq_setup_rising", None, None, [{"CK": 0, "D": 0, "SI": 0, "SE": 0}]),
            ArcSpec("S_N", "R_N", "non_seq_hold_rising", None, None, [{"CK": 0, "D": 0, "SI": 0, "SE": 0}])]
    sequential = {"clocked_on": "CK", "next_state": "(SI&SE)|(D&!SE)", "clear": "!R_N",
                  "preset": "!S_N", "clear_preset_var1": both, "clear_preset_var2": "L"}
    return Behaviour("made_scan", ["CK", "D", "R_N", "SE", "SI", "S_N"], ["Q"], classes, "ff",
                     "(SI&SE)|(D&!SE)", {"Q": 1}, sequential, arcs)


def _recipe(both="H"):
    ctx = context("sg13g2_sdfbbp_1", build=Path("/tmp/jigsaw-scan-bench"))
    return Recipe(scan_behaviour(both), ("Q", "CK", "D", "R_N", "SE", "SI", "S_N", "VDD", "VSS"),
                  ctx.prepared, ctx.corner, ctx.header)


@pytest.fixture(scope="module")
def recipe():
    return _recipe()


def _arc(recipe, pin, timing_type):
    return next(a for a in recipe.behaviour.arcs if (a.pin, a.timing_type) == (pin, timing_type))


def test_scan_select_searched_in_each_transition(recipe):
    sides = _constraint_sides(_arc(recipe, "SE", "setup_rising"), "setup", "rise", recipe.bench())
    assert sides == [{"R_N": 1, "S_N": 1, "D": 0, "SI": 1}, {"R_N": 1, "S_N": 1, "D": 1, "SI": 0}]


def test_data_pin_searched_once(recipe):
    sides = _constraint_sides(_arc(recipe, "D", "setup_rising"), "setup", "rise", recipe.bench())
    assert sides == [{"R_N": 1, "S_N": 1, "SI": 0, "SE": 0}]


def test_families_carry_each_side_as_a_variant(recipe):
    found = {f.name: f for f in families(recipe.behaviour, recipe, recipe.header)}
    checks = [task[1][1] for task in found["SE setup_rising fall"].tasks((0.01, 0.01), _Empty())]
    assert [c["variant"] for c in checks] == ["side0", "side1"]
    ordering = found["S_N non_seq_setup_rising rise"].check
    assert (ordering["related"], ordering["pushout"], ordering["edge"]) == ("R_N", False, "rise")


class _Empty:
    values, checked, warm = {}, {}, None

    def missing(self):
        return []


def _release(deck, pin):
    (time,) = [t for t, level, _ in deck.drives[pin].edges if level == 1]
    return time


@pytest.mark.parametrize("offset", [0.1 * NS, -0.1 * NS])
def test_ordering_setup_releases_the_pin_first(recipe, offset):
    deck, marks = recipe.bench().ordering_deck("S_N", "R_N", {"CK": 0}, SLEW, SLEW, offset, LOAD)
    assert deck.drives["S_N"].initial == 0 and deck.drives["R_N"].initial == 0
    assert _release(deck, "R_N") - _release(deck, "S_N") == pytest.approx(offset)
    # the clear alone must win, judged from the earlier ramp
    assert (marks.stored, marks.stays) == (0, False)
    assert marks.edge == pytest.approx(min(_release(deck, "R_N"), _release(deck, "S_N")))


@pytest.mark.parametrize("offset", [0.1 * NS, -0.1 * NS])
def test_ordering_hold_keeps_the_value_of_both(recipe, offset):
    deck, marks = recipe.bench().ordering_deck("S_N", "R_N", {"CK": 0}, SLEW, SLEW, offset, LOAD,
                                               hold=True)
    assert _release(deck, "S_N") - _release(deck, "R_N") == pytest.approx(offset)
    assert (marks.stored, marks.stays) == (1, True)
    assert marks.edge == pytest.approx(min(_release(deck, "R_N"), _release(deck, "S_N")))


def test_ordering_value_of_both_read_from_the_cell():
    _, marks = _recipe("L").bench().ordering_deck("S_N", "R_N", {}, SLEW, SLEW, 0.0, LOAD, hold=True)
    assert marks.stored == 0
    with pytest.raises(SimulationError, match="both asynchronous pins"):
        _recipe("X").bench().ordering_deck("S_N", "R_N", {}, SLEW, SLEW, 0.0, LOAD, hold=True)


def test_ordering_offset_outside_the_deck_fails(recipe):
    with pytest.raises(SimulationError, match="outside the deck's range"):
        recipe.bench().ordering_deck("S_N", "R_N", {}, SLEW, SLEW, 5 * NS, LOAD)
