# ------------------------------------------------------------------------------
# pulse_history.py   Asynchronous pulse width against the hold before it
# ------------------------------------------------------------------------------

import argparse
import json
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from jigsaw import ROOT
from jigsaw.characterise import NS, PS, Recipe, families
from jigsaw.config import method, options as deck_options
from jigsaw.grid import Grid
from jigsaw.sim import SimulationError, Simulator, workers
from jigsaw.workspace import context, criteria_path, discover, read_criteria, warm_from

SPACINGS_NS = (0.75, 3.0, 30.0)
REFERENCE_NS = 0.75
BUILD = ROOT / "build" / "pulse_history"
REPORT = ROOT / "reports" / "reset_pulse_history.md"

# Shifts below this are solver noise, not history
NOISE_PS = 0.1


@dataclass(frozen=True)
class SpacedRecipe(Recipe):
    """A recipe whose benches place the asynchronous pulse a set time after the clock
    returns to idle; None keeps the bench's own spacing."""

    spacing: float | None = None

    def bench(self):
        bench = super().bench()
        if self.spacing is not None:
            bench.pulse_spacing = self.spacing
        return bench


@dataclass
class Row:
    cell: str
    pin: str
    slew: float
    spacing: float
    own: bool
    pass_fail: float | None = None
    pushout: float | None = None
    written: float | None = None
    transients: int = 0
    error: str | None = None
    ramp: float | None = None


def own_spacing(bench, slew):
    """The bench's own spacing in ns, the same at every slew."""
    return bench.pulse_spacing / NS


def pulse_families(behaviour, recipe, header, pins=None):
    """min_pulse_width families of the asynchronous pins, with the pins asked for."""
    chosen = []
    for family in families(behaviour, recipe, header):
        pin = family.check.get("pin")
        if family.kind != "pulse" or behaviour.classes[pin].kind != "async":
            continue
        if pins and pin not in pins:
            continue
        chosen.append(family)
    return chosen


def slews(header):
    return (method()["delay"]["slew_min_ns"], float(header.default_max_transition))


def measure(cell, pins=None, spacings=SPACINGS_NS, build=BUILD):
    """Rows of each asynchronous pulse width of the cell at the smallest and largest
    slews, at the bench's own spacing and each asked one."""
    ctx = context(cell, build=build)
    behaviour = discover(ctx)
    criteria = read_criteria(criteria_path(ctx)) if criteria_path(ctx).is_file() else {}
    base = SpacedRecipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner,
                        ctx.header, deck_options("nominal"))
    bench = base.bench()

    # One search a spacing, slew and pin
    jobs = []
    for spacing in (None,) + tuple(spacings):
        recipe = replace(base, spacing=None if spacing is None else spacing * NS)
        for family in pulse_families(behaviour, recipe, ctx.header, pins):
            pin = family.check["pin"]
            for slew in slews(ctx.header):
                grid = Grid([[slew]], table_keys=list(family.tables),
                            warm=warm_from(criteria.get(family.name, {})))
                (task,) = family.tasks((slew,), grid)
                row = Row(cell, pin, slew, own_spacing(bench, slew) if spacing is None else spacing,
                          spacing is None, ramp=bench.full(slew * NS) / NS)
                folder = build / "runs" / cell / f"{pin}_{slew:g}ns_{_label(row)}"
                jobs.append((row, folder, task))
    if not jobs:
        raise SystemExit(f"{cell} has no asynchronous min_pulse_width among {pins or 'its pins'}")

    # Each search in its own thread and folder, one ngspice run at a time
    def run(job):
        row, folder, (function, arguments) = job
        simulator = Simulator(folder, ctx.kit.spiceinit, ctx.corner)
        try:
            found = function(simulator, *arguments)
        except SimulationError as error:
            found = {"error": str(error)}
        row.transients = simulator.transients
        if "error" in found:
            row.error = found["error"]
            return row
        row.pass_fail, row.pushout, row.written = (found["pass_fail"], found["pushout"],
                                                   found["value"])
        return row

    with ThreadPoolExecutor(workers()) as threads:
        return list(threads.map(run, jobs))


