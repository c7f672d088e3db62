# ------------------------------------------------------------------------------
# precision.py   Numerical precision of constraint boundaries
# ------------------------------------------------------------------------------

import csv
import os
import platform
import time
from dataclasses import dataclass
from pathlib import Path

from jigsaw import ROOT
from jigsaw.characterise import NS, PS, Recipe, check_waves, constraint_task, families
from jigsaw.config import Options, accuracy, method
from jigsaw.grid import Grid, bound
from jigsaw.workspace import (context, criteria_path, discover, pool, prepare, read_criteria,
                              warm_from)

# Settings of the study, loosest first; the last is the reference
SETTINGS = [
    Options("present", "method=gear reltol=1e-3", 5 * PS, 10 * PS),
    Options("step_5ps", "method=gear reltol=1e-3", 5 * PS, 5 * PS),
    Options("step_2ps", "method=gear reltol=1e-3", 2 * PS, 2 * PS),
    Options("step_1ps_reltol_1e-4", "method=gear reltol=1e-4", 1 * PS, 1 * PS),
    Options("step_0p5ps_reltol_1e-5", "method=gear reltol=1e-5", 0.5 * PS, 0.5 * PS),
]

# Entry where pushout governs far above pass-fail on a flat delay curve, in ns
FLAT = (0.7456, 0.010)
LONGER = 9e-9
PAIR_STEP = 0.1 * PS


class PrecisionError(RuntimeError):
    pass


def precision_task(simulator, recipe, check, constrained, related, start):
    """One entry searched as the build does, then the delays at the pushout boundary and
    0.1 ps past it, with the CPU-seconds of the ngspice runs."""
    began, count = simulator.cpu_seconds, simulator.transients
    result = constraint_task(simulator, recipe, check, constrained, related, start)
    result = dict(result, variant=check.get("variant", check.get("stored")))
    if "error" not in result and result.get("pushout") is not None:
        result.update(delay_pair(simulator, recipe, check, constrained, related, result["pushout"]))
    result["cpu_seconds"] = simulator.cpu_seconds - began
    result["runs"] = simulator.transients - count
    return result


def delay_pair(simulator, recipe, check, constrained, related, boundary):
    """Worst-output delays at the boundary and one pair step past it, in ns, and the
    change that the search's own slope predicts."""
    bench = recipe.bench()
    load = method()["constraint"]["load_pf"] * 1e-12
    constrained, related = constrained * NS, related * NS

    def attempt(offset, direction=1.0):
        return check_waves(simulator, bench, check, constrained, related, offset, load, direction)

    _, *found = attempt(bench.relaxed_offset(check, constrained, related), -1.0)
    relaxed = bench.relaxed_delays(*found)
    probes = []
    for offset in (boundary * NS, boundary * NS + PAIR_STEP):
        offset, waves, marks = attempt(offset)
        probe = bench.check_probe(waves, marks, offset, relaxed)
        if probe.delay is None:
            return {"pair_error": f"no delay at {offset / PS:.2f} ps"}
        probes.append(probe)
    return {"delay_at": probes[0].delay / NS, "relaxed_delay": probes[0].relaxed / NS,
            "delay_change": (probes[1].delay - probes[0].delay) / NS}


@dataclass
class Entry:
    family: str
    point: tuple
    setting: str
    netlist: str
    variant: object
    result: dict


def run_study(workers, ctx, behaviour, names=None, points=None, settings=SETTINGS, only=None):
    """Every constraint entry of the cell at the study's points, by setting and netlist;
    with only, just the searches whose keys it holds."""
    criteria = read_criteria(criteria_path(ctx))
    longer = {t.name: t.length + LONGER for t in ctx.subcircuit.transistors}
    netlists = {"nominal": ctx.prepared,
                "longer_9nm": prepare(ctx.subcircuit, ctx.build / "precision" / f"{ctx.cell}_9nm.sp",
                                      longer)}
    points = points or study_points(ctx)
    jobs = []
    for setting in settings:
        for label, netlist in netlists.items():
            recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), netlist, ctx.corner, ctx.header,
                            setting)
            for family in families(behaviour, recipe, ctx.header):
                if family.kind == "delay" or (names and family.name not in names):
                    continue
                grid = Grid([list(a) for a in family.axes], table_keys=list(family.tables),
                            warm=warm_from(criteria.get(family.name, {})))
                for name, point in points.items():
                    if label != "nominal" and name == "flat":
                        continue
                    entry_point = point if len(family.axes) == 2 else point[:1]
                    for task, arguments in family.tasks(entry_point, grid):
                        check = arguments[1]
                        key = (family.name, name, setting.name, label,
                               _label(check.get("variant", check.get("stored"))))
                        if only is None or key in only:
                            jobs.append(((precision_task, arguments),
                                         (family.name, name, entry_point, setting.name, label, key[4])))
    found = workers.run([task for task, _ in jobs])
    entries = []
    for (_, owner), (value, error, transients) in zip(jobs, found):
        family, name, point, setting, label, variant = owner
        if error is not None:
            value = {"error": error}
        entries.append(Entry(family, (name, point), setting, label, variant or None,
                             dict(value, transients=transients)))
    return entries


