# ------------------------------------------------------------------------------
# study.py   Monte Carlo of the random residual at every vertex, and its linear model
# ------------------------------------------------------------------------------

import logging
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jigsaw import ROOT
from jigsaw.characterise import Recipe, TableFailure, families
from jigsaw.config import accuracy, method, options
from jigsaw.corners.model import NM, lengths
from jigsaw.corners.study import inside_of, read_rows as read_corner_rows, set_up
from jigsaw.grid import Grid
from jigsaw.residual import ResidualError
from jigsaw.residual.generator import (check_sample, device_sigmas, length_sigmas, offsets, settings,
                                       write_samples)
from jigsaw.residual.sensitivity import base_of, governed_by_pushout, shift, slope_offsets, twice_task
from jigsaw.sim import workers as cores
from jigsaw.workspace import context, criteria_path, discover, pool, prepare, read_criteria, warm_from

LOG = logging.getLogger("jigsaw")


# ------------------------------------------------------------------------------
# Places and entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Place:
    """A vertex at one slew pair, in ns; its kind (reference or second) names its deck options."""

    name: str
    vertex: object
    pair: tuple
    kind: str
    samples: int



def options_kind(kind):
    """The kind of deck options, in spec/method.toml [options], that a place of the kind
    (reference or second) runs at, as spec/method.toml [residual] states it."""
    stated = method()["residual"].get(f"{kind}_options")
    if stated is None:
        raise ResidualError(f"spec/method.toml [residual] states no {kind}_options")
    return stated


def place_name(vertex, pair, kind):
    return vertex.name if kind == "reference" else f"{vertex.name}@{pair[0]:.6g}"


def studied_entries(nominal, data_pins, window):
    """Entries of the residual from the corner study's values at nominal, {Arc: value}: of each
    kind (setup and recovery, hold and removal), the data pins' entry of the edge that limits at
    nominal, and every other pin's largest entry within window of the kind's limiting entry."""
    chosen = []
    for kinds in (("setup", "recovery"), ("hold", "removal")):
        found = {a: v for a, v in nominal.items() if a.kind in kinds}
        if not found:
            continue
        top = max(found.values())
        by_pin = {}
        for arc, value in sorted(found.items(), key=lambda i: i[0].name):
            if arc.pin not in by_pin or value > by_pin[arc.pin][1]:
                by_pin[arc.pin] = (arc, value)
        for pin, (arc, value) in sorted(by_pin.items()):
            if pin in data_pins or top - value <= window:
                chosen.append(arc)
    if not chosen:
        raise ResidualError("no setup, recovery, hold or removal entry at nominal to study")
    return chosen


# ------------------------------------------------------------------------------
# Draws and netlists
# ------------------------------------------------------------------------------

def draws(vertex_index, sigmas, count, seed):
    """Offsets in metres of the samples at one vertex; the vertex's own stream of the seed, so
    that its first rows are the same whatever the count."""
    return offsets(sigmas, count, np.random.SeedSequence(seed, spawn_key=(vertex_index,)))


def device_netlists(subcircuit, found, vertex, sigmas, folder):
    """One netlist a device: the vertex's lengths with that device one sigma longer."""
    base = lengths(subcircuit, found, vertex.z)
    paths = {}
    for t, sigma in zip(subcircuit.transistors, sigmas):
        changed = dict(base, **{t.name: base[t.name] + sigma})
        paths[t.name] = prepare(subcircuit, Path(folder) / f"{t.name}.sp", changed,
                                f"* {subcircuit.name} sensitivity {vertex.name} {t.name} +1 sigma "
                                f"({sigma / NM:.6g} nm)")
    return paths


# ------------------------------------------------------------------------------
# Tasks
# ------------------------------------------------------------------------------

