# ------------------------------------------------------------------------------
# steps.py   The residual's study, its report from the rows, and the CI recheck
# ------------------------------------------------------------------------------

import pickle
import time

import numpy as np

from jigsaw import ROOT
from jigsaw.config import accuracy, method
from jigsaw.residual import ResidualError
from jigsaw.residual.generator import device_sigmas, length_sigmas, settings
from jigsaw.residual.report import (HOLD_KINDS, SETUP_KINDS, figures, listed_check, pending_lines,
                                    pin_kind, write_report)
from jigsaw.residual.rows import PlaceRow, Rows, ShiftRow, read, write
from jigsaw.residual.study import Run, combined, draws, run_grouped, shifted_warm, study, vertex_criteria
from jigsaw.sim import workers as cores
from jigsaw.workspace import pool

STEP = "ci_residual"


def paths(cell, folder=None):
    """The sample rows, the shifts and the report of a cell, in reports/ unless a folder is given."""
    folder = ROOT / "reports" if folder is None else folder
    return (folder / f"{cell}_residual.csv", folder / f"{cell}_residual_shifts.csv",
            folder / f"{cell}_residual.md")


def to_rows(summary):
    """The committed rows of a finished study."""
    stages = summary["stages"]
    names = summary["names"]
    run = {"seconds": f"{summary['seconds']:.1f}", "cores": summary["cores"], "seed": summary["seed"],
           **{k: summary["spent"][k] for k in ("sensitivity", "samples", "second_search",
                                               "second_sensitivity", "second_samples")}}
    rows = Rows(summary["command"], run, list(names), devices=list(summary["run"].names))

    def shift_row(s):
        return ShiftRow(s.place, s.entry, s.t, s.output, s.slope, s.transients, tuple(s.shifts))

    for place in summary["places"]:
        rows.places[place.name] = PlaceRow(place.name, place.vertex.name, place.pair, place.kind, place.samples)
    for s in stages["reference_shifts"]:
        rows.shifts[(s.place, s.entry)] = shift_row(s)
    for place in summary["places"]:
        for name in names:
            rows.samples[(place.name, name)] = [(r["pass_fail"], r["pushout"], r["transients"])
                                                for r in stages["reference_samples"][place.name][name]]
    second = stages["second"]
    for tried in second["tried"]:
        c = tried["criteria"]
        rows.tried.append((tried["place"].name, tried["entry"], c["pass_fail"], c["pushout"], tried["sigma"],
                           tried["transients"]))
    for chosen in second["chosen"]:
        place = chosen["place"]
        rows.places[place.name] = PlaceRow(place.name, place.vertex.name, place.pair, place.kind, place.samples)
        rows.shifts[(place.name, chosen["entry"])] = shift_row(chosen["shifts"])
        rows.samples[(place.name, chosen["entry"])] = [
            (r["pass_fail"], r["pushout"], r["transients"])
            for r in stages["second_samples"][(place.name, chosen["entry"])]]
    return rows


class Model:
    """What the figures are recomputed with besides the rows: the vertices' order, the
    length sigmas from the kit, the seed and the nominal values of the corner study."""

    def __init__(self, run, rows=None):
        self.run = run
        self.by_polarity = length_sigmas(run.ctx.kit)
        self.sigmas = device_sigmas(run.subcircuit, self.by_polarity)
        self.index = {v.name: k for k, v in enumerate(run.vertices, start=1)}
        self.criteria, self.nominal = vertex_criteria(run, ROOT / "reports" / f"{run.ctx.cell}_corners.csv")
        seed, _ = settings()
        if rows is not None:
            if rows.devices != run.names:
                raise ResidualError("the rows' devices are not the cell's, in its netlist order")
            if rows.run["seed"] != seed:
                raise ResidualError(f"the rows were drawn with seed {rows.run['seed']}, and spec/method.toml "
                                    f"states {seed}")
        self.seed = seed

    def normal_of(self, place):
        if place.vertex not in self.index:
            raise ResidualError(f"the place {place.name} names {place.vertex}, which is not a vertex")
        return draws(self.index[place.vertex], self.sigmas, place.samples, self.seed) / self.sigmas

    def leaders(self, entries):
        """{group: pin} that limits each kind group at nominal among the entries."""
        values = {a.name: v for a, v in self.nominal.items()}
        found = {}
        for group, kinds in (("setup", SETUP_KINDS), ("hold", HOLD_KINDS)):
            pins = {}
            for entry in entries:
                pin, kind = pin_kind(entry)
                if kind in kinds:
                    if entry not in values:
                        raise ResidualError(f"{entry} has no nominal value in the corner rows")
                    pins[pin] = max(pins.get(pin, -np.inf), values[entry])
            if pins:
                top = max(pins.values())
                found[group] = min(p for p, v in pins.items() if v == top)
        return found


def judged(cell, rows, model):
    bounds = accuracy()["residual"]
    return figures(rows, model.normal_of, model.leaders(rows.entries), bounds["sigma_agreement_ps"] * 1e-3,
                   bounds["same_draw_pct"] / 100)


