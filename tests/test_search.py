# ------------------------------------------------------------------------------
# test_search.py   Pass-fail and pushout searches on made-up flops
# ------------------------------------------------------------------------------

import math

import pytest

from jigsaw.bench import Probe
from jigsaw import search as search_module
from jigsaw.config import ConfigError
from jigsaw.search import Criterion, SearchError, SearchResult, Start, limits, on_grid, search

PS         = 1e-12
RESOLUTION = 1e-13
RELAXED    = 1e-9


class Flop:
    """Passes from boundary on; the delay grows as a / (offset - boundary) nears it."""

    def __init__(self, boundary, a):
        self.boundary, self.a = boundary, a
        self.offsets = []

    def ratio(self, offset):
        return 1 + self.a / (offset - self.boundary)

    def __call__(self, offset):
        self.offsets.append(offset)
        if offset <= self.boundary:
            return Probe(offset, False, None, RELAXED)
        return Probe(offset, True, RELAXED * self.ratio(offset), RELAXED)

    @property
    def pushout(self):
        return self.boundary + 10 * self.a


class LogFlop(Flop):
    """The delay rises as the logarithm of the margin, from reach above the boundary down."""

    def __init__(self, boundary, gap, slope=0.05):
        super().__init__(boundary, 0.0)
        self.slope = slope
        self.reach = gap * math.exp(0.1 / slope)
        self.gap = gap

    def ratio(self, offset):
        return 1 + self.slope * max(math.log(self.reach / (offset - self.boundary)), 0.0)

    @property
    def pushout(self):
        return self.boundary + self.gap


def never(offset):
    return Probe(offset, False, None, RELAXED)


def found_right(result, flop):
    assert flop.boundary < result.pass_fail <= flop.boundary + RESOLUTION
    assert flop.pushout <= result.pushout <= flop.pushout + RESOLUTION


# ------------------------------------------------------------------------------
# Both criteria
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flop, error", [
    (Flop(37.3 * PS, 1.7 * PS), 0.4 * PS),
    (Flop(-12.9 * PS, 0.83 * PS), -0.7 * PS),
    (LogFlop(152.1 * PS, 21.4 * PS), 0.3 * PS),
    (LogFlop(-31.7 * PS, 3.0 * PS), -0.2 * PS),
])
def test_boundaries_found_from_near_predictions(flop, error):
    start = Start(flop.pushout + error, flop.boundary - error, 0.5 * PS)
    result = search(flop, start)
    found_right(result, flop)
    assert result.value == result.pushout
    assert [p.offset for p in result.probes] == flop.offsets
    assert result.transients <= 11


def test_logarithmic_rise_with_prediction_on_relaxed_side():
    """3 ps between the criteria and a prediction 6 ps high, where a free secant overshoots."""
    flop = LogFlop(84.6 * PS, 3.0 * PS)
    result = search(flop, Start(flop.pushout + 6 * PS, flop.boundary + 6 * PS, 1.0 * PS))
    found_right(result, flop)
    assert result.transients <= 24


def test_prediction_past_the_boundary():
    flop = LogFlop(84.6 * PS, 3.0 * PS)
    result = search(flop, Start(flop.boundary - 5 * PS, flop.boundary - 8 * PS, 1.0 * PS))
    found_right(result, flop)
    assert flop.offsets[0] < flop.boundary


@pytest.mark.parametrize("distance", [300 * PS, -300 * PS])
def test_bracket_without_crossing_widens(distance):
    flop = Flop(37.3 * PS, 1.7 * PS)
    result = search(flop, Start(flop.pushout + distance, flop.boundary + distance, 1.0 * PS))
    found_right(result, flop)
    assert max(abs(o - flop.offsets[0]) for o in flop.offsets) > 100 * PS


def test_probe_with_no_output_edge_is_a_failing_probe():
    flop = Flop(37.3 * PS, 1.7 * PS)
    result = search(flop, Start(20 * PS, 20 * PS, 1.0 * PS))
    assert any(p.delay is None for p in result.probes)
    found_right(result, flop)


def test_flat_delay_gives_pushout_at_pass_fail():
    result = search(Flop(21.3 * PS, 0.0), Start(0.0, 0.0, 1.0 * PS))
    assert result.pushout == result.pass_fail


