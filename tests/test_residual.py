# ------------------------------------------------------------------------------
# test_residual.py   Checks of the random residual, without simulation
# ------------------------------------------------------------------------------

import math
import re
from itertools import permutations
from types import SimpleNamespace

import numpy as np
import pytest

from jigsaw.config import method
from jigsaw.corners.arcs import Arc
from jigsaw.corners.model import lengths
from jigsaw.corners.study import set_up
from jigsaw.residual import ResidualError
from jigsaw.residual.agreement import agreement, clopper_pearson, flip_share
from jigsaw.residual.generator import check_sample, device_sigmas, length_sigmas, write_samples
from jigsaw.residual.report import figures, listed_check, pending_key, pending_lines, pin_kind
from jigsaw.residual.rows import RUN_KEYS, PlaceRow, Rows, ShiftRow, read, write
from jigsaw.residual.sensitivity import Base, base_of, governed_by_pushout, shift, sigma, target
from jigsaw.residual.study import combined, draws, studied_entries
from jigsaw.workspace import context

CELL    = "sg13g2_dfrbp_1"
BAND    = 0.002
SHARE   = 0.2
SHIFTS  = (0.003, 0.004)
DRAWS   = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
SETUP   = "D setup_rising rise"
RECOVER = "RESET_B recovery_rising rise"
HOLD    = "D hold_rising fall"
PLACES  = ("vertex_++", "vertex_--")


def spread(mc_sigma):
    """Three values whose sample sigma (ddof 1) is mc_sigma."""
    return 0.1 + mc_sigma * np.arange(3.0)


def draws_for(same_draw_sigma):
    """Draws whose prediction on SHIFTS has the sample sigma same_draw_sigma."""
    return np.outer([-1.0, 0.0, 1.0], [1.0, 1.0]) * same_draw_sigma / sum(SHIFTS)


# ------------------------------------------------------------------------------
# Monte Carlo against the linear model
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("apart, passed", [(0.00199, True), (0.00201, False),
                                           (-0.00199, True), (-0.00201, False)])
def test_band_at_its_edge(apart, passed):
    mc_sigma = 0.005 + apart
    found = agreement("vertex_++", SETUP, spread(mc_sigma), SHIFTS, draws_for(mc_sigma), BAND, SHARE)
    assert found.sensitivity_sigma == pytest.approx(0.005, abs=1e-15)
    assert found.band_error == pytest.approx(abs(apart), abs=1e-12)
    assert found.same_draw_passed
    assert (found.band_passed, found.passed) == (passed, passed)


