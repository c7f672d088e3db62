# ------------------------------------------------------------------------------
# flow.py   Full library build and the CI sample
# ------------------------------------------------------------------------------

import csv
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jigsaw import ROOT
from jigsaw.arc_compare import differences, judge, kit_arcs, own_arcs, read_explained
from jigsaw.arcs import Behaviour
from jigsaw.characterise import (PF, Recipe, TableFailure, capacitance_task, constraint_task,
                                 evaluate, families, run_family)
from jigsaw.config import accuracy, method, options as deck_options
from jigsaw.grid import bound
from jigsaw.kit import Kit
from jigsaw.liberty import (CONSTRAINT_VARIABLES, PULSE_VARIABLES, library_text, read_cell,
                            read_tables, template, write_library)
from jigsaw.model import CellModel, Pin, Sequential, TestCell, TimingArc
from jigsaw.offgrid import outcome_rows, read_record, record_path, taken_out, verdicts, write_record
from jigsaw.report import families_report, library_report, rebuild_report, sample_report
from jigsaw.table import Table
from jigsaw.sim import workers as cores
from jigsaw.unseen import compare, draw
from jigsaw.workspace import (FlowError, committed_generator, committed_library, committed_options,
                              context, criteria_path, discover, library_path, pool, read_criteria,
                              warm_from)


# ------------------------------------------------------------------------------
# Running families and their unseen points
# ------------------------------------------------------------------------------

def run_all(workers, chosen, refined):
    with ThreadPoolExecutor(max(len(chosen), 1)) as threads:
        return list(threads.map(lambda f: run_family(workers, f, refined), chosen))


def unseen(workers, direct_families, outcomes):
    """Direct runs on the kit's own netlist file at eight points per table."""
    by_name = {f.name: f for f in direct_families}
    jobs = [(o, by_name[o.family.name]) for o in outcomes if o.grid is not None]
    results = {}
    with ThreadPoolExecutor(max(len(jobs), 1)) as threads:
        for name, found in zip([o.family.name for o, _ in jobs],
                               threads.map(lambda job: unseen_one(workers, *job), jobs)):
            results[name] = found
    return results


def unseen_one(workers, outcome, family):
    """(errors, transients) of one family's unseen points, run on the direct family."""
    count = accuracy()["unseen"]["points_per_table"]
    points = draw(outcome.grid.axes, count, family.name)
    ledger = type(outcome)(family)
    values = evaluate(workers, family, points, outcome.grid, ledger)
    tables = {key: outcome.grid.table(key) for key in family.tables}
    return compare(tables, values), ledger.transients


def run_with_unseen(workers, chosen, direct_families):
    """Each family refined and then checked at its unseen points in one thread, so that
    the unseen points of a finished family fill the cores that others leave idle.

    Returns the outcomes, the unseen checks by family and the error of each family
    whose unseen points failed to run.
    """
    by_name = {f.name: f for f in direct_families}

    def one(family):
        outcome = run_family(workers, family, refined=True)
        if outcome.grid is None:
            return outcome, None, None
        try:
            return outcome, unseen_one(workers, outcome, by_name[family.name]), None
        except TableFailure as error:
            return outcome, None, str(error)

    with ThreadPoolExecutor(max(len(chosen), 1)) as threads:
        found = list(threads.map(one, chosen))
    return ([o for o, _, _ in found], {o.family.name: c for o, c, _ in found if c is not None},
            {o.family.name: e for o, _, e in found if e is not None})


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def capacitances(workers, ctx, behaviour, recipe):
    """Charge over swing of each input, rise and fall, over the other inputs' states."""
    settings = method()["capacitance"]
    tasks, owners = [], []
    for pin in behaviour.inputs:
        others = [p for p in behaviour.inputs if p != pin]
        for choice in range(2 ** len(others)):
            levels = {p: (choice >> k) & 1 for k, p in enumerate(others)}
            tasks.append((capacitance_task, (recipe, pin, levels, settings["slew_ns"], settings["load_pf"])))
            owners.append(pin)
    found = {}
    transients = 0
    for pin, (value, error, count) in zip(owners, workers.run(tasks)):
        transients += count
        if error is not None:
            raise FlowError(f"{pin} capacitance: {error}")
        found.setdefault(pin, []).append(value)
    ctx.ledger["capacitance"] = transients
    result = {}
    for pin, values in found.items():
        rises = [v["rise"] / PF for v in values]
        falls = [v["fall"] / PF for v in values]
        result[pin] = {"rise": float(np.sqrt(min(rises) * max(rises))),
                       "fall": float(np.sqrt(min(falls) * max(falls))),
                       "rise_range": (min(rises), max(rises)), "fall_range": (min(falls), max(falls))}
    return result