def _label(variant):
    return "" if variant is None else str(variant)


def entry_key(entry):
    return (entry.family, entry.point[0], entry.setting, entry.netlist, _label(entry.variant))


def study_points(ctx):
    """The corners' slew pair, the residual's second point (the largest constrained slew
    with the reference related slew) and the flat entry, in ns."""
    reference = tuple(method()["corners"]["reference_slews_ns"])
    return {"corners": reference, "residual": (ctx.header.default_max_transition, reference[1]),
            "flat": FLAT}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

COLUMNS = ["family", "point", "slews_ps", "setting", "netlist", "variant", "pass_fail", "pushout",
           "delay_at", "delay_change", "slope_change", "runs", "cpu_seconds", "error"]
NUMBERS = {"pass_fail": "pass_fail", "pushout": "pushout", "delay_at": "delay_at",
           "delay_change": "delay_change", "predicted_change": "slope_change"}


def write_rows(path, entries):
    """Every search of the study, one row each, in ps and CPU-seconds."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by jigsaw-corners (python -m jigsaw precision); times in ps"])
        writer.writerow(COLUMNS)
        for entry in entries:
            r = entry.result
            writer.writerow([entry.family, entry.point[0],
                             " ".join(f"{x * 1e3:.1f}" for x in entry.point[1]), entry.setting,
                             entry.netlist, "" if entry.variant is None else entry.variant,
                             _ps(r.get("pass_fail")), _ps(r.get("pushout")), _ps(r.get("delay_at")),
                             _ps(r.get("delay_change")), _ps(_predicted(r)), r.get("runs", r.get("transients", 0)),
                             f"{r['cpu_seconds']:.2f}" if "cpu_seconds" in r else "",
                             r.get("error", r.get("pair_error", "")).splitlines()[0]
                             if r.get("error") or r.get("pair_error") else ""])


def read_rows(path):
    """Entries of an earlier study from its recorded rows, values in ns."""
    path = Path(path)
    if not path.is_file():
        raise PrecisionError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = [r for r in csv.reader(handle) if r and not r[0].startswith("#")]
    if not rows or rows[0] != COLUMNS:
        raise PrecisionError(f"{path} has no header row of the study's columns")
    entries = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise PrecisionError(f"{path}: row {number} has {len(row)} fields, not {len(COLUMNS)}")
        found = dict(zip(COLUMNS, row))
        try:
            point = tuple(float(x) * 1e-3 for x in found["slews_ps"].split())
            result = {name: float(found[column]) * 1e-3 for name, column in NUMBERS.items()
                      if found[column] != ""}
            result["runs"] = int(found["runs"]) if found["runs"] or not found["error"] else 0
            if found["cpu_seconds"] != "":
                result["cpu_seconds"] = float(found["cpu_seconds"])
        except ValueError:
            raise PrecisionError(f"{path}: row {number} cannot be read") from None
        if not point or found["point"] not in ("corners", "residual", "flat"):
            raise PrecisionError(f"{path}: row {number} names no study point")
        if found["error"]:
            result["error"] = found["error"]
        variant = found["variant"] or None
        entries.append(Entry(found["family"], (found["point"], point), found["setting"],
                             found["netlist"], variant, dict(result, transients=result["runs"])))
    return entries


def _predicted(result):
    """Delay change over the pair step that the search's slope predicts, in ns; the slope
    is the change of the delay ratio per ns of offset."""
    if "predicted_change" in result:
        return result["predicted_change"]
    slope, relaxed = result.get("slope"), result.get("relaxed_delay")
    if slope is None or relaxed is None:
        return None
    return slope * (PAIR_STEP / NS) * relaxed


def _ps(value):
    return "" if value is None else f"{value * 1e3:.3f}"


def summarise(entries, settings=SETTINGS):
    """Per family, point and criterion (pass-fail, pushout, and the larger, which the
    Liberty holds and the corners compare): the value at each setting, its difference from
    the reference setting, the 9 nm shift at each setting and its error against the
    reference shift; all in ps. Returns rows and the CPU-seconds a transient of each setting."""
    reference = settings[-1].name
    table = {}
    for entry in entries:
        if "error" in entry.result:
            continue
        found = {name: entry.result.get(name) for name in ("pass_fail", "pushout")}
        found["value"] = max((v for v in found.values() if v is not None), default=None)
        for criterion, value in found.items():
            if value is None:
                continue
            key = (entry.family, entry.point[0], entry.point[1], criterion, _label(entry.variant))
            table.setdefault(key, {})[(entry.setting, entry.netlist)] = value * 1e3
    rows = []
    for key, values in sorted(table.items(), key=lambda item: tuple(map(str, item[0]))):
        best = values.get((reference, "nominal"))
        best_shift = None
        if best is not None and (reference, "longer_9nm") in values:
            best_shift = values[(reference, "longer_9nm")] - best
        for setting in settings:
            nominal = values.get((setting.name, "nominal"))
            longer = values.get((setting.name, "longer_9nm"))
            shift = None if nominal is None or longer is None else longer - nominal
            rows.append({"family": key[0], "point": key[1], "slews": key[2], "criterion": key[3],
                         "variant": key[4], "setting": setting.name, "value": nominal,
                         "error": None if nominal is None or best is None else nominal - best,
                         "shift": shift,
                         "shift_error": None if shift is None or best_shift is None
                         else shift - best_shift})
    costs = {}
    for setting in settings:
        chosen = [e.result for e in entries if e.setting == setting.name and "cpu_seconds" in e.result]
        runs = sum(r["runs"] for r in chosen)
        costs[setting.name] = (sum(r["cpu_seconds"] for r in chosen) / runs) if runs else None
    return rows, costs


def study(cell, command, names=None, report=None, again=None, rows=None):
    """Run the study, or with again only the searches that gave no value in the rows
    of an earlier run, and write its rows and report; with rows, only the report."""
    began = time.time()
    ctx = context(cell)
    if rows is not None:
        entries = read_rows(rows)
    else:
        behaviour = discover(ctx)
        earlier = read_rows(again) if again is not None else []
        only = {entry_key(e) for e in earlier if "error" in e.result} if again is not None else None
        with pool(ctx, "precision") as workers:
            entries = run_study(workers, ctx, behaviour, names, only=only) if only != set() else []
        if again is not None:
            fresh = {entry_key(e): e for e in entries}
            entries = [fresh.get(entry_key(e), e) for e in earlier]
        write_rows(ctx.build / "reports" / f"{cell}_precision.csv", entries)
    failed = [e for e in entries if "error" in e.result]
    table, costs = summarise(entries)
    summary = {"cell": cell, "command": command, "seconds": time.time() - began,
               "entries": entries, "rows": table, "costs": costs, "failed": failed,
               "again": again, "recorded": rows, "engines": engine_rows(),
               "transients": sum(e.result.get("transients", 0) for e in entries)}
    precision_report(Path(report or ROOT / "reports" / "boundary_precision.md"), summary)
    return summary


# ------------------------------------------------------------------------------
# Choice of settings
# ------------------------------------------------------------------------------

# A written value is small against the unseen-point bound at a quarter of it
WRITTEN_SHARE = 0.25
DIFFERENCE_PS = 0.1
RESIDUAL_CHECKS = ("setup_", "hold_")


def written_share(row):
    """A row's error as a share of the unseen-point bound of the reference value."""
    if row["error"] is None:
        return None
    bounds = accuracy()["unseen"]
    reference = (row["value"] - row["error"]) * 1e-3
    return abs(row["error"]) * 1e-3 / bound(reference, bounds["error_pct"], bounds["error_ps"])


