# ------------------------------------------------------------------------------
# sim.py   Deck rendering, ngspice runs and the worker pool
# ------------------------------------------------------------------------------

import json
import os
import re
import resource
import select
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from jigsaw import ROOT
from jigsaw.config import method, options as deck_options
from jigsaw.raw import RawError, read_raw

TEMPLATES = Path(__file__).resolve().parent / "spice"
ERROR_PATTERN = re.compile(
    r"^\s*error|\berror:|fatal|timestep too small|singular matrix|could not find|unknown model|"
    r"no such (file|vector)|simulation interrupted", re.IGNORECASE | re.MULTILINE)
TIME_STEP = re.compile(r"timestep too small", re.IGNORECASE)

# A time point within this share of the largest step short of a corner is taken as the
# corner itself: ngspice stepped onto the corner 3.405e-09 s of a clock pulse deck at
# 3.4049999999999997e-09 s, one rounding error short
AT_CORNER = 1e-6


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------

@dataclass
class Drive:
    """A pin's waveform: a start level and straight ramps placed by their 50 % time."""

    initial: int
    edges: list[tuple[float, int, float]] = field(default_factory=list)

    def to(self, time, level, slew):
        self.edges.append((time, level, slew))
        return self

    def pwl(self, vdd, span):
        """Ramps that overlap meet where their lines cross, as a short pulse does."""
        level, points = self.initial, [(0.0, self.initial * vdd)]
        for time, target, slew in sorted(self.edges):
            if target == level:
                continue
            full = slew / span
            start, end = time - full / 2, time + full / 2
            if start <= 0:
                raise SimulationError(f"ramp at {time:.4g} s starts before time zero")
            if start <= points[-1][0]:
                points[-1] = _meet(points[-2], points[-1], (start, level * vdd), (end, target * vdd))
            else:
                points.append((start, level * vdd))
            points.append((end, target * vdd))
            level = target
        return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def _meet(first_start, first_end, second_start, second_end):
    (t0, v0), (t1, v1) = first_start, first_end
    (t2, v2), (t3, v3) = second_start, second_end
    slope_first = (v1 - v0) / (t1 - t0)
    slope_second = (v3 - v2) / (t3 - t2)
    time = (v2 - v0 + slope_first * t0 - slope_second * t2) / (slope_first - slope_second)
    if not t0 < time < t3:
        raise SimulationError("ramps overlap so far that they do not meet")
    return (time, v0 + slope_first * (time - t0))


