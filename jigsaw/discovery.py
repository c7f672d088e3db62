# ------------------------------------------------------------------------------
# discovery.py   Pin classes, next state and arcs by simulation
# ------------------------------------------------------------------------------

from collections import deque
from dataclasses import dataclass, field
from itertools import combinations, product
from pathlib import Path
from typing import NamedTuple

import numpy as np

from jigsaw.arcs import ArcSpec, Behaviour, PinClass
from jigsaw.config import method
from jigsaw.sim import Deck, Drive, SimulationError

KIND_ORDER = ("async", "gated_clock", "edge_clock", "level_enable", "data")
STAGES     = (("async",), ("gated_clock", "edge_clock", "level_enable"), ("data",))
GROUPS     = {"edge_clock": "ff", "level_enable": "latch", "gated_clock": "statetable"}
STORED     = ("data", "scan_select")


class DiscoveryError(ValueError):
    pass


def settings():
    return method()["discovery"]


# ------------------------------------------------------------------------------
# Learned machine
# ------------------------------------------------------------------------------

def flip(vector, index):
    return vector[:index] + (1 - vector[index],) + vector[index + 1:]


def drop(vector, index):
    return vector[:index] + vector[index + 1:]


class Move(NamedTuple):
    vector: tuple
    state: tuple
    index: int
    after: tuple

    @property
    def target(self):
        return flip(self.vector, self.index)

    @property
    def level(self):
        return 1 - self.vector[self.index]

    def changed(self):
        return [k for k, (a, b) in enumerate(zip(self.state, self.after)) if a != b]


@dataclass
class Machine:
    """Settled outputs after each single-pin move, keyed by input vector and outputs before."""

    cell: str
    inputs: list[str]
    outputs: list[str]
    edges: dict = field(default_factory=dict)

    @property
    def index(self):
        return {pin: i for i, pin in enumerate(self.inputs)}

    def record(self, vectors, states):
        for k in range(1, len(vectors)):
            before, after = states[k - 1], states[k]
            if None in before:
                continue
            if None in after:
                raise DiscoveryError(f"{self.cell}: outputs had not settled at the end of step "
                                     f"{k}; lengthen discovery.step_ns")
            moved = next(i for i, (a, b) in enumerate(zip(vectors[k - 1], vectors[k])) if a != b)
            known = self.edges.setdefault((vectors[k - 1], before, moved), after)
            if known != after:
                raise DiscoveryError(f"{self.cell}: moving {self.inputs[moved]} from inputs "
                                     f"{vectors[k - 1]} and outputs {before} gave {known} once "
                                     f"and {after} once")

    def moves(self, pin=None, level=None):
        """Recorded moves, of one pin if given, to one level if given."""
        index = None if pin is None else self.index[pin]
        return [Move(vector, state, i, after)
                for (vector, state, i), after in self.edges.items()
                if (index is None or i == index) and (level is None or vector[i] != level)]

    def nodes(self):
        found = set()
        for move in self.moves():
            found.add((move.vector, move.state))
            found.add((move.target, move.after))
        return found

    def untried(self, start):
        seen, queue = {start}, deque([start])
        while queue:
            vector, state = queue.popleft()
            for i in range(len(self.inputs)):
                after = self.edges.get((vector, state, i))
                if after is not None and (flip(vector, i), after) not in seen:
                    seen.add((flip(vector, i), after))
                    queue.append((flip(vector, i), after))
        return sum(1 for node in seen for i in range(len(self.inputs))
                   if (*node, i) not in self.edges)


# ------------------------------------------------------------------------------
# Experiments
# ------------------------------------------------------------------------------

def _route(machine, node, predicted):
    """Pin moves from node to the nearest move not yet tried, that move last.

    Guessed moves are followed only in the first walk, before anything is known.
    """
    known = machine.edges or predicted
    seen, queue = {node}, deque([(node, [])])
    while queue:
        (vector, state), path = queue.popleft()
        for i in range(len(machine.inputs)):
            key = (vector, state, i)
            if key not in machine.edges and key not in predicted:
                return path + [i]
        for i in range(len(machine.inputs)):
            key = (vector, state, i)
            if key not in known:
                continue
            following = (flip(vector, i), known[key])
            if following not in seen:
                seen.add(following)
                queue.append((following, path + [i]))
    return None


def _guesses(machine):
    """Expected outputs of untried moves, from the same move made in other states.

    A move that changed nothing elsewhere is taken to change nothing here, and a
    move that always landed on one set of outputs is taken to land there again.
    """
    seen = {}
    for (vector, state, i), after in machine.edges.items():
        seen.setdefault((vector, i), []).append((state, after))
    guesses = {}
    for key, pairs in seen.items():
        landings = {after for _, after in pairs}
        if len(landings) == 1 and any(state != after for state, after in pairs):
            guesses[key] = landings.pop()
    return guesses


