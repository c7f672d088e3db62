# ------------------------------------------------------------------------------
# arcs.py   Arcs of a corner study and their worst points
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from jigsaw.corners import CornerError

SETUP_KINDS = ("setup", "recovery")
HOLD_KINDS  = ("hold", "removal")


@dataclass(frozen=True)
class Arc:
    name: str
    kind: str
    pin: str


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


def results(summary):
    """Per arc: nominal, worst vertices and face values; per point: the limiting arcs."""
    setting, values = summary["setting"], summary["values"]
    arcs = sorted({arc for found in values.values() for arc in found}, key=lambda a: a.name)
    by_kind = {p.name: p.kind for p in setting.points}
    unbounded = {b.arc for b in summary.get("bounds", []) if not b.bounded}
    rows = []
    for arc in arcs:
        nominal = values.get("nominal", {}).get(arc)
        vertices = {name: found[arc] for name, found in values.items()
                    if by_kind[name] == "vertex" and arc in found}
        faces = {name: found[arc] for name, found in values.items()
                 if by_kind[name] == "face" and arc in found}
        row = {"arc": arc, "nominal": nominal, "faces": faces, "vertices": vertices,
               "bounded": arc not in unbounded}
        if vertices and arc not in unbounded:
            row["worst"] = worst_vertex(vertices)
            if arc.kind == "delay":
                row["fastest"] = worst_vertex(vertices, largest=False)
        rows.append(row)
    limits = {}
    for point in setting.points:
        found = values.get(point.name, {})
        limits[point.name] = {"setup": limiting(found, SETUP_KINDS), "hold": limiting(found, HOLD_KINDS)}
    return rows, limits
