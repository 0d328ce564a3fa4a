import argparse
import csv
import io
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot
from matplotlib.patches import Rectangle

from coasize import datasheet, pattern, retention, spec
from coasize.measure import butterfly, ncurve, write, write_butterfly
from coasize.measure import pattern as pattern_measure

SIZE = (9.0, 4.5)
DPI = 100
FIRST, SECOND, MARK = "tab:blue", "tab:orange", "tab:red"

# the columns of the lobe curves that scripts/drv_curve.py writes
LOBE_COLUMNS = ("corner", "temp", "supply", "crossings", "lobe_q0", "lobe_q1", "drv")
CORNER_COLOURS = {"tt": "tab:gray", "ss": "tab:blue", "ff": "tab:green", "sf": "tab:purple", "fs": "tab:orange"}


class PlotError(ValueError):
    pass


def _butterfly_panel(axes, curves, square, name):
    q_forced, qb_read, qb_forced, q_read = curves
    axes.plot(q_forced, qb_read, color=FIRST, label="q forced")
    axes.plot(q_read, qb_forced, color=SECOND, label="qb forced")
    axes.add_patch(Rectangle((square.q, square.qb), square.side, square.side, fill=False, color=MARK,
                             linewidth=1.5, label=f"{name} {square.side:.4f} V"))
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)

    # below the flat top of the q forced curve, in the corner that no lobe reaches
    axes.legend(loc="upper right", bbox_to_anchor=(1.0, 0.92), fontsize="small")


def butterfly_figure(run_dir):
    panels = []
    for bias in butterfly.FILES:
        smaller = min(butterfly.lobe_squares(run_dir, bias), key=lambda square: square.side)
        panels.append((bias, butterfly.curves(run_dir, bias), smaller))

    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI, layout="constrained")
    for panel, (bias, curves, square) in zip(axes, panels):
        _butterfly_panel(panel, curves, square, f"{bias} SNM")
        panel.set_title(f"{bias} bias")
    return figure


def write_figure(run_dir):
    bitline, q, qb, supply = write.curves(run_dir)
    margin = write.margin(run_dir)

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.plot(bitline, q, color=FIRST, label="q")
    axes.plot(bitline, qb, color=SECOND, label="qb")
    axes.axvline(margin, color=MARK, linestyle="--", label=f"write margin, BL = {margin:.3f} V")
    axes.set_xlabel(f"BL (V), swept down from the {supply:g} V supply")
    axes.set_ylabel("q and qb (V)")
    axes.set_title("falling BL sweep")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize="small")
    return figure


def write_butterfly_figure(run_dir):
    forced_q, read_qb, forced_qb, read_q, _ = write_butterfly.curves(run_dir)
    square = write_butterfly.square(run_dir)

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    _butterfly_panel(axes, (forced_q, read_qb, forced_qb, read_q), square, "WNM")
    axes.set_title("write butterfly, BL at ground")
    return figure


def _span(axes, low, high, height, text):
    axes.annotate("", xy=(low, height), xytext=(high, height),
                  arrowprops={"arrowstyle": "<->", "color": MARK, "shrinkA": 0, "shrinkB": 0})
    above = height > 0
    axes.annotate(text, xy=((low + high) / 2, height), xytext=(0, 4 if above else -4), textcoords="offset points",
                  ha="center", va="bottom" if above else "top", color=MARK)


def _height(axes, voltage, current, text):
    above = current > 0
    axes.plot([voltage, voltage], [0, current], color=MARK, linestyle="--")
    axes.plot(voltage, current, "o", color=MARK)
    axes.annotate(text, xy=(voltage, current), xytext=(6, 6 if above else -6), textcoords="offset points",
                  ha="left", va="bottom" if above else "top", color=MARK)


def ncurve_figure(run_dir):
    voltage, current = ncurve.curve(run_dir)
    figures = ncurve.analyse(voltage, current)
    low, trip, high = figures.crossings
    micro = 1e6

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.plot(voltage, current * micro, color=FIRST, label="current into q")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.plot(figures.crossings, [0, 0, 0], "o", color="black", label="crossings A, B and C")

    # each letter on the side where the curve is below zero
    for name, point, right in (("A", low, False), ("B", trip, True), ("C", high, False)):
        axes.annotate(name, xy=(point, 0), xytext=(5 if right else -5, 5), textcoords="offset points",
                      ha="left" if right else "right", va="bottom")

    # SVNM below zero and WTV above it, where the curve between the crossings leaves room
    span = 0.16 * figures.static_current_noise_margin * micro
    _span(axes, low, trip, -span, f"SVNM {figures.static_voltage_noise_margin:.4f} V")
    _span(axes, trip, high, span, f"WTV {figures.write_trip_voltage:.4f} V")
    _height(axes, figures.static_current_noise_margin_voltage, figures.static_current_noise_margin * micro,
            f"SINM {figures.static_current_noise_margin * micro:.1f} uA")
    _height(axes, figures.write_trip_current_voltage, -figures.write_trip_current * micro,
            f"WTI {figures.write_trip_current * micro:.2f} uA")

    axes.set_xlabel("q (V)")
    axes.set_ylabel("current into q (uA)")
    axes.margins(y=0.1)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize="small")
    return figure


