# ------------------------------------------------------------------------------
# arcs.py   Pin classes, cell behaviour and the arc list
# ------------------------------------------------------------------------------

import json
from dataclasses import asdict, dataclass, field

PIN_KINDS = ("async", "gated_clock", "edge_clock", "level_enable", "data", "scan_select")


@dataclass
class PinClass:
    """active: level that asserts an async pin or opens a level enable, 1 for a rising clock."""

    name: str
    kind: str
    active: int | None = None
    forces: dict[str, int] = field(default_factory=dict)


@dataclass
class ArcSpec:
    """One Liberty timing group and the side states in which it exists."""

    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    when: str | None = None
    side_states: list[dict[str, int]] = field(default_factory=list)

    @property
    def key(self):
        return (self.pin, self.related_pin, self.timing_type, self.timing_sense, self.when)


@dataclass
class Behaviour:
    """What discovery learned of a cell, enough to drive it and to write its Liberty."""

    cell: str
    inputs: list[str]
    outputs: list[str]
    classes: dict[str, PinClass]
    group: str
    next_state: str
    polarity: dict[str, int]
    sequential: dict[str, str]
    arcs: list[ArcSpec]
    transients: int = 0
    cell_attributes: dict[str, str] = field(default_factory=dict)
    pin_attributes: dict[str, dict[str, str]] = field(default_factory=dict)
    test_cell: dict | None = None
    notes: list[str] = field(default_factory=list)

    def of_kind(self, kind):
        return [pin for pin, cls in self.classes.items() if cls.kind == kind]

    def function(self, output):
        return "IQ" if self.polarity[output] > 0 else "IQN"

    def to_json(self):
        return json.dumps(asdict(self), indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            data["classes"] = {pin: PinClass(**value) for pin, value in data["classes"].items()}
            data["arcs"] = [ArcSpec(**value) for value in data["arcs"]]
            return cls(**data)
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"cannot read a discovery record: {error}") from None


# ------------------------------------------------------------------------------
# Boolean expressions
# ------------------------------------------------------------------------------

def evaluate(expression, levels):
    """Value 0 or 1 of a Liberty expression at pin levels.

    Binding from tightest: ! then ^ then & (or *) then | (or +).
    """
    text = expression.replace("*", "&").replace("+", "|")
    position = 0

    def peek():
        nonlocal position
        while position < len(text) and text[position] == " ":
            position += 1
        return text[position] if position < len(text) else ""

    def take():
        nonlocal position
        character = peek()
        position += 1
        return character

    def disjunction():
        value = conjunction()
        while peek() == "|":
            take()
            value |= conjunction()
        return value

    def conjunction():
        value = exclusive()
        while peek() == "&":
            take()
            value &= exclusive()
        return value

    def exclusive():
        value = unary()
        while peek() == "^":
            take()
            value ^= unary()
        return value

    def unary():
        nonlocal position
        if peek() == "!":
            take()
            return 1 - unary()
        if peek() == "(":
            take()
            value = disjunction()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expression!r}")
            return value
        start = position
        while position < len(text) and (text[position].isalnum() or text[position] == "_"):
            position += 1
        name = text[start:position]
        if name in ("0", "1"):
            return int(name)
        if name not in levels:
            raise ValueError(f"{expression!r} names {name!r}, which has no level")
        return int(levels[name])

    value = disjunction()
    if peek():
        raise ValueError(f"cannot read {expression!r} past position {position}")
    return value
