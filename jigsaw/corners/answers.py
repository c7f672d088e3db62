# ------------------------------------------------------------------------------
# answers.py   Does CD flip the limiting pin: reports/corners.md from the committed rows
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from jigsaw import ROOT
from jigsaw.config import accuracy, method
from jigsaw.corners import CornerError
from jigsaw.corners.pairs import COMPETING, answer, competing_tables
from jigsaw.corners.study import (closest_of, closest_rows, inside_of, read_rows, run_closest,
                                  set_up)
from jigsaw.liberty import read_tables
from jigsaw.workspace import committed_library, context

WORDS = {"setup": "setup or recovery", "hold": "hold or removal"}


@dataclass
class Row:
    """One cell, kind and pair. answer is None where one pin alone constrains the kind."""

    cell: str
    kept: int
    share: float
    kind: str
    where: str
    pair: tuple
    entries: list
    answer: object
    run: str
    transients: int = 0
    seconds: float = 0.0
    cores: int = 0
    left_out: list = field(default_factory=list)


def _cost(summary, setting):
    """Transients at the nominal point, the vertices and the face centres, the run's seconds and
    workers."""
    kinds = {p.name: p.kind for p in setting.points}
    spent = sum(n for name, n in summary["spent"].items() if kinds.get(name) != "interior")
    return {"transients": spent, "seconds": summary["seconds"], "cores": summary["cores"]}


def _run(summary):
    return (f"`{summary['command']}`, {summary['cores']} workers, {summary['seconds'] / 60:.0f} min, "
            f"{sum(summary['spent'].values())} transients")


def cell_rows(cell):
    """The Rows of one cell from its committed rows, at the reference pair and at each kind's
    closest pair. Missing rows, a failed search or a missing value fail the cell."""
    path = ROOT / "reports" / f"{cell}_corners.csv"
    if not path.is_file():
        raise CornerError(f"no corner rows at {path.relative_to(ROOT)}")
    setting = set_up(context(cell), inside_of(cell))
    kept, share = setting.found.kept, float(setting.found.shares[:setting.found.kept].sum())
    summary = read_rows(path, cell, "", setting)
    pair = tuple(method()["corners"]["reference_slews_ns"])
    found = []
    for name in COMPETING:
        entries = sorted({a.name for a in summary["values"].get("nominal", {}) if a.kind in COMPETING[name]})
        found.append(Row(cell, kept, share, name, "reference", pair, entries,
                         answer(summary["values"], summary["failed"], setting.points, name), _run(summary),
                         **_cost(summary, setting)))
    tables = read_tables(committed_library(cell))
    for row in found:
        committed = {a.name for a in competing_tables(tables, COMPETING[row.kind])}
        row.left_out = [name for name in row.entries if name not in committed]
    for name in COMPETING:
        closest = closest_of(cell, name, tables)
        if closest is None:
            continue
        rows = closest_rows(cell, name)
        if not rows.is_file():
            raise CornerError(f"no rows of the closest {name} pair at {rows.relative_to(ROOT)}")
        near = run_closest(cell, "", name, rows=rows, setting=setting, closest=closest)
        found.append(Row(cell, kept, share, name, "closest", closest.pair,
                         [a.name for a in closest.entries], near["answer"], _run(near), **_cost(near, setting)))
    return found


def _ps(value):
    return f"{value * 1e3:+.2f}"


def run_numbers(rows):
    """{(cell, run): number} in the order the rows first name each run."""
    numbers = {}
    for row in rows:
        numbers.setdefault((row.cell, row.run), len(numbers) + 1)
    return numbers


def table_lines(rows):
    numbers = run_numbers(rows)
    lines = ["| Cell | n | Share | Kind | Pair | Constrained, related (ps) | Limiting pin at nominal | "
             "Runner-up | Margin at nominal (ps) | Points where another pin limits | Smallest margin (ps) | "
             "At | Run |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        head = (f"| {row.cell} | {row.kept} | {row.share:.1%} | {WORDS[row.kind]} | {row.where} | "
                f"{row.pair[0] * 1e3:.1f}, {row.pair[1] * 1e3:.1f} | ")
        run = numbers[(row.cell, row.run)]
        found = row.answer
        if found is None or found.runner is None:
            pin = "" if found is None else found.leader
            lines.append(head + f"{pin} | none, one pin | | | | | {run} |")
            continue
        at, low = found.smallest
        changed = ", ".join(found.flipped) if found.flipped else "none"
        lines.append(head + f"{found.leader} | {found.runner} | {_ps(found.nominal_margin)} | {changed} | "
                     f"{_ps(low)} | {at} | {run} |")
    return lines


