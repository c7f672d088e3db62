# ------------------------------------------------------------------------------
# linearity.py   Interior points and face centres against the vertices
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from jigsaw.corners import CornerError
from jigsaw.corners.arcs import worst_vertex


@dataclass
class Bound:
    """One arc over the points of a study. Values and excesses are in ns."""

    arc: object
    slowest: tuple = None
    fastest: tuple = None
    missing: list = field(default_factory=list)
    excess: dict = field(default_factory=dict)
    beyond: list = field(default_factory=list)
    residuals: dict = field(default_factory=dict)

    @property
    def decided(self):
        return not self.missing

    @property
    def bounded(self):
        return self.decided and not self.beyond

    def largest(self, kind, kinds):
        """(point, excess) of the point of this kind that comes nearest its worst vertex."""
        found = {name: value for name, value in self.excess.items() if kinds[name] == kind}
        if not found:
            return None
        top = max(found.values())
        return min(name for name, value in found.items() if value == top), top


def excess_of(arc, value, slowest, fastest):
    """How far a value lies beyond the worst vertex: above the largest for a constraint,
    and for a delay above the slowest or below the fastest, whichever is further."""
    if arc.kind != "delay":
        return value - slowest[1]
    return max(value - slowest[1], fastest[1] - value)


def first_order(faces, sigma, kept):
    """Constant and slopes per sigma of the plane through the 2n face centres, by least
    squares: the mean of the faces and half the difference of each opposite pair."""
    try:
        pairs = [(faces[f"face_-{k + 1}"], faces[f"face_+{k + 1}"]) for k in range(kept)]
    except KeyError as missing:
        raise CornerError(f"no value at the face centre {missing.args[0]}") from None
    constant = float(np.mean([v for pair in pairs for v in pair]))
    return constant, [(high - low) / (2 * sigma) for low, high in pairs]


def residuals(vertices, model, points):
    """Vertex value less the first-order model at that vertex, by vertex."""
    constant, slopes = model
    return {name: value - (constant + float(np.dot(slopes, points[name].z)))
            for name, value in vertices.items()}


def check(values, points, tolerance, sigma):
    """Bound of every arc: its worst vertices, each face centre's and interior point's excess
    over them, the points beyond the tolerance and the first-order residuals.

    values is {point name: {arc: value}}, points the study's points. An arc without a value at
    any vertex, face centre or interior point is undecided, never bounded."""
    by_name = {p.name: p for p in points}
    kinds = {p.name: p.kind for p in points}
    judged = [p for p in points if p.kind in ("vertex", "face", "interior")]
    if not any(p.kind == "vertex" for p in judged):
        raise CornerError("the study has no vertex to bound its arcs")
    unknown = set(values) - set(by_name)
    if unknown:
        raise CornerError(f"values at points the study does not hold: {', '.join(sorted(unknown))}")
    arcs = sorted({arc for found in values.values() for arc in found}, key=lambda a: a.name)
    bounds = []
    for arc in arcs:
        bound = Bound(arc)
        taken = {}
        for point in judged:
            value = values.get(point.name, {}).get(arc)
            if value is None or not math.isfinite(value):
                bound.missing.append(point.name)
            else:
                taken[point.name] = value
        bounds.append(bound)
        if bound.missing:
            continue
        vertices = {name: v for name, v in taken.items() if kinds[name] == "vertex"}
        bound.slowest = worst_vertex(vertices)
        if arc.kind == "delay":
            bound.fastest = worst_vertex(vertices, largest=False)
        for name, value in taken.items():
            if kinds[name] == "vertex":
                continue
            bound.excess[name] = excess_of(arc, value, bound.slowest, bound.fastest)
            if bound.excess[name] > tolerance:
                bound.beyond.append(name)
        faces = {name: v for name, v in taken.items() if kinds[name] == "face"}
        if faces:
            kept = len(next(iter(by_name.values())).z)
            bound.residuals = residuals(vertices, first_order(faces, sigma, kept), by_name)
    return bounds



def reported_beyond(rows, values, kinds, tolerance):
    """A line for each face centre or interior point beyond a worst vertex that a report gives."""
    lines = []
    for row in rows:
        if "worst" not in row:
            continue
        arc = row["arc"]
        if arc.kind == "delay" and "fastest" not in row:
            lines.append(f"{arc.name}: the report gives a slowest vertex without a fastest")
            continue
        for name in sorted(values):
            if kinds.get(name) not in ("face", "interior") or arc not in values[name]:
                continue
            excess = excess_of(arc, values[name][arc], row["worst"], row.get("fastest"))
            if excess > tolerance:
                lines.append(f"{arc.name}: the report gives {row['worst'][0]} as its worst vertex, "
                             f"but {name} lies {excess * 1e3:.2f} ps beyond it")
    return lines

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

def pending_key(cell, arc):
    return f"project:corners:unbounded:{cell}/{'/'.join(arc.name.split())}"


def pending_lines(cell, bounds, kinds, command):
    """One signoff/pending line for each arc that a point lies beyond its vertices."""
    lines = []
    for bound in bounds:
        if not bound.beyond:
            continue
        excess = max(bound.excess[n] for n in bound.beyond)
        name = min(n for n in bound.beyond if bound.excess[n] == excess)
        lines.append(f"{pending_key(cell, bound.arc)}   {bound.arc.name} is not bounded by its vertices: "
                     f"{len(bound.beyond)} points lie beyond its worst vertex by more than the tolerance, "
                     f"the furthest {name} ({kinds[name]}) by {excess * 1e3:.2f} ps, in {command}")
    return lines


def nonlinearity(bounds, points):
    """A printed line for each point beyond the worst vertex of its arc."""
    by_name = {p.name: p for p in points}
    lines = []
    for bound in bounds:
        for name in bound.beyond:
            z = " ".join(f"{v:+.3f}" for v in by_name[name].z)
            lines.append(f"NONLINEARITY {bound.arc.name} at {name} (z = {z}): "
                         f"{bound.excess[name] * 1e3:.2f} ps beyond its worst vertex")
    return lines