def _synchroniser(machine, vector, states, depth=4):
    """Known moves that bring every one of the states at vector to one node, or None."""
    start = (vector, frozenset(states))
    seen, queue = {start}, deque([(start, [])])
    while queue:
        (vector, group), word = queue.popleft()
        if len(group) == 1:
            return word
        if len(word) == depth:
            continue
        for i in range(len(machine.inputs)):
            landings = {machine.edges.get((vector, state, i)) for state in group}
            following = (flip(vector, i), frozenset(landings))
            if None not in landings and following not in seen:
                seen.add(following)
                queue.append((following, word + [i]))
    return None


def plan(machine, start, limit):
    """Input vectors of one walk that tries as many untried moves as it reaches.

    After each untried move the walk, where it can, drives every state seen at
    that vector to one known node, so a wrong guess costs little. Where it
    still strays, every step taken is a true observation all the same.
    """
    node, vectors, predicted, guesses = start, [start[0]], {}, _guesses(machine)
    states = {}
    for vector, state in machine.nodes():
        states.setdefault(vector, set()).add(state)

    while True:
        path = _route(machine, node, predicted)
        if path is None or len(vectors) + len(path) > limit:
            return vectors
        for i in path:
            vector, state = node
            key = (vector, state, i)
            after = machine.edges.get(key, predicted.get(key))
            if after is None:
                after = predicted[key] = guesses.get((vector, i), state)
            node = (flip(vector, i), after)
            vectors.append(node[0])

        # Home on one known node
        group = states.get(node[0], set())
        if not group:
            continue
        word = _synchroniser(machine, node[0], group) or []
        if not word:
            node = (node[0], node[1] if node[1] in group else min(group))
        for i in word:
            group = {machine.edges[(node[0], state, i)] for state in group}
            node = (flip(node[0], i), next(iter(group)))
            vectors.append(node[0])


def levels(values, vdd, band):
    found = []
    for value in values:
        if value >= vdd * (1 - band):
            found.append(1)
        elif value <= vdd * band:
            found.append(0)
        else:
            found.append(None)
    return found


def walk(subcircuit, simulator, netlist_path, machine, vectors, title):
    """Run one transient through the vectors; the outputs settled at each step end."""
    config = settings()
    step = config["step_ns"] * 1e-9
    slew = config["side_slew_ps"] * 1e-12

    # Drivers and deck
    drives = {pin: Drive(vectors[0][i]) for i, pin in enumerate(machine.inputs)}
    for k in range(1, len(vectors)):
        for i, pin in enumerate(machine.inputs):
            if vectors[k][i] != vectors[k - 1][i]:
                drives[pin].to(k * step, vectors[k][i], slew)
    loads = {pin: config["load_pf"] * 1e-12 for pin in machine.outputs}
    probes = [f"v({pin.lower()})" for pin in machine.outputs]
    deck = Deck(title, subcircuit.name, subcircuit.ports, netlist_path, drives, loads,
                len(vectors) * step, probes, max_step=config["max_step_ps"] * 1e-12)

    # Transient
    try:
        waves = simulator.run(deck)
    except SimulationError as error:
        raise DiscoveryError(f"{subcircuit.name}: discovery transient failed: {error}") from None

    # Step-end samples
    times = (np.arange(len(vectors)) + 1) * step - config["sample_lead_ps"] * 1e-12
    vdd, band = simulator.corner.vdd, config["settle_band_pct"] / 100
    columns = [levels(np.interp(times, waves["time"], waves[probe]), vdd, band)
               for probe in probes]
    return [None if None in row else tuple(row) for row in zip(*columns)]


def explore(subcircuit, simulator, netlist_path, machine):
    """Walk transients until every move from every reachable state has been tried."""
    config = settings()
    unknown = (None,) * len(machine.outputs)

    # All inputs low asserts the usual active-low clear or set, so the start state is defined
    start = ((0,) * len(machine.inputs), unknown)
    for count in range(1, config["max_rounds"] + 1):
        vectors = plan(machine, start, config["max_steps"])
        if len(vectors) == 1:
            return
        states = walk(subcircuit, simulator, netlist_path, machine, vectors,
                      f"{subcircuit.name} discovery {count}")
        states[0] = states[0] or unknown
        machine.record(vectors, states)
        start = (vectors[0], states[0])

    left = machine.untried(start)
    if left:
        raise DiscoveryError(f"{subcircuit.name}: {left} moves still untried after "
                             f"{config['max_rounds']} discovery transients")


# ------------------------------------------------------------------------------
# Pin classes
# ------------------------------------------------------------------------------

def first_fit(outcomes, order=KIND_ORDER):
    """The first class in order whose test fitted; outcomes maps kind to PinClass or None."""
    for kind in order:
        if outcomes.get(kind) is not None:
            return outcomes[kind]
    return None