@pytest.mark.parametrize("guess", [30 * PS, 45 * PS])
def test_pass_fail_only(guess):
    flop = Flop(37.3 * PS, 1.7 * PS)
    result = search(flop, Start(None, guess, 1.0 * PS), pushout=False)
    assert result.pushout is None
    assert result.value == result.pass_fail
    assert flop.boundary < result.pass_fail <= flop.boundary + RESOLUTION


# ------------------------------------------------------------------------------
# Far starts
# ------------------------------------------------------------------------------

CAP = limits()["max_transients"]


def dfrbp2_setup_fall():
    """A logarithmic stand-in for sg13g2_dfrbp_2 D setup_rising fall at 14.5 ps of D slew
    and 69.7 ps of clock slew: the pushout boundary at 173.4 ps and a ratio of 1.114 at
    169.9 ps. The pass-fail boundary, 132.5 ps, is chosen."""
    return LogFlop(132.5 * PS, 40.9 * PS, 0.16)


FAR_CURVES = {"logarithmic": dfrbp2_setup_fall, "hyperbolic": lambda: Flop(37.3 * PS, 1.7 * PS)}


def within_cap(result):
    assert all(count <= CAP for count in result.counts.values()), result.counts


@pytest.mark.parametrize("pass_fail", [None, 125 * PS])
def test_far_start_on_the_tight_side(pass_fail):
    """44 ps below the pushout boundary from a first step of 0.3 ps, where the secant
    through the delays falls short of each widening step."""
    flop = dfrbp2_setup_fall()
    assert flop.ratio(169.9 * PS) == pytest.approx(1.114, abs=1e-3)
    result = search(flop, Start(129.4 * PS, pass_fail, 0.3 * PS))
    found_right(result, flop)
    within_cap(result)

    # both criteria and the relaxed deck
    assert result.transients + 1 <= CAP


@pytest.mark.parametrize("curve", FAR_CURVES)
@pytest.mark.parametrize("distance", [300 * PS, 600 * PS])
def test_far_start_on_the_relaxed_side(curve, distance):
    flop = FAR_CURVES[curve]()
    result = search(flop, Start(flop.pushout + distance, None, 0.3 * PS))
    found_right(result, flop)
    within_cap(result)


@pytest.mark.parametrize("curve", FAR_CURVES)
def test_start_at_the_tight_end_of_the_deck(curve):
    """-2.5 ns, which a deck of large slews still holds, over 2.5 ns below the boundaries."""
    flop = FAR_CURVES[curve]()
    result = search(flop, Start(-2.5e-9, None, 0.3 * PS))
    found_right(result, flop)
    within_cap(result)


def test_open_bracket_widens_up_to_the_transient_count():
    offsets = []

    def fails(offset):
        offsets.append(offset)
        return never(offset)

    with pytest.raises(SearchError, match="no passing offset"):
        search(fails, Start(0.0, 0.0, 0.3 * PS))
    assert len(offsets) == CAP


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_never_passing_fails():
    with pytest.raises(SearchError, match="no passing offset"):
        search(never, Start(0.0, 0.0, 1.0 * PS))


def test_transient_limit_fails():
    settings = dict(limits(), resolution=1e-30)
    with pytest.raises(SearchError, match="24"):
        search(Flop(37.3 * PS, 1.7 * PS), Start(30 * PS, 30 * PS, 1.0 * PS), settings=settings)


def test_no_start_fails():
    with pytest.raises(SearchError, match="no start"):
        search(Flop(37.3 * PS, 1.7 * PS), Start(None, None, 1.0 * PS))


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


# ------------------------------------------------------------------------------
# Curve shape carried from solved neighbours
# ------------------------------------------------------------------------------

class Regenerating(Flop):
    """Delay = relaxed level - tau ln(margin / 1 ps), never below the relaxed delay,
    so tau is exact and the pushout target sits at a known margin."""

    def __init__(self, boundary, tau, level):
        super().__init__(boundary, 0.0)
        self.tau, self.level = tau, level

    def ratio(self, offset):
        return max(self.level - self.tau / RELAXED * math.log((offset - self.boundary) / PS), 1.0)

    @property
    def pushout(self):
        return self.boundary + PS * math.exp((self.level - 1.1) * RELAXED / self.tau)

    def slope(self):
        return -self.tau / RELAXED / (self.pushout - self.boundary)