# ------------------------------------------------------------------------------
# Cell model
# ------------------------------------------------------------------------------

def cell_model(ctx, behaviour, tables, caps):
    """The CellModel from the tables that passed; tables is {address: Table}."""
    arcs = {}
    for arc in behaviour.arcs:
        found = {address[4]: table for address, table in tables.items() if address[:4] == arc.key[:3] + (arc.when,)}
        if found:
            arcs[arc.key] = TimingArc(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when, found)
    pins = []
    for name in behaviour.inputs:
        cls = behaviour.classes[name]
        pin = Pin(name, "input", clock=cls.kind in ("edge_clock", "level_enable", "gated_clock"),
                  rise_capacitance=caps[name]["rise"], fall_capacitance=caps[name]["fall"],
                  max_transition=ctx.header.default_max_transition,
                  attributes=dict(behaviour.pin_attributes.get(name, {})))
        pin.arcs = [a for k, a in arcs.items() if k[0] == name]
        pins.append(pin)
    for name in behaviour.outputs:
        pin = Pin(name, "output", function=behaviour.function(name),
                  max_capacitance=ctx.header.default_max_capacitance,
                  attributes=dict(behaviour.pin_attributes.get(name, {})))
        pin.arcs = [a for k, a in arcs.items() if k[0] == name]
        pins.append(pin)
    model = CellModel(ctx.cell, ctx.kit.area(ctx.cell), pins, attributes=dict(behaviour.cell_attributes))
    sequential_groups(model, behaviour)
    return model


def sequential_groups(model, behaviour):
    """The ff, latch or statetable group, and the test cell of a scan flip-flop."""
    attributes = dict(behaviour.sequential)
    if behaviour.group == "statetable":
        node = attributes["internal_node"]
        model.sequential = Sequential("statetable", (attributes["input_nodes"], node),
                                      {"table": attributes["table"]})
        for pin in model.pins:
            if pin.direction == "output":
                pin.function = None
                pin.attributes = {"state_function": attributes["state_function"], **pin.attributes}
        model.pins.append(Pin(node, "internal"))
        return model

    model.sequential = Sequential(behaviour.group, ("IQ", "IQN"), attributes)
    if behaviour.test_cell is not None:
        signals = behaviour.test_cell["signal_type"]
        pins = [Pin(pin.name, pin.direction, function=pin.function,
                    attributes={"signal_type": signals[pin.name]} if pin.name in signals else {})
                for pin in model.pins]
        functional = dict(attributes, next_state=behaviour.test_cell["next_state"])
        model.test_cell = TestCell(pins, Sequential(behaviour.group, ("IQ", "IQN"), functional))
    return model


def baseline_path(ctx):
    """Criteria of an earlier build that a report compares with, where one is kept."""
    return ROOT / "reports" / "baseline" / f"{ctx.cell}_constraints.csv"


def write_criteria(path, outcomes):
    rows = []
    for outcome in outcomes:
        if outcome.grid is None or outcome.family.kind == "delay":
            continue
        for point, values in sorted(outcome.grid.values.items()):
            related = point[1] if len(point) > 1 else ""
            rows.append([outcome.family.name, f"{point[0]:.6g}", f"{related:.6g}" if related != "" else "",
                         f"{values['pass_fail']:.6f}",
                         "" if values["pushout"] is None else f"{values['pushout']:.6f}",
                         values["transients"]])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by jigsaw-corners (python -m jigsaw library); times in ns"])
        writer.writerow(["table", "constrained_slew", "related_slew", "pass_fail", "pushout", "transients"])
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Full build
# ------------------------------------------------------------------------------

