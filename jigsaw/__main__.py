# ------------------------------------------------------------------------------
# __main__.py   Command line of the characteriser
# ------------------------------------------------------------------------------

import argparse
import logging
import shlex
import sys

from jigsaw import ROOT
from jigsaw.arc_compare import CompareError
from jigsaw.config import ConfigError, accuracy, method, options
from jigsaw.cost import CostError
from jigsaw.corners import CornerError
from jigsaw.residual import ResidualError
from jigsaw.discovery import DiscoveryError
from jigsaw.flow import (FlowError, capacitance, committed_library, compare_arcs, compare_built,
                         delay_families, discover_cells, library, over_budget, read_discovery,
                         rebuild, rebuild_rows, rewrite, row_views, sample)
from jigsaw.kit import KitError
from jigsaw.netlist import NetlistError
from jigsaw.paths import PATHS, REPORT, PathError
from jigsaw.precision import PrecisionError
from jigsaw.report import ReportError
from jigsaw.sim import SimulationError

EXPLAINED = ROOT / "spec" / "kit_arc_differences.toml"
KNOWN_ERRORS = (CompareError, ConfigError, DiscoveryError, FlowError, KitError, NetlistError,
                ReportError, SimulationError, PathError, PrecisionError, CornerError, ResidualError,
                CostError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jigsaw")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("library", help="characterise cells fully and write their Liberty")
    build.add_argument("cells", nargs="+")
    build.add_argument("--no-copy", action="store_true", help="leave liberty/ and reports/ alone")
    pins = commands.add_parser("capacitance", help="measure pin capacitance into the committed Liberty")
    pins.add_argument("cell")
    check = commands.add_parser("sample", help="rebuild the CI sample warm and check its unseen points")
    check.add_argument("cell")
    check.add_argument("--spots", action="store_true",
                       help="run one grid point of every table again, and no unseen point")
    cost = commands.add_parser("cost", help="run a fixed list of entries with the batch and the "
                               "session engine side by side and write reports/cost.md")
    cost.add_argument("cell", help="the cell whose precision-study entries --precision adds")
    cost.add_argument("--precision", action="store_true",
                      help="add every entry of the precision study at three kinds of options")
    cost.add_argument("--rows", help="write the report from recorded rows, with no simulation")
    find = commands.add_parser("discover", help="find pins, function and arcs of cells by simulation")
    find.add_argument("cells", nargs="+")
    find.add_argument("--budget", help="step of spec/method.toml [budget] that bounds the transients")
    arcs = commands.add_parser("arcs", help="compare discovered arcs with the kit's")
    arcs.add_argument("cells", nargs="+")
    arcs.add_argument("--report", default=str(ROOT / "build" / "reports" / "arcs_vs_kit.md"))
    again = commands.add_parser("rewrite", help="write the committed Liberty again with the current writer")
    again.add_argument("cell")
    again.add_argument("--options", help="kind of deck in spec/method.toml whose options built a "
                       "file that does not name them")
    anew = commands.add_parser("rebuild", help="rebuild constraint tables warm on their committed "
                               "grids into build/lib, and report their change")
    anew.add_argument("cell")
    anew.add_argument("tables", nargs="+", help="family names, as 'D setup_rising fall'")
    anew.add_argument("--row", action="store_true",
                      help="only the smallest-slews row, on the criteria file's grid, into build/views")
    fresh = commands.add_parser("families", help="build delay families afresh into the committed "
                                "Liberty, in place of their arcs")
    fresh.add_argument("cell")
    fresh.add_argument("families", nargs="+", help="family names, as 'RESET_B to outputs'")
    against = commands.add_parser("compare", help="fail where a table in build/lib misses the "
                                  "committed one by more than the unseen-point bound")
    against.add_argument("cell")
    against.add_argument("tables", nargs="+")
    against.add_argument("--row", action="store_true",
                         help="the rows in build/views against the committed criteria file")
    view = commands.add_parser("row-view", help="write the committed Liberty view of each table's "
                               "smallest-slews row from the criteria file into reports/views")
    view.add_argument("cell")
    view.add_argument("tables", nargs="+")
    seen = commands.add_parser("unseen-report", help="write reports/unseen_points.md from the cells' "
                               "reports and signoff's reference entries")
    seen.add_argument("cells", nargs="+")
    seen.add_argument("--reference", default="build/signoff/jigsaw/models/reference.slow_1p08V_125C.csv")
    between = commands.add_parser("offgrid", help="run the midpoints and unseen points of the committed "
                                  "tables on the kit's netlist into reports/offgrid/")
    between.add_argument("cells", nargs="+")
    gated = commands.add_parser("gate", help="write the committed Liberty again without the tables "
                                "that miss or failed their off-grid points")
    gated.add_argument("cells", nargs="+")

    # Boundary precision
    precise = commands.add_parser("precision", help="boundaries of every constraint of a cell at "
                                  "several simulator settings, into reports/boundary_precision.md")
    precise.add_argument("cell")
    precise.add_argument("--report", default=str(ROOT / "reports" / "boundary_precision.md"))
    precise.add_argument("--again", help="rows of an earlier run, whose searches without a value "
                         "run again while the others are kept")
    precise.add_argument("--rows", help="rows of earlier runs to write the report from, with no "
                         "simulation")

    # Systematic corners
    corner = commands.add_parser("corners", help="constraints and delays of a cell at its systematic "
                                 "gate-length corners, into reports/CELL_corners.md")
    corner.add_argument("cell")
    corner.add_argument("--rows", help="rows of an earlier run to write the report from, with no "
                        "simulation")
    corner.add_argument("--closest", choices=["setup", "hold"],
                        help="run only the entries of this kind near its leader, at the pair of the "
                             "committed tables where its two leading pins are closest, into "
                             "reports/CELL_corners_KIND_pair.csv")
    drawn = commands.add_parser("residual-generator", help="pooled correlation of layout neighbours "
                                "over the stated draws of the residual's length offsets")
    drawn.add_argument("cell")
    residual = commands.add_parser("residual", help="Monte Carlo of the random length residual at every "
                                   "vertex, its sensitivity sigma and the flip share, into "
                                   "reports/CELL_residual.md and its rows")
    residual.add_argument("cell")
    residual.add_argument("--rows", action="store_true",
                          help="only the report and open items, from the committed rows")
    residual.add_argument("--resume", action="store_true",
                          help="take the stages that build/residual/CELL/stages.pickle holds")
    redrawn = commands.add_parser("residual-recheck", help="the stated samples of one vertex run again "
                                  "against the committed residual rows, and the comparisons recomputed")
    redrawn.add_argument("cell")
    answered = commands.add_parser("corners-answer", help="whether CD flips the limiting pin of each "
                                   "cell, from the committed corner rows, into reports/corners.md")
    answered.add_argument("cells", nargs="+")

    netlists = commands.add_parser("corner-netlists", help="write every corner point's netlist of "
                                   "the cells and recompute its coordinates, with no simulation")
    netlists.add_argument("cells", nargs="+")
    again = commands.add_parser("corners-recheck", help="one constraint arc of the committed corner "
                                "rows run again at the vertices, face centres and nearest interior "
                                "points")
    again.add_argument("cell")
    again.add_argument("arc", help="the arc's name in the rows, for example 'D setup_rising rise'")
    again.add_argument("--nearest", type=int, default=10,
                       help="interior points nearest the worst vertex (default 10)")

    # Timed paths
    timed = commands.add_parser("paths", help="time whole paths in OpenSTA and ngspice and "
                                "compare their arrivals")
    timed.add_argument("names", nargs="*", help="paths of the paths file, all by default")
    timed.add_argument("--paths", default=str(PATHS))
    timed.add_argument("--report", default=str(REPORT))
    arguments = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(asctime)s %(message)s", datefmt="%H:%M:%S")
    command = "python -m jigsaw " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))

    try:
        return run(arguments, command)
    except KNOWN_ERRORS as error:
        # The first line names the cause; an ngspice log tail stays in the run folder
        cause = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        print(f"python -m jigsaw {arguments.command}: {cause}", file=sys.stderr)
        return 1


