# ------------------------------------------------------------------------------
# test_latch_bench.py   Latch decks: what changes while the latch is open or closed
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.bench import FlopBench
from jigsaw.characterise import NS, PF, Recipe, families
from jigsaw.config import ConfigError, method
from jigsaw.latch import LatchBench, phases
from jigsaw.workspace import context

PS   = 1e-12
SLEW = 0.05 * NS
LOAD = 0.001 * PF


def latch_behaviour():
    """A latch open while EN_N is low, with an active-low clear R_N on Q."""
    classes = {"D": PinClass("D", "data"), "EN_N": PinClass("EN_N", "level_enable", 0),
               "R_N": PinClass("R_N", "async", 0, {"Q": 0})}
    arcs = [ArcSpec("Q", "EN_N", "falling_edge", "non_unate", None, [{"D": 0, "R_N": 1}, {"D": 1, "R_N": 1}]),
            ArcSpec("Q", "D", "combinational", "positive_unate", None, [{"EN_N": 0, "R_N": 1}]),
            ArcSpec("D", "EN_N", "setup_rising", None, None, [{"R_N": 1}]),
            ArcSpec("D", "EN_N", "hold_rising", None, None, [{"R_N": 1}]),
            ArcSpec("Q", "R_N", "clear", "positive_unate", None, [{"D": 0, "EN_N": 1}]),
            ArcSpec("Q", "R_N", "preset", "positive_unate", None, [{"D": 1, "EN_N": 0}]),
            ArcSpec("R_N", "EN_N", "recovery_rising", None, None, [{"D": 1}]),
            ArcSpec("R_N", "EN_N", "removal_rising", None, None, [{"D": 1}]),
            ArcSpec("EN_N", "EN_N", "min_pulse_width", None, None, [{"D": 0, "R_N": 1}])]
    return Behaviour("made_latch", ["D", "EN_N", "R_N"], ["Q"], classes, "latch",
                     "D", {"Q": 1}, {"enable": "!EN_N", "data_in": "D", "clear": "!R_N"}, arcs)


@pytest.fixture(scope="module")
def recipe():
    ctx = context("sg13g2_dllrq_1", build=Path("/tmp/jigsaw-latch-bench"))
    return Recipe(latch_behaviour(), ("Q", "D", "EN_N", "R_N", "VDD", "VSS"), ctx.prepared,
                  ctx.corner, ctx.header)


def level_at(drive, time):
    """The level a Drive has settled to before time (edges by their 50 % time)."""
    level = drive.initial
    for at, target, _ in sorted(drive.edges):
        if at < time:
            level = target
    return level


def opened(drive, time):
    return level_at(drive, time) == 0


def test_recipe_picks_the_bench_of_the_cell_kind(recipe):
    assert type(recipe.bench()) is LatchBench
    flop = Behaviour("made_flop", ["CLK", "D"], ["Q"],
                     {"CLK": PinClass("CLK", "edge_clock", 1), "D": PinClass("D", "data")},
                     "ff", "D", {"Q": 1}, {}, [])
    assert type(Recipe(flop, recipe.ports, recipe.netlist, recipe.corner, recipe.header).bench()) is FlopBench


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_data_moves_while_open_and_closes_after(recipe, edge):
    bench = recipe.bench()
    offset = 40 * PS
    deck, marks = bench.setup_deck("D", edge, {"R_N": 1}, SLEW, SLEW, offset, LOAD)
    enable, data = deck.drives["EN_N"], deck.drives["D"]
    closing = max(t for t, level, _ in enable.edges if level == 1)
    (moved,) = [t for t, level, _ in data.edges]
    assert closing - moved == pytest.approx(offset)
    assert opened(enable, moved) and not opened(enable, closing + 1 * PS)
    # the pushout delay runs from the data edge, and the output must take the new level
    assert (marks.pin, marks.pin_edge, marks.stays) == ("D", edge, False)
    assert marks.stored == (1 if edge == "rise" else 0)