def library(cell, command, copy=True):
    """Characterise a cell fully, write its Liberty and its reports."""
    began, count = time.time(), cores()
    ctx = context(cell)
    previous = None
    if criteria_path(ctx).is_file():
        previous = {"source": f"{criteria_path(ctx).relative_to(ROOT)} as it stood before this build",
                    "title": "the previous build's criteria file",
                    "criteria": read_criteria(criteria_path(ctx))}
    baseline = None
    if baseline_path(ctx).is_file():
        baseline = {"source": str(baseline_path(ctx).relative_to(ROOT)),
                    "title": "the baseline build's criteria, whose first line names it",
                    "criteria": read_criteria(baseline_path(ctx))}
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    deck_options("nominal"))
    direct = recipe.on(ctx.kit.spice)
    chosen = families(behaviour, recipe, ctx.header)
    for family in chosen:
        if family.kind != "delay" and previous is not None:
            family.warm = warm_from(previous["criteria"].get(family.name, {}))
    with pool(ctx, "library") as workers:
        outcomes, checks, failed = run_with_unseen(workers, chosen, families(behaviour, direct, ctx.header))
        caps = capacitances(workers, ctx, behaviour, recipe)
        history = history_shifts(workers, ctx, recipe, outcomes)

    tables, misses, rows = gated(outcomes, checks, failed)
    model = cell_model(ctx, behaviour, tables, caps)
    model.options = recipe.options
    path = library_path(ctx)
    write_library(path, model, ctx.header, ctx.corner.name, command)
    record = write_record(record_path(cell, ctx.build), command, rows)
    if copy:
        committed = library_path(ctx, committed=True)
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, committed)
        write_criteria(criteria_path(ctx), outcomes)
        record = write_record(record_path(cell), command, rows)
    summary = {"cell": cell, "command": command, "seconds": time.time() - began, "cores": count,
               "library": path,
               "ledger": dict(ctx.ledger), "misses": misses, "behaviour": behaviour,
               "outcomes": outcomes, "unseen": checks, "capacitance": caps, "previous": previous,
               "history": history, "baseline": baseline, "offgrid": rows, "record": record}
    library_report(ROOT / "reports" / f"{cell}.md", summary)
    return summary


def gated(outcomes, checks, failed):
    """({address: Table} of the tables that pass every off-grid point, [(name, reason)] of
    those left out, and the off-grid rows of the record)."""
    tables, misses, rows = {}, [], []
    for outcome in outcomes:
        found = outcome_rows(outcome, checks.get(outcome.family.name), failed.get(outcome.family.name))
        rows += found
        if outcome.grid is None:
            misses.append((outcome.family.name, outcome.error))
            continue
        left_out = taken_out(verdicts(found))
        for key, address in outcome.family.tables.items():
            if address in left_out:
                misses.append((f"{outcome.family.name}: {' '.join(map(str, key))}", left_out[address]))
            else:
                tables[address] = outcome.grid.table(key)
    return tables, misses, rows


# ------------------------------------------------------------------------------
# Delay families built afresh into the committed Liberty
# ------------------------------------------------------------------------------

def delay_families(cell, names, command):
    """Characterise delay families afresh, refined and gated as a full build does, and put
    their tables into the committed Liberty in place of every arc of the same pins, related
    pins and timing types. The other tables, the criteria and the cell report stay as they
    are; the off-grid record takes the new families' rows in place of their old ones."""
    began, count = time.time(), cores()
    ctx, committed, _, _, behaviour, recipe = committed_start(cell)

    # Read before any run, so that a garbled record stops the command early
    made_by, before = read_record(record_path(cell))
    chosen = [f for f in families(behaviour, recipe, ctx.header) if f.name in names]
    unknown = sorted(set(names) - {f.name for f in chosen})
    if unknown:
        raise FlowError(f"{cell} has no table family {unknown}")
    for family in chosen:
        if family.kind != "delay":
            raise FlowError(f"{family.name} is not a delay family")
    direct = [f for f in families(behaviour, recipe.on(ctx.kit.spice), ctx.header) if f.name in names]
    with pool(ctx, "families") as workers:
        outcomes, checks, failed = run_with_unseen(workers, chosen, direct)
    tables, misses, rows = gated(outcomes, checks, failed)

    kinds = {address[:3] for family in chosen for address in family.tables.values()}
    replace_arcs(committed, behaviour, kinds, tables)
    path = library_path(ctx)
    _, _, generator = committed_generator(cell)
    write_library(path, committed, ctx.header, ctx.corner.name, f"{generator}, families by {command}")
    shutil.copy(path, library_path(ctx, committed=True))

    kept = [row for row in before if row.family not in names]
    record = write_record(record_path(cell), f"{made_by}; {command}", kept + rows)
    summary = {"cell": cell, "command": command, "seconds": time.time() - began, "cores": count,
               "outcomes": outcomes,
               "unseen": checks, "misses": misses, "record": record,
               "transients": sum(o.transients for o in outcomes)
               + sum(spent for _, spent in checks.values()) + ctx.ledger["discovery"]}
    families_report(ROOT / "reports" / f"{cell}_families.md", summary)
    return summary