def ramp_span(header):
    return (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass
class Deck:
    title: str
    cell: str
    ports: list[str]
    netlist: Path
    drives: dict[str, Drive]
    loads: dict[str, float]
    stop: float
    vectors: list[str]
    template: str = "transient.sp"
    max_step: float | None = None
    options: object = None
    stops: tuple = ()
    quiet: tuple | None = None

    def render(self, corner):
        return render_deck(self, corner, ports=" ".join(self.ports), cell=self.cell)


def render_deck(deck, corner, **fields):
    """Deck text from its template: drivers, loads, step and stop from the deck, and the
    fields that place the circuit (one cell's ports, or a design's instances).

    The options are those of the deck's kind, and the largest step is the
    deck's own or else the delay step of that kind.
    """
    settings = method()
    chosen = deck.options or deck_options("nominal")
    drivers = [f"v{pin.lower()} {pin} 0 {drive.pwl(corner.vdd, corner.span)}"
               for pin, drive in deck.drives.items()]
    loads = [f"cload_{pin.lower()} {pin} 0 {value:.6e}" for pin, value in deck.loads.items()]
    max_step = deck_step(deck)
    return Template((TEMPLATES / deck.template).read_text()).substitute(
        title=deck.title, models=settings["kit"]["models"], section=settings["kit"]["section"],
        netlist=deck.netlist, temperature=corner.temperature, options=chosen.spice,
        vdd=corner.vdd, drivers="\n".join(drivers), loads="\n".join(loads),
        step=f"{max_step:.4e}", stop=f"{deck.stop:.6e}", max_step=f"{max_step:.4e}",
        raw="deck.raw", vectors=" ".join(deck.vectors), **fields)


def deck_step(deck):
    return deck.max_step or (deck.options or deck_options("nominal")).delay_step


@dataclass(frozen=True)
class Stop:
    """An early end of a session's transient, armed once the time passes after.

    settle: every listed node lies within band of its target. leave: any
    listed node lies outside it. levels holds (vector, target, band) in volts.
    """

    kind: str
    after: float
    levels: tuple

    def lines(self):
        if self.kind not in ("settle", "leave"):
            raise SimulationError(f"no stop of kind {self.kind!r}")
        arm = f"when time > {self.after:.9e}"
        if self.kind == "settle":
            conditions = []
            for vector, target, band in self.levels:
                conditions += [f"when {vector} > {target - band:.9g}",
                               f"when {vector} < {target + band:.9g}"]
            return ["stop " + " ".join(conditions) + " " + arm]
        lines = []
        for vector, target, band in self.levels:
            lines += [f"stop when {vector} < {target - band:.9g} {arm}",
                      f"stop when {vector} > {target + band:.9g} {arm}"]
        return lines

    def inside(self, waves, index):
        """Per node, whether sample index lies within its band."""
        return [abs(waves[vector][index] - target) <= band for vector, target, band in self.levels]

    def met(self, waves, index=-1):
        if waves["time"][index] <= self.after:
            return False
        inside = self.inside(waves, index)
        return all(inside) if self.kind == "settle" else not all(inside)


def shared_until(first, second, corner):
    """{pin: time up to which two decks drive it alike}, infinite where they always do;
    every pin at zero where their loads or pins differ. Levels are compared to the
    precision that a PWL point is written with."""
    if first.loads != second.loads or set(first.drives) != set(second.drives):
        return {pin: 0.0 for pin in first.drives}
    shared = {}
    for pin in first.drives:
        a, b = (_points(deck.drives[pin], corner) for deck in (first, second))
        times = np.union1d(a[:, 0], b[:, 0])
        level_a = np.interp(times, a[:, 0], a[:, 1])
        level_b = np.interp(times, b[:, 0], b[:, 1])
        differ = np.nonzero(np.abs(level_a - level_b) > 1e-5 * corner.vdd)[0]
        shared[pin] = float("inf") if not differ.size else \
            float(times[differ[0] - 1]) if differ[0] > 0 else 0.0
    return shared


def shared_corners(first, second, shared, corner):
    """The corner times, in order, that a source of both decks has, up to the time at
    which the first pin parts."""
    parting = min(shared.values(), default=0.0)
    found = set()
    for pin in first.drives:
        a, b = (_points(deck.drives[pin], corner)[:, 0] for deck in (first, second))
        found |= {float(time) for time in np.intersect1d(a, b) if 0 < time <= parting}
    return tuple(sorted(found))


def _points(drive, corner):
    return np.array([float(n) for n in drive.pwl(corner.vdd, corner.span)[4:-1].split()]).reshape(-1, 2)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temperature: float
    span: float


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Simulator:
    """Runs decks one at a time in its own folder and counts transients.

    The session engine keeps one ngspice process with the circuit loaded
    and changes only the sources and loads that differ from the last deck;
    a deck that it stops on a time step too small runs once more as the
    batch engine runs it. The batch engine starts ngspice once a deck, as
    the builds before the session engine did.
    """

    def __init__(self, folder, spiceinit, corner, engine=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        self.corner = corner
        self.engine = engine or method()["simulation"]["engine"]
        if self.engine not in ("session", "batch"):
            raise SimulationError(f"no simulation engine {self.engine!r}")
        self.transients = 0
        self.cpu_seconds = 0.0
        self.session = None

    def run(self, deck):
        """Waveforms of one deck, or a SimulationError that names the cause."""
        self.transients += 1
        if self.engine == "batch":
            return self._batch(deck)
        if self.session is None:
            self.session = Session(self.folder, self.corner)
        before = self.session.cpu()
        try:
            return self.session.run(deck)
        except SimulationError as error:
            self.session.close()
            if not TIME_STEP.search(str(error)):
                raise
        finally:
            self.cpu_seconds += self.session.cpu() - before

        # The corner points that a session gives every source change which breakpoint
        # ngspice looks ahead to, and so its time steps; a step that lands a rounding error
        # short of a ramp's corner in the session may not in the deck as written, which
        # runs once more by itself and counts as a transient of its own
        self.transients += 1
        return self._batch(deck)

    def close(self):
        if self.session is not None:
            self.session.close()

    def _batch(self, deck):
        deck_path = self.folder / "deck.sp"
        raw_path = self.folder / "deck.raw"
        log_path = self.folder / "deck.log"
        raw_path.unlink(missing_ok=True)
        deck_path.write_text(deck.render(self.corner))
        before = _child_cpu()
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                    env=ngspice_environment(), capture_output=True, text=True,
                                    timeout=watchdog(deck))
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.title}: ngspice ran past the watchdog") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        finally:
            self.cpu_seconds += _child_cpu() - before
        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{deck.title}: ngspice exited {result.returncode}\n{_tail(log)}")
        return checked_waves(deck, log, raw_path)


