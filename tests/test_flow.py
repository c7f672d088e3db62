# ------------------------------------------------------------------------------
# test_flow.py   Flow set-up, criteria files, budgets and cell model
# ------------------------------------------------------------------------------

import copy
import math
import subprocess
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jigsaw import ROOT, flow, workspace
from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.characterise import PF, Family, Outcome
from jigsaw.config import method
from jigsaw.flow import FlowError
from jigsaw.grid import Grid
from jigsaw.kit import Kit, KitError
from jigsaw.liberty import read_cell, read_tables, write_library
from jigsaw.netlist import NetlistError, read_subcircuit
from jigsaw.table import Table
from jigsaw.unseen import TableError

CORNER    = "slow_1p08V_125C"
CELL      = "sg13g2_dfrbp_1"
CASES     = Path(__file__).resolve().parent / "cases"
NO_LENGTH = CASES / "flow_no_length.spice"

SLEWS   = [0.01, 0.158114, 2.5074]
LOADS   = [0.0005, 0.0122474, 0.3]
HEADER  = "table,constrained_slew,related_slew,pass_fail,pushout,transients"
SETUP   = "D setup_rising rise"
REMOVAL = "RESET_B removal_rising rise"
PULSE   = "CLK min_pulse_width rise"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def contents(folder):
    return sorted(str(p.relative_to(folder)) for p in Path(folder).rglob("*"))


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

def test_context_prepares_netlist(tmp_path):
    context = workspace.context(CELL, build=tmp_path)
    assert context.prepared == tmp_path / CORNER / f"{CELL}.sp"
    assert contents(tmp_path) == [CORNER, f"{CORNER}/{CELL}.sp"]
    assert (context.corner.name, context.corner.vdd, context.corner.temperature) == (CORNER, 1.08, 125.0)
    assert read_subcircuit(context.prepared, CELL).transistors == context.subcircuit.transistors


def test_unknown_cell_writes_nothing(tmp_path):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        workspace.context("sg13g2_nocell_1", build=tmp_path)
    assert contents(tmp_path) == []


def test_unknown_kit_writes_nothing(monkeypatch, tmp_path):
    settings = copy.deepcopy(method())
    settings["kit"]["name"] = "nokit"
    monkeypatch.setattr(workspace, "method", lambda: settings)
    with pytest.raises(KitError, match="nokit"):
        workspace.context(CELL, build=tmp_path)
    assert contents(tmp_path) == []


def test_garbled_netlist_writes_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(Kit, "spice", property(lambda self: NO_LENGTH))
    with pytest.raises(NetlistError, match="XN10"):
        workspace.context(CELL, build=tmp_path)
    assert not (tmp_path / CORNER / f"{CELL}.sp").exists()
    assert contents(tmp_path) == []


def test_netlist_without_cell_writes_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(Kit, "spice", property(lambda self: NO_LENGTH))
    with pytest.raises(NetlistError, match="sg13g2_dfrbp_2"):
        workspace.context("sg13g2_dfrbp_2", build=tmp_path)
    assert contents(tmp_path) == []


def test_unknown_length_instance_writes_nothing(tmp_path):
    with pytest.raises(NetlistError, match="XP99"):
        workspace.context(CELL, build=tmp_path, lengths={"XP99": 260e-9})
    assert contents(tmp_path) == []


# ------------------------------------------------------------------------------
# Prepared netlist
# ------------------------------------------------------------------------------

def test_prepare_round_trip(kit, tmp_path):
    subcircuit = read_subcircuit(kit.spice, CELL)
    path = workspace.prepare(subcircuit, tmp_path / "deep" / "prepared.sp")
    again = read_subcircuit(path, CELL)
    assert again.ports == subcircuit.ports
    assert again.transistors == subcircuit.transistors


def test_prepare_changes_only_named_length(kit, tmp_path):
    subcircuit = read_subcircuit(kit.spice, CELL)
    again = read_subcircuit(workspace.prepare(subcircuit, tmp_path / "prepared.sp", {"XP5": 260e-9}), CELL)
    before = {t.name: t for t in subcircuit.transistors}
    changed = [t.name for t in again.transistors if t != before[t.name]]
    assert changed == ["XP5"]
    xp5 = next(t for t in again.transistors if t.name == "XP5")
    assert xp5.length == pytest.approx(260e-9, rel=1e-9)
    assert xp5.width == before["XP5"].width


# ------------------------------------------------------------------------------
# Criteria files
# ------------------------------------------------------------------------------

