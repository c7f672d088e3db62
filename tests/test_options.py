# ------------------------------------------------------------------------------
# test_options.py   Simulator options of each kind of deck
# ------------------------------------------------------------------------------

import pytest

from jigsaw.config import ConfigError, Options, method, options, parse_options

PS = 1e-12
GOOD = {"spice": "method=gear reltol=1e-3", "delay_step_ps": 5, "constraint_step_ps": 10}


def test_nominal_set_from_method_file():
    stated = method()["options"]["nominal"]
    found = options("nominal")
    assert isinstance(found, Options) and found.name == "nominal"
    assert found.spice == " ".join(stated["spice"].split())
    assert found.delay_step == pytest.approx(stated["delay_step_ps"] * PS)
    assert found.constraint_step == pytest.approx(stated["constraint_step_ps"] * PS)
    assert options() == found


def test_given_settings_read():
    found = options("corners", {"options": {"corners": dict(GOOD, spice="method=trap  maxord=2")}})
    assert (found.name, found.spice) == ("corners", "method=trap maxord=2")
    assert found.delay_step == pytest.approx(5 * PS)


@pytest.mark.parametrize("settings", [{}, {"options": {}}, {"options": {"nominal": GOOD}}])
def test_missing_kind_fails(settings):
    with pytest.raises(ConfigError, match="no options for residual"):
        options("residual", settings)


@pytest.mark.parametrize("key", sorted(GOOD))
def test_missing_key_fails(key):
    found = {k: v for k, v in GOOD.items() if k != key}
    with pytest.raises(ConfigError, match=f"lack {key}"):
        parse_options("nominal", found)


def test_unknown_key_fails():
    with pytest.raises(ConfigError, match="unknown keys \\['max_step_ps'\\]"):
        parse_options("nominal", dict(GOOD, max_step_ps=5))


@pytest.mark.parametrize("spice", [
    pytest.param("method=gear reltol", id="option_without_value"),
    pytest.param("reltol=1e-3 bogus=2", id="unknown_option"),
    pytest.param("method=euler", id="unknown_method"),
    pytest.param("reltol=small", id="value_not_a_number"),
    pytest.param("maxord=7", id="order_out_of_range"),
    pytest.param("method=gear, reltol=1e-3", id="comma_between"),
])
def test_garbled_option_string_fails(spice):
    with pytest.raises(ConfigError, match="is not one that a deck may set"):
        parse_options("nominal", dict(GOOD, spice=spice))


@pytest.mark.parametrize("spice", ["", "   ", 3])
def test_empty_option_string_fails(spice):
    with pytest.raises(ConfigError, match="no .option line"):
        parse_options("nominal", dict(GOOD, spice=spice))


@pytest.mark.parametrize("spice", ["reltol=1e-3 reltol=1e-4", "method=gear METHOD=trap"])
def test_repeated_option_fails(spice):
    with pytest.raises(ConfigError, match="twice"):
        parse_options("nominal", dict(GOOD, spice=spice))


@pytest.mark.parametrize("key", ["delay_step_ps", "constraint_step_ps"])
@pytest.mark.parametrize("value", [0, -5, 0.0, 101, "5", True, None])
def test_step_out_of_range_or_not_a_number_fails(key, value):
    with pytest.raises(ConfigError, match=f"{key} = .* is not a step"):
        parse_options("nominal", dict(GOOD, **{key: value}))


@pytest.mark.parametrize("value", [0.5, 100])
def test_step_at_the_edges_reads(value):
    found = parse_options("nominal", dict(GOOD, constraint_step_ps=value))
    assert found.constraint_step == pytest.approx(value * PS)
