# ------------------------------------------------------------------------------
# study.py   Constraints and delays at every corner point
# ------------------------------------------------------------------------------

import csv
import logging
import math
import re
import time
from dataclasses import dataclass, field

from jigsaw import ROOT
from jigsaw.characterise import Recipe, TableFailure, families
from jigsaw.config import accuracy, method, options
from jigsaw.corners import CornerError
from jigsaw.corners import layout
from jigsaw.corners.arcs import Arc, results
from jigsaw.corners.classes import device_classes
from jigsaw.corners.linearity import check, nonlinearity, pending_lines, reported_beyond
from jigsaw.corners.pairs import COMPETING, answer, closest_pair, competing_tables
from jigsaw.corners.model import (CdModel, components, coordinate_errors, covariance, interior,
                                  lengths, points, title)
from jigsaw.corners.report import write_report
from jigsaw.grid import Grid
from jigsaw.liberty import read_tables
from jigsaw.sim import workers as cores
from jigsaw.workspace import (committed_library, context, criteria_path, discover, pool, prepare,
                              read_criteria, warm_from)

LOG = logging.getLogger("jigsaw")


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


def set_up(ctx, inside=False):
    """Classes, positions, covariance and components of the cell, and one netlist a point,
    each checked by its recomputed coordinates; with inside, the interior points too."""
    settings = method()["corners"]
    bounds = accuracy()["corners"]
    subcircuit = ctx.subcircuit
    classes = device_classes(subcircuit)
    places = layout.positions(ctx.kit, subcircuit, ctx.build / "corners" / "lvs" / ctx.cell)
    model = CdModel.from_settings(settings)
    names = [t.name for t in subcircuit.transistors]
    found = components(covariance(model, names, classes, places), names, bounds["retained_variance"])
    chosen = points(found.kept, bounds["vertex_sigma"])
    if inside:
        chosen += interior(found.kept, bounds["vertex_sigma"], bounds["interior_points"],
                           bounds["interior_seed"])
    folder = ctx.build / "corners" / ctx.cell / "netlists"
    paths = {p.name: prepare(subcircuit, folder / f"{p.name}.sp", lengths(subcircuit, found, p.z),
                             title(ctx.cell, p)) for p in chosen}
    setting = Setting(ctx, classes, places, model, found, chosen, paths)
    setting.errors = coordinate_errors(list(paths.values()), subcircuit, found)
    judge_labels(setting.errors, bounds["label_tolerance"])
    return setting


def judge_labels(errors, tolerance):
    """Fail on the netlist whose recomputed coordinates lie furthest from its label, past the tolerance."""
    if not errors:
        raise CornerError("no corner netlist to judge")
    worst = max(errors.values())
    if worst > tolerance:
        path = min((p for p, e in errors.items() if e == worst), key=lambda p: p.name)
        raise CornerError(f"{path.name}: its coordinates recomputed from its lengths lie {worst:.3g} "
                          f"from its label, above {tolerance:g}")


# ------------------------------------------------------------------------------
# Searches at each point
# ------------------------------------------------------------------------------

def studied(family, clock):
    return family.kind != "delay" or family.name == f"{clock} to outputs"


def entry_point(family, pair=None):
    """The index point of a family's search: the reference pair, or the pair given, which is
    (constrained, related) slew in ns."""
    if family.kind == "delay":
        return (method()["corners"]["reference_slews_ns"][0], method()["constraint"]["load_pf"])
    pair = tuple(method()["corners"]["reference_slews_ns"]) if pair is None else tuple(pair)
    return pair if len(family.axes) == 2 else pair[:1]


def nominal_warm(criteria):
    """Warm starts from the committed criteria of the nominal library."""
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


def jobs_at(setting, behaviour, point, warm_of, pair=None, names=None):
    """Tasks of every studied family at one point, each with its owner; with names, only
    the families of those names, at the pair given."""
    ctx = setting.ctx
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), setting.paths[point.name], ctx.corner,
                    ctx.header, options("corners"), point.label)
    clock = recipe.bench().clock
    jobs = []
    for family in families(behaviour, recipe, ctx.header):
        if not studied(family, clock) or (names is not None and family.name not in names):
            continue
        at = entry_point(family, pair)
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
# The study
# ------------------------------------------------------------------------------

def inside_of(cell):
    return cell in method()["corners"].get("interior_cells", [])


def study(cell, command, pair=None, names=None):
    """Every studied family at every point; with names, only those families at the pair given,
    at the nominal point, the vertices and the face centres."""
    began = time.time()
    ctx = context(cell)
    behaviour = discover(ctx)
    setting = set_up(ctx, inside_of(cell) and names is None)
    criteria = read_criteria(criteria_path(ctx)) if criteria_path(ctx).is_file() else {}
    nominal_point = setting.points[0]
    count = cores()
    with pool(ctx, "corners") as workers:
        nominal, spent, failed = run_points(workers, jobs_at(setting, behaviour, nominal_point,
                                                             nominal_warm(criteria), pair, names))
        if nominal_point.name in failed:
            family, error = next(iter(failed[nominal_point.name].items()))
            raise CornerError(f"{cell} at nominal: {family}: {error}")
        if nominal_point.name not in nominal:
            raise CornerError(f"{cell}: no studied family at nominal")
        warm_of = point_warm({name: value for name, (_, value) in nominal[nominal_point.name].items()})
        jobs = [job for point in setting.points[1:]
                for job in jobs_at(setting, behaviour, point, warm_of, pair, names)]
        others, more, failed = run_points(workers, jobs)
    combined = {**nominal, **others}
    spent.update(more)
    values, criteria = gathered_values(combined)
    return {"cell": cell, "command": command, "setting": setting, "values": values,
            "criteria": criteria, "spent": spent, "failed": failed, "seconds": time.time() - began,
            "cores": count, "discovery": ctx.ledger.get("discovery", 0), "pair": pair}