def constraint_outcome(name, kind, points):
    axes = [SLEWS] if kind == "pulse" else [SLEWS, SLEWS]
    values = {point: {"pass_fail": found[0], "pushout": found[1], "transients": 11}
              for point, found in points.items()}
    return Outcome(Family(name, kind, axes, {}, None, None), grid=Grid(axes, values=values))


CRITERIA = {
    SETUP: {(0.01, 0.01): (0.041234, 0.052345), (0.01, 2.5074): (-0.012345, 0.003456),
            (0.158114, 0.01): (0.061, 0.0705)},
    REMOVAL: {(0.01, 0.158114): (0.021, None), (2.5074, 2.5074): (0.5, None)},
    PULSE: {(0.01,): (0.175934, 0.18), (2.5074,): (4.13818, None)},
}


@pytest.fixture
def outcomes():
    delay = Outcome(Family("CLK to outputs", "delay", [SLEWS, LOADS], {}, None, None),
                    grid=Grid([SLEWS, LOADS], values={(0.01, 0.0005): {"pass_fail": 1.0, "pushout": 1.0,
                                                                       "transients": 1}}))
    failed = Outcome(Family("D hold_rising rise", "hold", [SLEWS, SLEWS], {}, None, None), error="no value")
    return [delay, failed, constraint_outcome(SETUP, "setup", CRITERIA[SETUP]),
            constraint_outcome(REMOVAL, "removal", CRITERIA[REMOVAL]),
            constraint_outcome(PULSE, "pulse", CRITERIA[PULSE])]


def test_criteria_round_trip(tmp_path, outcomes):
    path = tmp_path / "reports" / "criteria.csv"
    flow.write_criteria(path, outcomes)
    assert path.read_text().startswith("#")
    assert workspace.read_criteria(path) == CRITERIA


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param("D setup_rising rise,0.01,0.01,0.041234,0.052345,11\n", id="no_header"),
    pytest.param(f"{HEADER}\nD setup_rising rise,0.01,0.01,0.041234,0.052345\n", id="short_row"),
    pytest.param(f"{HEADER}\nD setup_rising rise,0.01,0.01,0.041234,0.052345,11,3\n", id="long_row"),
    pytest.param(f"{HEADER}\nD setup_rising rise,0.01,0.01,fast,0.052345,11\n", id="not_a_number"),
])
def test_garbled_criteria_fail(tmp_path, text):
    path = tmp_path / "criteria.csv"
    path.write_text(text)
    with pytest.raises(FlowError, match="criteria.csv"):
        workspace.read_criteria(path)


def test_missing_criteria_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        workspace.read_criteria(tmp_path / "criteria.csv")


# ------------------------------------------------------------------------------
# Warm starts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("point, nearest", [((0.15, 0.12), 0), ((0.3, 0.35), 1)])
def test_warm_takes_nearest(order, point, nearest):
    pairs = [((0.1, 0.1), (0.011, None)), ((0.4, 0.4), (0.033, 0.044))]
    warm = workspace.warm_from(dict(pairs[k] for k in order))
    assert warm(point) == pairs[nearest][1]


# 0.2 lies nearer 0.1 on a line but nearer 0.35 on a log scale
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_warm_distance_is_logarithmic(order):
    pairs = [((0.1,), (0.011, None)), ((0.35,), (0.033, 0.044))]
    warm = workspace.warm_from(dict(pairs[k] for k in order))
    assert warm((0.2,)) == (0.033, 0.044)


def test_warm_from_nothing():
    assert workspace.warm_from({})((0.1, 0.1)) is None


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", ["ci_delay", "ci_constraint", "ci_unseen", "ci_corners", "ci_residual"])
def test_budget_edge(step):
    budget = method()["budget"]
    assert flow.over_budget({step: budget[step]}, budget) == []
    lines = flow.over_budget({step: budget[step] + 1}, budget)
    assert len(lines) == 1 and step in lines[0]


def test_budget_whole_sample():
    budget = method()["budget"]
    spent = dict(budget, ci_unseen=budget["ci_unseen"] + 1)
    lines = flow.over_budget(spent, budget)
    assert len(lines) == 1 and "ci_unseen" in lines[0]


def test_unbudgeted_step_fails():
    lines = flow.over_budget({"ci_delay": 0, "ci_extra": 0}, method()["budget"])
    assert len(lines) == 1 and "ci_extra" in lines[0]


# ------------------------------------------------------------------------------
# Unseen-point misses
# ------------------------------------------------------------------------------

