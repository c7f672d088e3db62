# ------------------------------------------------------------------------------
# characterise.py   Delay, constraint and capacitance tables of a cell
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path

import logging

import numpy as np

from jigsaw.bench import FlopBench, Probe
from jigsaw.clockgate import ClockGateBench
from jigsaw.config import accuracy, method
from jigsaw.grid import Grid, GridFailure, nearest, refine
from jigsaw.latch import LatchBench
from jigsaw.search import SearchError, Start, limits, search
from jigsaw.sim import TIME_STEP, SimulationError, shared_corners, shared_until

NS = 1e-9
PF = 1e-12
PS = 1e-12
LOG = logging.getLogger("jigsaw")


@dataclass(frozen=True)
class Recipe:
    """What a worker needs to build the bench: picklable, no open files."""

    behaviour: object
    ports: tuple
    netlist: Path
    corner: object
    header: object
    options: object = None
    label: str | None = None

    def bench(self):
        """The bench of the cell's kind: a clock gate, a latch or a flip-flop."""
        kind = FlopBench
        if self.behaviour.of_kind("gated_clock"):
            kind = ClockGateBench
        elif self.behaviour.of_kind("level_enable"):
            kind = LatchBench
        return kind(self.behaviour, list(self.ports), self.netlist, self.corner, self.header,
                    self.options, self.label)

    def on(self, netlist):
        return replace(self, netlist=Path(netlist))

    def using(self, options):
        return replace(self, options=options)


# ------------------------------------------------------------------------------
# Worker tasks
# ------------------------------------------------------------------------------

def clock_task(simulator, recipe, rise_levels, fall_levels, slew, load):
    bench = recipe.bench()
    deck, edges = bench.clock_deck(rise_levels, fall_levels, slew * NS, load * PF)
    deck.stops = bench.delay_stops(0, edges[-1])
    return bench.clock_measure(simulator.run(deck), edges, slew * NS)


def gate_task(simulator, recipe, pin, side, slew, load):
    bench = recipe.bench()
    deck, times = bench.gate_deck(side, slew * NS, load * PF)
    return bench.gate_measure(simulator.run(deck), times, slew * NS)


def async_task(simulator, recipe, pin, side, slew, load):
    bench = recipe.bench()
    deck, assert_time, forced = bench.async_deck(pin, side, slew * NS, load * PF)
    return bench.async_measure(simulator.run(deck), pin, assert_time, slew * NS, forced)


def transparent_task(simulator, recipe, pin, side, slew, load):
    bench = recipe.bench()
    deck, times, states = bench.transparent_deck(pin, side, slew * NS, load * PF)
    return bench.transparent_measure(simulator.run(deck), pin, times, states, slew * NS)


def release_task(simulator, recipe, pin, side, slew, load):
    bench = recipe.bench()
    deck, release, state = bench.release_deck(pin, side, slew * NS, load * PF)
    return bench.release_measure(simulator.run(deck), pin, release, slew * NS, state)


def check_waves(simulator, bench, check, constrained, related, offset, load, direction=1.0):
    """(offset, waves, marks) of one constraint deck, in seconds.

    A deck whose solver stops on a time step too small is run once more a
    fifth of the resolution away, with the same options, because every deck
    of a search must share them; the offset that was run is returned. Such
    stops come where the largest step lands a rounding error short of a ramp's
    corner. The relaxed deck sits at the end of the deck's range, so it moves
    inward (direction -1). A corner that comes before the pin's own edge does
    not move with the offset, so where the second run stops too, a third runs
    at the first offset stretched in time (STRETCH).
    """
    quiet = quiet_span(bench, check, constrained, related, load)

    def waves_at(offset, stretch=1.0):
        deck, marks = bench.check_deck(check, constrained / stretch, related / stretch,
                                       offset / stretch, load, check.get("preceding", 0))
        if stretch != 1.0:
            deck, marks = stretched(deck, marks, stretch)
        deck.stops = bench.early_stops(deck, marks)
        deck.quiet = quiet if stretch == 1.0 else None
        return simulator.run(deck), marks

    for ran in (offset, offset + direction * 0.2 * limits()["resolution"]):
        try:
            return (ran,) + waves_at(ran)
        except SimulationError as error:
            if not TIME_STEP.search(str(error)):
                raise
    return (offset,) + waves_at(offset, STRETCH)


