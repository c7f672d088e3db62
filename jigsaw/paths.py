# ------------------------------------------------------------------------------
# paths.py   Timed paths in OpenSTA against ngspice
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jigsaw import ROOT
from jigsaw.config import accuracy, method
from jigsaw.kit import Kit
from jigsaw.measure import crossing
from jigsaw.netlist import SUPPLIES, read_subcircuit
from jigsaw.sim import Corner, Drive, Simulator, ramp_span, render_deck

PATHS       = ROOT / "designs" / "paths.toml"
CONSTRAINTS = ROOT / "sta" / "timed_paths.sdc"
SCRIPT      = ROOT / "sta" / "timed_paths.tcl"
WRITTEN     = ROOT / "liberty"
PENDING     = ROOT / "signoff" / "pending"
REPORT      = ROOT / "reports" / "timed_paths.md"
BUILD       = ROOT / "build" / "paths"

LISTED      = "project:timed_paths:"
EDGES       = ("rise", "fall")
STA_SECONDS = 120
NS, PF      = 1e-9, 1e-12


class PathError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str | None]


@dataclass
class Design:
    path: Path
    top: str
    ports: dict[str, str]
    wires: list[str]
    instances: list[Instance]

    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise PathError(f"{self.path.name}: no instance {name}")

    def net(self, point):
        """The net at an instance pin (first/Q) or at a port (q)."""
        if "/" not in point:
            if point not in self.ports:
                raise PathError(f"{self.path.name}: no port {point}")
            return point
        name, pin = point.split("/", 1)
        pins = self.instance(name).pins
        if pins.get(pin) is None:
            raise PathError(f"{self.path.name}: {point} is not connected")
        return pins[pin]


CONSTANTS   = {"1'b0": "VSS", "1'b1": "VDD"}
COMMENT     = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
MODULE      = re.compile(r"module\s+(\w+)\s*\(([\w\s,]*)\)")
DECLARATION = re.compile(r"(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)")
INSTANCE    = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)
CONNECTION  = re.compile(r"\.(\w+)\s*\(\s*(\w+|1'b[01])?\s*\)")