def run(arguments, command):
    if arguments.command == "library":
        misses = []
        for cell in arguments.cells:
            summary = library(cell, command, copy=not arguments.no_copy)
            misses += [f"{cell} {name}: {reason}" for name, reason in summary["misses"]]
            print(f"{cell}: {summary['seconds'] / 60:.1f} minutes, left out {len(summary['misses'])} tables")
        for line in misses:
            print("left out:", line)
        return 0

    if arguments.command == "capacitance":
        for pin, value in capacitance(arguments.cell, command).items():
            print(f"{pin}: rise {value['rise'] * 1e3:.3f} fF, fall {value['fall'] * 1e3:.3f} fF")
        return 0

    if arguments.command == "rewrite":
        chosen = None if arguments.options is None else options(arguments.options)
        print(f"rewrote {rewrite(arguments.cell, command, chosen)}")
        return 0

    if arguments.command == "rebuild":
        step = rebuild_rows if arguments.row else rebuild
        summary = step(arguments.cell, arguments.tables, command)
        for name, rows in summary["comparisons"]:
            share, change = rows[0][:2]
            print(f"{name}: largest change {change * 1e3:+.2f} ps, {share:.2f} of the bound")
        return 0

    if arguments.command == "families":
        summary = delay_families(arguments.cell, arguments.families, command)
        for name, reason in summary["misses"]:
            print(f"left out: {arguments.cell} {name}: {reason}")
        print(f"{arguments.cell}: {summary['seconds'] / 60:.1f} minutes, {summary['transients']} "
              f"transients, left out {len(summary['misses'])} tables")
        return 0

    if arguments.command == "compare":
        misses = compare_built(arguments.cell, arguments.tables, row=arguments.row)
        for line in misses:
            print("FAIL rebuilt table misses the committed one:", line)
        source = "criteria" if arguments.row else "tables"
        print(f"{arguments.cell}: {len(misses)} entries of {', '.join(arguments.tables)} miss the committed {source}")
        return 1 if misses else 0

    if arguments.command == "row-view":
        for path in row_views(arguments.cell, arguments.tables, command):
            print(f"wrote {path.relative_to(ROOT)}")
        return 0

    if arguments.command == "unseen-report":
        from jigsaw.report import unseen_points_report

        path = ROOT / "reports" / "unseen_points.md"
        unseen_points_report(path, arguments.cells, ROOT / "reports", arguments.reference, command)
        print(f"wrote {path.relative_to(ROOT)}")
        return 0

    if arguments.command == "discover":
        return discover(arguments)

    if arguments.command in ("offgrid", "gate"):
        return offgrid(arguments, command)

    if arguments.command == "cost":
        return cost(arguments, command)

    if arguments.command == "precision":
        from jigsaw.precision import study

        summary = study(arguments.cell, command, report=arguments.report, again=arguments.again,
                        rows=arguments.rows)
        for line in summary["failed"]:
            print(f"FAIL {line.family} {line.point[0]} {line.setting} {line.netlist}: "
                  f"{line.result['error'].splitlines()[0]}")
        print(f"precision of {arguments.cell}: {summary['transients']} transients, "
              f"{summary['seconds'] / 60:.1f} minutes, report {arguments.report}")
        return 1 if summary["failed"] else 0

    if arguments.command == "corners" and arguments.closest:
        return corners_closest(arguments, command)

    if arguments.command == "residual-generator":
        from jigsaw.corners.layout import positions
        from jigsaw.residual.generator import generator_test, length_sigmas, settings
        from jigsaw.workspace import context

        ctx = context(arguments.cell)
        places = positions(ctx.kit, ctx.subcircuit, ctx.build / "residual" / "lvs" / arguments.cell)
        size = ctx.kit.size(arguments.cell)
        seed, _ = settings()
        found = generator_test(ctx.subcircuit, places, size, length_sigmas(ctx.kit), seed)
        pairs = found.count // accuracy()["residual"]["generator_draws"]
        print(f"residual generator of {arguments.cell}: seed {seed}, {pairs} "
              f"adjacent pairs, pooled correlation {found.value:.4g} over {found.count} products, "
              f"within the limit of {found.limit:.4g}")
        return 0

    if arguments.command == "residual":
        return residual(arguments, command)

    if arguments.command == "residual-recheck":
        return residual_recheck(arguments, command)

    if arguments.command == "corners-answer":
        from jigsaw.corners.answers import write_answers

        path = ROOT / "reports" / "corners.md"
        rows = write_answers(path, arguments.cells, command)
        for row in rows:
            if row.answer is not None and row.answer.flipped:
                print(f"{row.cell} {row.kind} at the {row.where} pair: another pin limits at "
                      f"{', '.join(row.answer.flipped)}")
        print(f"corners answer: {len(rows)} rows of {len(arguments.cells)} cells in {path.relative_to(ROOT)}")
        return 0

    if arguments.command == "corners":
        from jigsaw.corners.study import run as corners

        summary = corners(arguments.cell, command, rows=arguments.rows)
        undecided = corner_failures(arguments.cell, summary)
        for line in summary["misreported"]:
            print(f"FAIL {arguments.cell} {line}")
        print(f"corners of {arguments.cell}: n = {summary['setting'].found.kept}, "
              f"{len(summary['setting'].points)} points, {sum(summary['spent'].values())} transients, "
              f"{summary['seconds'] / 60:.1f} minutes; report {summary['report'].relative_to(ROOT)}; "
              f"{len(summary['pending'])} pending lines in {summary['listing'].relative_to(ROOT)}")
        return 1 if summary["failed"] or undecided or summary["misreported"] else 0

    if arguments.command == "corner-netlists":
        from jigsaw.corners.study import netlists

        for cell, setting in netlists(arguments.cells).items():
            print(f"{cell}: n = {setting.found.kept}, {len(setting.points)} netlists, coordinates "
                  f"within {max(setting.errors.values()):.2g} of their labels")
        return 0

    if arguments.command == "corners-recheck":
        return corners_recheck(arguments, command)

    if arguments.command == "paths":
        from jigsaw.paths import check_paths

        return check_paths(arguments.names, arguments.paths, arguments.report, command)

    if arguments.command == "arcs":
        return compare(arguments, command)

    summary = sample(arguments.cell, command, spots_only=arguments.spots)
    for step, count in summary["spent"].items():
        print(f"{step}: {count} transients")
    for line in summary["failures"]:
        print("FAIL", line)
    print(f"sample of {arguments.cell}: {'failed' if summary['failures'] else 'passed'}, "
          f"{summary['seconds'] / 60:.1f} minutes")
    return 1 if summary["failures"] else 0


