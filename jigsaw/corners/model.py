# ------------------------------------------------------------------------------
# model.py   CD covariance, principal components and corner points
# ------------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jigsaw.corners import CornerError
from jigsaw.netlist import read_subcircuit

NM = 1e-9


@dataclass(frozen=True)
class CdModel:
    """Stated sigmas in nm: a bias shared by each class, one correlation between
    classes, and x and y gradients at the cell edge."""

    class_sigma: dict
    correlation: float
    gradient_x: float
    gradient_y: float

    @classmethod
    def from_settings(cls, settings):
        try:
            sigma = {str(k): float(v) for k, v in settings["class_sigma_nm"].items()}
            model = cls(sigma, float(settings["class_correlation"]), float(settings["gradient_x_nm"]),
                        float(settings["gradient_y_nm"]))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CornerError(f"the CD model in spec/method.toml [corners] is incomplete: {error}") from None
        if not 0 <= model.correlation <= 1:
            raise CornerError(f"the class correlation {model.correlation} is not from 0 to 1")
        if any(v < 0 for v in (*sigma.values(), model.gradient_x, model.gradient_y)):
            raise CornerError("a sigma of the CD model is negative")
        return model

    def sigma_of(self, device_class):
        try:
            return self.class_sigma[device_class.name]
        except KeyError:
            raise CornerError(f"spec/method.toml [corners.class_sigma_nm] states no sigma for "
                              f"the class {device_class.name}") from None


def covariance(model, names, classes, places):
    """Covariance of the gate lengths in nm^2, in the order of names."""
    sigma = np.array([model.sigma_of(classes[n]) for n in names])
    same = np.array([[classes[a] == classes[b] for b in names] for a in names])
    share = np.where(same, 1.0, model.correlation)
    x = np.array([places[n][0] for n in names])
    y = np.array([places[n][1] for n in names])
    return (np.outer(sigma, sigma) * share + model.gradient_x ** 2 * np.outer(x, x)
            + model.gradient_y ** 2 * np.outer(y, y))


@dataclass
class Components:
    """Eigenvalues (nm^2) and eigenvectors, largest first, and the count kept."""

    names: list
    values: np.ndarray
    vectors: np.ndarray
    kept: int

    @property
    def shares(self):
        return self.values / self.values.sum()

    @property
    def scales(self):
        """Length change in nm of one sigma along each kept component, by device."""
        return self.vectors[:, :self.kept] * np.sqrt(self.values[:self.kept])