def answer_lines(rows):
    """One sentence a cell: where another pin limits, or the smallest margin over its pairs."""
    lines = []
    for cell in dict.fromkeys(row.cell for row in rows):
        own = [r for r in rows if r.cell == cell and r.answer is not None and r.answer.runner is not None]
        if not own:
            lines.append(f"- {cell}: one pin alone constrains setup and one hold, so no other pin can limit it.")
            continue
        flips = [r for r in own if r.answer.flipped]
        if flips:
            words = "; ".join(f"{WORDS[r.kind]} at the {r.where} pair, "
                              f"{' or '.join(sorted(set(r.answer.takers.values())))} over "
                              f"{r.answer.leader} at {len(r.answer.flipped)} of "
                              f"{len(r.answer.margins)} points, by up to {-r.answer.smallest[1] * 1e3:.2f} ps"
                              for r in flips)
            lines.append(f"- {cell}: yes, CD flips the limiting pin: {words}.")
            continue
        low = min(own, key=lambda r: r.answer.smallest[1])
        lines.append(f"- {cell}: no point of the study flips it; the smallest margin is "
                     f"{_ps(low.answer.smallest[1])} ps, {low.answer.leader} over the other pins of "
                     f"{WORDS[low.kind]} at {low.answer.smallest[0]}, at the {low.where} pair.")
    return lines


def write_answers(path, cells, command):
    """reports/corners.md for the cells, written only once the rows of every cell have been
    read; a cell that cannot be answered fails the command, named with its cause."""
    rows = []
    for cell in cells:
        try:
            rows += cell_rows(cell)
        except CornerError as error:
            raise CornerError(f"{cell}: {error}") from None
    window = method()["corners"]["closest_window_ps"]
    resolution = accuracy()["constraints"]["resolution_ps"]
    lines = ["# Does CD flip the limiting pin?", "",
             f"Generated by jigsaw-corners (`{command}`) from the committed corner rows of each cell, "
             "with no simulation; each row's run is listed below the table.", "",
             "Setup and recovery entries to the cell's clock edge compete, and so do hold and removal "
             "entries; for the latches the edge is the closing edge and for the clock gate the rising "
             "edge. Checks between two asynchronous pins and pulse widths are in each cell's report but "
             "do not compete. A pin's value is its largest entry, so the two side states of a scan "
             "select, and a pin's rise and fall entries, count once. The margin at a point is the value "
             "of nominal's limiting pin less the largest value of any other pin there: below zero, "
             "another pin limits. It is taken at the nominal point, the vertices and the face centres.",
             "",
             "The reference pair is the one slew pair of `spec/method.toml` `[corners]`, where every "
             "entry is run. The closest pair of a kind is the index point of the committed nominal "
             "tables, over the index points of the competing tables, where the two leading pins are "
             f"closest; there the study runs every entry within {window:g} ps of the leader and the "
             "runner-up's leading entry. A cell whose kind has one constrained pin has no runner-up and "
             "no closest pair. Each entry is searched to a resolution of "
             f"{resolution:g} ps, so a margin within {2 * resolution:g} ps of zero does not tell which "
             "pin limits.", ""]
    lines += ["## Answer", ""] + answer_lines(rows) + [""]
    lines += ["## Margins at each pair", ""] + table_lines(rows) + [""]
    absent = [(row.cell, name) for row in rows for name in row.left_out]
    if absent:
        lines += ["These entries were run at the reference pair but have no table in the committed "
                  "library, so they take no part in the choice of a closest pair: "
                  + ", ".join(f"{name} of {cell}" for cell, name in absent) + ".", ""]
    lines += ["## Runs", "", "Each run's transients and wall time, as its rows record them. Discovery's "
              "few transients are not counted.", ""]
    lines += [f"{number}. {cell}: {run}" for (cell, run), number in run_numbers(rows).items()]
    lines += [""] + cost_lines(rows)
    path.write_text("\n".join(lines))
    return rows


def cost_lines(rows):
    """Transients and worker-hours of the reference and closest runs, each run counted once,
    the interior points left out."""
    runs = {}
    for row in rows:
        runs[(row.cell, row.run)] = row
    lines = []
    for where in ("reference", "closest"):
        chosen = [r for r in runs.values() if r.where == where]
        if not chosen:
            continue
        transients = sum(r.transients for r in chosen)
        hours = sum(r.seconds * r.cores for r in chosen) / 3600
        runs_word = f"{len(chosen)} run" + ("s" if len(chosen) != 1 else "")
        lines.append(f"At the {where} pairs, {runs_word} took {transients} transients at their "
                     f"nominal points, vertices and face centres, and {hours:.1f} worker-hours in all.")
    if lines:
        lines = [" ".join(lines) + " Worker-hours include the interior points of the cells that have "
                 "them, whose transients each cell's report gives.", ""]
    return lines
