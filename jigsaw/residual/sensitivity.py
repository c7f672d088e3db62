# ------------------------------------------------------------------------------
# sensitivity.py   Per-device shifts of a constraint from one transient a device
# ------------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np

from jigsaw.characterise import NS, PF
from jigsaw.config import accuracy, method
from jigsaw.residual import ResidualError
from jigsaw.search import limits
from jigsaw.sim import Drive, SimulationError

# Offsets of the two slope runs about t, in ns
SLOPE_STEP_NS = 0.001


# ------------------------------------------------------------------------------
# The deck that captures twice
# ------------------------------------------------------------------------------

def twice_deck(bench, check, constrained, related, first, second, load):
    """One transient that runs the check's deck at offset first and then at offset second, in
    seconds, and the marks of each capture.

    The second deck's drivers are moved to start where the first deck stops. At that time
    every pin goes to the second deck's start level with the bench's sharp slew, which never
    makes an active clock edge, since the clock goes to its idle level; the second deck's
    own first clock edge then stores its start state as a single deck's does."""
    deck_a, marks_a = bench.check_deck(check, constrained, related, first, load, check.get("preceding", 0))
    deck_b, marks_b = bench.check_deck(check, constrained, related, second, load, check.get("preceding", 0))
    if set(deck_a.drives) != set(deck_b.drives):
        raise SimulationError("the two decks of a sensitivity run drive different pins")
    switch = deck_a.stop + bench.full(bench.sharp)
    drives = {}
    for pin, a in deck_a.drives.items():
        b = deck_b.drives[pin]
        drives[pin] = Drive(a.initial, list(a.edges) + [(switch, b.initial, bench.sharp)]
                            + [(time + switch, level, slew) for time, level, slew in b.edges])
    title = f"{check['pin']} {check['kind']} twice"
    deck = bench.constraint_deck(title, drives, load, switch + deck_b.stop)
    moved = replace(marks_b, edge=marks_b.edge + switch,
                    pulse_end=None if marks_b.pulse_end is None else marks_b.pulse_end + switch)
    return deck, marks_a, moved, switch


def split(waves, at):
    """The waves up to time at, and from time at on."""
    time = waves["time"]
    before, after = time <= at, time >= at
    return ({k: v[before] for k, v in waves.items()}, {k: v[after] for k, v in waves.items()})


def twice_task(simulator, recipe, check, constrained, related, offset):
    """Delays of every output at offset and then at the relaxed offset, in one transient.

    The capture at offset comes first, from the operating point, as in a search's probe: a
    recovery deck started after an earlier capture gives a delay up to 2.8 ps shorter at the
    same offset on sg13g2_dfrbp_1, which would move the boundary it measures, while the
    relaxed delay taken second differs from its own deck's by about 0.02 ps.

    Slews and offsets in ns. A run that stops on a time step too small is run once more a
    fifth of the resolution later, as a search's probe is, and the offset run is returned.
    Returns {"offset", "passed", "delays", "relaxed"}, delays in ns by output."""
    bench = recipe.bench()
    load = method()["constraint"]["load_pf"] * PF
    constrained_s, related_s = constrained * NS, related * NS
    first = offset * NS
    relaxed_at = bench.relaxed_offset(check, constrained_s, related_s)
    for attempt in range(2):
        deck, marks_a, marks_b, switch = twice_deck(bench, check, constrained_s, related_s, first,
                                                    relaxed_at, load)
        try:
            waves = simulator.run(deck)
            break
        except SimulationError as error:
            if attempt or "timestep too small" not in str(error).lower():
                raise
        first += 0.2 * limits()["resolution"]
    test_waves, relaxed_waves = split(waves, switch)
    relaxed = bench.relaxed_delays(relaxed_waves, marks_b)
    probe = bench.check_probe(test_waves, marks_a, first, None)
    delays = bench.check_delays(test_waves, marks_a)
    return {"offset": first / NS, "passed": bool(probe.passed),
            "delays": {k: None if v is None else v / NS for k, v in delays.items()},
            "relaxed": {k: v / NS for k, v in relaxed.items()}}


# ------------------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Base:
    """The vertex's own runs of one entry: at t, and at t minus and plus the slope step."""

    output: str
    offset: float
    delay: float
    relaxed: float
    slope: float


def target():
    return 1 + accuracy()["constraints"]["pushout_pct"] / 100


def base_of(at, below, above):
    """The output that pushout judges at t, its delay and relaxed delay there, and the slope
    of its delay in the offset from the two runs either side, all in ns."""
    for name, run in (("t", at), ("t - 1 ps", below), ("t + 1 ps", above)):
        if not run["passed"]:
            raise ResidualError(f"the vertex's own run at {name} ({run['offset'] * 1e3:.2f} ps) does "
                                f"not capture, so t is not a pushout boundary")
        if any(v is None for v in run["delays"].values()):
            raise ResidualError(f"the vertex's own run at {name} has an output without its edge")
    for name, run in (("t", at), ("t - 1 ps", below), ("t + 1 ps", above)):
        if set(run["relaxed"]) != set(run["delays"]) or not all(v > 0 for v in run["relaxed"].values()):
            raise ResidualError(f"the vertex's own run at {name} lacks a relaxed delay of every output")
    output = max(at["delays"], key=lambda o: at["delays"][o] / at["relaxed"][o])
    span = above["offset"] - below["offset"]
    if span <= 0:
        raise ResidualError("the slope runs do not straddle t")
    slope = (above["delays"][output] - below["delays"][output]) / span
    if not (np.isfinite(slope) and slope < 0):
        raise ResidualError(f"the delay of {output} does not fall as the offset grows about t "
                            f"(slope {slope:.4g} ns per ns), so no shift can be taken from it")
    return Base(output, at["offset"], at["delays"][output], at["relaxed"][output], slope)


def shift(base, run):
    """The change of the pushout boundary, in ns, when one device is lengthened.

    The boundary is where the delay reaches the target times the relaxed delay, and both
    move with the device, so the shift is the delay's change at t less the target times the
    relaxed delay's change, over minus the slope; a run moved off t by a retry is brought
    back along the slope first."""
    if not run["passed"] or run["delays"].get(base.output) is None or base.output not in run["relaxed"]:
        raise ResidualError(f"a device's run at t ({run['offset'] * 1e3:.2f} ps) does not capture")
    delay = run["delays"][base.output] - base.slope * (run["offset"] - base.offset)
    change = delay - base.delay - target() * (run["relaxed"][base.output] - base.relaxed)
    return -change / base.slope


def sigma(shifts):
    """Root sum of squares of the one-sigma shifts."""
    shifts = np.asarray(shifts, dtype=float)
    if not shifts.size or not np.all(np.isfinite(shifts)):
        raise ResidualError("the shifts are not all finite")
    return float(np.sqrt(np.sum(shifts ** 2)))


def governed_by_pushout(name, criteria):
    """The entry's pushout offset t in ns; an entry that pass-fail governs stops the step."""
    pushout, pass_fail = criteria.get("pushout"), criteria.get("pass_fail")
    if pushout is None or pass_fail is None:
        raise ResidualError(f"{name}: no pushout and pass-fail pair to take t from")
    if pushout <= pass_fail:
        raise ResidualError(f"{name}: pass-fail governs ({pass_fail * 1e3:.2f} ps against pushout "
                            f"{pushout * 1e3:.2f} ps), so the shift formula does not apply")
    return pushout


def slope_offsets(t):
    return t - SLOPE_STEP_NS, t + SLOPE_STEP_NS

