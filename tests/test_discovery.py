# ------------------------------------------------------------------------------
# test_discovery.py   Pin classes, functions and arcs found by simulation
# ------------------------------------------------------------------------------

import copy
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jigsaw import ROOT
from jigsaw.arcs import ArcSpec, PinClass
from jigsaw.discovery import (KIND_ORDER, DiscoveryError, Machine, behaviour_of, classify,
                              conditional_arcs, first_fit, flip, minimise, minterm, ordering_arcs,
                              scan_selects, scan_when)
from jigsaw.flow import compare_arcs
from jigsaw.netlist import NetlistError, read_subcircuit
from jigsaw.report import arcs_report
from jigsaw.sim import Corner, Simulator

KIT       = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
NETLIST   = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
CASES     = Path(__file__).resolve().parent / "cases"
CORNER    = Corner("slow_1p08V_125C", 1.08, 125.0, 0.6)
CELLS     = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
             "sg13g2_dllrq_1", "sg13g2_slgcp_1")
OWN       = {"jigsaw_dllr_hc":  "latch_low_clear.spice",
             "jigsaw_mxdff":    "mux_flop.spice",
             "jigsaw_dffn_set": "fall_flop_set.spice",
             "jigsaw_cg_pre":   "clock_gate.spice"}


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
    paths = {cell: NETLIST for cell in CELLS} | {cell: CASES / name for cell, name in OWN.items()}

    def run(cell):
        return classify(read_subcircuit(paths[cell], cell), simulator(base / cell), paths[cell])

    # Three ngspice runs at most, one per thread
    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(paths, pool.map(run, paths)))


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
    clears = [a for a in found.arcs if (a.pin, a.related_pin, a.timing_type) == ("Q", "RESET_B", "clear")]
    assert [a.side_states for a in clears] == [[state] for state in every]
    assert [a.when for a in clears] == ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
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


def test_dfrbp_2_behaves_as_dfrbp_1(behaviours):
    single, double = behaviours["sg13g2_dfrbp_1"], behaviours["sg13g2_dfrbp_2"]
    assert double.classes == single.classes
    assert double.sequential == single.sequential
    assert arc_set(double) == arc_set(single)
    assert double.test_cell is None and double.cell_attributes == {}


def test_dllrq_release_through_open_latch(behaviours):
    found = behaviours["sg13g2_dllrq_1"]
    assert found.classes["GATE_N"] == PinClass("GATE_N", "level_enable", 0)
    assert found.classes["RESET_B"] == PinClass("RESET_B", "async", 0, {"Q": 0})
    assert found.sequential == {"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}
    assert arc_set(found) == {
        ("Q",       "GATE_N",  "falling_edge",    "non_unate"),
        ("Q",       "D",       "combinational",   "positive_unate"),
        ("D",       "GATE_N",  "setup_rising",    None),
        ("D",       "GATE_N",  "hold_rising",     None),
        ("Q",       "RESET_B", "clear",           "positive_unate"),
        ("Q",       "RESET_B", "preset",          "positive_unate"),
        ("RESET_B", "GATE_N",  "recovery_rising", None),
        ("RESET_B", "GATE_N",  "removal_rising",  None),
        ("GATE_N",  "GATE_N",  "min_pulse_width", None),
        ("RESET_B", "RESET_B", "min_pulse_width", None),
    }
    assert arc(found, "Q", "RESET_B", "preset").side_states == [{"D": 1, "GATE_N": 0}]


def test_sdfbbp_ordering_and_scan_modes(behaviours):
    found = behaviours["sg13g2_sdfbbp_1"]
    whens = {(a.pin, a.timing_type): a.when for a in found.arcs if a.related_pin == "CLK"}
    assert whens[("D", "setup_rising")] == whens[("D", "hold_rising")] == "!SCE"
    assert whens[("SCD", "setup_rising")] == whens[("SCD", "hold_rising")] == "SCE"
    assert whens[("SCE", "setup_rising")] is None
    assert whens[("Q", "rising_edge")] is None and whens[("RESET_B", "recovery_rising")] is None
    assert ("SET_B", "RESET_B", "non_seq_setup_rising", None) in arc_set(found)
    assert ("SET_B", "RESET_B", "non_seq_hold_rising", None) in arc_set(found)
    assert not [a for a in found.arcs if a.pin == "RESET_B" and a.timing_type.startswith("non_seq")]


def test_sdfbbp_test_cell(behaviours):
    found = behaviours["sg13g2_sdfbbp_1"]
    assert found.pin_attributes == {"D": {"nextstate_type": "data"},
                                    "SCD": {"nextstate_type": "scan_in"},
                                    "SCE": {"nextstate_type": "scan_enable"}}
    assert found.test_cell == {
        "signal_type": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                        "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"},
        "next_state": "D"}
    assert found.notes == ["D and SCD enter the next state alike through the multiplexer that "
                           "SCE selects, and SCD is taken as the scan input by its name"]