def asserted(machine, classes, vector, skip=None):
    index = machine.index
    return any(vector[index[pin]] == cls.active for pin, cls in classes.items()
               if cls.kind == "async" and pin != skip)


def _quiet_moves(machine, classes, pin=None, level=None):
    return [m for m in machine.moves(pin, level)
            if not asserted(machine, classes, m.vector)
            and not asserted(machine, classes, m.target)]


def _side_moves(machine, classes, index):
    """Quiet moves of pins that are neither this one nor async."""
    async_pins = {machine.index[pin] for pin, cls in classes.items() if cls.kind == "async"}
    return [m for m in _quiet_moves(machine, classes)
            if m.index != index and m.index not in async_pins]


def _pinned(machine, index, k):
    """Settings of the other inputs in which output k never leaves one value."""
    seen = {}
    for vector, state in machine.nodes():
        seen.setdefault(drop(vector, index), set()).add(state[k])
    return {others for others, values in seen.items() if len(values) == 1}


def async_test(machine, pin, classes):
    index = machine.index[pin]
    for level in (0, 1):

        # Every other setting seen
        moves = machine.moves(pin, level)
        if len({drop(m.vector, index) for m in moves}) < 2 ** (len(machine.inputs) - 1):
            continue

        # Settings in which another async pin already holds the output are skipped
        forces = {}
        for k, output in enumerate(machine.outputs):
            pinned = _pinned(machine, index, k)
            counted = [m for m in moves if drop(m.vector, index) not in pinned]
            values = {m.after[k] for m in counted}
            if len(values) == 1 and any(m.state[k] != m.after[k] for m in counted):
                forces[output] = values.pop()
        if not forces:
            continue

        # A clock gate's CLK low forces GCLK low too, but with CLK high no other pin writes GCLK
        forced = {machine.outputs.index(output) for output in forces}
        if any(m.vector[index] != level and forced & set(m.changed())
               for m in machine.moves() if m.index != index):
            return PinClass(pin, "async", level, forces)
    return None


def gated_clock_test(machine, pin, classes):
    index = machine.index[pin]
    quiet = [node for node in machine.nodes() if not asserted(machine, classes, node[0])]
    rises = _quiet_moves(machine, classes, pin, 1)
    held = [m for m in _side_moves(machine, classes, index) if m.vector[index] == 1]
    for k in range(len(machine.outputs)):
        low = [state[k] for vector, state in quiet if vector[index] == 0]
        if not low or any(low):
            continue
        enables = {}
        for m in rises:
            enables.setdefault(drop(m.vector, index), set()).add(m.after[k])
        if any(len(values) > 1 for values in enables.values()):
            continue
        if set().union(*enables.values()) != {0, 1}:
            continue
        if any(k in m.changed() for m in held):
            continue
        return PinClass(pin, "gated_clock", 1)
    return None


def edge_clock_test(machine, pin, classes):
    index = machine.index[pin]
    held = _side_moves(machine, classes, index)
    for level in (1, 0):
        active = _quiet_moves(machine, classes, pin, level)
        clocked = {k for m in active for k in m.changed()}
        if not clocked:
            continue
        if any(clocked & set(m.changed()) for m in _quiet_moves(machine, classes, pin, 1 - level)):
            continue
        if any(clocked & set(m.changed()) for m in held):
            continue
        if any({m.after[k] for m in active} != {0, 1} for k in clocked):
            continue
        return PinClass(pin, "edge_clock", level)
    return None


def level_enable_test(machine, pin, classes):
    index = machine.index[pin]
    held = _side_moves(machine, classes, index)
    for level in (1, 0):
        following = {k for m in held if m.vector[index] == level for k in m.changed()}
        if not following:
            continue
        if any(following & set(m.changed()) for m in held if m.vector[index] != level):
            continue
        return PinClass(pin, "level_enable", level)
    return None


def clock_events(machine, classes):
    """Quiet moves that fire a clock: active edges, enable openings, gate rises."""
    events = []
    for pin, cls in classes.items():
        if cls.kind in GROUPS:
            events += _quiet_moves(machine, classes, pin, cls.active)
    return events


def _decisive(machine, classes, index):
    """Clock events whose outcome turns on input index, one of each such pair."""
    outcomes = {}
    for m in clock_events(machine, classes):
        if m.index != index:
            key = (m.index, drop(m.vector, index), m.state)
            outcomes.setdefault(key, {})[m.vector[index]] = m
    return [pair[0] for pair in outcomes.values()
            if len(pair) == 2 and pair[0].after != pair[1].after]


def data_test(machine, pin, classes):
    if _decisive(machine, classes, machine.index[pin]):
        return PinClass(pin, "data")
    return None


