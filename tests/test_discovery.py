# ------------------------------------------------------------------------------
# test_discovery.py   Pin classes, functions and arcs found by simulation
# ------------------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jigsaw.arcs import PinClass
from jigsaw.discovery import (KIND_ORDER, DiscoveryError, classify, first_fit, minimise,
                              scan_selects)
from jigsaw.netlist import NetlistError, read_subcircuit
from jigsaw.sim import Corner, Simulator

KIT       = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
NETLIST   = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
CASES     = Path(__file__).resolve().parent / "cases"
CORNER    = Corner("slow_1p08V_125C", 1.08, 125.0, 0.6)
CELLS     = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1")


def simulator(folder):
    return Simulator(folder, SPICEINIT, CORNER)


def arc_set(behaviour):
    return {(a.pin, a.related_pin, a.timing_type, a.timing_sense) for a in behaviour.arcs}


def arc(behaviour, pin, related_pin, timing_type):
    found = [a for a in behaviour.arcs
             if (a.pin, a.related_pin, a.timing_type) == (pin, related_pin, timing_type)]
    assert len(found) == 1
    return found[0]


@pytest.fixture(scope="module")
def behaviours(tmp_path_factory):
    base = tmp_path_factory.mktemp("discovery")

    def run(cell):
        return classify(read_subcircuit(NETLIST, cell), simulator(base / cell), NETLIST)

    # Three ngspice runs at most, one per thread
    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(CELLS, pool.map(run, CELLS)))


# ------------------------------------------------------------------------------
# Flip-flop with clear
# ------------------------------------------------------------------------------

def test_dfrbp_classes(behaviours):
    found = behaviours["sg13g2_dfrbp_1"]
    assert found.inputs == ["CLK", "D", "RESET_B"]
    assert found.outputs == ["Q", "Q_N"]
    assert found.classes == {
        "CLK":     PinClass("CLK", "edge_clock", 1),
        "D":       PinClass("D", "data"),
        "RESET_B": PinClass("RESET_B", "async", 0, {"Q": 0, "Q_N": 1}),
    }
    assert 1 <= found.transients <= 12


def test_dfrbp_function(behaviours):
    found = behaviours["sg13g2_dfrbp_1"]
    assert found.group == "ff"
    assert found.next_state == "D"
    assert found.polarity == {"Q": 1, "Q_N": -1}
    assert found.sequential == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    assert found.function("Q") == "IQ"
    assert found.function("Q_N") == "IQN"


def test_dfrbp_arcs(behaviours):
    found = behaviours["sg13g2_dfrbp_1"]
    assert arc_set(found) == {
        ("Q",       "CLK",     "rising_edge",     "non_unate"),
        ("Q_N",     "CLK",     "rising_edge",     "non_unate"),
        ("Q",       "RESET_B", "clear",           "positive_unate"),
        ("Q_N",     "RESET_B", "preset",          "negative_unate"),
        ("D",       "CLK",     "setup_rising",    None),
        ("D",       "CLK",     "hold_rising",     None),
        ("RESET_B", "CLK",     "recovery_rising", None),
        ("RESET_B", "CLK",     "removal_rising",  None),
        ("CLK",     "CLK",     "min_pulse_width", None),
        ("RESET_B", "RESET_B", "min_pulse_width", None),
    }


