# ------------------------------------------------------------------------------
# test_pulse_history.py   Pulse spacing of the asynchronous pulse deck
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.characterise import NS, PF
from jigsaw.config import method
from jigsaw.workspace import context
from jigsaw.pulse_history import Row, SpacedRecipe, shifts, verdict, widest
from jigsaw.sim import SimulationError

PS   = 1e-12
LOAD = 0.001 * PF


def flop_behaviour():
    """A rising flip-flop with an active-low clear RESET_B on Q."""
    classes = {"CLK": PinClass("CLK", "edge_clock", 1), "D": PinClass("D", "data"),
               "RESET_B": PinClass("RESET_B", "async", 0, {"Q": 0})}
    arcs = [ArcSpec("Q", "CLK", "rising_edge", "non_unate", None, [{"D": 0, "RESET_B": 1},
                                                                   {"D": 1, "RESET_B": 1}]),
            ArcSpec("Q", "RESET_B", "clear", "positive_unate", None, [{"D": 1, "CLK": 0}]),
            ArcSpec("RESET_B", "RESET_B", "min_pulse_width", None, None, [{"D": 1, "CLK": 0}])]
    return Behaviour("made_flop", ["CLK", "D", "RESET_B"], ["Q"], classes, "ff", "D", {"Q": 1},
                     {"clear": "!RESET_B"}, arcs)


@pytest.fixture(scope="module")
def recipe():
    ctx = context("sg13g2_dfrbp_1", build=Path("/tmp/jigsaw-pulse-history"))
    return SpacedRecipe(flop_behaviour(), ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"), ctx.prepared,
                        ctx.corner, ctx.header)


def spacing_of(recipe, spacing, slew):
    bench = recipe.bench() if spacing is None else \
        SpacedRecipe(**dict(vars(recipe), spacing=spacing)).bench()
    deck, marks = bench.pulse_deck("RESET_B", 0, slew, 150 * PS, LOAD)
    returned = max(t for t, level, _ in deck.drives["CLK"].edges if level == 0)
    leading = min(t for t, _, _ in deck.drives["RESET_B"].edges)
    assert marks.edge == leading
    return leading - returned, bench


@pytest.mark.parametrize("slew", [0.01 * NS, 2.5074 * NS])
@pytest.mark.parametrize("spacing", [0.75 * NS, 3 * NS, 30 * NS])
def test_pulse_lands_at_the_asked_spacing(recipe, spacing, slew):
    found, _ = spacing_of(recipe, spacing, slew)
    assert found == pytest.approx(spacing, abs=1e-6 * PS)


@pytest.mark.parametrize("slew", [0.01 * NS, 2.5074 * NS])
def test_unset_spacing_keeps_the_stated_hold(recipe, slew):
    found, _ = spacing_of(recipe, None, slew)
    assert found == pytest.approx(method()["constraint"]["pulse_spacing_ns"] * NS, abs=1e-6 * PS)


@pytest.mark.parametrize("spacing", [0.0, -1 * NS])
def test_spacing_that_is_not_positive_fails(recipe, spacing):
    with pytest.raises(SimulationError, match="not positive"):
        spacing_of(recipe, spacing, 0.01 * NS)


def rows(short, long):
    return [Row("made_flop", "RESET_B", 0.01, 0.75, False, written=short),
            Row("made_flop", "RESET_B", 0.01, 30.0, False, written=long),
            Row("made_flop", "RESET_B", 0.01, 0.78, True, written=0.5)]


@pytest.mark.parametrize("short, long, wider", [(0.1528, 0.1540, 30.0), (0.1540, 0.1528, 0.75)])
def test_report_picks_the_history_that_needs_the_wider_pulse(short, long, wider):
    found = rows(short, long)
    assert widest([r for r in found if not r.own]).spacing == wider
    ((base, top, shift),) = shifts(found).values()
    assert top.spacing == wider
    assert shift == pytest.approx(long - short)
    assert f"the {wider:g} ns history needs the wider pulse" in verdict(found)


def test_shift_below_a_tenth_of_a_ps_is_reported_as_such():
    assert "below 0.1 ps" in verdict(rows(0.15280, 0.15285))
