# ------------------------------------------------------------------------------
# test_netlist.py   Kit subcircuit reading, directions and writing
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from jigsaw.netlist import NetlistError, read_subcircuit

KIT     = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
NETLIST = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CELL    = "sg13g2_dfrbp_1"
CASES   = Path(__file__).resolve().parent / "cases"

PLAIN = """\
.subckt unit_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
"""
NMOS = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1"


@pytest.fixture(scope="module")
def flop():
    return read_subcircuit(NETLIST, CELL)


def written(tmp_path, text, name="unit.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def with_line(tmp_path, line):
    return written(tmp_path, PLAIN.replace(NMOS, line))


# ------------------------------------------------------------------------------
# Kit flop
# ------------------------------------------------------------------------------

def test_flop_transistors(flop):
    assert flop.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert len(flop.transistors) == 34
    assert sum(t.polarity == "n" for t in flop.transistors) == 17
    xp5 = next(t for t in flop.transistors if t.name == "XP5")
    assert (xp5.drain, xp5.gate, xp5.source, xp5.bulk) == ("net7", "net4", "VDD", "VDD")
    assert xp5.length == pytest.approx(130e-9)
    assert xp5.width == pytest.approx(420e-9)
    assert xp5.fingers == 1


def test_flop_directions(flop):
    assert flop.directions() == {
        "Q": "output", "Q_N": "output",
        "CLK": "input", "D": "input", "RESET_B": "input",
        "VDD": "supply", "VSS": "supply",
    }
    assert flop.pins("input") == ["CLK", "D", "RESET_B"]
    assert flop.pins("output") == ["Q", "Q_N"]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def test_round_trip(flop, tmp_path):
    again = read_subcircuit(written(tmp_path, flop.text()), CELL)
    assert again.ports == flop.ports
    assert again.transistors == flop.transistors


def test_instance_length(flop, tmp_path):
    again = read_subcircuit(written(tmp_path, flop.text({"XP5": 260e-9})), CELL)
    before = {t.name: t for t in flop.transistors}
    for transistor in again.transistors:
        original = before[transistor.name]
        if transistor.name != "XP5":
            assert transistor == original
            continue
        assert transistor.length == pytest.approx(260e-9, rel=1e-9)
        assert list(transistor.params) == list(original.params)
        assert {k: v for k, v in transistor.params.items() if k != "l"} == \
               {k: v for k, v in original.params.items() if k != "l"}
        assert (transistor.drain, transistor.gate, transistor.source, transistor.bulk, transistor.model) == \
               (original.drain, original.gate, original.source, original.bulk, original.model)


def test_unknown_instance_fails(flop):
    with pytest.raises(NetlistError, match="XP99"):
        flop.text({"XP5": 260e-9, "XP99": 260e-9})


# ------------------------------------------------------------------------------
# Garbled lines
# ------------------------------------------------------------------------------

def test_plain_inverter_reads(tmp_path):
    cell = read_subcircuit(written(tmp_path, PLAIN), "unit_inv")
    assert [t.name for t in cell.transistors] == ["XP0", "XN0"]
    assert cell.directions() == {"Y": "output", "A": "input", "VDD": "supply", "VSS": "supply"}


@pytest.mark.parametrize("line", [
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n ng=1 m=1", id="no_length"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l= ng=1 m=1", id="empty_length"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130x ng=1 m=1", id="bad_unit"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=1.3.0n ng=1 m=1", id="bad_number"),
    pytest.param("XN0 Y A VSS VSS sg13_hv_nmos w=740.00n l=130.00n ng=1 m=1", id="unknown_model"),
    pytest.param("XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l 130.00n", id="no_equals"),
    pytest.param("XN0 Y A VSS", id="short_line"),
    pytest.param("MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n", id="not_instance"),
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(NetlistError):
        read_subcircuit(with_line(tmp_path, line), "unit_inv")


def test_missing_ends_fails(tmp_path):
    with pytest.raises(NetlistError, match=".ends"):
        read_subcircuit(written(tmp_path, PLAIN.replace(".ends\n", "")), "unit_inv")


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError, match="unit_nand"):
        read_subcircuit(written(tmp_path, PLAIN), "unit_nand")


def test_repeated_instance_fails(tmp_path):
    with pytest.raises(NetlistError, match="repeated"):
        read_subcircuit(with_line(tmp_path, NMOS.replace("XN0 Y", "XP0 Y")), "unit_inv")


def test_missing_supply_fails(tmp_path):
    with pytest.raises(NetlistError, match="VSS"):
        read_subcircuit(written(tmp_path, PLAIN.replace("VSS", "GND")), "unit_inv")


def test_nets_differing_in_case_fail():
    with pytest.raises(NetlistError, match="nets S and s differ only in case"):
        read_subcircuit(CASES / "case_clash.spice", "jigsaw_case_clash")
