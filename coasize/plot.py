import io
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot
from matplotlib.patches import Rectangle

from coasize.measure import butterfly, ncurve, write, write_butterfly

SIZE = (9.0, 4.5)
DPI = 100
FIRST, SECOND, MARK = "tab:blue", "tab:orange", "tab:red"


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


FIGURES = {
    "butterfly": butterfly_figure,
    "write": write_figure,
    "write_butterfly": write_butterfly_figure,
    "ncurve": ncurve_figure,
}


def write_png(kind, run_dir, png, title=None):
    """Draw the curves of one bench run into png, which is written only once the figure is whole."""
    figure = FIGURES[kind](Path(run_dir))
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