def discover(arguments):
    behaviours = discover_cells(arguments.cells)
    for cell, behaviour in behaviours.items():
        print(f"{cell}: {behaviour.group}, next state {behaviour.next_state}, "
              f"{len(behaviour.arcs)} arcs, {behaviour.transients} transients")
    if arguments.budget is None:
        return 0
    spent = {arguments.budget: sum(b.transients for b in behaviours.values())}
    failures = over_budget(spent, method()["budget"])
    for line in failures:
        print("FAIL", line)
    return 1 if failures else 0


def offgrid(arguments, command):
    from jigsaw import offgrid as record

    # Read every committed Liberty, and for gate every record, before the first cell
    # is run, so that a bad file of a later cell leaves the earlier cells unwritten.
    for cell in arguments.cells:
        committed_library(cell)
        if arguments.command == "gate":
            record.read_record(record.record_path(cell))

    if arguments.command == "gate":
        for cell in arguments.cells:
            summary = record.gate(cell, command)
            print(f"{cell}: kept {summary['kept']} tables, removed {len(summary['removed'])}; "
                  f"pending lines in {summary['listing'].relative_to(ROOT)}")
            for line in summary["lines"]:
                print(line)
        return 0

    failed = False
    for cell in arguments.cells:
        summary = record.offgrid(cell, command)
        points = summary["points"]
        print(f"{cell}: {points['constraint']} constraint and {points['delay']} delay points, "
              f"{summary['transients']} transients, {summary['seconds'] / 60:.1f} minutes; "
              f"record {summary['record'].relative_to(ROOT)}")
        for family, error in summary["failed"]:
            print(f"FAIL {cell} {family}: {error}")
        for verdict in summary["misses"]:
            print(f"miss {cell} {record.label(verdict.address)}: {verdict.reason()}")
        failed = failed or bool(summary["failed"])
    return 1 if failed else 0