def components(matrix, names, retained):
    """Principal components of a covariance, keeping the fewest that hold at least the
    retained share of its trace."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.shape != (len(names), len(names)) or not np.allclose(matrix, matrix.T):
        raise CornerError("the covariance is not a symmetric matrix over the devices")
    values, vectors = np.linalg.eigh(matrix)
    order = np.argsort(values)[::-1]
    values, vectors = values[order], vectors[:, order]
    if values[-1] < -1e-9 * max(values[0], 1e-30):
        raise CornerError(f"the covariance has the negative eigenvalue {values[-1]:.3g}")
    values = np.clip(values, 0.0, None)
    if values.sum() <= 0:
        raise CornerError("the covariance has no variance")

    # Each vector's sign is fixed so that its largest entry is positive
    for k in range(vectors.shape[1]):
        if vectors[np.argmax(np.abs(vectors[:, k])), k] < 0:
            vectors[:, k] *= -1
    cumulative = np.cumsum(values) / values.sum()
    kept = int(np.searchsorted(cumulative, retained - 1e-12) + 1)
    return Components(list(names), values, vectors, min(kept, len(values)))


# ------------------------------------------------------------------------------
# Corner points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name: str
    kind: str
    z: tuple

    @property
    def label(self):
        return f"{self.name} z=" + ",".join(_signed(v) for v in self.z)

    @property
    def signs(self):
        return "".join("+" if v > 0 else "-" if v < 0 else "0" for v in self.z)


def _signed(value):
    return f"{value:+.12g}" if value else "0"


def points(kept, sigma):
    """The nominal point, the 2^n vertices and the 2n face centres."""
    found = [Point("nominal", "nominal", (0.0,) * kept)]
    for signs in itertools.product((-1, 1), repeat=kept):
        z = tuple(float(s * sigma) for s in signs)
        found.append(Point("vertex_" + "".join("+" if s > 0 else "-" for s in signs), "vertex", z))
    for k in range(kept):
        for sign in (-1, 1):
            z = tuple(float(sign * sigma) if j == k else 0.0 for j in range(kept))
            found.append(Point(f"face_{'+' if sign > 0 else '-'}{k + 1}", "face", z))
    return found


def interior(kept, sigma, count, seed):
    """Points drawn uniformly in the cube of plus or minus sigma, from a fixed seed."""
    if count < 1 or sigma <= 0:
        raise CornerError(f"cannot draw {count} interior points in a cube of {sigma}")
    draws = np.random.Generator(np.random.PCG64(seed)).uniform(-sigma, sigma, size=(count, kept))
    width = len(str(count))
    return [Point(f"interior_{k + 1:0{width}d}", "interior", tuple(float(v) for v in row))
            for k, row in enumerate(draws)]


def lengths(subcircuit, found, z):
    """Gate lengths in metres at component coordinates z."""
    nominal = np.array([{t.name: t.length for t in subcircuit.transistors}[n] for n in found.names])
    change = found.scales @ np.asarray(z, dtype=float)
    result = nominal + change * NM
    if np.any(result <= 0):
        raise CornerError(f"a corner at z={list(z)} gives a gate length of zero or less")
    return dict(zip(found.names, result))


TITLE = re.compile(r"^\*\s+(\S+)\s+corner\s+(\S+)\s+z=(\S+)\s*$")


def title(cell, point):
    return f"* {cell} corner {point.label}"


def read_label(path):
    """Cell, point name and z from the title line of a written corner netlist."""
    first = Path(path).read_text().splitlines()[:1]
    match = TITLE.match(first[0]) if first else None
    if not match:
        raise CornerError(f"{path}: the first line carries no corner label")
    try:
        z = tuple(float(v) for v in match.group(3).split(","))
    except ValueError:
        raise CornerError(f"{path}: cannot read the label {match.group(3)!r}") from None
    return match.group(1), match.group(2), z


def recomputed(path, nominal, found, cell=None):
    """z of a written netlist, by projection of its length changes on the kept components.

    Every parameter but the length must be the nominal netlist's. The cell is read from the
    title line unless given."""
    if cell is None:
        cell, _, _ = read_label(path)
    written = read_subcircuit(path, cell)
    by_name = {t.name: t for t in written.transistors}
    if set(by_name) != {t.name for t in nominal.transistors}:
        raise CornerError(f"{path}: its devices differ from the nominal netlist's")
    for t in nominal.transistors:
        other = by_name[t.name]
        same = {k: v for k, v in other.params.items() if k != "l"} == \
            {k: v for k, v in t.params.items() if k != "l"}
        if not same or (other.drain, other.gate, other.source, other.bulk, other.model) != \
                (t.drain, t.gate, t.source, t.bulk, t.model):
            raise CornerError(f"{path}: {t.name} differs from the nominal netlist in more than its length")
    lengths = {t.name: t.length for t in nominal.transistors}
    change = np.array([(by_name[n].length - lengths[n]) / NM for n in found.names])
    kept = found.kept
    return tuple(found.vectors[:, :kept].T @ change / np.sqrt(found.values[:kept]))


def coordinate_errors(paths, nominal, found):
    """{path: largest |recomputed z - label|}."""
    errors = {}
    for path in paths:
        cell, _, label = read_label(path)
        z = recomputed(path, nominal, found, cell)
        if len(label) != len(z):
            raise CornerError(f"{path}: its label has {len(label)} coordinates, the model {len(z)}")
        errors[path] = max(abs(a - b) for a, b in zip(z, label))
        if not math.isfinite(errors[path]):
            raise CornerError(f"{path}: its coordinates are not finite")
    return errors
