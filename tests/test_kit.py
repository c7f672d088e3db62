# ------------------------------------------------------------------------------
# test_kit.py   Kit paths, cell list, header and area
# ------------------------------------------------------------------------------

import re

import pytest

from jigsaw.kit import Kit, KitError, parse_header

CORNER = "slow_1p08V_125C"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def kit_header_text(kit):
    text = kit.liberty(CORNER).read_text()
    return text[:re.search(r"^\s*cell\s*\(", text, re.M).start()] + "}\n"


# ------------------------------------------------------------------------------
# Kit and cells
# ------------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found"):
        Kit()


def test_kit_files_exist(kit):
    for path in (kit.spice, kit.cdl, kit.gds, kit.lef, kit.celllist, kit.spiceinit, kit.models_dir):
        assert path.exists()
    assert kit.liberty(CORNER).name == f"sg13g2_stdcell_{CORNER}.lib"


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError, match="fast_0p00V_0C"):
        kit.liberty("fast_0p00V_0C")


def test_unknown_cell_named(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1") as caught:
        kit.confirm_cells(["sg13g2_dfrbp_1", "sg13g2_nocell_1", "sg13g2_nocell_2"])
    assert "sg13g2_nocell_2" in str(caught.value)
    assert "sg13g2_dfrbp_1" not in str(caught.value)


def test_method_cells_listed(kit):
    from jigsaw.config import method
    cells = method()["kit"]["cells"]
    assert kit.confirm_cells(cells) == cells


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def test_header_values(kit):
    header = kit.header(CORNER)
    assert header.library == f"sg13g2_stdcell_{CORNER}"
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.nom_voltage == 1.08
    assert header.nom_temperature == 125
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80
    assert header.default_max_transition == 2.5074
    assert header.default_max_capacitance == 0.3
    assert header.operating_conditions.name == f"sg13g2_stdcell_{CORNER}"
    assert header.operating_conditions.voltage == 1.08
    assert header.operating_conditions.temperature == 125
    assert kit.header(CORNER) is header


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library (garbled) {\n  time_unit : "1ns"\n  nom_voltage : : 1.08;\n  cell (x) {\n')
    with pytest.raises(KitError, match="does not parse"):
        parse_header(path)


def test_missing_attribute_named(kit, tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(re.sub(r"^\s*nom_voltage : .*$\n", "", kit_header_text(kit), flags=re.M))
    with pytest.raises(KitError, match="nom_voltage"):
        parse_header(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        parse_header(tmp_path / "absent.lib")


# ------------------------------------------------------------------------------
# Area and kit cell text
# ------------------------------------------------------------------------------

def test_area_from_lef(kit):
    assert kit.area("sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78)
    assert kit.area("sg13g2_dfrbp_1") == 52.6176


def test_area_unknown_macro(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.area("sg13g2_nocell_1")


def test_kit_cell_text(kit):
    text = kit.kit_cell_text("sg13g2_dfrbp_1", CORNER)
    assert text.startswith("cell (sg13g2_dfrbp_1) {")
    assert text.endswith("}")
    assert text.count("{") == text.count("}")
    assert "area : 52.6176;" in text
    assert "cell (sg13g2_dfrbp_2)" not in text
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kit.kit_cell_text("sg13g2_nocell_1", CORNER)
