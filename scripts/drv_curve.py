import argparse
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coasize import kit, plot, retention, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dense6t.toml"
BENCH = "benches/dense6t/retention.sp"
TEMPERATURES = "-40,125"

# the grid in mV, the bisection's range on 10 mV steps
STEP = 10
GRID = range(retention.LOWEST, retention.HIGHEST + 1, STEP)

# signoff's first line of a nominal run's header.spice
HEADER = re.compile(r"\* (?P<corner>\S+) temp=(?P<temp>-?\d+(?:\.\d+)?)")


class CurveError(RuntimeError):
    pass


def supplies():
    return [millivolts / 1000 for millivolts in GRID]


def condition_of(header):
    """(corner, temp) of a run folder, from the first line of signoff's header.spice, which names no sample."""
    header = Path(header)
    if not header.is_file():
        raise CurveError(f"{header}: file not found (signoff sim did not write it)")
    first = header.read_text().partition("\n")[0].strip()
    found = HEADER.fullmatch(first)
    if not found:
        raise CurveError(f"{header}: the first line {first!r} is not '* CORNER temp=T' of a run without mismatch")
    return found["corner"], float(found["temp"])


def disagreement(steps, drv):
    """Why a scan disagrees with the bisection's DRV in volts, or an empty string.

    The lowest supply of the grid that holds must be the first at or above the DRV, and every supply above it must hold.
    """
    holding = [step.supply for step in steps if step.holds]
    if not holding:
        return "no supply of the grid holds"
    lowest = holding[0]
    lost = [step.supply for step in steps if not step.holds and step.supply > lowest]
    if lost:
        return f"the cell holds at {lowest:.3f} V and loses its state above it, at {lost[0]:.3f} V"
    above = [step.supply for step in steps if step.supply >= drv - 1e-9]
    if not above or lowest != above[0]:
        expected = f"{above[0]:.3f} V" if above else "no supply of the grid"
        return (f"the lowest supply that holds is {lowest:.3f} V, where the bisection's DRV of {drv:.3f} V "
                f"puts it at {expected}")
    return ""


def scan_run(run, scans):
    """The steps of one signoff run folder's cell on the grid, in a folder of its own under scans."""
    condition = condition_of(run / "header.spice")
    drv = retention.drv_of(retention.read_steps(run / "retention.csv"))
    folder = scans / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(retention.bench_deck(BENCH, run / "header.spice", run / "cells.spice"))
    with retention.Session(folder) as session:
        (steps,) = retention.scan(session, [retention.BENCH_CELL], supplies())
    why = disagreement(steps, drv)
    if why:
        raise CurveError(f"{run}: {why}")
    return condition, drv, steps, session.cpu


def tree_state(outputs):
    """The short commit and whether the tree has changes other than the outputs."""
    inside = [Path(path).resolve() for path in outputs]
    excluded = [f":(exclude){path.relative_to(ROOT)}" for path in inside if path.is_relative_to(ROOT)]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", *excluded], cwd=ROOT, capture_output=True,
                             text=True)
    if commit.returncode or changes.returncode:
        raise CurveError(f"git could not tell the commit: {(commit.stderr or changes.stderr).strip()}")
    return commit.stdout.strip(), bool(changes.stdout.strip())


def write_curves(path, results, note):
    lines = [f"# {note}", ",".join(plot.LOBE_COLUMNS)]
    for (corner, temp), drv, steps, _ in results:
        for step in steps:
            lines.append(f"{corner},{temp:g},{step.supply:.3f},{step.crossings},{step.lobes[0]:.6g},"
                         f"{step.lobes[1]:.6g},{drv:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the smaller hold lobe of the nominal extracted dense6t_cell "
                                                 "against the supply on 10 mV steps, for make drv-curve")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs at once (default 2)")
    parser.add_argument("--build", default="build/drv-curve", help="folder of the runs (default build/drv-curve)")
    parser.add_argument("--csv", default="doc/dense6t_drv_curve.csv")
    parser.add_argument("--png", default="doc/dense6t_drv_curve.png")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be 1 or more")
    os.chdir(ROOT)

    build = Path(args.build)
    command = ["signoff", "sim", CONFIG, "retention", "--samples", "0", "--at", f"temp={TEMPERATURES}",
               "-j", str(args.jobs), "--out", str(build / "signoff")]

    # signoff starts the retention command with the python3 on PATH, which must be this venv's
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    try:
        commit, changed = tree_state([args.csv, args.png])
        print(shlex.join(command), flush=True)
        if subprocess.run(command, env=environment).returncode != 0:
            raise CurveError(f"{shlex.join(command)} failed")
        folder = build / "signoff" / "spec" / "retention"
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            raise CurveError(f"{folder}: no run folders")
        scans = build / "scans"
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda run: scan_run(run, scans), runs))
        results.sort(key=lambda result: (kit.CORNERS.index(result[0][0]), result[0][1]))

        state = f"commit {commit}{' with uncommitted changes' if changed else ''}"
        note = (f"made by scripts/drv_curve.py (make drv-curve) at {state}: retention.scan on {STEP} mV steps from "
                f"{retention.LOWEST / 1000:g} V to {retention.HIGHEST / 1000:g} V of the nominal extracted "
                f"dense6t_cell in each run of '{shlex.join(command)}', whose bisection gave the column drv")
        write_curves(args.csv, results, note)
        limit = spec.read(CONFIG).rows["drv"]["max"]
        title = f"smaller hold lobe of the extracted dense6t_cell without mismatch\nscripts/drv_curve.py at {state}"
        plot.lobe_png(args.csv, args.png, limit, title)
    except (CurveError, retention.RetentionError, simulate.SimulationError, plot.PlotError, spec.SpecError,
            OSError) as error:
        print(f"drv_curve: {error}", file=sys.stderr)
        return 1

    for (corner, temp), drv, steps, cpu in results:
        print(f"{corner} {temp:g} C: DRV {drv:.3f} V, {len(steps)} steps, {cpu:.2f} CPU s")
    print(f"wrote {args.csv} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
