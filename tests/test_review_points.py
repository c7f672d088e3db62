# ------------------------------------------------------------------------------
# test_review_points.py   Review points run directly against written tables
# ------------------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from jigsaw import ROOT, workspace
from jigsaw.characterise import Family, Outcome, Recipe, TableFailure, evaluate, families
from jigsaw.liberty import CONSTRAINT_KEYS, DELAY_KEYS, read_tables
from jigsaw.offgrid import Verdict, committed_grid, label, pending_key, value_row
from jigsaw.table import Table

CASES   = Path(__file__).resolve().parent / "cases" / "review_points.csv"
LIBERTY = ROOT / "liberty" / "slow_1p08V_125C"
COLUMNS = ("cell", "pin", "related_pin", "timing_type", "when", "table", "index_1", "index_2",
           "review_table_ns", "review_direct_ns")


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    address: tuple
    point: tuple
    review_table: float
    review_direct: float

    @property
    def name(self):
        pin, related, timing_type, when, key = self.address
        second = f"{self.point[1] * 1e3:.1f}{'fF' if key in DELAY_KEYS else 'ps'}"
        parts = [self.cell, pin, related, timing_type, when, key, f"{self.point[0] * 1e3:.1f}ps", second]
        return "-".join(part for part in parts if part)

    def seen(self):
        return (f"the review saw {self.review_table * 1e3:.2f} ps in the table and "
                f"{self.review_direct * 1e3:.2f} ps direct")


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------

def read_cases(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path} is missing")
    numbered = [(n, line) for n, line in enumerate(path.read_text().splitlines(), 1)
                if line.strip() and not line.startswith("#")]
    if not numbered or tuple(next(csv.reader([numbered[0][1]]))) != COLUMNS:
        raise CaseError(f"{path}: the first row is not the header {','.join(COLUMNS)}")
    cases = [_read_case(path, n, next(csv.reader([line]))) for n, line in numbered[1:]]
    if not cases:
        raise CaseError(f"{path} holds no case")
    return cases


def _read_case(path, number, fields):
    def garbled(why):
        return CaseError(f"{path} line {number}: cannot read the row {','.join(fields)!r}: {why}")

    if len(fields) != len(COLUMNS):
        raise garbled(f"it has {len(fields)} fields, not {len(COLUMNS)}")
    entry = dict(zip(COLUMNS, fields))
    if not all(entry[name] for name in ("cell", "pin", "related_pin", "timing_type", "table")):
        raise garbled("it does not name its table")
    if entry["table"] not in CONSTRAINT_KEYS + DELAY_KEYS:
        raise garbled(f"{entry['table']!r} is no constraint, delay or slew table")
    try:
        point = (float(entry["index_1"]), float(entry["index_2"]))
        seen = (float(entry["review_table_ns"]), float(entry["review_direct_ns"]))
    except ValueError as error:
        raise garbled(str(error)) from None
    if not all(np.isfinite(point + seen)) or min(point) <= 0:
        raise garbled("a slew or load is not a positive number, or a value is not finite")
    address = (entry["pin"], entry["related_pin"], entry["timing_type"], entry["when"] or None,
               entry["table"])
    return Case(entry["cell"], address, point, *seen)


# ------------------------------------------------------------------------------
# Lookup and direct run
# ------------------------------------------------------------------------------

def written(tables, case):
    """Addresses in a written library that hold the case's table: the table itself, and
    for a case that names no state, each conditional table of the same arc."""
    pin, related, timing_type, when, key = case.address
    return [a for a in tables if a[:3] == (pin, related, timing_type) and a[4] == key
            and (when is None or _bare(a[3]) == _bare(when))]


def _bare(when):
    return None if when is None else "".join(when.split())


def _plain(address):
    return address[:3] + (_bare(address[3]),) + address[4:]


def family_of(found, address):
    """The family that gives the table, with its key there."""
    for family in found:
        for key, own in family.tables.items():
            if _plain(own) == _plain(address):
                return family, key
    return None, None


def direct_values(ctx, behaviour, tables, addresses, point):
    """{address: (family name, value in ns)} of one point run on the kit netlist with the
    committed file's options, each family once, started from the committed grid as the
    off-grid runs are."""
    recipe = Recipe(behaviour, tuple(ctx.subcircuit.ports), ctx.kit.spice, ctx.corner, ctx.header,
                    workspace.committed_options(ctx))
    found = families(behaviour, recipe, ctx.header)
    wanted = {}
    for address in addresses:
        family, key = family_of(found, address)
        assert family is not None, f"no discovered table family gives {label(address)}"
        wanted.setdefault(family.name, (family, {}))[1][address] = key

    held = {_plain(a): table for a, table in tables.items()}
    source = workspace.criteria_path(ctx)
    criteria = workspace.read_criteria(source)
    result = {}
    with workspace.pool(ctx, "review") as workers:
        for family, keys in wanted.values():
            present = {key: held[_plain(a)] for key, a in family.tables.items() if _plain(a) in held}
            grid = committed_grid(family, present, criteria.get(family.name), source.relative_to(ROOT))

            # A failed run fails the case as a miss would, so that a listed row still holds it
            try:
                values = evaluate(workers, family, [point], grid, Outcome(family))
            except TableFailure as error:
                raise AssertionError(f"{family.name}: the direct run failed: {error}") from None
            result.update({a: (family.name, values[point][key]) for a, key in keys.items()})
    return result


