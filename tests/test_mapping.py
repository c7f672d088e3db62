# ------------------------------------------------------------------------------
# test_mapping.py   Yosys maps small designs onto the written cells
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib

import pytest

from jigsaw import ROOT

WRITTEN    = ROOT / "liberty" / "slow_1p08V_125C"
INSTANCE   = re.compile(r"^\s*(\\?\$?[\w$]+)\s+[\\\w$.\[\]]+\s*\(", re.MULTILINE)
SEQUENTIAL = re.compile(r"sg13g2_(df|dl[hl]|sdf|s?lgcp)")

# Register bank
SCRIPT   = ROOT / "sta" / "map_regbank.tcl"
EXPECTED = {"sg13g2_dfrbp_1": 4, "sg13g2_dlhq_1": 1}
# The one warning the design asks for: its latch is meant
MEANT    = re.compile(r"^Warning: Latch inferred for signal `\\regbank\.\\hold'")

# Every cell
ALLCELLS_SCRIPT   = ROOT / "sta" / "map_allcells.tcl"
ALLCELLS_EXPECTED = {"sg13g2_dfrbp_1": 4, "sg13g2_dfrbp_2": 1, "sg13g2_sdfbbp_1": 1,
                     "sg13g2_dlhq_1": 1, "sg13g2_dllrq_1": 1, "sg13g2_slgcp_1": 1}
ALLCELLS_MEANT    = re.compile(r"^Warning: Latch inferred for signal `\\allcells\.\\hold_(high|low)'")
UNWRITTEN         = "sg13g2_dfrbpq_1"


def copy_inputs(folder, libraries):
    """Copies the designs, scripts and the given written files, so that build/ is left alone."""
    for part in ("designs", "sta"):
        shutil.copytree(ROOT / part, folder / part)
    written = folder / "liberty" / "slow_1p08V_125C"
    written.mkdir(parents=True)
    for library in libraries:
        shutil.copy(library, written)


def run_yosys(folder, script):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    result = subprocess.run(["yosys", "-c", str(script.relative_to(ROOT))], cwd=folder,
                            capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    return result.returncode, result.stdout + result.stderr


def errors(log):
    return sorted({line for line in log.splitlines() if line.startswith("ERROR:")})


def instances(netlist):
    cells = INSTANCE.findall(netlist)
    return {name: cells.count(name) for name in set(cells)}


# ------------------------------------------------------------------------------
# Register bank
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapping")
    copy_inputs(folder, [WRITTEN / f"{cell}.lib" for cell in EXPECTED])
    code, log = run_yosys(folder, SCRIPT)
    assert code == 0, log[-2000:]
    return log, (folder / "build" / "mapped" / "regbank.v").read_text()


def test_no_warning_but_the_meant_latch(mapped):
    log, _ = mapped
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    assert [w for w in warnings if not MEANT.match(w)] == []
    assert len(warnings) == 1


def test_registers_and_latch_use_the_written_cells(mapped):
    _, netlist = mapped
    counts = instances(netlist)
    for cell, count in EXPECTED.items():
        assert counts.get(cell) == count, counts
    # nothing generic is left, and no other sequential cell of the kit was taken
    assert not [c for c in counts if c.startswith("$") or c.startswith("\\$")], counts
    assert {c for c in counts if SEQUENTIAL.match(c)} == set(EXPECTED)


def test_area_comes_from_the_libraries(mapped):
    log, _ = mapped
    assert re.search(r"Chip area for (top )?module '\\regbank': [1-9]", log), log[-1500:]


# ------------------------------------------------------------------------------
# Every cell
# ------------------------------------------------------------------------------

# A failed run is left to the tests rather than failing the fixture, so that each
# test fails on its own assertion, as a listed miss must, and shows the yosys error.
@pytest.fixture(scope="module")
def allcells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("allcells")
    copy_inputs(folder, sorted(WRITTEN.glob("*.lib")))
    code, log = run_yosys(folder, ALLCELLS_SCRIPT)
    netlist = folder / "build" / "mapped" / "allcells.v"
    return code, log, netlist.read_text() if netlist.is_file() else ""


def succeeded(run):
    code, log, netlist = run
    assert code == 0, "\n".join(errors(log)) or log[-2000:]
    return log, netlist


def test_allcells_no_warning_but_the_meant_latches(allcells):
    log, _ = succeeded(allcells)
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    assert [w for w in warnings if not ALLCELLS_MEANT.match(w)] == []
    assert len(warnings) == 2
    # the closing count of yosys also holds warnings printed inside another line
    assert re.search(r"^Warnings: 2 unique messages, 2 total$", log, re.MULTILINE), log[-1500:]


def test_allcells_uses_every_written_cell(allcells):
    _, netlist = succeeded(allcells)
    library = tomllib.loads((ROOT / "signoff" / "jigsaw.toml").read_text())["library"]
    assert set(ALLCELLS_EXPECTED) == set(library["cells"])
    counts = instances(netlist)
    assert {cell: counts.get(cell) for cell in ALLCELLS_EXPECTED} == ALLCELLS_EXPECTED, counts

    # nothing generic left, no other sequential kit cell
    assert not [c for c in counts if c.startswith("$") or c.startswith("\\$")], counts
    assert {c for c in counts if SEQUENTIAL.match(c)} == set(ALLCELLS_EXPECTED)


def test_allcells_area_comes_from_the_libraries(allcells):
    log, _ = succeeded(allcells)
    assert re.search(r"Chip area for (top )?module '\\allcells': [1-9]", log), log[-1500:]
    for cell, count in ALLCELLS_EXPECTED.items():
        row = re.search(rf"^\s+{count}\s+([\d.]+)\s+{cell}$", log, re.MULTILINE)
        assert row and float(row.group(1)) > 0, f"stat gives no area for {cell}"


def test_unwritten_cell_is_named(tmp_path):
    assert not (WRITTEN / f"{UNWRITTEN}.lib").exists(), f"{UNWRITTEN} is written; name another cell"
    copy_inputs(tmp_path, sorted(WRITTEN.glob("*.lib")))
    (tmp_path / "designs" / "allcells.v").write_text(
        "module allcells (input clk, rst_n, d, output q);\n"
        f"    {UNWRITTEN} u_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));\n"
        "endmodule\n")
    code, log = run_yosys(tmp_path, ALLCELLS_SCRIPT)
    assert code != 0
    found = errors(log)
    assert len(found) == 1, found
    assert f"Module `\\{UNWRITTEN}' referenced" in found[0], found