def read_design(path):
    """One module of kit-cell instances with named connections and no buses."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read design {path}: {error}") from None

    # Comments are blanked, keeping their line breaks for the line numbers
    text = COMMENT.sub(lambda found: re.sub(r"[^\n]", " ", found.group(0)), text)
    statements, start = [], 0
    for found in re.finditer(r";|\bendmodule\b", text):
        end = found.end() if found.group(0) == "endmodule" else found.start()
        statements.append(_statement(text, start, end))
        start = found.end()
    statements.append(_statement(text, start, len(text)))
    statements = [(line, words) for line, words in statements if words]

    def fail(line, words, why=None):
        shown = " ".join(words.split())
        raise PathError(f"{path.name} line {line}: {why or f'cannot read {shown[:60]!r}'}")

    if not statements:
        raise PathError(f"{path.name}: holds no module")
    line, words = statements[0]
    header = MODULE.fullmatch(words)
    if not header:
        fail(line, words)
    if statements[-1][1] != "endmodule":
        fail(*statements[-1], why="the module does not close with endmodule")
    order = [port.strip() for port in header.group(2).split(",") if port.strip()]

    ports, wires, instances = {}, [], []
    for line, words in statements[1:-1]:
        declared = DECLARATION.fullmatch(words)
        if declared:
            kind, names = declared.group(1), [n.strip() for n in declared.group(2).split(",")]
            for name in names:
                if kind == "wire":
                    wires.append(name)
                elif name not in order:
                    fail(line, words, f"{name} is not in the port list")
                else:
                    ports[name] = kind
            continue
        placed = INSTANCE.fullmatch(words)
        if not placed or placed.group(1) in ("module", "input", "output", "wire", "assign"):
            fail(line, words)
        items = [item.strip() for item in placed.group(3).split(",")]
        pins = {}
        for item in items:
            connection = CONNECTION.fullmatch(item)
            if not connection or connection.group(1) in pins:
                fail(line, words, f"cannot read the connection {item!r} of {placed.group(2)}")
            pins[connection.group(1)] = connection.group(2)
        instances.append(Instance(placed.group(2), placed.group(1), pins))

    missing = [port for port in order if port not in ports]
    if missing:
        raise PathError(f"{path.name}: port {missing[0]} has no direction")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise PathError(f"{path.name}: an instance name is used twice")
    known = set(ports) | set(wires)
    for instance in instances:
        for pin, net in instance.pins.items():
            if net is not None and net not in CONSTANTS and net not in known:
                raise PathError(f"{path.name}: net {net} at {instance.name}/{pin} is not declared")
    lowered = [name.lower() for name in known]
    if len(set(lowered)) != len(lowered) or {"vdd", "vss", "0"} & set(lowered):
        raise PathError(f"{path.name}: net names must differ in more than case and avoid the supplies")
    return Design(path, header.group(1), {port: ports[port] for port in order}, wires, instances)


def _statement(text, start, end):
    """(line, text) of one statement, its line that of its first word."""
    words = text[start:end]
    first = start + len(words) - len(words.lstrip())
    return text.count("\n", 0, first) + 1, words.strip()


def check_cells(design, kit):
    """Every instance pin is a port of the kit's subcircuit, and every input is driven."""
    for instance in design.instances:
        subcircuit = read_subcircuit(kit.spice, instance.cell)
        directions = subcircuit.directions()
        for pin in instance.pins:
            if pin not in directions or directions[pin] == "supply":
                raise PathError(f"{design.path.name}: {instance.cell} has no pin {pin} "
                                f"(at {instance.name})")
        for pin, direction in directions.items():
            if direction == "input" and instance.pins.get(pin) is None:
                raise PathError(f"{design.path.name}: input {instance.name}/{pin} is not driven")


# ------------------------------------------------------------------------------
# Paths and constraints
# ------------------------------------------------------------------------------

@dataclass
class Endpoint:
    start: str
    end: str
    clock: str
    cycles: dict[str, int]


@dataclass
class TimedPath:
    name: str
    design: Design
    data: list[int]
    endpoints: list[Endpoint]


def read_paths(path=PATHS, names=None):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"cannot read {path}: {error}") from None
    unknown = [name for name in names or [] if name not in table]
    if unknown:
        raise PathError(f"{path.name} has no path {unknown[0]}; known: {', '.join(table)}")

    found = []
    for name in names or list(table):
        entry = table[name]
        if set(entry) != {"design", "data", "endpoints"}:
            raise PathError(f"{path.name} [{name}] must hold design, data and endpoints")
        data = entry["data"]
        if not data or any(level not in (0, 1) for level in data):
            raise PathError(f"{path.name} [{name}]: data must be levels 0 and 1")
        design = read_design(ROOT / entry["design"])
        endpoints = []
        for item in entry["endpoints"]:
            if set(item) != {"from", "to", "clock", "rise", "fall"} or item["clock"] not in EDGES:
                raise PathError(f"{path.name} [{name}]: an endpoint must hold from, to, "
                                f"clock (rise or fall), rise and fall")
            cycles = {edge: item[edge] for edge in EDGES}
            if any(not isinstance(c, int) or not 0 <= c < len(data) for c in cycles.values()):
                raise PathError(f"{path.name} [{name}]: cycles of {item['to']} lie outside data")
            design.net(item["from"])
            design.net(item["to"])
            endpoints.append(Endpoint(item["from"], item["to"], item["clock"], cycles))
        found.append(TimedPath(name, design, data, endpoints))
    return found


@dataclass
class Constraints:
    clock: str
    period: float
    slews: dict[str, float] = field(default_factory=dict)
    delays: dict[str, float] = field(default_factory=dict)
    loads: dict[str, float] = field(default_factory=dict)


