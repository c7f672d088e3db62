# ------------------------------------------------------------------------------
# netlist.py   Kit subcircuits, port directions and gate lengths
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]

    @property
    def polarity(self):
        return "n" if self.model.endswith("nmos") else "p"

    @property
    def length(self):
        return _si(self.params["l"])

    @property
    def width(self):
        return _si(self.params["w"])

    @property
    def fingers(self):
        return int(float(self.params.get("ng", "1")))

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    transistors: list[Transistor] = field(default_factory=list)

    def directions(self):
        """Inputs reach only gates, outputs reach a channel, supplies sit on a bulk."""
        bulks = {t.bulk for t in self.transistors}
        gates = {t.gate for t in self.transistors}
        channels = {net for t in self.transistors for net in t.channel}
        result = {}
        for port in self.ports:
            if port in bulks:
                result[port] = "supply"
            elif port in channels:
                result[port] = "output"
            elif port in gates:
                result[port] = "input"
            else:
                raise NetlistError(f"{self.name}: port {port} reaches no transistor")
        if "output" not in result.values():
            raise NetlistError(f"{self.name}: no output port")
        return result

    def pins(self, direction):
        return [p for p, d in self.directions().items() if d == direction]

    def text(self, lengths=None):
        """The subcircuit with per-instance gate lengths in metres; all else kept."""
        lengths = lengths or {}
        unknown = set(lengths) - {t.name for t in self.transistors}
        if unknown:
            raise NetlistError(f"{self.name}: no transistor {sorted(unknown)}")
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for t in self.transistors:
            params = dict(t.params)
            if t.name in lengths:
                # Nine decimals in nm, so that a corner's coordinates read back within 1e-6
                params["l"] = f"{lengths[t.name] * 1e9:.9f}n"
            values = " ".join(f"{k}={v}" for k, v in params.items())
            lines.append(f"{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} {values}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise NetlistError(f"cannot read the value {text!r}") from None


def read_subcircuit(path, name):
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = Subcircuit(name, words[2:])
            continue
        if body is None:
            continue
        if words[0].lower() == ".ends":
            return _checked(body)
        body.transistors.append(_transistor(name, words))
    if body is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")


def _transistor(cell, words):
    if not words[0].upper().startswith("X") or len(words) < 6:
        raise NetlistError(f"{cell}: cannot read the line {' '.join(words)!r}")
    if words[5] not in DEVICE_MODELS:
        raise NetlistError(f"{cell}: {words[0]} uses the unknown model {words[5]}")
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"{cell}: {words[0]} has the garbled parameter {word!r}")
        params[key] = value
    if "l" not in params or "w" not in params:
        raise NetlistError(f"{cell}: {words[0]} lacks w or l")
    transistor = Transistor(words[0], *words[1:5], words[5], params)
    transistor.length, transistor.width
    return transistor


def _checked(body):
    if not body.transistors:
        raise NetlistError(f"{body.name}: no transistors")
    names = [t.name for t in body.transistors]
    if len(set(names)) != len(names):
        raise NetlistError(f"{body.name}: repeated instance names")
    missing = set(SUPPLIES) - set(body.ports)
    if missing:
        raise NetlistError(f"{body.name}: no supply port {sorted(missing)}")

    # ngspice folds case, so nets that differ only in case are one net there
    nets = set(body.ports) | {net for t in body.transistors
                              for net in (t.drain, t.gate, t.source, t.bulk)}
    folded = {}
    for net in sorted(nets):
        folded.setdefault(net.lower(), []).append(net)
    clashes = [names for names in folded.values() if len(names) > 1]
    if clashes:
        raise NetlistError(f"{body.name}: nets {' and '.join(clashes[0])} differ only in case, "
                           f"and ngspice would join them")
    body.directions()
    return body