@pytest.mark.parametrize("apart, passed", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_same_draw_bound_at_its_edge(apart, passed):
    found = agreement("vertex_++", SETUP, spread(0.005), SHIFTS, draws_for(0.005 * (1 + apart)), BAND, SHARE)
    assert found.same_draw_error == pytest.approx(abs(apart), abs=1e-9)
    assert found.band_passed
    assert (found.same_draw_passed, found.passed) == (passed, passed)


def test_agreement_by_hand():
    # Values of 10, 12 and 17 ps with shifts of +3 and -4 ps give a prediction of 3, -4 and -1 ps
    found = agreement("vertex_++", SETUP, [0.010, 0.012, 0.017], [0.003, -0.004], DRAWS, BAND, SHARE)
    assert found.samples == 3
    assert found.mc_mean == pytest.approx(0.013, abs=1e-15)
    assert found.mc_sigma == pytest.approx(math.sqrt(26 / 2) * 1e-3, abs=1e-15)
    assert found.sensitivity_sigma == pytest.approx(5e-3, abs=1e-15)
    assert found.same_draw_sigma == pytest.approx(math.sqrt(111) / 3 * 1e-3, abs=1e-15)


@pytest.mark.parametrize("values, normal, message", [
    ([0.1], DRAWS[:1], "1 values, so no sigma"),
    ([0.1, math.nan, 0.2], DRAWS, "values are not all finite"),
    ([0.1, 0.2, 0.3], DRAWS[:2], "draws are \\(2, 2\\), not 3 samples by 2 devices"),
    ([0.1, 0.2, 0.3], DRAWS.T, "draws are \\(2, 3\\)"),
    ([0.0123] * 3, DRAWS, "do not vary"),
    # 246.700 ps in every one of 50 samples, as the rows would give it
    ([0.2467] * 50, np.ones((50, 2)), "do not vary"),
], ids=["one value", "value not finite", "draws short", "draws turned", "constant 12.3 ps",
        "constant 246.7 ps"])
def test_garbled_agreement_input_fails(values, normal, message):
    with pytest.raises(ResidualError, match=message):
        agreement("vertex_++", SETUP, values, SHIFTS, normal, BAND, SHARE)


# ------------------------------------------------------------------------------
# Flip share
# ------------------------------------------------------------------------------

LEADER = [0.100, 0.120, 0.090, 0.110]
RUNNER = [0.070, 0.130, 0.100, 0.110]


@pytest.mark.parametrize("order", [("D", "RESET_B"), ("RESET_B", "D")])
def test_flips_counted_either_order(order):
    by_pin = {pin: {"D": LEADER, "RESET_B": RUNNER}[pin] for pin in order}
    found = flip_share("vertex_++", by_pin, "D")

    # Margins of 30, -10, -10 and 0 ps, where the tie of the last sample does not flip
    assert (found.leader, found.runner, found.samples, found.flipped) == ("D", "RESET_B", 4, 2)
    assert found.mean == pytest.approx(0.0025, abs=1e-15)
    assert found.sigma == pytest.approx(math.sqrt(1075 / 3) * 1e-3, abs=1e-15)
    assert found.share == 0.5
    assert (found.low, found.high) == clopper_pearson(2, 4)


def test_tie_does_not_flip():
    assert flip_share("vertex_++", {"D": LEADER, "RESET_B": LEADER}, "D").flipped == 0


@pytest.mark.parametrize("order", list(permutations(("D", "RESET_B", "SET_B"))))
def test_two_runners_up_level_go_to_the_first_name(order):
    by_pin = {pin: LEADER if pin == "D" else RUNNER for pin in order}
    found = flip_share("vertex_++", by_pin, "D")
    assert (found.runner, found.flipped) == ("RESET_B", 2)


@pytest.mark.parametrize("order", list(permutations(("D", "RESET_B", "SCD", "SET_B"))))
def test_three_runners_up_level_go_to_the_first_name(order):
    by_pin = {pin: LEADER if pin == "D" else RUNNER for pin in order}
    found = flip_share("vertex_++", by_pin, "D")
    assert (found.runner, found.flipped) == ("RESET_B", 2)


@pytest.mark.parametrize("order", list(permutations(("D", "RESET_B", "SET_B"))))
def test_runner_up_level_with_the_leader_goes_to_the_first_other_name(order):
    found = flip_share("vertex_++", {pin: LEADER for pin in order}, "RESET_B")
    assert (found.leader, found.runner, found.flipped) == ("RESET_B", "D", 0)


@pytest.mark.parametrize("by_pin, message", [
    ({"RESET_B": RUNNER, "SET_B": LEADER}, "leader D has no values"),
    ({"D": LEADER}, "only D constrains"),
    ({"D": LEADER, "RESET_B": RUNNER[:3]}, "same samples"),
    ({"D": LEADER, "RESET_B": [0.07, math.nan, 0.1, 0.11]}, "not finite"),
], ids=["no leader", "one pin", "unequal lengths", "value not finite"])
def test_garbled_flip_input_fails(by_pin, message):
    with pytest.raises(ResidualError, match=message):
        flip_share("vertex_++", by_pin, "D")


# ------------------------------------------------------------------------------
# Clopper-Pearson interval
# ------------------------------------------------------------------------------

def at_least(k, n, p):
    return sum(math.comb(n, j) * p ** j * (1 - p) ** (n - j) for j in range(k, n + 1))


def crossing(tail, level):
    """The p where tail(p) crosses level, by scans of ever finer steps."""
    p, step = 0.0, 0.01
    while step > 1e-13:
        above = tail(p) > level
        while (tail(p + step) > level) == above:
            p += step
        step /= 10
    return p


def test_no_success_upper_bound():
    assert clopper_pearson(0, 50) == (0.0, pytest.approx(1 - 0.025 ** (1 / 50), abs=1e-9))


@pytest.mark.parametrize("n", [1, 50])
def test_all_success_lower_bound(n):
    assert clopper_pearson(n, n) == (pytest.approx(0.025 ** (1 / n), abs=1e-9), 1.0)


def test_middle_interval_by_scan():
    low = crossing(lambda p: at_least(5, 50, p), 0.025)
    high = crossing(lambda p: 1 - at_least(6, 50, p), 0.025)
    assert clopper_pearson(5, 50) == (pytest.approx(low, abs=1e-9), pytest.approx(high, abs=1e-9))


@pytest.mark.parametrize("k, n", [(-1, 50), (51, 50), (0, 0), (5.0, 50), (5, 50.0)])
def test_bad_count_fails(k, n):
    with pytest.raises(ResidualError, match="not a count of trials"):
        clopper_pearson(k, n)


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------

# Q has the smaller delay and the larger ratio to its relaxed delay
AT      = {"Q": 0.200, "Q_N": 0.220}
RELAXED = {"Q": 0.180, "Q_N": 0.210}


def run(offset, delays, passed=True, relaxed=RELAXED):
    return {"offset": offset, "passed": passed, "delays": dict(delays), "relaxed": dict(relaxed)}


def in_order(values, order):
    return {name: values[name] for name in order}


@pytest.mark.parametrize("order", [("Q", "Q_N"), ("Q_N", "Q")])
def test_base_takes_larger_ratio(order):
    base = base_of(run(0.050, in_order(AT, order), relaxed=in_order(RELAXED, order)),
                   run(0.049, {"Q": 0.2005, "Q_N": 0.2202}), run(0.051, {"Q": 0.1995, "Q_N": 0.2198}))
    assert (base.output, base.offset, base.delay, base.relaxed) == ("Q", 0.050, 0.200, 0.180)

    # (0.1995 - 0.2005) ns over 0.002 ns
    assert base.slope == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("which", [0, 1, 2], ids=["at t", "below", "above"])
def test_base_run_without_capture_fails(which):
    runs = [run(0.050, AT), run(0.049, AT), run(0.051, AT)]
    runs[which]["passed"] = False
    with pytest.raises(ResidualError, match="does not capture"):
        base_of(*runs)


def test_base_output_without_edge_fails():
    with pytest.raises(ResidualError, match="without its edge"):
        base_of(run(0.050, AT), run(0.049, dict(AT, Q_N=None)), run(0.051, AT))


@pytest.mark.parametrize("below, above", [(0.1995, 0.2005), (0.200, 0.200)])
def test_delay_not_falling_fails(below, above):
    with pytest.raises(ResidualError, match="does not fall"):
        base_of(run(0.050, AT), run(0.049, dict(AT, Q=below)), run(0.051, dict(AT, Q=above)))


BASE = Base("Q", 0.050, 0.200, 0.180, -0.5)


def test_shift_by_hand():
    assert target() == pytest.approx(1.1)

    # Delay +0.002 ns and relaxed delay +0.001 ns at t give -(0.002 - 1.1 * 0.001) / -0.5 = +0.0018 ns
    found = shift(BASE, run(0.050, {"Q": 0.202}, relaxed={"Q": 0.181}))
    assert found == pytest.approx(0.0018, abs=1e-12)


def test_retried_offset_brought_back():
    # The retry lands 0.02 ps past t, where the delay is 0.01 ps shorter along the slope
    moved = run(0.05002, {"Q": 0.202 - 0.5 * 0.00002}, relaxed={"Q": 0.181})
    assert shift(BASE, moved) == pytest.approx(0.0018, abs=1e-12)


@pytest.mark.parametrize("device", [run(0.050, {"Q": 0.202}, passed=False), run(0.050, {"Q": None}),
                                    run(0.050, {"Q_N": 0.202})], ids=["failed", "no edge", "no output"])
def test_device_without_capture_fails(device):
    with pytest.raises(ResidualError, match="does not capture"):
        shift(BASE, device)


def test_pushout_above_pass_fail_kept():
    assert governed_by_pushout(SETUP, {"pass_fail": 0.1000, "pushout": 0.1001}) == 0.1001


@pytest.mark.parametrize("criteria, message", [
    ({"pass_fail": 0.1, "pushout": 0.1}, "pass-fail governs"),
    ({"pass_fail": 0.1001, "pushout": 0.1}, "pass-fail governs"),
    ({"pass_fail": 0.1, "pushout": None}, "no pushout and pass-fail pair"),
    ({"pushout": 0.1}, "no pushout and pass-fail pair"),
], ids=["equal", "pass-fail above", "pushout none", "pass-fail absent"])
def test_pass_fail_or_missing_criterion_fails(criteria, message):
    with pytest.raises(ResidualError, match=message):
        governed_by_pushout(SETUP, criteria)


def test_sigma_root_sum_of_squares():
    assert sigma([0.003, -0.004]) == pytest.approx(0.005, abs=1e-15)


@pytest.mark.parametrize("shifts", [[0.003, math.nan], []], ids=["not finite", "empty"])
def test_bad_shifts_fail(shifts):
    with pytest.raises(ResidualError, match="not all finite"):
        sigma(shifts)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

BASES = {SETUP: 100, RECOVER: 90, HOLD: 30}


def samples_of(base_ps, step_ps):
    """Three samples in ns; pass-fail is the larger in the first, pushout in the others."""
    values = [(base_ps + step_ps * k) * 1e-3 for k in range(3)]
    return [(values[0], values[0] - 0.002, 11)] + [(v - 0.001, v, 12) for v in values[1:]]


def small_rows():
    """Two vertices and three entries, spread 4 ps apart except D hold at vertex_-- at 8 ps."""
    run_facts = dict.fromkeys(RUN_KEYS, 6)
    run_facts["seconds"] = 5400.5
    rows = Rows(f"python -m jigsaw residual {CELL}", run_facts, list(BASES), devices=["XN0", "XP0"])
    for place in PLACES:
        rows.places[place] = PlaceRow(place, place, (0.158, 0.158), "reference", 3)
        for entry, base_ps in BASES.items():
            rows.samples[(place, entry)] = samples_of(base_ps, 8 if (place, entry) == (PLACES[1], HOLD) else 4)
            rows.shifts[(place, entry)] = ShiftRow(place, entry, base_ps * 1e-3, "Q", -0.48125, 30,
                                                   (0.003, -0.004))
    rows.tried.append(("vertex_++@0.4", SETUP, 0.1012, 0.1034, 0.0071, 14))
    return rows


@pytest.fixture
def written(tmp_path):
    paths = tmp_path / "residual.csv", tmp_path / "residual_shifts.csv"
    write(*paths, small_rows())
    return paths


def close(found, expected):
    return np.allclose(np.array(found, dtype=float), np.array(expected, dtype=float), rtol=0, atol=5e-7)


def test_rows_read_back(written):
    rows, back = small_rows(), read(*written)
    assert (back.command, back.run, back.entries, back.devices) == (rows.command, rows.run, rows.entries,
                                                                    rows.devices)
    assert back.places == rows.places
    assert list(back.samples) == list(rows.samples)
    assert all(close(back.samples[key], found) for key, found in rows.samples.items())
    assert [row[:2] for row in back.tried] == [row[:2] for row in rows.tried]
    assert close([row[2:] for row in back.tried], [row[2:] for row in rows.tried])
    assert list(back.shifts) == list(rows.shifts)
    for key, row in rows.shifts.items():
        found = back.shifts[key]
        assert (found.place, found.entry, found.output, found.transients, found.slope) == \
               (row.place, row.entry, row.output, row.transients, row.slope)
        assert close([found.t, *found.shifts], [row.t, *row.shifts])


def test_values_take_larger_criterion():
    assert close(small_rows().values(PLACES[0], SETUP), [0.100, 0.104, 0.108])
    with pytest.raises(ResidualError, match="no sample of D setup_rising rise at vertex_\\+-"):
        small_rows().values("vertex_+-", SETUP)


def with_line(lines, index, text):
    return lines[:index] + ([] if text is None else [text]) + lines[index + 1:]


def sample_field(row, index, text):
    """A change of one field of the row-th sample row."""
    def change(lines):
        at = [k for k, line in enumerate(lines) if line.startswith("s,")][row]
        words = lines[at].split(",")
        words[index] = text
        return with_line(lines, at, ",".join(words))
    return change


def no_sample(lines):
    return with_line(lines, next(k for k, line in enumerate(lines) if line.startswith("s,")), None)


GARBLED = {
    "garbled number":    (0, sample_field(0, 4, "1O0.000"),             "cannot read the row"),
    "number not finite": (0, sample_field(0, 5, "nan"),                 "cannot read the row"),
    "unknown kind":      (0, lambda ls: ls + ["t,vertex_++,1,1,1,1,9"], "cannot read the row"),
    "sample 0":          (0, sample_field(0, 2, "0"),                   "cannot read the row"),
    "sample 4 of 3":     (0, sample_field(0, 2, "4"),                   "cannot read the row"),
    "sample repeated":   (0, sample_field(1, 2, "1"),                   "cannot read the row"),
    "sample missing":    (0, no_sample,                                 "does not hold every sample"),
    "samples no line":   (0, lambda ls: ls[1:],                         "residual.csv: no generator"),
    "shifts no line":    (1, lambda ls: ls[1:],                         "residual_shifts.csv: no generator"),
    "shift columns":     (1, lambda ls: ls[:2] + [ls[2].rpartition(",")[0]] + ls[3:], "cannot read the row"),
    "shift row absent":  (1, lambda ls: ls[:2] + ls[3:],                "has samples and no shifts"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_rows_fail(written, case):
    which, change, message = GARBLED[case]
    lines = written[which].read_text().splitlines()
    written[which].write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ResidualError, match=message):
        read(*written)


@pytest.mark.parametrize("which", [0, 1], ids=["samples", "shifts"])
def test_missing_rows_file_fails(written, which):
    written[which].unlink()
    with pytest.raises(ResidualError, match="cannot read the rows"):
        read(*written)


# ------------------------------------------------------------------------------
# Figures and open items
# ------------------------------------------------------------------------------

MISS_KEY = f"project:residual:{CELL}/vertex_--/D/hold_rising/fall"


@pytest.fixture
def found():
    return figures(small_rows(), lambda place: DRAWS, {"setup": "D", "hold": "D"}, BAND, SHARE)


def test_figures_of_every_entry(found):
    # Spreads of 4 ps give a sigma 1 ps from the sensitivity sigma of 5 ps, and of 8 ps one 3 ps from it
    assert [(a.place, a.entry) for a in found.agreements] == sorted(small_rows().samples)
    assert [(a.place, a.entry) for a in found.misses] == [(PLACES[1], HOLD)]
    assert [(group, f.place, f.leader, f.runner) for group, f in found.flips] == \
           [("setup", place, "D", "RESET_B") for place in PLACES]
    assert all(f.flipped == 0 and f.mean == pytest.approx(0.010) for _, f in found.flips)


def test_unlisted_miss_gives_a_line(found):
    assert pending_key(CELL, found.misses[0]) == MISS_KEY
    (line,) = listed_check(CELL, found, "# open items\n")
    assert MISS_KEY in line and "is not on signoff/pending" in line


def test_listed_miss_gives_none(found):
    assert listed_check(CELL, found, "\n".join(pending_lines(CELL, found, "python -m jigsaw residual"))) == []


def test_row_of_passing_entry_gives_a_line(found):
    passing = f"project:residual:{CELL}/vertex_++/D/setup_rising/rise"
    text = f"{MISS_KEY}   misses\n{passing}   misses\nproject:residual   not built\n"
    (line,) = listed_check(CELL, found, text)
    assert line.startswith(passing) and "meets both comparisons" in line


@pytest.mark.parametrize("entry", ["D setup_rising", "D setup rise", "D setup_rising rise fall", ""])
def test_garbled_entry_name_fails(entry):
    with pytest.raises(ResidualError, match="cannot read the pin and kind"):
        pin_kind(entry)


# ------------------------------------------------------------------------------
# Sample netlists of the flip-flop
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    ctx = context(CELL, build=tmp_path_factory.mktemp("build"))
    setting = set_up(ctx)
    vertices = [p for p in setting.points if p.kind == "vertex"]
    drawn = draws(1, device_sigmas(ctx.subcircuit, length_sigmas(ctx.kit)), 3, method()["residual"]["seed"])
    paths = write_samples(ctx.subcircuit, setting.found, vertices[0], drawn, tmp_path_factory.mktemp("samples"))
    return SimpleNamespace(subcircuit=ctx.subcircuit, found=setting.found, vertices=vertices, drawn=drawn,
                           paths=paths)


def written_nm(text, device):
    (value,) = re.findall(rf"^{device} .*\bl=([0-9.]+)n\b", text, re.MULTILINE)
    return value


def test_sample_length_by_hand(flop):
    device = flop.subcircuit.transistors[1].name
    vertex = lengths(flop.subcircuit, flop.found, flop.vertices[0].z)[device]
    expected_nm = (vertex + flop.drawn[1][1]) * 1e9
    assert float(written_nm(flop.paths[1].read_text(), device)) == pytest.approx(expected_nm, abs=1e-6)
    assert check_sample(flop.paths[1], flop.subcircuit, flop.found, flop.vertices[0], 2, flop.drawn[1])


def edited_title(flop, old, new):
    first, rest = flop.paths[1].read_text().split("\n", 1)
    assert old in first
    return first.replace(old, new) + "\n" + rest


def edited_length(flop):
    device = flop.subcircuit.transistors[1].name
    text = flop.paths[1].read_text()
    longer = f"l={float(written_nm(text, device)) + 0.001:.9f}n"
    return re.sub(rf"^({device} .*\b)l=[0-9.]+n\b", rf"\g<1>{longer}", text, count=1, flags=re.MULTILINE)


@pytest.mark.parametrize("edit, message", [
    (lambda flop: edited_title(flop, "sample 2", "sample 3"), "names .* sample 3, not"),
    (lambda flop: edited_title(flop, flop.vertices[0].label, flop.vertices[1].label), "its title names"),
    (edited_length, "nm, not the"),
], ids=["sample number", "point", "length"])
def test_edited_sample_fails(flop, tmp_path, edit, message):
    path = tmp_path / flop.paths[1].name
    path.write_text(edit(flop))
    with pytest.raises(ResidualError, match=message):
        check_sample(path, flop.subcircuit, flop.found, flop.vertices[0], 2, flop.drawn[1])


# ------------------------------------------------------------------------------
# Studied entries and searches
# ------------------------------------------------------------------------------

def nominal_values(setup_rising=0.100, setup_falling=0.080, recovery=0.060):
    return {Arc(SETUP, "setup", "D"):                                    setup_rising,
            Arc("D setup_falling fall", "setup", "D"):                   setup_falling,
            Arc(RECOVER, "recovery", "RESET_B"):                         recovery,
            Arc(HOLD, "hold", "D"):                                      0.030,
            Arc("D hold_falling rise", "hold", "D"):                     0.040,
            Arc("RESET_B removal_rising rise", "removal", "RESET_B"):    0.0}


@pytest.mark.parametrize("rising, falling, setup", [(0.100, 0.080, SETUP),
                                                     (0.080, 0.100, "D setup_falling fall")])
def test_largest_data_entries(rising, falling, setup):
    chosen = studied_entries(nominal_values(rising, falling), {"D"}, 0.020)
    assert [a.name for a in chosen] == [setup, "D hold_falling rise"]


@pytest.mark.parametrize("below, kept", [(0.0199, True), (0.0201, False)])
def test_recovery_within_window(below, kept):
    chosen = [a.name for a in studied_entries(nominal_values(recovery=0.100 - below), {"D"}, 0.020)]
    assert chosen == [SETUP] + [RECOVER] * kept + ["D hold_falling rise"]


def test_recovery_above_data_pin_kept():
    chosen = [a.name for a in studied_entries(nominal_values(recovery=0.150), {"D"}, 0.020)]
    assert chosen == [SETUP, RECOVER, "D hold_falling rise"]


def test_no_constraint_at_nominal_fails():
    with pytest.raises(ResidualError, match="no setup, recovery, hold or removal"):
        studied_entries({Arc("CLK to outputs", "delay", "CLK"): 0.2}, {"D"}, 0.020)


def family_giving(found):
    return SimpleNamespace(tables={"rise_constraint": None}, combine=lambda values, keys: dict(found))


SEARCHED = {"pass_fail": 0.100, "pushout": 0.104, "rise_constraint": 0.104, "slope": -0.4, "tau": 0.01}


def test_searches_combined():
    found = combined([({}, None, 7), ({}, None, 5)], family_giving(SEARCHED), SETUP)
    assert (found["pushout"], found["value"], found["transients"]) == (0.104, 0.104, 12)


@pytest.mark.parametrize("results, found, message", [
    ([({"error": "ngspice stopped\nat 1.2 ns"}, None, 5)], SEARCHED, "sample 2: ngspice stopped$"),
    ([({}, None, 3), (None, RuntimeError("timestep too small"), 4)], SEARCHED, "sample 2: timestep too small$"),
    ([({}, None, 5)], dict(SEARCHED, pushout=None), "sample 2: the search gave no pushout offset"),
], ids=["error in result", "error of run", "no pushout"])
def test_failed_search_fails(results, found, message):
    with pytest.raises(ResidualError, match=f"^{SETUP} at vertex_\\+\\+ {message}"):
        combined(results, family_giving(found), f"{SETUP} at vertex_++ sample 2")