def replace_arcs(model, behaviour, kinds, tables):
    """Every arc of the kinds (pin, related pin, timing type) leaves the model, and the
    discovered arcs of those kinds come back with their tables; an arc with none stays out."""
    for pin in model.pins:
        pin.arcs = [a for a in pin.arcs if (pin.name, a.related_pin, a.timing_type) not in kinds]
    for arc in behaviour.arcs:
        if (arc.pin, arc.related_pin, arc.timing_type) not in kinds:
            continue
        found = {address[4]: table for address, table in tables.items()
                 if address[:4] == (arc.pin, arc.related_pin, arc.timing_type, arc.when)}
        if found:
            model.pin(arc.pin).arcs.append(
                TimingArc(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when, found))
    return model


def history_shifts(workers, ctx, recipe, outcomes):
    """Each setup, hold, recovery and removal table searched at its first index point
    with and without a preceding cycle, starting from the table's own value."""
    tasks, names, found = [], [], {}
    for outcome in outcomes:
        kind = outcome.family.check.get("kind")
        if outcome.grid is None or kind not in ("setup", "hold", "recovery", "removal"):
            continue
        point = outcome.grid.points()[0]
        entry = outcome.grid.values[point]
        start = (entry["pushout"], entry["pass_fail"], method()["constraint"]["near_step_ps"] * 1e-3,
                 None, None)
        for preceding in (0, 1):
            check = dict(outcome.family.check, preceding=preceding)
            tasks.append((constraint_task, (recipe, check) + tuple(point) + (start,)))
            names.append((outcome.family.name, point, preceding))
        found[(outcome.family.name, point)] = {"written": outcome.family.check.get("preceding", 0)}
    transients = 0
    for (name, point, preceding), (value, error, count) in zip(names, workers.run(tasks)):
        transients += count
        if error is not None or "error" in value:
            raise FlowError(f"{name} with preceding cycle {preceding}: {error or value['error']}")
        found[(name, point)][preceding] = value
    ctx.ledger["history"] = transients
    return found


# ------------------------------------------------------------------------------
# CI sample
# ------------------------------------------------------------------------------

SAMPLE = {"CLK to outputs": "ci_delay", "D setup_rising rise": "ci_constraint",
          "D hold_rising rise": "ci_constraint"}


def committed_start(cell):
    """What a warm rebuild on the committed grids needs: the context, the committed cell
    and its tables, its criteria, the cell's behaviour and the recipe of its decks.

    The built library of an earlier run is removed first, so that a check
    cannot pass it once this run has failed.
    """
    committed_library(cell)
    ctx = context(cell)
    library_path(ctx).unlink(missing_ok=True)
    committed_path = library_path(ctx, committed=True)
    committed = read_cell(committed_path)
    tables = read_tables(committed_path)
    criteria = read_criteria(criteria_path(ctx))
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    committed_options(ctx))
    return ctx, committed, tables, criteria, behaviour, recipe


