# ------------------------------------------------------------------------------
# report.py   Short Markdown reports of a build
# ------------------------------------------------------------------------------

import platform
import re
from pathlib import Path

import numpy as np

from jigsaw import ROOT
from jigsaw.arc_compare import reason as explained_reason
from jigsaw.compare import CORNER, median_line
from jigsaw.config import accuracy
from jigsaw.grid import final_midpoints
from jigsaw.kit import Kit


def _unseen_rows(summary):
    rows = []
    for name, (errors, transients) in summary["unseen"].items():
        for key, entry in errors.items():
            rows.append(f"| {name} | {' '.join(map(str, key))} | {entry.error * 1e3:.2f} | "
                        f"{100 * entry.error / max(abs(entry.direct), 1e-12):.2f} | {entry.worst:.2f} | "
                        f"{'pass' if entry.passed else 'miss'} |")
    return rows


def entry_mean(outcomes):
    """Transients of the constraint tables over their distinct searched points."""
    constraint = [o for o in outcomes if o.grid is not None and o.family.kind != "delay"]
    points = sum(len(set(o.grid.values) | set(o.grid.checked)) for o in constraint)
    transients = sum(o.transients for o in constraint)
    return transients, points


def _constraint_rows(outcomes):
    rows = []
    for outcome in outcomes:
        if outcome.grid is None or outcome.family.kind == "delay":
            continue
        entries = list(outcome.grid.values.values()) + list(outcome.grid.checked.values())
        counts = [e["transients"] for e in entries]
        split = " / ".join(f"{np.mean([e.get('probes', {}).get(step, 0) for e in entries]):.1f}"
                           for step in ("relaxed", "pushout", "pass_fail"))
        gaps = [1e3 * (e["pushout"] - e["pass_fail"]) for e in outcome.grid.values.values()
                if e["pushout"] is not None]
        governed = sum(1 for e in outcome.grid.values.values()
                       if e["pushout"] is not None and e["pushout"] >= e["pass_fail"])
        criterion = "pass-fail only" if not gaps else f"pushout {governed} of {len(outcome.grid.values)}"
        gap = "" if not gaps else f"{min(gaps):.1f} to {max(gaps):.1f}"
        rows.append(f"| {outcome.family.name} | {'x'.join(str(len(a)) for a in outcome.grid.axes)} | "
                    f"{criterion} | {gap} | {np.mean(counts):.1f} | {split} | {max(counts):.1f} |")
    return rows


def _table_rows(outcomes):
    bounds = accuracy()["unseen"]
    rows = []
    for outcome in outcomes:
        grid = outcome.grid
        size = "failed" if grid is None else "x".join(str(len(a)) for a in grid.axes)
        first = max((w for number, _, w in outcome.midpoints if number == 0), default=0.0)
        final = "" if grid is None else \
            f"{max(final_midpoints(grid, bounds['error_pct'], bounds['error_ps']), default=0.0):.2f}"
        rows.append(f"| {outcome.family.name} | {size} | {len(grid.inserted) if grid else ''} | "
                    f"{first:.2f} | {final} | {outcome.transients} | {outcome.error or ''} |")
    return rows


def _previous_rows(outcomes, previous):
    """Largest change of each constraint table from the previous build, at the points both ran."""
    rows = []
    for outcome in outcomes:
        if outcome.grid is None or outcome.family.kind == "delay":
            continue
        before = previous.get(outcome.family.name, {})
        changes = []
        for point, entry in outcome.grid.values.items():
            key = min(before, key=lambda p: sum(abs(a - b) for a, b in zip(p, point)), default=None)
            if key is None or any(abs(a - b) > 1e-6 * b for a, b in zip(key, point)):
                continue
            old = max(v for v in before[key] if v is not None)
            new = max(v for v in (entry["pass_fail"], entry["pushout"]) if v is not None)
            changes.append((abs(new - old) * 1e3, point, old * 1e3, new * 1e3))
        if not changes:
            rows.append(f"| {outcome.family.name} | 0 | | | |")
            continue
        size, point, old, new = max(changes)
        where = ", ".join(f"{x * 1e3:.1f}" for x in point)
        rows.append(f"| {outcome.family.name} | {len(changes)} | {size:.2f} | {where} | "
                    f"{old:.2f} to {new:.2f} |")
    return rows