def choose(rows, costs, settings=SETTINGS):
    """The cheapest setting of each deck kind that meets its target, with its worst figure,
    or None.

    Each is judged on the value that the Liberty holds, the larger of the
    two criteria. Nominal decks: every value within a quarter of its
    unseen-point bound of the reference setting's value. Corner decks: every 9 nm shift at the
    corners' slew pair within 0.1 ps of the reference shift. Residual decks:
    the same for setup and hold, the checks that the residual studies, at the
    corners' pair and the residual's second point.
    """
    targets = {"nominal": (written_share, None, None, WRITTEN_SHARE),
               "corners": (lambda r: r["shift_error"], ("corners",), None, DIFFERENCE_PS),
               "residual": (lambda r: r["shift_error"], ("corners", "residual"), RESIDUAL_CHECKS,
                            DIFFERENCE_PS)}
    chosen = {}
    by_cost = sorted(settings[:-1], key=lambda s: costs.get(s.name) or float("inf"))
    for kind, (figure, points, checks, limit) in targets.items():
        chosen[kind] = None
        for setting in by_cost:
            figures = [figure(r) for r in rows if r["setting"] == setting.name
                       and r["criterion"] == "value" and (points is None or r["point"] in points)
                       and (checks is None or r["family"].split()[1].startswith(checks))]
            if figures and None not in figures and max(map(abs, figures)) <= limit:
                chosen[kind] = (setting, max(map(abs, figures)))
                break
    return chosen


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Transients of the CI steps that run constraint decks, with the deck kind of each: the
# sample, spot and unseen counts stated in spec/method.toml, and the planned corners
# and residual steps of about 450 and 400 transients
PLANNED = {"corners": 450, "residual": 400}