# Every time of a deck built at the offset and slews over this factor is multiplied by it,
# so the offset and slews are kept and every other interval grows by 10 fs a ns, the
# spacing to which a PWL corner beyond 10 ns is written
STRETCH = 1 + 1e-5


def stretched(deck, marks, factor):
    """The deck and its marks with every time multiplied by factor."""
    for drive in deck.drives.values():
        drive.edges = [(at * factor, level, slew * factor) for at, level, slew in drive.edges]
    deck.stop *= factor
    marks = replace(marks, edge=marks.edge * factor, slew=marks.slew * factor,
                    pulse_end=None if marks.pulse_end is None else marks.pulse_end * factor)
    return deck, marks


def quiet_span(bench, check, constrained, related, load):
    """(end, corners) of a search, in seconds: no probe runs past the end, and every probe
    drives every pin alike up to the last of the corners, at which one of them may set a
    breakpoint that its probe alone has. None where that stretch is too short to share.

    The two probes at the ends of the deck's offset range bound every other one.
    The corners are those that a source of both has, up to where the first pin
    parts.
    """
    reach = bench.relaxed_offset(check, constrained, related)
    ends = (QUIET_NARROWEST, reach) if check["kind"] == "pulse" else (-reach, reach)
    decks = [bench.check_deck(check, constrained, related, offset, load, check.get("preceding", 0))[0]
             for offset in ends]
    corners = shared_corners(*decks, shared_until(*decks, bench.corner), bench.corner)
    if not corners or corners[-1] < method()["simulation"]["quiet_min_ns"] * NS:
        return None
    return (max(deck.stop for deck in decks), corners)


QUIET_NARROWEST = 0.01 * PS


def constraint_task(simulator, recipe, check, constrained, related, start):
    """One entry: the relaxed deck where the check has pushout, then the searches.

    Offsets are in ns outside and seconds inside the bench; start is (pushout,
    pass_fail, half, slope, tau) in ns, the slope in ratio per ns, as _start gives it.
    """
    bench = recipe.bench()
    load = method()["constraint"]["load_pf"] * PF
    constrained, related = constrained * NS, related * NS
    began = simulator.transients

    def attempt(offset, direction=1.0):
        return check_waves(simulator, bench, check, constrained, related, offset, load, direction)

    relaxed = None
    try:
        if check["pushout"]:
            _, *found = attempt(bench.relaxed_offset(check, constrained, related), -1.0)
            relaxed = bench.relaxed_delays(*found)

        # An offset tighter than the deck can hold is a failing probe, not a run
        tightest = 0.0 if check["kind"] == "pulse" else -bench.relaxed(constrained, related)

        def run(offset):
            if offset <= tightest:
                return Probe(offset, False, None, None)
            offset, waves, marks = attempt(offset)
            return bench.check_probe(waves, marks, offset, relaxed)

        pushout, pass_fail, half, slope, tau = start
        result = search(run, Start(None if pushout is None else pushout * NS,
                                   None if pass_fail is None else pass_fail * NS, half * NS,
                                   None if slope is None else slope / NS,
                                   None if tau is None else tau * NS), pushout=check["pushout"])
        if result.value - tightest <= 2 * limits()["resolution"]:
            raise SearchError(f"the boundary lies at the deck's tightest offset, {tightest / PS:.1f} ps")
    except (SearchError, SimulationError) as error:
        return {"error": f"{error} (start {start})", "transients": simulator.transients - began}
    return {"pass_fail": result.pass_fail / NS, "variant": _variant(check),
            "pushout": None if result.pushout is None else result.pushout / NS,
            "value": result.value / NS, "transients": simulator.transients - began,
            "slope": None if result.slope is None else result.slope * NS,
            "tau": None if result.tau is None else result.tau / NS,
            "probes": {"relaxed": int(relaxed is not None), **result.counts}}