def _label(row):
    return "own" if row.own else f"{row.spacing:g}ns"


# ------------------------------------------------------------------------------
# Shifts and the governing history
# ------------------------------------------------------------------------------

def groups(rows):
    found = {}
    for row in rows:
        found.setdefault((row.cell, row.pin, row.slew), []).append(row)
    return found


def widest(rows):
    """The row whose history needs the widest pulse; the earlier row wins a tie."""
    solved = [r for r in rows if r.written is not None]
    if not solved:
        return None
    return max(solved, key=lambda r: r.written)


def shifts(rows, reference=REFERENCE_NS):
    """Per pin and slew: the reference row, the widest row and the largest move of the
    written value from the reference, signed, in ns. The bench's own spacing is left out."""
    result = {}
    for key, members in groups(rows).items():
        asked = [r for r in members if not r.own and r.written is not None]
        base = next((r for r in asked if r.spacing == reference), None)
        if base is None or len(asked) < 2:
            continue
        moves = [r.written - base.written for r in asked if r is not base]
        result[key] = (base, widest(asked), max(moves, key=abs))
    return result


def verdict(rows, reference=REFERENCE_NS):
    """One sentence on the history to write from, or that the shift is noise."""
    found = shifts(rows, reference)
    if not found:
        return "No pin and slew was solved at two spacings or more, so no history is chosen."
    (cell, pin, slew), (base, top, shift) = max(found.items(), key=lambda item: abs(item[1][2]))
    where = f"{cell} {pin} at {slew * 1e3:.1f} ps of slew"
    if abs(shift) * 1e3 < NOISE_PS:
        return (f"Every shift from the {reference:g} ns history is below {NOISE_PS:g} ps; the "
                f"largest is {shift * 1e3:+.2f} ps, {where}.")
    sentence = (f"The largest shift from the {reference:g} ns history is {shift * 1e3:+.2f} ps, "
                f"{where}, where the {top.spacing:g} ns history needs the wider pulse "
                f"({top.written * 1e3:.2f} ps).")
    spacings = {entry[1].spacing for entry in found.values()}
    if len(found) > 1 and len(spacings) == 1:
        sentence += (f" At every pin and slew the {spacings.pop():g} ns history needs the "
                     "widest pulse.")
    return sentence


# ------------------------------------------------------------------------------
# Records and report
# ------------------------------------------------------------------------------

def record_path(cell, build=BUILD):
    return Path(build) / f"{cell}.json"


def save(cell, rows, command, seconds, build=BUILD):
    path = record_path(cell, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "command": command, "seconds": seconds,
                                "rows": [asdict(r) for r in rows]}, indent=1))
    return path


def load(cell, build=BUILD):
    found = json.loads(record_path(cell, build).read_text())
    return found, [Row(**r) for r in found["rows"]]


def _ps(value):
    return "" if value is None else f"{value * 1e3:.2f}"


def _own(rows):
    """The bench's own spacing at the smallest and largest slews among the rows, in ns."""
    found = {r.slew: r.spacing for r in rows if r.own}
    return (found[min(found)], found[max(found)]) if found else None


