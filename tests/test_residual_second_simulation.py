# ------------------------------------------------------------------------------
# test_residual_second_simulation.py   Sensitivity decks against own simulations
# ------------------------------------------------------------------------------

import pytest

from jigsaw import ROOT
from jigsaw.characterise import NS, PF, check_waves
from jigsaw.config import method
from jigsaw.corners.study import read_rows
from jigsaw.residual import study
from jigsaw.residual.generator import device_sigmas, length_sigmas
from jigsaw.residual.sensitivity import base_of, shift, slope_offsets
from jigsaw.residual.study import Run, combined, device_netlists, shifted_warm
from jigsaw.sim import Simulator
from jigsaw.workspace import context

CELL     = "sg13g2_dfrbp_1"
ROWS     = ROOT / "reports" / f"{CELL}_corners.csv"
VERTEX   = "vertex_---"
RECOVERY = "RESET_B recovery_rising rise"
HOLD     = "D hold_rising fall"
DEVICE   = "XP1"
KIND     = "reference"

# Tolerances in ps
DELAY_PS    = 0.01
RELAXED_PS  = 0.1
SHIFT_PS    = 0.3
LEAST_PS    = 0.6


# ------------------------------------------------------------------------------
# Cell, committed criteria and simulator
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The residual study's view of the cell, built under a temporary folder."""
    build = tmp_path_factory.mktemp("residual")

    # Point Run at its own build folder, because by default it rewrites the netlists and
    # LVS results that a running study may be reading
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "context", lambda cell: context(cell, build=build))
        return Run(CELL)


@pytest.fixture(scope="module")
def committed(run):
    """The vertex's committed criteria by entry, in ns."""
    assert ROWS.is_file(), f"{ROWS} is missing; python -m jigsaw corners {CELL} writes it"
    summary = read_rows(ROWS, CELL, "second simulation", run.setting)
    assert VERTEX in summary["criteria"], f"{ROWS} holds no criteria at {VERTEX}"
    return {arc.name: found for arc, found in summary["criteria"][VERTEX].items()}


@pytest.fixture(scope="module")
def simulator(run):
    return Simulator(run.ctx.build / "runs" / CELL / "second", run.ctx.kit.spiceinit, run.ctx.corner)


def reference_pair():
    return tuple(method()["corners"]["reference_slews_ns"])


def vertex_of(run):
    (vertex,) = [p for p in run.vertices if p.name == VERTEX]
    return vertex


def twice(run, simulator, netlist, label, name, offset):
    function, arguments = run.twice_tasks(netlist, KIND, label, name, reference_pair(), offset)
    return function(simulator, *arguments), arguments


def searched(run, simulator, netlist, label, name, criteria):
    """Both searches of one entry, warm from the vertex's committed criteria."""
    tasks, family = run.search_tasks(netlist, KIND, label, name, reference_pair(),
                                     shifted_warm(criteria, 0.0))
    results = []
    for function, arguments in tasks:
        before = simulator.transients
        value = function(simulator, *arguments)
        results.append((value, None, simulator.transients - before))
    return combined(results, family, f"{name} at {label}")


# ------------------------------------------------------------------------------
# The deck that captures twice
# ------------------------------------------------------------------------------