def pattern_figure(run_dir):
    run = pattern_measure.read(run_dir)
    lines = pattern_measure.bitlines(run_dir, run["rows"], run["columns"])
    least = min(pattern_measure.reads(run), key=lambda read: read[4] if read[3] else -read[4])
    flips = [flip for flip in pattern_measure.write_flips(run) if flip[3] is not None]
    if not flips:
        raise PlotError(f"{run_dir}: no write flips a cell")
    slowest = max(flips, key=lambda flip: flip[3])

    figure, axes = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI, layout="constrained")
    for panel, (index, row, column) in ((axes[0], least[:3]), (axes[1], slowest[:3])):
        start = index * pattern.SLOT
        window = (lines["time"] >= start) & (lines["time"] <= start + pattern.SLOT)
        time = lines["time"][window] - start
        panel.plot(time, lines[f"v(wl{row})"][window], color="tab:gray", label=f"WL{row}")
        panel.plot(time, lines[f"v(bl{column})"][window], color=FIRST, label=f"BL{column}")
        panel.plot(time, lines[f"v(blb{column})"][window], color=SECOND, label=f"BLB{column}")
        panel.set_xlabel(f"time in slot {index} (ns)")
        panel.set_ylabel("V")
        panel.grid(alpha=0.3)
    sense = pattern.WORDLINE_ON + pattern.EDGE / 2 + pattern.SENSE_DELAY
    index, row, column, _ = slowest
    start = index * pattern.SLOT
    window = (run["time"] >= start) & (run["time"] <= start + pattern.SLOT)
    axes[1].plot(run["time"][window] - start, run["states"][row, column][window], color=MARK, label="q - qb")
    # the split in the sense of the written bit, below zero for a wrong read
    split = least[4] if least[3] else -least[4]
    axes[0].axvline(sense, color=MARK, linestyle="--", label=f"sense, split {split:.3f} V")
    axes[0].set_title(f"read of row {least[1]}, least split (column {least[2]})")
    axes[1].set_title(f"write of row {slowest[1]}, slowest flip (column {slowest[2]}, {slowest[3] * 1000:.0f} ps)")
    for panel in axes:
        panel.legend(loc="center right", fontsize="small")
    return figure


FIGURES = {
    "butterfly": butterfly_figure,
    "write": write_figure,
    "write_butterfly": write_butterfly_figure,
    "ncurve": ncurve_figure,
    "pattern": pattern_figure,
}