def cost(arguments, command):
    from jigsaw.cost import REPORT, benchmark, from_rows

    summary = from_rows(arguments.rows) if arguments.rows else \
        benchmark(arguments.cell, command, precision=arguments.precision)
    for row in summary["failed"]:
        print(f"FAIL {row.cell} {row.family} {row.options}: {row.error}")
    found = summary["constraint"]
    print(f"cost: a constraint entry takes {found['ratio']:.3f} of the batch engine's CPU "
          f"({found['cpu']['session']:.2f} against {found['cpu']['batch']:.2f} s), a delay point "
          f"{summary['delay']['ratio']:.3f}; largest change {summary['change']} ps; report "
          f"{REPORT.relative_to(ROOT)}")
    return 1 if summary["failed"] else 0


def corner_failures(cell, summary):
    """Print each failed search, each nonlinearity line and each undecided arc; return the last."""
    for point, errors in summary["failed"].items():
        for family, error in errors.items():
            print(f"FAIL {cell} {point} {family}: {error}")
    for line in summary["nonlinearity"]:
        print(line)
    undecided = [b.arc.name for b in summary["bounds"] if not b.decided]
    for name in undecided:
        print(f"FAIL {cell} {name}: undecided, a point of the study has no value")
    return undecided


def corners_closest(arguments, command):
    from jigsaw.corners.study import run_closest

    summary = run_closest(arguments.cell, command, arguments.closest, rows=arguments.rows)
    if summary is None:
        print(f"{arguments.cell}: one pin alone constrains {arguments.closest}; no closest pair to run")
        return 0
    undecided = corner_failures(arguments.cell, summary)
    found, pair = summary["answer"], summary["closest"].pair
    print(f"closest {arguments.closest} pair of {arguments.cell} at {pair[0] * 1e3:.1f} ps constrained, "
          f"{pair[1] * 1e3:.1f} ps related: {found.leader} limits at nominal by "
          f"{found.nominal_margin * 1e3:+.2f} ps; smallest margin {found.smallest[1] * 1e3:+.2f} ps at "
          f"{found.smallest[0]}; another pin limits at {len(found.flipped)} points; "
          f"{sum(summary['spent'].values())} transients, {summary['seconds'] / 60:.1f} minutes; rows "
          f"{summary['rows'].relative_to(ROOT)}; {len(summary['pending'])} pending lines in "
          f"{summary['listing'].relative_to(ROOT)}")
    return 1 if summary["failed"] or undecided else 0