NUMBER = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
SDC = {
    "clock":  re.compile(rf"create_clock -name (\w+) -period {NUMBER} \[get_ports (\w+)\]"),
    "slew":   re.compile(rf"set_input_transition\s+{NUMBER}\s+\[get_ports (\w+)\]"),
    "delay":  re.compile(rf"set_input_delay\s+{NUMBER}\s+-clock (\w+) \[get_ports (\w+)\]"),
    "load":   re.compile(rf"set_load\s+{NUMBER}\s+\[get_ports (\w+)\]"),
    "output": re.compile(rf"set_output_delay\s+{NUMBER}\s+-clock (\w+) \[get_ports (\w+)\]"),
    "propagated": re.compile(r"set_propagated_clock \[all_clocks\]"),
}


def read_constraints(path=CONSTRAINTS):
    """The SDC lines that the testbench repeats; any other line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read {path}: {error}") from None
    clock, port, period, propagated = None, None, None, False
    found = {"slew": {}, "delay": {}, "load": {}}
    for number, line in enumerate(lines, 1):
        words = line.strip()
        if not words or words.startswith("#"):
            continue
        kind, match = next(((k, p.fullmatch(words)) for k, p in SDC.items() if p.fullmatch(words)),
                           (None, None))
        if kind is None:
            raise PathError(f"{path.name} line {number}: the testbench cannot repeat '{words}'")
        if kind == "clock":
            if clock is not None:
                raise PathError(f"{path.name} line {number}: a second clock")
            clock, period, port = match.group(1), float(match.group(2)) * NS, match.group(3)
        elif kind == "propagated":
            propagated = True
        elif kind in ("delay", "output"):
            if match.group(2) != clock:
                raise PathError(f"{path.name} line {number}: a delay on a clock not yet created")
            if kind == "delay":
                found["delay"][match.group(3)] = float(match.group(1)) * NS
        else:
            scale = NS if kind == "slew" else PF
            found[kind][match.group(2)] = float(match.group(1)) * scale
    if clock is None:
        raise PathError(f"{path.name} creates no clock")
    if not propagated:
        raise PathError(f"{path.name} must propagate the clock, or register clock pins see no slew")
    return Constraints(port, period, found["slew"], found["delay"], found["load"])


def check_ports(design, constraints, name):
    for port, direction in design.ports.items():
        if direction == "input" and port not in constraints.slews:
            raise PathError(f"{name}: input {port} has no set_input_transition")
        if direction == "input" and port != constraints.clock and port not in constraints.delays:
            raise PathError(f"{name}: input {port} has no set_input_delay")
        if direction == "output" and port not in constraints.loads:
            raise PathError(f"{name}: output {port} has no set_load")
    if design.ports.get(constraints.clock) != "input":
        raise PathError(f"{name}: the design has no clock input {constraints.clock}")
    if any(not 0 < delay < constraints.period for delay in constraints.delays.values()):
        raise PathError(f"{name}: an input delay lies outside the clock period")


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

@dataclass
class StaArrival:
    arrival: float
    launch: float
    clock: str
    rows: list[dict]


BEGIN   = re.compile(r"^@@ begin (\S+) (\S+) (rise|fall)$")
LAUNCH  = re.compile(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\w+) \((rise|fall) edge\)$")
ROW     = re.compile(r"^\s*(?P<cap>-?\d+\.\d+)?\s+(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
                     r"(?P<time>-?\d+\.\d+)\s+(?P<edge>[v^])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)$")
ARRIVAL = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time$")
UNCONSTRAINED = re.compile(r"^Path Group: unconstrained$")
STARTPOINT = re.compile(r"^Startpoint: \S+ \((rising edge-triggered|falling edge-triggered|positive "
                        r"level-sensitive|negative level-sensitive) \S+ clocked by (\w+)\)$")


def sta_script(folder, timed, libraries, command):
    endpoints = " ".join(f"{{{e.start} {e.end}}}" for e in timed.endpoints)
    text = "\n".join([
        f"# Generated by jigsaw-corners: {command}",
        f"set libraries {{{' '.join(str(p) for p in libraries)}}}",
        f"set design {{{timed.design.path}}}",
        f"set top {timed.design.top}",
        f"set constraints {{{CONSTRAINTS}}}",
        f"set endpoints {{{endpoints}}}",
        f"source {{{SCRIPT}}}",
        ""])
    path = Path(folder) / "sta.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_sta(folder, timed, libraries, command):
    if shutil.which("sta") is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    script = sta_script(folder, timed, libraries, command)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name],
                                cwd=script.parent, capture_output=True, text=True,
                                timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise PathError(f"{timed.name}: OpenSTA ran past {STA_SECONDS} s") from None
    log = result.stdout + result.stderr
    (script.parent / "sta.log").write_text(log)
    complaint = re.search(r"^(Error|Warning)\b.*$", log, re.M)
    if result.returncode != 0 or complaint:
        why = complaint.group(0) if complaint else f"exited {result.returncode}"
        raise PathError(f"{timed.name}: OpenSTA {why}")
    return log


def read_sta(text, endpoints):
    """{(end, edge): StaArrival} of every endpoint and edge, from the fenced reports."""
    sections, current = {}, None
    for line in text.splitlines():
        begun = BEGIN.match(line)
        if begun and current is not None:
            raise PathError(f"OpenSTA report of {current[1]} {current[2]} is cut short")
        if begun:
            current = (begun.group(1), begun.group(2), begun.group(3))
            sections[current] = []
        elif line.startswith("@@ end "):
            if current is None or line != f"@@ end {' '.join(current)}":
                raise PathError(f"OpenSTA report has an unmatched end marker: {line}")
            current = None
        elif current is not None:
            sections[current].append(line)
    if current is not None:
        raise PathError(f"OpenSTA report of {current[1]} {current[2]} is cut short")

    found = {}
    for endpoint in endpoints:
        for edge in EDGES:
            key = (endpoint.start, endpoint.end, edge)
            if key not in sections:
                raise PathError(f"OpenSTA report lacks {endpoint.end} {edge}")
            found[(endpoint.end, edge)] = _read_section(sections[key], endpoint, edge)
    return found


def _read_section(lines, endpoint, edge):
    """The data path of one report: its launch clock line, pin rows and arrival.

    The data path ends at the first blank line, so a missing arrival line
    is never taken from the required-time part below it.
    """
    name = f"{endpoint.end} {edge}"
    launch, rows, arrival = None, [], None
    if any(UNCONSTRAINED.match(line) for line in lines):
        launch, lines = _unconstrained_launch(lines, name)
    for line in lines:
        if launch is None:
            match = LAUNCH.match(line)
            if match:
                launch = (float(match.group(2)), match.group(4))
            continue
        if not line.strip():
            break
        match = ROW.match(line)
        if match:
            row = match.groupdict()
            rows.append({key: value if key in ("edge", "pin", "cell") or value is None else float(value)
                         for key, value in row.items()})
            continue
        match = ARRIVAL.match(line)
        if match:
            arrival = float(match.group(1))
            break
    if launch is None or arrival is None or not rows:
        raise PathError(f"OpenSTA report of {name} lacks its launch clock, rows or data arrival time")
    if launch[1] != endpoint.clock:
        raise PathError(f"OpenSTA launches {name} at the clock's {launch[1]} edge, "
                        f"not the {endpoint.clock} edge stated for it")
    if endpoint.start not in [row["pin"] for row in rows]:
        raise PathError(f"OpenSTA report of {name} does not pass {endpoint.start}")
    last = rows[-1]
    if last["pin"] != endpoint.end or last["edge"] != ("^" if edge == "rise" else "v"):
        raise PathError(f"OpenSTA report of {name} ends at {last['pin']} {last['edge']}")
    if abs(last["time"] - arrival) > 1e-9:
        raise PathError(f"OpenSTA report of {name} gives an arrival other than its last row")
    return StaArrival((arrival - launch[0]) * NS, launch[0] * NS, launch[1], rows)


def _unconstrained_launch(lines, name):
    """The launch of a path that no check ends, and the report from its first row on.

    A table left out of the library can leave an endpoint with no setup
    check, and its report then has no launch clock line. The clock is ideal
    at its port, so the port's row stands for the launch edge, and the
    Startpoint line gives that edge.
    """
    start = next((STARTPOINT.match(line) for line in lines if STARTPOINT.match(line)), None)
    first = next((k for k, line in enumerate(lines) if ROW.match(line)), None)
    if start is None or first is None:
        raise PathError(f"OpenSTA report of unconstrained {name} lacks its startpoint or rows")
    row = ROW.match(lines[first]).groupdict()
    edge = "rise" if start.group(1).startswith(("rising", "positive")) else "fall"
    if row["cell"] != "in" or row["edge"] != ("^" if edge == "rise" else "v"):
        raise PathError(f"OpenSTA report of unconstrained {name} does not start at the "
                        f"{edge} of a clock port")
    return (float(row["time"]), edge), lines[first:]


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@dataclass
class PathDeck:
    title: str
    netlist: Path
    instances: list[str]
    drives: dict[str, Drive]
    loads: dict[str, float]
    stop: float
    vectors: list[str]
    template: str = "timed_path.sp"
    max_step: float | None = None
    options: object = None
    stops: tuple = ()
    quiet: tuple | None = None

    def render(self, corner):
        return render_deck(self, corner, instances="\n".join(self.instances))


def instance_lines(design, kit):
    lines = []
    for instance in design.instances:
        nets = []
        for port in read_subcircuit(kit.spice, instance.cell).ports:
            net = port if port in SUPPLIES else instance.pins.get(port)
            if net is None:
                net = f"open_{instance.name}_{port}".lower()
            nets.append(CONSTANTS.get(net, net))
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")
    return lines


def clock_rises(timed, constraints):
    """The 50 % times of the clock's rising edges, half a period apart from the start."""
    period = constraints.period
    return [period / 2 + k * period for k in range(len(timed.data))]


