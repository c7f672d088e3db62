# ------------------------------------------------------------------------------
# study.py   Constraints and delays at every corner point
# ------------------------------------------------------------------------------

import csv
import logging
import re
import time
from dataclasses import dataclass, field

from jigsaw import ROOT
from jigsaw.characterise import Recipe, TableFailure, families
from jigsaw.config import accuracy, method, options
from jigsaw.corners import CornerError
from jigsaw.corners import layout
from jigsaw.corners.classes import device_classes
from jigsaw.corners.model import (CdModel, components, coordinate_errors, covariance, lengths,
                                  points, title)
from jigsaw.grid import Grid
from jigsaw.sim import workers as cores

LOG = logging.getLogger("jigsaw")
SETUP_KINDS = ("setup", "recovery")
HOLD_KINDS = ("hold", "removal")


@dataclass(frozen=True)
class Arc:
    name: str
    kind: str
    pin: str


@dataclass
class Setting:
    """A cell's CD model, its components and the netlist written for each point."""

    ctx: object
    classes: dict
    places: dict
    model: CdModel
    found: object
    points: list
    paths: dict
    errors: dict = field(default_factory=dict)


def set_up(ctx):
    """Classes, positions, covariance and components of the cell, and one netlist a point,
    each checked by its recomputed coordinates."""
    from jigsaw.flow import prepare

    settings = method()["corners"]
    bounds = accuracy()["corners"]
    subcircuit = ctx.subcircuit
    classes = device_classes(subcircuit)
    places = layout.positions(ctx.kit, subcircuit, ctx.build / "corners" / "lvs" / ctx.cell)
    model = CdModel.from_settings(settings)
    names = [t.name for t in subcircuit.transistors]
    found = components(covariance(model, names, classes, places), names, bounds["retained_variance"])
    chosen = points(found.kept, bounds["vertex_sigma"])
    folder = ctx.build / "corners" / ctx.cell / "netlists"
    paths = {p.name: prepare(subcircuit, folder / f"{p.name}.sp", lengths(subcircuit, found, p.z),
                             title(ctx.cell, p)) for p in chosen}
    setting = Setting(ctx, classes, places, model, found, chosen, paths)
    setting.errors = coordinate_errors(list(paths.values()), subcircuit, found)
    worst = max(setting.errors.values())
    if worst > bounds["label_tolerance"]:
        path = max(setting.errors, key=setting.errors.get)
        raise CornerError(f"{path.name}: its coordinates recomputed from its lengths lie {worst:.3g} "
                          f"from its label, above {bounds['label_tolerance']:g}")
    return setting


# ------------------------------------------------------------------------------
# Searches at each point
# ------------------------------------------------------------------------------

def studied(family, clock):
    return family.kind != "delay" or family.name == f"{clock} to outputs"


def entry_point(family):
    if family.kind == "delay":
        return (method()["corners"]["reference_slews_ns"][0], method()["constraint"]["load_pf"])
    pair = tuple(method()["corners"]["reference_slews_ns"])
    return pair if len(family.axes) == 2 else pair[:1]


def nominal_warm(criteria):
    """Warm starts from the committed criteria of the nominal library."""
    from jigsaw.flow import warm_from

    return lambda name: warm_from(criteria.get(name, {}))


def point_warm(nominal):
    """Warm starts from the nominal point's own results, search by search."""
    def warm_of(name):
        combined = nominal.get(name)
        if combined is None:
            return None

        def warm(point, variant=None):
            suffix = "" if variant is None else f"@{variant}"
            if f"pass_fail{suffix}" not in combined:
                return None
            return tuple(combined.get(f"{key}{suffix}") for key in ("pass_fail", "pushout", "slope", "tau"))
        return warm
    return warm_of


def jobs_at(setting, behaviour, point, warm_of):
    """Tasks of every studied family at one point, each with its owner."""
    ctx = setting.ctx
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), setting.paths[point.name], ctx.corner,
                    ctx.header, options("corners"), point.label)
    clock = recipe.bench().clock
    jobs = []
    for family in families(behaviour, recipe, ctx.header):
        if not studied(family, clock):
            continue
        at = entry_point(family)
        grid = Grid([[v] for v in at], table_keys=list(family.tables),
                    warm=warm_of(family.name) if family.kind != "delay" else None)
        for task in family.tasks(at, grid):
            jobs.append((task, (point.name, family)))
    return jobs