def test_twice_deck_against_single_decks(run, committed, simulator):
    vertex = vertex_of(run)
    netlist = run.setting.paths[VERTEX]
    t = committed[RECOVERY]["pushout"]
    before = simulator.transients
    found, (recipe, check, constrained, related, _) = twice(run, simulator, netlist, vertex.label,
                                                            RECOVERY, t)

    # Single decks on the same recipe
    bench = recipe.bench()
    load = method()["constraint"]["load_pf"] * PF
    constrained, related = constrained * NS, related * NS
    offset = found["offset"] * NS
    ran, waves, marks = check_waves(simulator, bench, check, constrained, related, offset, load)
    assert ran == offset, "the single deck at t was moved by a time-step retry"
    passed = bench.check_probe(waves, marks, ran).passed
    single = bench.check_delays(waves, marks)

    relaxed_at = bench.relaxed_offset(check, constrained, related)
    ran, waves, marks = check_waves(simulator, bench, check, constrained, related, relaxed_at, load, -1.0)
    assert ran == relaxed_at, "the single relaxed deck was moved by a time-step retry"
    relaxed = bench.relaxed_delays(waves, marks)

    # Compare
    outputs = set(run.behaviour.outputs)
    assert set(found["delays"]) == set(single) == outputs
    assert set(found["relaxed"]) == set(relaxed) == outputs
    print(f"{RECOVERY} at {VERTEX}, t {t * 1e3:.4f} ps (run at {found['offset'] * 1e3:.4f} ps), "
          f"{simulator.transients - before} transients")
    for output in sorted(outputs):
        assert single[output] is not None, f"{output} has no edge in the single deck at t"
        assert found["delays"][output] is not None, f"{output} has no edge in the twice deck at t"
        at_t = (found["delays"][output] - single[output] / NS) * 1e3
        at_relaxed = (found["relaxed"][output] - relaxed[output] / NS) * 1e3
        print(f"  {output}: at t twice {found['delays'][output] * 1e3:.4f} ps, single "
              f"{single[output] / NS * 1e3:.4f} ps ({at_t:+.4f}); relaxed twice "
              f"{found['relaxed'][output] * 1e3:.4f} ps, single {relaxed[output] / NS * 1e3:.4f} ps "
              f"({at_relaxed:+.4f})")

        # The capture at t runs first, from the operating point, in both decks, so they
        # agree to the solver's noise; the other order is about 2.8 ps off here
        assert abs(at_t) <= DELAY_PS
        assert abs(at_relaxed) <= RELAXED_PS
    assert found["passed"] and passed


# ------------------------------------------------------------------------------
# One device's shift against two searches
# ------------------------------------------------------------------------------

def test_device_shift_against_searches(run, committed, simulator):
    vertex = vertex_of(run)
    netlist = run.setting.paths[VERTEX]
    criteria = committed[HOLD]
    t = criteria["pushout"]
    before = simulator.transients
    assert DEVICE in run.names

    # Shift the product's way
    below, above = slope_offsets(t)
    runs = [twice(run, simulator, netlist, vertex.label, HOLD, o)[0] for o in (t, below, above)]
    base = base_of(*runs)
    sigmas = device_sigmas(run.subcircuit, length_sigmas(run.ctx.kit))
    devices = device_netlists(run.subcircuit, run.setting.found, vertex, sigmas,
                              run.folder / "devices" / VERTEX)
    label = f"{vertex.label} {DEVICE}"
    moved = shift(base, twice(run, simulator, devices[DEVICE], label, HOLD, t)[0])

    # Full searches on both netlists
    at_vertex = searched(run, simulator, netlist, vertex.label, HOLD, criteria)
    at_device = searched(run, simulator, devices[DEVICE], label, HOLD, criteria)
    difference = at_device["value"] - at_vertex["value"]

    sigma_nm = sigmas[run.names.index(DEVICE)] * 1e9
    print(f"{HOLD} at {VERTEX}, {DEVICE} +{sigma_nm:.4g} nm: shift {moved * 1e3:+.4f} ps, searches "
          f"{at_vertex['value'] * 1e3:.4f} and {at_device['value'] * 1e3:.4f} ps "
          f"(difference {difference * 1e3:+.4f} ps, committed {t * 1e3:.4f} ps), judged on "
          f"{base.output}, {simulator.transients - before} transients, "
          f"{at_vertex['transients'] + at_device['transients']} in the searches")
    assert abs(moved) * 1e3 > LEAST_PS, "the device moves the boundary too little to test the shift"
    assert abs(difference - moved) * 1e3 <= SHIFT_PS