class Run:
    """The cell, its behaviour and corner setting, and the families of each netlist."""

    def __init__(self, cell):
        self.ctx = context(cell)
        self.behaviour = discover(self.ctx)
        self.setting = set_up(self.ctx, inside_of(cell))
        self.subcircuit = self.ctx.subcircuit
        self.names = [t.name for t in self.subcircuit.transistors]
        self.vertices = [p for p in self.setting.points if p.kind == "vertex"]
        self.folder = self.ctx.build / "residual" / cell
        self.devices = {}

    def samples(self, vertex, drawn, folder):
        """One netlist a sample at the vertex, each checked against its title before it runs."""
        paths = write_samples(self.subcircuit, self.setting.found, vertex, drawn, folder)
        for number, path in enumerate(paths, start=1):
            check_sample(path, self.subcircuit, self.setting.found, vertex, number, drawn[number - 1])
        return paths

    def device_paths(self, vertex, sigmas):
        """The vertex's netlist of each device one sigma longer, written once a vertex."""
        if vertex.name not in self.devices:
            self.devices[vertex.name] = device_netlists(self.subcircuit, self.setting.found, vertex, sigmas,
                                                        self.folder / "devices" / vertex.name)
        return self.devices[vertex.name]

    def recipe(self, netlist, kind, label):
        return Recipe(self.behaviour, tuple(self.subcircuit.ports), Path(netlist), self.ctx.corner,
                      self.ctx.header, options(options_kind(kind)), label)

    def family(self, recipe, name):
        found = [f for f in families(self.behaviour, recipe, self.ctx.header) if f.name == name]
        if len(found) != 1:
            raise ResidualError(f"{name} is not a family of {self.ctx.cell}")
        if found[0].kind == "delay" or not found[0].check.get("pushout"):
            raise ResidualError(f"{name} is not a constraint with pushout")
        return found[0]

    def search_tasks(self, netlist, kind, label, name, pair, warm):
        """Tasks of one entry's searches and the family that combines them."""
        recipe = self.recipe(netlist, kind, label)
        family = self.family(recipe, name)
        at = tuple(pair) if len(family.axes) == 2 else tuple(pair[:1])
        grid = Grid([[v] for v in at], table_keys=list(family.tables), warm=warm)
        return family.tasks(at, grid), family

    def twice_tasks(self, netlist, kind, label, name, pair, offset):
        recipe = self.recipe(netlist, kind, label)
        family = self.family(recipe, name)
        return (twice_task, (recipe, family.check, pair[0], pair[1], offset))


def shifted_warm(criteria, moved):
    """Warm start of a sample: the vertex's pass-fail and pushout offsets moved by the
    sample's predicted shift, in ns, with the vertex's slope and time constant."""
    start = (criteria["pass_fail"] + moved, criteria["pushout"] + moved, criteria.get("slope"),
             criteria.get("tau"))
    return lambda point, variant=None: start


def combined(results, family, what):
    """{pass_fail, pushout, value, transients} of one entry's searches; a failed search raises."""
    values = []
    spent = 0
    for value, error, transients in results:
        spent += transients
        if error is None and isinstance(value, dict) and "error" in value:
            error = value["error"]
        if error is not None:
            raise ResidualError(f"{what}: {str(error).splitlines()[0]}")
        values.append(value)
    try:
        found = family.combine(values, list(family.tables))
    except TableFailure as error:
        raise ResidualError(f"{what}: {error}") from None
    (key,) = family.tables
    if found.get("pushout") is None:
        raise ResidualError(f"{what}: the search gave no pushout offset")
    return {"pass_fail": found["pass_fail"], "pushout": found["pushout"], "value": found[key],
            "slope": found.get("slope"), "tau": found.get("tau"), "transients": spent}


