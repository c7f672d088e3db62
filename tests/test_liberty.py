# ------------------------------------------------------------------------------
# test_liberty.py   Liberty writer round trip and tool checks
# ------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from jigsaw.config import ConfigError, Options
from jigsaw.kit import Kit
from jigsaw.liberty import library_text, read_cell, read_tables, write_library
from jigsaw.model import CellModel, Pin, Sequential, TimingArc
from jigsaw.table import Table

CELL      = "sg13g2_dfrbp_1"
CORNER    = "slow_1p08V_125C"
GENERATOR = "python -m jigsaw.characterise sg13g2_dfrbp_1"

SLEWS       = np.geomspace(0.01, 2.5, 7)
LOADS       = np.geomspace(0.0005, 0.3, 9)
CONSTRAINED = np.geomspace(0.01, 2.5, 5)
RELATED     = np.geomspace(0.01, 2.5, 3)


# ------------------------------------------------------------------------------
# Made-up flop and latch models
# ------------------------------------------------------------------------------

def delay_tables(keys, offset):
    tables = {}
    for n, key in enumerate(keys):
        slew, load = SLEWS[:, None], LOADS[None, :]
        values = offset + 0.01 * n + 0.31 * slew + 5.7 * load + 0.013 * np.sqrt(slew * load)
        tables[key] = Table(SLEWS, values, LOADS)
    return tables


def constraint_tables(keys, offset):
    tables = {}
    for n, key in enumerate(keys):
        values = offset + 0.007 * n + 0.23 * CONSTRAINED[:, None] - 0.11 * RELATED[None, :] ** 1.3
        tables[key] = Table(CONSTRAINED, values, RELATED)
    return tables


def pulse_tables(keys, offset):
    return {key: Table(CONSTRAINED, offset + 0.017 * n + 0.61 * CONSTRAINED ** 1.1) for n, key in enumerate(keys)}


def dfrbp_model():
    full = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    both = ("rise_constraint", "fall_constraint")
    q     = Pin("Q", "output", function="IQ", arcs=[
        TimingArc("CLK", "rising_edge", "non_unate", tables=delay_tables(full, 0.29)),
        TimingArc("RESET_B", "clear", "positive_unate", tables=delay_tables(("cell_fall", "fall_transition"), 0.41)),
    ])
    q_n   = Pin("Q_N", "output", function="IQN", arcs=[
        TimingArc("CLK", "rising_edge", "non_unate", tables=delay_tables(full, 0.33)),
        TimingArc("RESET_B", "preset", "negative_unate", tables=delay_tables(("cell_rise", "rise_transition"), 0.47)),
    ])
    clk   = Pin("CLK", "input", clock=True, rise_capacitance=0.00278645, fall_capacitance=0.00235507, arcs=[
        TimingArc("CLK", "min_pulse_width", tables=pulse_tables(both, 0.17)),
    ])
    d     = Pin("D", "input", rise_capacitance=0.00133949, fall_capacitance=0.00158707, arcs=[
        TimingArc("CLK", "setup_rising", tables=constraint_tables(both, 0.12)),
        TimingArc("CLK", "hold_rising", tables=constraint_tables(both, -0.05)),
    ])
    reset = Pin("RESET_B", "input", rise_capacitance=0.00473937, fall_capacitance=0.00480691, arcs=[
        TimingArc("CLK", "recovery_rising", tables=constraint_tables(("rise_constraint",), 0.2)),
        TimingArc("CLK", "removal_rising", tables=constraint_tables(("rise_constraint",), -0.17)),
        TimingArc("RESET_B", "min_pulse_width", tables=pulse_tables(("fall_constraint",), 0.16)),
    ])
    sequential = Sequential("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"})
    return CellModel(CELL, 52.6176, [q, q_n, clk, d, reset], sequential)