def path_deck(timed, constraints, kit):
    period, rises = constraints.period, clock_rises(timed, constraints)
    clock = Drive(0)
    for rise in rises:
        clock.to(rise, 1, constraints.slews[constraints.clock])
        clock.to(rise + period / 2, 0, constraints.slews[constraints.clock])
    drives = {constraints.clock: clock}
    for port, direction in timed.design.ports.items():
        if direction != "input" or port == constraints.clock:
            continue
        drive = Drive(timed.data[0])
        for k in range(1, len(timed.data)):
            drive.to(rises[k - 1] + constraints.delays[port], timed.data[k], constraints.slews[port])
        drives[port] = drive
    loads = {port: constraints.loads[port] for port, d in timed.design.ports.items() if d == "output"}
    nets = [constraints.clock] + [timed.design.net(e.end) for e in timed.endpoints]
    vectors = [f"v({net.lower()})" for net in dict.fromkeys(nets)]
    return PathDeck(f"timed path {timed.name}", kit.spice, instance_lines(timed.design, kit),
                    drives, loads, rises[-1] + period, vectors)


@dataclass(frozen=True)
class Thresholds:
    clock_rise:  float
    clock_fall:  float
    output_rise: float
    output_fall: float

    @classmethod
    def of(cls, header):
        return cls(header.input_threshold_pct_rise, header.input_threshold_pct_fall,
                   header.output_threshold_pct_rise, header.output_threshold_pct_fall)


