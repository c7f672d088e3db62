# ------------------------------------------------------------------------------
# generator.py   Random length offsets, sample netlists and generator test
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jigsaw.config import accuracy, method
from jigsaw.corners.model import NM, lengths, title
from jigsaw.kit import KitError
from jigsaw.netlist import NetlistError, read_subcircuit
from jigsaw.residual import ResidualError
from jigsaw.workspace import prepare

MISMATCH   = "sg13g2_moslv_mismatch.lib"
PARAMETERS = {"n": "sg13g2_lv_nmos_dl_mm", "p": "sg13g2_lv_pmos_dl_mm"}
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")

# Distances in um closer than this count as equal
TIE_UM     = 1e-6

# Largest difference in nm between a sample netlist's written length and the one its title
# names; lengths are written to nine decimals in nm
WRITTEN_NM = 1e-6
SAMPLE_TITLE = re.compile(r"^\*\s+(\S+)\s+corner\s+(\S+)\s+z=(\S+)\s+sample\s+(\d+)\s*$")


# ------------------------------------------------------------------------------
# Stated values
# ------------------------------------------------------------------------------

def length_sigmas(kit):
    """One-sigma length mismatch in metres by polarity ("n", "p"), read from the kit's
    mismatch parameters."""
    wanted = " and ".join(PARAMETERS.values())
    try:
        path = Path(kit.models_dir) / MISMATCH
        text = path.read_text()
    except KitError as error:
        raise ResidualError(f"cannot read {wanted}: {error}") from None
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or type(error).__name__
        raise ResidualError(f"cannot read {wanted} from {path}: {reason}") from None

    # Continuation lines joined, inline comments dropped
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s\$|;", line)[0]
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    found = {}
    for line in joined:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            for name, value in ASSIGNMENT.findall(words[1]):
                found.setdefault(name.lower(), []).append(value)

    sigmas = {}
    for polarity, name in PARAMETERS.items():
        values = found.get(name.lower(), [])
        if not values:
            raise ResidualError(f"{path} does not set {name}")
        if len(values) > 1:
            raise ResidualError(f"{path} sets {name} more than once")
        try:
            value = float(values[0])
        except ValueError:
            raise ResidualError(f"{path}: {name} = {values[0]} is not a plain number") from None
        if not (math.isfinite(value) and value > 0):
            raise ResidualError(f"{path}: {name} = {values[0]} is not a positive length")
        sigmas[polarity] = value
    return sigmas


def device_sigmas(subcircuit, by_polarity):
    """Length sigma in metres of every transistor, in netlist order."""
    return np.array([by_polarity[t.polarity] for t in subcircuit.transistors])


def settings(stated=None, bounds=None):
    """Seed and samples at each vertex from spec/method.toml [residual], the count held to
    the range of spec/accuracy.toml [residual]."""
    stated = method().get("residual", {}) if stated is None else stated
    bounds = accuracy()["residual"] if bounds is None else bounds
    seed, samples = stated.get("seed"), stated.get("samples")
    if not _whole(seed) or seed < 0:
        raise ResidualError(f"spec/method.toml [residual] seed is {seed!r}, not a whole number of 0 or more")
    least, most = bounds["samples_min"], bounds["samples_max"]
    if not _whole(samples) or not least <= samples <= most:
        raise ResidualError(f"spec/method.toml [residual] samples is {samples!r}, "
                            f"not a whole number from {least} to {most}")
    return seed, samples


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


# ------------------------------------------------------------------------------
# Offsets and sample netlists
# ------------------------------------------------------------------------------

def offsets(sigmas, count, seed):
    """Independent normal length offsets in metres from PCG64, a row a sample and a column
    a device. Row k does not depend on the count, so a longer draw extends a shorter one."""
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.ndim != 1 or not sigmas.size or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise ResidualError("the length sigmas are not one positive value a device")
    if not _whole(count) or count < 1:
        raise ResidualError(f"cannot draw {count!r} samples")
    normal = np.random.Generator(np.random.PCG64(seed)).standard_normal((count, sigmas.size))
    return normal * sigmas


def sample_title(cell, point, number):
    return f"{title(cell, point)} sample {number}"


def write_samples(subcircuit, found, point, drawn, folder):
    """One netlist a sample at a corner point, with the point's lengths plus the sample's
    offsets. Sample k, counted from 1, takes row k - 1 of drawn, whose columns follow the
    netlist's transistors. Every length is checked before any file is written."""
    names = [t.name for t in subcircuit.transistors]
    drawn = np.asarray(drawn, dtype=float)
    if drawn.ndim != 2 or not len(drawn) or drawn.shape[1] != len(names):
        raise ResidualError(f"the offsets for {point.name} are not a row a sample and a column "
                            f"for each of the {len(names)} devices")
    base = lengths(subcircuit, found, point.z)
    total = np.array([base[name] for name in names]) + drawn

    # Judged as written, to nine decimals in nm, because a length a rounding error above
    # zero is written as zero
    bad = np.argwhere(~np.isfinite(total) | (np.round(total * 1e9, 9) <= 0))
    if len(bad):
        row, column = bad[0]
        raise ResidualError(f"sample {row + 1} at {point.name} gives {names[column]} the gate length "
                            f"{total[row, column]:.4g} m, which is not above zero")

    width = len(str(len(total)))
    paths = []
    for number, row in enumerate(total, start=1):
        path = Path(folder) / f"{point.name}_sample_{number:0{width}d}.sp"
        paths.append(prepare(subcircuit, path, dict(zip(names, row)),
                             sample_title(subcircuit.name, point, number)))
    return paths


