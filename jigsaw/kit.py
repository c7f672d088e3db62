# ------------------------------------------------------------------------------
# kit.py   PDK files, cell list and Liberty header
# ------------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import WithUnit

from jigsaw.config import method


class KitError(Exception):
    pass


LIBRARIES = {"ihp-sg13g2": "sg13g2_stdcell"}

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit")

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")

LIMITS = ("slew_derate_from_library", "default_max_transition", "default_max_capacitance")

CELL_START = re.compile(r"^\s*cell\s*\(")


# ------------------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OperatingConditions:
    name:        str
    process:     float
    voltage:     float
    temperature: float


@dataclass(frozen=True)
class LibertyHeader:
    library:                       str
    time_unit:                     str
    voltage_unit:                  str
    current_unit:                  str
    leakage_power_unit:            str
    pulling_resistance_unit:       str
    capacitive_load_unit:          tuple[float, str]
    nom_process:                   float
    nom_voltage:                   float
    nom_temperature:               float
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    default_max_transition:        float
    default_max_capacitance:       float
    operating_conditions:          OperatingConditions


def parse_header(path):
    path = Path(path)
    lines = []
    try:
        with open(path) as handle:
            for line in handle:
                if CELL_START.match(line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read Liberty {path}: {error}") from None

    try:
        library = parse_liberty("".join(lines))
    except LibertyParserError as error:
        raise KitError(f"Liberty header of {path} does not parse: {error}") from None
    if library.group_name != "library" or not library.args:
        raise KitError(f"{path} does not open with a named library group")

    values = {name: _string(library, name, path) for name in UNITS}
    for name in THRESHOLDS + NOMINALS + LIMITS:
        values[name] = _number(library, name, path)

    load_unit = _single(library, "capacitive_load_unit", path)
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and _is_number(load_unit[0])):
        raise KitError(f"{path}: capacitive_load_unit is not (number, unit)")

    return LibertyHeader(library=_plain(library.args[0]),
                         capacitive_load_unit=(float(load_unit[0]), _plain(load_unit[1])),
                         operating_conditions=_operating_conditions(library, path),
                         **values)


def _operating_conditions(library, path):
    groups = library.get_groups("operating_conditions")
    default = library.get_attributes("default_operating_conditions")
    if default:
        groups = [group for group in groups if group.args and _plain(group.args[0]) == _plain(default[0])]
    if len(groups) != 1:
        raise KitError(f"{path}: Liberty header lacks one clear operating_conditions group")

    group = groups[0]
    return OperatingConditions(name=_plain(group.args[0]),
                               process=_number(group, "process", path),
                               voltage=_number(group, "voltage", path),
                               temperature=_number(group, "temperature", path))


def _single(group, name, path):
    found = group.get_attributes(name)
    if not found:
        raise KitError(f"{path}: Liberty {group.group_name} lacks {name}")
    if len(found) > 1:
        raise KitError(f"{path}: Liberty {group.group_name} sets {name} more than once")
    return found[0]


def _string(group, name, path):
    value = _single(group, name, path)
    if _is_number(value) or isinstance(value, list):
        raise KitError(f"{path}: {name} is not a unit string")
    return _plain(value)


def _number(group, name, path):
    value = _single(group, name, path)
    if not _is_number(value):
        raise KitError(f"{path}: {name} is not a number")
    return float(value)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _plain(value):
    if isinstance(value, WithUnit):
        return str(value)
    return str(getattr(value, "value", value))


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

class Kit:
    def __init__(self, name=None):
        self.name = name or method()["kit"]["name"]
        if self.name not in LIBRARIES:
            raise KitError(f"kit {self.name!r} is not supported; known kits: {', '.join(LIBRARIES)}")

        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"PDK_ROOT is not set, so kit {self.name} cannot be found")
        self.root = Path(pdk_root) / self.name
        if not self.root.is_dir():
            raise KitError(f"kit {self.name} not found at {self.root}")

        self.library = LIBRARIES[self.name]
        self.reference = self.root / "libs.ref" / self.library
        self._headers = {}

    @property
    def spice(self):
        return self._file(self.reference / "spice" / f"{self.library}.spice")

    @property
    def cdl(self):
        return self._file(self.reference / "cdl" / f"{self.library}.cdl")

    @property
    def gds(self):
        return self._file(self.reference / "gds" / f"{self.library}.gds")

    @property
    def lef(self):
        return self._file(self.reference / "lef" / f"{self.library}.lef")

    @property
    def celllist(self):
        return self._file(self.reference / "doc" / f"{self.library}.celllist")

    @property
    def spiceinit(self):
        return self._file(self.root / "libs.tech" / "ngspice" / ".spiceinit")

    @property
    def models_dir(self):
        return self._file(self.root / "libs.tech" / "ngspice" / "models")

    def liberty(self, corner):
        path = self.reference / "lib" / f"{self.library}_{corner}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no Liberty for corner {corner!r} ({path})")
        return path

    def _file(self, path):
        if not path.exists():
            raise KitError(f"kit {self.name} lacks {path}")
        return path

    # Cells, header and area

    def confirm_cells(self, names):
        names = [names] if isinstance(names, str) else list(names)
        listed = set(_text(self.celllist).split())
        missing = [name for name in names if name not in listed]
        if missing:
            raise KitError(f"not in the {self.name} cell list: {', '.join(missing)}")
        return names

    def header(self, corner):
        if corner not in self._headers:
            self._headers[corner] = parse_header(self.liberty(corner))
        return self._headers[corner]

    def size(self, cell):
        """Width and height of the cell's LEF macro in um, which must sit at the origin."""
        name = re.escape(cell)
        macro = re.search(rf"^MACRO\s+{name}\s*$(.*?)^END\s+{name}\s*$", _text(self.lef), re.M | re.S)
        if not macro:
            raise KitError(f"LEF {self.lef} has no MACRO {cell}")
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
        try:
            width, height = float(size.group(1)), float(size.group(2))
        except (AttributeError, ValueError):
            raise KitError(f"LEF MACRO {cell} has no readable SIZE") from None
        origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", macro.group(1), re.M)
        if origin and (float(origin.group(1)), float(origin.group(2))) != (0.0, 0.0):
            raise KitError(f"LEF MACRO {cell} has its ORIGIN away from 0 0")
        return width, height

    def area(self, cell):
        width, height = self.size(cell)

        # LEF sizes sit on a 5 nm grid, so six decimals drop only float noise.
        return round(width * height, 6)

    def kit_cell_text(self, cell, corner):
        path = self.liberty(corner)
        text = _text(path)
        start = re.search(rf'^[ \t]*(cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{)', text, re.M)
        if not start:
            raise KitError(f"Liberty {path} has no cell {cell}")
        return text[start.start(1):_group_end(text, start.end(1) - 1, path)]


# ------------------------------------------------------------------------------
# Text helpers
# ------------------------------------------------------------------------------

@cache
def _text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from None


def _group_end(text, opening, path):
    depth = 0
    i = opening
    try:
        while i < len(text):
            if text[i] == '"':
                i = text.index('"', i + 1)
            elif text.startswith("/*", i):
                i = text.index("*/", i + 2) + 1
            elif text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    return i + 1
            i += 1
    except ValueError:
        pass
    raise KitError(f"Liberty {path} has an unclosed group at offset {opening}")