def capacitance_task(simulator, recipe, pin, levels, slew, load):
    bench = recipe.bench()
    deck, times, full = bench.capacitance_deck(pin, levels, slew * NS, load * PF)
    return bench.capacitance_measure(simulator.run(deck), pin, times, full)


# ------------------------------------------------------------------------------
# Families of tables
# ------------------------------------------------------------------------------

class TableFailure(RuntimeError):
    pass


@dataclass
class Family:
    """Tables that come from the same decks, and how to run one point of them."""

    name: str
    kind: str
    axes: list
    tables: dict
    tasks: object
    combine: object
    check: dict = field(default_factory=dict)
    warm: object = None


def delay_axes(header, count):
    settings = method()["delay"]
    slews = np.geomspace(settings["slew_min_ns"], header.default_max_transition, count)
    loads = np.geomspace(settings["load_min_pf"], header.default_max_capacitance, count)
    return [[float(x) for x in slews], [float(x) for x in loads]]


def constraint_axes(header, count, two=True):
    slews = np.geomspace(method()["delay"]["slew_min_ns"], header.default_max_transition, count)
    slews = [float(x) for x in slews]
    return [slews, list(slews)] if two else [slews]


def _slowest(results, keys):
    """Per output edge the delay of the slowest side state, with that state's slew."""
    flat = [_delay_keys(r) for r in results]
    values = {}
    for key in keys:
        output, name = key
        if not name.startswith("cell_"):
            continue
        edge = name[len("cell_"):]
        found = [r for r in flat if key in r]
        if not found:
            raise TableFailure(f"no side state gave {output} {name}")
        slowest = max(found, key=lambda r: r[key])
        values[key] = slowest[key]
        values[(output, f"{edge}_transition")] = slowest[(output, f"{edge}_transition")]
    return values


def _delay_keys(measured):
    """Flatten {output: {edge: (delay, slew)}} into table keys, in ns."""
    flat = {}
    for output, edges in measured.items():
        for edge, (delay, slew) in edges.items():
            flat[(output, f"cell_{edge}")] = delay / NS
            flat[(output, f"{edge}_transition")] = slew / NS
    return flat


def _constraint_combine(results, keys):
    """The larger value over the searches of one entry, with that search's criteria."""
    for result in results:
        if "error" in result:
            raise TableFailure(result["error"])
    (key,) = keys
    governing = max(results, key=lambda r: r["value"])
    probes = {}
    for result in results:
        for step, count in result.get("probes", {}).items():
            probes[step] = probes.get(step, 0) + count
    # Each variant's own criteria, so that its next search starts from them
    own = {f"{name}@{r['variant']}": r[name] for r in results if r.get("variant") is not None
           for name in ("pass_fail", "pushout", "slope", "tau")}
    return {**own, key: governing["value"], "pass_fail": governing["pass_fail"],
            "pushout": governing["pushout"], "slope": governing.get("slope"),
            "tau": governing.get("tau"), "transients": sum(r["transients"] for r in results),
            "probes": probes}


CONSTRAINT_KINDS = {
    "setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold",
    "hold_falling": "hold", "recovery_rising": "recovery", "recovery_falling": "recovery",
    "removal_rising": "removal", "removal_falling": "removal", "min_pulse_width": "pulse",
    "non_seq_setup_rising": "non_seq_setup", "non_seq_setup_falling": "non_seq_setup",
    "non_seq_hold_rising": "non_seq_hold", "non_seq_hold_falling": "non_seq_hold",
}