def entry(key, worst):
    return TableError(key, worst=worst, error=0.002 * worst, point=(0.5, 0.1))


@pytest.mark.parametrize("worst, reported", [(1.0001, True), (1.0, False), (0.9999, False)])
def test_unseen_bound_edge(worst, reported):
    key = ("Q", "cell_rise")
    lines = flow.unseen_misses({"CLK to outputs": ({key: entry(key, worst)}, 40)})
    assert len(lines) == int(reported)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unseen_reports_failing_table_only(order):
    keys = [("Q", "cell_rise"), ("Q_N", "cell_fall")]
    worsts = {keys[0]: 0.4, keys[1]: 1.3}
    errors = {keys[k]: entry(keys[k], worsts[keys[k]]) for k in order}
    lines = flow.unseen_misses({"CLK to outputs": (errors, 40)})
    assert len(lines) == 1 and "Q_N" in lines[0]


def test_unseen_empty_result_reported():
    lines = flow.unseen_misses({"D setup_rising rise": ({}, 0)})
    assert len(lines) == 1 and "D setup_rising rise" in lines[0]


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

class Workers:
    def __init__(self, result):
        self.result = result

    def run(self, tasks):
        return [self.result(pin, levels) for _, (recipe, pin, levels, slew, load) in tasks]