def gathered_values(combined):
    """{point: {arc: value}} and {point: {arc: criteria}} from the combined results."""
    values, criteria = {}, {}
    for name, found in combined.items():
        for family, result in found.values():
            for arc, value in arc_values(family, result).items():
                values.setdefault(name, {})[arc] = value
                if family.kind != "delay":
                    criteria.setdefault(name, {})[arc] = criteria_of(result)
    return values, criteria


CRITERION = re.compile(r"^(pass_fail|pushout|slope|tau)(@\S+)?$")


def criteria_of(result):
    """Pass-fail and pushout offsets, slope and time constant of every side state, in ns."""
    return {key: value for key, value in result.items() if isinstance(key, str) and CRITERION.match(key)}


def criteria_text(found):
    """Offsets and time constants in ps, the slope in ratio per ns."""
    words = []
    for key in sorted(found):
        value = found[key]
        if value is None:
            words.append(f"{key}=none")
        elif key.startswith("slope"):
            words.append(f"{key}={value:.6g}")
        else:
            words.append(f"{key}={value * 1e3:.4f}")
    return " ".join(words)


def criteria_read(text):
    found = {}
    for word in text.split():
        key, _, value = word.partition("=")
        if not CRITERION.match(key) or not value:
            raise ValueError(f"cannot read the criterion {word!r}")
        if value == "none":
            found[key] = None
        else:
            found[key] = float(value) if key.startswith("slope") else float(value) * 1e-3
            if not math.isfinite(found[key]):
                raise ValueError(f"the criterion {word!r} is not finite")
    if "pass_fail" not in found:
        raise ValueError(f"no pass-fail offset in {text!r}")
    return found


def write_rows(path, summary):
    setting = summary["setting"]
    criteria = summary.get("criteria", {})
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# generated by jigsaw-corners ({summary['command']}); {UNITS}"])
        pair = summary.get("pair")
        writer.writerow(["# run", f"seconds={summary['seconds']:.1f}", f"cores={summary['cores']}",
                         f"discovery={summary['discovery']}"]
                        + ([] if pair is None else [f"constrained_ns={pair[0]:.9g}", f"related_ns={pair[1]:.9g}"]))
        writer.writerow(HEADER)
        for point in setting.points:
            z = " ".join(f"{v:.12g}" for v in point.z)
            spent = summary["spent"].get(point.name, 0)
            for arc, value in sorted(summary["values"].get(point.name, {}).items(), key=lambda i: i[0].name):
                found = criteria.get(point.name, {}).get(arc)
                writer.writerow([point.name, point.kind, z, arc.name, arc.kind, arc.pin,
                                 f"{value * 1e3:.3f}", "" if found is None else criteria_text(found), spent])
            for family, error in sorted(summary["failed"].get(point.name, {}).items()):
                writer.writerow([point.name, point.kind, z, family, "failed", "", error, "", spent])


UNITS = "values in ps; criteria offsets and time constants in ps, slopes in ratio per ns"
HEADER = ["point", "kind", "z", "arc", "arc_kind", "pin", "value_ps", "criteria", "point_transients"]


def read_rows(path, cell, command, setting):
    """A summary from the rows of an earlier run, for its report; the points must be the setting's,
    and each row's z its point's."""
    try:
        with open(path, newline="") as handle:
            rows = [r for r in csv.reader(handle) if r]
    except OSError as error:
        raise CornerError(f"{path}: cannot read the rows: {error.strerror}") from None
    run = next((r for r in rows if r[0] == "# run"), None)
    made = re.match(rf"# generated by jigsaw-corners \((.+)\); {UNITS}$", rows[0][0]) if rows else None
    if run is None or made is None or HEADER not in rows:
        raise CornerError(f"{path}: no generator line, run line or header")
    try:
        facts = dict(word.split("=", 1) for word in run[1:])
        summary = {"cell": cell, "command": made.group(1), "written_by": command, "setting": setting,
                   "values": {}, "criteria": {}, "spent": {},
                   "failed": {}, "seconds": float(facts["seconds"]), "cores": int(facts["cores"]),
                   "discovery": int(facts["discovery"]), "pair": None}
        if "constrained_ns" in facts or "related_ns" in facts:
            summary["pair"] = (float(facts["constrained_ns"]), float(facts["related_ns"]))
    except (KeyError, ValueError):
        raise CornerError(f"{path}: cannot read the run line {run}") from None
    known = {p.name: p for p in setting.points}
    for row in rows[rows.index(HEADER) + 1:]:
        if row[0].startswith("#"):
            continue
        if len(row) != len(HEADER) or row[0] not in known or row[1] != known[row[0]].kind:
            raise CornerError(f"{path}: cannot read the row {row}")
        name, _, z, arc, kind, pin, value, found, spent = row
        try:
            if max(abs(float(a) - b) for a, b in zip(z.split(), known[name].z, strict=True)) > 1e-9:
                raise CornerError(f"{path}: the row's z {z} is not the point {name}'s")
            summary["spent"][name] = int(spent)
            if kind == "failed":
                summary["failed"].setdefault(name, {})[arc] = value
                continue
            entry = Arc(arc, kind, pin)
            summary["values"].setdefault(name, {})[entry] = float(value) * 1e-3
            if not math.isfinite(summary["values"][name][entry]):
                raise ValueError(value)
            if kind != "delay":
                summary["criteria"].setdefault(name, {})[entry] = criteria_read(found)
            elif found:
                raise ValueError(found)
        except ValueError:
            raise CornerError(f"{path}: cannot read the row {row}") from None
    return summary