def check_sample(path, subcircuit, found, point, number, row):
    """A written sample netlist against what its title names: the cell, the corner point and
    the sample number, and every length the point's plus the sample's offset in row."""
    first = Path(path).read_text().splitlines()[:1]
    match = SAMPLE_TITLE.match(first[0]) if first else None
    if not match:
        raise ResidualError(f"{path}: the first line names no corner point and sample")
    cell, name, z, written_number = match.groups()
    try:
        z = tuple(float(v) for v in z.split(","))
    except ValueError:
        raise ResidualError(f"{path}: cannot read the coordinates {z!r} of its title") from None
    if (cell, name, int(written_number)) != (subcircuit.name, point.name, number) or len(z) != len(point.z) \
            or max(abs(a - b) for a, b in zip(z, point.z)) > 1e-9:
        raise ResidualError(f"{path}: its title names {cell} {name} sample {written_number}, not "
                            f"{subcircuit.name} {point.name} sample {number}")
    try:
        written = {t.name: t.length for t in read_subcircuit(path, subcircuit.name).transistors}
    except NetlistError as error:
        raise ResidualError(f"{path}: {error}") from None
    base = lengths(subcircuit, found, point.z)
    names = [t.name for t in subcircuit.transistors]
    if set(written) != set(names):
        raise ResidualError(f"{path}: its devices are not the cell's")
    for name, offset in zip(names, np.asarray(row, dtype=float)):
        if abs(written[name] - (base[name] + offset)) / NM > WRITTEN_NM:
            raise ResidualError(f"{path}: {name} is {written[name] / NM:.6f} nm, not the "
                                f"{(base[name] + offset) / NM:.6f} nm of {point.name} sample {number}")
    return True


# ------------------------------------------------------------------------------
# Generator test
# ------------------------------------------------------------------------------

def adjacent_pairs(places, size):
    """Pairs of devices adjacent in the layout, as name tuples in sorted order.

    The places are the corner study's gate positions, scaled to -1 to 1 across the cell.
    They are taken back to micrometres with the cell's width and height before distances
    are measured, because the two scaled axes differ by the cell's aspect ratio. Every
    device is paired with its nearest other device, and with each other device equally
    near, and a pair found from both of its devices counts once."""
    names = sorted(places)
    if len(names) < 2:
        raise ResidualError(f"{len(names)} device placed, so no pair is adjacent")
    width, height = size
    if not (width > 0 and height > 0):
        raise ResidualError(f"the cell size {width} by {height} um is not positive")
    scaled = np.array([places[name] for name in names], dtype=float)
    if scaled.shape != (len(names), 2) or not np.all(np.isfinite(scaled)):
        raise ResidualError("a device position is not a finite (x, y) pair")
    where = (scaled + 1) / 2 * np.array([width, height])

    distance = np.hypot(*(where[:, None, :] - where[None, :, :]).transpose(2, 0, 1))
    np.fill_diagonal(distance, np.inf)
    pairs = set()
    for k, row in enumerate(distance):
        for other in np.flatnonzero(row <= row.min() + TIE_UM):
            pairs.add(tuple(sorted((names[k], names[other]))))
    return sorted(pairs)


@dataclass(frozen=True)
class Correlation:
    value: float
    count: int
    limit: float

    @property
    def passed(self):
        return abs(self.value) <= self.limit


def pooled_correlation(drawn, names, pairs, sigmas_allowed):
    """Correlation pooled over the pairs, recomputed from the draws.

    Each device's column is standardised by its own sample mean and standard deviation, and
    the products of every pair in every draw are averaged, so the pooled count is the pairs
    times the draws. The limit is sigmas_allowed over the square root of that count."""
    drawn = np.asarray(drawn, dtype=float)
    if drawn.ndim != 2 or drawn.shape[1] != len(names) or len(drawn) < 2:
        raise ResidualError(f"the draws are not at least two rows of {len(names)} devices")
    if not pairs:
        raise ResidualError("no adjacent pair, so the generator's correlation cannot be judged")
    index = {name: k for k, name in enumerate(names)}
    unknown = sorted({name for pair in pairs for name in pair} - set(index))
    if unknown:
        raise ResidualError(f"an adjacent pair names {unknown[0]}, which was not drawn")
    if not np.all(np.isfinite(drawn)):
        raise ResidualError("the draws are not all finite")
    spread = drawn.std(axis=0)
    if np.any(spread <= 0):
        raise ResidualError(f"{names[int(np.argmin(spread))]} does not vary over the draws")

    scaled = (drawn - drawn.mean(axis=0)) / spread
    first = [index[a] for a, _ in pairs]
    second = [index[b] for _, b in pairs]
    products = scaled[:, first] * scaled[:, second]
    return Correlation(float(products.mean()), products.size, sigmas_allowed / math.sqrt(products.size))


def judge(correlation):
    if not correlation.passed:
        raise ResidualError(f"the pooled correlation of adjacent devices is {correlation.value:.4g} over "
                            f"{correlation.count} products, beyond the limit of {correlation.limit:.4g}")
    return correlation


def generator_test(subcircuit, places, size, by_polarity, seed=None):
    """The pooled correlation of layout neighbours over the stated number of draws, which
    fails when it lies beyond the stated number of sigmas of zero."""
    bounds = accuracy()["residual"]
    if seed is None:
        seed, _ = settings()
    names = [t.name for t in subcircuit.transistors]
    missing = sorted(set(names) - set(places))
    if missing:
        raise ResidualError(f"{subcircuit.name}: {missing[0]} has no position")
    pairs = adjacent_pairs({name: places[name] for name in names}, size)
    drawn = offsets(device_sigmas(subcircuit, by_polarity), bounds["generator_draws"], seed)
    return judge(pooled_correlation(drawn, names, pairs, bounds["generator_sigmas"]))