def ngspice_environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def watchdog(deck):
    settings = method()["simulation"]
    expected = settings["expected_seconds"] * max(1.0, deck.stop / 20e-9)
    return expected * settings["watchdog_factor"]


def checked_waves(deck, log, raw_path, stopped=None):
    """The raw file's vectors once the log and the file show a complete run.

    stopped is the Stop that ended the run early, whose condition must then
    hold at the last sample; any other run must reach the deck's stop time.
    """
    found = ERROR_PATTERN.search(_without_last_step(log, deck.stop))
    if found:
        raise SimulationError(f"{deck.title}: ngspice log holds {found.group(0)!r}\n{_tail(log)}")
    try:
        waves = read_raw(raw_path)
    except (OSError, RawError) as error:
        raise SimulationError(f"{deck.title}: {error}") from None
    wanted = ["time"] + [v.lower() for v in deck.vectors]
    missing = [v for v in wanted if v not in waves]
    if missing:
        raise SimulationError(f"{deck.title}: raw file lacks {missing}")
    if waves["time"][-1] < deck.stop * (1 - 1e-5):
        if stopped is None or not stopped.met(waves):
            raise SimulationError(f"{deck.title}: transient stopped at {waves['time'][-1]:.4g} s")
    return waves


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

CONTROL = re.compile(r"^\.control\b.*?^\.endc\s*$\n?", re.MULTILINE | re.DOTALL)
SOURCE = re.compile(r"^(v\S+) \S+ 0 (pwl\(.*\))$")
LOAD = re.compile(r"^(cload_\S+) \S+ 0 (\S+)$")
STOP_MET = re.compile(r"condition met: stop", re.IGNORECASE)

# The shared library cuts a command line at 1024 characters, so a longer alter would
# leave a source short of its last points; such a deck loads its circuit afresh
COMMAND_LIMIT = 1000
STOP_LINES = re.compile(r"^.*(condition met: stop|pause requested|simulation interrupted).*$\n?",
                        re.IGNORECASE | re.MULTILINE)


