# ------------------------------------------------------------------------------
# classes.py   Stack position and finger count of each transistor
# ------------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass

from jigsaw.corners import CornerError
from jigsaw.netlist import SUPPLIES

POSITIONS = ("alone", "rail", "inner", "output")


@dataclass(frozen=True, order=True)
class DeviceClass:
    position: str
    fingers: int

    @property
    def name(self):
        return f"{self.position}/{self.fingers}"


def series_nets(subcircuit):
    """Internal nets that join exactly two channels and reach no gate."""
    touches = Counter(net for t in subcircuit.transistors for net in t.channel)
    gates = {t.gate for t in subcircuit.transistors}
    ports = set(subcircuit.ports)
    return {net for net, count in touches.items()
            if count == 2 and net not in gates and net not in ports}


def stacks(subcircuit):
    """Chains of transistors in series, each from one end to the other."""
    inner = series_nets(subcircuit)
    by_net = {}
    for t in subcircuit.transistors:
        for net in t.channel:
            if net in inner:
                by_net.setdefault(net, []).append(t.name)
    devices = {t.name: t for t in subcircuit.transistors}
    seen, chains = set(), []
    for t in subcircuit.transistors:
        if t.name in seen:
            continue
        ends = [net for net in t.channel if net not in inner]
        if len(ends) == 0 and t.drain != t.source:
            continue
        chain, current, came = [t.name], t, None
        seen.add(t.name)

        # Walk away from the outer end through series nets only
        while True:
            onward = [net for net in current.channel if net in inner and net != came]
            if not onward:
                break
            net = onward[0]
            following = [name for name in by_net[net] if name != current.name]
            if len(following) != 1 or following[0] in seen:
                raise CornerError(f"{subcircuit.name}: the series net {net} does not lead on "
                                  f"from {current.name} to one other transistor")
            current, came = devices[following[0]], net
            chain.append(current.name)
            seen.add(current.name)
        chains.append(chain)

    # Every transistor of a closed ring of series nets has no outer end
    missing = [t.name for t in subcircuit.transistors if t.name not in seen]
    if missing:
        raise CornerError(f"{subcircuit.name}: {', '.join(missing)} form a ring of series nets "
                          f"with no end")
    return chains


def positions(subcircuit):
    """{transistor: alone, rail, inner or output}."""
    inner = series_nets(subcircuit)
    devices = {t.name: t for t in subcircuit.transistors}
    result = {}
    for chain in stacks(subcircuit):
        if len(chain) == 1:
            result[chain[0]] = "alone"
            continue
        for index, name in enumerate(chain):
            if 0 < index < len(chain) - 1:
                result[name] = "inner"
                continue
            outer = [net for net in devices[name].channel if net not in inner]
            result[name] = "rail" if outer and outer[0] in SUPPLIES else "output"
    return result


def device_classes(subcircuit):
    """{transistor: DeviceClass}, in netlist order."""
    found = positions(subcircuit)
    return {t.name: DeviceClass(found[t.name], t.fingers) for t in subcircuit.transistors}


def class_counts(subcircuit):
    return Counter(device_classes(subcircuit).values())
