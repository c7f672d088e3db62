# ------------------------------------------------------------------------------
# test_precision.py   Precision study figures and the options chosen
# ------------------------------------------------------------------------------

import re

import pytest

from jigsaw import ROOT
from jigsaw.config import Options, options
from jigsaw.precision import (SETTINGS, Entry, PrecisionError, _predicted, choose, read_rows,
                               summarise, write_rows)

PS = 1e-12
REPORT = ROOT / "reports" / "boundary_precision.md"

LOOSE = Options("loose", "method=gear reltol=1e-3", 5 * PS, 10 * PS)
MIDDLE = Options("middle", "method=gear reltol=1e-3", 2 * PS, 2 * PS)
TIGHT = Options("tight", "method=gear reltol=1e-5", 1 * PS, 1 * PS)
MADE = [LOOSE, MIDDLE, TIGHT]


def entry(setting, netlist, pushout, point="corners"):
    return Entry("D hold_rising rise", (point, (0.158, 0.158)), setting, netlist, None,
                 {"pass_fail": pushout - 0.004, "pushout": pushout, "runs": 10, "cpu_seconds": 10.0})


def rows_of(values):
    """Rows of a made-up study: values is {(setting, netlist): pushout in ns}."""
    entries = [entry(setting, netlist, value) for (setting, netlist), value in values.items()]
    return summarise(entries, MADE)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_errors_and_shifts_by_hand():
    rows, costs = rows_of({("loose", "nominal"): -0.0873, ("loose", "longer_9nm"): -0.0929,
                           ("middle", "nominal"): -0.0847, ("middle", "longer_9nm"): -0.0909,
                           ("tight", "nominal"): -0.0846, ("tight", "longer_9nm"): -0.0908})
    loose = next(r for r in rows if r["setting"] == "loose" and r["criterion"] == "pushout")
    assert loose["error"] == pytest.approx(-2.7)
    assert loose["shift"] == pytest.approx(-5.6)
    assert loose["shift_error"] == pytest.approx(0.6)
    assert costs["loose"] == pytest.approx(1.0)


def test_predicted_change_by_hand():
    # ratio falls by 1.8 a ns, so 0.1 ps of offset moves a 256 ps relaxed delay by -0.046 ps
    result = {"slope": -1.8, "relaxed_delay": 0.256, "pushout": -0.0873}
    assert _predicted(result) == pytest.approx(-1.8 * 1e-4 * 0.256)
    assert _predicted({"slope": None, "relaxed_delay": 0.256}) is None


# ------------------------------------------------------------------------------
# Recorded rows
# ------------------------------------------------------------------------------

def test_rows_round_trip(tmp_path):
    entries = [entry("loose", "nominal", -0.0873), entry("loose", "longer_9nm", -0.0929),
               Entry("D setup_rising rise", ("residual", (2.5074, 0.158)), "middle", "nominal", None,
                     {"error": "D setup: ngspice log holds 'Timestep too small'", "transients": 1})]
    path = tmp_path / "rows.csv"
    write_rows(path, entries)
    back = read_rows(path)
    assert [(e.family, e.point[0], e.setting, e.netlist) for e in back] == \
        [(e.family, e.point[0], e.setting, e.netlist) for e in entries]
    assert back[0].result["pushout"] == pytest.approx(-0.0873)
    assert back[2].result["error"].startswith("D setup") and back[2].result["runs"] == 1


@pytest.mark.parametrize("change", ["garbled", "short", "header", "point"])
def test_garbled_rows_fail(tmp_path, change):
    path = tmp_path / "rows.csv"
    write_rows(path, [entry("loose", "nominal", -0.0873)])
    lines = path.read_text().splitlines()
    if change == "garbled":
        lines[2] = lines[2].replace("-87.300", "-87.3x")
    elif change == "short":
        lines[2] = ",".join(lines[2].split(",")[:-2])
    elif change == "header":
        lines[1] = lines[1].replace("pushout", "push")
    else:
        lines[2] = lines[2].replace("corners", "middle", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PrecisionError):
        read_rows(path)


