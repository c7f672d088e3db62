# ------------------------------------------------------------------------------
# arc_compare.py   Discovered arc sets against the kit's
# ------------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from jigsaw.arcs import evaluate

KINDS = ("missing arc", "extra arc", "wrong sense", "wrong when", "split arc")


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Difference:
    """One disagreement; kit and own hold (timing_sense, when), None where absent."""

    cell: str
    kind: str
    pin: str
    related_pin: str
    timing_type: str
    kit: tuple | None
    own: tuple | None

    def text(self):
        def side(pair):
            if pair is None:
                return "none"
            sense, when = pair
            return f"{sense or 'no sense'}, {'when ' + when if when else 'no when'}"
        return (f"{self.cell} {self.kind}: {self.pin} from {self.related_pin} {self.timing_type} "
                f"(kit: {side(self.kit)}; own: {side(self.own)})")


# ------------------------------------------------------------------------------
# Arc sets
# ------------------------------------------------------------------------------

def canonical_when(expression):
    """A when condition as its sorted minterms, so that equal conditions compare equal."""
    if expression is None:
        return None
    text = expression.strip().strip('"')
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)))
    try:
        ones = [levels for levels in product((0, 1), repeat=len(names))
                if evaluate(text, dict(zip(names, levels)))]
    except ValueError as error:
        raise CompareError(f"cannot read the when condition {expression!r}: {error}") from None
    terms = ["&".join(name if level else f"!{name}" for name, level in zip(names, row))
             for row in ones]
    return "|".join(terms) if terms else "0"


def own_arcs(behaviour):
    return {(a.pin, a.related_pin, a.timing_type, a.timing_sense, canonical_when(a.when))
            for a in behaviour.arcs}


def kit_arcs(text, cell):
    """Arc keys of one cell from the text of its kit Liberty group, read in place."""
    try:
        library = parse_liberty(f"library (kit) {{\n{text}\n}}\n")
    except LibertyParserError as error:
        raise CompareError(f"the kit's Liberty group of {cell} does not parse: {error}") from None
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise CompareError(f"the kit's Liberty text of {cell} holds {len(cells)} cells")

    found = set()
    for pin in cells[0].get_groups("pin"):
        name = _plain(pin.args[0])
        for timing in pin.get_groups("timing"):
            if "related_pin" not in timing:
                raise CompareError(f"kit {cell} pin {name} has a timing group with no related_pin")
            sense = timing.get("timing_sense")
            when = timing.get("when")
            found.add((name, _plain(timing["related_pin"]),
                       _plain(timing.get("timing_type", "combinational")),
                       None if sense is None else _plain(sense),
                       canonical_when(None if when is None else _plain(when))))
    if not found:
        raise CompareError(f"the kit's Liberty group of {cell} holds no timing arc")
    return found


def _plain(value):
    return str(getattr(value, "value", value)).strip('"')


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------

def differences(cell, kit, own):
    """Arcs that differ, grouped by pin, related pin and timing type.

    Within a group, a lone kit arc against a lone own arc that differ only in
    sense, or only in when, is reported as that and not as one missing and one
    extra arc.
    """
    groups = {}
    for side, keys in (("kit", kit), ("own", own)):
        for pin, related, timing_type, sense, when in keys:
            groups.setdefault((pin, related, timing_type), {"kit": set(), "own": set()})[side].add(
                (sense, when))

    found = []
    for (pin, related, timing_type), sides in sorted(groups.items()):
        kit_left = sorted(sides["kit"] - sides["own"], key=str)
        own_left = sorted(sides["own"] - sides["kit"], key=str)
        split = _split(kit_left, own_left)
        if split is not None:
            found.append(Difference(cell, "split arc", pin, related, timing_type, kit_left[0], split))
            continue
        if len(kit_left) == 1 and len(own_left) == 1:
            (kit_sense, kit_when), (own_sense, own_when) = kit_left[0], own_left[0]
            if kit_when == own_when:
                found.append(Difference(cell, "wrong sense", pin, related, timing_type,
                                        kit_left[0], own_left[0]))
                continue
            if kit_sense == own_sense:
                found.append(Difference(cell, "wrong when", pin, related, timing_type,
                                        kit_left[0], own_left[0]))
                continue
        found += [Difference(cell, "missing arc", pin, related, timing_type, pair, None)
                  for pair in kit_left]
        found += [Difference(cell, "extra arc", pin, related, timing_type, None, pair)
                  for pair in own_left]
    return found


def _split(kit_left, own_left):
    """(sense, when of all) where one kit arc with no when stands against several own arcs
    of its sense whose whens are disjoint, else None."""
    if len(kit_left) != 1 or len(own_left) < 2 or kit_left[0][1] is not None:
        return None
    sense = kit_left[0][0]
    whens = [when for own_sense, when in own_left if own_sense == sense and when is not None]
    if len(whens) != len(own_left):
        return None
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", " ".join(whens))))
    for levels in product((0, 1), repeat=len(names)):
        if sum(evaluate(when, dict(zip(names, levels))) for when in whens) > 1:
            return None
    return sense, canonical_when("|".join(f"({when})" for when in whens))


# ------------------------------------------------------------------------------
# Explained differences
# ------------------------------------------------------------------------------

def read_explained(path):
    """{Difference: reason} from the committed table."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None

    explained = {}
    for number, entry in enumerate(data.get("difference", []), 1):
        try:
            kind = entry["kind"]
            if kind not in KINDS:
                raise CompareError(f"{path} entry {number}: unknown kind {kind!r}")
            if not entry["reason"].strip():
                raise CompareError(f"{path} entry {number}: empty reason")
            kit = _pair(entry, "kit") if kind != "extra arc" else None
            own = _pair(entry, "own") if kind != "missing arc" else None
            key = Difference(entry["cell"], kind, entry["pin"], entry["related_pin"],
                             entry["timing_type"], kit, own)
        except KeyError as error:
            raise CompareError(f"{path} entry {number} lacks {error}") from None
        if key in explained:
            raise CompareError(f"{path} entry {number} repeats an earlier entry")
        explained[key] = entry["reason"].strip()
    for number, entry in enumerate(data.get("split", []), 1):
        try:
            cells, types, reason = entry["cells"], entry["timing_types"], entry["reason"].strip()
        except KeyError as error:
            raise CompareError(f"{path} split entry {number} lacks {error}") from None
        if not reason or not cells or not types:
            raise CompareError(f"{path} split entry {number}: empty cells, timing types or reason")
        for cell, timing_type in product(cells, types):
            key = Split(cell, timing_type)
            if key in explained:
                raise CompareError(f"{path} split entry {number} repeats {cell} {timing_type}")
            explained[key] = reason
    if not explained:
        raise CompareError(f"{path} holds no [[difference]] entry")
    return explained


def _pair(entry, side):
    sense = entry.get(f"{side}_sense") or None
    return (sense, canonical_when(entry.get(f"{side}_when") or None))


@dataclass(frozen=True)
class Split:
    """A rule that explains every split arc of one timing type in one cell."""

    cell: str
    timing_type: str


def reason(explained, difference):
    if difference.kind == "split arc":
        return explained.get(Split(difference.cell, difference.timing_type))
    return explained.get(difference)


def judge(found, explained, cells):
    """Unexplained differences, and explanations of the cells compared that match none."""
    unexplained = [d for d in found if reason(explained, d) is None]
    # A split rule is stale for a cell that it names and in which nothing splits
    split_cells = {d.cell for d in found if d.kind == "split arc"}
    stale = [d for d in explained if d.cell in cells
             and (d.cell not in split_cells if isinstance(d, Split) else d not in found)]
    return unexplained, stale