def test_slope_and_tau_read_from_probes_by_hand():
    """Two probes 1 ps apart: slope is the ratio change over them, tau the delay change
    over the log of the margins, each against a hand figure."""
    probes = [Probe(5 * PS, True, 1.2 * RELAXED, RELAXED), Probe(6 * PS, True, 1.1 * RELAXED, RELAXED),
              Probe(0.0, False, None, RELAXED)]
    result = SearchResult(0.05 * PS, 6 * PS, probes)
    assert result.slope == pytest.approx(-0.1 / PS)
    # margins from the boundary less half the resolution, 0.05 - 0.05 ps: 5 and 6 ps
    assert result.tau == pytest.approx(0.1 * RELAXED / math.log(6 / 5))
    assert SearchResult(0.05 * PS, None, probes).slope is None
    assert SearchResult(None, 6 * PS, probes).tau is None


def test_tau_needs_two_probes_in_its_margin_band():
    # one probe 0.2 ps above the boundary is below the 0.3 ps band, so one is left
    probes = [Probe(0.25 * PS, True, 3 * RELAXED, RELAXED), Probe(2 * PS, True, 2 * RELAXED, RELAXED)]
    assert SearchResult(0.05 * PS, None, probes).tau is None


@pytest.mark.parametrize("error", [1 * PS, 3 * PS, -3 * PS])
def test_newton_step_from_the_predicted_slope_saves_probes(error):
    flop = Regenerating(40.0 * PS, 0.12 * RELAXED, 1.5)
    without = search(flop, Start(flop.pushout + error, None, 0.5 * PS))
    flop2 = Regenerating(40.0 * PS, 0.12 * RELAXED, 1.5)
    with_slope = search(flop2, Start(flop2.pushout + error, None, 0.5 * PS, flop2.slope()))
    found_right(with_slope, flop2)
    assert with_slope.counts["pushout"] < without.counts["pushout"]


@pytest.mark.parametrize("sign", [1, -1])
def test_margin_law_from_tau_finds_pass_fail_in_fewer_probes(sign):
    """A pass-fail prediction 2 ps off on either side, with and without tau."""
    counts = {}
    for tau in (None, 0.12 * RELAXED):
        flop = Regenerating(40.0 * PS, 0.12 * RELAXED, 1.5)
        start = Start(None, flop.boundary + sign * 2 * PS, 0.2 * PS, None, tau)
        result = search(flop, start, pushout=False)
        assert flop.boundary < result.pass_fail <= flop.boundary + RESOLUTION
        counts[tau] = result.counts["pass_fail"]
    assert counts[0.12 * RELAXED] <= counts[None]


def test_margin_law_with_a_wrong_tau_still_converges():
    """tau three times too large or too small only slows the search."""
    for tau in (0.04 * RELAXED, 0.36 * RELAXED):
        flop = Regenerating(-12.0 * PS, 0.12 * RELAXED, 1.5)
        result = search(flop, Start(None, flop.boundary + 5 * PS, 0.2 * PS, None, tau), pushout=False)
        assert flop.boundary < result.pass_fail <= flop.boundary + RESOLUTION


def test_margin_law_with_tau_six_times_too_small_converges():
    """A gated clock whose delay grows far more slowly than the neighbours' tau says:
    each law step lands just short of the boundary it predicts, so the steps shrink."""
    flop = Regenerating(-20.0 * PS, 0.12 * RELAXED, 1.5)
    try:
        result = search(flop, Start(None, flop.boundary + 2 * PS, 0.2 * PS, None, 0.02 * RELAXED),
                        pushout=False)
    except SearchError as error:
        result = None
        stopped = str(error)
    assert result is not None, f"the search stopped: {stopped}"
    assert flop.boundary < result.pass_fail <= flop.boundary + RESOLUTION


# ------------------------------------------------------------------------------
# Offset grid
# ------------------------------------------------------------------------------