def test_missing_rows_fail(tmp_path):
    with pytest.raises(PrecisionError):
        read_rows(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# Choice of settings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, error, chosen", [
    (-0.0846, 1.05, "loose"), (-0.0846, 1.07, "middle"),
    (-0.0010, 0.49, "loose"), (-0.0010, 0.51, "middle"),
])
def test_nominal_choice_just_inside_and_past_the_limit(value, error, chosen):
    # a quarter of the bound: 1.06 ps at 84.6 ps, and of the 2 ps floor near zero
    rows, _ = rows_of({("loose", "nominal"): value + error * 1e-3, ("middle", "nominal"): value,
                       ("tight", "nominal"): value})
    costs = {"loose": 0.5, "middle": 1.5, "tight": 5.0}
    assert choose(rows, costs, MADE)["nominal"][0].name == chosen


@pytest.mark.parametrize("cheap", ["loose", "middle"])
def test_cheapest_passing_setting_chosen_in_both_orders(cheap):
    rows, _ = rows_of({("loose", "nominal"): -0.0846, ("middle", "nominal"): -0.0846,
                       ("tight", "nominal"): -0.0846})
    costs = {"loose": 0.5, "middle": 1.5, "tight": 5.0}
    if cheap == "middle":
        costs = {"loose": 1.5, "middle": 0.5, "tight": 5.0}
    assert choose(rows, costs, MADE)["nominal"][0].name == cheap


@pytest.mark.parametrize("shift_error, chosen", [(0.09, "loose"), (0.11, "middle")])
def test_corner_choice_on_the_shift(shift_error, chosen):
    rows, _ = rows_of({("loose", "nominal"): -0.0846, ("loose", "longer_9nm"): -0.0908 + shift_error * 1e-3,
                       ("middle", "nominal"): -0.0846, ("middle", "longer_9nm"): -0.0908,
                       ("tight", "nominal"): -0.0846, ("tight", "longer_9nm"): -0.0908})
    costs = {"loose": 0.5, "middle": 1.5, "tight": 5.0}
    assert choose(rows, costs, MADE)["corners"][0].name == chosen


def test_no_setting_meets_the_target():
    rows, _ = rows_of({("loose", "nominal"): -0.0800, ("middle", "nominal"): -0.0810,
                       ("tight", "nominal"): -0.0846})
    assert choose(rows, {"loose": 0.5, "middle": 1.5, "tight": 5.0}, MADE)["nominal"] is None


def test_missing_shift_meets_no_target():
    rows, _ = rows_of({("loose", "nominal"): -0.0846, ("middle", "nominal"): -0.0846,
                       ("middle", "longer_9nm"): -0.0908, ("tight", "nominal"): -0.0846,
                       ("tight", "longer_9nm"): -0.0908})
    found = choose(rows, {"loose": 0.5, "middle": 1.5, "tight": 5.0}, MADE)
    assert found["corners"][0].name == "middle"


# ------------------------------------------------------------------------------
# Committed study and the stated options
# ------------------------------------------------------------------------------

def chosen_in_report(text=None):
    """The setting named for each kind of deck in section 5 of the report, and only there."""
    text = REPORT.read_text() if text is None else text
    section = text.split("## 5 Settings chosen", 1)
    if len(section) != 2:
        raise AssertionError(f"{REPORT} has no section of the settings chosen")
    body = section[1].split("\n## ", 1)[0]
    found = dict(re.findall(r"^\| (nominal|corners|residual) \| (\S+) \|", body, re.MULTILINE))
    if set(found) != {"nominal", "corners", "residual"}:
        raise AssertionError(f"{REPORT} names settings for {sorted(found)} only")
    return found


