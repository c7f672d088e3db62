# ------------------------------------------------------------------------------
# test_corner_second_simulation.py   Corner figures against own decks
# ------------------------------------------------------------------------------

import csv
import os
import subprocess

import numpy as np
import pytest

from jigsaw import ROOT
from jigsaw.corners.study import inside_of, set_up
from jigsaw.workspace import context
from jigsaw.kit import Kit

CELL     = "sg13g2_dfrbp_1"
ROWS     = ROOT / "reports" / f"{CELL}_corners.csv"
VDD      = 1.08
SLEW     = 0.158
FULL     = SLEW / 0.6
RELAXED  = 1.0 + FULL
PUSHOUT  = 1.10
MARGIN   = 0.002
DELAY_PS = 1.0

# Times in ns
STORE_EDGE = 0.5
STORE_FALL = 1.5
TEST_EDGE  = 4.0
STOP       = TEST_EDGE + 3.0

# Written out by hand with the corners' options, sharing no code with the bench
DECK = """* second simulation of {cell} at {label}
.lib cornerMOSlv.lib mos_ss
.include {netlist}
.temp 125
.option method=gear reltol=1e-3
vdd VDD 0 1.08
vss VSS 0 0
vclk CLK 0 pwl({clk})
vd D 0 pwl({d})
vr RESET_B 0 1.08
x1 Q Q_N CLK D RESET_B VDD VSS {cell}
cq Q 0 1f
cqn Q_N 0 1f
.control
set num_threads=1
tran 1p {stop}n 0 2p
wrdata out.txt v(clk) v(q) v(q_n)
quit
.endc
.end
"""


def levels(start, edges):
    """PWL text from a start level and (50 % time in ns, level) pairs, with full ramps of FULL."""
    points, level = [f"0 {start * VDD}"], start
    for time, target in edges:
        points += [f"{time - FULL / 2:.6f}n {level * VDD}", f"{time + FULL / 2:.6f}n {target * VDD}"]
        level = target
    return " ".join(points)


def cross(time, value, rising, after):
    level = VDD / 2
    for k in np.nonzero(time > after)[0]:
        v0, v1 = value[k - 1], value[k]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0)
    return None


def capture(folder, netlist, label, offset):
    """Q and Q_N delays from the test edge when D rises offset before it, or None where the
    flop does not store 1."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(Kit().spiceinit.read_text())
    clk = levels(0, [(STORE_EDGE, 1), (STORE_FALL, 0), (TEST_EDGE, 1)])
    d = levels(0, [(TEST_EDGE - offset, 1)])
    (folder / "deck.sp").write_text(DECK.format(cell=CELL, label=label, netlist=netlist, clk=clk, d=d,
                                                stop=STOP))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stdout[-2000:]
    data = np.loadtxt(folder / "out.txt")
    time, clock, q, q_n = data[:, 0] * 1e9, data[:, 1], data[:, 3], data[:, 5]
    assert time[-1] >= STOP * 0.999
    if abs(q[-1] - VDD) > 0.1 * VDD or abs(q_n[-1]) > 0.1 * VDD:
        return None
    start = cross(time, clock, True, TEST_EDGE - FULL)
    return {"Q": cross(time, q, True, start) - start, "Q_N": cross(time, q_n, False, start) - start}


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    """The committed values by point and arc, in ns, and the netlists the study wrote."""
    assert ROWS.is_file(), f"{ROWS} is missing; python -m jigsaw corners {CELL} writes it"
    values = {}
    with open(ROWS, newline="") as handle:
        for row in csv.reader(handle):
            if row and not row[0].startswith("#") and row[0] != "point" and row[4] != "failed":
                values.setdefault(row[0], {})[row[3]] = float(row[6]) * 1e-3
    setting = set_up(context(CELL, build=tmp_path_factory.mktemp("corners")), inside_of(CELL))
    return values, setting


def worst(values, arc, pick=max):
    found = {name: v[arc] for name, v in values.items() if name.startswith("vertex_") and arc in v}
    return pick(found, key=found.get)


def test_slowest_clock_to_q_rise(study, tmp_path):
    values, setting = study
    vertex = worst(values, "CLK to Q cell_rise")
    delays = capture(tmp_path, setting.paths[vertex], vertex, RELAXED)
    expected = values[vertex]["CLK to Q cell_rise"]
    print(f"{vertex}: CLK to Q rise {delays['Q'] * 1e3:.2f} ps, study {expected * 1e3:.2f} ps")
    assert abs(delays["Q"] - expected) <= DELAY_PS * 1e-3

    # The vertex must stand apart from nominal, so that a nominal netlist in its place fails
    assert abs(expected - values["nominal"]["CLK to Q cell_rise"]) > 2 * DELAY_PS * 1e-3


def test_slowest_interior_clock_to_q_rise(study, tmp_path):
    values, setting = study
    arc = "CLK to Q cell_rise"
    inner = {name: v[arc] for name, v in values.items() if name.startswith("interior_") and arc in v}
    assert len(inner) == 50
    point = max(inner, key=inner.get)
    delays = capture(tmp_path, setting.paths[point], point, RELAXED)
    print(f"{point}: CLK to Q rise {delays['Q'] * 1e3:.2f} ps, study {inner[point] * 1e3:.2f} ps")
    assert abs(delays["Q"] - inner[point]) <= DELAY_PS * 1e-3
    assert abs(inner[point] - values["nominal"][arc]) > 2 * DELAY_PS * 1e-3


def test_worst_setup_vertex_boundary(study, tmp_path):
    values, setting = study
    arc = "D setup_rising rise"
    vertex = worst(values, arc)
    netlist, expected = setting.paths[vertex], values[vertex][arc]
    relaxed = capture(tmp_path / "relaxed", netlist, vertex, RELAXED)
    assert relaxed is not None, "the relaxed deck does not store"

    def ratio(offset):
        found = capture(tmp_path / f"{offset:.4f}", netlist, vertex, offset)
        return None if found is None else max(found[o] / relaxed[o] for o in found)

    before, after = ratio(expected - MARGIN), ratio(expected + MARGIN)
    print(f"{vertex}: {arc} {expected * 1e3:.2f} ps; pushout ratio {before} at -2 ps, {after} at +2 ps")
    assert before is None or before > PUSHOUT
    assert after is not None and after <= PUSHOUT
