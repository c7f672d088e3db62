# ------------------------------------------------------------------------------
# test_search.py   Pass-fail and pushout searches on a made-up flop
# ------------------------------------------------------------------------------

import pytest

from jigsaw.bench import Probe
from jigsaw.search import SearchError, SearchResult, limits, search

PS         = 1e-12
RESOLUTION = 1e-13
RELAXED    = 1e-9


class Flop:
    """Passes from boundary on; the delay grows as a / (offset - boundary) nears it."""

    def __init__(self, boundary, a):
        self.boundary, self.a = boundary, a
        self.offsets = []

    def __call__(self, offset):
        self.offsets.append(offset)
        if offset < self.boundary:
            return Probe(offset, False, None, RELAXED)
        if offset == self.boundary:
            return Probe(offset, True, None, RELAXED)
        return Probe(offset, True, RELAXED * (1 + self.a / (offset - self.boundary)), RELAXED)

    @property
    def pushout(self):
        # 1 + a / (offset - boundary) = 1.1
        return self.boundary + 10 * self.a


def never(offset):
    return Probe(offset, False, None, RELAXED)


def counts(flop, start):
    pass_fail = len(search(Flop(flop.boundary, flop.a), start, pushout=False).probes)
    return pass_fail, len(search(flop, start).probes) - pass_fail


# ------------------------------------------------------------------------------
# Both criteria
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("boundary, a, start", [
    (37.3 * PS, 1.7 * PS, 30 * PS),
    (-12.9 * PS, 0.83 * PS, 0.0),
    (152.1 * PS, 4.1 * PS, 170 * PS),
])
def test_boundaries_found(boundary, a, start):
    flop = Flop(boundary, a)
    result = search(flop, start)
    assert boundary <= result.pass_fail <= boundary + RESOLUTION
    assert flop.pushout <= result.pushout <= flop.pushout + RESOLUTION
    assert result.value == result.pushout
    assert [p.offset for p in result.probes] == flop.offsets
    assert result.transients == len(flop.offsets)


@pytest.mark.parametrize("start", [30 * PS, 500 * PS, 2000 * PS, -1500 * PS])
def test_transients_per_criterion(start):
    pass_fail, pushout = counts(Flop(37.3 * PS, 1.7 * PS), start)
    assert pass_fail <= 24
    assert pushout <= 24


@pytest.mark.parametrize("start", [1037.3 * PS, -962.7 * PS])
def test_far_start_widens(start):
    flop = Flop(37.3 * PS, 1.7 * PS)
    result = search(flop, start)
    assert 37.3 * PS <= result.pass_fail <= 37.3 * PS + RESOLUTION
    assert flop.pushout <= result.pushout <= flop.pushout + RESOLUTION
    assert max(abs(o - start) for o in flop.offsets[:4]) > 100 * PS


def test_flat_delay_gives_pushout_at_pass_fail():
    result = search(Flop(21.3 * PS, 0.0), 0.0)
    assert result.pushout == result.pass_fail


def test_pass_fail_only():
    result = search(Flop(37.3 * PS, 1.7 * PS), 30 * PS, pushout=False)
    assert result.pushout is None
    assert result.value == result.pass_fail


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_never_passing_fails():
    with pytest.raises(SearchError):
        search(never, 0.0)


def test_transient_limit_fails():
    settings = dict(limits(), resolution=1e-18)
    with pytest.raises(SearchError, match="24"):
        search(Flop(37.3 * PS, 1.7 * PS), 30 * PS, settings=settings)


# ------------------------------------------------------------------------------
# Result value
# ------------------------------------------------------------------------------

def test_value_is_larger_criterion():
    assert SearchResult(10 * PS, 25 * PS).value == 25 * PS
    assert SearchResult(25 * PS, 10 * PS).value == 25 * PS
    assert SearchResult(-25 * PS, -10 * PS).value == -10 * PS
    assert SearchResult(-10 * PS, None).value == -10 * PS
    with pytest.raises(SearchError):
        SearchResult(None, None).value