def arrivals(waves, clock, nets, endpoints, rises, period, vdd, thresholds):
    """{(end, edge): seconds from the launching clock crossing to the endpoint's crossing}.

    nets maps each endpoint to its vector name. An edge counts only when its
    signal stood at the other level at the clock crossing and crossed within
    one period after it.
    """
    time = np.asarray(waves["time"], dtype=float)
    found = {}
    for endpoint in endpoints:
        value = np.asarray(waves[nets[endpoint.end]], dtype=float)
        for edge in EDGES:
            cycle = endpoint.cycles[edge]
            nominal = rises[cycle] + (0.0 if endpoint.clock == "rise" else period / 2)
            level = vdd * getattr(thresholds, f"clock_{endpoint.clock}") / 100
            launch = crossing(time, waves[clock], level, endpoint.clock, nominal - period / 4)
            if launch is None or abs(launch - nominal) > period / 4:
                raise PathError(f"the clock has no {endpoint.clock} crossing near {nominal:.4g} s")
            level = vdd * getattr(thresholds, f"output_{edge}") / 100
            before = float(np.interp(launch, time, value))
            if (before >= level) if edge == "rise" else (before <= level):
                raise PathError(f"{endpoint.end} is not at its starting level when cycle {cycle} "
                                f"launches its {edge}")
            end = crossing(time, value, level, edge, launch)
            if end is None or end > launch + period:
                raise PathError(f"{endpoint.end} does not {edge} within a period of cycle {cycle}")
            found[(endpoint.end, edge)] = end - launch
    return found


