# ------------------------------------------------------------------------------
# measure.py   Crossings, delays and slews from sampled waveforms
# ------------------------------------------------------------------------------

import numpy as np


# Settle band about a rail, percent of the supply
BAND_PCT = 10.0


class MeasureError(ValueError):
    pass


def crossing(time, value, level, direction, after=0.0):
    """First time after `after` that value passes level, rising or falling, or None."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    shifted = value - level if direction == "rise" else level - value
    start = int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    below = shifted[start:-1] < 0
    above = shifted[start + 1:] >= 0
    hits = np.nonzero(below & above)[0]
    for hit in hits:
        k = start + hit
        t0, t1 = time[k], time[k + 1]
        v0, v1 = shifted[k], shifted[k + 1]
        t = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if t >= after:
            return float(t)
    return None


def delay(time, source, target, vdd, source_edge, target_edge, after=0.0,
          source_pct=50.0, target_pct=50.0):
    """Delay from the source's threshold crossing to the target's, or None."""
    start = crossing(time, source, vdd * source_pct / 100, source_edge, after)
    if start is None:
        return None
    end = crossing(time, target, vdd * target_pct / 100, target_edge, start)
    return None if end is None else end - start


def slew(time, value, vdd, edge, after=0.0, lower_pct=20.0, upper_pct=80.0):
    """Time between the lower and upper thresholds of one edge, or None."""
    low, high = vdd * lower_pct / 100, vdd * upper_pct / 100
    first, second = (low, high) if edge == "rise" else (high, low)
    begin = crossing(time, value, first, edge, after)
    if begin is None:
        return None
    end = crossing(time, value, second, edge, begin)
    return None if end is None else end - begin


def settles(time, value, target, vdd, begin, end, band_pct=BAND_PCT):
    """True if the value enters the band about target after begin and stays to end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= begin) & (time <= end)
    if window.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    inside = np.abs(value[window] - target) <= vdd * band_pct / 100
    if not inside[-1]:
        return False
    outside = np.nonzero(~inside)[0]
    return True if outside.size == 0 else bool(np.all(inside[outside[-1] + 1:]))


def stays(time, value, target, vdd, begin, end, band_pct=BAND_PCT):
    """True if the value never leaves the band about target between begin and end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = (time >= begin) & (time <= end)
    if window.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    return bool(np.all(np.abs(value[window] - target) <= vdd * band_pct / 100))


def charge(time, current, begin, end):
    """Integral of current between begin and end, trapezoids on the samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    window = (time >= begin) & (time <= end)
    if window.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(np.trapezoid(current[window], time[window]))