def budget_section(chosen, costs, cores=2):
    """Minutes of the CI steps on two cores at the chosen settings' measured cost."""
    budget = method()["budget"]
    steps = [("sample of sg13g2_dfrbp_1 with its unseen points", "nominal",
              budget["ci_delay"] + budget["ci_constraint"] + budget["ci_unseen"]),
             ("spot points of sg13g2_sdfbbp_1 and sg13g2_slgcp_1", "nominal",
              budget["ci_spot_sg13g2_sdfbbp_1"] + budget["ci_spot_sg13g2_slgcp_1"]),
             ("corners of sg13g2_dfrbp_1 at one arc and the slew pair", "corners", PLANNED["corners"]),
             ("Monte Carlo and sensitivity decks at the nominal vertex", "residual",
              PLANNED["residual"])]
    present = costs.get(SETTINGS[0].name)
    lines = ["", "## 6 Budget", "",
             f"The table below gives the CI steps that run these decks, with their transients from "
             f"spec/method.toml [budget] or the plan, at the measured CPU-seconds of each kind's "
             f"chosen setting on {cores} cores. The present setting is shown for comparison.", "",
             "| Step | Deck kind | Transients | Minutes at the present setting | Minutes at the chosen setting |",
             "|---|---|---|---|---|"]
    total = [0.0, 0.0]
    for name, kind, count in steps:
        found = chosen.get(kind)
        cost = None if found is None else costs.get(found[0].name)
        now = None if present is None else count * present / cores / 60
        then = None if cost is None else count * cost / cores / 60
        total = [total[0] + (now or 0.0), total[1] + (then or 0.0)]
        lines.append(f"| {name} | {kind} | {count} | {'' if now is None else f'{now:.1f}'} | "
                     f"{'' if then is None else f'{then:.1f}'} |")
    lines.append(f"| total | | | {total[0]:.1f} | {total[1]:.1f} |")
    return lines

def _cell(value, digits=2):
    return "" if value is None else f"{value:+.{digits}f}"