def run_ngspice(folder, timed, constraints, kit, corner, header):
    deck = path_deck(timed, constraints, kit)
    simulator = Simulator(Path(folder) / "ngspice", kit.spiceinit, corner)
    waves = simulator.run(deck)
    nets = {e.end: f"v({timed.design.net(e.end).lower()})" for e in timed.endpoints}
    return arrivals(waves, f"v({constraints.clock.lower()})", nets, timed.endpoints,
                    clock_rises(timed, constraints), constraints.period, corner.vdd,
                    Thresholds.of(header))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Row:
    path: str
    end: str
    edge: str
    sta: float
    spice: float

    @property
    def error(self):
        if self.spice <= 0:
            raise PathError(f"{self.path} {self.end} {self.edge}: ngspice arrival is not positive")
        return (self.sta - self.spice) / self.spice


def worst(rows):
    if not rows:
        raise PathError("no path was timed, so there is no worst error")
    return max(rows, key=lambda row: abs(row.error))


def misses(rows, bound_pct):
    return [row for row in rows if abs(row.error) * 100 > bound_pct]


def listed_paths(pending=None):
    pending = Path(pending or PENDING)
    try:
        lines = pending.read_text().splitlines()
    except OSError as error:
        raise PathError(f"cannot read {pending}: {error}") from None
    return {line.split()[0][len(LISTED):] for line in lines if line.startswith(LISTED)}