def report(cell, rows, model, found, folder=None):
    stated = method()["residual"]
    details = {"bounds": accuracy()["residual"], "sigmas": model.by_polarity,
               "reference": tuple(method()["corners"]["reference_slews_ns"]),
               "window_ps": method()["corners"]["closest_window_ps"],
               "options": {"reference": stated["reference_options"], "second": stated["second_options"]},
               "pushout_pct": accuracy()["constraints"]["pushout_pct"],
               "second_samples": stated["second_samples"], "second_sigma_ps": stated["second_sigma_ps"]}
    return write_report(paths(cell, folder)[2], cell, rows, found, details, model.leaders(rows.entries))


def full(cell, command, resume=False):
    """Run the study, write its rows, read them back and write the report from them."""
    run_folder = ROOT / "build" / "residual" / cell
    saved = run_folder / "stages.pickle"
    stages = None
    if resume and saved.is_file():
        with open(saved, "rb") as handle:
            stages = pickle.load(handle)

    def save(found):
        run_folder.mkdir(parents=True, exist_ok=True)
        with open(saved, "wb") as handle:
            pickle.dump(found, handle)

    summary = study(cell, command, stages, save)
    samples_path, shifts_path, _ = paths(cell)
    write(samples_path, shifts_path, to_rows(summary))
    return from_rows(cell, command, summary["run"])


def from_rows(cell, command, run=None, folder=None):
    """The figures and report from the committed rows, and the pending lines of every miss."""
    samples_path, shifts_path, _ = paths(cell, folder)
    rows = read(samples_path, shifts_path)
    model = Model(run or Run(cell), rows)
    found = judged(cell, rows, model)
    path = report(cell, rows, model, found, folder)
    lines = pending_lines(cell, found, rows.command)
    listing = ROOT / "build" / "reports" / f"{cell}_residual_pending.txt"
    listing.parent.mkdir(parents=True, exist_ok=True)
    listing.write_text("".join(line + "\n" for line in lines))
    return {"rows": rows, "figures": found, "report": path, "pending": lines, "listing": listing}


# ------------------------------------------------------------------------------
# The CI step
# ------------------------------------------------------------------------------

def recheck(cell, command, pending=None, folder=None):
    """The stated samples of one vertex run again at the reference pair, each warm from its own
    committed row and compared with it, and the comparisons recomputed from the committed rows
    against signoff/pending."""
    began = time.time()
    stated = method()["residual"]
    within = 2 * accuracy()["constraints"]["resolution_ps"] * 1e-3
    samples_path, shifts_path, _ = paths(cell, folder)
    rows = read(samples_path, shifts_path)
    run = Run(cell)
    model = Model(run, rows)
    point, count = stated["ci_point"], stated["ci_samples"]
    place = rows.places.get(point)
    if place is None or place.kind != "reference":
        raise ResidualError(f"the rows hold no reference place {point}")
    if not 1 <= count <= place.samples:
        raise ResidualError(f"{count} samples asked for at {point}, which holds {place.samples}")
    vertex = next(v for v in run.vertices if v.name == place.vertex)
    drawn = draws(model.index[vertex.name], model.sigmas, place.samples, model.seed)[:count]
    sample_paths = run.samples(vertex, drawn, run.folder / "recheck" / point)
    groups, keys = [], []
    for name in rows.entries:
        if (point, name) not in rows.samples:
            raise ResidualError(f"the rows hold no sample of {name} at {point}")
        at_vertex = model.criteria[vertex.name][name]
        for number, path in enumerate(sample_paths, start=1):
            pass_fail, pushout, _ = rows.samples[(point, name)][number - 1]
            own = dict(at_vertex, pass_fail=pass_fail, pushout=pushout)
            tasks, family = run.search_tasks(path, place.kind, f"{vertex.label} sample {number}", name,
                                             place.pair, shifted_warm(own, 0.0))
            groups.append(tasks)
            keys.append((name, number, family))
    lines = []
    spent = 0
    with pool(run.ctx, "residual_recheck") as workers:
        results = run_grouped(workers, groups, "recheck")
    for (name, number, family), found in zip(keys, results):
        spent += sum(r[2] for r in found)
        try:
            fresh = combined(found, family, f"{name} at {point} sample {number}")
        except ResidualError as error:
            lines.append(str(error))
            continue
        old = max(rows.samples[(point, name)][number - 1][:2])
        if abs(fresh["value"] - old) > within:
            lines.append(f"{name} at {point} sample {number}: {fresh['value'] * 1e3:.3f} ps against the "
                         f"committed {old * 1e3:.3f} ps, {abs(fresh['value'] - old) * 1e3:.3f} ps apart")
    figures_found = judged(cell, rows, model)
    text = (pending or ROOT / "signoff" / "pending").read_text()
    lines += listed_check(cell, figures_found, text)
    return {"lines": lines, "spent": {STEP: spent}, "figures": figures_found, "samples": count,
            "point": point, "seconds": time.time() - began, "cores": cores(), "within": within,
            "discovery": run.ctx.ledger.get("discovery", 0)}