class Session:
    """A server process of the shared library holding one circuit, for one worker.

    A deck whose circuit matches the loaded one changes only its sources and
    loads with alter. Each run goes in a child forked from the server, so the
    server keeps its circuit as loaded. After the first deck of a search with a
    quiet span, the server runs its own transient up to the search's last
    shared corner and holds it there, and every later deck of the search
    resumes from that state in a child of its own. A run that fails in any way
    ends the server, so the next deck starts afresh.
    """

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.process = None
        self.answers = None
        self.circuit = None
        self.values = {}
        self.paused = None
        self.runs = 0
        self.spent = 0.0
        self.buffer = b""

    # --------------------------------------------------------------------------
    # Server
    # --------------------------------------------------------------------------

    def open(self, circuit, shape, values):
        self.close()
        (self.folder / "circuit.sp").write_text(circuit)
        reading, writing = os.pipe()
        try:
            with open(self.folder / "server.log", "w") as log:
                self.process = subprocess.Popen(
                    [sys.executable, "-m", "jigsaw.spiced", str(self.folder), str(writing)],
                    cwd=self.folder, env=ngspice_environment(), stdin=subprocess.PIPE,
                    stdout=log, stderr=subprocess.STDOUT, pass_fds=(writing,),
                    start_new_session=True)
        finally:
            os.close(writing)
        self.answers = os.fdopen(reading, "rb")
        self.buffer = b""
        answer = self.request({"op": "run", "commands": ["source circuit.sp", "set num_threads=1"]},
                              60.0, "circuit")
        _check_log(answer["log"], "circuit")
        self.circuit, self.values, self.paused, self.runs = shape, dict(values), None, 0

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.close()
            self.process.wait(timeout=5)
        except (OSError, subprocess.TimeoutExpired):
            _kill(self.process)
        _kill(self.process)
        self.answers.close()
        self.process, self.answers, self.circuit, self.values, self.paused = None, None, None, {}, None

    def cpu(self):
        """CPU-seconds of the server and its children, as the server reports them."""
        return self.spent

    def request(self, payload, limit, title):
        """The server's answer to one request, within limit seconds."""
        try:
            self.process.stdin.write((json.dumps(payload) + "\n").encode())
            self.process.stdin.flush()
        except OSError:
            raise SimulationError(f"{title}: the ngspice server has ended ({self._exit()})") from None
        stream = self.answers.fileno()
        while b"\n" not in self.buffer:
            ready, _, _ = select.select([stream], [], [], limit)
            if not ready:
                _kill(self.process)
                raise SimulationError(f"{title}: ngspice ran past the watchdog")
            chunk = os.read(stream, 1 << 16)
            if not chunk:
                said = self._server_log().strip().splitlines() or [""]
                raise SimulationError(f"{title}: the ngspice server has ended ({self._exit()}) "
                                      f"{said[-1]}\n{_tail(self._server_log())}")
            self.buffer += chunk
        line, self.buffer = self.buffer.split(b"\n", 1)
        try:
            answer = json.loads(line)
        except ValueError:
            raise SimulationError(f"{title}: the ngspice server answered {line[:80]!r}") from None
        self.spent += answer.get("cpu", 0.0)
        if answer["status"] != 0:
            raise SimulationError(f"{title}: ngspice exited {answer['status']}\n{_tail(answer['log'])}")
        return answer

    def _exit(self):
        code = self.process.poll()
        if code is None:
            _kill(self.process)
            code = self.process.poll()
        return f"exit {code}"

    def _server_log(self):
        path = self.folder / "server.log"
        return path.read_text(errors="replace") if path.is_file() else ""

    # --------------------------------------------------------------------------
    # Runs
    # --------------------------------------------------------------------------

    def run(self, deck):
        text = deck.render(self.corner)
        (self.folder / "deck.sp").write_text(text)
        raw_path = self.folder / "deck.raw"
        raw_path.unlink(missing_ok=True)
        circuit, shape, written = split_circuit(text)
        values = written if deck.quiet is None else with_corners(written, deck.quiet[1])
        limit_runs = method()["simulation"]["session_runs"]
        if self.process is None or shape != self.circuit or self.runs >= limit_runs or \
                any(len(line) > COMMAND_LIMIT for line in self._alters(values)):
            self.open(circuit, shape, written)
        if set(values) != set(self.values):
            raise SimulationError(f"{deck.title}: its sources differ from the loaded circuit")
        self.runs += 1

        step = f"{deck_step(deck):.4e}"
        write = f"write deck.raw {' '.join(deck.vectors)}"
        stops = [line for stop in deck.stops for line in stop.lines()]
        key = None
        if deck.quiet is not None:
            end, corners = deck.quiet
            key = (shape, end, step, corners, _before(values, corners[-1]))
        if key is not None and key == self.paused:
            if deck.stop < end * (1 - 1e-9):
                stops.append(f"stop when time > {deck.stop:.9e}")
            commands = self._alters(values) + ["delete all"] + stops + ["resume", write]
        else:
            stop = end if key is not None else deck.stop
            commands = self._alters(values) + ["destroy all", "delete all"] + stops + \
                [f"tran {step} {stop:.6e} 0 {step}", write]
            if key is not None and deck.stop < end * (1 - 1e-9):
                commands.insert(-2, f"stop when time > {deck.stop:.9e}")
        settle = [s for s in deck.stops if s.kind == "settle"]
        payload = {"op": "probe", "commands": commands, "raw": str(raw_path), "write": write,
                   "stop": deck.stop}
        if settle:
            payload["settle"] = {"after": settle[0].after, "levels": settle[0].levels}
        answer = self.request(payload, watchdog(deck), deck.title)
        log = answer["log"]
        (self.folder / "deck.log").write_text(log)
        stopped = None
        if STOP_MET.search(log):
            try:
                waves = read_raw(raw_path)
            except (OSError, RawError) as error:
                raise SimulationError(f"{deck.title}: {error}") from None
            if waves["time"][-1] < deck.stop * (1 - 1e-5):
                stopped = next((s for s in deck.stops if s.met(waves)), None)
                if stopped is None:
                    raise SimulationError(f"{deck.title}: the run stopped with no stop condition "
                                          f"met\n{_tail(log)}")
            log = STOP_LINES.sub("", log)
        waves = checked_waves(deck, log, raw_path, stopped)
        _check_sources(deck, waves, self.corner)

        # The first deck of a search shows how many time points come before the last
        # shared corner; the server runs exactly that many and holds there. The point
        # that ngspice places on a corner may lie a rounding error short of it, and a
        # pause there would keep the next breakpoint of the first deck's own waveforms
        if key is not None and key != self.paused:
            count = points_before(waves["time"], corners[-1], deck_step(deck))
            if count > 1 and waves["time"][-1] >= corners[-1]:
                self._pause(deck, values, count, end, step)
                self.paused = key
        return _cut(waves, deck.stop)

    def _alters(self, values):
        """alter lines for the sources and loads whose values differ from the server's."""
        return [alter_line(name, value) for name, value in values.items()
                if self.values.get(name) != value]

    def _pause(self, deck, values, count, end, step):
        """Run the server's own transient for count time points and hold it there.

        A stop on the count adds no breakpoint, where a stop on a time would."""
        commands = self._alters(values) + ["destroy all", "delete all", f"stop after {count}",
                                           f"tran {step} {end:.6e} 0 {step}"]
        self.paused = None
        answer = self.request({"op": "run", "commands": commands}, watchdog(deck), deck.title)
        self.values = dict(values)
        log = answer["log"]
        if not STOP_MET.search(log):
            raise SimulationError(f"{deck.title}: the transient did not pause after {count} points"
                                  f"\n{_tail(log)}")
        _check_log(STOP_LINES.sub("", log), deck.title)