def precision_report(path, summary, settings=SETTINGS):
    rows, costs = summary["rows"], summary["costs"]
    names = [s.name for s in settings]
    reference = names[-1]
    chosen = choose(rows, costs, settings)
    cpu = sum(e.result.get("cpu_seconds", 0.0) for e in summary["entries"]) / 60
    if summary.get("recorded"):
        made = (f"Written by `{summary['command']}` from the recorded rows of earlier runs "
                f"({summary['recorded']}), with no simulation.")
    elif summary.get("again"):
        made = (f"Made by `{summary['command']}` on {platform.node()} with "
                f"{len(os.sched_getaffinity(0))} cores, which ran again in "
                f"{summary['seconds'] / 60:.1f} minutes the searches that gave no value in the rows "
                f"of an earlier run ({summary['again']}) and kept the others.")
    else:
        made = (f"Made by `{summary['command']}` on {platform.node()} with "
                f"{len(os.sched_getaffinity(0))} cores in {summary['seconds'] / 60:.1f} minutes.")
    lines = [f"# Boundary precision of {summary['cell']}", "",
             f"{made} Its searches hold {summary['transients']} transients and {cpu:.0f} CPU-minutes "
             f"of ngspice. Every search ran on the project's own benches, as the library build runs "
             f"it, warm from the committed criteria file, with every deck of one search at one "
             f"setting.",
             "", "## 1 Settings", "",
             "The settings below were compared. The last is the reference against which the others "
             "are judged. CPU-seconds are those of the ngspice runs, a transient on average.", "",
             "| Setting | .option | Delay step (ps) | Constraint step (ps) | CPU-seconds a transient |",
             "|---|---|---|---|---|"]
    for setting in settings:
        cost = costs.get(setting.name)
        lines.append(f"| {setting.name} | {setting.spice} | {setting.delay_step / PS:g} | "
                     f"{setting.constraint_step / PS:g} | {'' if cost is None else f'{cost:.2f}'} |")

    lines += ["", "## 2 Values against the reference setting", "",
              f"Each row is one criterion of one entry at a study point (corners: the corners' slew "
              f"pair; residual: the largest constrained slew with the reference related slew; flat: "
              f"{FLAT[0] * 1e3:.1f} ps and {FLAT[1] * 1e3:.1f} ps). The reference value is in ps, "
              f"and each other column is that setting's value less the reference, in ps.", "",
              "| Family | Point | Slews (ps) | Criterion | Variant | Reference | "
              + " | ".join(names[:-1]) + " |", "|---" * (6 + len(names) - 1) + "|"]
    grouped = {}
    for row in rows:
        grouped.setdefault((row["family"], row["point"], row["slews"], row["criterion"],
                            row["variant"]), {})[row["setting"]] = row
    for key, by_setting in grouped.items():
        family, point, slews, criterion, variant = key
        best = by_setting.get(reference, {}).get("value")
        lines.append(f"| {family} | {point} | {', '.join(f'{x * 1e3:.1f}' for x in slews)} | "
                     f"{criterion} | {'' if variant is None else variant} | "
                     f"{'' if best is None else f'{best:.2f}'} | "
                     + " | ".join(_cell(by_setting.get(n, {}).get("error")) for n in names[:-1]) + " |")

    lines += ["", "## 3 Shift of every boundary with every device 9 nm longer", "",
              "The shift is the value with every gate 9 nm longer less the nominal value, as a "
              "corner or a residual compares them. The reference shift is in ps, and each other "
              "column is that setting's shift less the reference shift, in ps.", "",
              "| Family | Point | Criterion | Variant | Reference shift | "
              + " | ".join(names[:-1]) + " |", "|---" * (5 + len(names) - 1) + "|"]
    for key, by_setting in grouped.items():
        family, point, slews, criterion, variant = key
        shift = by_setting.get(reference, {}).get("shift")
        if point == "flat":
            continue
        lines.append(f"| {family} | {point} | {criterion} | {'' if variant is None else variant} | "
                     f"{'' if shift is None else f'{shift:+.2f}'} | "
                     + " | ".join(_cell(by_setting.get(n, {}).get("shift_error")) for n in names[:-1])
                     + " |")

    lines += ["", "## 4 Delay at the pushout boundary", "",
              "The delay of the worst output was measured at the pushout boundary and 0.1 ps past it. "
              "The predicted change is the search's own slope times 0.1 ps. A measured change far from "
              "the prediction, or of the other sign, is the solver's noise.", "",
              "| Family | Point | Variant | Setting | Measured change (ps) | Predicted change (ps) |",
              "|---|---|---|---|---|---|"]
    for entry in summary["entries"]:
        result = entry.result
        if entry.netlist != "nominal" or result.get("delay_change") is None:
            continue
        predicted = _predicted(result)
        lines.append(f"| {entry.family} | {entry.point[0]} | "
                     f"{'' if entry.variant is None else entry.variant} | {entry.setting} | "
                     f"{result['delay_change'] * 1e3:+.3f} | "
                     f"{'' if predicted is None else f'{predicted * 1e3:+.3f}'} |")

    lines += ["", "## 5 Settings chosen", "",
              f"Each kind of deck takes the cheapest setting that meets its target, judged on the "
              f"value that the Liberty holds, the larger of the two criteria. Nominal decks "
              f"must keep every value within {WRITTEN_SHARE:.2f} of its unseen-point bound (5 % or "
              f"2 ps, the larger) of the reference value, so that the written tables are small "
              f"against that bound. Corner decks must keep every 9 nm shift at the corners' slew "
              f"pair within {DIFFERENCE_PS} ps of the reference shift. Residual decks must do the "
              f"same for setup and hold, the checks that the residual studies, at the corners' pair "
              f"and the residual's second point. The worst figure is a share of the bound for "
              f"nominal decks and a shift error in ps for the others.", "",
              "| Deck kind | Setting | Worst figure |", "|---|---|---|"]
    for kind, found in chosen.items():
        if found is None:
            lines.append(f"| {kind} | none of the compared settings meets the target | |")
        else:
            lines.append(f"| {kind} | {found[0].name} | {found[1]:.2f} |")

    lines += budget_section(chosen, costs)

    if summary["failed"]:
        lines += ["", "## 7 Searches without a value", "",
                  "These searches gave no value and are not in the tables above.", "",
                  "| Family | Point | Setting | Netlist | Variant | Cause |", "|---|---|---|---|---|---|"]
        for entry in summary["failed"]:
            cause = entry.result["error"].splitlines()[0].replace("|", "/")
            lines.append(f"| {entry.family} | {entry.point[0]} | {entry.setting} | {entry.netlist} | "
                         f"{'' if entry.variant is None else entry.variant} | {cause} |")
    lines += engine_section(summary.get("engines"))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return chosen