@pytest.fixture
def behaviour():
    classes = {"CLK": PinClass("CLK", "edge_clock", 1), "D": PinClass("D", "data"),
               "RESET_B": PinClass("RESET_B", "async", 0, {"Q": 0, "Q_N": 1})}
    arcs = [ArcSpec("Q", "CLK", "rising_edge", "non_unate"),
            ArcSpec("Q_N", "CLK", "rising_edge", "non_unate"),
            ArcSpec("Q", "RESET_B", "clear", "positive_unate"),
            ArcSpec("Q_N", "RESET_B", "preset", "negative_unate"),
            ArcSpec("D", "CLK", "setup_rising"),
            ArcSpec("D", "CLK", "hold_rising"),
            ArcSpec("RESET_B", "CLK", "recovery_rising"),
            ArcSpec("RESET_B", "CLK", "removal_rising"),
            ArcSpec("CLK", "CLK", "min_pulse_width"),
            ArcSpec("CLK", "CLK", "min_pulse_width", when="D")]
    return Behaviour(CELL, ["CLK", "D", "RESET_B"], ["Q", "Q_N"], classes, "ff", "D",
                     {"Q": 1, "Q_N": -1}, {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
                     arcs)


@pytest.mark.parametrize("descending", [False, True])
def test_capacitance_range_either_order(behaviour, descending):
    def result(pin, levels):
        step = 2 * levels.get("D", 0) + levels.get("RESET_B", 0)
        step = 3 - step if descending else step
        return {"rise": (0.0027 + 0.0001 * step) * PF, "fall": (0.0024 - 0.0001 * step) * PF}, None, 3

    context = SimpleNamespace(ledger={})
    found = flow.capacitances(Workers(result), context, behaviour, None)["CLK"]
    assert found["rise_range"] == pytest.approx((0.0027, 0.0030))
    assert found["fall_range"] == pytest.approx((0.0021, 0.0024))
    assert found["rise"] == pytest.approx(math.sqrt(0.0027 * 0.0030))
    assert found["fall"] == pytest.approx(math.sqrt(0.0021 * 0.0024))
    assert context.ledger["capacitance"] == 3 * 12


def test_capacitance_error_fails(behaviour):
    def result(pin, levels):
        if pin == "RESET_B" and levels["D"]:
            return None, "no charge", 2
        return {"rise": 0.002 * PF, "fall": 0.002 * PF}, None, 2

    with pytest.raises(FlowError, match="RESET_B"):
        flow.capacitances(Workers(result), SimpleNamespace(ledger={}), behaviour, None)


# ------------------------------------------------------------------------------
# Cell model
# ------------------------------------------------------------------------------

CAPACITANCES = {"CLK": {"rise": 0.0028, "fall": 0.0024}, "D": {"rise": 0.0016, "fall": 0.0014},
        "RESET_B": {"rise": 0.0021, "fall": 0.0019}}


def address(arc, key):
    return (arc.pin, arc.related_pin, arc.timing_type, arc.when, key)


def made_up_tables(behaviour):
    """Every table of the fake arcs but Q_N from CLK and Q's CLK rise_transition."""
    tables = {}
    for number, arc in enumerate(behaviour.arcs):
        if (arc.pin, arc.related_pin) == ("Q_N", "CLK"):
            continue
        offset = 0.01 * (number + 1)
        if arc.timing_type in ("rising_edge", "clear", "preset"):
            keys = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            values = offset + np.add.outer(np.array(SLEWS), 3 * np.array(LOADS))
            for key in keys:
                if (arc.pin, arc.related_pin, key) != ("Q", "CLK", "rise_transition"):
                    tables[address(arc, key)] = Table(SLEWS, values, LOADS)
        elif arc.timing_type == "min_pulse_width":
            tables[address(arc, "rise_constraint")] = Table(SLEWS, offset + np.array(SLEWS))
        else:
            tables[address(arc, "rise_constraint")] = Table(SLEWS, offset + np.add.outer(SLEWS, SLEWS), SLEWS)
    return tables


@pytest.fixture
def model_context(kit):
    return SimpleNamespace(cell=CELL, kit=kit, header=kit.header(CORNER))


def test_cell_model_leaves_out_missing_tables(model_context, behaviour):
    tables = made_up_tables(behaviour)
    model = flow.cell_model(model_context, behaviour, tables, CAPACITANCES)
    assert [(a.related_pin, a.timing_type) for a in model.pin("Q_N").arcs] == [("RESET_B", "preset")]
    by_related = {a.related_pin: a for a in model.pin("Q").arcs}
    assert sorted(by_related["CLK"].tables) == ["cell_fall", "cell_rise", "fall_transition"]
    assert by_related["RESET_B"].timing_sense == "positive_unate"


def test_cell_model_keeps_when_apart(model_context, behaviour):
    tables = made_up_tables(behaviour)
    model = flow.cell_model(model_context, behaviour, tables, CAPACITANCES)
    pulses = {a.when: a for a in model.pin("CLK").arcs}
    assert set(pulses) == {None, "D"}
    for when, arc in pulses.items():
        assert arc.tables["rise_constraint"] is tables[("CLK", "CLK", "min_pulse_width", when, "rise_constraint")]


def test_cell_model_pins(model_context, behaviour):
    model = flow.cell_model(model_context, behaviour, made_up_tables(behaviour), CAPACITANCES)
    assert [p.name for p in model.pins] == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    for name, found in CAPACITANCES.items():
        pin = model.pin(name)
        assert pin.direction == "input" and pin.function is None
        assert pin.clock is (name == "CLK")
        assert (pin.rise_capacitance, pin.fall_capacitance) == (found["rise"], found["fall"])
        assert pin.capacitance == pytest.approx(0.5 * (found["rise"] + found["fall"]))
    assert (model.pin("Q").function, model.pin("Q_N").function) == ("IQ", "IQN")
    assert model.pin("Q").max_capacitance == model_context.header.default_max_capacitance
    assert model.area == pytest.approx(52.6176)
    assert (model.sequential.group, model.sequential.variables) == ("ff", ("IQ", "IQN"))
    assert model.sequential.attributes["clear"] == "!RESET_B"


def test_cell_model_writes_its_tables(model_context, behaviour, tmp_path):
    tables = made_up_tables(behaviour)
    model = flow.cell_model(model_context, behaviour, tables, CAPACITANCES)
    path = write_library(tmp_path / "cell.lib", model, model_context.header, CORNER, "pytest")
    again = read_tables(path)
    assert set(again) == set(tables)
    for key, table in tables.items():
        assert np.allclose(again[key].values, table.values, rtol=1e-5)


def test_cell_model_missing_capacitance_fails(model_context, behaviour):
    partial = {name: value for name, value in CAPACITANCES.items() if name != "RESET_B"}
    with pytest.raises(KeyError, match="RESET_B"):
        flow.cell_model(model_context, behaviour, made_up_tables(behaviour), partial)


# ------------------------------------------------------------------------------
# Clock-gate and scan groups
# ------------------------------------------------------------------------------

def gate_behaviour():
    classes = {"CLK": PinClass("CLK", "gated_clock", 1), "GATE": PinClass("GATE", "data"),
               "SCE": PinClass("SCE", "data")}
    table = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"
    return Behaviour(
        "sg13g2_slgcp_1", ["CLK", "GATE", "SCE"], ["GCLK"], classes, "statetable", "GATE|SCE",
        {"GCLK": 1}, {"input_nodes": "CLK GATE SCE", "internal_node": "IQ", "table": table,
                      "state_function": "CLK&IQ"},
        [ArcSpec("GCLK", "CLK", "combinational", "positive_unate")],
        cell_attributes={"clock_gating_integrated_cell": "latch_posedge_precontrol"},
        pin_attributes={"CLK": {"clock_gate_clock_pin": "true"},
                        "GATE": {"clock_gate_enable_pin": "true"},
                        "SCE": {"clock_gate_test_pin": "true"},
                        "GCLK": {"clock_gate_out_pin": "true"}})


def scan_behaviour():
    classes = {"CLK": PinClass("CLK", "edge_clock", 1), "D": PinClass("D", "data"),
               "SCD": PinClass("SCD", "data"), "SCE": PinClass("SCE", "scan_select")}
    next_state = "(SCD&SCE)|(D&!SCE)"
    return Behaviour(
        "sg13g2_sdfbbp_1", ["CLK", "D", "SCD", "SCE"], ["Q", "Q_N"], classes, "ff", next_state,
        {"Q": 1, "Q_N": -1}, {"clocked_on": "CLK", "next_state": next_state},
        [ArcSpec("Q", "CLK", "rising_edge", "non_unate")],
        pin_attributes={"D": {"nextstate_type": "data"}, "SCD": {"nextstate_type": "scan_in"},
                        "SCE": {"nextstate_type": "scan_enable"}},
        test_cell={"signal_type": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                                   "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"},
                   "next_state": "D"})


