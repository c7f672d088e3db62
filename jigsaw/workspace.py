# ------------------------------------------------------------------------------
# workspace.py   Cell context, netlists, workers and committed files
# ------------------------------------------------------------------------------

import csv
from dataclasses import dataclass, field
from pathlib import Path

from jigsaw import ROOT
from jigsaw.config import ConfigError, method
from jigsaw.discovery import classify
from jigsaw.grid import nearest
from jigsaw.kit import Kit
from jigsaw.liberty import read_generator, read_options, read_tables
from jigsaw.netlist import read_subcircuit
from jigsaw.sim import Corner, Pool, Simulator, ramp_span


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

@dataclass
class Context:
    cell: str
    kit: Kit
    header: object
    corner: Corner
    subcircuit: object
    prepared: Path
    build: Path
    ledger: dict = field(default_factory=dict)


def context(cell, build=None, lengths=None):
    settings = method()["kit"]
    kit = Kit(settings["name"])
    kit.confirm_cells(settings["cells"])
    kit.confirm_cells([cell])
    header = kit.header(settings["corner"])
    corner = Corner(settings["corner"], header.nom_voltage, header.nom_temperature, ramp_span(header))
    subcircuit = read_subcircuit(kit.spice, cell)
    build = Path(build or ROOT / "build")
    prepared = prepare(subcircuit, build / settings["corner"] / f"{cell}.sp", lengths)
    return Context(cell, kit, header, corner, subcircuit, prepared, build)


def prepare(subcircuit, path, lengths=None, title=None):
    """The netlist that characterisation simulates, written by the project."""
    path = Path(path)
    title = title or f"* {subcircuit.name} prepared by jigsaw-corners"
    text = title + "\n" + subcircuit.text(lengths)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def discover(ctx):
    simulator = Simulator(ctx.build / "runs" / ctx.cell / "discovery", ctx.kit.spiceinit, ctx.corner)
    behaviour = classify(ctx.subcircuit, simulator, ctx.prepared)
    ctx.ledger["discovery"] = simulator.transients
    return behaviour


def pool(ctx, name):
    return Pool(ctx.build / "runs" / ctx.cell / name, ctx.kit.spiceinit, ctx.corner)


# ------------------------------------------------------------------------------
# Committed files
# ------------------------------------------------------------------------------

def library_path(ctx, committed=False):
    base = ROOT / "liberty" if committed else ctx.build / "lib"
    return base / ctx.corner.name / f"{ctx.cell}.lib"


def committed_library(cell):
    """The committed Liberty of a cell, read whole before the command writes anything."""
    path = ROOT / "liberty" / method()["kit"]["corner"] / f"{cell}.lib"
    if not path.is_file():
        raise FlowError(f"{cell} has no committed Liberty at {path}")
    try:
        read_tables(path)
    except (ValueError, ConfigError) as error:
        raise FlowError(str(error)) from None
    return path


def criteria_path(ctx):
    return ROOT / "reports" / f"{ctx.cell}_constraints.csv"


def read_criteria(path):
    """{table: {point: (pass_fail, pushout)}} from a committed criteria file."""
    result = {}
    with open(path, newline="") as handle:
        rows = [r for r in csv.reader(handle) if r and not r[0].startswith("#")]
    if not rows or rows[0][0] != "table":
        raise FlowError(f"{path}: no header row")
    for row in rows[1:]:
        if len(row) != 6:
            raise FlowError(f"{path}: cannot read the row {row}")
        name, constrained, related, pass_fail, pushout = row[:5]
        try:
            point = (float(constrained),) if related == "" else (float(constrained), float(related))
            values = (float(pass_fail), None if pushout == "" else float(pushout))
        except ValueError:
            raise FlowError(f"{path}: cannot read the row {row}") from None
        result.setdefault(name, {})[point] = values
    return result


def warm_from(entries):
    def warm(point, variant=None):
        if not entries:
            return None
        return entries[nearest(entries, point)]
    return warm


def committed_options(ctx):
    """The deck options that the committed Liberty names, which every run that is held to
    it must share, since the stated nominal options may since have changed."""
    path = library_path(ctx, committed=True)
    if not path.is_file():
        raise FlowError(f"{ctx.cell} has no committed Liberty at {path}")
    try:
        found = read_options(path.read_text(), path)
    except (ValueError, ConfigError) as error:
        raise FlowError(str(error)) from None
    if found is None:
        raise FlowError(f"{path} names no deck options in its leading comment")
    return found


def committed_generator(cell):
    """The context, the committed Liberty's path and the generator that its first line names."""
    path = committed_library(cell)
    ctx = context(cell)
    generator = read_generator(path)
    if generator is None:
        raise FlowError(f"{path} does not name its generator on its first line")
    return ctx, path, generator
