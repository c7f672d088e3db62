# ------------------------------------------------------------------------------
# agreement.py   Monte Carlo sigma against the linear model, and the flip share
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from jigsaw.residual import ResidualError

# Two-sided level of the flip share's interval
LEVEL = 0.95


# ------------------------------------------------------------------------------
# The two comparisons
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Agreement:
    """One entry at one point, values in ns.

    mc_sigma is the sample sigma of the searched values, sensitivity_sigma the root sum of
    squares of the one-sigma shifts, and same_draw_sigma the sample sigma of the linear
    prediction (the shifts times each sample's offsets in sigmas) on the same draws."""

    place: str
    entry: str
    samples: int
    mc_mean: float
    mc_sigma: float
    sensitivity_sigma: float
    same_draw_sigma: float
    band: float
    share: float

    @property
    def band_error(self):
        return abs(self.mc_sigma - self.sensitivity_sigma)

    @property
    def same_draw_error(self):
        """|same-draw sigma - Monte Carlo sigma| as a share of the Monte Carlo sigma."""
        return abs(self.same_draw_sigma - self.mc_sigma) / self.mc_sigma

    @property
    def band_passed(self):
        return self.band_error <= self.band

    @property
    def same_draw_passed(self):
        return self.same_draw_error <= self.share

    @property
    def passed(self):
        return self.band_passed and self.same_draw_passed

    def line(self):
        """The figures of a miss, in ps."""
        return (f"Monte Carlo sigma {self.mc_sigma * 1e3:.3f} ps over {self.samples} samples, "
                f"sensitivity sigma {self.sensitivity_sigma * 1e3:.3f} ps ({self.band_error * 1e3:.3f} ps "
                f"apart, bound {self.band * 1e3:g} ps), same-draw sigma {self.same_draw_sigma * 1e3:.3f} ps "
                f"({100 * self.same_draw_error:.1f} % apart, bound {100 * self.share:g} %)")


def agreement(place, entry, values, shifts, normal, band, share):
    """The comparisons of one entry at one point.

    values are the searched values of the samples, shifts the boundary's shift for each
    device one sigma longer, and normal the samples' offsets in sigmas, a row a sample and a
    column a device, in the shifts' order."""
    values = np.asarray(values, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    normal = np.asarray(normal, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ResidualError(f"{entry} at {place}: {values.size} values, so no sigma")
    if shifts.ndim != 1 or not shifts.size:
        raise ResidualError(f"{entry} at {place}: no shift a device")
    if normal.shape != (len(values), len(shifts)):
        raise ResidualError(f"{entry} at {place}: the draws are {normal.shape}, not {len(values)} samples "
                            f"by {len(shifts)} devices")
    for name, found in (("values", values), ("shifts", shifts), ("draws", normal)):
        if not np.all(np.isfinite(found)):
            raise ResidualError(f"{entry} at {place}: the {name} are not all finite")
    # Equal values can leave a rounding remainder in the standard deviation, so they are
    # found by comparison
    if np.all(values == values[0]):
        raise ResidualError(f"{entry} at {place}: the samples do not vary, so no share can be taken of "
                            f"their sigma")
    mc_sigma = float(np.std(values, ddof=1))
    prediction = normal @ shifts
    return Agreement(place, entry, len(values), float(np.mean(values)), mc_sigma,
                     float(np.sqrt(np.sum(shifts ** 2))), float(np.std(prediction, ddof=1)), band, share)


# ------------------------------------------------------------------------------
# The flip share
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Flip:
    """Margin of the nominal leader over the runner-up, sample by sample, in ns, and the
    samples whose limiting pin is not the nominal leader."""

    place: str
    leader: str
    runner: str
    samples: int
    mean: float
    sigma: float
    flipped: int
    low: float
    high: float

    @property
    def share(self):
        return self.flipped / self.samples


def flip_share(place, by_pin, leader, level=LEVEL):
    """by_pin is {pin: values of its entry of one kind, one a sample}; leader is the pin that
    limits that kind at nominal. A sample flips where another pin's value is larger than the
    leader's; an equal value does not flip it."""
    if leader not in by_pin:
        raise ResidualError(f"{place}: the nominal leader {leader} has no values")
    if len(by_pin) < 2:
        raise ResidualError(f"{place}: only {leader} constrains the kind, so no pin can take over")
    arrays = {pin: np.asarray(v, dtype=float) for pin, v in by_pin.items()}
    count = len(arrays[leader])
    if count < 2 or any(a.shape != (count,) for a in arrays.values()):
        raise ResidualError(f"{place}: the pins do not hold one value each for the same samples")
    if not all(np.all(np.isfinite(a)) for a in arrays.values()):
        raise ResidualError(f"{place}: a value is not finite")
    others = np.max(np.array([a for p, a in arrays.items() if p != leader]), axis=0)
    # The runner-up is the other pin with the largest mean; ties go to the first name
    means = {p: float(np.mean(a)) for p, a in arrays.items() if p != leader}
    top = max(means.values())
    runner = min(p for p, m in means.items() if m == top)
    margin = arrays[leader] - arrays[runner]
    flipped = int(np.sum(others > arrays[leader]))
    low, high = clopper_pearson(flipped, count, level)
    return Flip(place, leader, runner, count, float(np.mean(margin)), float(np.std(margin, ddof=1)),
                flipped, low, high)


def clopper_pearson(k, n, level=LEVEL):
    """The exact two-sided binomial interval of k successes in n trials."""
    if not (isinstance(k, int) and isinstance(n, int)) or n < 1 or not 0 <= k <= n:
        raise ResidualError(f"{k} of {n} is not a count of trials")
    if not 0 < level < 1:
        raise ResidualError(f"the level {level} is not between 0 and 1")
    tail = (1 - level) / 2
    low = 0.0 if k == 0 else _solve(lambda p: _upper_tail(k, n, p) - tail)
    high = 1.0 if k == n else _solve(lambda p: tail - _lower_tail(k, n, p))
    return low, high


def _lower_tail(k, n, p):
    """P(X <= k) for X binomial(n, p)."""
    return sum(math.comb(n, j) * p ** j * (1 - p) ** (n - j) for j in range(k + 1))


def _upper_tail(k, n, p):
    """P(X >= k) for X binomial(n, p)."""
    return 1 - _lower_tail(k - 1, n, p) if k > 0 else 1.0


def _solve(rising):
    """The p in (0, 1) where a rising function crosses zero, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if rising(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