def read_by_sta(path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("made", [gate_behaviour, scan_behaviour])
def test_sequential_groups_read_clean(kit, made, tmp_path):
    behaviour = made()
    context = SimpleNamespace(cell=behaviour.cell, kit=kit, header=kit.header(CORNER))
    caps = {pin: {"rise": 0.002, "fall": 0.0019} for pin in behaviour.inputs}
    model = flow.cell_model(context, behaviour, {}, caps)
    path = write_library(tmp_path / "cell.lib", model, context.header, CORNER, "pytest")
    code, output = read_by_sta(path, tmp_path)
    assert code == 0 and "Warning" not in output and "Error" not in output, output
    back = read_cell(path)
    assert back.attributes == behaviour.cell_attributes
    for pin, attributes in behaviour.pin_attributes.items():
        assert attributes.items() <= back.pin(pin).attributes.items()


def test_statetable_group(kit):
    behaviour = gate_behaviour()
    context = SimpleNamespace(cell=behaviour.cell, kit=kit, header=kit.header(CORNER))
    caps = {pin: {"rise": 0.002, "fall": 0.0019} for pin in behaviour.inputs}
    model = flow.cell_model(context, behaviour, {}, caps)
    assert model.sequential.variables == ("CLK GATE SCE", "IQ")
    assert list(model.sequential.attributes) == ["table"]
    assert model.pin("GCLK").function is None
    assert model.pin("GCLK").attributes == {"state_function": "CLK&IQ", "clock_gate_out_pin": "true"}
    assert model.pin("IQ").direction == "internal"
    assert model.pin("CLK").clock and not model.pin("GATE").clock
    assert model.test_cell is None


def test_scan_test_cell(kit):
    behaviour = scan_behaviour()
    context = SimpleNamespace(cell=behaviour.cell, kit=kit, header=kit.header(CORNER))
    caps = {pin: {"rise": 0.002, "fall": 0.0019} for pin in behaviour.inputs}
    model = flow.cell_model(context, behaviour, {}, caps)
    assert model.sequential.attributes["next_state"] == "(SCD&SCE)|(D&!SCE)"
    assert model.test_cell.sequential.attributes == {"clocked_on": "CLK", "next_state": "D"}
    signals = {pin.name: pin.attributes.get("signal_type") for pin in model.test_cell.pins}
    assert signals == {"CLK": None, "D": None, "SCD": "test_scan_in", "SCE": "test_scan_enable",
                       "Q": "test_scan_out", "Q_N": "test_scan_out_inverted"}
    assert [pin.function for pin in model.test_cell.pins[-2:]] == ["IQ", "IQN"]


# ------------------------------------------------------------------------------
# Search starts
# ------------------------------------------------------------------------------

def partial_grid():
    """A 3 by 3 grid whose values all differ, with a line inserted on each axis."""
    from jigsaw.characterise import _start

    grid = Grid([[0.01, 0.05, 0.2, 0.3], [0.01, 0.1, 0.15, 0.4]], table_keys=["rise_constraint"])
    for x in (0.01, 0.2, 0.3):
        for y in (0.01, 0.15, 0.4):
            grid.values[(x, y)] = {"pass_fail": 1.0 * x + 10.0 * y, "pushout": 2.0 * x + 20.0 * y + 0.5}
    return grid, _start


@pytest.mark.parametrize("point, axis", [((0.05, 0.15), 0), ((0.3, 0.1), 1), ((0.2, 0.1), 1)])
def test_inserted_point_starts_between_neighbours(point, axis):
    grid, start = partial_grid()
    pushout, pass_fail, step = start({"kind": "setup", "pushout": True}, point, grid)[:3]
    assert pass_fail == pytest.approx(1.0 * point[0] + 10.0 * point[1])
    assert pushout == pytest.approx(2.0 * point[0] + 20.0 * point[1] + 0.5)
    assert step == method()["constraint"]["neighbour_step_ps"] * 1e-3


def test_point_with_no_line_starts_from_nearest_in_log_distance():
    grid, start = partial_grid()
    pushout, pass_fail, _ = start({"kind": "setup", "pushout": True}, (0.05, 0.1), grid)[:3]
    assert (pass_fail, pushout) == (grid.values[(0.2, 0.15)]["pass_fail"],
                                    grid.values[(0.2, 0.15)]["pushout"])


def curved(x, y):
    return 0.2 + 0.03 * np.log(x) + 0.01 * np.log(x) ** 2 - 0.05 * np.log(y) + 0.02 * np.log(y) ** 2


@pytest.mark.parametrize("point", [(0.05, 0.02), (0.25, 0.3), (0.02, 0.35)])
def test_complete_grid_starts_quadratic_in_log_slew(point):
    from jigsaw.characterise import _start

    axes = [[0.01, 0.03, 0.1, 0.3], [0.01, 0.05, 0.15, 0.4]]
    grid = Grid(axes, table_keys=["rise_constraint"])
    for x in axes[0]:
        for y in axes[1]:
            grid.values[(x, y)] = {"pass_fail": curved(x, y), "pushout": curved(x, y) + 0.05}
    pushout, pass_fail, step = _start({"kind": "hold", "pushout": True}, point, grid)[:3]
    assert pass_fail == pytest.approx(curved(*point), abs=1e-12)
    assert pushout == pytest.approx(curved(*point) + 0.05, abs=1e-12)
    assert step == method()["constraint"]["near_step_ps"] * 1e-3
    assert abs(grid.table("pass_fail").interpolate(*point) - curved(*point)) > 1e-4


def test_cold_grid_starts_from_step():
    from jigsaw.characterise import _start

    start = _start
    empty = Grid([[0.01, 0.3], [0.01, 0.4]])
    assert start({"kind": "removal", "pushout": False}, (0.01, 0.01), empty) == \
        (None, 0.0, method()["constraint"]["cold_step_ps"] * 1e-3, None, None)
    assert start({"kind": "pulse", "pushout": True}, (0.01,), Grid([[0.01, 0.3]])) == \
        (0.15, None, method()["constraint"]["cold_step_ps"] * 1e-3, None, None)


def test_stored_value_starts_from_its_own_criteria_and_shape():
    """A clock pulse width searched storing 1 and storing 0 takes each one's own values,
    its nearest slope and the median time constant, not the governing search's."""
    from jigsaw.characterise import _start

    grid = Grid([[0.01, 0.1, 1.0]])
    for x, (one, zero) in {0.01: (0.20, 0.17), 0.1: (0.22, 0.18), 1.0: (0.40, 0.30)}.items():
        grid.values[(x,)] = {"pass_fail": one, "pushout": one + 0.01, "slope": -30.0, "tau": 0.1,
                             "pass_fail@1": one, "pushout@1": one + 0.01, "slope@1": -30.0,
                             "tau@1": 0.1, "pass_fail@0": zero, "pushout@0": zero + 0.02,
                             "slope@0": -50.0 - x, "tau@0": 0.2 + x}
    pushout, pass_fail, _, slope, tau = _start({"kind": "pulse", "pushout": True, "stored": 0},
                                               (0.1,), grid)
    assert (pushout, pass_fail) == (pytest.approx(0.20), pytest.approx(0.18))
    assert slope == -50.1
    assert tau == pytest.approx(0.3)
    pushout, pass_fail, _, slope, tau = _start({"kind": "pulse", "pushout": True, "stored": 1},
                                               (0.1,), grid)
    assert (pushout, pass_fail, slope, tau) == (pytest.approx(0.23), pytest.approx(0.22), -30.0, 0.1)


def test_inserted_point_uses_midpoints_already_run():
    grid, start = partial_grid()
    grid.checked[(0.05, 0.1)] = {"pass_fail": 7.0, "pushout": 9.0}
    grid.checked[(0.05, 0.4)] = {"pass_fail": 5.0, "pushout": 6.0}
    pushout, pass_fail, _ = start({"kind": "setup", "pushout": True}, (0.05, 0.15), grid)[:3]
    assert pass_fail == pytest.approx(7.0 + (0.05 / 0.3) * (5.0 - 7.0))
    assert pushout == pytest.approx(9.0 + (0.05 / 0.3) * (6.0 - 9.0))


def test_history_section_shifts_and_written_history():
    from jigsaw.report import _history_section

    history = {
        ("D setup_rising rise", (0.01, 0.01)):
            {"written": 0, 0: {"pass_fail": 0.1617, "pushout": 0.2169, "value": 0.2169},
             1: {"pass_fail": 0.1617, "pushout": 0.2170, "value": 0.2170}},
        ("RESET_B removal_rising rise", (0.01, 0.084)):
            {"written": 1, 0: {"pass_fail": -0.1730, "pushout": None, "value": -0.1730},
             1: {"pass_fail": -0.1686, "pushout": None, "value": -0.1686}},
        ("RESET_B recovery_rising rise", (0.01, 0.01)):
            {"written": 0, 0: {"pass_fail": 0.1700, "pushout": 0.2300, "value": 0.2300},
             1: {"pass_fail": 0.1650, "pushout": 0.2330, "value": 0.2330}},
    }
    lines = _history_section({"history": history})
    assert "| D setup_rising rise | 10.0, 10.0 | 0.00 | 0.10 | start state alone |" in lines
    assert "| RESET_B removal_rising rise | 10.0, 84.0 | 4.40 |  | preceding cycle |" in lines
    # 0.10 ps is no shift; removal keeps the larger value; recovery is written 3 ps low
    notes = [line for line in lines if line.startswith("- ")]
    assert notes == [
        "- RESET_B removal_rising rise: a preceding cycle moves the written value by +4.40 ps; "
        "it is written from a preceding cycle, the larger value.",
        "- RESET_B recovery_rising rise: a preceding cycle moves the written value by +3.00 ps; "
        "it is written from the start state alone, 3.00 ps below the larger value."]


def test_history_section_without_shifts():
    from jigsaw.report import _history_section

    history = {("D hold_rising rise", (0.01, 0.01)):
               {"written": 0, 0: {"pass_fail": 0.05, "pushout": None, "value": 0.05},
                1: {"pass_fail": 0.05005, "pushout": None, "value": 0.05005}}}
    lines = _history_section({"history": history})
    assert "No shift exceeds 0.1 ps, so the start state alone serves every table." in lines


# ------------------------------------------------------------------------------
# Rebuilt table against the committed one
# ------------------------------------------------------------------------------

def _committed_table():
    # corners all differ; 0.040 ns has a 2 ps bound, 0.300 ns a 5 % one of 15 ps
    return Table([0.01, 0.1], np.array([[0.040, 0.300], [0.120, -0.060]]), [0.01, 0.5])


@pytest.mark.parametrize("change, misses", [(0.00199, False), (0.00201, False), (0.01501, True)])
def test_rebuilt_entry_at_the_bound(change, misses):
    from jigsaw.flow import compare_table

    committed = _committed_table()
    values = committed.values.copy()
    values[0, 1] += change
    rows = compare_table(committed, Table(committed.index_1, values, committed.index_2))
    share, found, point = rows[0][:3]
    assert point == (0.01, 0.5) and found == pytest.approx(change)
    assert (share > 1.0) == misses


def test_rebuilt_two_point_change_just_past_two_ps_misses():
    from jigsaw.flow import compare_table

    committed = _committed_table()
    values = committed.values.copy()
    values[0, 0] += 0.00201
    share = compare_table(committed, Table(committed.index_1, values, committed.index_2))[0][0]
    assert share == pytest.approx(2.01 / 2.0)


@pytest.mark.parametrize("order", [0, 1])
def test_rebuilt_worst_entry_comes_first_in_either_order(order):
    from jigsaw.flow import compare_table

    committed = _committed_table()
    values = committed.values.copy()
    small, large = (0, 0), (1, 1)
    if order:
        small, large = large, small
    values[small] += 0.0005
    values[large] -= 0.0030
    rows = compare_table(committed, Table(committed.index_1, values, committed.index_2))
    assert rows[0][1] == pytest.approx(-0.0030)
    assert rows[0][2] == tuple(axis[i] for axis, i in zip(([0.01, 0.1], [0.01, 0.5]), large))


def test_rebuilt_table_on_another_grid_fails():
    from jigsaw.flow import FlowError, compare_table

    committed = _committed_table()
    other = Table([0.01, 0.2], committed.values, committed.index_2)
    with pytest.raises(FlowError, match="another grid"):
        compare_table(committed, other)


def test_compare_without_a_built_library_fails(tmp_path):
    from jigsaw.flow import FlowError, compare_built

    with pytest.raises(FlowError, match="missing"):
        compare_built_in(tmp_path, "D setup_rising fall")


def compare_built_in(build, name):
    from jigsaw import flow

    original = flow.context
    flow.context = lambda cell: original(cell, build=build)
    try:
        return flow.compare_built("sg13g2_dfrbp_1", [name])
    finally:
        flow.context = original


def test_compare_names_an_unknown_table(tmp_path):
    from jigsaw.workspace import FlowError, library_path

    built = tmp_path / "lib" / "slow_1p08V_125C"
    built.mkdir(parents=True)
    shutil.copy(ROOT / "liberty" / "slow_1p08V_125C" / "sg13g2_dfrbp_1.lib", built)
    with pytest.raises(FlowError, match="no constraint table 'D nosuch_rising fall'"):
        compare_built_in(tmp_path, "D nosuch_rising fall")
    assert compare_built_in(tmp_path, "D setup_rising rise") == []


def test_rebuilt_one_axis_table_names_its_own_point():
    """A pulse-width table has one axis; the worst entry is named by its own slew."""
    from jigsaw.flow import compare_table

    committed = Table([0.01, 0.1, 1.0], np.array([0.150, 0.200, 0.600]))
    rebuilt = Table([0.01, 0.1, 1.0], np.array([0.150, 0.2025, 0.600]))
    rows = compare_table(committed, rebuilt)
    assert rows[0][2] == (0.1,) and rows[0][1] == pytest.approx(0.0025)
    assert rows[0][0] == pytest.approx(2.5 / 10.0)


# ------------------------------------------------------------------------------
# Delay families built afresh
# ------------------------------------------------------------------------------

def made_model():
    from jigsaw.model import CellModel, Pin, TimingArc

    one = Table([0.01, 0.1], [[0.2, 0.25], [0.3, 0.35]], [0.001, 0.01])
    clear = TimingArc("R", "clear", "positive_unate", None, {"cell_fall": one, "fall_transition": one})
    edge = TimingArc("C", "rising_edge", "non_unate", None, {"cell_rise": one, "rise_transition": one})
    return CellModel("made_flop", 1.0, [Pin("Q", "output", arcs=[clear, edge])])


def test_replaced_arcs_come_back_by_state():
    split = [ArcSpec("Q", "R", "clear", "positive_unate", when, [state])
             for when, state in (("!C", {"C": 0}), ("C", {"C": 1}))]
    behaviour = SimpleNamespace(arcs=split + [ArcSpec("Q", "C", "rising_edge", "non_unate")])
    table = Table([0.01, 0.1], [[0.4, 0.45], [0.5, 0.55]], [0.001, 0.01])
    tables = {("Q", "R", "clear", "C", "cell_fall"): table,
              ("Q", "R", "clear", "C", "fall_transition"): table}
    model = flow.replace_arcs(made_model(), behaviour, {("Q", "R", "clear")}, tables)
    arcs = model.pin("Q").arcs
    assert [(a.timing_type, a.when) for a in arcs] == [("rising_edge", None), ("clear", "C")]
    assert arcs[1].tables["cell_fall"] is table and arcs[1].timing_sense == "positive_unate"


def test_families_of_another_kind_fail():
    result = subprocess.run([sys.executable, "-m", "jigsaw", "families", "sg13g2_dlhq_1",
                             "D setup_falling fall", "GATE to nowhere"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        "python -m jigsaw families: sg13g2_dlhq_1 has no table family ['GATE to nowhere']"]
    result = subprocess.run([sys.executable, "-m", "jigsaw", "families", "sg13g2_dlhq_1",
                             "D setup_falling fall"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        "python -m jigsaw families: D setup_falling fall is not a delay family"]