def points_before(times, corner, step):
    """How many time points come before the corner, one within AT_CORNER of the largest
    step short of it counting as the corner."""
    return int(np.count_nonzero(np.asarray(times) < corner - AT_CORNER * step))


def with_corners(values, times):
    """Every source's waveform with a point of its own level at each of the times.

    A PWL source sets its next corner as a breakpoint when the transient
    reaches its previous one, so a waveform altered during a paused transient
    would keep the breakpoint that the old one set. With a point of every source
    at every corner of another, each source's next breakpoint after the pause is
    one that every probe shares, and the points add no breakpoint of their own.
    """
    found = {}
    for name, value in values.items():
        if not value.startswith("pwl("):
            found[name] = value
            continue
        points = np.array([float(n) for n in value[4:-1].split()]).reshape(-1, 2)
        missing = [t for t in times if not np.any(np.abs(points[:, 0] - t) <= 1e-18)]
        if missing:
            levels = np.interp(missing, points[:, 0], points[:, 1])
            points = np.vstack([points, np.column_stack([missing, levels])])
            points = points[np.argsort(points[:, 0], kind="stable")]
        found[name] = "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"
    return found


def _cut(waves, stop):
    """The waves up to the stop time, the last sample interpolated there, for a probe
    that resumed a transient paused with a later stop time."""
    time = waves["time"]
    if time[-1] <= stop * (1 + 1e-9):
        return waves
    kept = int(np.searchsorted(time, stop, side="left"))
    cut = {name: np.append(value[:kept], np.interp(stop, time, value)) for name, value in waves.items()}
    cut["time"][-1] = stop
    return cut