TESTS = {"async": async_test, "gated_clock": gated_clock_test, "edge_clock": edge_clock_test,
         "level_enable": level_enable_test, "data": data_test}


def influences(machine, index):
    """True if moving input index changes an output or changes what another move does."""
    if any(m.changed() for m in machine.moves(machine.inputs[index])):
        return True
    outcomes = {}
    for m in machine.moves():
        if m.index != index:
            outcomes.setdefault((m.index, drop(m.vector, index), m.state), set()).add(m.after)
    return any(len(values) > 1 for values in outcomes.values())


def pin_classes(machine):

    # Idle inputs
    idle = [pin for i, pin in enumerate(machine.inputs) if not influences(machine, i)]
    if idle:
        raise DiscoveryError(f"{machine.cell}: input {', '.join(idle)} never affects any output")

    # Staged class tests
    classes = {}
    for stage in STAGES:
        found = {}
        for pin in machine.inputs:
            if pin not in classes:
                found[pin] = first_fit({kind: TESTS[kind](machine, pin, classes)
                                        for kind in stage}, stage)
        classes.update({pin: cls for pin, cls in found.items() if cls is not None})

    unclassed = [pin for pin in machine.inputs if pin not in classes]
    if unclassed:
        raise DiscoveryError(f"{machine.cell}: input {', '.join(unclassed)} fits no pin class")
    _recount_forces(machine, classes)
    return {pin: classes[pin] for pin in machine.inputs}


def _recount_forces(machine, classes):
    """Each async pin's forced outputs with the other async pins released."""
    for pin, cls in classes.items():
        if cls.kind != "async":
            continue
        moves = [m for m in machine.moves(pin, cls.active)
                 if not asserted(machine, classes, m.vector, skip=pin)]
        for k, output in enumerate(machine.outputs):
            values = {m.after[k] for m in moves}
            if len(values) == 1 and any(m.state[k] != m.after[k] for m in moves):
                cls.forces[output] = values.pop()
        cls.forces = {output: cls.forces[output] for output in machine.outputs
                      if output in cls.forces}


# ------------------------------------------------------------------------------
# Next-state function
# ------------------------------------------------------------------------------

def truth_tables(machine, classes, group, data):
    """Per output, the settled value after a clock event for each data setting."""

    # Settled samples
    positions = [machine.index[pin] for pin in data]
    if group == "latch":
        enable = next(pin for pin, cls in classes.items() if cls.kind == "level_enable")
        index, active = machine.index[enable], classes[enable].active
        samples = [(vector, state) for vector, state in machine.nodes()
                   if vector[index] == active and not asserted(machine, classes, vector)]
    else:
        samples = [(m.target, m.after) for m in clock_events(machine, classes)]

    # One table per output
    tables = [{} for _ in machine.outputs]
    for vector, state in samples:
        key = tuple(vector[i] for i in positions)
        for k, table in enumerate(tables):
            if table.setdefault(key, state[k]) != state[k]:
                raise DiscoveryError(f"{machine.cell}: next state of {machine.outputs[k]} "
                                     f"depends on more than the data pins {data}")
    return tables


def _support(table, width):
    found = set()
    for key, value in table.items():
        for i in range(width):
            other = table.get(flip(key, i))
            if other is not None and other != value:
                found.add(i)
    return found


def scan_selects(table, data):
    """Data pins whose two levels hand the next state to disjoint sets of other data pins."""
    found = []
    for i, pin in enumerate(data):
        halves = []
        for level in (0, 1):
            half = {drop(key, i): value for key, value in table.items() if key[i] == level}
            halves.append(_support(half, len(data) - 1))
        if halves[0] and halves[1] and not halves[0] & halves[1]:
            found.append(pin)
    return found


def _primes(ones, free):
    """Prime implicants as (value, mask) pairs, mask bits marking dropped variables."""
    terms, primes = {(m, 0) for m in ones | free}, set()
    while terms:
        merged, used = set(), set()
        for a, b in combinations(sorted(terms), 2):
            diff = a[0] ^ b[0]
            if a[1] == b[1] and diff and not diff & (diff - 1):
                merged.add((a[0] & ~diff, a[1] | diff))
                used |= {a, b}
        primes |= terms - used
        terms = merged
    return sorted(primes)


def _covers(term, minterm):
    value, mask = term
    return minterm & ~mask == value


def _literal_count(cover, width):
    return sum(width - bin(mask).count("1") for _, mask in cover)


