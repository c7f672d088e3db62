# ------------------------------------------------------------------------------
# test_history.py   Boundaries with and without a preceding cycle
# ------------------------------------------------------------------------------

import pytest

from jigsaw.characterise import NS, PF, Recipe, families
from jigsaw.config import method
from jigsaw.workspace import context, discover
from jigsaw.search import Start, search
from jigsaw.sim import Simulator

PS    = 1e-12
SLEW  = 0.01 * NS
START = {"D setup_rising rise":           (217 * PS, 162 * PS),
         "RESET_B recovery_rising rise":  (230 * PS, 173 * PS),
         "RESET_B removal_rising rise":   (None, -171 * PS)}


@pytest.fixture(scope="module")
def bench_and_checks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("history")
    ctx = context("sg13g2_dfrbp_1", build=folder)
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.kit.spice, ctx.corner, ctx.header)
    checks = {f.name: f.check for f in families(behaviour, recipe, ctx.header)}
    return recipe.bench(), checks, Simulator(folder / "runs", ctx.kit.spiceinit, ctx.corner)


def boundary(bench_and_checks, name, preceding):
    bench, checks, simulator = bench_and_checks
    check, load = checks[name], method()["constraint"]["load_pf"] * PF
    relaxed = None
    if check["pushout"]:
        offset = bench.relaxed_offset(check, SLEW, SLEW)
        relaxed = bench.relaxed_delays(*_waves(bench, simulator, check, offset, load, preceding))

    def run(offset):
        waves, marks = _waves(bench, simulator, check, offset, load, preceding)
        return bench.check_probe(waves, marks, offset, relaxed)

    return search(run, Start(*START[name], 1 * PS), pushout=check["pushout"])


def _waves(bench, simulator, check, offset, load, preceding):
    deck, marks = bench.check_deck(check, SLEW, SLEW, offset, load, preceding)
    return simulator.run(deck), marks


def test_setup_ignores_a_preceding_cycle(bench_and_checks):
    alone = boundary(bench_and_checks, "D setup_rising rise", 0)
    after = boundary(bench_and_checks, "D setup_rising rise", 1)
    assert abs(alone.pass_fail - after.pass_fail) < 0.1 * PS
    assert abs(alone.pushout - after.pushout) < 0.1 * PS


# The clear leaves a node that settles over tens of ns, so the history of
# RESET_B moves both checks by about 4 ps. Each check keeps the history that
# gives the later release.
def test_recovery_is_later_from_the_operating_point(bench_and_checks):
    alone = boundary(bench_and_checks, "RESET_B recovery_rising rise", 0)
    after = boundary(bench_and_checks, "RESET_B recovery_rising rise", 1)
    assert alone.value > after.value + 1 * PS


def test_removal_is_later_after_a_preceding_cycle(bench_and_checks):
    alone = boundary(bench_and_checks, "RESET_B removal_rising rise", 0)
    after = boundary(bench_and_checks, "RESET_B removal_rising rise", 1)
    assert after.value > alone.value + 1 * PS
    assert method()["constraint"]["removal_preceding_cycles"] == 1
