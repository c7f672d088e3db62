# ------------------------------------------------------------------------------
# cost.py   Batch and session engines measured side by side
# ------------------------------------------------------------------------------

import csv
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jigsaw import ROOT
from jigsaw.characterise import Recipe, constraint_task, families
from jigsaw.config import method, options as deck_options
from jigsaw.grid import Grid
from jigsaw.liberty import read_tables
from jigsaw.residual.sensitivity import twice_task
from jigsaw.sim import SimulationError, Simulator, workers
from jigsaw.workspace import (committed_library, context, criteria_path, discover, library_path,
                              read_criteria, warm_from)

ENGINES = ("batch", "session")
REPORT = ROOT / "reports" / "cost.md"
ROWS = ROOT / "reports" / "cost.csv"

# Every constraint table of the CI sample at its middle grid point and every point of its
# delay table, then one entry of every other deck kind
ENTRIES = [
    ("flip-flop setup",            "sg13g2_dfrbp_1", "D setup_rising rise"),
    ("flip-flop hold",             "sg13g2_dfrbp_1", "D hold_rising rise"),
    ("clock to output",            "sg13g2_dfrbp_1", "CLK to outputs"),
    ("recovery",                   "sg13g2_dfrbp_1", "RESET_B recovery_rising rise"),
    ("removal, preceding cycle",   "sg13g2_dfrbp_1", "RESET_B removal_rising rise"),
    ("asynchronous pulse",         "sg13g2_dfrbp_1", "RESET_B min_pulse_width fall"),
    ("clock pulse",                "sg13g2_dfrbp_1", "CLK min_pulse_width rise"),
    ("latch setup",                "sg13g2_dlhq_1",  "D setup_falling rise"),
    ("latch hold",                 "sg13g2_dlhq_1",  "D hold_falling fall"),
    ("clock-gate enable",          "sg13g2_slgcp_1", "GATE setup_rising rise"),
    ("clock-gate disable",         "sg13g2_slgcp_1", "GATE setup_rising fall"),
    ("twice-capturing",            "sg13g2_dfrbp_1", "D setup_rising rise"),
]
TWICE = "twice-capturing"


class CostError(RuntimeError):
    pass


@dataclass
class Way:
    """One engine's run of an entry."""

    transients: int = 0
    cpu: float = 0.0
    values: dict = field(default_factory=dict)
    error: str | None = None


@dataclass
class Measured:
    kind: str
    cell: str
    name: str
    point: tuple
    options: str
    constraint: bool
    ways: dict

    def change(self):
        """Largest change of any value between the two ways, in ps."""
        batch, session = self.ways["batch"].values, self.ways["session"].values
        if set(batch) != set(session):
            raise CostError(f"{self.cell} {self.name}: the two ways measured different values")
        return max((abs(batch[k] - session[k]) for k in batch), default=0.0)


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

_engines = {}


def _start(base, spiceinit, corner):
    folder = Path(base) / f"worker{os.getpid()}"
    for engine in ENGINES:
        _engines[engine] = Simulator(folder / engine, spiceinit, corner, engine=engine)


def both_ways(tasks, first):
    """The entry's tasks run by each engine in turn, first as given, on this worker."""
    order = ENGINES if first == "batch" else tuple(reversed(ENGINES))
    found = {}
    for engine in order:
        simulator = _engines[engine]
        transients, cpu = simulator.transients, simulator.cpu_seconds
        way = Way()
        try:
            way.values = values_of(tasks, [function(simulator, *arguments)
                                           for function, arguments in tasks])
        except (SimulationError, CostError) as error:
            way.error = str(error).splitlines()[0]
        way.transients = simulator.transients - transients
        way.cpu = simulator.cpu_seconds - cpu
        found[engine] = way
    return found


def values_of(tasks, results):
    """Every value an entry's tasks measured, in ps, by name."""
    flat = {}
    for index, ((function, _), result) in enumerate(zip(tasks, results)):
        if isinstance(result, dict) and "error" in result:
            raise CostError(result["error"].splitlines()[0])
        if function is twice_task:
            flat[f"{index} passed"] = float(result["passed"])
            for group in ("delays", "relaxed"):
                for output, value in result[group].items():
                    if value is not None:
                        flat[f"{index} {group} {output}"] = value * 1e3
        elif function is constraint_task:
            for name in ("value", "pass_fail", "pushout"):
                if result.get(name) is not None:
                    flat[f"{index} {name}"] = result[name] * 1e3
        else:
            for output, edges in result.items():
                for edge, (delay, slew) in edges.items():
                    flat[f"{index} {output} cell_{edge}"] = delay * 1e12
                    flat[f"{index} {output} {edge}_transition"] = slew * 1e12
    return flat


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