def netlists(cells):
    """Every point's netlist of each cell, interior points included, each checked by its
    recomputed coordinates; no simulation."""
    return {cell: set_up(context(cell), inside=True) for cell in cells}


def judged(summary, label, name):
    """Every point against the worst vertex of its arc, into the summary's bounds and
    nonlinearity lines, and the pending line of each unbounded arc written to build/reports/NAME."""
    setting = summary["setting"]
    bounds = accuracy()["corners"]
    summary["bounds"] = check(summary["values"], setting.points, bounds["interior_tolerance_ps"] * 1e-3,
                              bounds["vertex_sigma"])
    kinds = {p.name: p.kind for p in setting.points}
    summary["nonlinearity"] = nonlinearity(summary["bounds"], setting.points)
    lines = pending_lines(label, summary["bounds"], kinds, summary["command"])
    listing = setting.ctx.build / "reports" / name
    listing.parent.mkdir(parents=True, exist_ok=True)
    listing.write_text("".join(line + "\n" for line in lines))
    return lines, listing


def run(cell, command, rows=None):
    """Run the study and write its rows, report and open items; with rows, only the report
    and open items."""
    rows_path = ROOT / "reports" / f"{cell}_corners.csv"
    if rows is None:
        summary = study(cell, command)
        write_rows(rows_path, summary)
    else:
        setting = set_up(context(cell), inside_of(cell))
        summary = read_rows(rows, cell, command, setting)
    setting = summary["setting"]
    lines, listing = judged(summary, cell, f"{cell}_corners_pending.txt")
    bounds = accuracy()["corners"]
    kinds = {p.name: p.kind for p in setting.points}
    report = write_report(ROOT / "reports" / f"{cell}_corners.md", summary)
    report_rows, _ = results(summary)
    summary["misreported"] = reported_beyond(report_rows, summary["values"], kinds,
                                             bounds["interior_tolerance_ps"] * 1e-3)
    summary.update(rows=rows_path, report=report, listing=listing, pending=lines)
    return summary


# ------------------------------------------------------------------------------
# The pair where two pins come closest
# ------------------------------------------------------------------------------

def closest_of(cell, name, tables=None):
    """The Closest of one kind from the committed nominal tables, or None where one pin
    alone constrains the cell. The tables may be given, read once by the caller."""
    if tables is None:
        tables = read_tables(committed_library(cell))
    window = method()["corners"]["closest_window_ps"] * 1e-3
    return closest_pair(competing_tables(tables, COMPETING[name]), name, window)


def closest_rows(cell, name):
    return ROOT / "reports" / f"{cell}_corners_{name}_pair.csv"


def run_closest(cell, command, name, rows=None, setting=None, closest=None):
    """Run, or read from rows, the entries of one kind near its leader at the pair where the two
    leading pins of the committed tables are closest; None where one pin alone constrains it.
    A setting of the cell to read rows with, and its Closest, may be given."""
    closest = closest or closest_of(cell, name)
    if closest is None:
        return None
    names = {a.name for a in closest.entries}
    rows_path = closest_rows(cell, name)
    if rows is None:
        summary = study(cell, command, closest.pair, names)
        write_rows(rows_path, summary)
    else:
        setting = setting or set_up(context(cell), False)
        summary = read_rows(rows, cell, command, setting)
        if summary["pair"] is None or max(abs(a - b) for a, b in zip(summary["pair"], closest.pair)) > 1e-9:
            raise CornerError(f"{rows}: its rows were run at {summary['pair']}, not at the closest "
                              f"{name} pair {closest.pair} of the committed tables")
    setting = summary["setting"]
    lines, listing = judged(summary, f"{cell}@{name}_pair", f"{cell}_corners_{name}_pair_pending.txt")
    summary["answer"] = answer(summary["values"], summary["failed"], setting.points, name, names)
    summary.update(closest=closest, rows=rows_path, listing=listing, pending=lines, misreported=[])
    return summary