def sample(cell, command, spots_only=False):
    """Rebuild the sample tables warm from the committed ones and check unseen points.

    With spots_only, only one grid point of every table is run again, the
    middle one of each axis, and written into the committed tables. Where a
    run fails, no library is written.
    """
    began = time.time()
    ctx, committed, tables, criteria, behaviour, recipe = committed_start(cell)
    direct = recipe.on(ctx.kit.spice)
    everything = families(behaviour, recipe, ctx.header)
    chosen = [] if spots_only else [f for f in everything if f.name in SAMPLE]
    if not spots_only and len(chosen) != len(SAMPLE):
        raise FlowError(f"discovery gave {[f.name for f in chosen]}, the sample needs {sorted(SAMPLE)}")
    for family in chosen:
        _require_committed(ctx, family, tables, "which the sample rebuilds")
    spots = [f for f in everything if f not in chosen
             and all(a in tables for a in f.tables.values())]
    if not spots and spots_only:
        raise FlowError(f"{cell}: no committed table to run again")
    for family in chosen + spots:
        table = tables[next(iter(family.tables.values()))]
        family.axes = table.axes()
        if family in spots:
            family.axes = [[axis[len(axis) // 2]] for axis in family.axes]
        if family.kind != "delay":
            family.warm = warm_from(criteria.get(family.name, {}))
    with pool(ctx, "sample") as workers:
        outcomes = run_all(workers, chosen + spots, refined=False)
        try:
            checks = unseen(workers, [f for f in families(behaviour, direct, ctx.header) if f.name in SAMPLE],
                            [o for o in outcomes if o.family in chosen])
        except TableFailure as error:
            raise FlowError(f"{cell}: no library written, an unseen point failed: {error}") from None
    failures = []
    spent = {"ci_discovery": ctx.ledger["discovery"]}
    for outcome in outcomes:
        step = f"ci_spot_{cell}" if spots_only else SAMPLE.get(outcome.family.name, "ci_spot")
        spent[step] = spent.get(step, 0) + outcome.transients
        if outcome.grid is None:
            failures.append(f"{outcome.family.name}: {outcome.error}")
            continue
        for key, address in outcome.family.tables.items():
            if outcome.family in chosen:
                _replace(committed, address, outcome.grid.table(key))
            else:
                point, values = next(iter(outcome.grid.values.items()))
                _replace(committed, address, _spot(tables[address], point, values[key]))
    if not spots_only:
        spent["ci_unseen"] = sum(t for _, t in checks.values())
    failures += over_budget(spent, method()["budget"])
    failures += unseen_misses(checks)
    failed = [o for o in outcomes if o.grid is None]
    if not failed:
        write_library(library_path(ctx), committed, ctx.header, ctx.corner.name, command)
    summary = {"cell": cell, "command": command, "seconds": time.time() - began, "spent": spent,
               "ledger": dict(ctx.ledger), "outcomes": outcomes, "unseen": checks, "failures": failures}
    sample_report(ctx.build / "reports" / f"{cell}_sample.md", summary)
    if failed:
        raise FlowError(f"{cell}: no library written, {len(failed)} of {len(outcomes)} families "
                        f"failed to run, first {failed[0].family.name}: {failed[0].error}")
    return summary


# ------------------------------------------------------------------------------
# One table rebuilt against the committed one
# ------------------------------------------------------------------------------

def rebuild(cell, names, command):
    """Rebuild constraint tables warm on their committed grids, and write the committed
    library with them in place to build/lib; the comparison goes to the report only."""
    began = time.time()
    ctx, committed, tables, criteria, behaviour, recipe = committed_start(cell)
    chosen = _constraint_families(ctx, behaviour, recipe, names)
    for family in chosen:
        _require_committed(ctx, family, tables, "so rebuild its smallest-slews row with --row")
        table = tables[next(iter(family.tables.values()))]
        family.axes = table.axes()
        family.warm = warm_from(criteria.get(family.name, {}))
    with pool(ctx, "rebuild") as workers:
        outcomes = run_all(workers, chosen, refined=False)
    comparisons = []
    for outcome in outcomes:
        if outcome.grid is None:
            raise FlowError(f"{outcome.family.name}: {outcome.error}")
        for key, address in outcome.family.tables.items():
            rebuilt = outcome.grid.table(key)
            comparisons.append((outcome.family.name, compare_table(tables[address], rebuilt)))
            _replace(committed, address, rebuilt)
    write_library(library_path(ctx), committed, ctx.header, ctx.corner.name, command)
    summary = {"cell": cell, "command": command, "seconds": time.time() - began,
               "transients": sum(o.transients for o in outcomes), "comparisons": comparisons}
    rebuild_report(rebuild_report_path(ctx), summary)
    return summary


def rebuild_report_path(ctx):
    return ctx.build / "reports" / f"{ctx.cell}_rebuild.md"


def _constraint_families(ctx, behaviour, recipe, names):
    chosen = [f for f in families(behaviour, recipe, ctx.header) if f.name in names]
    unknown = sorted(set(names) - {f.name for f in chosen})
    if unknown:
        raise FlowError(f"{ctx.cell} has no table family {unknown}")
    for family in chosen:
        if family.kind == "delay":
            raise FlowError(f"{family.name} is not a constraint table")
    return chosen


def _require_committed(ctx, family, tables, then):
    left_out = [a for a in family.tables.values() if a not in tables]
    if left_out:
        pin, related, timing_type, _, key = left_out[0]
        raise FlowError(f"{ctx.cell}: the committed library leaves out {family.name} ({pin} {key} "
                        f"of {timing_type} to {related}), {then}")


# ------------------------------------------------------------------------------
# Smallest-slews row of a table rebuilt against the criteria file
# ------------------------------------------------------------------------------

def rebuild_rows(cell, names, command):
    """Rebuild the smallest-slews row of constraint tables warm on the committed criteria's
    grid, and write a Liberty view of each row to build/views; the committed Liberty,
    which may leave the table out, is not read."""
    began = time.time()
    ctx = context(cell)
    for name in names:
        row_view_path(ctx, name).unlink(missing_ok=True)
    criteria, rows = _committed_rows(ctx, names)
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    committed_options(ctx))
    chosen = _constraint_families(ctx, behaviour, recipe, names)
    for family in chosen:
        points = sorted(rows[family.name], key=lambda p: p[1])
        family.axes = [[points[0][0]], [p[1] for p in points]]
        family.warm = warm_from(criteria[family.name])
    with pool(ctx, "rebuild") as workers:
        outcomes = run_all(workers, chosen, refined=False)
    for outcome in outcomes:
        if outcome.grid is None:
            raise FlowError(f"{outcome.family.name}: {outcome.error}")
    comparisons = []
    for outcome in outcomes:
        ((key, address),) = outcome.family.tables.items()
        rebuilt = {point: values[key] for point, values in outcome.grid.values.items()}
        comparisons.append((outcome.family.name, compare_entries(rows[outcome.family.name], rebuilt)))
        write_row_view(row_view_path(ctx, outcome.family.name), ctx, behaviour, address, rebuilt,
                       command, recipe.options)
    summary = {"cell": cell, "command": command, "seconds": time.time() - began,
               "transients": sum(o.transients for o in outcomes), "comparisons": comparisons}
    rebuild_report(rebuild_report_path(ctx), summary)
    return summary


def row_views(cell, names, command):
    """Write the committed Liberty view of each table's smallest-slews row from the
    criteria file to reports/views; only discovery runs."""
    ctx = context(cell)
    _, rows = _committed_rows(ctx, names)
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    committed_options(ctx))
    written = []
    for family in _constraint_families(ctx, behaviour, recipe, names):
        ((_, address),) = family.tables.items()
        path = row_view_path(ctx, family.name, committed=True)
        written.append(write_row_view(path, ctx, behaviour, address, rows[family.name],
                                      f"{command}, from {criteria_path(ctx).relative_to(ROOT)}",
                                      recipe.options))
    return written


def row_view_path(ctx, name, committed=False):
    base = ROOT / "reports" / "views" if committed else ctx.build / "views"
    return base / f"{ctx.cell}_{'_'.join(name.split())}_row.lib"


def _committed_rows(ctx, names):
    path = criteria_path(ctx)
    if not path.is_file():
        raise FlowError(f"{ctx.cell} has no criteria file at {path}")
    criteria = read_criteria(path)
    return criteria, {name: row_entries(criteria, name, path) for name in names}


def row_entries(criteria, name, source):
    """{(constrained, related): value} of a family's entries at its smallest constrained
    slew, each the larger of pass-fail and pushout, as the Liberty holds it."""
    entries = criteria.get(name)
    if not entries:
        raise FlowError(f"{source} has no entry of {name!r}")
    if any(len(point) != 2 for point in entries):
        raise FlowError(f"{name} has one index in {source}, so it has no row")
    smallest = min(point[0] for point in entries)
    row = {point: max(pass_fail, pass_fail if pushout is None else pushout)
           for point, (pass_fail, pushout) in entries.items() if point[0] == smallest}
    if len(row) < 2:
        raise FlowError(f"{source} holds one entry of {name!r} at its smallest slew, too few for a row")
    return row


def write_row_view(path, ctx, behaviour, address, entries, generator, options):
    """A one-cell Liberty of the row alone: the constrained pin with its one arc, a table
    over the related slews, and the related pin, naming the deck options of its runs."""
    pin, related, timing_type, when, key = address
    points = sorted(entries, key=lambda p: p[1])
    table = Table([p[1] for p in points], [entries[p] for p in points])
    clock = behaviour.classes[related].kind in ("edge_clock", "level_enable", "gated_clock")
    model = CellModel(ctx.cell, ctx.kit.area(ctx.cell),
                      [Pin(pin, "input", arcs=[TimingArc(related, timing_type, None, when, {key: table})]),
                       Pin(related, "input", clock=clock)], options=options)
    text = library_text(model, ctx.header, ctx.corner.name,
                        f"{generator}; the row at a {pin} slew of {points[0][0]:g} ns")

    # The writer takes a one-axis constraint table for a pulse width, over the constrained
    # slew; the row runs over the related slew, so its template is renamed and says so
    name, _ = template(key, table)
    wrong = f"variable_1 : {PULSE_VARIABLES[0]};"
    if text.count(wrong) != 1 or text.count(f"({name})") != 2:
        raise FlowError(f"the Liberty writer no longer gives the row of {pin} {timing_type} "
                        f"the template {name} over {PULSE_VARIABLES[0]}")
    text = text.replace(wrong, f"variable_1 : {CONSTRAINT_VARIABLES[1]};")
    text = text.replace(f"({name})", f"(constraint_row_{len(points)})")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def read_row_view(path, name, constrained):
    """{(constrained, related): value} of the row of a family in a view."""
    try:
        tables = read_tables(path)
    except ValueError as error:
        raise FlowError(f"{path}: {error}") from None
    addresses = _constraint_addresses(tables, name)
    if len(addresses) != 1 or tables[addresses[0]].index_2 is not None:
        raise FlowError(f"{path} holds no row of {name!r}")
    table = tables[addresses[0]]
    return {(constrained, float(x)): float(v) for x, v in zip(table.index_1, table.values)}


def compare_table(committed, rebuilt):
    """Each entry's change against the unseen-point bound, the worst first, as
    compare_entries gives it for two tables on one grid."""
    if committed.axes() != rebuilt.axes():
        raise FlowError("the rebuilt table has another grid than the committed one")
    return compare_entries(_entries(committed), _entries(rebuilt))


def compare_entries(committed, rebuilt):
    """Each entry's change against the unseen-point bound, the worst first.

    Both sides are {point: value} in ns. Returns (share, change_ns, point,
    committed_ns, rebuilt_ns) rows, share being the change over the larger of
    5 % of the committed value and 2 ps.
    """
    if set(committed) != set(rebuilt):
        raise FlowError("the rebuilt entries lie at other slews than the committed ones")
    bounds = accuracy()["unseen"]
    rows = []
    for point, old in committed.items():
        change = rebuilt[point] - old
        limit = bound(old, bounds["error_pct"], bounds["error_ps"])
        rows.append((abs(change) / limit, change, point, old, rebuilt[point]))
    return sorted(rows, key=lambda r: -r[0])


def _entries(table):
    axes = table.axes()
    return {tuple(axis[i] for axis, i in zip(axes, index)): float(table.values[index])
            for index in np.ndindex(table.values.shape)}


def compare_built(cell, names, row=False):
    """Lines for each entry of the named tables in build/lib that misses the committed
    table by more than the unseen-point bound; no simulation. With row, the rows in
    build/views are compared with the committed criteria file instead."""
    ctx = context(cell)
    if row:
        return _compare_rows(ctx, names)
    built_path, committed_path = library_path(ctx), library_path(ctx, committed=True)
    if not built_path.is_file():
        raise FlowError(f"{built_path} is missing; run the rebuild first")
    built, committed = read_tables(built_path), read_tables(committed_path)
    misses = []
    for name in names:
        addresses = _constraint_addresses(committed, name)
        if not addresses:
            raise FlowError(f"{committed_path} has no constraint table {name!r}")
        for address in addresses:
            if address not in built:
                raise FlowError(f"{built_path} has no table {address}")
            misses += _misses(name, compare_table(committed[address], built[address]))
    return misses


def _compare_rows(ctx, names):
    _, rows = _committed_rows(ctx, names)
    misses = []
    for name in names:
        path = row_view_path(ctx, name)
        if not path.is_file():
            raise FlowError(f"{path} is missing; run the rebuild with --row first")
        constrained = next(iter(rows[name]))[0]
        misses += _misses(name, compare_entries(rows[name], read_row_view(path, name, constrained)))
    return misses


def _misses(name, rows):
    lines = []
    for share, change, point, old, new in rows:
        if share > 1.0:
            slews = ", ".join(f"{x * 1e3:.1f}" for x in point)
            lines.append(f"{name} at slews {slews} ps: {old * 1e3:.2f} ps committed, "
                         f"{new * 1e3:.2f} ps rebuilt, {share:.2f} of the bound")
    return lines


def _constraint_addresses(tables, name):
    """Addresses of a family named 'PIN TIMING_TYPE EDGE', as the families name them."""
    words = name.split()
    if len(words) != 3:
        return []
    pin, timing_type, edge = words
    return [a for a in tables if a[0] == pin and a[2] == timing_type and a[4] == f"{edge}_constraint"]


def over_budget(spent, budget):
    """A line for each step that ran more transients than stated, or has no stated count."""
    lines = []
    for step, count in spent.items():
        if step not in budget:
            lines.append(f"step {step} has no transient count in spec/method.toml")
        elif count > budget[step]:
            lines.append(f"step {step} ran {count} transients, more than the {budget[step]} stated")
    return lines


def unseen_misses(checks):
    lines = []
    for name, (errors, _) in checks.items():
        if not errors:
            lines.append(f"{name}: no unseen point was compared")
        for key, entry in errors.items():
            if not entry.passed:
                lines.append(f"{name} {key}: unseen-point error {entry.error * 1e3:.2f} ps at "
                             f"{entry.point}, {entry.worst:.2f} of the bound")
    return lines


def _spot(table, point, value):
    """The committed table with one grid entry set to a fresh value."""
    values = np.array(table.values, dtype=float)
    index = tuple(list(axis).index(x) for axis, x in
                  zip(table.axes(), point))
    values[index] = value
    return Table(table.index_1, values, table.index_2)


def _replace(model, address, table):
    pin, related, timing_type, when, key = address
    for arc in model.pin(pin).arcs:
        if (arc.related_pin, arc.timing_type, arc.when) == (related, timing_type, when):
            arc.tables[key] = table
            return
    raise FlowError(f"the committed library has no arc {address[:4]}")


# ------------------------------------------------------------------------------
# Pin capacitance alone
# ------------------------------------------------------------------------------

def capacitance(cell, command):
    """Measure pin capacitance again and write it into the committed Liberty.

    Every table of the file is kept as it is; only the pins' capacitances change.
    """
    committed_library(cell)
    ctx = context(cell)
    committed_path = library_path(ctx, committed=True)
    model = read_cell(committed_path)
    behaviour = discover(ctx)
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.prepared, ctx.corner, ctx.header,
                    committed_options(ctx))
    with pool(ctx, "capacitance") as workers:
        caps = capacitances(workers, ctx, behaviour, recipe)
    for name, value in caps.items():
        pin = model.pin(name)
        pin.rise_capacitance, pin.fall_capacitance = value["rise"], value["fall"]
    generator = f"python -m jigsaw library {cell}, pin capacitance by {command}"
    write_library(committed_path, model, ctx.header, ctx.corner.name, generator)
    return caps