def _history_section(summary):
    history = summary.get("history")
    if not history:
        return []
    lines = [
        "## 3 History",
        "",
        "Each search deck holds one edge that stores the start state before the test edge. The table",
        "below searches the first index point of each table again with a capture cycle before that",
        "edge. The shift is the value with the cycle less the value without, in ps.",
        "",
        "| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |",
        "|---|---|---|---|---|",
    ]
    notes = []
    for (name, point), runs in history.items():
        alone, after = runs[0], runs[1]
        shifts = [f"{(after[key] - alone[key]) * 1e3:.2f}" if alone[key] is not None else ""
                  for key in ("pass_fail", "pushout")]
        written = "preceding cycle" if runs["written"] else "start state alone"
        where = ", ".join(f"{x * 1e3:.1f}" for x in point)
        lines.append(f"| {name} | {where} | {shifts[0]} | {shifts[1]} | {written} |")
        notes += _history_note(name, alone, after, runs["written"])
    lines.append("")
    if notes:
        lines += ["Shifts above 0.1 ps, where the written history decides the value:", ""] + notes
    else:
        lines.append("No shift exceeds 0.1 ps, so the start state alone serves every table.")
    lines.append("")
    return lines


def _history_note(name, alone, after, written):
    """A line for a table whose written value moves by more than 0.1 ps with a preceding
    cycle, saying whether its written history gives the larger, safer value."""
    value_alone, value_after = alone["value"], after["value"]
    shift = (value_after - value_alone) * 1e3
    if abs(shift) <= 0.1:
        return []
    kept, other = (value_after, value_alone) if written else (value_alone, value_after)
    history = "a preceding cycle" if written else "the start state alone"
    if kept >= other:
        return [f"- {name}: a preceding cycle moves the written value by {shift:+.2f} ps; it is written "
                f"from {history}, the larger value."]
    return [f"- {name}: a preceding cycle moves the written value by {shift:+.2f} ps; it is written "
            f"from {history}, {(other - kept) * 1e3:.2f} ps below the larger value."]


def _previous_section(summary):
    lines = []
    for previous in (summary.get("baseline"), summary.get("previous")):
        if previous:
            lines += _change_section(summary, previous)
    return lines


def _change_section(summary, previous):
    return [
        f"The table below compares each constraint table with {previous['title']} "
        f"({previous['source']}), at the index points that both builds ran. The change is that of",
        "the value written to the Liberty, the larger of the two criteria.",
        "",
        "| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |",
        "|---|---|---|---|---|",
        *_previous_rows(summary["outcomes"], previous["criteria"]),
        "",
    ]


def median_source(cell, written):
    """The Liberty that the kit-median paragraph names for a build that wrote its own."""
    committed = ROOT / "liberty" / CORNER / f"{cell}.lib"
    # The build reads its own Liberty under build/, which is not committed. Where it has copied
    # that file to liberty/, name the committed one, so the paragraph is the one compare writes.
    if committed.is_file() and Path(written).read_bytes() == committed.read_bytes():
        return committed
    return Path(written)