def report_text(records):
    """The report from records of (cell, command, seconds, rows)."""
    rows = [r for record in records for r in record["rows"]]
    options = deck_options("nominal")
    own = _own(rows)
    own = "" if own is None else (f", which is {own[0]:.2f} ns at the smallest slew and "
                                  f"{own[1]:.2f} ns at the largest")
    lines = [
        "# Asynchronous pulse width after a long hold",
        "",
        "## 1. Bench",
        "",
        "The min_pulse_width deck of an asynchronous pin stores the state that the pin does not "
        "force with one clock pulse and then pulses the pin. The spacing is the time from the "
        "clock's return to idle to the pulse's leading 50 % point. The bench itself places the "
        "pulse half a settling time and one full ramp after that return" + own + ". Each search "
        "here runs as the library build "
        "runs it, pass-fail and pushout from the committed criteria, with the nominal options "
        f"of spec/method.toml (.option {options.spice}, a largest step of "
        f"{options.constraint_step / PS:g} ps).",
        "",
        "## 2. Measured boundaries",
        "",
        "The table below gives both criteria and the written value, the larger of the two, at "
        "each slew and spacing; the rows marked own are at the bench's own spacing. Times are "
        "in ps except the spacing.",
        "",
        "| Cell | Pin | Slew (ps) | Spacing (ns) | Pass-fail | Pushout | Written | Transients |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in sorted(rows, key=lambda r: (r.cell, r.pin, r.slew, r.spacing)):
        spacing = f"{row.spacing:.2f} (own)" if row.own else f"{row.spacing:g}"
        if row.error:
            lines.append(f"| {row.cell} | {row.pin} | {row.slew * 1e3:.1f} | {spacing} | "
                         f"failed: {row.error} | | | {row.transients} |")
            continue
        lines.append(f"| {row.cell} | {row.pin} | {row.slew * 1e3:.1f} | {spacing} | "
                     f"{_ps(row.pass_fail)} | {_ps(row.pushout)} | {_ps(row.written)} | "
                     f"{row.transients} |")

    early = sorted({(r.slew, r.ramp, r.spacing) for r in rows
                    if r.ramp is not None and r.spacing < r.ramp / 2})
    for slew in sorted({e[0] for e in early}):
        ramp = next(e[1] for e in early if e[0] == slew)
        spacings = " and ".join(f"{e[2]:g}" for e in early if e[0] == slew)
        lines += ["", f"At {slew * 1e3:.1f} ps of slew the pin's full ramp lasts {ramp:.2f} ns, "
                  f"so at a spacing of {spacings} ns it begins before the clock pulse that stores "
                  "the state has ended."]

    lines += ["", f"## 3. Shift from the {REFERENCE_NS:g} ns history", "",
              f"The table below sets each written value at {REFERENCE_NS:g} ns beside the "
              "spacing that needs the widest pulse and the largest move from it among the asked "
              "spacings.", "",
              f"| Cell | Pin | Slew (ps) | Written at {REFERENCE_NS:g} ns | Widest at (ns) | "
              "Written there | Largest shift (ps) | Widest less own (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    owned = {(r.cell, r.pin, r.slew): r for r in rows if r.own and r.written is not None}
    for key, (base, top, shift) in sorted(shifts(rows).items()):
        cell, pin, slew = key
        over = "" if key not in owned else f"{(top.written - owned[key].written) * 1e3:+.2f}"
        lines.append(f"| {cell} | {pin} | {slew * 1e3:.1f} | {_ps(base.written)} | "
                     f"{top.spacing:g} | {_ps(top.written)} | {shift * 1e3:+.2f} | {over} |")
    lines += ["", verdict(rows), "", "## 4. Commands", "",
              "The records were made by these commands; the wall time is that of their searches, "
              "discovery included.", "", "| Command | Cells | Wall time (s) |", "|---|---|---|"]
    commands = {}
    for record in records:
        commands.setdefault(record["command"], []).append(record)
    for command, made in commands.items():
        lines.append(f"| `{command}` | {', '.join(r['cell'] for r in made)} | "
                     f"{sum(r['seconds'] for r in made):.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw.pulse_history")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--pins", nargs="+", help="asynchronous pins; all of them if left out")
    parser.add_argument("--reuse", action="store_true",
                        help="take a cell's record in build/pulse_history where there is one")
    parser.add_argument("--report", default=str(REPORT))
    arguments = parser.parse_args(argv)
    command = "python -m jigsaw.pulse_history " + shlex.join(sys.argv[1:] if argv is None else argv)

    records = []
    for cell in arguments.cells:
        if arguments.reuse and record_path(cell).is_file():
            found, rows = load(cell)
            records.append(dict(found, rows=rows))
            continue
        began = time.time()
        rows = measure(cell, arguments.pins)
        seconds = time.time() - began
        save(cell, rows, command, seconds)
        records.append({"cell": cell, "command": command, "seconds": seconds, "rows": rows})
        print(f"{cell}: {len(rows)} searches in {seconds:.0f} s", flush=True)

    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(report_text(records))
    print(verdict([r for record in records for r in record["rows"]]))


if __name__ == "__main__":
    main()
