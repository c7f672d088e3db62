# ------------------------------------------------------------------------------
# test_corners.py   Classes, positions, components and choices of the corners
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from jigsaw.characterise import Family, _start
from jigsaw.config import method
from jigsaw.corners import CornerError
from jigsaw.corners.classes import DeviceClass, class_counts, device_classes, stacks
from jigsaw.corners.layout import matched_positions, positions
from jigsaw.corners.model import (CdModel, Point, components, coordinate_errors, covariance,
                                  lengths, points, read_label, recomputed, title)
from jigsaw.corners.arcs import Arc, limiting, worst_vertex
from jigsaw.corners.study import read_rows, run_points
from jigsaw.workspace import prepare
from jigsaw.grid import Grid
from jigsaw.kit import Kit
from jigsaw.netlist import read_subcircuit

CASES  = Path(__file__).resolve().parent / "cases"
STACKS = CASES / "stacks.spice"
CELL   = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def flop(kit):
    return read_subcircuit(kit.spice, CELL)


def classes_of(name):
    return {k: v.name for k, v in device_classes(read_subcircuit(STACKS, name)).items()}


# ------------------------------------------------------------------------------
# Stack classes
# ------------------------------------------------------------------------------

def test_nand3_stack_positions():
    assert classes_of("stack_nand3") == {"XP0": "alone/1", "XP1": "alone/1", "XP2": "alone/1",
                                         "XN0": "output/1", "XN1": "inner/1", "XN2": "rail/1"}


def test_transmission_gate_devices_stand_alone():
    # The pass devices share both channel nets, which reach a gate or a port, so neither is in series
    assert classes_of("stack_pass") == {"XP0": "alone/1", "XN0": "alone/1", "XP1": "alone/2",
                                        "XN1": "alone/2"}


def test_inverter_devices_stand_alone():
    assert classes_of("stack_alone") == {"XP0": "alone/1", "XN0": "alone/1"}


def test_ring_of_series_nets_fails():
    with pytest.raises(CornerError, match="ring of series nets"):
        stacks(read_subcircuit(STACKS, "stack_ring"))


@pytest.mark.parametrize("cell, expected", [
    ("sg13g2_dfrbp_1", {"alone/1": 21, "inner/1": 1, "output/1": 6, "rail/1": 6}),
    ("sg13g2_dfrbp_2", {"alone/1": 17, "alone/2": 4, "inner/1": 1, "output/1": 6, "rail/1": 6}),
    ("sg13g2_dlhq_1", {"alone/1": 10, "output/1": 4, "rail/1": 4}),
    # The next three were taken from this code's own count when the corners of every cell
    # were built, and are kept so that a change of the class rules shows
    ("sg13g2_sdfbbp_1", {"alone/1": 24, "output/1": 12, "rail/1": 12}),
    ("sg13g2_dllrq_1", {"alone/1": 10, "output/1": 5, "rail/1": 5}),
    ("sg13g2_slgcp_1", {"alone/1": 14, "output/1": 4, "rail/1": 4}),
])
def test_class_counts_of_kit_cells(kit, cell, expected):
    counts = class_counts(read_subcircuit(kit.spice, cell))
    assert {c.name: n for c, n in counts.items()} == expected


# ------------------------------------------------------------------------------
# CD model and components
# ------------------------------------------------------------------------------

SETTINGS = {"class_sigma_nm": {"alone/1": 2.0}, "class_correlation": 0.5, "gradient_x_nm": 1.0,
            "gradient_y_nm": 0.0}


def test_stated_model_reads():
    model = CdModel.from_settings(method()["corners"])
    assert model.sigma_of(DeviceClass("inner", 1)) > 0


@pytest.mark.parametrize("change, message", [
    ({"class_correlation": 1.01}, "not from 0 to 1"),
    ({"class_correlation": -0.01}, "not from 0 to 1"),
    ({"gradient_x_nm": -0.1}, "negative"),
    ({"gradient_y_nm": "wide"}, "incomplete"),
])
def test_model_past_its_limits_fails(change, message):
    with pytest.raises(CornerError, match=message):
        CdModel.from_settings(dict(SETTINGS, **change))


def test_model_without_a_key_fails():
    with pytest.raises(CornerError, match="incomplete"):
        CdModel.from_settings({k: v for k, v in SETTINGS.items() if k != "gradient_y_nm"})


def test_class_without_a_sigma_fails():
    with pytest.raises(CornerError, match="no sigma for the class rail/1"):
        CdModel.from_settings(SETTINGS).sigma_of(DeviceClass("rail", 1))


