# ------------------------------------------------------------------------------
# test_search_flat.py   Pushout crossings on flat and steep curves
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from jigsaw.bench import Probe
from jigsaw.search import SearchError, Start, search
from test_search import RELAXED, Flop, LogFlop, Regenerating, dfrbp2_setup_fall

PS       = 1e-12
CROSSING = 73.4 * PS


class Line:
    """A pushout ratio falling in a straight line through the target, with the pass-fail
    boundary 150 ps below, and the delay scaled by 1 + noise * a normal draw.

    With a seed of its own the draw follows the offset, as a simulator repeats itself on
    one deck; with an rng it is fresh on each probe.
    """

    def __init__(self, shift_ps, noise=0.0, rng=None, seed=None):
        self.slope = 1e-3 * 1.1 / (shift_ps * PS)
        self.noise, self.rng, self.seed = noise, rng, seed
        self.boundary = CROSSING - 150 * PS

    def draw(self, offset):
        if self.seed is not None:
            return np.random.default_rng([self.seed, round(offset / 1e-17) + 10**9]).normal()
        return self.rng.normal() if self.rng is not None else 0.0

    def __call__(self, offset):
        if offset <= self.boundary:
            return Probe(offset, False, None, RELAXED)
        ratio = max(1.1 + self.slope * (CROSSING - offset), 1.0)
        return Probe(offset, True, RELAXED * ratio * (1 + self.noise * self.draw(offset)), RELAXED)


# ------------------------------------------------------------------------------
# Flat curves
# ------------------------------------------------------------------------------

# The noise moves the crossing of one probe by 3.7 ps, 0.01 of ratio over 27 ps
FLAT_SHIFT = 3.7


def test_flat_crossing_repeats_over_noise_seeds():
    found = [search(Line(FLAT_SHIFT, 1e-3, np.random.default_rng(seed)),
                    Start(CROSSING, None, 0.5 * PS)).pushout for seed in range(10)]
    assert max(found) - min(found) <= 0.1 * PS


# ------------------------------------------------------------------------------
# Steep curves, against their results and counts
# ------------------------------------------------------------------------------

# The results lie on the 1 fs offset grid; before it, each lay less than half a grid step
# from these, with the same counts

STEEP = {
    "hyperbolic": (lambda: Flop(37.3 * PS, 1.7 * PS), 0.4, 0.5,
                   54.332, {"pushout": 4, "pass_fail": 7}),
    "hyperbolic close": (lambda: Flop(-12.9 * PS, 0.83 * PS), -0.7, 0.5,
                         -4.539, {"pushout": 6, "pass_fail": 9}),
    "logarithmic close": (lambda: LogFlop(-31.7 * PS, 3.0 * PS), -0.2, 0.5,
                          -28.660, {"pushout": 4, "pass_fail": 5}),
    "dfrbp2 setup fall": (dfrbp2_setup_fall, -44.0, 0.3,
                          173.467, {"pushout": 12, "pass_fail": 5}),
}


@pytest.mark.parametrize("name", STEEP)
def test_steep_curve_keeps_result_and_count(name):
    make, error, half, pushout, counts = STEEP[name]
    flop = make()
    pass_fail = None if name == "dfrbp2 setup fall" else flop.boundary - error * PS
    result = search(flop, Start(flop.pushout + error * PS, pass_fail, half * PS))
    assert result.pushout == pytest.approx(pushout * PS, abs=1e-6 * PS)
    assert result.counts == counts


def test_steep_far_start_keeps_result_and_count():
    flop = Flop(37.3 * PS, 1.7 * PS)
    result = search(flop, Start(flop.pushout + 600 * PS, None, 0.3 * PS))
    assert result.pushout == pytest.approx(54.302 * PS, abs=1e-6 * PS)
    assert result.counts == {"pushout": 21, "pass_fail": 9}


def test_newton_start_keeps_result_and_count():
    flop = Regenerating(40.0 * PS, 0.12 * RELAXED, 1.5)
    result = search(flop, Start(flop.pushout + 1 * PS, None, 0.5 * PS, flop.slope()))
    assert result.pushout == pytest.approx(68.109 * PS, abs=1e-6 * PS)
    assert result.counts == {"pushout": 3, "pass_fail": 14}


# ------------------------------------------------------------------------------
# Garbled probes
# ------------------------------------------------------------------------------

def test_not_a_number_delay_fails():
    line = Line(FLAT_SHIFT)

    def garbled(offset):
        probe = line(offset)
        return Probe(offset, probe.passed, math.nan if probe.passed else None, RELAXED)

    with pytest.raises(SearchError, match="nan"):
        search(garbled, Start(CROSSING, None, 0.5 * PS))


def test_not_a_number_on_a_late_probe_fails():
    line, seen = Line(FLAT_SHIFT), []

    def garbled(offset):
        seen.append(offset)
        probe = line(offset)
        if len(seen) == 8:
            return Probe(offset, True, math.nan, RELAXED)
        return probe

    with pytest.raises(SearchError, match="nan"):
        search(garbled, Start(CROSSING, None, 0.5 * PS))


def test_passing_probes_without_a_delay_fail():
    with pytest.raises(SearchError, match="no passing offset"):
        search(lambda offset: Probe(offset, True, None, RELAXED), Start(CROSSING, None, 0.5 * PS))