# ------------------------------------------------------------------------------
# Discovery of several cells and the arc comparison
# ------------------------------------------------------------------------------

def discovery_path(build, cell):
    return Path(build) / "discovery" / f"{cell}.json"


def discover_cells(cells, build=None):
    """Discovery of each cell, one ngspice run a thread, saved as a record."""
    build = Path(build or ROOT / "build")

    def run(cell):
        ctx = context(cell, build)
        behaviour = discover(ctx)
        path = discovery_path(build, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(behaviour.to_json())
        return cell, behaviour

    with ThreadPoolExecutor(min(len(cells), cores())) as threads:
        return dict(threads.map(run, cells))


def read_discovery(cells, build=None):
    build = Path(build or ROOT / "build")
    found = {}
    for cell in cells:
        path = discovery_path(build, cell)
        if not path.is_file():
            raise FlowError(f"{cell} has no discovery record at {path}; run discovery first")
        try:
            found[cell] = Behaviour.from_json(path.read_text())
        except ValueError as error:
            raise FlowError(f"{path}: {error}") from None
        if found[cell].cell != cell:
            raise FlowError(f"{path} holds the record of {found[cell].cell}, not {cell}")
    return found


def compare_arcs(behaviours, explained_path):
    """Differences of each cell's arcs from the kit's, with the unexplained and stale ones."""
    settings = method()["kit"]
    kit = Kit(settings["name"])
    found, counts = [], {}
    for cell, behaviour in behaviours.items():
        kit_set = kit_arcs(kit.kit_cell_text(cell, settings["corner"]), cell)
        own_set = own_arcs(behaviour)
        found += differences(cell, kit_set, own_set)
        counts[cell] = (len(own_set), len(kit_set), len(own_set & kit_set))
    explained = read_explained(explained_path)
    unexplained, stale = judge(found, explained, set(behaviours))
    return {"differences": found, "explained": explained, "unexplained": unexplained,
            "stale": stale, "counts": counts}


# ------------------------------------------------------------------------------
# Rewriting the committed Liberty
# ------------------------------------------------------------------------------

def rewrite(cell, command, options=None):
    """Write the committed Liberty again with the current writer, keeping every value.

    options names the deck options of a file built before the leading comment
    named them; a file that names other options is refused.
    """
    ctx, path, generator = committed_generator(cell)
    generator = generator.split(", rewritten by ")[0]
    model = read_cell(path)
    if options is not None:
        if model.options is not None and not model.options.same_as(options):
            raise FlowError(f"{path} names the deck options {model.options.spice!r} with steps of "
                            f"{model.options.delay_step / 1e-12:g} and "
                            f"{model.options.constraint_step / 1e-12:g} ps, not those given")
        model.options = options
    write_library(path, model, ctx.header, ctx.corner.name, f"{generator}, rewritten by {command}")
    return path