def families(behaviour, recipe, header):
    """Table families of an edge-triggered cell, from its arc list."""
    settings = method()
    bench = recipe.bench()
    start = settings["delay"]["start_points"]
    result = []

    # clock to outputs
    edge_arcs = [a for a in behaviour.arcs if a.timing_type in ("rising_edge", "falling_edge")]
    if edge_arcs:
        pairs = _edge_pairs(edge_arcs[0], bench)
        tables = {(a.pin, key): _address(a, key) for a in edge_arcs
                  for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        result.append(Family(
            f"{bench.clock} to outputs", "delay", delay_axes(header, start), tables,
            lambda point, grid, pairs=pairs: [(clock_task, (recipe, r, f) + point) for r, f in pairs],
            _slowest))

    # gated clock to outputs, in the side states that open the gate
    for pin in behaviour.of_kind("gated_clock"):
        result += _through_family(behaviour, pin, gate_task, recipe, delay_axes(header, start),
                                  bench.enabled)

    # data to outputs through the open latch
    for pin in behaviour.of_kind("data"):
        result += _through_family(behaviour, pin, transparent_task, recipe, delay_axes(header, start))

    # asynchronous pins to outputs, and a latch's release through the open latch,
    # which leaves the output at the data opposite to the forced value
    for pin in behaviour.of_kind("async"):
        forces = behaviour.classes[pin].forces
        releases = [a for a in behaviour.arcs if a.related_pin == pin and a.pin in forces
                    and a.timing_type == ("clear" if forces[a.pin] else "preset")]
        if releases:
            result.append(_side_family(f"{pin} release to outputs", release_task, recipe, pin, releases,
                                       _forced_tables(releases, forces, released=True),
                                       delay_axes(header, start)))
        arcs = [a for a in behaviour.arcs if a.related_pin == pin and a.pin in forces
                and a.timing_type == ("preset" if forces[a.pin] else "clear")]
        if arcs:
            result.append(_side_family(f"{pin} to outputs", async_task, recipe, pin, arcs,
                                       _forced_tables(arcs, forces, released=False),
                                       delay_axes(header, start)))

    # constraints
    count = settings["constraint"]["start_points"]
    for arc in behaviour.arcs:
        kind = CONSTRAINT_KINDS.get(arc.timing_type)
        if kind is None:
            continue
        for edge in _constraint_edges(arc, kind, behaviour):
            key = f"{edge}_constraint"
            sides = _constraint_sides(arc, kind, edge, bench)
            check = {"kind": kind, "pin": arc.pin, "related": arc.related_pin, "edge": edge,
                     "side": sides[0], "level": 1 if edge == "rise" else 0}
            check["pushout"] = _has_pushout(bench, check, sides)
            if kind == "removal":
                check["preceding"] = settings["constraint"]["removal_preceding_cycles"]
            checks = [check]
            if len(sides) > 1:
                checks = [dict(check, side=side, variant=f"side{k}") for k, side in enumerate(sides)]
            gated = behaviour.classes[arc.pin].kind == "gated_clock"
            if kind == "pulse" and behaviour.classes[arc.pin].kind in ("edge_clock", "level_enable"):
                checks = [dict(check, stored=1), dict(check, stored=0)]
            elif kind == "pulse" and gated:
                # A low pulse that lets a 0 in leaves the gated clock low, with no edge to push out
                checks = [dict(check, stored=1)]
                if edge == "fall":
                    checks.append(dict(check, stored=0, pushout=False))
            result.append(Family(
                f"{arc.pin} {arc.timing_type} {edge}", kind,
                constraint_axes(header, count, kind != "pulse"), {(arc.pin, key): _address(arc, key)},
                lambda point, grid, checks=checks:
                    [(constraint_task, (recipe, c) + _pair(point) + (_start(c, point, grid),)) for c in checks],
                _constraint_combine, check))
    return result


def _through_family(behaviour, pin, task, recipe, axes, enabled=None):
    """The delay family of the combinational arcs from the pin, as a list of none or one;
    with enabled, only in the side states that it accepts."""
    arcs = [a for a in behaviour.arcs if a.related_pin == pin and a.timing_type == "combinational"]
    if not arcs:
        return []
    tables = {(a.pin, key): _address(a, key) for a in arcs
              for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    sides = None
    if enabled is not None:
        sides = [s for s in arcs[0].side_states if enabled(_others(s, pin))]
    return [_side_family(f"{pin} to outputs", task, recipe, pin, arcs, tables, axes, sides)]


def _gate_pulses(bench, check, kind):
    """True where the gated clock pulses after the test edge of an enable check, so that
    its delay can be pushed out; where it must stay low, pass-fail alone applies."""
    after = check["level"]
    stored_level = 1 - after if kind == "hold" else after
    levels = dict(check["side"], **{bench.clock: bench.idle, check["pin"]: stored_level})
    return bench.state_after(levels) == 1


def _side_family(name, task, recipe, pin, arcs, tables, axes, sides=None):
    """A delay family that runs the task once in each side state of the arcs, slowest kept,
    or, for arcs with one side state each, each state into the tables of its own arcs."""
    states = _conditional_states(arcs)
    if states:
        return Family(name, "delay", axes, tables,
                      lambda point, grid: [(task, (recipe, pin, _others(s, pin)) + point)
                                           for s in states.values()],
                      lambda results, keys: _by_state(results, keys, list(states)))
    sides = (arcs[0].side_states if sides is None else sides) or [{}]
    return Family(name, "delay", axes, tables,
                  lambda point, grid: [(task, (recipe, pin, _others(s, pin)) + point) for s in sides],
                  _slowest)


def _conditional_states(arcs):
    """{when: side state} where every arc holds one state under its when, else None."""
    if not arcs or any(a.when is None or len(a.side_states) != 1 for a in arcs):
        return None
    states = {}
    for arc in arcs:
        if states.setdefault(arc.when, arc.side_states[0]) != arc.side_states[0]:
            raise TableFailure(f"{arc.pin}: when {arc.when} names two side states")
    return states


def _by_state(results, keys, whens):
    """Each conditional table from the run in its own side state."""
    flat = [_delay_keys(r) for r in results]
    values = {}
    for key in keys:
        output, name, when = key
        own = flat[whens.index(when)]
        if (output, name) not in own:
            raise TableFailure(f"side state {when} gave no {output} {name}")
        values[key] = own[(output, name)]
    return values


def _forced_tables(arcs, forces, released):
    """Delay and slew tables of each output that a pin forces: the edge to the forced
    level when the pin asserts, the other edge when a release lets the data through.
    A conditional arc's tables carry its when in their keys."""
    tables = {}
    conditional = _conditional_states(arcs) is not None
    for arc in arcs:
        edge = "rise" if bool(forces[arc.pin]) != released else "fall"
        for key in (f"cell_{edge}", f"{edge}_transition"):
            tables[(arc.pin, key, arc.when) if conditional else (arc.pin, key)] = _address(arc, key)
    return tables


def _others(side, pin):
    return {k: v for k, v in side.items() if k != pin}


def _address(arc, key):
    return (arc.pin, arc.related_pin, arc.timing_type, arc.when, key)


def _edge_pairs(arc, bench):
    """Side states that store 1 and 0, paired so that one deck covers both edges."""
    idle = {bench.clock: bench.idle}
    rises = [s for s in arc.side_states if bench.state_after(dict(s, **idle)) == 1]
    falls = [s for s in arc.side_states if bench.state_after(dict(s, **idle)) == 0]
    if not rises or not falls:
        raise TableFailure(f"{arc.pin}: no side state stores both levels")
    count = max(len(rises), len(falls))
    return [(rises[k % len(rises)], falls[k % len(falls)]) for k in range(count)]


def _variant(check):
    """The label of one of an entry's searches: its stored value or its side state."""
    if check.get("variant") is not None:
        return check["variant"]
    return check.get("stored")


def _constraint_sides(arc, kind, edge, bench):
    """Side states of a check, one for each output transition that the pin's edge
    can cause; the first side state for checks of other kinds.

    A scan select moves the next state up or down as the data pins stand, so
    each of those is searched and the larger value written. The data pin
    that the select leaves out changes no transition, so it is searched once.
    """
    sides = [{k: v for k, v in s.items() if k not in (arc.pin, arc.related_pin)}
             for s in arc.side_states] or [{}]
    if kind not in ("setup", "hold"):
        return sides[:1]
    after = 1 if edge == "rise" else 0
    chosen = {}
    for side in sides:
        levels = dict(bench.inactive_levels(), **side)
        levels[bench.clock] = bench.idle
        move = (bench.state_after(dict(levels, **{arc.pin: 1 - after})),
                bench.state_after(dict(levels, **{arc.pin: after})))
        if move[0] != move[1]:
            chosen.setdefault(move, side)
    if not chosen:
        raise TableFailure(f"{arc.pin} {arc.timing_type}: no side state lets the pin move the state")
    return list(chosen.values())


def _has_pushout(bench, check, sides):
    """Whether the searches of a check push out an output delay.

    Removal and the ordering checks between asynchronous pins have no output
    edge to push out, nor has a latch's hold, whose output keeps its value. A
    clock gate's enable check takes pushout only where the gated clock pulses
    after the test edge in every side state searched: the family's searches
    share one check, and a side state that keeps the gated clock low leaves
    its relaxed deck no edge to measure.
    """
    kind = check["kind"]
    if kind in ("removal", "non_seq_setup", "non_seq_hold"):
        return False
    if kind == "hold" and bench.behaviour.of_kind("level_enable"):
        return False
    if kind in ("setup", "hold") and bench.behaviour.of_kind("gated_clock"):
        return all(_gate_pulses(bench, dict(check, side=side), kind) for side in sides)
    return True


def _constraint_edges(arc, kind, behaviour):
    cls = behaviour.classes[arc.pin]
    if kind == "pulse" and cls.kind == "level_enable":
        return ["rise" if cls.active else "fall"]
    if kind in ("setup", "hold") or cls.kind != "async":
        return ["rise", "fall"]
    if kind == "pulse":
        return ["rise" if cls.active else "fall"]
    return ["fall" if cls.active else "rise"]


def _pair(point):
    return (point[0], point[1]) if len(point) == 2 else (point[0], point[0])


def _start(check, point, grid):
    """Predicted pushout and pass-fail offsets and the first step, in ns.

    A complete grid predicts quadratically in log slew, which is near the
    answer for a midpoint. A point on an inserted line takes its solved
    neighbours along that line, the first points of a table take the
    committed values where there are some, and otherwise the search starts
    cold from a wide step.
    """
    settings = method()["constraint"]
    suffix = f"@{_variant(check)}" if _variant(check) is not None else ""
    names = ("pushout", "pass_fail") if check["pushout"] else ("pass_fail",)
    shape = (_nearest_slope(grid, point, suffix) if check["pushout"] else None,
             _median_tau(grid, suffix))
    if grid.values and not grid.missing():
        found = {name: _estimate(grid, point, name + suffix) for name in names}
        return (found.get("pushout"), found["pass_fail"], settings["near_step_ps"] * 1e-3) + shape
    if grid.values:
        found = {name: _neighbours(grid, point, name + suffix) for name in names}
        return (found.get("pushout"), found["pass_fail"], settings["neighbour_step_ps"] * 1e-3) + shape
    if grid.warm is not None:
        warm = grid.warm(point, _variant(check))
        if warm is not None:
            # A warm start of four values brings its own slope and time constant
            if len(warm) == 4:
                shape = (warm[2] if check["pushout"] else None, warm[3])
            return (warm[1], warm[0], settings["warm_step_ps"] * 1e-3) + shape
    cold = (settings["pulse_start_ps"] if check["kind"] == "pulse" else 0.0) * 1e-3
    # A cold start predicts one criterion only, so that no gap between them is assumed
    if check["pushout"]:
        return (cold, None, settings["cold_step_ps"] * 1e-3) + shape
    return (None, cold, settings["cold_step_ps"] * 1e-3) + shape


def _median_tau(grid, suffix=""):
    """Median over the solved entries of the delay's time constant next to the pass-fail
    boundary, in ns; the cell's regeneration sets it, so it varies little over a table."""
    found = [v["tau" + suffix] for table in (grid.checked, grid.values) for v in table.values()
             if v.get("tau" + suffix) is not None]
    return float(np.median(found)) if found else None


def _nearest_slope(grid, point, suffix=""):
    """The pushout slope of the nearest solved entry, grid point or midpoint, in ratio per ns."""
    solved = {p: v["slope" + suffix] for table in (grid.checked, grid.values) for p, v in table.items()
              if v.get("slope" + suffix) is not None}
    return solved[nearest(solved, point)] if solved else None


def _estimate(grid, point, name):
    """Quadratic through the three nearest index points of each axis, in log slew.

    Constraints curve strongly in slew, so this predicts a midpoint several
    times closer than the bilinear table does; the table itself stays bilinear.
    """
    if any(grid.values[p].get(name) is None for p in grid.points()):
        return None
    table = grid.table(name)
    values = np.atleast_2d(table.values) if table.index_2 is not None else table.values[:, None]
    axes = [table.index_1] + ([table.index_2] if table.index_2 is not None else [])
    weights = [_lagrange(np.log(axis), np.log(x)) for axis, x in zip(axes, point)]
    if len(weights) == 1:
        weights.append((np.array([0]), np.array([1.0])))
    (rows, row_weights), (columns, column_weights) = weights
    return float(row_weights @ values[np.ix_(rows, columns)] @ column_weights)


def _lagrange(nodes, x):
    """Indices of the nodes nearest x, at most three, and their interpolation weights."""
    count = min(3, len(nodes))
    first = int(np.clip(np.searchsorted(nodes, x) - count // 2, 0, len(nodes) - count))
    chosen = np.arange(first, first + count)
    weights = np.ones(count)
    for i in range(count):
        for j in range(count):
            if i != j:
                weights[i] *= (x - nodes[chosen[j]]) / (nodes[chosen[i]] - nodes[chosen[j]])
    return chosen, weights


def _neighbours(grid, point, name):
    """Linear between the solved points on each side along the axis where they lie
    closest, else the nearest; midpoints already run count as solved."""
    solved = {p: v[name] for table in (grid.checked, grid.values) for p, v in table.items()
              if v.get(name) is not None}
    if not solved:
        return None
    best = None
    for axis in range(len(point)):
        line = [p for p in solved if all(p[k] == point[k] for k in range(len(point)) if k != axis)]
        below = max((p for p in line if p[axis] < point[axis]), key=lambda p: p[axis], default=None)
        above = min((p for p in line if p[axis] > point[axis]), key=lambda p: p[axis], default=None)
        if below is not None and above is not None:
            span = np.log(above[axis] / below[axis])
            if best is None or span < best[0]:
                share = (point[axis] - below[axis]) / (above[axis] - below[axis])
                best = (span, solved[below] + share * (solved[above] - solved[below]))
    if best is not None:
        return best[1]
    return solved[nearest(solved, point)]


# ------------------------------------------------------------------------------
# Running families
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    family: Family
    grid: Grid | None = None
    error: str | None = None
    transients: int = 0
    midpoints: list = field(default_factory=list)


def evaluate(pool, family, points, grid, outcome):
    tasks, owners = [], []
    for point in points:
        for task in family.tasks(point, grid):
            tasks.append(task)
            owners.append(point)
    done = [0]

    def each():
        done[0] += 1
        if done[0] == len(tasks) or done[0] % max(len(tasks) // 4, 1) == 0:
            LOG.info("%s: %d of %d decks or searches done (%d points)", family.name, done[0],
                     len(tasks), len(points))

    found = {}
    for point, (value, error, transients) in zip(owners, pool.run(tasks, each)):
        outcome.transients += transients
        if error is not None:
            raise TableFailure(f"{family.name} at {point}: {error}")
        found.setdefault(point, []).append(value)
    combined = {}
    for point, values in found.items():
        try:
            combined[point] = family.combine(values, list(family.tables))
        except TableFailure as error:
            raise TableFailure(f"{family.name} at {point}: {error}") from None
    return combined


def run_family(pool, family, refined=True):
    """Run one family on its start grid and refine it, or on its given grid alone."""
    outcome = Outcome(family)
    grid = Grid([list(a) for a in family.axes], table_keys=list(family.tables), warm=family.warm)
    bounds = accuracy()["unseen"]
    limit = method()["constraint" if family.kind != "delay" else "delay"]["max_points"]

    def run(points, current):
        return evaluate(pool, family, points, current, outcome)

    try:
        if refined:
            refine(grid, run, limit, bounds["error_pct"], bounds["error_ps"], outcome.midpoints)
        else:
            grid.values.update(run(grid.missing(), grid))
    except (TableFailure, GridFailure) as error:
        outcome.error = str(error)
        return outcome
    outcome.grid = grid
    return outcome