def test_slgcp_clock_gate_attributes(behaviours):
    found = behaviours["sg13g2_slgcp_1"]
    assert found.cell_attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert found.pin_attributes == {"CLK":  {"clock_gate_clock_pin": "true"},
                                    "GATE": {"clock_gate_enable_pin": "true"},
                                    "SCE":  {"clock_gate_test_pin": "true"},
                                    "GCLK": {"clock_gate_out_pin": "true"}}
    assert found.notes == ["GATE and SCE enter the latch alike, and SCE is taken as the test pin "
                           "by its name"]


def test_records_round_trip(behaviours):
    for found in behaviours.values():
        assert type(found).from_json(found.to_json()) == found


# ------------------------------------------------------------------------------
# Own cells
# ------------------------------------------------------------------------------

def test_latch_with_active_high_clear(behaviours):
    found = behaviours["jigsaw_dllr_hc"]
    assert found.classes == {
        "D":      PinClass("D", "data"),
        "GATE_N": PinClass("GATE_N", "level_enable", 0),
        "CLR":    PinClass("CLR", "async", 1, {"Q": 0}),
    }
    assert found.sequential == {"enable": "!GATE_N", "data_in": "D", "clear": "CLR"}
    assert ("Q", "CLR", "clear", "negative_unate") in arc_set(found)
    assert ("Q", "CLR", "preset", "negative_unate") in arc_set(found)
    assert ("CLR", "GATE_N", "recovery_rising", None) in arc_set(found)
    assert arc(found, "Q", "CLR", "preset").side_states == [{"D": 1, "GATE_N": 0}]


def test_mux_flop_select(behaviours):
    found = behaviours["jigsaw_mxdff"]
    kinds = {pin: cls.kind for pin, cls in found.classes.items()}
    assert kinds == {"A0": "data", "A1": "data", "S": "scan_select", "CLK": "edge_clock"}
    assert found.next_state == "(A1&S)|(A0&!S)"
    whens = {(a.pin, a.timing_type): a.when for a in found.arcs}
    assert whens[("A0", "setup_rising")] == "!S" and whens[("A1", "setup_rising")] == "S"
    assert whens[("S", "setup_rising")] is None and whens[("Q", "rising_edge")] is None

    # Neither data pin has a scan name, so this is a multiplexer flop and not a scan cell
    assert found.test_cell is None and found.pin_attributes == {} and found.notes == []


def test_falling_flop_with_set(behaviours):
    found = behaviours["jigsaw_dffn_set"]
    assert found.classes == {
        "D":     PinClass("D", "data"),
        "CLK_N": PinClass("CLK_N", "edge_clock", 0),
        "SET_B": PinClass("SET_B", "async", 0, {"Q": 1, "Q_N": 0}),
    }
    assert found.sequential == {"clocked_on": "!CLK_N", "next_state": "D", "preset": "!SET_B"}
    assert arc_set(found) == {
        ("Q",     "CLK_N", "falling_edge",     "non_unate"),
        ("Q_N",   "CLK_N", "falling_edge",     "non_unate"),
        ("D",     "CLK_N", "setup_falling",    None),
        ("D",     "CLK_N", "hold_falling",     None),
        ("Q",     "SET_B", "preset",           "negative_unate"),
        ("Q_N",   "SET_B", "clear",            "positive_unate"),
        ("SET_B", "CLK_N", "recovery_falling", None),
        ("SET_B", "CLK_N", "removal_falling",  None),
        ("CLK_N", "CLK_N", "min_pulse_width",  None),
        ("SET_B", "SET_B", "min_pulse_width",  None),
    }
    assert arc(found, "SET_B", "CLK_N", "recovery_falling").side_states == [{"D": 0}]