def run_grouped(workers, groups, label):
    """Run groups of tasks in one pool call; the results of each group, in order."""
    flat = [task for tasks in groups for task in tasks]
    done = [0]

    def each():
        done[0] += 1
        if done[0] == len(flat) or done[0] % max(len(flat) // 10, 1) == 0:
            LOG.info("residual %s: %d of %d runs done", label, done[0], len(flat))

    results = workers.run(flat, each)
    out, k = [], 0
    for tasks in groups:
        out.append(results[k:k + len(tasks)])
        k += len(tasks)
    return out


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------

@dataclass
class Shifts:
    """The per-device shifts of one entry at one place, in ns, and the vertex's own runs."""

    place: str
    entry: str
    t: float
    output: str
    slope: float
    shifts: np.ndarray
    transients: int = 0

    @property
    def sigma(self):
        return float(np.sqrt(np.sum(self.shifts ** 2)))


def sensitivities(run, workers, jobs, sigmas, label):
    """Shifts of each (place, entry, t) job: the vertex's runs at t and t plus and minus the
    slope step, and one run a device, each capturing at t and at the relaxed offset."""
    groups, keys = [], []
    for place, name, t in jobs:
        vertex_path = run.setting.paths[place.vertex.name]
        devices = run.device_paths(place.vertex, sigmas)
        below, above = slope_offsets(t)
        tasks = [run.twice_tasks(vertex_path, place.kind, place.vertex.label, name, place.pair, o)
                 for o in (t, below, above)]
        tasks += [run.twice_tasks(devices[d], place.kind, f"{place.vertex.label} {d}", name, place.pair, t)
                  for d in run.names]
        groups.append(tasks)
        keys.append((place, name, t))
    found = []
    for (place, name, t), results in zip(keys, run_grouped(workers, groups, label)):
        what = f"{name} at {place.name}"
        spent = sum(r[2] for r in results)
        values = []
        for value, error, _ in results:
            if error is not None:
                raise ResidualError(f"{what}: sensitivity run: {str(error).splitlines()[0]}")
            values.append(value)
        base = base_of(*values[:3])
        shifts = np.array([shift(base, v) for v in values[3:]])
        found.append(Shifts(place.name, name, t, base.output, base.slope, shifts, spent))
    return found


# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------

def monte_carlo(run, workers, place, names, criteria, shifts, drawn, sigmas, label):
    """Every sample's search of each entry, warm from the vertex's criteria moved by the
    sample's linear prediction. {entry: [result a sample]}."""
    paths = run.samples(place.vertex, drawn, run.folder / "samples" / place.name)
    normal = drawn / sigmas
    groups, keys = [], []
    for name in names:
        predicted = normal @ shifts[name].shifts
        for number, path in enumerate(paths, start=1):
            tasks, family = run.search_tasks(path, place.kind, f"{place.vertex.label} sample {number}",
                                             name, place.pair,
                                             shifted_warm(criteria[name], float(predicted[number - 1])))
            groups.append(tasks)
            keys.append((name, number, family))
    found = {name: [] for name in names}
    for (name, number, family), results in zip(keys, run_grouped(workers, groups, label)):
        found[name].append(combined(results, family, f"{name} at {place.name} sample {number}"))
    return found


# ------------------------------------------------------------------------------
# The study
# ------------------------------------------------------------------------------

def vertex_criteria(run, rows):
    """{vertex: {entry: criteria}} and the nominal values of the committed corner study."""
    committed = read_corner_rows(rows, run.ctx.cell, "residual", run.setting)
    found = {}
    for vertex in run.vertices:
        found[vertex.name] = {arc.name: c for arc, c in committed["criteria"].get(vertex.name, {}).items()}
    return found, committed["values"].get("nominal", {})


def index_slews(criteria, name, related):
    """Constrained slews of the committed table of one entry, at its related index nearest
    the given related slew, in ns, largest first."""
    points = criteria.get(name)
    if not points:
        raise ResidualError(f"{name} has no committed criteria")
    relateds = sorted({p[1] for p in points if len(p) == 2})
    if not relateds:
        raise ResidualError(f"{name} has no two-axis criteria")
    nearest = min(relateds, key=lambda r: abs(math.log(r / related)))
    return sorted({p[0] for p in points if len(p) == 2 and p[1] == nearest}, reverse=True)


def study(cell, command, stages=None, save=None):
    """The whole study; returns its summary. stages, if given, is a dict of earlier results
    by stage name, which are taken instead of run again; save, if given, is called with the
    stages after each one."""
    began = time.time()
    stages = {} if stages is None else stages
    stated = method()["residual"]
    bounds = accuracy()["residual"]
    seed, samples = settings()
    run = Run(cell)
    by_polarity = length_sigmas(run.ctx.kit)
    sigmas = device_sigmas(run.subcircuit, by_polarity)
    criteria, nominal = vertex_criteria(run, ROOT / "reports" / f"{cell}_corners.csv")
    data_pins = set(run.behaviour.of_kind("data"))
    entries = studied_entries(nominal, data_pins, method()["corners"]["closest_window_ps"] * 1e-3)
    names = [a.name for a in entries]
    reference = tuple(method()["corners"]["reference_slews_ns"])
    index_of = {v.name: k for k, v in enumerate(run.vertices, start=1)}
    places = [Place(v.name, v, reference, "reference", samples) for v in run.vertices]
    for place in places:
        for name in names:
            if name not in criteria[place.name]:
                raise ResidualError(f"{name} has no committed criteria at {place.name}")
            governed_by_pushout(f"{name} at {place.name}", criteria[place.name][name])
    spent = {}
    with pool(run.ctx, "residual") as workers:
        # Sensitivities at every vertex
        if "reference_shifts" not in stages:
            jobs = [(p, n, criteria[p.name][n]["pushout"]) for p in places for n in names]
            stages["reference_shifts"] = sensitivities(run, workers, jobs, sigmas, "sensitivity")
            _save(save, stages)
        shifts = {(s.place, s.entry): s for s in stages["reference_shifts"]}
        spent["sensitivity"] = sum(s.transients for s in stages["reference_shifts"])

        # Monte Carlo at every vertex
        stages.setdefault("reference_samples", {})
        for place in places:
            if place.name in stages["reference_samples"]:
                continue
            drawn = draws(index_of[place.name], sigmas, place.samples, seed)
            stages["reference_samples"][place.name] = monte_carlo(
                run, workers, place, names, criteria[place.name],
                {n: shifts[(place.name, n)] for n in names}, drawn, sigmas, f"samples at {place.name}")
            _save(save, stages)
        spent["samples"] = sum(r["transients"] for found in stages["reference_samples"].values()
                               for results in found.values() for r in results)

        # The second point of each data-pin entry
        if "second" not in stages:
            stages["second"] = second_points(run, workers, [a for a in entries if a.pin in data_pins],
                                             shifts, places, sigmas, stated, reference)
            _save(save, stages)
        second = stages["second"]
        spent["second_search"] = sum(c["transients"] for c in second["tried"])
        spent["second_sensitivity"] = sum(s.transients for s in second["shifts"])
        stages.setdefault("second_samples", {})
        for chosen in second["chosen"]:
            key = (chosen["place"].name, chosen["entry"])
            if key in stages["second_samples"]:
                continue
            place = chosen["place"]
            drawn = draws(index_of[place.vertex.name], sigmas, place.samples, seed)
            found = monte_carlo(run, workers, place, [chosen["entry"]],
                                {chosen["entry"]: chosen["criteria"]},
                                {chosen["entry"]: chosen["shifts"]}, drawn, sigmas,
                                f"samples at {place.name}")
            stages["second_samples"][key] = found[chosen["entry"]]
            _save(save, stages)
        spent["second_samples"] = sum(r["transients"] for found in stages["second_samples"].values()
                                      for r in found)
    return {"cell": cell, "command": command, "run": run, "seed": seed, "sigmas": by_polarity,
            "names": names, "places": places, "stages": stages, "spent": spent,
            "seconds": time.time() - began, "cores": cores(), "bounds": bounds}


def _save(save, stages):
    if save is not None:
        save(stages)


def second_points(run, workers, entries, shifts, places, sigmas, stated, reference):
    """Per data-pin entry, the vertex with its largest sensitivity sigma at the reference pair,
    and the largest index data slew, with the reference clock slew, where that entry's
    sensitivity sigma at that vertex is at most the stated limit; tried from the largest down."""
    committed = read_criteria(criteria_path(run.ctx))
    limit = stated["second_sigma_ps"] * 1e-3
    count = stated["second_samples"]
    tried, kept_shifts, chosen = [], [], []
    for arc in entries:
        name = arc.name
        vertex = max((p.vertex for p in places), key=lambda v: (shifts[(v.name, name)].sigma, v.name))
        slews = index_slews(committed, name, reference[1])
        slews = [s for s in slews if s > reference[0]]
        picked = None
        for slew in slews:
            pair = (slew, reference[1])
            place = Place(place_name(vertex, pair, "second"), vertex, pair, "second", count)
            tasks, family = run.search_tasks(run.setting.paths[vertex.name], "second", vertex.label, name,
                                             pair, warm_from(committed[name]))
            (results,) = run_grouped(workers, [tasks], f"search of {name} at {place.name}")
            found = combined(results, family, f"{name} at {place.name}")
            t = governed_by_pushout(f"{name} at {place.name}", found)
            (kept,) = sensitivities(run, workers, [(place, name, t)], sigmas,
                                    f"sensitivity of {name} at {place.name}")
            tried.append({"place": place, "entry": name, "criteria": found, "sigma": kept.sigma,
                          "transients": found["transients"]})
            kept_shifts.append(kept)
            LOG.info("residual: %s at %s: sensitivity sigma %.2f ps", name, place.name, kept.sigma * 1e3)
            if kept.sigma <= limit:
                picked = {"place": place, "entry": name, "criteria": found, "shifts": kept}
                break
        if picked is None:
            raise ResidualError(f"{name}: no index data slew above the reference gives a sensitivity "
                                f"sigma of at most {limit * 1e3:g} ps at {vertex.name}")
        chosen.append(picked)
    return {"tried": tried, "shifts": kept_shifts, "chosen": chosen}
