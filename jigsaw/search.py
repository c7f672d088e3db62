# ------------------------------------------------------------------------------
# search.py   Pass-fail and pushout constraint searches
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from jigsaw.config import accuracy, method

PS = 1e-12


class SearchError(RuntimeError):
    pass


@dataclass
class SearchResult:
    """Smallest passing offsets by each criterion, in seconds, and the probes run."""

    pass_fail: float | None
    pushout: float | None
    probes: list = field(default_factory=list)

    @property
    def transients(self):
        return len(self.probes)

    @property
    def value(self):
        values = [v for v in (self.pass_fail, self.pushout) if v is not None]
        if not values:
            raise SearchError("the search found no value")
        return max(values)


def limits():
    settings, bounds = method()["constraint"], accuracy()["constraints"]
    return {
        "resolution": bounds["resolution_ps"] * PS,
        "max_transients": bounds["max_transients"],
        "pushout": 1 + bounds["pushout_pct"] / 100,
        "bracket": settings["bracket_ps"] * PS,
        "widen": settings["widen_factor"],
        "widenings": settings["max_widenings"],
    }


def search(run, start, pushout=True, bracket=None, settings=None, pushout_start=None):
    """Search the constraint offset; larger offsets are easier.

    run(offset) returns a Probe. The pass-fail boundary is bracketed around
    start and bisected. The pushout boundary then bisects until both ends
    carry a delay and finishes by the Illinois form of the secant method.
    Both stop at the resolution, and a search that reaches the transient
    count yields no value.
    """
    settings = settings or limits()
    half = bracket if bracket is not None else settings["bracket"]
    probes = []
    counted = [0]

    def probe(offset):
        if counted[0] >= settings["max_transients"]:
            raise SearchError(f"search stopped on the count of {settings['max_transients']} transients")
        counted[0] += 1
        result = run(offset)
        probes.append(result)
        return result

    low, high = _bracket(probe, start, half, settings, lambda p: p.passed)
    low, high = _bisect(probe, low, high, settings["resolution"], lambda p: p.passed)
    pass_fail = high.offset
    if not pushout:
        return SearchResult(pass_fail, None, probes)

    # pushout search, its own count, bracketed from the probes so far
    target = settings["pushout"]
    counted[0] = 0

    def passes(p):
        return p.passed and p.pushout_ratio is not None and p.pushout_ratio <= target

    if passes(high):
        return SearchResult(pass_fail, pass_fail, probes)
    failing = [p for p in probes if p.offset >= pass_fail and not passes(p)]
    low = max(failing, key=lambda p: p.offset)
    if pushout_start is not None and pushout_start - half > low.offset + settings["resolution"]:
        low, high = _bracket(probe, pushout_start, half, settings, passes, probe(pushout_start - half))
    else:
        later = [p for p in probes if p.offset > low.offset and passes(p)]
        if later:
            high = min(later, key=lambda p: p.offset)
        else:
            centre = max(pushout_start or 0.0, low.offset + half)
            low, high = _bracket(probe, centre, half, settings, passes, low)
    low, high = _secant(probe, low, high, settings["resolution"], target, passes)
    return SearchResult(pass_fail, high.offset, probes)


def _bracket(probe, centre, half, settings, passes, known_low=None):
    low = known_low or probe(centre - half)
    if passes(low):
        for _ in range(settings["widenings"]):
            half *= settings["widen"]
            high, low = low, probe(low.offset - half)
            if not passes(low):
                return low, high
        raise SearchError("no failing offset found below the start")
    high = probe(max(centre + half, low.offset + half))
    for _ in range(settings["widenings"]):
        if passes(high):
            return low, high
        half *= settings["widen"]
        low, high = high, probe(high.offset + half)
    if passes(high):
        return low, high
    raise SearchError("no passing offset found above the start")


def _bisect(probe, low, high, resolution, passes):
    while high.offset - low.offset > resolution:
        middle = probe(0.5 * (low.offset + high.offset))
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def _secant(probe, low, high, resolution, target, passes):
    """Bisect until both ends have a delay, then the Illinois form of regula falsi.

    The pushout ratio curves sharply near the pass-fail edge, so a plain
    regula falsi keeps that end for many steps. Halving the stale end's
    weight moves the estimate across the root, and an estimate within the
    resolution of an end is placed just past it to close the bracket.
    """
    weights = {"low": 1.0, "high": 1.0}
    last = None
    while high.offset - low.offset > resolution:
        if low.pushout_ratio is None or high.pushout_ratio is None:
            offset = 0.5 * (low.offset + high.offset)
        else:
            f_low = (low.pushout_ratio - target) * weights["low"]
            f_high = (high.pushout_ratio - target) * weights["high"]
            offset = high.offset - f_high * (high.offset - low.offset) / (f_high - f_low)
            offset = _inside(offset, low.offset, high.offset, resolution)
        middle = probe(offset)
        side = "high" if passes(middle) else "low"
        if side == "high":
            high = middle
        else:
            low = middle
        weights[side] = 1.0
        if side == last:
            other = "low" if side == "high" else "high"
            weights[other] *= 0.5
        last = side
    return low, high


def _inside(offset, low, high, resolution):
    """Keep an estimate inside the bracket, and just past an end it nearly meets."""
    reach = 0.9 * resolution
    if high - low <= 2 * reach:
        return 0.5 * (low + high)
    if offset - low < reach:
        return low + reach
    if high - offset < reach:
        return high - reach
    return offset