def library_report(path, summary):
    cell = summary["cell"]
    written = summary.get("library", ROOT / "liberty" / CORNER / f"{cell}.lib")
    kit_line = median_line(cell, median_source(cell, written), Kit())
    ledger = summary["ledger"]
    outcomes = summary["outcomes"]
    transients = sum(o.transients for o in outcomes) + sum(ledger.values()) \
        + sum(t for _, t in summary["unseen"].values())
    lines = [
        f"# {summary['cell']} at slow_1p08V_125C",
        "",
        f"Made by `{summary['command']}` on {platform.node()} with {summary['cores']} "
        f"cores. It took {summary['seconds'] / 60:.1f} minutes and {transients} transients.",
        "",
        kit_line,
        "",
        "## 1 Tables",
        "",
        "Each family of tables below comes from the same decks. A midpoint error is the worst cell",
        "midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start",
        "grid (first round) and on the final grid.",
        "",
        "| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |",
        "|---|---|---|---|---|---|---|",
        *_table_rows(outcomes),
        "",
        "## 2 Constraint criteria",
        "",
        "The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout",
        "allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its",
        "own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and",
        "midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid",
        "point after an insertion counts in both roles.",
        "",
        "| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |",
        "|---|---|---|---|---|---|---|",
        *_constraint_rows(outcomes),
        "",
        "Over the whole build, the constraint tables ran {0} transients at {1} distinct points, "
        "{2:.2f} an entry.".format(*entry_mean(outcomes), entry_mean(outcomes)[0] / max(entry_mean(outcomes)[1], 1)),
        "",
        *_previous_section(summary),
        *_history_section(summary),
        "## 4 Unseen points",
        "",
        "Eight direct runs per table on the kit's own netlist file. A table passes where every error is",
        "within 5 % or 2 ps, the larger (a share of at most 1.00).",
        "",
        "| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |",
        "|---|---|---|---|---|---|",
        *_unseen_rows(summary),
        "",
        "## 5 Pin capacitance",
        "",
        "Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.",
        "",
        "| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |",
        "|---|---|---|---|---|",
    ]
    for pin, value in summary["capacitance"].items():
        lines.append(f"| {pin} | {value['rise'] * 1e3:.3f} | {value['fall'] * 1e3:.3f} | "
                     f"{value['rise_range'][0] * 1e3:.3f} to {value['rise_range'][1] * 1e3:.3f} | "
                     f"{value['fall_range'][0] * 1e3:.3f} to {value['fall_range'][1] * 1e3:.3f} |")
    lines += ["", "## 6 Left out", ""]
    if summary.get("record") is not None:
        lines += [f"A table is written only where every midpoint of its final grid and every unseen point "
                  f"lies within the bound; `{Path(summary['record']).relative_to(ROOT)}` holds each of "
                  f"those points.", ""]
    if summary["misses"]:
        lines += ["These tables are not in the written library.", ""]
        lines += [f"- {name}: {reason}" for name, reason in summary["misses"]]
    else:
        lines.append("Every table passed and is in the written library.")
    lines += ["", "## 7 Transients by step", "", "| Step | Transients |", "|---|---|"]
    steps = dict(ledger)
    steps["delay tables"] = sum(o.transients for o in outcomes if o.family.kind == "delay")
    steps["constraint tables"] = sum(o.transients for o in outcomes if o.family.kind != "delay")
    steps["unseen points"] = sum(t for _, t in summary["unseen"].values())
    for step, count in steps.items():
        lines.append(f"| {step} | {count} |")
    lines.append(f"| all | {transients} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def families_report(path, summary):
    """Delay families built afresh into a committed Liberty."""
    lines = [
        f"# {summary['cell']} delay families at slow_1p08V_125C",
        "",
        f"Made by `{summary['command']}` on {platform.node()} with "
        f"{summary['cores']} cores. It took {summary['seconds'] / 60:.1f} "
        f"minutes and {summary['transients']} transients. Only these families were built again, and "
        f"the other tables of the cell stay as its report gives them.",
        "",
        "## 1 Tables",
        "",
        "A midpoint error is the worst cell midpoint against bilinear interpolation, as a share of the",
        "unseen-point bound, on the start grid (first round) and on the final grid.",
        "",
        "| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |",
        "|---|---|---|---|---|---|---|",
        *_table_rows(summary["outcomes"]),
        "",
        "## 2 Unseen points",
        "",
        "Eight direct runs per table on the kit's own netlist file, each in the side state of its table.",
        "",
        "| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |",
        "|---|---|---|---|---|---|",
        *_unseen_rows(summary),
        "",
        "## 3 Left out",
        "",
    ]
    misses = summary["misses"]
    lines += [f"- {name}: {reason}" for name, reason in misses] if misses else ["None."]
    Path(path).write_text("\n".join(lines) + "\n")


def sample_report(path, summary):
    lines = [
        f"# CI sample of {summary['cell']}",
        "",
        f"Made by `{summary['command']}` in {summary['seconds'] / 60:.1f} minutes.",
        "",
        "| Step | Transients |",
        "|---|---|",
        *[f"| {k} | {v} |" for k, v in summary["spent"].items()],
        "",
        "| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |",
        "|---|---|---|---|---|---|",
        *_unseen_rows(summary),
        "",
        "| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |",
        "|---|---|---|---|---|---|---|",
        *_constraint_rows(summary["outcomes"]),
        "",
    ]
    lines += [f"- failure: {f}" for f in summary["failures"]] or ["No failure."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Arcs against the kit
# ------------------------------------------------------------------------------

KIND_NAMES = {"async": "asynchronous", "gated_clock": "gated clock", "edge_clock": "edge clock",
              "level_enable": "level enable", "data": "data", "scan_select": "scan select"}


def _class_text(cls):
    text = KIND_NAMES[cls.kind]
    if cls.kind == "async":
        forced = ", ".join(f"{output}={value}" for output, value in cls.forces.items())
        return f"{text}, active {'high' if cls.active else 'low'}, forces {forced}"
    if cls.kind == "edge_clock":
        return f"{text}, {'rising' if cls.active else 'falling'}"
    if cls.kind in ("level_enable", "gated_clock"):
        return f"{text}, open {'high' if cls.active else 'low'}"
    return text


def _side(pair):
    if pair is None:
        return "absent"
    sense, when = pair
    parts = [sense or "no sense"] + ([f"when {when}"] if when else [])
    return ", ".join(parts)


def arcs_report(path, command, behaviours, result):
    transients = sum(b.transients for b in behaviours.values())
    lines = [
        "# Discovered arcs against the kit's",
        "",
        f"Made by `{command}` from the discovery records of `python -m jigsaw discover`, which ran "
        f"{transients} ngspice transients on the kit's plain netlists at slow_1p08V_125C. The kit's "
        "slow_1p08V_125C Liberty was read in place for its arcs alone.",
        "",
        "## 1 Pin classes",
        "",
        "Each input below took the first class whose experiment it fitted.",
        "",
        "| Cell | Pin | Class | Group | Next state | Transients |",
        "|---|---|---|---|---|---|",
    ]
    for cell, behaviour in behaviours.items():
        for pin, cls in behaviour.classes.items():
            next_state = behaviour.next_state.replace("|", "\\|")
            lines.append(f"| {cell} | {pin} | {_class_text(cls)} | {behaviour.group} | "
                         f"`{next_state}` | {behaviour.transients} |")
    notes = [f"- {cell}: {note}" for cell, b in behaviours.items() for note in b.notes]
    if notes:
        lines += ["", "Inputs that the function treats alike are told apart by name only:", ""] + notes

    lines += [
        "",
        "## 2 Arc counts",
        "",
        "An arc is compared by pin, related pin, timing type, timing sense and when.",
        "",
        "| Cell | Own arcs | Kit arcs | Equal |",
        "|---|---|---|---|",
    ]
    for cell, (own, kit, equal) in result["counts"].items():
        lines.append(f"| {cell} | {own} | {kit} | {equal} |")

    lines += [
        "",
        "## 3 Differences",
        "",
        "Every difference is listed. An explained one carries the reason from "
        "`spec/kit_arc_differences.toml`.",
        "",
        "| Cell | Difference | Pin | Related pin | Timing type | Kit | Own | Reason |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for difference in result["differences"]:
        reason = explained_reason(result["explained"], difference) or "**unexplained**"
        lines.append(f"| {difference.cell} | {difference.kind} | {difference.pin} | "
                     f"{difference.related_pin} | {difference.timing_type} | {_side(difference.kit)} | "
                     f"{_side(difference.own)} | {reason} |")
    if not result["differences"]:
        lines.append("| none | | | | | | | |")
    if result["stale"]:
        lines += ["", "These explanations match no difference any more:", ""]
        lines += [f"- {d.text()}" for d in result["stale"]]

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def rebuild_report(path, summary):
    bounds = accuracy()["unseen"]
    lines = [f"# Rebuilt constraint tables of {summary['cell']}", "",
             f"Made by `{summary['command']}` in {summary['seconds'] / 60:.1f} minutes and "
             f"{summary['transients']} transients, warm from the committed criteria on the committed grid.",
             f"Each entry is compared with the committed table; the bound is {bounds['error_pct']} % "
             f"or {bounds['error_ps']} ps, the larger.", "",
             "| Table | Slews (ps) | Committed (ps) | Rebuilt (ps) | Change (ps) | Share of bound |",
             "|---|---|---|---|---|---|"]
    for name, rows in summary["comparisons"]:
        smallest = min(rows, key=lambda r: r[2])
        for share, change, point, old, new in [rows[0], smallest]:
            slews = ", ".join(f"{x * 1e3:.1f}" for x in point)
            lines.append(f"| {name} | {slews} | {old * 1e3:.2f} | {new * 1e3:.2f} | "
                         f"{change * 1e3:+.2f} | {share:.2f} |")
    lines += ["", "Each table gives its worst entry, then its entry at the smallest slews."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Unseen points and kit medians over cells
# ------------------------------------------------------------------------------

class ReportError(ValueError):
    pass


def read_unseen_section(path):
    """(family, table, error_ps, error_pct, share, result) rows of section 4 of a cell's report."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("## 4 Unseen points")
    except ValueError:
        raise ReportError(f"{path} has no section 4 Unseen points") from None
    rows, header = [], False
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] == "Family":
            header = True
            continue
        if set(line) <= set("|-"):
            continue
        if len(cells) != 6 or cells[5] not in ("pass", "miss"):
            raise ReportError(f"{path}: cannot read the unseen-point row {line!r}")
        try:
            rows.append((cells[0], cells[1], float(cells[2]), float(cells[3]), float(cells[4]), cells[5]))
        except ValueError:
            raise ReportError(f"{path}: cannot read the unseen-point row {line!r}") from None
    if not header or not rows:
        raise ReportError(f"{path}: section 4 holds no unseen-point table")
    return rows


BUILD_LINE = re.compile(r"^Made by `(?P<command>[^`]+)` on \S+ with (?P<cores>\d+) cores\. It took "
                        r"(?P<minutes>[0-9.]+) minutes and (?P<transients>\d+) transients\.$")


def read_build_line(path):
    """(command, cores, minutes, transients) from the first paragraph of a cell's report."""
    for line in Path(path).read_text().splitlines()[:6]:
        found = BUILD_LINE.match(line)
        if found:
            return (found["command"], int(found["cores"]), float(found["minutes"]),
                    int(found["transients"]))
    raise ReportError(f"{path} does not say which build made it, in how long and with how many transients")


def read_left_out(path):
    """The tables that section 6 of a cell's report lists as left out, by their lines."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("## 6 Left out")
    except ValueError:
        raise ReportError(f"{path} has no section 6 Left out") from None
    listed, whole = [], False
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("- "):
            listed.append(line[2:])
        whole = whole or line == "Every table passed and is in the written library."
    if whole == bool(listed):
        raise ReportError(f"{path}: section 6 neither lists tables nor says that every table passed")
    return listed


def kit_medians(path):
    """Per cell, the median relative error of signoff's reference entries, in %, for the
    delay and slew tables and for the constraints apart: {cell: (plain, constraints, count)}."""
    import csv

    constraint_types = ("setup", "hold", "recovery", "removal", "min_pulse_width", "non_seq")
    errors = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"cell", "timing_type", "own_ps", "kit_ps"} <= set(reader.fieldnames):
            raise ReportError(f"{path} lacks the columns cell, timing_type, own_ps and kit_ps")
        for row in reader:
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: cannot read the row {row}") from None
            if kit == 0:
                continue
            kind = "constraints" if row["timing_type"].startswith(constraint_types) else "plain"
            errors.setdefault(row["cell"], {}).setdefault(kind, []).append(abs(own - kit) / abs(kit) * 100)
    if not errors:
        raise ReportError(f"{path} holds no entry")
    return {cell: (float(np.median(found["plain"])) if found.get("plain") else None,
                   float(np.median(found["constraints"])) if found.get("constraints") else None,
                   len(found.get("plain", [])))
            for cell, found in errors.items()}


def unseen_points_report(path, cells, reports, reference, command):
    """Worst unseen-point error per table and per cell, with each cell's kit median."""
    if not Path(reference).is_file():
        raise ReportError(f"{reference} is missing; run signoff run signoff/jigsaw.toml first")
    for cell in cells:
        if not (Path(reports) / f"{cell}.md").is_file():
            raise ReportError(f"{cell} has no report at {Path(reports) / f'{cell}.md'}")
    medians = kit_medians(reference)
    lines = [
        "# Unseen points and kit medians of the characterised cells",
        "",
        f"Made by `{command}` from section 4 of each cell's report in `reports/`, which its full build",
        f"wrote, and from signoff's reference entries in `{reference}`, which the last `signoff run` wrote.",
        "A share is the error over the bound, 5 % or 2 ps, the larger; at most 1.00 passes. A table",
        "that misses is left out of the written library and stands on `signoff/pending` by name.",
        "Each cell's kit median is taken over signoff's reference entries of that cell. signoff",
        "judges the delays and slews; constraints, whose definitions differ from the kit's, are",
        "given apart and are not judged.",
        "",
        "## 1 Per cell",
        "",
        "| Cell | Tables | Left out | Worst share | Worst table | Worst share written | Kit median, delays and slews (%) | Kit entries | Kit median, constraints (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    per_table, builds = [], []
    for cell in cells:
        rows = read_unseen_section(Path(reports) / f"{cell}.md")
        builds.append((cell,) + read_build_line(Path(reports) / f"{cell}.md"))
        worst = max(rows, key=lambda r: r[4])
        plain, constraints, count = medians.get(cell, (None, None, 0))
        if plain is None:
            raise ReportError(f"{reference} holds no delay or slew entry of {cell}")
        written = [r[4] for r in rows if r[5] == "pass"]
        left_out = read_left_out(Path(reports) / f"{cell}.md")
        lines.append(f"| {cell} | {len(rows) + len(left_out) - (len(rows) - len(written))} | {len(left_out)} | {worst[4]:.2f} | "
                     f"{worst[0]}: {worst[1]} | {max(written, default=0.0):.2f} | {plain:.2f} | "
                     f"{count} | {'' if constraints is None else f'{constraints:.2f}'} |")
        per_table += [(cell,) + r for r in rows]
    lines += ["", "Each cell's full build, as the first line of its report gives it:", "",
              "| Cell | Build | Cores | Wall time (minutes) | Transients |", "|---|---|---|---|---|"]
    for cell, build, cores, minutes, transients in builds:
        lines.append(f"| {cell} | `{build}` | {cores} | {minutes:.1f} | {transients} |")
    lines += ["", "## 2 Per table", "",
              "| Cell | Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |",
              "|---|---|---|---|---|---|---|"]
    for cell, family, table, ps, pct, share, result in per_table:
        lines.append(f"| {cell} | {family} | {table} | {ps:.2f} | {pct:.2f} | {share:.2f} | {result} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
