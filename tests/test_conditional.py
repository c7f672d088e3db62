# ------------------------------------------------------------------------------
# test_conditional.py   Clear and preset tables in their own side states
# ------------------------------------------------------------------------------

import pytest

from jigsaw import ROOT
from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.characterise import Recipe, TableFailure, families, run_family
from jigsaw.discovery import conditional_arcs
from jigsaw.flow import unseen_one
from jigsaw.workspace import context
from planted import run_planted

PATCH = ROOT / "tests" / "faults" / "slowest_state_unseen.patch"

# Delay and slew of each side state, in ns, all different and none the slowest twice
STATES = {(0, 0): (0.210, 0.031), (0, 1): (0.250, 0.027), (1, 0): (0.190, 0.045),
          (1, 1): (0.230, 0.038)}


def flop_behaviour():
    """A rising flip-flop whose active-low clear forces Q low and Q_N high."""
    classes = {"CLK": PinClass("CLK", "edge_clock", 1), "D": PinClass("D", "data"),
               "RESET_B": PinClass("RESET_B", "async", 0, {"Q": 0, "Q_N": 1})}
    every = [{"CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1)]
    running = [{"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}]
    arcs = conditional_arcs([
        ArcSpec("Q", "CLK", "rising_edge", "non_unate", None, running),
        ArcSpec("Q_N", "CLK", "rising_edge", "non_unate", None, running),
        ArcSpec("Q", "RESET_B", "clear", "positive_unate", None, every),
        ArcSpec("Q_N", "RESET_B", "preset", "negative_unate", None, every)])
    return Behaviour("made_flop", ["CLK", "D", "RESET_B"], ["Q", "Q_N"], classes, "ff", "D",
                     {"Q": 1, "Q_N": -1}, {"clear": "!RESET_B"}, arcs)


class Pool:
    """Answers each asynchronous task with its side state's delays, with no ngspice."""

    def __init__(self):
        self.sides = []

    def run(self, tasks, each=None):
        results = []
        for function, (recipe, pin, side, slew, load) in tasks:
            self.sides.append(dict(side))
            delay, edge = STATES[(side["CLK"], side["D"])]
            results.append(({"Q": {"fall": (delay * 1e-9, edge * 1e-9)},
                             "Q_N": {"rise": (delay * 1.2e-9, edge * 1.1e-9)}}, None, 1))
        return results


def own(key):
    """The value that a conditional table must hold, from its when."""
    output, name, when = key
    levels = {term.lstrip("!"): int(not term.startswith("!")) for term in when.split("&")}
    delay, edge = STATES[(levels["CLK"], levels["D"])]
    value = delay if name.startswith("cell_") else edge
    return value * (1.2 if output == "Q_N" and name.startswith("cell_") else
                    1.1 if output == "Q_N" else 1.0)


@pytest.fixture(scope="module")
def family(tmp_path_factory):
    ctx = context("sg13g2_dfrbp_1", build=tmp_path_factory.mktemp("conditional"))
    recipe = Recipe(flop_behaviour(), ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
                    ctx.prepared, ctx.corner, ctx.header)
    (found,) = [f for f in families(recipe.behaviour, recipe, ctx.header)
                if f.name == "RESET_B to outputs"]
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_one_table_pair_for_each_state(family):
    whens = sorted({key[2] for key in family.tables})
    assert whens == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    assert sorted({key[:2] for key in family.tables}) == [
        ("Q", "cell_fall"), ("Q", "fall_transition"), ("Q_N", "cell_rise"), ("Q_N", "rise_transition")]
    assert all(address[3] == key[2] for key, address in family.tables.items())


def test_each_table_holds_its_own_state(family):
    pool = Pool()
    outcome = run_family(pool, family, refined=False)
    assert outcome.error is None
    for key in family.tables:
        values = outcome.grid.table(key).values
        assert values.min() == pytest.approx(own(key)) and values.max() == pytest.approx(own(key))
    assert len(pool.sides) == 4 * len(outcome.grid.points())


def test_unseen_points_run_in_their_own_state(family):
    pool = Pool()
    outcome = run_family(pool, family, refined=False)
    errors, transients = unseen_one(pool, outcome, family)
    assert transients == 4 * 8
    for key in family.tables:
        assert [direct for _, _, direct, _ in errors[key].rows] == pytest.approx([own(key)] * 8)
        assert errors[key].worst == pytest.approx(0.0, abs=1e-9)


def test_state_without_its_output_fails(family):
    with pytest.raises(TableFailure, match="side state .* gave no Q_N cell_rise"):
        family.combine([{"Q": {"fall": (1e-10, 3e-11)}}] * 4, list(family.tables))


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_unseen_points_in_the_slowest_state_fail_the_test(tmp_path):
    done = run_planted(PATCH, __file__, "test_unseen_points_run_in_their_own_state", tmp_path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "1 failed" in done.stdout, done.stdout