def minimise(table, names):
    """Smallest sum of products in Liberty syntax; data settings never seen are free."""
    width = len(names)
    codes = {key: sum(level << (width - 1 - i) for i, level in enumerate(key)) for key in table}
    ones = {codes[key] for key, value in table.items() if value}
    zeros = {codes[key] for key, value in table.items() if not value}
    if not ones:
        return "0"
    if not zeros:
        return "1"

    # Fewest terms, then fewest literals
    primes = _primes(ones, set(range(2 ** width)) - ones - zeros)
    best = None
    for size in range(1, len(primes) + 1):
        for cover in combinations(primes, size):
            if all(any(_covers(term, m) for term in cover) for m in ones):
                if best is None or _literal_count(cover, width) < _literal_count(best, width):
                    best = cover
        if best is not None:
            break

    # Liberty text
    terms = []
    for value, mask in best:
        bits = [(i, 1 << (width - 1 - i)) for i in range(width)]
        terms.append([(i, bool(value & bit)) for i, bit in bits if not mask & bit])
    terms.sort(key=lambda term: (sum(not positive for _, positive in term), term))
    texts = ["&".join(names[i] if positive else f"!{names[i]}" for i, positive in term)
             for term in terms]
    if len(texts) == 1:
        return texts[0]
    return "|".join(text if "&" not in text else f"({text})" for text in texts)


def orient(machine, tables, data):
    """The stored-state table and text, with each output's polarity to it."""

    # Fewest negations, then shortest
    candidates = []
    for k, table in enumerate(tables):
        for sign in (1, -1):
            signed = {key: value if sign > 0 else 1 - value for key, value in table.items()}
            text = minimise(signed, data)
            candidates.append(((text.count("!"), len(text), k, -sign), signed, text))
    _, reference, text = min(candidates, key=lambda candidate: candidate[0])

    # Polarity per output
    polarity = {}
    for output, table in zip(machine.outputs, tables):
        if all(table[key] == reference[key] for key in table):
            polarity[output] = 1
        elif all(table[key] != reference[key] for key in table):
            polarity[output] = -1
        else:
            raise DiscoveryError(f"{machine.cell}: output {output} neither follows nor "
                                 f"inverts the stored state")
    return reference, text, polarity


# ------------------------------------------------------------------------------
# Sequential attributes
# ------------------------------------------------------------------------------

def literal(pin, active):
    return pin if active else f"!{pin}"


def _of_kind(classes, kind):
    return next(pin for pin, cls in classes.items() if cls.kind == kind)


def _async_attributes(machine, classes, polarity):
    clears, presets = [], []
    for pin, cls in classes.items():
        if cls.kind == "async":
            output, value = next(iter(cls.forces.items()))
            stored = value if polarity[output] > 0 else 1 - value
            (presets if stored else clears).append(literal(pin, cls.active))

    attributes = {}
    if clears:
        attributes["clear"] = "|".join(clears)
    if presets:
        attributes["preset"] = "|".join(presets)
    if clears and presets:
        attributes.update(_clear_preset(machine, classes, polarity))
    return attributes


def _clear_preset(machine, classes, polarity):
    """Stored values with every clear and set asserted, as Liberty H and L."""
    pins = [pin for pin, cls in classes.items() if cls.kind == "async"]
    both = {state for vector, state in machine.nodes()
            if all(vector[machine.index[pin]] == classes[pin].active for pin in pins)}
    if len(both) != 1:
        return {}
    state = both.pop()
    attributes = {}
    for sign, name in ((1, "clear_preset_var1"), (-1, "clear_preset_var2")):
        outputs = [k for k, output in enumerate(machine.outputs) if polarity[output] == sign]
        if outputs:
            attributes[name] = "H" if state[outputs[0]] else "L"
    return attributes


def _statetable(clock, data, reference):
    """The enable latch, open while the clock is low, in the kit's statetable form."""
    rows = [" ".join(["L"] + ["LH"[level] for level in key]) + f" : - : {'LH'[value]}"
            for key, value in sorted(reference.items())]
    rows.append(" ".join(["H"] + ["-"] * len(data)) + " : - : N")
    return {"input_nodes": " ".join([clock] + data), "internal_node": "IQ",
            "table": ", ".join(rows), "state_function": f"{clock}&IQ"}


def sequential(machine, classes, group, next_state, reference, polarity, data):
    if group == "ff":
        clock = _of_kind(classes, "edge_clock")
        attributes = {"clocked_on": literal(clock, classes[clock].active),
                      "next_state": next_state}
    elif group == "latch":
        enable = _of_kind(classes, "level_enable")
        attributes = {"enable": literal(enable, classes[enable].active), "data_in": next_state}
    else:
        attributes = _statetable(_of_kind(classes, "gated_clock"), data, reference)
    attributes.update(_async_attributes(machine, classes, polarity))
    return attributes


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def edge(level):
    return "rising" if level else "falling"


def sense(moves, k):
    same = {m.level == m.after[k] for m in moves}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def side_states(machine, vectors, skip):
    keep = [i for i, pin in enumerate(machine.inputs) if pin not in skip]
    found = sorted({tuple(vector[i] for i in keep) for vector in vectors})
    return [{machine.inputs[i]: level for i, level in zip(keep, row)} for row in found]