def committed(cell):
    """The context, committed tables, criteria and behaviour of a cell; writes nothing."""
    committed_library(cell)
    ctx = context(cell)
    tables = read_tables(library_path(ctx, committed=True))
    return ctx, tables, read_criteria(criteria_path(ctx)), discover(ctx)


def entry_tasks(kind, cell, name, options_kind="nominal"):
    """The tasks of one entry at its table's middle grid point, warm from the committed
    criteria, the point, and whether it is a constraint."""
    ctx, tables, criteria, behaviour = committed(cell)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    deck_options(options_kind))
    found = [f for f in families(behaviour, recipe, ctx.header) if f.name == name]
    if not found:
        raise CostError(f"{cell} has no family {name!r}")
    family = found[0]
    address = next(iter(family.tables.values()))
    if address not in tables:
        raise CostError(f"{cell} {name}: no committed table")
    axes = tables[address].axes()
    point = tuple(axis[len(axis) // 2] for axis in axes)
    if kind == TWICE:
        entries = criteria.get(name, {})
        if point not in entries:
            raise CostError(f"{cell} {name}: the committed criteria lack {point}")
        pushout = entries[point][1]
        return ctx, [(twice_task, (recipe, family.check) + point + (pushout,))], point, True
    if family.kind == "delay":
        grid = Grid([list(a) for a in axes], table_keys=list(family.tables))
        tasks = [task for point in _grid_points(axes) for task in family.tasks(point, grid)]
        return ctx, tasks, point, False
    grid = Grid([[p] for p in point], table_keys=list(family.tables),
                warm=warm_from(criteria.get(name, {})))
    return ctx, family.tasks(point, grid), point, True


def _grid_points(axes):
    return [(x, y) for x in axes[0] for y in axes[1]]


def precision_tasks(cell):
    """Every constraint entry of the precision study's points at the nominal, corners and
    residual options, on the characterised netlist."""
    from jigsaw.precision import study_points

    ctx, tables, criteria, behaviour = committed(cell)
    jobs = []
    for options_kind in ("nominal", "corners", "residual"):
        recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner,
                        ctx.header, deck_options(options_kind))
        for family in families(behaviour, recipe, ctx.header):
            if family.kind == "delay":
                continue
            grid = Grid([list(a) for a in family.axes], table_keys=list(family.tables),
                        warm=warm_from(criteria.get(family.name, {})))
            for label, point in study_points(ctx).items():
                point = tuple(point) if len(family.axes) == 2 else tuple(point[:1])
                jobs.append((f"precision {label}", family.name, point, options_kind,
                             family.tasks(point, grid)))
    return ctx, jobs


# ------------------------------------------------------------------------------
# Benchmark
# ------------------------------------------------------------------------------

def benchmark(cell, command, precision=False, rows=ROWS, report=REPORT):
    """Each entry run the present way (batch) and the new way (session), interleaved on
    the same worker, the order alternating from one entry to the next."""
    began = time.time()
    jobs = []
    for kind, entry_cell, name in ENTRIES:
        ctx, tasks, point, constraint = entry_tasks(kind, entry_cell, name)
        jobs.append((kind, entry_cell, name, point, "nominal", constraint, tasks))
    if precision:
        ctx, found = precision_tasks(cell)
        jobs += [(kind, cell, name, point, options_kind, True, tasks)
                 for kind, name, point, options_kind, tasks in found]
    base = ctx.build / "runs" / "cost"
    executor = ProcessPoolExecutor(max_workers=workers(), initializer=_start,
                                   initargs=(str(base), str(ctx.kit.spiceinit), ctx.corner))
    with executor:
        futures = [executor.submit(both_ways, tasks, ENGINES[index % 2])
                   for index, (*_, tasks) in enumerate(jobs)]
        measured = [Measured(kind, entry_cell, name, point, options_kind, constraint, future.result())
                    for (kind, entry_cell, name, point, options_kind, constraint, _), future
                    in zip(jobs, futures)]
    write_rows(rows, measured, command, workers(), time.time() - began)
    summary = summarise(*read_rows(rows))
    write_report(report, summary, rows)
    return summary


# ------------------------------------------------------------------------------
# Rows and figures
# ------------------------------------------------------------------------------

COLUMNS = ["kind", "cell", "family", "point_ps", "options", "constraint", "batch_transients",
           "batch_cpu_s", "session_transients", "session_cpu_s", "change_ps", "error"]


@dataclass
class Row:
    kind: str
    cell: str
    family: str
    point: str
    options: str
    constraint: bool
    transients: dict
    cpu: dict
    change: float | None
    error: str


HEADER = re.compile(r"^# generated by jigsaw-corners \((?P<command>.+)\) with (?P<cores>\d+) workers in "
                    r"(?P<minutes>[0-9.]+) minutes; CPU in seconds, changes in ps$")


def write_rows(path, measured, command, cores, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by jigsaw-corners ({command}) with {cores} workers in "
                     f"{seconds / 60:.1f} minutes; CPU in seconds, changes in ps\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for entry in measured:
            errors = [f"{engine}: {way.error}" for engine, way in entry.ways.items() if way.error]
            change = "" if errors else f"{entry.change():.4f}"
            writer.writerow([entry.kind, entry.cell, entry.name,
                             " ".join(f"{x * 1e3:.1f}" for x in entry.point), entry.options,
                             int(entry.constraint),
                             entry.ways["batch"].transients, f"{entry.ways['batch'].cpu:.2f}",
                             entry.ways["session"].transients, f"{entry.ways['session'].cpu:.2f}",
                             change, "; ".join(errors)])


def read_rows(path):
    """The rows of a benchmark and the run that made them."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    text = path.read_text()
    made = HEADER.match(text.splitlines()[0]) if text else None
    if made is None:
        raise CostError(f"{path} does not name the run that made it on its first line")
    run = {"command": made["command"], "cores": int(made["cores"]),
           "seconds": float(made["minutes"]) * 60}
    rows = [r for r in csv.reader(text.splitlines()[1:]) if r]
    if not rows or rows[0] != COLUMNS:
        raise CostError(f"{path} has no header row of the benchmark's columns")
    found = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise CostError(f"{path}: row {number} has {len(row)} fields, not {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, row))
        try:
            if fields["constraint"] not in ("0", "1"):
                raise ValueError(fields["constraint"])
            transients = {e: int(fields[f"{e}_transients"]) for e in ENGINES}
            cpu = {e: float(fields[f"{e}_cpu_s"]) for e in ENGINES}
            change = None if fields["change_ps"] == "" else float(fields["change_ps"])
        except ValueError:
            raise CostError(f"{path}: row {number} cannot be read") from None
        if change is None and not fields["error"]:
            raise CostError(f"{path}: row {number} has neither a change nor an error")
        if any(value <= 0 for value in cpu.values()) and not fields["error"]:
            raise CostError(f"{path}: row {number} has no CPU time")
        found.append(Row(fields["kind"], fields["cell"], fields["family"], fields["point_ps"],
                         fields["options"], fields["constraint"] == "1", transients, cpu, change,
                         fields["error"]))
    if not found:
        raise CostError(f"{path} holds no entry")
    return found, run


def summarise(rows, run):
    """CPU and transients a constraint entry and a delay point of the fixed list, each
    way, the ratio of the session's CPU to the batch's, and the largest change."""
    failed = [r for r in rows if r.error]
    fixed = [r for r in rows if not r.kind.startswith("precision") and not r.error]
    summary = dict(run, failed=failed, rows=rows)
    for label, chosen in (("constraint", [r for r in fixed if r.constraint and r.kind != TWICE]),
                          ("delay", [r for r in fixed if not r.constraint])):
        if not chosen:
            raise CostError(f"the benchmark rows hold no {label} entry")
        batch = sum(r.cpu["batch"] for r in chosen)
        session = sum(r.cpu["session"] for r in chosen)

        # A delay point is one transient, and a delay entry holds every point of its table
        count = len(chosen) if label == "constraint" else sum(r.transients["batch"] for r in chosen)
        summary[label] = {
            "entries": count,
            "cpu": {"batch": batch / count, "session": session / count},
            "transients": {e: sum(r.transients[e] for r in chosen) / count for e in ENGINES},
            "ratio": session / batch,
        }
    summary["change"] = max((r.change for r in rows if r.change is not None), default=None)
    summary["precision"] = [r for r in rows if r.kind.startswith("precision")]
    return summary


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def write_report(path, summary, rows_path):
    constraint, delay = summary["constraint"], summary["delay"]
    lines = [
        "# Cost of a transient",
        "",
        f"Made by `{summary['command']}` with {summary['cores']} workers in "
        f"{summary['seconds'] / 60:.1f} minutes. Every figure below is recomputed from "
        f"`{_shown(rows_path)}`.",
        "",
        "## 1 Engines",
        "",
        "The batch engine starts `ngspice -b` once a deck and runs every deck to its stop time, "
        "as the builds before the session engine did. The session engine keeps one server of the shared library "
        "`libngspice.so` a worker, loads a circuit once, changes only the sources and loads that "
        "differ from the last deck with `alter`, and runs every deck in a child forked from the "
        "server. Every source of a constraint search gets a point of its own level at each time "
        "where a waveform of the search's offset range has a corner before the two ends of the "
        "range part, so every probe of the search steps alike up to the last such corner. The "
        "first probe runs whole and shows how many time points come before that corner; the "
        "server then runs its own transient for exactly that many points and holds it there, "
        "a point that ngspice placed a rounding error short of the corner counting as the "
        "corner, and every later probe resumes from it in a child of its own. A deck that the "
        "session stops on a time step too small runs once more as the batch engine runs it. "
        f"Both ways round every probe's offset to the same {method()['constraint']['offset_grid_fs']:g} "
        "fs grid. A probe whose outputs must "
        "stay put ends once an output leaves its band, because its verdict is then decided. A "
        "delay deck ends once every output holds its final level after the last input edge, and "
        "an output already there when the stop arms makes the run go on to its stop time. A "
        "constraint probe whose outputs must change runs to its window's end, because near the "
        "boundary of a hold or a pulse width an output can reach its final level and leave it "
        "again, so no earlier point decides its verdict. "
        "Each entry ran both ways on the same worker, one after the other, the first way "
        "alternating from entry to entry.",
        "",
        "## 2 Fixed list",
        "",
        "The table below gives the mean CPU-seconds of ngspice and the mean transients of a constraint "
        "entry and of a delay point, at the nominal options.",
        "",
        "| Item | Count | Batch CPU-s | Session CPU-s | Ratio | Batch transients | Session transients |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, found in (("constraint entry", constraint), ("delay point", delay)):
        lines.append(f"| {label} | {found['entries']} | {found['cpu']['batch']:.2f} | "
                     f"{found['cpu']['session']:.2f} | {found['ratio']:.3f} | "
                     f"{found['transients']['batch']:.1f} | {found['transients']['session']:.1f} |")
    change = summary["change"]
    lines += ["", "The largest change of any value between the two ways is "
              + ("not known, because no entry ran both ways" if change is None else f"{change:.4f} ps")
              + ". The entries are listed below.", "",
              "| Kind | Cell | Entry | Slews ps | Batch CPU-s | Session CPU-s | Ratio | Transients | Change ps |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in summary["rows"]:
        if row.kind.startswith("precision"):
            continue
        lines.append(_entry_line(row))
    precision = summary["precision"]
    if precision:
        lines += ["", "## 3 Precision study entries", "",
                  "Every constraint entry of the precision study's points (the corners' slew pair, the "
                  "residual's second point and the flat entry) ran both ways at each kind of deck "
                  "options. The table below gives, for each kind, the searches, the CPU ratio and the "
                  "largest change.", "",
                  "| Options | Searches | Batch CPU-s | Session CPU-s | Ratio | Largest change ps | Failed |",
                  "|---|---|---|---|---|---|---|"]
        for options_kind in ("nominal", "corners", "residual"):
            chosen = [r for r in precision if r.options == options_kind]
            done = [r for r in chosen if not r.error]
            if not chosen:
                continue
            batch = sum(r.cpu["batch"] for r in done)
            session = sum(r.cpu["session"] for r in done)
            largest = max((r.change for r in done), default=None)
            lines.append(f"| {options_kind} | {len(chosen)} | {batch:.1f} | {session:.1f} | "
                         f"{session / batch if batch else float('nan'):.3f} | "
                         f"{'' if largest is None else f'{largest:.4f}'} | {len(chosen) - len(done)} |")
    if summary["failed"]:
        lines += ["", "## 4 Failed entries", "",
                  "The entries below failed in one way or both, so no change is known for them.", "",
                  "| Kind | Cell | Entry | Options | Error |", "|---|---|---|---|---|"]
        for row in summary["failed"]:
            lines.append(f"| {row.kind} | {row.cell} | {row.family} | {row.options} | {row.error} |")
    Path(path).write_text("\n".join(lines) + "\n")


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def _entry_line(row):
    ratio = row.cpu["session"] / row.cpu["batch"] if row.cpu["batch"] else float("nan")
    change = "" if row.change is None else f"{row.change:.4f}"
    return (f"| {row.kind} | {row.cell} | {row.family} | {row.point} | {row.cpu['batch']:.2f} | "
            f"{row.cpu['session']:.2f} | {ratio:.3f} | {row.transients['batch']} / "
            f"{row.transients['session']} | {change} |")


def from_rows(rows, report=REPORT):
    """The report written again from recorded rows, with no simulation."""
    summary = summarise(*read_rows(rows))
    write_report(report, summary, Path(rows).resolve())
    return summary