def dlhq_model():
    full = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    both = ("rise_constraint", "fall_constraint")
    q    = Pin("Q", "output", function="IQ", arcs=[
        TimingArc("D", "combinational", "positive_unate", tables=delay_tables(full, 0.21)),
        TimingArc("GATE", "rising_edge", "non_unate", tables=delay_tables(full, 0.26)),
    ])
    d    = Pin("D", "input", rise_capacitance=0.0013, fall_capacitance=0.0015, arcs=[
        TimingArc("GATE", "setup_falling", tables=constraint_tables(both, 0.09)),
        TimingArc("GATE", "hold_falling", tables=constraint_tables(both, -0.04)),
    ])
    gate = Pin("GATE", "input", clock=True, rise_capacitance=0.0021, fall_capacitance=0.0019, arcs=[
        TimingArc("GATE", "min_pulse_width", tables=pulse_tables(("rise_constraint",), 0.15)),
    ])
    sequential = Sequential("latch", ("IQ", "IQN"), {"enable": "GATE", "data_in": "D"})
    return CellModel("sg13g2_dlhq_1", 30.8448, [q, d, gate], sequential)


def rounded(values):
    return np.vectorize(lambda value: float(f"{value:.6g}"))(values)


@pytest.fixture(scope="module")
def header():
    return Kit().header(CORNER)


@pytest.fixture(params=["dfrbp", "dlhq"])
def written(request, tmp_path, header):
    model = dfrbp_model() if request.param == "dfrbp" else dlhq_model()
    return write_library(tmp_path / f"{model.name}.lib", model, header, CORNER, GENERATOR)


@pytest.fixture
def flop(tmp_path, header):
    return write_library(tmp_path / f"{CELL}.lib", dfrbp_model(), header, CORNER, GENERATOR)


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

def test_tables_round_trip(flop):
    model = dfrbp_model()
    tables = read_tables(flop)
    expected = {(pin.name, arc.related_pin, arc.timing_type, arc.when, key): table
                for pin in model.pins for arc in pin.arcs for key, table in arc.tables.items()}
    assert tables.keys() == expected.keys()
    for address, table in expected.items():
        back = tables[address]
        assert np.array_equal(back.index_1, rounded(table.index_1)), address
        assert np.array_equal(back.values, rounded(table.values)), address
        if table.index_2 is None:
            assert back.index_2 is None
        else:
            assert np.array_equal(back.index_2, rounded(table.index_2)), address


def test_cell_round_trip(flop, header):
    model, back = dfrbp_model(), read_cell(flop)
    assert back.name == CELL and back.area == 52.6176
    assert [pin.name for pin in back.pins] == [pin.name for pin in model.pins]
    assert back.sequential == model.sequential
    assert back.pin("CLK").clock and not back.pin("D").clock
    assert back.pin("D").rise_capacitance == 0.00133949
    assert back.pin("D").max_transition == header.default_max_transition
    assert back.pin("Q").max_capacitance == header.default_max_capacitance
    assert back.pin("Q").function == "IQ"
    arc = back.pin("Q_N").arcs[1]
    assert (arc.related_pin, arc.timing_type, arc.timing_sense, arc.when) == ("RESET_B", "preset", "negative_unate", None)


def test_deck_options_round_trip(tmp_path, header):
    model = dfrbp_model()
    model.options = Options("made", "method=gear reltol=1e-4", 2e-12, 0.5e-12)
    path = write_library(tmp_path / "options.lib", model, header, CORNER, GENERATOR)
    back = read_cell(path).options
    assert (back.spice, back.delay_step, back.constraint_step) == ("method=gear reltol=1e-4", 2e-12, 0.5e-12)
    assert library_text(read_cell(path), header, CORNER, GENERATOR) == path.read_text()


def test_file_without_deck_options_reads_none(flop):
    assert read_cell(flop).options is None


@pytest.mark.parametrize("line", [
    "   Its decks ran with .option method=gear reltol=1e-3, a largest step of 5 ps.",
    "   Its decks ran with .option method=euler, a largest step of 5 ps in delay decks and 10 ps in constraint decks.",
])
def test_garbled_deck_options_fail(tmp_path, header, line):
    model = dfrbp_model()
    model.options = Options("made", "method=gear reltol=1e-3", 5e-12, 10e-12)
    path = write_library(tmp_path / "garbled.lib", model, header, CORNER, GENERATOR)
    lines = path.read_text().splitlines()
    lines[1] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((ValueError, ConfigError)):
        read_cell(path)


