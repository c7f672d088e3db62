# ------------------------------------------------------------------------------
# search.py   Pass-fail and pushout constraint searches
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from jigsaw.config import ConfigError, accuracy, method

PS = 1e-12
FS = 1e-15

# The margin from the pass-fail boundary within which the delay follows the logarithmic law
LAW_MARGIN_PS = 10.0


class SearchError(RuntimeError):
    pass


@dataclass
class SearchResult:
    """Smallest passing offsets by each criterion, in seconds, and the probes run."""

    pass_fail: float | None
    pushout: float | None
    probes: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)

    @property
    def transients(self):
        return len(self.probes)

    @property
    def slope(self):
        """Change of the pushout ratio per second at the pushout boundary, from the
        two probes with delays nearest it, or None."""
        if self.pushout is None:
            return None
        delayed = sorted((p for p in self.probes if _ratio(p) is not None),
                         key=lambda p: abs(p.offset - self.pushout))[:2]
        if len(delayed) < 2 or delayed[0].offset == delayed[1].offset:
            return None
        (x1, r1), (x2, r2) = [(p.offset, _ratio(p)) for p in delayed]
        return (r1 - r2) / (x1 - x2)

    @property
    def tau(self):
        """Time constant of delay = a - tau ln(offset - pass_fail), from the two passing
        probes nearest the boundary whose margins are 0.3 to 10 ps, or None."""
        if self.pass_fail is None:
            return None
        edge = self.pass_fail - 0.5 * accuracy()["constraints"]["resolution_ps"] * PS
        near = sorted((p for p in self.probes if p.passed and p.delay is not None
                       and 0.3 * PS <= p.offset - edge <= LAW_MARGIN_PS * PS),
                      key=lambda p: p.offset)[:2]
        if len(near) < 2 or near[0].offset == near[1].offset:
            return None
        (x1, d1), (x2, d2) = [(p.offset - edge, p.delay) for p in near]
        tau = (d1 - d2) / math.log(x2 / x1)
        return tau if tau > 0 else None

    @property
    def value(self):
        values = [v for v in (self.pass_fail, self.pushout) if v is not None]
        if not values:
            raise SearchError("the search found no value")
        return max(values)


@dataclass
class Start:
    """Where each criterion's search begins, in seconds, and its first step.

    pushout and pass_fail are predictions; a missing one is taken from the
    other. half is the first step away from the prediction. slope, where a
    solved neighbour gives it, is the change of the pushout ratio per second
    of offset at that neighbour's boundary, for a Newton step from the first
    probe. tau, where solved neighbours give it, is the time constant of the
    logarithmic rise of the output delay next to the pass-fail boundary.
    """

    pushout: float | None
    pass_fail: float | None
    half: float
    slope: float | None = None
    tau: float | None = None


def limits():
    settings, bounds = method()["constraint"], accuracy()["constraints"]
    grid = settings.get("offset_grid_fs")
    if not isinstance(grid, (int, float)) or isinstance(grid, bool) or \
            not 0 < grid <= bounds["resolution_ps"] * 1e3 / 10:
        raise ConfigError(f"spec/method.toml [constraint] offset_grid_fs is {grid!r}; it must be "
                          f"above zero and at most a tenth of the resolution")
    return {
        "resolution": bounds["resolution_ps"] * PS,
        "max_transients": bounds["max_transients"],
        "pushout": 1 + bounds["pushout_pct"] / 100,
        "widen": settings["widen_factor"],
        "pass_fail_step": settings["pass_fail_step_ps"] * PS,
        "pass_fail_widen": settings["pass_fail_widen_factor"],
        "aim_past": settings["aim_past_share"] * bounds["resolution_ps"] * PS,
        "grid": grid * FS,
    }


def search(run, start, pushout=True, settings=None):
    """Search the constraint offset; larger offsets are easier.

    run(offset) returns a Probe. With pushout, the pushout boundary is found
    first, from its prediction, and every probe of it also bounds the
    pass-fail boundary. Each criterion stops at the resolution, and a
    criterion that reaches the transient count yields no value.
    """
    settings = settings or limits()
    probes = []
    target = settings["pushout"]

    def passes_pushout(p):
        return p.passed and p.pushout_ratio is not None and p.pushout_ratio <= target

    found, counts = None, {}
    if pushout:
        first = start.pushout if start.pushout is not None else start.pass_fail
        criterion = Criterion(run, probes, settings, passes_pushout, target, start.slope)
        found = criterion.find(first, start.half)
        counts["pushout"] = criterion.count

    # Pass-fail lies below the pushout result by about the predicted gap, and a
    # known gap starts it with the pass-fail step, a power of two times the resolution
    guess, step = start.pass_fail, start.half
    if found is not None:
        known = None not in (start.pushout, start.pass_fail)
        gap = start.pushout - start.pass_fail if known else 0.0
        guess = found - max(gap, 0.0)
        if known:
            step = settings["pass_fail_step"]
    criterion = Criterion(run, probes, settings, lambda p: p.passed, tau=start.tau)
    pass_fail = criterion.find(guess, step)
    counts["pass_fail"] = criterion.count

    # A pushout boundary below the pass-fail one means the delay grew by less than the target
    if found is not None:
        found = max(found, pass_fail)
    return SearchResult(pass_fail, found, probes, counts)


