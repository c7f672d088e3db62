# ------------------------------------------------------------------------------
# report.py   Corner study report and plot
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from jigsaw.config import accuracy, method, options
from jigsaw.corners.classes import class_counts
from jigsaw.corners.arcs import results
from jigsaw.kit import Kit
from jigsaw.netlist import read_subcircuit

PLOT_BYTES = 100_000


def class_table(cells):
    """Rows of (cell, {class name: count}) from the kit's netlists."""
    kit = Kit(method()["kit"]["name"])
    rows = []
    for cell in cells:
        counts = class_counts(read_subcircuit(kit.spice, cell))
        rows.append((cell, {c.name: n for c, n in counts.items()}))
    return rows


def _ps(value, digits=2):
    return "" if value is None else f"{value * 1e3:.{digits}f}"


def _signed_ps(value):
    return "" if value is None else f"{value * 1e3:+.2f}"


def write_plot(path, summary, rows):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vertices = [p.name for p in summary["setting"].points if p.kind == "vertex"]
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=90)
    colours = plt.cm.tab20(np.linspace(0, 1, 20))
    for index, row in enumerate(rows):
        nominal = row["nominal"]
        if nominal is None:
            continue
        shifts = [(row["vertices"].get(v, np.nan) - nominal) * 1e3 for v in vertices]
        axis.plot(range(len(vertices)), shifts, marker="s" if row["arc"].kind == "delay" else "o",
                  markersize=4, linestyle="none", color=colours[index % 20], label=row["arc"].name)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xticks(range(len(vertices)))
    axis.set_xticklabels([v.removeprefix("vertex_") for v in vertices], fontsize=7)
    axis.set_xlabel("vertex (sign of each kept component)", fontsize=8)
    axis.set_ylabel("change from nominal (ps)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=5.5, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if path.stat().st_size > PLOT_BYTES:
        path.unlink()
        return None
    return path


def linearity_section(summary, bounds):
    """Face centres and interior points against the worst vertex of each arc."""
    tolerance = bounds["interior_tolerance_ps"]
    kinds = {p.name: p.kind for p in summary["setting"].points}
    checked = summary["bounds"]
    inner = any(kind == "interior" for kind in kinds.values())
    lines = ["## 5 Linearity", "",
             f"No face centre{' or interior point' if inner else ''} may lie more than {tolerance:g} ps "
             f"beyond the worst vertex of its arc (above the largest vertex for a constraint, and above "
             f"the slowest or below the fastest for a delay). The excess is the value less the worst "
             f"vertex, so a point inside the vertices has a negative excess. A first-order model fitted "
             f"to the face centres (their mean, and half the difference of each opposite pair) is "
             f"evaluated at each vertex, and its largest residual is given without a limit. Values are "
             f"in ps.", "",
             "| Arc | Bounded | Largest face excess | At | "
             + ("Largest interior excess | At | Value there | " if inner else "")
             + "Largest residual | At |",
             "|---|---|---|---|" + ("---|---|---|" if inner else "") + "---|---|"]
    for bound in checked:
        if not bound.decided:
            cells = [bound.arc.name, f"undecided, no value at {len(bound.missing)} points"]
            lines.append("| " + " | ".join(cells + [""] * (7 if inner else 4)) + " |")
            continue
        cells = [bound.arc.name, "yes" if bound.bounded else "no"]
        face = bound.largest("face", kinds)
        cells += [_signed_ps(face[1]), face[0].removeprefix("face_")] if face else ["", ""]
        if inner:
            point = bound.largest("interior", kinds)
            value = summary["values"][point[0]][bound.arc] if point else None
            cells += [_signed_ps(point[1]), point[0], _ps(value)] if point else ["", "", ""]
        if bound.residuals:
            top = max(abs(v) for v in bound.residuals.values())
            name = min(n for n, v in bound.residuals.items() if abs(v) == top)
            cells += [_signed_ps(bound.residuals[name]), name.removeprefix("vertex_")]
        else:
            cells += ["", ""]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    unbounded = [b for b in checked if b.decided and not b.bounded]
    undecided = [b for b in checked if not b.decided]
    if unbounded:
        lines += ["These points lie beyond the worst vertex of their arc by more than the tolerance, so "
                  "the arc stands on `signoff/pending` by name with its largest excess.", ""]
        lines += [f"- {line.removeprefix('NONLINEARITY ')}" for line in summary["nonlinearity"]]
        lines.append("")
    elif not undecided:
        lines += [f"Every arc is bounded by its vertices within {tolerance:g} ps.", ""]
    if undecided:
        lines += ["An arc without a value at some point is undecided, and the command fails on it: "
                  + ", ".join(b.arc.name for b in undecided) + ".", ""]
    return lines


def write_report(path, summary):
    path = Path(path)
    setting = summary["setting"]
    model, found = setting.model, setting.found
    bounds = accuracy()["corners"]
    cell = summary["cell"]
    rows, limits = results(summary)
    plot = write_plot(path.with_suffix(".png"), summary, rows)
    chosen = options("corners")
    pair = method()["corners"]["reference_slews_ns"]
    load = method()["constraint"]["load_pf"]
    run = f"`{summary['command']}` with {summary['cores']} workers"
    points = setting.points
    transients = sum(summary["spent"].values())
    written = ""
    if summary.get("written_by"):
        written = f", and written from its recorded rows by `{summary['written_by']}`"
    lines = [f"# Systematic gate-length corners of {cell}", "",
             f"Generated by jigsaw-corners from {run}{written}. Every figure below comes from that "
             f"run unless a section names another.", ""]

    # Model
    lines += ["## 1 CD model", "",
              "No CD data exist for this kit, so every value of the model is an assumption stated in "
              "`spec/method.toml` `[corners]`. The length of each transistor moves by a bias shared by "
              "its class, correlated between classes, and by x and y gradients across the cell times "
              "its gate position, scaled to -1 to 1. The positions come from the kit's KLayout LVS in "
              "deep mode, whose cross-reference pairs every device of the netlist with a layout "
              "device. The stated values are these.", "",
              "| Term | Value |", "|---|---|"]
    for name, sigma in sorted(model.class_sigma.items()):
        lines.append(f"| sigma of class {name} | {sigma:g} nm |")
    lines += [f"| correlation between classes | {model.correlation:g} |",
              f"| x gradient sigma at the cell edge | {model.gradient_x:g} nm |",
              f"| y gradient sigma at the cell edge | {model.gradient_y:g} nm |", ""]

    # Classes of the six cells
    table = class_table(method()["kit"]["cells"])
    names = sorted({name for _, counts in table for name in counts})
    lines += ["## 2 Device classes", "",
              "A class is a transistor's stack position and finger count, both read from the kit's "
              "netlist. Series stacks are traced through internal nets that join exactly two channels "
              "and reach no gate. The table gives the transistors of each class in each cell.", "",
              "| Cell | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for name, counts in table:
        lines.append(f"| {name} | " + " | ".join(str(counts.get(c, "")) for c in names) + " |")
    lines.append("")

    # Components
    shares = found.shares
    cumulative = np.cumsum(shares)
    lines += ["## 3 Principal components", "",
              f"The covariance of the {len(found.names)} gate lengths of {cell} is the sum of the class "
              f"term and the gradient term. Its components are sorted by eigenvalue and the fewest that "
              f"hold at least {bounds['retained_variance']:.0%} of the trace are kept, so n = "
              f"{found.kept}. The table gives every component with a share above 0.1 %.", "",
              "| Component | Eigenvalue (nm^2) | Share | Cumulative | Kept |", "|---|---|---|---|---|"]
    for k, (value, share) in enumerate(zip(found.values, shares)):
        if share < 1e-3:
            continue
        lines.append(f"| {k + 1} | {value:.3f} | {share:.2%} | {cumulative[k]:.2%} | "
                     f"{'yes' if k < found.kept else 'no'} |")
    vertices = [p for p in points if p.kind == "vertex"]
    faces = [p for p in points if p.kind == "face"]
    worst = max(setting.errors.values())
    inner = [p for p in points if p.kind == "interior"]
    drawn = (f", and {len(inner)} interior points drawn uniformly in the box of plus or minus "
             f"{bounds['vertex_sigma']:g} from seed {bounds['interior_seed']}") if inner else ""
    lines += ["", f"The study simulates the nominal point, the {len(vertices)} vertices at z of plus or "
              f"minus {bounds['vertex_sigma']:g}, the {len(faces)} face centres{drawn}. Each point has its own "
              f"netlist, with the point's label in its title line and in every deck's title, and with "
              f"only the gate lengths changed. The coordinates of every point, recomputed from the lengths "
              f"in its written netlist by projection on the kept components, lie at most {worst:.2g} from "
              f"its label, against {bounds['label_tolerance']:g}.", ""]

    # Arcs
    lines += ["## 4 Arcs at the corners", "",
              f"Every constraint of the cell is searched at the one slew pair of `spec/method.toml` "
              f"`[corners]` ({pair[0] * 1e3:.0f} ps constrained, {pair[1] * 1e3:.0f} ps related), and "
              f"the clock-to-output delays are taken at {pair[0] * 1e3:.0f} ps and {load * 1e3:g} fF. "
              f"The decks run with the corners options ({chosen.spice}, {chosen.constraint_step * 1e12:g} ps "
              f"step). A constraint's worst vertex is the one with the largest value, and a delay has a "
              f"slowest and a fastest. An arc that a face centre or interior point exceeds by more than the "
              f"tolerance of section 5 is not bounded by its vertices and has no worst vertex here. Values "
              f"are in ps, and the signs of a vertex give the sign of each kept component.", "",
              "| Arc | Nominal | Worst vertex | Value | Fastest vertex | Value | "
              + " | ".join(f.name.removeprefix("face_") for f in faces) + " |",
              "|---|---|---|---|---|---|" + "---|" * len(faces)]
    for row in rows:
        worst_name, worst_value = row.get("worst", ("" if row["bounded"] else "none", None))
        fast_name, fast_value = row.get("fastest", ("" if row["bounded"] else "none", None))
        lines.append(f"| {row['arc'].name} | {_ps(row['nominal'])} | {worst_name.removeprefix('vertex_')} | "
                     f"{_ps(worst_value)} | {fast_name.removeprefix('vertex_')} | {_ps(fast_value)} | "
                     + " | ".join(_ps(row["faces"].get(f.name)) for f in faces) + " |")
    lines.append("")
    if plot is not None:
        lines += [f"The plot shows each arc's change from nominal over the vertices.", "",
                  f"![arcs over the vertices]({plot.name})", ""]
    else:
        lines += [f"The plot of the arcs over the vertices came out above {PLOT_BYTES // 1000} kB and "
                  f"is not kept.", ""]

    # Linearity
    lines += linearity_section(summary, bounds)

    # Limiting arcs
    lines += ["## 6 Limiting arcs", "",
              "The limiting arc is the largest of the cell's setup and recovery entries, and separately "
              "of its hold and removal entries, all at the slew pair. These entries constrain the cell's "
              "one clock edge: for a latch its closing edge, for the clock gate its rising edge. Checks "
              "between two asynchronous pins and pulse widths are in section 4 but do not compete. A "
              "pin's value is its largest entry, so its rise and fall entries, or a scan select's two "
              "side states, count once. The runner-up is the largest entry of another pin, and the "
              "margin is the limiting value less the runner-up's. A flip is a limiting pin other than "
              "nominal's. Where one pin alone constrains a kind, it has no runner-up and no margin.", "",
              "| Point | Setup or recovery | Value | Runner-up | Margin | Flip | Hold or removal | Value | "
              "Runner-up | Margin | Flip |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    base = limits.get("nominal", {})
    flips = []
    for point in points:
        if point.kind == "interior":
            continue
        cells = [point.name]
        for side in ("setup", "hold"):
            found_limit = limits[point.name][side]
            if found_limit is None:
                cells += ["none", "", "", "", ""]
                continue
            arc, value, runner, margin = found_limit
            flip = base.get(side) is not None and arc.pin != base[side][0].pin
            if flip:
                flips.append((point.name, side, arc))
            cells += [arc.name, _ps(value), runner.name if runner else "none", _ps(margin),
                      "yes" if flip else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    for point in inner:
        for side in ("setup", "hold"):
            found_limit = limits[point.name][side]
            if found_limit is not None and base.get(side) is not None and found_limit[0].pin != base[side][0].pin:
                flips.append((point.name, side, found_limit[0]))
    if inner:
        lines.append(f"The table leaves out the {len(inner)} interior points, which the flip count and the "
                     f"smallest margins below take in.")
    if flips:
        lines.append("The limiting pin changes at " + ", ".join(f"{p} ({s}, {a.name})" for p, s, a in flips)
                     + ".")
    else:
        lines.append("The limiting pin of setup and of hold is nominal's at every point of the study.")
    for side, words in (("setup", "setup or recovery"), ("hold", "hold or removal")):
        margins = {name: found[side] for name, found in limits.items()
                   if found[side] is not None and found[side][3] is not None}
        if margins:
            name = min(margins, key=lambda n: margins[n][3])
            arc, _, runner, margin = margins[name]
            lines[-1] += (f" The smallest {words} margin is {margin * 1e3:.2f} ps, {arc.name} over "
                          f"{runner.name} at {name}.")
    lines.append("")

    # Failures and cost
    failed = [(p, family, error) for p, found_errors in summary["failed"].items()
              for family, error in found_errors.items()]
    lines += ["## 7 Runs and cost", ""]
    if failed:
        lines += ["These searches failed and give no value.", "", "| Point | Family | Error |",
                  "|---|---|---|"]
        lines += [f"| {p} | {family} | {error} |" for p, family, error in failed]
        lines.append("")
    else:
        lines += ["Every search of every point gave a value.", ""]
    lines += [f"The study ran {transients} transients at {len(points)} points, "
              f"{transients / max(len(points), 1):.0f} a point, and {summary['discovery']} more in "
              f"discovery, in {summary['seconds'] / 60:.1f} minutes with {summary['cores']} workers. The "
              f"nominal point starts warm from the committed criteria of the library and the other points "
              f"from the nominal point's own results."]
    if inner:
        inside = sum(summary["spent"].get(p.name, 0) for p in inner)
        lines[-1] += (f" The {len(inner)} interior points took {inside} of the transients, "
                      f"{inside / len(inner):.0f} a point.")
    lines += ["", "The random residual of each vertex is not built yet.", ""]
    path.write_text("\n".join(lines))
    return path
