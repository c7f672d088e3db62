# ------------------------------------------------------------------------------
# model.py   Cell, pin and arc records shared by the stages
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from jigsaw.table import Table


@dataclass
class TimingArc:
    related_pin: str
    timing_type: str
    timing_sense: str | None = None
    when: str | None = None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    arcs: list[TimingArc] = field(default_factory=list)
    attributes: dict[str, str] = field(default_factory=dict)

    @property
    def capacitance(self):
        if self.rise_capacitance is None or self.fall_capacitance is None:
            return None
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class Sequential:
    group: str
    variables: tuple[str, str]
    attributes: dict[str, str]


@dataclass
class TestCell:
    """The cell's function with its scan pins marked, for test tools."""

    pins: list[Pin]
    sequential: Sequential


@dataclass
class CellModel:
    name: str
    area: float
    pins: list[Pin]
    sequential: Sequential | None = None
    attributes: dict[str, str] = field(default_factory=dict)
    test_cell: TestCell | None = None
    options: object = None

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)