def test_precontrol_clock_gate(behaviours):
    found = behaviours["jigsaw_cg_pre"]
    assert found.classes["CLK"] == PinClass("CLK", "gated_clock", 1)
    assert (found.group, found.next_state) == ("statetable", "EN|TE")
    assert found.cell_attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert found.pin_attributes["TE"] == {"clock_gate_test_pin": "true"}
    assert found.pin_attributes["EN"] == {"clock_gate_enable_pin": "true"}
    assert ("GCLK", "CLK", "combinational", "positive_unate") in arc_set(found)


def test_postcontrol_clock_gate(tmp_path):
    path = CASES / "clock_gate.spice"
    try:
        found = classify(read_subcircuit(path, "jigsaw_cg_post"), simulator(tmp_path), path)
    except DiscoveryError as error:
        assert False, f"discovery stopped: {error}"
    assert found.classes["CLK"] == PinClass("CLK", "gated_clock", 1)
    assert found.cell_attributes == {"clock_gating_integrated_cell": "latch_posedge_postcontrol"}
    assert ("GCLK", "CLK", "combinational", "positive_unate") in arc_set(found)
    assert ("GCLK", "TE", "combinational", "positive_unate") in arc_set(found)


# ------------------------------------------------------------------------------
# Learned machines without ngspice
# ------------------------------------------------------------------------------

def flop_machine(inputs, set_wins):
    """Rising-edge flop with active-low clear R and set S; set_wins picks the winner of both."""
    machine = Machine("jigsaw_model", inputs, ["Q"])
    index = {pin: i for i, pin in enumerate(inputs)}

    def after(vector, state, moved):
        target = flip(vector, moved)
        clear, preset = target[index["R"]] == 0, target[index["S"]] == 0
        if clear and preset:
            return (int(set_wins),)
        if clear or preset:
            return (int(preset),)
        if inputs[moved] == "C" and target[moved] == 1:
            return (target[index["D"]],)
        return state

    start = ((0,) * len(inputs), (int(set_wins),))
    seen, queue = {start}, [start]
    while queue:
        vector, state = queue.pop()
        for moved in range(len(inputs)):
            landing = after(vector, state, moved)
            machine.edges[(vector, state, moved)] = landing
            if (flip(vector, moved), landing) not in seen:
                seen.add((flip(vector, moved), landing))
                queue.append((flip(vector, moved), landing))
    return machine


@pytest.mark.parametrize("inputs", [["C", "D", "R", "S"], ["S", "R", "D", "C"]])
@pytest.mark.parametrize("set_wins", [True, False])
def test_winner_of_both_asserted_is_constrained(inputs, set_wins):
    found = behaviour_of(flop_machine(inputs, set_wins))
    ordering = {(a.pin, a.related_pin, a.timing_type) for a in found.arcs
                if a.timing_type.startswith("non_seq")}
    winner, other = ("S", "R") if set_wins else ("R", "S")
    assert ordering == {(winner, other, "non_seq_setup_rising"),
                        (winner, other, "non_seq_hold_rising")}
    assert found.sequential["clear_preset_var1"] == ("H" if set_wins else "L")


def test_no_ordering_check_with_one_async_pin():
    machine = flop_machine(["C", "D", "R", "S"], True)
    classes = behaviour_of(machine).classes
    classes["S"] = PinClass("S", "data")
    assert ordering_arcs(machine, classes) == []


def test_when_names_the_scan_mode():
    classes = {"D": PinClass("D", "data"), "SI": PinClass("SI", "data"),
               "SE": PinClass("SE", "scan_select"), "CK": PinClass("CK", "edge_clock", 1)}
    low = ArcSpec("D", "CK", "setup_rising", side_states=[{"SI": 0, "SE": 0}, {"SI": 1, "SE": 0}])
    high = ArcSpec("SI", "CK", "setup_rising", side_states=[{"D": 0, "SE": 1}, {"D": 1, "SE": 1}])
    both = ArcSpec("Q", "CK", "rising_edge", side_states=[{"D": 0, "SE": 0}, {"D": 0, "SE": 1}])
    own = ArcSpec("SE", "CK", "setup_rising", side_states=[{"D": 0, "SI": 1}])
    assert scan_when(low, classes) == "!SE"
    assert scan_when(high, classes) == "SE"
    assert scan_when(both, classes) is None
    assert scan_when(own, classes) is None
    assert scan_when(ArcSpec("D", "CK", "setup_rising", side_states=[{"SI": 0}]),
                     {"D": PinClass("D", "data")}) is None