def _output_arcs(machine, related, moves, timing_type):
    """One arc per output that the moves change, with its measured sense."""
    arcs = []
    for k, output in enumerate(machine.outputs):
        moving = [m for m in moves if k in m.changed()]
        if moving:
            states = side_states(machine, [m.vector for m in moving], {related})
            arcs.append(ArcSpec(output, related, timing_type, sense(moving, k),
                                side_states=states))
    return arcs


def _pulse_arc(pin, arcs):
    rows = sorted({tuple(state.items()) for arc in arcs for state in arc.side_states})
    return ArcSpec(pin, pin, "min_pulse_width", side_states=[dict(row) for row in rows])


def _constraint_arcs(machine, classes, pin, clock, edge_name):
    events = [m.vector for m in _decisive(machine, classes, machine.index[pin])
              if m.index == machine.index[clock]]
    states = side_states(machine, events, {pin, clock})
    return [ArcSpec(pin, clock, f"{kind}_{edge_name}", side_states=states)
            for kind in ("setup", "hold")]


def _forced_moved(machine, cls, move):
    return any(move.state[k] == cls.forces[output] and k in move.changed()
               for k, output in enumerate(machine.outputs) if output in cls.forces)


def _async_arcs(machine, classes, pin, clock, edge_name, racing):
    """Clear and preset arcs of an async pin, its recovery and removal, and its pulse width."""
    cls = classes[pin]
    asserting = [m for m in machine.moves(pin, cls.active)
                 if not asserted(machine, classes, m.vector, skip=pin)]
    arcs = []
    for k, output in enumerate(machine.outputs):
        moving = [m for m in asserting if k in m.changed()]
        if output in cls.forces and moving:
            timing_type = "preset" if cls.forces[output] else "clear"
            states = side_states(machine, [m.vector for m in moving], {pin})
            arcs.append(ArcSpec(output, pin, timing_type, sense(moving, k), side_states=states))
    pulse = _pulse_arc(pin, arcs)

    states = side_states(machine, racing, {pin, clock})
    arcs += [ArcSpec(pin, clock, f"{kind}_{edge_name}", side_states=states)
             for kind in ("recovery", "removal")]
    return arcs + [pulse]


def ff_arcs(machine, classes):
    clock = _of_kind(classes, "edge_clock")
    active = classes[clock].active
    events = machine.moves(clock, active)
    arcs = _output_arcs(machine, clock, events, f"{edge(active)}_edge")
    arcs.append(_pulse_arc(clock, arcs))
    for pin, cls in classes.items():
        if cls.kind in STORED:
            arcs += _constraint_arcs(machine, classes, pin, clock, edge(active))
        elif cls.kind == "async":

            # Release races the clock only where the edge would lift a forced output
            index = machine.index[pin]
            racing = [m.vector for m in events
                      if m.vector[index] != cls.active and _forced_moved(machine, cls, m)]
            arcs += _async_arcs(machine, classes, pin, clock, edge(active), racing)
    return arcs


def ordering_arcs(machine, classes):
    """Checks between two async pins whose release order decides the stored state.

    The pin that wins while both are asserted is constrained against the other
    pin's release, so it must be released on the right side of it.
    """
    pins = [pin for pin, cls in classes.items() if cls.kind == "async"]
    arcs = []
    for first, second in combinations(pins, 2):
        index = {pin: machine.index[pin] for pin in (first, second)}
        racing, winners = [], set()
        for vector, state in machine.nodes():
            if not all(vector[index[pin]] == classes[pin].active for pin in (first, second)):
                continue
            endings = set()
            for order in ((first, second), (second, first)):
                node = (vector, state)
                for pin in order:
                    after = machine.edges.get((node[0], node[1], index[pin]))
                    node = None if after is None else (flip(node[0], index[pin]), after)
                    if node is None:
                        break
                if node is not None:
                    endings.add(node[1])
            if len(endings) == 2:
                racing.append(vector)
                winners |= {pin for pin in (first, second)
                            if all(state[machine.outputs.index(output)] == value
                                   for output, value in classes[pin].forces.items())}
        if not racing:
            continue
        constrained = next((pin for pin in (first, second) if winners == {pin}), first)
        related = second if constrained == first else first
        states = side_states(machine, racing, {first, second})
        release = edge(1 - classes[related].active)
        arcs += [ArcSpec(constrained, related, f"non_seq_{kind}_{release}", side_states=states)
                 for kind in ("setup", "hold")]
    return arcs


