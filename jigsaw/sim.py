# ------------------------------------------------------------------------------
# sim.py   Deck rendering, ngspice runs and the worker pool
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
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
    max_step = deck.max_step or chosen.delay_step
    return Template((TEMPLATES / deck.template).read_text()).substitute(
        title=deck.title, models=settings["kit"]["models"], section=settings["kit"]["section"],
        netlist=deck.netlist, temperature=corner.temperature, options=chosen.spice,
        vdd=corner.vdd, drivers="\n".join(drivers), loads="\n".join(loads),
        step=f"{max_step:.4e}", stop=f"{deck.stop:.6e}", max_step=f"{max_step:.4e}",
        raw="deck.raw", vectors=" ".join(deck.vectors), **fields)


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
    """Runs decks one at a time in its own folder and counts transients."""

    def __init__(self, folder, spiceinit, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        self.corner = corner
        self.transients = 0

    def run(self, deck):
        """Waveforms of one deck, or a SimulationError that names the cause."""
        settings = method()["simulation"]
        deck_path = self.folder / "deck.sp"
        raw_path = self.folder / "deck.raw"
        log_path = self.folder / "deck.log"
        raw_path.unlink(missing_ok=True)
        deck_path.write_text(deck.render(self.corner))
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        expected = settings["expected_seconds"] * max(1.0, deck.stop / 20e-9)
        self.transients += 1
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                    env=environment, capture_output=True, text=True,
                                    timeout=expected * settings["watchdog_factor"])
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.title}: ngspice ran past the watchdog") from None
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{deck.title}: ngspice exited {result.returncode}\n{_tail(log)}")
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
            raise SimulationError(f"{deck.title}: transient stopped at {waves['time'][-1]:.4g} s")
        return waves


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