def test_settings_chosen_are_read_from_their_own_section():
    """A later section's table of the same kinds, as the session engine's section has,
    names no setting."""
    text = ("## 5 Settings chosen\n\n| nominal | step_5ps |\n| corners | step_2ps |\n"
            "| residual | step_1ps |\n\n## 8 Session engine\n\n| nominal | 27 | 0.553 |\n"
            "| corners | 27 | 0.631 |\n| residual | 27 | 0.647 |\n")
    assert chosen_in_report(text) == {"nominal": "step_5ps", "corners": "step_2ps",
                                      "residual": "step_1ps"}
    with pytest.raises(AssertionError, match="names settings for"):
        chosen_in_report("## 5 Settings chosen\n\n| nominal | step_5ps |\n\n## 8 Session\n"
                         "| corners | 27 |\n| residual | 27 |\n")


@pytest.mark.parametrize("kind", ["nominal", "corners", "residual"])
def test_stated_options_are_those_the_study_chose(kind):
    by_name = {s.name: s for s in SETTINGS}
    name = chosen_in_report()[kind]
    assert name in by_name, f"the study chose {name!r} for {kind} decks, a setting it does not hold"
    stated, study = options(kind), by_name[name]
    assert (stated.spice, stated.delay_step, stated.constraint_step) == \
        (study.spice, study.delay_step, study.constraint_step)


# ------------------------------------------------------------------------------
# Committed files and the options that built them
# ------------------------------------------------------------------------------

LISTED = "project:options:"


def listed_cells():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len(LISTED):] for row in rows if row.startswith(LISTED)}


def committed_files():
    return sorted((ROOT / "liberty").glob("*/*.lib")) + sorted((ROOT / "reports" / "views").glob("*.lib"))


@pytest.mark.parametrize("path", committed_files(), ids=lambda path: path.name)
def test_committed_file_built_with_the_stated_options_or_listed(path):
    from jigsaw.liberty import read_cell

    model = read_cell(path)
    found, cell = model.options, model.name
    assert found is not None, f"{path} names no deck options"
    if found.same_as(options("nominal")):
        assert cell not in listed_cells(), f"{cell} is built with the stated options but stands listed"
    else:
        assert cell in listed_cells(), (f"{path} was built with {found.spice!r} and a "
                                        f"{found.constraint_step / PS:g} ps constraint step, not the "
                                        f"stated nominal options, and {cell} is not listed")


@pytest.mark.parametrize("family, chosen", [("CLK min_pulse_width rise", "loose"),
                                            ("D setup_rising rise", "middle")])
def test_residual_choice_reads_setup_and_hold_alone(family, chosen):
    def made(setting, netlist, value, name):
        return Entry(name, ("residual", (2.5074, 0.158)), setting, netlist, None,
                     {"pass_fail": value - 0.004, "pushout": value, "runs": 10, "cpu_seconds": 10.0})

    entries = [made(s, n, v, "D hold_rising rise") for (s, n), v in {
        ("loose", "nominal"): -0.3707, ("loose", "longer_9nm"): -0.3623,
        ("middle", "nominal"): -0.3707, ("middle", "longer_9nm"): -0.3623,
        ("tight", "nominal"): -0.3707, ("tight", "longer_9nm"): -0.3623}.items()]
    # the loose setting misses the shift of the second family by 0.3 ps
    entries += [made(s, n, v, family) for (s, n), v in {
        ("loose", "nominal"): 0.7000, ("loose", "longer_9nm"): 0.7103,
        ("middle", "nominal"): 0.7000, ("middle", "longer_9nm"): 0.7100,
        ("tight", "nominal"): 0.7000, ("tight", "longer_9nm"): 0.7100}.items()]
    rows, _ = summarise(entries, MADE)
    found = choose(rows, {"loose": 0.5, "middle": 1.5, "tight": 5.0}, MADE)
    assert found["residual"][0].name == chosen