# ------------------------------------------------------------------------------
# Session engine against batch runs
# ------------------------------------------------------------------------------

def engine_rows(path=None):
    """The benchmark's rows of the study's entries, or None where it has not run."""
    from jigsaw.cost import ROWS, read_rows

    path = Path(path or ROWS)
    if not path.is_file():
        return None
    rows, run = read_rows(path)
    return {"rows": [r for r in rows if r.kind.startswith("precision")], "run": run,
            "path": path}


def engine_section(engines):
    lines = ["", "## 8 Session engine and the quiet stretch", ""]
    if engines is None or not engines["rows"]:
        return lines + ["The session engine has not been compared with batch runs on these entries."]
    shown = engines["path"].relative_to(ROOT) if engines["path"].is_relative_to(ROOT) else engines["path"]
    lines += [f"The entries above at the corners' slew pair, the residual's second point and the flat "
              f"entry ran once with the batch engine and once with the session engine, side by side, "
              f"in `{engines['run']['command']}` (rows in `{shown}`). The session engine runs the "
              f"stretch that every probe of a search shares once, up to the last time point before "
              f"the search's last shared corner (a point that ngspice placed a rounding error short "
              f"of the corner counts as the corner), holds the transient there and forks every probe "
              f"from that state, so a probe keeps the time points and the solver's history of its own "
              f"full run. A probe whose outputs must stay put ends once an output leaves its band, "
              f"and a deck that the session stops on a time step too small runs once more as the "
              f"batch engine runs it. Both engines round every probe's offset to one grid. The "
              f"table below gives, for each kind of deck options, the searches, the CPU ratio of the "
              f"two engines and the largest change of any value.", "",
              "| Options | Searches | Ratio | Largest change (ps) | Without a value |",
              "|---|---|---|---|---|"]
    for kind in ("nominal", "corners", "residual"):
        chosen = [r for r in engines["rows"] if r.options == kind]
        done = [r for r in chosen if not r.error]
        if not chosen:
            continue
        batch = sum(r.cpu["batch"] for r in done)
        ratio = sum(r.cpu["session"] for r in done) / batch if batch else float("nan")
        largest = max((r.change for r in done), default=None)
        lines.append(f"| {kind} | {len(chosen)} | {ratio:.3f} | "
                     f"{'' if largest is None else f'{largest:.4f}'} | {len(chosen) - len(done)} |")
    lines += ["", "A start from the stored node voltages through `.ic` was run once, outside the "
              "project's commands, on one D setup probe of sg13g2_dfrbp_1 at 158 ps slews before the "
              "session engine was built. It moved the clock-to-Q delay by 0.04 ps with the state "
              "stored at 2.5 ns and by 0.19 ps at 3.2 ns, because the restart sets its own time "
              "points, so it is not used."]
    return lines