def test_clear_and_preset_split_by_side_state():
    clear = ArcSpec("Q", "R", "clear", "positive_unate",
                    side_states=[{"D": 1, "C": 0}, {"D": 0, "C": 1}])
    lone = ArcSpec("Q", "S", "preset", "negative_unate", side_states=[{"D": 1, "C": 0}])
    edge = ArcSpec("Q", "C", "rising_edge", "non_unate", side_states=[{"D": 0}, {"D": 1}])
    through = ArcSpec("Q", "D", "combinational", "positive_unate",
                      side_states=[{"G": 1, "S": 0}, {"G": 1, "S": 1}])
    found = conditional_arcs([clear, lone, edge, through])
    assert [(a.timing_type, a.when, a.side_states) for a in found] == [
        ("clear", "!C&D", [{"D": 1, "C": 0}]),
        ("clear", "C&!D", [{"D": 0, "C": 1}]),
        ("preset", None, [{"D": 1, "C": 0}]),
        ("rising_edge", None, [{"D": 0}, {"D": 1}]),
        ("combinational", None, [{"G": 1, "S": 0}, {"G": 1, "S": 1}]),
    ]
    assert all(a.timing_sense == "positive_unate" for a in found[:2])


def test_minterm_names_every_side_pin():
    assert minterm({"SCE": 1, "D": 0, "CLK": 0}) == "!CLK&!D&SCE"
    assert minterm({"A": 1}) == "A"


# ------------------------------------------------------------------------------
# Broken cells
# ------------------------------------------------------------------------------

def test_cell_with_no_output_fails():
    with pytest.raises(NetlistError, match="jigsaw_no_output: no output port"):
        read_subcircuit(CASES / "no_output.spice", "jigsaw_no_output")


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


# ------------------------------------------------------------------------------
# Comparison with the kit
# ------------------------------------------------------------------------------

EXPLAINED = ROOT / "spec" / "kit_arc_differences.toml"


def test_six_cells_differ_only_as_explained(behaviours, tmp_path):
    kit_cells = {cell: behaviours[cell] for cell in CELLS}
    result = compare_arcs(kit_cells, EXPLAINED)
    assert result["unexplained"] == [] and result["stale"] == []
    splits = [(d.cell, d.pin, d.timing_type) for d in result["differences"] if d.kind == "split arc"]
    assert sorted(splits) == sorted(
        [(cell, "Q", "clear") for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1",
                                           "sg13g2_dllrq_1")]
        + [(cell, "Q_N", "preset") for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1")]
        + [("sg13g2_sdfbbp_1", "Q", "preset"), ("sg13g2_sdfbbp_1", "Q_N", "clear")])
    assert len(result["differences"]) - len(splits) == 6

    path = tmp_path / "arcs_vs_kit.md"
    arcs_report(path, "python -m jigsaw arcs", kit_cells, result)
    text = path.read_text()
    for heading in ("## 1 Pin classes", "## 2 Arc counts", "## 3 Differences"):
        assert heading in text
    assert text.count("| sg13g2_sdfbbp_1 | wrong when |") == 4
    assert text.count("| split arc |") == 9
    assert "**unexplained**" not in text


def test_dropped_recovery_arc_is_reported_missing(behaviours):
    dropped = copy.deepcopy(behaviours["sg13g2_dfrbp_1"])
    dropped.arcs = [a for a in dropped.arcs if a.timing_type != "recovery_rising"]
    result = compare_arcs({"sg13g2_dfrbp_1": dropped}, EXPLAINED)
    assert [d.text() for d in result["unexplained"]] == [
        "sg13g2_dfrbp_1 missing arc: RESET_B from CLK recovery_rising "
        "(kit: no sense, no when; own: none)"]