def test_covariance_by_hand():
    model = CdModel({"alone/1": 2.0, "rail/1": 3.0}, 0.5, 1.0, 2.0)
    classes = {"A": DeviceClass("alone", 1), "B": DeviceClass("rail", 1)}
    places = {"A": (1.0, -0.5), "B": (-0.5, 0.25)}
    found = covariance(model, ["A", "B"], classes, places)

    # 4 + 1 + 1, 2*3*0.5 - 0.5 - 0.5, 9 + 0.25 + 0.25
    assert found == pytest.approx(np.array([[6.0, 2.0], [2.0, 9.5]]))


def test_components_sorted_with_known_answer():
    found = components(np.diag([2.0, 4.0, 1.0, 3.0]), ["a", "b", "c", "d"], 0.70)
    assert found.values == pytest.approx([4.0, 3.0, 2.0, 1.0])
    assert found.shares == pytest.approx([0.4, 0.3, 0.2, 0.1])
    assert [found.names[int(np.argmax(abs(v)))] for v in found.vectors.T] == ["b", "d", "a", "c"]
    assert found.kept == 2


@pytest.mark.parametrize("retained, kept", [(0.6999, 2), (0.7001, 3), (0.90, 3), (0.9001, 4)])
def test_component_cut_either_side_of_a_share(retained, kept):
    assert components(np.diag([4.0, 3.0, 2.0, 1.0]), list("abcd"), retained).kept == kept


def test_garbled_covariance_fails():
    with pytest.raises(CornerError, match="not a symmetric"):
        components(np.array([[1.0, 0.5], [0.0, 1.0]]), ["a", "b"], 0.9)
    with pytest.raises(CornerError, match="negative eigenvalue"):
        components(np.array([[1.0, 2.0], [2.0, 1.0]]), ["a", "b"], 0.9)


def test_point_set_and_labels():
    found = points(3, 3)
    assert [p.kind for p in found].count("vertex") == 8
    assert [p.kind for p in found].count("face") == 6
    assert found[0].z == (0.0, 0.0, 0.0)
    assert Point("face_+2", "face", (0.0, 3.0)).label == "face_+2 z=0,+3"


# ------------------------------------------------------------------------------
# Lengths at a vertex by hand
# ------------------------------------------------------------------------------

def inverter_model(retained):
    """An inverter of two alone devices at x of +1 and -1: covariance [[5, 3], [3, 5]], whose
    components are (1, 1)/sqrt 2 at 8 nm^2 and (1, -1)/sqrt 2 at 2 nm^2."""
    subcircuit = read_subcircuit(STACKS, "stack_alone")
    model = CdModel.from_settings(SETTINGS)
    places = {"XP0": (1.0, 0.0), "XN0": (-1.0, 0.0)}
    names = [t.name for t in subcircuit.transistors]
    matrix = covariance(model, names, device_classes(subcircuit), places)
    assert matrix == pytest.approx(np.array([[5.0, 3.0], [3.0, 5.0]]))
    return subcircuit, components(matrix, names, retained)


def written_point(tmp_path, subcircuit, found, point, z=None):
    path = tmp_path / f"{point.name}.sp"
    return prepare(subcircuit, path, lengths(subcircuit, found, point.z if z is None else z),
                   title(subcircuit.name, point))


def test_vertex_length_by_hand(tmp_path):
    subcircuit, found = inverter_model(0.9)
    assert found.kept == 2
    vertex = Point("vertex_+-", "vertex", (3.0, -3.0))
    path = written_point(tmp_path, subcircuit, found, vertex)

    # XP0: 130 + sqrt(8) 3 / sqrt 2 - sqrt(2) 3 / sqrt 2 = 133 nm; XN0: 130 + 6 + 3 = 139 nm
    text = path.read_text()
    assert text.splitlines()[0] == "* stack_alone corner vertex_+- z=+3,-3"
    assert "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=133.000000000n ng=1 m=1" in text
    assert "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=139.000000000n ng=1 m=1" in text


def test_first_component_alone_by_hand(tmp_path):
    subcircuit, found = inverter_model(0.75)
    assert found.kept == 1
    path = written_point(tmp_path, subcircuit, found, Point("vertex_+", "vertex", (3.0,)))
    assert {t.name: round(t.length * 1e9, 9) for t in read_subcircuit(path, "stack_alone").transistors} \
        == {"XP0": 136.0, "XN0": 136.0}


def test_recomputed_coordinates_match_labels(tmp_path):
    subcircuit, found = inverter_model(0.9)
    paths = [written_point(tmp_path, subcircuit, found, p) for p in points(found.kept, 3)]
    errors = coordinate_errors(paths, subcircuit, found)
    assert max(errors.values()) < 1e-6


