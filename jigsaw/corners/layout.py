# ------------------------------------------------------------------------------
# layout.py   Gate positions from the kit's layout by LVS
# ------------------------------------------------------------------------------

import json
import os
import subprocess
from pathlib import Path

from jigsaw.corners import CornerError

XREF = Path(__file__).with_name("xref.py")
LVS_SECONDS = 600


def lvs_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set, so the kit's LVS deck cannot be found")
    deck = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not deck.is_file():
        raise CornerError(f"the kit has no LVS deck at {deck}")
    return deck


def interpreter():
    """The Python that holds the klayout module, which the project's own does not."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise CornerError("PYTHON_EXE is not set, so the KLayout LVS cannot run")
    return python


def run_lvs(kit, cell, folder, cdl=None):
    """Deep-mode LVS of the cell against the kit's whole CDL file; the cross-reference as a dict."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cdl = Path(cdl or kit.cdl)
    python = interpreter()

    # A database left by an earlier run must not stand in for this one
    database = folder / f"{Path(kit.gds).stem}.lvsdb"
    database.unlink(missing_ok=True)
    command = [python, str(lvs_deck()), f"--layout={kit.gds}", f"--netlist={cdl}",
               f"--topcell={cell}", f"--run_dir={folder}", "--run_mode=deep"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=LVS_SECONDS)
    except subprocess.TimeoutExpired:
        raise CornerError(f"LVS of {cell} did not end within {LVS_SECONDS} s") from None
    (folder / "lvs.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not database.is_file():
        raise CornerError(f"LVS of {cell} failed (exit {done.returncode}); see {folder / 'lvs.out'}")

    # The deck exits 0 on a mismatch too, so the cross-reference decides
    try:
        read = subprocess.run([python, str(XREF), str(database), cell], capture_output=True,
                              text=True, timeout=LVS_SECONDS)
    except subprocess.TimeoutExpired:
        raise CornerError(f"the LVS cross-reference of {cell} was not read within {LVS_SECONDS} s") from None
    if read.returncode != 0:
        raise CornerError(f"cannot read the LVS cross-reference of {cell}: "
                          f"{(read.stderr.strip().splitlines() or ['no message'])[-1]}")
    try:
        xref = json.loads(read.stdout)
    except json.JSONDecodeError:
        raise CornerError(f"the LVS cross-reference of {cell} is not JSON") from None
    (folder / "xref.json").write_text(json.dumps(xref, indent=1))
    return xref


def matched_positions(xref, subcircuit, size):
    """{transistor: (x, y)} scaled to -1 to 1 across the cell, from a cross-reference that
    must pair every device of the netlist with exactly one layout device."""
    cell = subcircuit.name
    top = xref.get("top")
    if top is None:
        raise CornerError(f"the LVS cross-reference holds no circuit {cell}")
    if top.get("status") != "Match":
        raise CornerError(f"LVS of {cell} does not match (status {top.get('status')}); "
                          f"{len(xref.get('unmatched', []))} devices unpaired")
    if xref.get("unmatched"):
        names = ", ".join(str(d.get("schematic") or d.get("layout")) for d in xref["unmatched"])
        raise CornerError(f"LVS of {cell} leaves devices unpaired: {names}")

    # CDL instance MN11 is N11 in the cross-reference and XN11 in the SPICE netlist
    width, height = size
    found = {}
    for device in xref["devices"]:
        name = "X" + str(device["schematic"]).upper()
        if name in found:
            raise CornerError(f"LVS of {cell} pairs {name} with two layout devices")
        x, y = float(device["x"]), float(device["y"])
        if not (0 <= x <= width and 0 <= y <= height):
            raise CornerError(f"{name} of {cell} lies outside the cell at ({x}, {y}) um")
        found[name] = (2 * x / width - 1, 2 * y / height - 1)
    names = {t.name.upper(): t.name for t in subcircuit.transistors}
    missing = sorted(set(names) - set(found))
    extra = sorted(set(found) - set(names))
    if missing or extra:
        raise CornerError(f"the netlist of {cell} and its layout name different devices: "
                          f"{', '.join(missing) or 'none'} only in the netlist, "
                          f"{', '.join(extra) or 'none'} only in the layout")
    return {names[key]: value for key, value in found.items()}


def positions(kit, subcircuit, folder, cdl=None):
    xref = run_lvs(kit, subcircuit.name, folder, cdl)
    return matched_positions(xref, subcircuit, kit.size(subcircuit.name))