def corners_recheck(arguments, command):
    from jigsaw.corners.recheck import recheck

    summary = recheck(arguments.cell, arguments.arc, arguments.nearest, command)
    for line in summary["nonlinearity"]:
        print(line)
    lines = summary["lines"] + over_budget(summary["spent"], method()["budget"])
    for line in lines:
        print(f"FAIL {arguments.cell} {line}")
    compared = len(summary["points"])
    print(f"corners recheck of {arguments.cell} {arguments.arc}: {compared} points against the "
          f"committed rows within {summary['within'] * 1e3:.1f} ps, worst vertex {summary['worst']}; "
          f"{sum(summary['spent'].values())} transients and {summary['discovery']} in discovery, "
          f"{summary['seconds'] / 60:.1f} minutes with {summary['cores']} workers")
    return 1 if lines else 0


def residual(arguments, command):
    from jigsaw.residual.steps import from_rows, full

    found = from_rows(arguments.cell, command) if arguments.rows else \
        full(arguments.cell, command, arguments.resume)
    for line in found["pending"]:
        print(f"MISS {line}")
    rows = found["rows"]
    print(f"residual of {arguments.cell}: {len(rows.places)} places, {len(found['figures'].agreements)} "
          f"entries compared, {len(found['figures'].misses)} missing; report "
          f"{found['report'].relative_to(ROOT)}, open items {found['listing'].relative_to(ROOT)}")
    return 0


def residual_recheck(arguments, command):
    from jigsaw.residual.steps import recheck

    summary = recheck(arguments.cell, command)
    lines = summary["lines"] + over_budget(summary["spent"], method()["budget"])
    for line in lines:
        print(f"FAIL {arguments.cell} {line}")
    found = summary["figures"]
    print(f"residual recheck of {arguments.cell}: {summary['samples']} samples of {summary['point']} "
          f"against the committed rows within {summary['within'] * 1e3:.1f} ps; "
          f"{len(found.agreements)} entries compared from the rows, {len(found.misses)} missing; "
          f"{sum(summary['spent'].values())} transients and {summary['discovery']} in discovery, "
          f"{summary['seconds'] / 60:.1f} minutes with {summary['cores']} workers")
    return 1 if lines else 0


def compare(arguments, command):
    behaviours = read_discovery(arguments.cells)
    result = compare_arcs(behaviours, EXPLAINED)
    from jigsaw.report import arcs_report

    arcs_report(arguments.report, command, behaviours, result)
    explained = len(result["differences"]) - len(result["unexplained"])
    for difference in result["unexplained"]:
        print("FAIL unexplained", difference.text())
    for difference in result["stale"]:
        print("FAIL stale explanation", difference.text())
    print(f"arcs of {len(behaviours)} cells against the kit: {len(result['differences'])} "
          f"differences, {explained} explained; report {arguments.report}")
    return 1 if result["unexplained"] or result["stale"] else 0


if __name__ == "__main__":
    sys.exit(main())
