# ------------------------------------------------------------------------------
# test_mapping.py   Yosys maps a register bank onto the written flip-flop and latch
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from jigsaw import ROOT

SCRIPT   = ROOT / "sta" / "map_regbank.tcl"
EXPECTED = {"sg13g2_dfrbp_1": 4, "sg13g2_dlhq_1": 1}
# The one warning the design asks for: its latch is meant
MEANT    = re.compile(r"^Warning: Latch inferred for signal `\\regbank\.\\hold'")


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Yosys run in a copy of the files it reads, so that build/ is left alone."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    folder = tmp_path_factory.mktemp("mapping")
    for part in ("designs", "sta"):
        shutil.copytree(ROOT / part, folder / part)
    written = folder / "liberty" / "slow_1p08V_125C"
    written.mkdir(parents=True)
    for cell in EXPECTED:
        shutil.copy(ROOT / "liberty" / "slow_1p08V_125C" / f"{cell}.lib", written)
    result = subprocess.run(["yosys", "-c", str(SCRIPT.relative_to(ROOT))], cwd=folder,
                            capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    return log, (folder / "build" / "mapped" / "regbank.v").read_text()


def test_no_warning_but_the_meant_latch(mapped):
    log, _ = mapped
    warnings = [line for line in log.splitlines() if line.startswith("Warning:")]
    assert [w for w in warnings if not MEANT.match(w)] == []
    assert len(warnings) == 1


def test_registers_and_latch_use_the_written_cells(mapped):
    _, netlist = mapped
    cells = re.findall(r"^\s*(\\?\$?[\w$]+)\s+[\\\w$.\[\]]+\s*\(", netlist, re.MULTILINE)
    counts = {name: cells.count(name) for name in set(cells)}
    for cell, count in EXPECTED.items():
        assert counts.get(cell) == count, counts
    # nothing generic is left, and no other sequential cell of the kit was taken
    assert not [c for c in counts if c.startswith("$") or c.startswith("\\$")], counts
    sequential = re.compile(r"sg13g2_(df|dl|sdf|slgcp)")
    assert {c for c in counts if sequential.match(c)} == set(EXPECTED)


def test_area_comes_from_the_libraries(mapped):
    log, _ = mapped
    assert re.search(r"Chip area for (top )?module '\\regbank': [1-9]", log), log[-1500:]