class Criterion:
    """One boundary search over a bracket that every probe narrows.

    A probe that passes bounds the relaxed side and one that fails bounds the
    tight side, whether it was run for this criterion or an earlier one.
    With a target, a secant step (Illinois) is taken only between two probes
    that both carry a delay, and near a failing probe the step follows the
    logarithmic rise of the delay; every step is clamped inside the bracket.
    Every probe lies on the offset grid, and bracket widths are counted in
    its steps.
    """

    def __init__(self, run, probes, settings, passes, target=None, slope=None, tau=None):
        self.run, self.probes, self.settings = run, probes, settings
        self.passes, self.target, self.slope, self.tau = passes, target, slope, tau
        self.count = 0
        self.law_short = False
        self.weights = {"low": 1.0, "high": 1.0}
        self.last, self.streak = None, 0

    def ends(self):
        """Bracket ends from every probe so far.

        A failing probe above the lowest passing one is left out, so that
        solver noise at the last digits cannot undo the bracket.
        """
        high = min((p for p in self.probes if self.passes(p)), key=lambda p: p.offset,
                   default=None)
        low = max((p for p in self.probes if not self.passes(p)
                   and (high is None or p.offset < high.offset)),
                  key=lambda p: p.offset, default=None)
        return low, high

    def probe(self, offset):
        if self.count >= self.settings["max_transients"]:
            raise SearchError(f"search stopped on the count of {self.settings['max_transients']} "
                              f"transients")
        self.count += 1
        found = self.run(on_grid(offset, self.settings["grid"]))
        ratio = found.pushout_ratio
        if found.passed and ratio is not None and not math.isfinite(ratio):
            raise SearchError(f"the probe at {offset / PS:.3f} ps gave a delay ratio of {ratio}")
        self.probes.append(found)
        side = "high" if self.passes(found) else "low"
        self.weights[side] = 1.0
        if side == self.last:
            self.weights["low" if side == "high" else "high"] *= 0.5
            self.streak += 1
        else:
            self.streak = 1
        self.last = side
        return found

    def find(self, guess, half):
        resolution = self.settings["resolution"]
        low, high = self.ends()
        if low is None and high is None and guess is None:
            raise SearchError("the search has no start")
        anchored = guess is not None and _inside_ends(guess, low, high)
        if anchored:
            self.probe(guess)
        step = half
        widen = self.settings["widen" if self.target is not None else "pass_fail_widen"]
        while True:
            low, high = self.ends()
            if low is not None and high is not None and self.steps(high.offset - low.offset) <= \
                    self.steps(resolution):
                return high.offset

            # Open bracket, widened up to the transient count
            if low is None or high is None:
                if self.count >= self.settings["max_transients"]:
                    raise SearchError("no " + ("failing" if low is None else "passing") +
                                      " offset found after widening the bracket for "
                                      f"{self.settings['max_transients']} transients")
                self.probe(self.outward(low, high, step))
                step *= widen
                continue

            # Without a delay to follow, step out from the guess, doubling, before
            # halving a wide bracket, so that the bracket found is a step wide
            if self.target is None and anchored and \
                    self.steps(high.offset - low.offset) > self.steps(step):
                last = self.probes[-1]
                offset = last.offset + (-step if self.passes(last) else step)
                self.probe(_inside(offset, low.offset, high.offset, resolution))
                step *= self.settings["pass_fail_widen"]
                continue
            self.probe(self.inward(low, high))

    def outward(self, low, high, step):
        """A probe beyond the one known end, at least the step away.

        Where two delays give the curve, the probe goes half as far again as
        the secant through them reaches, because the delay flattens away from
        the boundary and the secant falls short; where one delay and the
        neighbours' slope give it, a Newton step goes just past the target;
        neither goes more than three widenings at once. A pushout probe goes
        no less than the step, even where the curve ends nearer, because from
        far on the tight side the secant falls short probe after probe and
        the bracket would grow more slowly than the widening factor.
        """
        end = high if low is None else low
        direction = -1.0 if low is None else 1.0
        reach = step
        if self.target is not None:
            delayed = self.delayed()
            pair = delayed[:2] if low is None else delayed[-2:]
            estimate = self.secant_through(pair) if self.pushed(pair) else None
            if estimate is not None and (estimate - end.offset) * direction > 0:
                reach = min(1.5 * abs(estimate - end.offset) + self.settings["aim_past"],
                            step * self.settings["widen"] ** 3)
            estimate = self.newton(delayed)
            if estimate is not None and (estimate - end.offset) * direction > 0:
                reach = min(abs(estimate - end.offset) + self.settings["aim_past"],
                            step * self.settings["widen"] ** 3)
            reach = max(reach, step)
        elif self.tau and low is None and not self.law_short:
            # Past the boundary that two passing delays place, by a quarter, to fail; a
            # law probe that still passes had the wrong tau, so the doubling step goes on
            estimate = self.margin_law(None)
            if estimate is not None and estimate < end.offset:
                reach = min(1.25 * (end.offset - estimate) + self.settings["aim_past"],
                            step * self.settings["pass_fail_widen"] ** 3)
                self.law_short = True
        return end.offset + direction * reach

    def inward(self, low, high):
        """The next probe inside the bracket, halving it where no delay guides the step.

        Three landings on one side in a row force a halving too. Pass-fail is
        always halved, because the delay next to its boundary is too noisy at
        0.1 ps to fit.
        """
        resolution = self.settings["resolution"]
        estimate = None
        if self.target is None and self.tau and self.streak < 3:
            estimate = self.margin_law(low)
        if self.target is not None and self.streak < 3:
            if _ratio(low) is None or _ratio(high) is None:
                estimate = self.logarithmic(low)
            else:
                f_low = (_ratio(low) - self.target) * self.weights["low"]
                f_high = (_ratio(high) - self.target) * self.weights["high"]
                if f_high != f_low:
                    estimate = high.offset - f_high * (high.offset - low.offset) / (f_high - f_low)
        # A pass-fail law that puts the boundary against the failing end of a wide bracket
        # has lost the curve; halving gains more than probing just past that end
        if (self.target is None and estimate is not None and estimate - low.offset < 2 * resolution
                and self.steps(high.offset - low.offset) > self.steps(4 * resolution)):
            estimate = None
        if estimate is None:
            return 0.5 * (low.offset + high.offset)
        if low.offset < estimate < high.offset:
            # Aim just past the estimate, away from the nearer end, so that an
            # accurate estimate leaves a bracket that end closes
            nearer_high = high.offset - estimate < estimate - low.offset
            estimate += -self.settings["aim_past"] if nearer_high else self.settings["aim_past"]
        return _inside(estimate, low.offset, high.offset, resolution)

    def steps(self, span):
        """A span in whole steps of the offset grid."""
        return round(span / self.settings["grid"])

    def pushed(self, probes):
        """True where a delay of the probes stands out of the solver's noise: half the
        target's push above the relaxed delay, or more."""
        return any(_ratio(p) is not None and _ratio(p) - 1 >= 0.5 * (self.target - 1)
                   for p in probes)

    def delayed(self):
        return sorted((p for p in self.probes if _ratio(p) is not None), key=lambda p: p.offset)

    def margin_law(self, low):
        """Pass-fail boundary from the two passing probes nearest the failing end and
        within 10 ps of it, or with no failing end the two lowest passing probes
        within 10 ps of each other, where delay = a - tau ln(offset - boundary) with
        tau from the neighbours; further out the delay leaves that law."""
        reach = LAW_MARGIN_PS * PS
        above = sorted((p for p in self.probes if p.passed and p.delay is not None
                        and (low is None or 0 < p.offset - low.offset <= reach)),
                       key=lambda p: p.offset)[:2]
        if len(above) < 2 or above[0].offset == above[1].offset:
            return None
        near, far = above
        if far.offset - near.offset > reach:
            return None
        k = math.exp((near.delay - far.delay) / self.tau)
        if k <= 1.0:
            return None
        return (k * near.offset - far.offset) / (k - 1.0)

    def newton(self, delayed):
        """From the one probe with a delay, the offset where the predicted slope meets the target."""
        if len(delayed) != 1 or not self.slope or self.slope >= 0:
            return None
        (only,) = delayed
        return only.offset + (self.target - _ratio(only)) / self.slope

    def secant_through(self, pair):
        if len(pair) < 2:
            return None
        (x1, r1), (x2, r2) = [(p.offset, _ratio(p)) for p in pair]
        if r1 == r2:
            return None
        return x2 - (r2 - self.target) * (x2 - x1) / (r2 - r1)

    def logarithmic(self, low):
        """Offset where ratio = A - B ln(offset - edge) meets the target, edge at the failing end."""
        above = [p for p in self.delayed() if p.offset > low.offset][:2]
        if len(above) < 2:
            return None
        (x1, r1), (x2, r2) = [(p.offset - low.offset, _ratio(p)) for p in above]
        if x1 <= 0 or x2 <= x1 or r1 <= r2:
            return None
        # Delays still within the solver's noise of the relaxed one carry no law
        if not self.pushed(above[:1]):
            return None
        slope = (r1 - r2) / math.log(x2 / x1)
        level = r1 + slope * math.log(x1)
        return low.offset + math.exp((level - self.target) / slope)


def on_grid(offset, grid):
    """The offset at the nearest point of the grid.

    Two engines whose delays differ in the last bits give estimates that
    differ by about 1e-22 s; on the grid they give one probe, and a bracket
    of probes one resolution apart closes in both.
    """
    return round(offset / grid) * grid


def _ratio(probe):
    return None if probe is None or not probe.passed else probe.pushout_ratio


def _inside_ends(offset, low, high):
    return (low is None or offset > low.offset) and (high is None or offset < high.offset)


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