def _check_log(log, title):
    found = ERROR_PATTERN.search(log)
    if found:
        raise SimulationError(f"{title}: ngspice log holds {found.group(0)!r}\n{_tail(log)}")


def _before(values, pause):
    """Each source's waveform up to the pause, as numbers rounded to 12 digits."""
    found = []
    for name, value in sorted(values.items()):
        if not value.startswith("pwl("):
            found.append((name, value))
            continue
        points = np.array([float(n) for n in value[4:-1].split()]).reshape(-1, 2)
        kept = [tuple(p) for p in points if p[0] < pause]
        level = float(np.interp(pause, points[:, 0], points[:, 1]))
        found.append((name, tuple(f"{x:.12g}" for p in kept for x in p), f"{level:.12g}"))
    return tuple(found)


def split_circuit(text):
    """The deck less its control block, the same less its title and the values of its
    sources and loads, and {element: value} of those."""
    circuit = CONTROL.sub("", text)
    values, kept = {}, []
    for line in circuit.splitlines()[1:]:
        found = SOURCE.match(line) or LOAD.match(line)
        if found:
            values[found.group(1)] = found.group(2)
            kept.append(line[:found.start(2)])
        else:
            kept.append(line)
    return circuit, "\n".join(kept), values


def alter_line(name, value):
    if value.startswith("pwl("):
        return f"alter @{name}[pwl] = [ {value[4:-1]} ]"
    return f"alter @{name}[capacitance] = {value}"


def _check_sources(deck, waves, corner):
    """Each driven node that the raw file holds follows its waveform, which shows that
    every alter took effect."""
    time = waves["time"]
    for pin, drive in deck.drives.items():
        vector = f"v({pin.lower()})"
        if vector not in waves:
            continue
        points = _points(drive, corner)
        expected = np.interp(time, points[:, 0], points[:, 1])
        if np.max(np.abs(waves[vector] - expected)) > 1e-6 * corner.vdd:
            raise SimulationError(f"{deck.title}: {vector} does not follow its waveform")


def _kill(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except (OSError, ProcessLookupError):
        pass
    try:
        process.wait(timeout=5)
    except subprocess.TimeoutExpired:
        pass


LAST_STEP = re.compile(r"^.*timestep too small; time = ([0-9.eE+-]+), timestep = ([0-9.eE+-]+).*$",
                       re.IGNORECASE | re.MULTILINE)


def _without_last_step(log, stop):
    """The log less a time-step failure at the stop time itself.

    The solver can land a rounding error short of the stop time and then
    abort on a step of about one ulp; every point of the window has been
    computed by then, so the run is complete. A failure anywhere else stays.
    """
    def keep(found):
        time, step = float(found.group(1)), float(found.group(2))
        return "" if abs(time - stop) <= 1e-5 * stop and step < 1e-20 else found.group(0)

    return LAST_STEP.sub(keep, log)


def _tail(log, lines=12):
    return "\n".join(log.strip().splitlines()[-lines:])


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

_worker = {}


def _start_worker(base, spiceinit, corner):
    folder = Path(base) / f"worker{os.getpid()}"
    _worker["simulator"] = Simulator(folder, spiceinit, corner)


def _call(task):
    function, arguments = task
    simulator = _worker["simulator"]
    before = simulator.transients
    try:
        value = function(simulator, *arguments)
        error = None
    except SimulationError as failure:
        value, error = None, str(failure)
    return value, error, simulator.transients - before


def workers():
    return len(os.sched_getaffinity(0))


class Pool:
    """One process a core, each with its own run folder; shared by threads."""

    def __init__(self, base, spiceinit, corner, executor=None):
        base = Path(base)
        base.mkdir(parents=True, exist_ok=True)
        self.executor = executor or ProcessPoolExecutor(
            max_workers=workers(), initializer=_start_worker,
            initargs=(str(base), str(spiceinit), corner))

    def run(self, tasks, each=None):
        """Results (value, error, transients) of (function, arguments) tasks, in order.

        each, if given, is called once as every task finishes.
        """
        futures = [self.executor.submit(_call, t) for t in tasks]
        if each is not None:
            for future in futures:
                future.add_done_callback(lambda _: each())
        return [future.result() for future in futures]

    def close(self):
        self.executor.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
