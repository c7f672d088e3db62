# ------------------------------------------------------------------------------
# config.py   Method and accuracy settings
# ------------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from functools import cache

from jigsaw import ROOT

PS = 1e-12

# ngspice .option names that a deck kind may set, with the form of each value
SPICE_OPTIONS = {
    "method": re.compile(r"^(gear|trap(ezoidal)?)$"),
    "reltol": re.compile(r"^\d+(\.\d*)?(e-?\d+)?$"),
    "abstol": re.compile(r"^\d+(\.\d*)?(e-?\d+)?$"),
    "vntol": re.compile(r"^\d+(\.\d*)?(e-?\d+)?$"),
    "chgtol": re.compile(r"^\d+(\.\d*)?(e-?\d+)?$"),
    "trtol": re.compile(r"^\d+(\.\d*)?(e-?\d+)?$"),
    "maxord": re.compile(r"^[1-6]$"),
}
OPTION_KEYS = ("spice", "delay_step_ps", "constraint_step_ps")


class ConfigError(RuntimeError):
    pass


@cache
def method():
    with open(ROOT / "spec" / "method.toml", "rb") as handle:
        return tomllib.load(handle)


@cache
def accuracy():
    with open(ROOT / "spec" / "accuracy.toml", "rb") as handle:
        return tomllib.load(handle)


@dataclass(frozen=True)
class Options:
    """Simulator options of one kind of deck: the .option line and the largest time
    steps of delay and constraint decks, in seconds."""

    name: str
    spice: str
    delay_step: float
    constraint_step: float

    def same_as(self, other):
        """True where both sets simulate alike, whatever their names."""
        return (self.spice, self.delay_step, self.constraint_step) == \
            (other.spice, other.delay_step, other.constraint_step)


def options(kind="nominal", settings=None):
    """The options of a kind of deck (nominal, corners, residual) from spec/method.toml."""
    settings = method() if settings is None else settings
    found = settings.get("options", {}).get(kind)
    if found is None:
        raise ConfigError(f"spec/method.toml states no options for {kind} decks")
    return parse_options(kind, found)


def parse_options(kind, found):
    missing = [key for key in OPTION_KEYS if key not in found]
    if missing:
        raise ConfigError(f"the {kind} options lack {', '.join(missing)}")
    unknown = sorted(set(found) - set(OPTION_KEYS))
    if unknown:
        raise ConfigError(f"the {kind} options hold unknown keys {unknown}")
    spice = found["spice"]
    if not isinstance(spice, str) or not spice.split():
        raise ConfigError(f"the {kind} options give no .option line")
    seen = set()
    for word in spice.split():
        name, equals, value = word.partition("=")
        pattern = SPICE_OPTIONS.get(name.lower())
        if not equals or pattern is None or not pattern.match(value.lower()):
            raise ConfigError(f"the {kind} option {word!r} is not one that a deck may set")
        if name.lower() in seen:
            raise ConfigError(f"the {kind} options set {name} twice")
        seen.add(name.lower())
    steps = []
    for key in ("delay_step_ps", "constraint_step_ps"):
        value = found[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 100:
            raise ConfigError(f"the {kind} option {key} = {value!r} is not a step from 0 to 100 ps")
        steps.append(float(value) * PS)
    return Options(kind, " ".join(spice.split()), *steps)