FS = 1e-15


class LastBits:
    """The flop's delays scaled by 1 + scale, as a second engine's differ in their last bits."""

    def __init__(self, flop, scale):
        self.flop, self.scale = flop, scale

    def __call__(self, offset):
        found = self.flop(offset)
        if found.delay is None:
            return found
        return Probe(found.offset, found.passed, found.delay * (1 + self.scale), found.relaxed)


@pytest.mark.parametrize("scale", [1e-13, -1e-13])
@pytest.mark.parametrize("boundary_ps", [-319.1, -12.0, 40.0, 301.23])
def test_delays_differing_in_their_last_bits_give_the_same_probes(scale, boundary_ps):
    """Two engines' delays differ by about 1e-22 s: the searches run the same probes
    and find the same values, with the law steps and the pushout's secant steps that
    take their offsets from the delays."""
    found = []
    for noise in (0.0, scale):
        flop = Regenerating(boundary_ps * PS, 0.12 * RELAXED, 1.5)
        start = Start(flop.pushout + 1.3 * PS, flop.boundary + 1.7 * PS, 0.5 * PS, None, 0.12 * RELAXED)
        result = search(LastBits(flop, noise), start)
        found.append((flop.offsets, result.pass_fail, result.pushout))
    assert found[0] == found[1]
    assert all(on_grid(offset, FS) == offset for offset in found[0][0])


def test_offsets_go_to_the_nearest_grid_point():
    assert on_grid(1.4999 * FS, FS) == on_grid(1.0 * FS, FS)
    assert on_grid(1.5001 * FS, FS) == on_grid(2.0 * FS, FS)
    assert on_grid(-1.4999 * FS, FS) == on_grid(-1.0 * FS, FS)
    assert on_grid(-1.5001 * FS, FS) == on_grid(-2.0 * FS, FS)
    assert on_grid(-319.0029511662857 * PS, FS) == pytest.approx(-319.003 * PS, abs=1e-24)


def bracket(low, high):
    """A pass-fail criterion whose probes so far fail at low and pass at high."""
    ran = []

    def run(offset):
        ran.append(offset)
        return Probe(offset, offset >= high, RELAXED, RELAXED)

    probes = [Probe(low, False, None, RELAXED), Probe(high, True, RELAXED, RELAXED)]
    return Criterion(run, probes, limits(), lambda p: p.passed), ran


def test_bracket_one_resolution_wide_closes_whatever_its_last_bits():
    """-319.103 ps and -319.003 ps, as the search placed them, lie 1e-13 s apart give or
    take a bit; the bracket closes either way, with no probe."""
    low = -301.47095116628573 * PS - 17.632 * PS
    high = low + 0.1 * PS
    for width in (high - low, RESOLUTION * (1 + 1e-12), RESOLUTION * (1 - 1e-12)):
        criterion, ran = bracket(low, low + width)
        assert criterion.find(None, 0.2 * PS) == low + width
        assert ran == []


def test_bracket_one_grid_step_past_the_resolution_probes_again():
    low = -319.103 * PS
    criterion, ran = bracket(low, low + RESOLUTION + FS)
    criterion.find(None, 0.2 * PS)
    assert len(ran) == 1


@pytest.mark.parametrize("grid", [0.0, -1.0, 10.001, "1", True, None])
def test_garbled_or_missing_offset_grid_fails(monkeypatch, grid):
    settings = {**search_module.method(), "constraint": dict(search_module.method()["constraint"])}
    if grid is None:
        del settings["constraint"]["offset_grid_fs"]
    else:
        settings["constraint"]["offset_grid_fs"] = grid
    monkeypatch.setattr(search_module, "method", lambda: settings)
    with pytest.raises(ConfigError, match="offset_grid_fs"):
        limits()


def test_offset_grid_of_a_tenth_of_the_resolution_is_allowed(monkeypatch):
    settings = {**search_module.method(), "constraint": dict(search_module.method()["constraint"])}
    settings["constraint"]["offset_grid_fs"] = 10.0
    monkeypatch.setattr(search_module, "method", lambda: settings)
    assert limits()["grid"] == pytest.approx(10 * FS)