def latch_arcs(machine, classes):
    enable = _of_kind(classes, "level_enable")
    index, active = machine.index[enable], classes[enable].active
    arcs = _output_arcs(machine, enable, machine.moves(enable, active), f"{edge(active)}_edge")
    arcs.append(_pulse_arc(enable, arcs))
    transparent = [m for m in machine.moves() if m.vector[index] == active]
    for pin, cls in classes.items():
        moves = [m for m in transparent if m.index == machine.index[pin]]
        if cls.kind in STORED:
            moves = [m for m in moves if not asserted(machine, classes, m.vector)]
            arcs += _output_arcs(machine, pin, moves, "combinational")
            arcs += _constraint_arcs(machine, classes, pin, enable, edge(1 - active))
        elif cls.kind == "async":

            # Release races the closing edge only where the open latch would move the output
            racing = [m.vector for m in moves
                      if m.level != cls.active and _forced_moved(machine, cls, m)]
            arcs += _async_arcs(machine, classes, pin, enable, edge(1 - active), racing)
            arcs += _release_arcs(machine, classes, pin, moves)
    return arcs


def _release_arcs(machine, classes, pin, moves):
    """Output edges that a released clear or set passes through the open latch.

    The arc is named by the edge it gives the output, preset for a rise and
    clear for a fall, as the kit names it.
    """
    released = [m for m in moves if m.level != classes[pin].active
                and not asserted(machine, classes, m.target)]
    arcs = []
    for k, output in enumerate(machine.outputs):
        for level, timing_type in ((1, "preset"), (0, "clear")):
            moving = [m for m in released if k in m.changed() and m.after[k] == level]
            if moving:
                states = side_states(machine, [m.vector for m in moving], {pin})
                arcs.append(ArcSpec(output, pin, timing_type, sense(moving, k),
                                    side_states=states))
    return arcs


def statetable_arcs(machine, classes):
    clock = _of_kind(classes, "gated_clock")
    moves = [m for m in machine.moves(clock) if not asserted(machine, classes, m.vector)]
    arcs = _output_arcs(machine, clock, moves, "combinational")
    arcs.append(_pulse_arc(clock, arcs))
    for pin, cls in classes.items():
        if cls.kind in STORED:
            arcs += _constraint_arcs(machine, classes, pin, clock, "rising")
    return arcs


ARC_RULES = {"ff": ff_arcs, "latch": latch_arcs, "statetable": statetable_arcs}


def minterm(state):
    """The when of one side state, each pin at its level."""
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))


def conditional_arcs(arcs):
    """Clear and preset arcs as one arc for each side state, with the state as its when.

    An asynchronous pin acts whatever the clock does, so the clock and data levels at
    the time decide which latches it must force and over which path the force reaches
    the output, and the slowest state changes along the table. Edge and gated-clock
    arcs fire once the clock has closed the input stage, so their side states choose
    only the value stored and keep one arc.
    """
    split = []
    for arc in arcs:
        if arc.timing_type not in ("clear", "preset") or len(arc.side_states) < 2:
            split.append(arc)
            continue
        for state in arc.side_states:
            split.append(ArcSpec(arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense,
                                 minterm(state), [dict(state)]))
    return split


def scan_when(arc, classes):
    """The scan-select levels under which the arc exists, where that is not every level."""
    selects = [pin for pin, cls in classes.items() if cls.kind == "scan_select"
               and pin not in (arc.pin, arc.related_pin)]
    if not selects or not arc.side_states:
        return None
    seen = {tuple(state[pin] for pin in selects) for state in arc.side_states
            if all(pin in state for pin in selects)}
    table = {key: int(key in seen) for key in product((0, 1), repeat=len(selects))}
    if all(table.values()):
        return None
    return minimise(table, selects)


# ------------------------------------------------------------------------------
# Scan and clock-gate attributes
# ------------------------------------------------------------------------------

# Inputs that a multiplexer or OR treats alike are told apart by these name prefixes
SCAN_PREFIXES = ("SC", "SI", "SE", "TE", "TI")


def scan_named(pin):
    return pin.upper().startswith(SCAN_PREFIXES)


@dataclass
class LibertyView:
    """Cell, pin and test-cell attributes that follow from the classes."""

    cell: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    test_cell: dict | None = None
    notes: list = field(default_factory=list)