def test_dfrbp_side_states(behaviours):
    found = behaviours["sg13g2_dfrbp_1"]
    running = [{"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}]
    every = [{"CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1)]
    assert arc(found, "Q", "CLK", "rising_edge").side_states == running
    assert arc(found, "CLK", "CLK", "min_pulse_width").side_states == running
    assert arc(found, "D", "CLK", "setup_rising").side_states == [{"RESET_B": 1}]
    assert arc(found, "Q", "RESET_B", "clear").side_states == every
    assert arc(found, "RESET_B", "CLK", "recovery_rising").side_states == [{"D": 1}]


# ------------------------------------------------------------------------------
# Latch, clock gate and scan flip-flop
# ------------------------------------------------------------------------------

def test_dlhq_is_transparent_high_latch(behaviours):
    found = behaviours["sg13g2_dlhq_1"]
    assert found.classes["GATE"] == PinClass("GATE", "level_enable", 1)
    assert found.classes["D"].kind == "data"
    assert (found.group, found.next_state, found.polarity) == ("latch", "D", {"Q": 1})
    assert found.sequential == {"enable": "GATE", "data_in": "D"}
    assert arc_set(found) == {
        ("Q",    "GATE", "rising_edge",     "non_unate"),
        ("Q",    "D",    "combinational",   "positive_unate"),
        ("D",    "GATE", "setup_falling",   None),
        ("D",    "GATE", "hold_falling",    None),
        ("GATE", "GATE", "min_pulse_width", None),
    }


def test_slgcp_is_gated_clock(behaviours):
    found = behaviours["sg13g2_slgcp_1"]
    assert found.classes["CLK"] == PinClass("CLK", "gated_clock", 1)
    assert [found.classes[pin].kind for pin in ("GATE", "SCE")] == ["data", "data"]
    assert (found.group, found.next_state, found.polarity) == ("statetable", "GATE|SCE",
                                                               {"GCLK": 1})
    assert found.sequential["table"].startswith("L L L : - : L, L L H : - : H")
    assert ("GCLK", "CLK", "combinational", "positive_unate") in arc_set(found)
    assert ("GATE", "CLK", "setup_rising", None) in arc_set(found)


def test_sdfbbp_scan_and_set(behaviours):
    found = behaviours["sg13g2_sdfbbp_1"]
    kinds = {pin: cls.kind for pin, cls in found.classes.items()}
    assert kinds == {"CLK": "edge_clock", "D": "data", "RESET_B": "async", "SCD": "data",
                     "SCE": "scan_select", "SET_B": "async"}
    assert found.classes["SET_B"].forces == {"Q": 1, "Q_N": 0}
    assert found.next_state == "(SCD&SCE)|(D&!SCE)"
    assert found.sequential == {
        "clocked_on":        "CLK",
        "next_state":        "(SCD&SCE)|(D&!SCE)",
        "clear":             "!RESET_B",
        "preset":            "!SET_B",
        "clear_preset_var1": "H",
        "clear_preset_var2": "L",
    }
    assert ("Q", "SET_B", "preset", "negative_unate") in arc_set(found)
    assert ("Q_N", "SET_B", "clear", "positive_unate") in arc_set(found)


# ------------------------------------------------------------------------------
# Broken cells
# ------------------------------------------------------------------------------

def test_input_that_drives_nothing_fails(tmp_path):
    path = CASES / "spare_input.spice"
    cell = read_subcircuit(path, "jigsaw_spare_inv")
    assert cell.pins("input") == ["A", "SPARE"]
    with pytest.raises(DiscoveryError, match="input SPARE never affects any output"):
        classify(cell, simulator(tmp_path), path)


def test_garbled_subcircuit_fails():
    with pytest.raises(NetlistError, match="garbled parameter 'l='"):
        read_subcircuit(CASES / "garbled.spice", "jigsaw_cut_inv")


def test_garbled_file_fails_in_ngspice(tmp_path):
    path = CASES / "garbled.spice"
    cell = read_subcircuit(path, "jigsaw_plain_inv")
    with pytest.raises(DiscoveryError, match="jigsaw_plain_inv: discovery transient failed"):
        classify(cell, simulator(tmp_path), path)


# ------------------------------------------------------------------------------
# Class order and functions
# ------------------------------------------------------------------------------

def test_first_fitting_class_wins_in_either_order():
    outcomes = {"async":        None,
                "gated_clock":  PinClass("CLK", "gated_clock", 1),
                "edge_clock":   PinClass("CLK", "edge_clock", 1),
                "level_enable": None,
                "data":         PinClass("CLK", "data")}
    assert first_fit(outcomes).kind == "gated_clock"
    assert first_fit(outcomes, tuple(reversed(KIND_ORDER))).kind == "data"
    assert first_fit(outcomes, ("level_enable", "edge_clock", "gated_clock")).kind == "edge_clock"
    assert first_fit({kind: None for kind in KIND_ORDER}) is None


def test_mux_reduces_to_sum_of_products():
    names = ["D", "SCD", "SCE"]
    table = {(d, scd, sce): scd if sce else d
             for d in (0, 1) for scd in (0, 1) for sce in (0, 1)}
    assert minimise(table, names) == "(SCD&SCE)|(D&!SCE)"
    assert scan_selects(table, names) == ["SCE"]


def test_unseen_settings_are_free():
    assert minimise({(0, 0): 0, (1, 0): 1, (1, 1): 1}, ["D", "E"]) == "D"
    assert minimise({(0,): 1, (1,): 0}, ["D"]) == "!D"
    assert minimise({(0,): 1, (1,): 1}, ["D"]) == "1"
    assert scan_selects({(g, s): g | s for g in (0, 1) for s in (0, 1)}, ["GATE", "SCE"]) == []