# ------------------------------------------------------------------------------
# Case file reading, no simulation
# ------------------------------------------------------------------------------

def test_case_file_reads():
    cases = read_cases(CASES)
    assert len(cases) == 12
    assert len({c.name for c in cases}) == len(cases)
    first = cases[0]
    assert first.cell == "sg13g2_sdfbbp_1"
    assert first.address == ("SET_B", "CLK", "recovery_rising", None, "rise_constraint")
    assert first.point == pytest.approx((0.0433, 0.2634))
    assert (first.review_table, first.review_direct) == pytest.approx((-0.03078, -0.03651))
    assert [c.address[3] for c in cases].count("!SCE") == 1


@pytest.mark.parametrize("change, cause", [
    (lambda f: f[:-1], "it has 9 fields, not 10"),
    (lambda f: f[:6] + ["0.0x4"] + f[7:], "could not convert"),
    (lambda f: f[:5] + ["cell_middle"] + f[6:], "'cell_middle' is no constraint, delay or slew table"),
    (lambda f: f[:1] + [""] + f[2:], "does not name its table"),
    (lambda f: f[:7] + ["-0.2"] + f[8:], "not a positive number"),
    (lambda f: f[:9] + ["nan"], "not finite"),
], ids=["short", "number", "table", "no-pin", "negative", "nan"])
def test_garbled_row_fails(tmp_path, change, cause):
    lines = CASES.read_text().splitlines()
    lines[4] = ",".join(change(lines[4].split(",")))
    path = tmp_path / "review_points.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaseError, match=f"line 5: cannot read the row .*{cause}"):
        read_cases(path)


def test_case_file_without_header_fails(tmp_path):
    path = tmp_path / "review_points.csv"
    path.write_text("\n".join(CASES.read_text().splitlines()[2:]) + "\n")
    with pytest.raises(CaseError, match="the first row is not the header"):
        read_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(CaseError, match="review_points.csv is missing"):
        read_cases(tmp_path / "review_points.csv")


# ------------------------------------------------------------------------------
# Lookup in either form of the written library, no simulation
# ------------------------------------------------------------------------------

PRESET = ("Q", "SET_B", "preset", None, "rise_transition")


def case_of(address):
    return Case("sg13g2_sdfbbp_1", address, (2.0116, 0.0014), 0.04046, 0.04317)


def some_table():
    return Table([0.01, 2.5], np.array([[0.03, 0.04], [0.05, 0.06]]), [0.0005, 0.3])


def test_lookup_of_unconditional_table():
    tables = {PRESET: some_table(), PRESET[:4] + ("cell_rise",): some_table()}
    assert written(tables, case_of(PRESET)) == [PRESET]


def test_lookup_of_arc_split_by_state():
    split = [PRESET[:3] + (when,) + PRESET[4:] for when in ("RESET_B & CLK", "RESET_B & !CLK")]
    tables = {address: some_table() for address in split}
    tables[("Q_N", "SET_B", "clear", "RESET_B & CLK", "fall_transition")] = some_table()
    assert written(tables, case_of(PRESET)) == split
    assert written(tables, case_of(split[1])) == [split[1]]


def test_lookup_of_left_out_table():
    tables = {PRESET[:4] + ("cell_fall",): some_table()}
    assert written(tables, case_of(PRESET)) == []


def test_family_found_by_its_own_state():
    own = PRESET[:3] + ("RESET_B&CLK",) + PRESET[4:]
    split = Family("SET_B to outputs", "delay", [], {("Q", "rise_transition", "RESET_B&CLK"): own},
                   None, None)
    assert family_of([split], PRESET[:3] + ("RESET_B & CLK",) + PRESET[4:]) == \
        (split, ("Q", "rise_transition", "RESET_B&CLK"))
    assert family_of([split], PRESET) == (None, None)


# ------------------------------------------------------------------------------
# Review points against the committed library, with ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def discovered(tmp_path_factory):
    """The context and behaviour of each cell, discovered once a module and built
    outside the shared build folder."""
    found = {}

    def get(cell):
        if cell not in found:
            ctx = workspace.context(cell, build=tmp_path_factory.mktemp(cell))
            found[cell] = (ctx, workspace.discover(ctx))
        return found[cell]

    return get


@pytest.mark.parametrize("case", read_cases(CASES), ids=lambda case: case.name)
def test_review_point(case, discovered):
    path = LIBERTY / f"{case.cell}.lib"
    tables = read_tables(path)
    addresses = written(tables, case)
    assert addresses, (f"{case.cell} {label(case.address)} is not in the written library "
                       f"{path.relative_to(ROOT)} ({pending_key(case.cell, case.address)}); {case.seen()}")

    ctx, behaviour = discovered(case.cell)
    problems = []
    for address, (family, direct) in direct_values(ctx, behaviour, tables, addresses, case.point).items():
        row = value_row(family, address, "unseen", case.point, tables[address].interpolate(*case.point),
                        direct)
        verdict = Verdict(address, family, [row])
        if not verdict.passed:
            problems.append(f"{case.cell} {label(address)}: table {row.table * 1e3:.2f} ps, direct "
                            f"{row.direct * 1e3:.2f} ps, {verdict.reason()}; {case.seen()}")
    assert not problems, "\n".join(problems)