def test_rewrite_is_identical(written, header):
    assert library_text(read_cell(written), header, CORNER, GENERATOR) == written.read_text()


def test_header_and_templates_written(flop, header):
    text = flop.read_text()
    assert text.startswith("/* Generated by jigsaw-corners: " + GENERATOR)
    assert "ngspice" in text.split("*/")[0]
    assert f"library ({CELL}_{CORNER}) {{" in text
    assert "nom_voltage : 1.08;" in text
    assert "default_max_transition : 2.5074;" in text
    assert f"default_operating_conditions : {header.operating_conditions.name};" in text
    for name in ("delay_7x9", "constraint_5x3", "pulse_5"):
        assert text.count(f"lu_table_template ({name})") == 1
    assert 'ff (IQ,IQN) {' in text and 'clear : "!RESET_B";' in text


def test_non_finite_refused(tmp_path, header):
    with pytest.raises(ValueError):
        Table(SLEWS, np.full(len(SLEWS), np.nan))

    model = dfrbp_model()
    model.pin("Q").arcs[0].tables["cell_rise"].values[2, 3] = np.nan
    path = tmp_path / "nan.lib"
    with pytest.raises(ValueError, match="cell_rise"):
        write_library(path, model, header, CORNER, GENERATOR)
    assert not path.exists()

    model = dfrbp_model()
    model.pin("D").rise_capacitance = float("nan")
    with pytest.raises(ValueError, match="rise_capacitance"):
        write_library(path, model, header, CORNER, GENERATOR)


# ------------------------------------------------------------------------------
# Tools read it cleanly
# ------------------------------------------------------------------------------

def test_opensta_reads_clean(written, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output


def test_yosys_reads_clean(written):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout


def test_rewrite_keeps_capacitance_of_many_digits(tmp_path, header):
    model = dfrbp_model()
    model.pin("D").rise_capacitance, model.pin("D").fall_capacitance = 0.00122945123, 0.00127496987
    first = write_library(tmp_path / "first.lib", model, header, CORNER, GENERATOR)
    again = library_text(read_cell(first), header, CORNER, GENERATOR)
    assert again == first.read_text()
    assert "capacitance : 0.00125221;" in again


# ------------------------------------------------------------------------------
# An arc with a when carries its slowest side state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_when_arc_written_from_its_slowest_side_state(tmp_path, header, order):
    from jigsaw.characterise import _slowest

    keys = [("Q", "cell_rise"), ("Q", "rise_transition")]
    fast = {"Q": {"rise": (300e-12, 90e-12)}}
    slow = {"Q": {"rise": (340e-12, 80e-12)}}
    found = _slowest([fast, slow] if order else [slow, fast], keys)
    assert found[("Q", "cell_rise")] == pytest.approx(0.340)
    assert found[("Q", "rise_transition")] == pytest.approx(0.080)

    table = {name: Table(SLEWS, np.full((len(SLEWS), len(LOADS)), found[("Q", name)]), LOADS)
             for _, name in keys}
    model = dfrbp_model()
    model.pin("Q").arcs.append(TimingArc("CLK", "rising_edge", "non_unate", "SCE", table))
    path = write_library(tmp_path / f"{CELL}.lib", model, header, CORNER, GENERATOR)
    tables = read_tables(path)
    written = tables[("Q", "CLK", "rising_edge", "SCE", "cell_rise")]
    assert np.allclose(written.values, 0.340)
    # the arc without a when keeps its own tables
    assert not np.allclose(tables[("Q", "CLK", "rising_edge", None, "cell_rise")].values, 0.340)


def test_arc_without_timing_type_reads_as_combinational(tmp_path, header):
    model = dlhq_model()
    text = library_text(model, header, CORNER, GENERATOR)
    assert text.count("timing_type : combinational;") == 1
    path = tmp_path / "untyped.lib"
    path.write_text(text.replace("timing_type : combinational;", ""))
    tables = read_tables(path)
    assert ("Q", "D", "combinational", None, "cell_rise") in tables
    assert not [address for address in tables if address[2] in (None, "None")]