def scan_view(machine, classes, reference, data, polarity):
    """nextstate_type of each input and the test cell of a scan flip-flop."""
    view = LibertyView()
    selects = [pin for pin in data if classes[pin].kind == "scan_select"]
    scan_in = [pin for pin in data if classes[pin].kind == "data" and scan_named(pin)]
    if len(selects) != 1 or len(scan_in) != 1:
        return view
    select, scan_pin = selects[0], scan_in[0]

    # Select level that hands the next state to the scan input
    position = {pin: i for i, pin in enumerate(data)}
    scan_level = None
    for level in (0, 1):
        half = {drop(key, position[select]): value for key, value in reference.items()
                if key[position[select]] == level}
        names = [pin for pin in data if pin != select]
        if _support(half, len(names)) == {names.index(scan_pin)}:
            scan_level = level
    if scan_level is None:
        return view

    # Next state in functional mode
    functional = [pin for pin in data if pin not in (select, scan_pin)]
    table = {}
    for key, value in reference.items():
        if key[position[select]] != scan_level:
            table.setdefault(tuple(key[position[pin]] for pin in functional), value)

    for pin in data:
        kind = {select: "scan_enable", scan_pin: "scan_in"}.get(pin, "data")
        view.pins.setdefault(pin, {})["nextstate_type"] = kind
    signals = {scan_pin: "test_scan_in",
               select: "test_scan_enable" if scan_level else "test_scan_enable_inverted"}
    for output in machine.outputs:
        signals[output] = "test_scan_out" if polarity[output] > 0 else "test_scan_out_inverted"
    view.test_cell = {"signal_type": signals, "next_state": minimise(table, functional)}
    alike = " and ".join(functional + [scan_pin])
    view.notes.append(f"{alike} enter the next state alike through the multiplexer that {select} "
                      f"selects, and {scan_pin} is taken as the scan input by its name")
    return view


def gate_view(machine, classes, data):
    """Clock-gate kind and the roles of its pins."""
    view = LibertyView()
    clock = _of_kind(classes, "gated_clock")
    tests = [pin for pin in data if scan_named(pin)]
    enables = [pin for pin in data if pin not in tests]
    if len(enables) != 1 or len(tests) > 1:
        raise DiscoveryError(f"{machine.cell}: cannot tell the clock gate's enable from its test "
                             f"pin among {data} by name")
    view.cell["clock_gating_integrated_cell"] = (
        "latch_posedge" + ("_precontrol" if tests else ""))
    view.pins[clock] = {"clock_gate_clock_pin": "true"}
    view.pins[enables[0]] = {"clock_gate_enable_pin": "true"}
    if tests:
        view.pins[tests[0]] = {"clock_gate_test_pin": "true"}
        view.notes.append(f"{enables[0]} and {tests[0]} enter the latch alike, and {tests[0]} is "
                          f"taken as the test pin by its name")
    for output in machine.outputs:
        view.pins[output] = {"clock_gate_out_pin": "true"}
    return view


# ------------------------------------------------------------------------------
# Classification
# ------------------------------------------------------------------------------

def classify(subcircuit, simulator, netlist_path):
    """Pin classes, stored-state function and arc list of one cell, learned by transients."""

    # Ports
    directions = subcircuit.directions()
    inputs = [pin for pin in subcircuit.ports if directions[pin] == "input"]
    outputs = [pin for pin in subcircuit.ports if directions[pin] == "output"]
    if not inputs:
        raise DiscoveryError(f"{subcircuit.name}: no input port")
    before = simulator.transients

    # Experiments
    machine = Machine(subcircuit.name, inputs, outputs)
    explore(subcircuit, simulator, Path(netlist_path).resolve(), machine)
    return behaviour_of(machine, simulator.transients - before)


def behaviour_of(machine, transients=0):
    """Classes, function, arcs and Liberty attributes from the recorded moves."""
    inputs, outputs = machine.inputs, machine.outputs
    classes = pin_classes(machine)

    # Group
    clocks = [cls.name for cls in classes.values() if cls.kind in GROUPS]
    if len(clocks) != 1:
        raise DiscoveryError(f"{machine.cell}: expected one clock or enable pin, "
                             f"found {clocks or 'none'}")
    group = GROUPS[classes[clocks[0]].kind]
    data = [pin for pin, cls in classes.items() if cls.kind == "data"]
    if not data:
        raise DiscoveryError(f"{machine.cell}: no data pin reaches the stored state")

    # Next state and polarity
    tables = truth_tables(machine, classes, group, data)
    reference, next_state, polarity = orient(machine, tables, data)

    # A select pin also passes the data test, so it is picked out once the table is known
    for pin in scan_selects(reference, data):
        classes[pin] = PinClass(pin, "scan_select")

    # Arcs, with a when where one scan mode lacks the arc, and one arc for each side
    # state of a clear or preset
    arcs = ARC_RULES[group](machine, classes)
    if group != "statetable":
        arcs += ordering_arcs(machine, classes)
    for arc in arcs:
        arc.when = scan_when(arc, classes)
    arcs = conditional_arcs(arcs)

    if group == "statetable":
        view = gate_view(machine, classes, data)
    else:
        view = scan_view(machine, classes, reference, data, polarity)

    return Behaviour(
        cell=machine.cell, inputs=inputs, outputs=outputs, classes=classes, group=group,
        next_state=next_state, polarity=polarity,
        sequential=sequential(machine, classes, group, next_state, reference, polarity, data),
        arcs=arcs, transients=transients,
        cell_attributes=view.cell, pin_attributes=view.pins, test_cell=view.test_cell,
        notes=view.notes)