def test_flipped_component_seen_by_coordinates(tmp_path):
    subcircuit, found = inverter_model(0.9)
    path = written_point(tmp_path, subcircuit, found, Point("vertex_+-", "vertex", (3.0, -3.0)),
                         z=(3.0, 3.0))
    assert recomputed(path, subcircuit, found) == pytest.approx((3.0, 3.0))
    assert coordinate_errors([path], subcircuit, found)[path] == pytest.approx(6.0)


def test_netlist_with_another_change_fails(tmp_path):
    subcircuit, found = inverter_model(0.9)
    path = written_point(tmp_path, subcircuit, found, Point("face_+1", "face", (3.0, 0.0)))
    path.write_text(path.read_text().replace("w=740.00n", "w=750.00n"))
    with pytest.raises(CornerError, match="XN0 differs from the nominal netlist"):
        recomputed(path, subcircuit, found)


@pytest.mark.parametrize("first", ["* stack_alone prepared by jigsaw-corners",
                                   "* stack_alone corner face_+1 z=3,zero", ""])
def test_garbled_label_fails(tmp_path, first):
    path = tmp_path / "garbled.sp"
    path.write_text(first + "\n.subckt stack_alone Y A VDD VSS\n.ends\n")
    with pytest.raises(CornerError, match="label"):
        read_label(path)


# ------------------------------------------------------------------------------
# Worst vertex and limiting arc
# ------------------------------------------------------------------------------

SETUP    = Arc("D setup_rising rise", "setup", "D")
SETUP_F  = Arc("D setup_rising fall", "setup", "D")
RECOVERY = Arc("RESET_B recovery_rising rise", "recovery", "RESET_B")
HOLD     = Arc("D hold_rising fall", "hold", "D")
REMOVAL  = Arc("RESET_B removal_rising rise", "removal", "RESET_B")


@pytest.mark.parametrize("values, largest, expected", [
    ({"vertex_++": 0.210, "vertex_--": 0.205}, True, "vertex_++"),
    ({"vertex_++": 0.205, "vertex_--": 0.210}, True, "vertex_--"),
    ({"vertex_++": 0.210, "vertex_--": 0.205}, False, "vertex_--"),
    ({"vertex_++": 0.205, "vertex_--": 0.210}, False, "vertex_++"),
])
def test_worst_vertex_either_order(values, largest, expected):
    assert worst_vertex(values, largest)[0] == expected


def test_worst_vertex_of_nothing_fails():
    with pytest.raises(CornerError):
        worst_vertex({})


@pytest.mark.parametrize("setup, recovery, expected, margin", [
    (0.2148, 0.2288, RECOVERY, 0.0140),
    (0.2288, 0.2148, SETUP, 0.0140),
])
def test_limiting_setup_either_order(setup, recovery, expected, margin):
    values = {SETUP: setup, SETUP_F: setup - 0.02, RECOVERY: recovery, HOLD: 0.5, REMOVAL: -0.18}
    arc, value, runner, found = limiting(values, ("setup", "recovery"))
    assert arc == expected
    assert value == pytest.approx(max(setup, recovery))
    assert runner.pin != arc.pin
    assert found == pytest.approx(margin)


@pytest.mark.parametrize("hold, removal, expected", [(-0.036, -0.183, HOLD), (-0.183, -0.036, REMOVAL)])
def test_limiting_hold_either_order(hold, removal, expected):
    values = {SETUP: 0.9, HOLD: hold, REMOVAL: removal}
    assert limiting(values, ("hold", "removal"))[0] == expected


def test_limiting_without_entries_is_none_and_one_pin_has_no_runner():
    assert limiting({SETUP: 0.2}, ("hold", "removal")) is None
    assert limiting({SETUP: 0.2, SETUP_F: 0.21}, ("setup",)) == (SETUP_F, 0.21, None, None)


# ------------------------------------------------------------------------------
# Runs and rows
# ------------------------------------------------------------------------------

class Ready:
    """Workers whose results are given."""

    def __init__(self, results):
        self.results = results

    def run(self, tasks, each=None):
        assert len(tasks) == len(self.results)
        return self.results


def constraint_family():
    def combine(results, keys):
        return {keys[0]: max(r["value"] for r in results)}
    return Family("D setup_rising rise", "setup", [[0.158], [0.158]], {("D", "rise_constraint"): None},
                  None, combine, {"kind": "setup", "pin": "D"})