def run_points(workers, jobs):
    """{point: {family: combined}} and {point: transients}; failures as {point: {family: error}}."""
    done = [0]

    def each():
        done[0] += 1
        if done[0] == len(jobs) or done[0] % max(len(jobs) // 8, 1) == 0:
            LOG.info("corners: %d of %d searches and decks done", done[0], len(jobs))

    results = workers.run([task for task, _ in jobs], each)
    gathered, spent, failed = {}, {}, {}
    for (_, (name, family)), (value, error, transients) in zip(jobs, results):
        spent[name] = spent.get(name, 0) + transients
        if error is None and isinstance(value, dict) and "error" in value:
            error = value["error"]
        if error is not None:
            failed.setdefault(name, {})[family.name] = str(error).splitlines()[0]
            continue
        gathered.setdefault(name, {}).setdefault(family.name, (family, []))[1].append(value)
    combined = {}
    for name, found in gathered.items():
        for family_name, (family, values) in found.items():
            if family_name in failed.get(name, {}):
                continue
            try:
                combined.setdefault(name, {})[family_name] = (family, family.combine(values, list(family.tables)))
            except TableFailure as error:
                failed.setdefault(name, {})[family_name] = str(error).splitlines()[0]
    return combined, spent, failed


def arc_values(family, combined):
    """{Arc: value in ns} of one family's result at the entry point."""
    if family.kind != "delay":
        ((pin, key),) = family.tables
        return {Arc(family.name, family.check["kind"], pin): combined[(pin, key)]}
    found = {}
    clock = family.name.split()[0]
    for (output, key) in family.tables:
        if key.startswith("cell_"):
            found[Arc(f"{clock} to {output} {key}", "delay", output)] = combined[(output, key)]
    return found


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

def worst_vertex(values, largest=True):
    """(vertex, value) with the largest value, or the smallest; ties go to the first name."""
    if not values:
        raise CornerError("no vertex value to choose from")
    pick = max if largest else min
    target = pick(values.values())
    return min(name for name, value in values.items() if value == target), target


def limiting(values, kinds):
    """The limiting entry among the arcs of the kinds, the runner-up of another pin and
    the margin between them: (arc, value, runner-up arc or None, margin or None)."""
    chosen = {arc: value for arc, value in values.items() if arc.kind in kinds}
    if not chosen:
        return None
    top = max(chosen.values())
    arc = min((a for a, v in chosen.items() if v == top), key=lambda a: a.name)
    others = {a: v for a, v in chosen.items() if a.pin != arc.pin}
    if not others:
        return arc, top, None, None
    second = max(others.values())
    runner = min((a for a, v in others.items() if v == second), key=lambda a: a.name)
    return arc, top, runner, top - second


# ------------------------------------------------------------------------------
# The study
# ------------------------------------------------------------------------------

def study(cell, command):
    from jigsaw.flow import context, criteria_path, discover, pool, read_criteria

    began = time.time()
    ctx = context(cell)
    behaviour = discover(ctx)
    setting = set_up(ctx)
    criteria = read_criteria(criteria_path(ctx)) if criteria_path(ctx).is_file() else {}
    nominal_point = setting.points[0]
    count = cores()
    with pool(ctx, "corners") as workers:
        nominal, spent, failed = run_points(workers, jobs_at(setting, behaviour, nominal_point,
                                                             nominal_warm(criteria)))
        if nominal_point.name in failed:
            family, error = next(iter(failed[nominal_point.name].items()))
            raise CornerError(f"{cell} at nominal: {family}: {error}")
        warm_of = point_warm({name: value for name, (_, value) in nominal[nominal_point.name].items()})
        jobs = [job for point in setting.points[1:] for job in jobs_at(setting, behaviour, point, warm_of)]
        others, more, failed = run_points(workers, jobs)
    combined = {**nominal, **others}
    spent.update(more)
    values = {}
    for name, found in combined.items():
        for family, result in found.values():
            for arc, value in arc_values(family, result).items():
                values.setdefault(name, {})[arc] = value
    return {"cell": cell, "command": command, "setting": setting, "values": values,
            "spent": spent, "failed": failed, "seconds": time.time() - began,
            "cores": count, "discovery": ctx.ledger.get("discovery", 0)}


def results(summary):
    """Per arc: nominal, worst vertices and face values; per point: the limiting arcs."""
    setting, values = summary["setting"], summary["values"]
    arcs = sorted({arc for found in values.values() for arc in found}, key=lambda a: a.name)
    by_kind = {p.name: p.kind for p in setting.points}
    rows = []
    for arc in arcs:
        nominal = values.get("nominal", {}).get(arc)
        vertices = {name: found[arc] for name, found in values.items()
                    if by_kind[name] == "vertex" and arc in found}
        faces = {name: found[arc] for name, found in values.items()
                 if by_kind[name] == "face" and arc in found}
        row = {"arc": arc, "nominal": nominal, "faces": faces, "vertices": vertices}
        if vertices:
            row["worst"] = worst_vertex(vertices)
            if arc.kind == "delay":
                row["fastest"] = worst_vertex(vertices, largest=False)
        rows.append(row)
    limits = {}
    for point in setting.points:
        found = values.get(point.name, {})
        limits[point.name] = {"setup": limiting(found, SETUP_KINDS), "hold": limiting(found, HOLD_KINDS)}
    return rows, limits


def write_rows(path, summary):
    setting = summary["setting"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# generated by jigsaw-corners ({summary['command']}); values in ps"])
        writer.writerow(["# run", f"seconds={summary['seconds']:.1f}", f"cores={summary['cores']}",
                         f"discovery={summary['discovery']}"])
        writer.writerow(HEADER)
        for point in setting.points:
            z = " ".join(f"{v:g}" for v in point.z)
            spent = summary["spent"].get(point.name, 0)
            for arc, value in sorted(summary["values"].get(point.name, {}).items(), key=lambda i: i[0].name):
                writer.writerow([point.name, point.kind, z, arc.name, arc.kind, arc.pin,
                                 f"{value * 1e3:.3f}", spent])
            for family, error in sorted(summary["failed"].get(point.name, {}).items()):
                writer.writerow([point.name, point.kind, z, family, "failed", "", error, spent])


HEADER = ["point", "kind", "z", "arc", "arc_kind", "pin", "value_ps", "point_transients"]


def read_rows(path, cell, command, setting):
    """A summary from the rows of an earlier run, for its report; the points must be the setting's."""
    with open(path, newline="") as handle:
        rows = [r for r in csv.reader(handle) if r]
    run = next((r for r in rows if r[0] == "# run"), None)
    made = re.match(r"# generated by jigsaw-corners \((.+)\); values in ps$", rows[0][0]) if rows else None
    if run is None or made is None or HEADER not in rows:
        raise CornerError(f"{path}: no generator line, run line or header")
    try:
        facts = dict(word.split("=", 1) for word in run[1:])
        summary = {"cell": cell, "command": made.group(1), "written_by": command, "setting": setting,
                   "values": {}, "spent": {},
                   "failed": {}, "seconds": float(facts["seconds"]), "cores": int(facts["cores"]),
                   "discovery": int(facts["discovery"])}
    except (KeyError, ValueError):
        raise CornerError(f"{path}: cannot read the run line {run}") from None
    known = {p.name: p for p in setting.points}
    for row in rows[rows.index(HEADER) + 1:]:
        if row[0].startswith("#"):
            continue
        if len(row) != len(HEADER) or row[0] not in known:
            raise CornerError(f"{path}: cannot read the row {row}")
        name, _, _, arc, kind, pin, value, spent = row
        try:
            summary["spent"][name] = int(spent)
            if kind == "failed":
                summary["failed"].setdefault(name, {})[arc] = value
            else:
                summary["values"].setdefault(name, {})[Arc(arc, kind, pin)] = float(value) * 1e-3
        except ValueError:
            raise CornerError(f"{path}: cannot read the row {row}") from None
    return summary


def run(cell, command, rows=None):
    """Run the study and write its rows and report; with rows, only the report."""
    from jigsaw.corners.report import write_report
    from jigsaw.flow import context

    rows_path = ROOT / "reports" / f"{cell}_corners.csv"
    if rows is None:
        summary = study(cell, command)
        write_rows(rows_path, summary)
    else:
        setting = set_up(context(cell))
        summary = read_rows(rows, cell, command, setting)
    report = write_report(ROOT / "reports" / f"{cell}_corners.md", summary)
    summary.update(rows=rows_path, report=report)
    return summary