def missing_liberty(design, corner):
    return [cell for cell in design.cells() if not (WRITTEN / corner / f"{cell}.lib").is_file()]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def check_paths(names, paths_file, report, command):
    """Runs the paths whose cells are all written, prints them and returns the exit status."""
    settings = method()["kit"]
    kit = Kit(settings["name"])
    header = kit.header(settings["corner"])
    if header.time_unit != "1ns" or header.capacitive_load_unit != (1.0, "pf"):
        raise PathError("the SDC is written in ns and pF, which the Liberty header does not use")
    corner = Corner(settings["corner"], header.nom_voltage, header.nom_temperature, ramp_span(header))
    bound = accuracy()["paths"]["error_pct"]
    constraints = read_constraints()
    timed_paths = read_paths(paths_file, names)
    listed = listed_paths()

    # Every design is read and checked before the first run
    runnable, not_run = [], []
    for timed in timed_paths:
        kit.confirm_cells(timed.design.cells())
        check_cells(timed.design, kit)
        check_ports(timed.design, constraints, timed.name)
        missing = missing_liberty(timed.design, corner.name)
        if missing and timed.name not in listed:
            raise PathError(f"path {timed.name} names {missing[0]}, whose Liberty is not written "
                            f"({WRITTEN.name}/{corner.name}/{missing[0]}.lib), and it does not stand on "
                            f"signoff/{PENDING.name}")
        (not_run if missing else runnable).append((timed, missing))

    rows = []
    for timed, _ in runnable:
        folder = BUILD / timed.name
        libraries = [WRITTEN / corner.name / f"{cell}.lib" for cell in timed.design.cells()]
        timing = read_sta(run_sta(folder, timed, libraries, command), timed.endpoints)
        measured = run_ngspice(folder, timed, constraints, kit, corner, header)
        for endpoint in timed.endpoints:
            for edge in EDGES:
                rows.append(Row(timed.name, endpoint.end, edge,
                                timing[(endpoint.end, edge)].arrival, measured[(endpoint.end, edge)]))

    for row in rows:
        print(f"{row.path} {row.end} {row.edge}: STA {row.sta / 1e-12:.1f} ps, "
              f"ngspice {row.spice / 1e-12:.1f} ps, error {row.error * 100:+.2f} %")
    for timed, missing in not_run:
        print(f"{timed.name}: not run, no written Liberty of {', '.join(missing)} "
              f"(listed on signoff/{PENDING.name})")
    failures = [f"{row.path} {row.end} {row.edge} misses by {row.error * 100:+.2f} %, "
                f"beyond {bound} %" for row in misses(rows, bound)]
    failures += [f"{timed.name} ran but still stands on signoff/{PENDING.name}, where its row "
                 f"must be removed" for timed, _ in runnable if timed.name in listed]
    if not rows:
        failures.append("no path ran, so no arrival was compared")
    if rows:
        written = write_report(report, command, rows, not_run, constraints, corner, bound)
        top = worst(rows)
        shown = written.relative_to(ROOT) if written.is_relative_to(ROOT) else written
        print(f"worst error {top.error * 100:+.2f} % at {top.path} {top.end} {top.edge}, "
              f"bound {bound} %; report {shown}")
    for line in failures:
        print("FAIL", line)
    return 1 if failures else 0


def write_report(path, command, rows, not_run, constraints, corner, bound):
    top = worst(rows)
    section = method()["kit"]["section"]
    slews = ", ".join(f"{port} {value / NS:g} ns" for port, value in constraints.slews.items())
    loads = ", ".join(f"{port} {value / PF:g} pF" for port, value in constraints.loads.items())
    lines = [
        f"# Timed paths against ngspice, from `{command}`",
        "",
        "Each design in `designs/` is timed by OpenSTA on the written Liberty in "
        f"`liberty/{corner.name}/` and run in ngspice on the kit's transistor netlist with the "
        f"`{section}` models at {corner.vdd:g} V and {corner.temperature:g} C. Both sides take the "
        f"clock period ({constraints.period / NS:g} ns), input slews ({slews}) and loads ({loads}) "
        "from `sta/timed_paths.sdc`, and the wires are ideal. "
        "An arrival is taken from the 50 % crossing of the launching clock edge to the 50 % "
        "crossing at the endpoint, and the error is (STA - ngspice) / ngspice.",
        "",
        "## 1 Arrivals",
        "",
        "The table lists every endpoint and edge that switches.",
        "",
        "| Path | Endpoint | Edge | STA (ps) | ngspice (ps) | Error (%) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.path} | {row.end} | {row.edge} | {row.sta / 1e-12:.1f} | "
                     f"{row.spice / 1e-12:.1f} | {row.error * 100:+.2f} |")
    verdict = "passes" if abs(top.error) * 100 <= bound else "fails"
    lines += ["", f"The worst error is {top.error * 100:+.2f} % at {top.path} {top.end} {top.edge}, "
              f"against a bound of {bound} % (`spec/accuracy.toml` [paths]), so the check {verdict}."]
    if not_run:
        lines += ["", "## 2 Paths not run", "",
                  "The paths below name a cell whose Liberty is not written yet. Each stands on "
                  "`signoff/pending` until it runs.", "",
                  "| Path | Cells without Liberty |", "|---|---|"]
        lines += [f"| {timed.name} | {', '.join(missing)} |" for timed, missing in not_run]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