def histogram_figure(row):
    """The samples of a row at the condition that holds its worst sample, with the worst and the row's limits."""
    condition, samples = row.worst_condition()
    pick = max if row.upper else min
    sample, worst = pick(samples.items(), key=lambda item: item[1])

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.hist(list(samples.values()), bins=10, color=FIRST, edgecolor="white", label=f"{len(samples)} samples")
    axes.axvline(worst, color=SECOND, linewidth=2, label=f"worst, sample {sample}, {worst:g} {row.unit}")
    for bound, words in (("min", "at least"), ("max", "at most")):
        if bound in row.spec:
            axes.axvline(row.spec[bound], color=MARK, linestyle="--", linewidth=2,
                         label=f"limit, {words} {row.spec[bound]:g} {row.unit}")
    # room on both sides, which the histogram's edges otherwise hold to
    shown = [*samples.values(), *(row.spec[bound] for bound in ("min", "max") if bound in row.spec)]
    room = 0.08 * (max(shown) - min(shown)) or 0.05 * abs(max(shown)) or 1.0
    axes.set_xlim(min(shown) - room, max(shown) + room)
    axes.set_xlabel(f"{row.name} ({row.unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"{row.name} at {condition.corner} and {datasheet.temperature(condition.temp)} C")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize="small")
    return figure


def read_lobe_curves(path):
    """The curves that scripts/drv_curve.py wrote, as {(corner, temp): (drv, supplies, smaller lobes)}.

    A missing file, a header other than LOBE_COLUMNS, a field that is no number, a crossing count other
    than 1 or 3 or at odds with the lobes, a supply that does not rise or a condition with two DRVs
    raise PlotError.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found (make drv-curve writes it)")
    lines = path.read_text(errors="replace").splitlines()
    first = 1 if lines and lines[0].startswith("#") else 0
    rows = list(csv.reader(lines[first:]))
    if not rows or tuple(rows[0]) != LOBE_COLUMNS:
        raise PlotError(f"{path}: the header is {','.join(rows[0]) if rows else 'missing'}, "
                        f"not {','.join(LOBE_COLUMNS)}")

    curves = {}
    for number, row in enumerate(rows[1:], start=first + 2):
        if len(row) != len(LOBE_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(row)} fields where the header has {len(LOBE_COLUMNS)}")
        try:
            temp, supply, crossings, first_lobe, second_lobe, drv = (
                float(row[1]), float(row[2]), int(row[3]), float(row[4]), float(row[5]), float(row[6]))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in (temp, supply, first_lobe, second_lobe, drv)):
            raise PlotError(f"{path}:{number}: not a number in {','.join(row)!r}")
        if crossings not in (1, 3):
            raise PlotError(f"{path}:{number}: {crossings} crossings, where a hold butterfly has 1 or 3")
        if (crossings == 3) != (first_lobe > 0 and second_lobe > 0):
            raise PlotError(f"{path}:{number}: {crossings} crossings with lobes {first_lobe:g} V and {second_lobe:g} V")
        key = (row[0], temp)
        known, supplies, lobes = curves.setdefault(key, (drv, [], []))
        if drv != known:
            raise PlotError(f"{path}:{number}: DRV {drv:g} V at {row[0]} and {temp:g} C, which has {known:g} V")
        if supplies and supply <= supplies[-1]:
            raise PlotError(f"{path}:{number}: supply {supply:g} V does not rise from {supplies[-1]:g} V")
        supplies.append(supply)
        lobes.append(min(first_lobe, second_lobe) if crossings == 3 else 0.0)
    if not curves:
        raise PlotError(f"{path}: no curves")
    return curves


def lobe_figure(curves, limit=None):
    """The smaller hold lobe against the supply at each condition, the worst, of greatest DRV, drawn bold."""
    worst, _ = retention.worst({key: drv for key, (drv, _, _) in curves.items()})

    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    for (corner, temp), (drv, supplies, lobes) in curves.items():
        colour = CORNER_COLOURS.get(corner, "black")
        bold = (corner, temp) == worst
        axes.plot(supplies, [lobe * 1000 for lobe in lobes], color=colour, linestyle="-" if temp > 27 else "--",
                  linewidth=2.5 if bold else 1.2,
                  label=f"{corner}, {datasheet.temperature(temp)} C, DRV {drv:.3f} V{', worst' if bold else ''}")
        axes.plot(drv, 0, "o", color=colour)
    if limit is not None:
        axes.axvline(limit, color=MARK, linestyle=":", linewidth=2, label=f"limit, DRV at most {limit:g} V")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("smaller hold lobe (mV)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize="x-small", ncols=2)
    return figure


def save_png(figure, png, title=None):
    """Writes a figure into png, which is replaced only once the image is whole, and closes the figure."""
    try:
        if title:
            figure.suptitle(title)
        image = io.BytesIO()
        figure.savefig(image, format="png", dpi=DPI)
    finally:
        pyplot.close(figure)

    png = Path(png)
    partial = png.with_name(f".{png.name}.partial")
    try:
        partial.write_bytes(image.getvalue())
        os.replace(partial, png)
    finally:
        partial.unlink(missing_ok=True)
    return png


def write_png(kind, run_dir, png, title=None):
    """Draw the curves of one bench run into png, which is written only once the figure is whole."""
    return save_png(FIGURES[kind](Path(run_dir)), png, title)


def histogram_png(values_path, specification, name, png, title=None):
    """The histogram of a row's samples at its worst condition, from a values file, into png."""
    row = datasheet.measured_row(values_path, specification, name)
    return save_png(histogram_figure(row), png, title)


def lobe_png(curves_path, png, limit=None, title=None):
    return save_png(lobe_figure(read_lobe_curves(curves_path), limit), png, title)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coasize.plot",
                                     description="draw the samples of a row at the condition of its worst sample")
    parser.add_argument("kind", metavar="KIND", choices=("histogram",), help="histogram")
    parser.add_argument("values", metavar="VALUES_CSV", help="signoff's spec/values.csv or its copy")
    parser.add_argument("row", metavar="ROW", help="a row of the specification with samples")
    parser.add_argument("png", metavar="PNG")
    parser.add_argument("--spec", metavar="CONFIG", required=True,
                        help="the signoff configuration of the run, read with its includes")
    parser.add_argument("--title", metavar="TEXT", help="title above the figure")
    args = parser.parse_args(argv)
    try:
        png = histogram_png(args.values, spec.read(args.spec), args.row, args.png, args.title)
    except (datasheet.DatasheetError, spec.SpecError) as error:
        print(f"coasize.plot: {error}", file=sys.stderr)
        return 2
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