def test_hold_data_moves_after_closing_and_output_must_stay(recipe):
    bench = recipe.bench()
    deck, marks = bench.setup_deck("D", "rise", {"R_N": 1}, SLEW, SLEW, 30 * PS, LOAD, hold=True)
    enable, data = deck.drives["EN_N"], deck.drives["D"]
    closing = max(t for t, level, _ in enable.edges if level == 1)
    stored, test = sorted(t for t, _, _ in data.edges)
    assert opened(enable, stored) and stored < closing
    assert test - closing == pytest.approx(30 * PS)
    assert (marks.pin, marks.pin_edge, marks.stays, marks.stored) == ("EN_N", "rise", True, 0)


@pytest.mark.parametrize("edge, hold", [("rise", False), ("fall", False), ("rise", True),
                                        ("fall", True)])
def test_start_state_settled_open_then_stored(recipe, edge, hold):
    """The latch is open on the start level at the operating point, closes, and opens
    again on it, so that Q stays put at that opening; the data moves only an open
    phase later."""
    bench = recipe.bench()
    settings = method()["constraint"]
    deck, _ = bench.setup_deck("D", edge, {"R_N": 1}, SLEW, SLEW, 20 * PS, LOAD, hold=hold)
    enable, data = deck.drives["EN_N"], deck.drives["D"]
    assert opened(enable, 0.0)
    openings = sorted(t for t, level, _ in enable.edges if level == 0)
    closings = sorted(t for t, level, _ in enable.edges if level == 1)
    assert len(openings) == 1 and len(closings) == 2
    assert closings[0] < openings[0] < closings[1]
    assert openings[0] - closings[0] == pytest.approx(settings["latch_closed_ns"] * NS)
    first_move = min(t for t, _, _ in data.edges)
    assert first_move - openings[0] >= settings["latch_open_ns"] * NS
    assert level_at(data, closings[0]) == level_at(data, openings[0]) == data.initial
    assert data.initial == ((0 if edge == "rise" else 1) if not hold else (1 if edge == "rise" else 0))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_preceding_cycle_starts_open_on_the_other_level(recipe, edge):
    """With a preceding cycle the latch is open on the other level at the operating
    point, closes, takes the start level while closed and opens on it, then stores it
    as without the cycle."""
    bench = recipe.bench()
    deck, _ = bench.setup_deck("D", edge, {"R_N": 1}, SLEW, SLEW, 20 * PS, LOAD, preceding=1)
    alone, _ = bench.setup_deck("D", edge, {"R_N": 1}, SLEW, SLEW, 20 * PS, LOAD)
    enable, data = deck.drives["EN_N"], deck.drives["D"]
    start_level = alone.drives["D"].initial
    assert opened(enable, 0.0) and data.initial == 1 - start_level
    openings = sorted(t for t, level, _ in enable.edges if level == 0)
    closings = sorted(t for t, level, _ in enable.edges if level == 1)
    assert len(openings) == 2 and len(closings) == 3
    change = min(t for t, _, _ in data.edges)
    assert closings[0] < change < openings[0] < closings[1]
    assert level_at(data, openings[0]) == start_level


@pytest.mark.parametrize("key, value, cause", [
    ("latch_closed_ns", 0.0, "latch_closed_ns is 0.0"),
    ("latch_open_ns", -1.0, "latch_open_ns is -1.0"),
    ("latch_open_ns", "30", "latch_open_ns is '30'"),
    ("latch_closed_ns", True, "latch_closed_ns is True"),
    ("latch_open_ns", None, "latch_open_ns is None"),
], ids=["zero", "negative", "text", "bool", "missing"])
def test_garbled_phase_fails(key, value, cause):
    settings = dict(method()["constraint"])
    if value is None:
        del settings[key]
    else:
        settings[key] = value
    with pytest.raises(ConfigError, match=f"\\[constraint\\] {cause}; it must be a time above zero"):
        phases(settings)


def test_phase_just_above_zero_is_taken():
    settings = dict(method()["constraint"], latch_closed_ns=1e-6, latch_open_ns=1.5)
    assert phases(settings) == pytest.approx((1e-15, 1.5 * NS))


def test_enable_deck_changes_data_only_while_closed(recipe):
    bench = recipe.bench()
    deck, edges = bench.clock_deck({"D": 1, "R_N": 1}, {"D": 0, "R_N": 1}, SLEW, LOAD)
    enable, data = deck.drives["EN_N"], deck.drives["D"]
    for time, _, _ in data.edges:
        assert not opened(enable, time - SLEW) and not opened(enable, time + SLEW)
    assert all(opened(enable, t + bench.full(SLEW)) for t in edges)


