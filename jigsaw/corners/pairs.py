# ------------------------------------------------------------------------------
# pairs.py   Which pin limits a cell, and the slew pair where two pins come closest
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from jigsaw.corners import CornerError
from jigsaw.corners.arcs import HOLD_KINDS, SETUP_KINDS, Arc

# Entries that compete for one clock edge: setup and recovery, hold and removal. Checks
# between two asynchronous pins and pulse widths are reported but do not compete.
COMPETING = {"setup": SETUP_KINDS, "hold": HOLD_KINDS}


def entry_kind(timing_type):
    """setup, recovery, hold or removal for a constraint to a clock edge, else None."""
    head, _, edge = timing_type.partition("_")
    if head in SETUP_KINDS + HOLD_KINDS and edge in ("rising", "falling"):
        return head
    return None


# ------------------------------------------------------------------------------
# The limiting pin
# ------------------------------------------------------------------------------

def pin_values(values, kinds):
    """{pin: value} over the entries of the kinds; a pin's value is its largest entry,
    so the two side states of a scan select count once, by the larger."""
    found = {}
    for arc, value in values.items():
        if arc.kind in kinds:
            found[arc.pin] = max(found.get(arc.pin, -math.inf), value)
    return found


def leader(pins):
    """(pin, value, runner-up pin or None, margin or None); ties go to the first name."""
    if not pins:
        raise CornerError("no entry of the kind to choose a limiting pin from")
    top = max(pins.values())
    pin = min(p for p, v in pins.items() if v == top)
    others = {p: v for p, v in pins.items() if p != pin}
    if not others:
        return pin, top, None, None
    second = max(others.values())
    runner = min(p for p, v in others.items() if v == second)
    return pin, top, runner, top - second


# ------------------------------------------------------------------------------
# The closest pair of the committed tables
# ------------------------------------------------------------------------------

def competing_tables(tables, kinds):
    """{Arc: [tables]} of the committed two-axis constraint tables of the kinds, named as the
    study names its entries; a table with a condition joins its pin and edge."""
    found, edges = {}, set()
    for (pin, related, timing_type, _when, key), table in tables.items():
        kind = entry_kind(timing_type)
        if kind not in kinds or not key.endswith("_constraint"):
            continue
        if table.index_2 is None:
            raise CornerError(f"{pin} {timing_type} {key} has one axis, not constrained and related slews")
        edges.add((related, timing_type.partition("_")[2]))
        arc = Arc(f"{pin} {timing_type} {key.removesuffix('_constraint')}", kind, pin)
        found.setdefault(arc, []).append(table)
    if len(edges) > 1:
        raise CornerError(f"entries of {'/'.join(kinds)} constrain {len(edges)} clock edges, "
                          f"{sorted(edges)}; the limiting pin is asked of one")
    return found


def candidate_pairs(entries):
    """Every index point (constrained, related) of the tables that lies inside the range of
    all of them, in rising order."""
    if not entries:
        return []
    tables = [t for found in entries.values() for t in found]
    low = (max(t.index_1[0] for t in tables), max(t.index_2[0] for t in tables))
    high = (min(t.index_1[-1] for t in tables), min(t.index_2[-1] for t in tables))
    pairs = {(float(x), float(y)) for t in tables for x in t.index_1 for y in t.index_2}
    return sorted(p for p in pairs if low[0] <= p[0] <= high[0] and low[1] <= p[1] <= high[1])


def values_at(entries, pair):
    """{Arc: value in ns} of each entry at one pair, as the tables interpolate it."""
    return {arc: max(t.interpolate(*pair) for t in found) for arc, found in entries.items()}


@dataclass
class Closest:
    """The pair where the two leading pins of one kind are closest, from the nominal tables."""

    kind: str
    pair: tuple
    leader: str
    runner: str
    gap: float
    values: dict
    entries: list = field(default_factory=list)


def closest_pair(entries, name, window):
    """The Closest of one kind, or None where one pin alone constrains it; the entries to run
    are those within the window of the leader there, and the runner-up's leading entry."""
    best = None
    for pair in candidate_pairs(entries):
        values = values_at(entries, pair)
        pin, top, runner, gap = leader(pin_values(values, COMPETING[name]))
        if runner is None:
            return None
        if best is None or gap < best.gap:
            best = Closest(name, pair, pin, runner, gap, values)
    if best is None:
        raise CornerError(f"no index point common to the {name} tables")
    top = max(best.values.values())
    chosen = {arc for arc, value in best.values.items() if value >= top - window}
    runner = max((v, a.name) for a, v in best.values.items() if a.pin == best.runner)
    chosen |= {a for a in best.values if a.name == runner[1]}
    best.entries = sorted(chosen, key=lambda a: a.name)
    return best


# ------------------------------------------------------------------------------
# The answer over the points of a study
# ------------------------------------------------------------------------------

@dataclass
class Answer:
    """One kind at one pair: nominal's limiting pin, each point's margin of that pin over the
    largest of the others, the points where that margin is below zero and the pin that limits
    at each of them. Margins in ns."""

    kind: str
    leader: str
    runner: str | None
    nominal_margin: float | None
    margins: dict
    flipped: list
    takers: dict = field(default_factory=dict)

    @property
    def smallest(self):
        """(point, margin) of the smallest margin; ties go to the first name."""
        if not self.margins:
            return None
        low = min(self.margins.values())
        return min(n for n, m in self.margins.items() if m == low), low


def answer(values, failed, points, name, entries=None):
    """The Answer of one kind over the nominal point, the vertices and the face centres.
    A point that failed a search of a competing entry, or lacks one, fails the answer."""
    kinds = COMPETING[name]
    asked = [p for p in points if p.kind in ("nominal", "vertex", "face")]
    nominal = values.get("nominal", {})
    wanted = {a for a in nominal if a.kind in kinds and (entries is None or a.name in entries)}
    if entries is not None and {a.name for a in wanted} != set(entries):
        missing = sorted(set(entries) - {a.name for a in wanted})
        raise CornerError(f"no nominal value of {', '.join(missing)}")
    for point in asked:
        for family, error in sorted(failed.get(point.name, {}).items()):
            if family in {a.name for a in wanted} or entries is None:
                raise CornerError(f"{point.name}: {family} failed: {error}")
        lacking = sorted(a.name for a in wanted if a not in values.get(point.name, {}))
        if lacking:
            raise CornerError(f"{point.name}: no value of {', '.join(lacking)}")
    if not wanted:
        return None
    pin, _, runner, margin = leader(pin_values({a: nominal[a] for a in wanted}, kinds))
    if runner is None:
        return Answer(name, pin, None, None, {}, [])
    margins, flipped, takers = {}, [], {}
    for point in asked:
        pins = pin_values({a: values[point.name][a] for a in wanted}, kinds)
        others = max(v for p, v in pins.items() if p != pin)
        margins[point.name] = pins[pin] - others
        if margins[point.name] < 0:
            flipped.append(point.name)
            takers[point.name] = leader(pins)[0]
    return Answer(name, pin, runner, margin, margins, flipped, takers)
