# ------------------------------------------------------------------------------
# test_measure.py   Crossings, delays, slews and bands on ramps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from jigsaw.measure import MeasureError, charge, crossing, delay, settles, slew, stays

NS  = 1e-9
VDD = 1.08

# Coarse samples that hold every ramp corner, so straight lines are exact
TIME = np.array([0.0, 1.0, 1.1, 1.25, 1.4, 1.9, 2.0, 2.25, 3.0]) * NS


def ramp(start, end, rising):
    fraction = np.clip((TIME - start * NS) / ((end - start) * NS), 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


def near(value):
    return pytest.approx(value, abs=1e-15)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_rise_and_fall():
    assert crossing(TIME, ramp(1.0, 2.0, True), VDD / 2, "rise") == near(1.5 * NS)
    assert crossing(TIME, ramp(1.0, 2.0, False), VDD / 2, "fall") == near(1.5 * NS)
    assert crossing(TIME, ramp(1.0, 2.0, True), 0.2 * VDD, "rise") == near(1.2 * NS)
    assert crossing(TIME, ramp(1.0, 2.0, False), 0.2 * VDD, "fall") == near(1.8 * NS)


def test_crossing_wrong_direction_is_none():
    assert crossing(TIME, ramp(1.0, 2.0, True), VDD / 2, "fall") is None
    assert crossing(TIME, ramp(1.0, 2.0, False), VDD / 2, "rise") is None


def test_no_crossing_is_none():
    flat = np.full_like(TIME, 0.4 * VDD)
    assert crossing(TIME, flat, VDD / 2, "rise") is None
    assert crossing(TIME, flat, VDD / 2, "fall") is None
    assert delay(TIME, ramp(1.0, 2.0, True), flat, VDD, "rise", "fall") is None
    assert slew(TIME, flat, VDD, "rise") is None


def test_crossing_after_reference():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * NS
    pulse = VDD * np.array([0.0, 0.0, 1.0, 1.0, 0.0, 1.0, 1.0])
    first, second = 1.5 * NS, 4.5 * NS
    assert crossing(time, pulse, VDD / 2, "rise") == near(first)
    assert crossing(time, pulse, VDD / 2, "rise", after=first - 1e-15) == near(first)
    assert crossing(time, pulse, VDD / 2, "rise", after=first + 1e-15) == near(second)
    assert crossing(time, pulse, VDD / 2, "rise", after=4.2 * NS) == near(second)
    assert crossing(time, pulse, VDD / 2, "rise", after=second + 1e-15) is None


def test_crossing_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        crossing(TIME, ramp(1.0, 2.0, True)[:-1], VDD / 2, "rise")
    with pytest.raises(MeasureError):
        crossing(TIME[:1], ramp(1.0, 2.0, True)[:1], VDD / 2, "rise")
    with pytest.raises(MeasureError, match="up"):
        crossing(TIME, ramp(1.0, 2.0, True), VDD / 2, "up")
    with pytest.raises(MeasureError):
        slew(TIME, ramp(1.0, 2.0, True), VDD, "up")


# ------------------------------------------------------------------------------
# Delays and slews
# ------------------------------------------------------------------------------

def test_delay_both_edges():
    rising_in, falling_out = ramp(1.0, 2.0, True), ramp(1.25, 2.25, False)
    assert delay(TIME, rising_in, falling_out, VDD, "rise", "fall") == near(0.25 * NS)
    falling_in, rising_out = ramp(1.0, 2.0, False), ramp(1.25, 2.25, True)
    assert delay(TIME, falling_in, rising_out, VDD, "fall", "rise") == near(0.25 * NS)


def test_delay_other_thresholds():
    source, target = ramp(1.0, 2.0, True), ramp(1.25, 2.25, False)
    found = delay(TIME, source, target, VDD, "rise", "fall", source_pct=20, target_pct=80)
    assert found == near((1.45 - 1.2) * NS)


def test_delay_target_before_source_is_none():
    early, late = ramp(1.0, 2.0, False), ramp(1.25, 2.25, True)
    assert delay(TIME, late, early, VDD, "rise", "fall") is None


def test_slew_both_edges():
    assert slew(TIME, ramp(1.0, 2.0, True), VDD, "rise") == near(0.6 * NS)
    assert slew(TIME, ramp(1.0, 2.0, False), VDD, "fall") == near(0.6 * NS)
    assert slew(TIME, ramp(1.25, 2.25, False), VDD, "fall", lower_pct=10, upper_pct=90) == near(0.8 * NS)


def test_slew_after_skips_earlier_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 7.0]) * NS
    pulse = VDD * np.array([0.0, 0.0, 1.0, 1.0, 0.0, 1.0, 1.0])
    assert slew(time, pulse, VDD, "rise") == near(0.6 * NS)
    assert slew(time, pulse, VDD, "rise", after=2.5 * NS) == near(1.2 * NS)


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

BAND = 0.1 * VDD


def tail(gap):
    return np.array([0.0, 0.2 * VDD, 0.7 * VDD, VDD - gap, VDD - gap])


def test_settles_at_band_edge():
    time = np.arange(5) * NS
    assert settles(time, tail(BAND - 1e-6), VDD, VDD, 0.0, 4 * NS)
    assert not settles(time, tail(BAND + 1e-6), VDD, VDD, 0.0, 4 * NS)
    assert settles(time, VDD - tail(BAND - 1e-6), 0.0, VDD, 0.0, 4 * NS)
    assert not settles(time, VDD - tail(BAND + 1e-6), 0.0, VDD, 0.0, 4 * NS)


def test_settles_on_last_entry():
    time = np.arange(6) * NS
    returned = VDD * np.array([0.0, 0.95, 1.0, 0.85, 1.0, 1.0])
    left = VDD * np.array([0.0, 1.0, 1.0, 1.0, 1.0, 0.85])
    assert settles(time, returned, VDD, VDD, 0.0, 5 * NS)
    assert not settles(time, left, VDD, VDD, 0.0, 5 * NS)


def test_stays_at_band_edge():
    time = np.arange(4) * NS
    inside = np.array([0.0, BAND - 1e-6, -(BAND - 1e-6), 0.0])
    outside = np.array([0.0, 0.0, -(BAND + 1e-6), 0.0])
    assert stays(time, inside, 0.0, VDD, 0.0, 3 * NS)
    assert not stays(time, outside, 0.0, VDD, 0.0, 3 * NS)
    assert stays(time, outside, 0.0, VDD, 0.0, 1 * NS)


def test_band_window_too_short_fails():
    time = np.arange(4) * NS
    with pytest.raises(MeasureError):
        settles(time, np.zeros(4), 0.0, VDD, 1.5 * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        stays(time, np.zeros(4), 0.0, VDD, 1.5 * NS, 2.5 * NS)


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def test_charge_of_constant_current():
    time = np.linspace(0.0, 4 * NS, 41)
    current = np.full_like(time, 2e-3)
    assert charge(time, current, 1 * NS, 3 * NS) == pytest.approx(4e-12, rel=1e-12)
    assert charge(time, -current, 0.0, 4 * NS) == pytest.approx(-8e-12, rel=1e-12)
    with pytest.raises(MeasureError):
        charge(time, current, 1.01 * NS, 1.09 * NS)