def test_failed_search_gives_no_value():
    family = constraint_family()
    jobs = [(None, ("vertex_++", family)), (None, ("vertex_++", family)), (None, ("vertex_--", family))]
    combined, spent, failed = run_points(Ready([
        ({"value": 0.2}, None, 10), ({"error": "no boundary", "transients": 4}, None, 4),
        (None, "ngspice exited 1", 1)]), jobs)
    assert combined == {}
    assert failed == {"vertex_++": {family.name: "no boundary"}, "vertex_--": {family.name: "ngspice exited 1"}}
    assert spent == {"vertex_++": 14, "vertex_--": 1}


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("point,kind\n")
    with pytest.raises(CornerError, match="no generator line"):
        read_rows(path, CELL, "test", None)


def test_warm_start_by_variant():
    check = {"kind": "setup", "pushout": True, "variant": "side1"}
    grid = Grid([[0.158], [0.158]], warm=lambda point, variant: {
        "side1": (0.21, 0.20, 1.5, 0.004), None: (0.3, 0.3, 9.0, 9.0)}[variant])
    pushout, pass_fail, step, slope, tau = _start(check, (0.158, 0.158), grid)
    assert (pushout, pass_fail, slope, tau) == (0.20, 0.21, 1.5, 0.004)
    assert step == pytest.approx(method()["constraint"]["warm_step_ps"] * 1e-3)


# ------------------------------------------------------------------------------
# Positions from the kit's LVS
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flop_lvs(kit, flop, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvs")
    found = positions(kit, flop, folder)
    return found, json.loads((folder / "xref.json").read_text())


def test_positions_of_the_flop(flop, flop_lvs):
    places, _ = flop_lvs
    assert set(places) == {t.name for t in flop.transistors}
    assert all(-1 <= v <= 1 for place in places.values() for v in place)

    # XN11 lies at (9.435, 0.78) um in the 13.92 by 3.78 um cell
    assert places["XN11"] == pytest.approx((2 * 9.435 / 13.92 - 1, 2 * 0.78 / 3.78 - 1))


def test_netlist_names_that_miss_the_layout_fail(kit, flop_lvs):
    _, xref = flop_lvs
    renamed = read_subcircuit(kit.spice, CELL)
    renamed.transistors[0].name = "XN99"
    with pytest.raises(CornerError, match="XN99 only in the netlist, XN11 only in the layout"):
        matched_positions(xref, renamed, kit.size(CELL))


def test_failed_lvs_fails_clearly(kit, flop, tmp_path):
    cdl = tmp_path / "without_mn11.cdl"
    cdl.write_text("".join(line for line in kit.cdl.read_text().splitlines(keepends=True)
                           if not line.startswith("MN11 ")))
    with pytest.raises(CornerError, match="does not match"):
        positions(kit, flop, tmp_path / "lvs", cdl)


def test_unpaired_device_fails(flop):
    xref = {"top": {"status": "Match"}, "devices": [],
            "unmatched": [{"layout": "$10", "schematic": None, "status": "Mismatch"}]}
    with pytest.raises(CornerError, match="unpaired: \\$10"):
        matched_positions(xref, flop, (13.92, 3.78))


def test_device_outside_the_cell_fails(flop):
    xref = {"top": {"status": "Match"}, "unmatched": [],
            "devices": [{"schematic": "N11", "x": 14.0, "y": 1.0}]}
    with pytest.raises(CornerError, match="outside the cell"):
        matched_positions(xref, flop, (13.92, 3.78))


def test_missing_interpreter_fails(kit, flop, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(CornerError, match="PYTHON_EXE is not set"):
        positions(kit, flop, tmp_path)


# n of each cell from its written netlists, with positions from the kit's LVS and no
# simulation; the review measured 4 for sg13g2_dfrbp_2 and 3 for the other five
@pytest.mark.parametrize("cell, kept", [("sg13g2_dfrbp_1", 3), ("sg13g2_dfrbp_2", 4), ("sg13g2_sdfbbp_1", 3),
                                        ("sg13g2_dlhq_1", 3), ("sg13g2_dllrq_1", 3), ("sg13g2_slgcp_1", 3)])
def test_components_of_each_cell(cell, kept, tmp_path):
    from jigsaw.corners.study import set_up
    from jigsaw.workspace import context

    setting = set_up(context(cell, build=tmp_path))
    assert setting.found.kept == kept
    assert len(setting.points) == 1 + 2 ** kept + 2 * kept
    assert setting.found.shares[:kept].sum() >= 0.90 > setting.found.shares[:kept - 1].sum()
    assert max(setting.errors.values()) <= 1e-6