def test_clear_side_state_applies_after_the_latch_closes(recipe):
    bench = recipe.bench()
    deck, assert_time, forced = bench.async_deck("R_N", {"D": 0, "EN_N": 1}, SLEW, LOAD)
    enable, data = deck.drives["EN_N"], deck.drives["D"]
    (change,) = [t for t, level, _ in data.edges if level == 0]
    assert not opened(enable, change)
    assert change < assert_time and forced == 0


def test_recovery_releases_before_closing_and_removal_after(recipe):
    bench = recipe.bench()
    offset = 25 * PS
    deck, marks = bench.recovery_deck("R_N", {"D": 1}, SLEW, SLEW, offset, LOAD)
    enable, clear = deck.drives["EN_N"], deck.drives["R_N"]
    closing = max(t for t, level, _ in enable.edges if level == 1)
    (release,) = [t for t, level, _ in clear.edges if level == 1]
    assert closing - release == pytest.approx(offset) and opened(enable, release)
    assert (marks.pin, marks.pin_edge, marks.stored, marks.stays) == ("R_N", "rise", 1, False)
    deck, marks = bench.recovery_deck("R_N", {"D": 1}, SLEW, SLEW, offset, LOAD, removal=True)
    closing = max(t for t, level, _ in deck.drives["EN_N"].edges if level == 1)
    (release,) = [t for t, level, _ in deck.drives["R_N"].edges if level == 1]
    assert release - closing == pytest.approx(offset)
    assert (marks.pin, marks.stored, marks.stays) == ("EN_N", 0, True)


def test_latch_families(recipe):
    found = {f.name: f for f in families(recipe.behaviour, recipe, recipe.header)}
    assert {"EN_N to outputs", "D to outputs", "R_N to outputs", "R_N release to outputs"} <= set(found)
    assert found["R_N release to outputs"].tables == {
        ("Q", "cell_rise"): ("Q", "R_N", "preset", None, "cell_rise"),
        ("Q", "rise_transition"): ("Q", "R_N", "preset", None, "rise_transition")}
    # only the open level has a pulse width, tried against both stored values
    pulses = [name for name in found if "min_pulse_width" in name]
    assert pulses == ["EN_N min_pulse_width fall"]
    assert found["D hold_rising rise"].check["pushout"] is False
    assert found["D setup_rising fall"].check["pushout"] is True
    assert found["R_N removal_rising rise"].check["pushout"] is False
    assert found["R_N recovery_rising rise"].check["pushout"] is True


# ------------------------------------------------------------------------------
# Picking the governing search and the slowest side state
# ------------------------------------------------------------------------------

def _search(stored, pass_fail, pushout):
    return {"pass_fail": pass_fail, "pushout": pushout, "value": max(pass_fail, pushout),
            "variant": stored, "transients": 10, "slope": -1.0 - stored, "tau": 0.1 + stored,
            "probes": {"relaxed": 1, "pushout": 4, "pass_fail": 5}}


@pytest.mark.parametrize("order", [0, 1])
def test_pulse_width_takes_the_wider_stored_value_in_either_order(order):
    from jigsaw.characterise import _constraint_combine

    results = [_search(1, 0.150, 0.160), _search(0, 0.170, 0.175)]
    if order:
        results.reverse()
    key = ("EN_N", "fall_constraint")
    found = _constraint_combine(results, [key])
    assert found[key] == 0.175 and found["pass_fail"] == 0.170 and found["slope"] == -1.0
    # each stored value keeps its own criteria for the next start
    assert (found["pushout@1"], found["pushout@0"]) == (0.160, 0.175)
    assert found["transients"] == 20 and found["probes"]["pass_fail"] == 10


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    from jigsaw.characterise import _slowest

    fast = {"Q": {"rise": (100e-12, 40e-12)}}
    slow = {"Q": {"rise": (130e-12, 35e-12)}}
    results = [fast, slow] if order else [slow, fast]
    found = _slowest(results, [("Q", "cell_rise"), ("Q", "rise_transition")])
    # the slew is the slowest state's own, not the largest slew
    assert found == {("Q", "cell_rise"): pytest.approx(0.130), ("Q", "rise_transition"): pytest.approx(0.035)}
