# ------------------------------------------------------------------------------
# recheck.py   One corner arc run again against its committed rows
# ------------------------------------------------------------------------------

import math
import time

import numpy as np

from jigsaw import ROOT
from jigsaw.config import accuracy, method
from jigsaw.corners import CornerError
from jigsaw.corners.linearity import check, nonlinearity, pending_key
from jigsaw.corners.arcs import worst_vertex
from jigsaw.corners.study import (gathered_values, inside_of, jobs_at, point_warm, read_rows,
                                  run_points, set_up)
from jigsaw.sim import workers as cores
from jigsaw.workspace import context, discover, pool

STEP = "ci_corners"


def chosen_points(setting, values, arc, nearest):
    """The vertices, the face centres and the interior points nearest the worst vertex of the arc."""
    vertices = [p for p in setting.points if p.kind == "vertex"]
    faces = [p for p in setting.points if p.kind == "face"]
    inner = [p for p in setting.points if p.kind == "interior"]
    found = {p.name: values.get(p.name, {}).get(arc) for p in vertices}
    if any(v is None for v in found.values()):
        raise CornerError(f"{arc.name} has no committed value at every vertex")
    worst, _ = worst_vertex(found)
    if nearest > len(inner):
        raise CornerError(f"{nearest} interior points asked for, and the study holds {len(inner)}")
    at = np.array(next(p.z for p in vertices if p.name == worst))
    inner.sort(key=lambda p: (float(np.linalg.norm(np.array(p.z) - at)), p.name))
    return worst, vertices + faces + inner[:nearest]


def differences(fresh, committed, arc, chosen, within):
    """A line for each point whose fresh value misses the committed one by more than within,
    or has no value."""
    lines = []
    for point in chosen:
        new = fresh.get(point.name, {}).get(arc)
        old = committed.get(point.name, {}).get(arc)
        if new is None or old is None or not math.isfinite(new):
            lines.append(f"{arc.name} at {point.name}: no value to compare "
                         f"({'fresh' if new is None else 'committed'} run)")
        elif abs(new - old) > within:
            lines.append(f"{arc.name} at {point.name}: {new * 1e3:.3f} ps against the committed "
                         f"{old * 1e3:.3f} ps, {abs(new - old) * 1e3:.3f} ps apart")
    return lines


def listed(key, pending):
    return any(line.split()[:1] == [key] for line in pending.read_text().splitlines())


def recheck(cell, arc_name, nearest, command, rows=None, pending=None):
    """Run one constraint arc again at the chosen points, each warm from its committed criteria,
    compare with the committed rows and check the fresh values against the worst vertex."""
    began = time.time()
    if not inside_of(cell):
        raise CornerError(f"{cell} has no interior points in spec/method.toml [corners]")
    ctx = context(cell)
    setting = set_up(ctx, inside=True)
    committed = read_rows(rows or ROOT / "reports" / f"{cell}_corners.csv", cell, command, setting)
    arcs = {a for found in committed["values"].values() for a in found if a.name == arc_name}
    if len(arcs) != 1:
        raise CornerError(f"{arc_name} is not an arc of the committed rows of {cell}")
    (arc,) = arcs
    if arc.kind == "delay":
        raise CornerError(f"{arc_name} is a delay; the recheck runs a constraint search")
    worst, chosen = chosen_points(setting, committed["values"], arc, nearest)

    # Each search warm from where the committed run ended at the same point
    behaviour = discover(ctx)
    jobs = []
    for point in chosen:
        criteria = committed["criteria"].get(point.name, {}).get(arc)
        if criteria is None:
            raise CornerError(f"{arc_name} has no committed criteria at {point.name}")
        warm_of = point_warm({arc.name: criteria})
        jobs += [job for job in jobs_at(setting, behaviour, point, warm_of) if job[1][1].name == arc.name]
    if len(jobs) != len(chosen):
        raise CornerError(f"{arc_name} gives {len(jobs)} searches at {len(chosen)} points")
    with pool(ctx, "recheck") as workers:
        combined, spent, failed = run_points(workers, jobs)
    fresh, _ = gathered_values(combined)

    # Committed rows, then the fresh values against their own worst vertex
    within = 2 * accuracy()["constraints"]["resolution_ps"] * 1e-3
    lines = [f"{arc_name} at {p}: {family}: {error}" for p, errors in failed.items()
             for family, error in errors.items()]
    lines += differences(fresh, committed["values"], arc, chosen, within)
    bounds = accuracy()["corners"]
    taken = {p.name: {arc: fresh[p.name][arc]} for p in chosen if arc in fresh.get(p.name, {})}
    found = check(taken, chosen, bounds["interior_tolerance_ps"] * 1e-3, bounds["vertex_sigma"])
    bound = found[0] if found else None
    if bound is None:
        lines.append(f"{arc_name}: undecided, no fresh value at any point")
    elif not bound.decided:
        lines.append(f"{arc_name}: undecided, no fresh value at {', '.join(bound.missing)}")
    beyond = nonlinearity(found, chosen)
    key = pending_key(cell, arc)
    if beyond and not listed(key, pending or ROOT / "signoff" / "pending"):
        lines.append(f"{arc_name} is not bounded by its vertices and {key} is not on signoff/pending")
    return {"cell": cell, "arc": arc, "worst": worst, "points": chosen, "fresh": fresh,
            "committed": committed["values"], "bound": bound, "nonlinearity": beyond, "lines": lines,
            "spent": {STEP: sum(spent.values())}, "discovery": ctx.ledger.get("discovery", 0),
            "seconds": time.time() - began, "cores": cores(), "within": within}
