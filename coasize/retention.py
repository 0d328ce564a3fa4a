import csv
import io
import os
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from coasize import simulate
from coasize.measure import butterfly, wrdata

# End checks and resolution of the bisection, in mV. Two inverters hold no state below 2 ln 2 kT/q,
# 28 mV at -40 C, so a cell that holds at the lower end points at the solver's floor. An end at
# 50 mV refused cells with an lvt pull-down at ss and -40 C, whose 1 mV scans gave DRVs of 42 mV
# and 44 mV, unmoved under the tenfold settings.
LOWEST = 20
HIGHEST = 600
RESOLUTION = 1

# the forced sweep in fractions of the supply, 5% past both rails, 401 points
FORCED_LOW = -0.05
FORCED_HIGH = 1.05
POINTS = 401

# Near the DRV the channel currents fall to femtoamperes. The default gmin of 1 pS moved the DRV of
# the svt cell of 0.42/0.56/1.12 um by 0.2 V to 0.3 V at ss and -40 C, and an idle forcing resistor
# of 1 TOhm moved it by up to 0.24 V (design review case 12), so both sit far below the cell's
# currents. On the lvt cell that replaced it, 1 TOhm moves sample 1 there by 199 mV.
OPTIONS = {"gmin": 1e-18, "abstol": 1e-18}
FORCING = 1e-3
IDLE = 1e18

# the tenfold test's settings
TENFOLD_OPTIONS = {"gmin": 1e-19, "abstol": 1e-19}
TENFOLD_IDLE = 1e19

# Where the curves nearly meet, ngspice's default reltol of 1e-3 leaves noise of up to about a
# thousandth of the supply on each node, and a closed butterfly of the svt cell at ss and -40 C
# crossed 9 to 23 times there, or 3 times with a lobe of 4 uV. A gap under twice that crosses
# nothing, which moved the DRV of that cell by 1 mV against a floor of half the size. A tighter
# reltol with abstol at 1e-18 made most DC steps fall back to gmin stepping and land off the curve.
NOISE_FLOOR = 2e-3

COLUMNS = ("supply", "crossings", "lobe_q0", "lobe_q1")
MARKER = "coasize-retention-step-done"


class RetentionError(ValueError):
    pass


def sweep_step():
    return (FORCED_HIGH - FORCED_LOW) / (POINTS - 1)


class Bisection:
    """Bisection of one cell's supply in whole millivolts, told step by step whether the cell holds.

    The ends come first. A cell that holds at LOWEST points at the solver's floor and one that has
    lost its state at HIGHEST is out of range, and both are errors, never a DRV at the range's end.
    Then each step halves the bracket until it is RESOLUTION wide. The DRV is the lowest supply
    seen to hold. The decision is the sign of the smaller lobe, never an interpolation, since
    the lobe rises steeply from zero.
    """

    def __init__(self, lowest=LOWEST, highest=HIGHEST, resolution=RESOLUTION):
        if not (isinstance(lowest, int) and isinstance(highest, int) and isinstance(resolution, int)):
            raise RetentionError("the bisection works in whole millivolts")
        if not 0 < lowest < highest or resolution < 1:
            raise RetentionError(f"no bisection from {lowest} mV to {highest} mV on {resolution} mV")
        self.low = lowest
        self.high = highest
        self.resolution = resolution
        self.ends = [lowest, highest]
        self.seen = {}
        self.error = None

    @property
    def done(self):
        return self.error is not None or (not self.ends and self.high - self.low <= self.resolution)

    def next(self):
        """The supply in mV to try next, or None once done."""
        if self.done:
            return None
        if self.ends:
            return self.ends[0]
        return (self.low + self.high) // 2

    def fail(self, message):
        """Ends the bisection with an error, as for a step that could not be decided."""
        self.error = message
        self.ends = []

    def tell(self, supply, holds):
        if supply != self.next():
            raise RetentionError(f"told about {supply} mV while {self.next()} mV was asked for")
        self.seen[supply] = bool(holds)
        if self.ends:
            self.ends.pop(0)
            if supply == self.low and holds:
                self.error = (f"the cell still holds at {supply} mV, the lower end, below which no pair of "
                              "inverters holds; it points at the solver's floor")
                self.ends = []
            elif supply == self.high and not holds:
                self.error = f"the cell has lost its state at {supply} mV, the upper end"
                self.ends = []
            return
        if holds:
            self.high = supply
        else:
            self.low = supply

    @property
    def drv(self):
        if self.error:
            raise RetentionError(self.error)
        if not self.done:
            raise RetentionError("the bisection has not finished")
        return self.high


def bisect(holds, lowest=LOWEST, highest=HIGHEST, resolution=RESOLUTION):
    """The DRV in mV of a cell that holds(supply in mV) tells about, and the supplies it tried."""
    search = Bisection(lowest, highest, resolution)
    while not search.done:
        supply = search.next()
        search.tell(supply, holds(supply))
    return search.drv, dict(sorted(search.seen.items()))


@dataclass(frozen=True)
class Step:
    """One hold butterfly: its supply in volts, its crossings and both lobes in volts (0 once closed)."""

    supply: float
    crossings: int
    lobes: tuple = (0.0, 0.0)
    moved: float = 0.0

    @property
    def holds(self):
        return self.crossings == 3

    @property
    def smaller(self):
        return min(self.lobes)


def falling(values):
    """The closest non-increasing curve to values in least squares, by pooling adjacent violators.

    At ss and -40 C most DC steps of a hold sweep fall back to gmin stepping, and some land several
    mV off the curve (7 mV on a 100 mV sweep of one mismatch sample). A transfer curve falls, so the
    points that rise are pooled with their neighbours before the lobes are taken.
    """
    blocks = []
    for value in np.asarray(values, dtype=float):
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] < blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * count) / (blocks[-1][1] + count),
                          blocks[-1][1] + count]
    return np.concatenate([np.full(count, value) for value, count in blocks])


def step_of(supply, q_forced, qb_read, qb_forced, q_read):
    """The hold butterfly at one supply. One crossing is a closed lobe, three an open one, any other count an error."""
    reads = [np.asarray(read, dtype=float) for read in (qb_read, q_read)]
    fitted = [falling(read) for read in reads]
    moved = max(float(np.max(np.abs(fit - read), initial=0.0)) for fit, read in zip(fitted, reads))
    try:
        return Step(supply, 3, butterfly.lobes(q_forced, fitted[0], qb_forced, fitted[1], NOISE_FLOOR * supply), moved)
    except butterfly.ButterflyError as error:
        if error.crossings == 1:
            return Step(supply, 1, moved=moved)
        raise RetentionError(f"at {supply:.3f} V: {error}") from None


def write_steps(path, steps):
    """The steps of one cell, in order of supply, as CSV."""
    lines = [",".join(COLUMNS)]
    for step in sorted(steps, key=lambda step: step.supply):
        lines.append(f"{step.supply:.4f},{step.crossings},{step.lobes[0]:.6g},{step.lobes[1]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_steps(path):
    """Steps from a file of write_steps. A missing or garbled file, or supplies out of order, raise RetentionError."""
    path = Path(path)
    if not path.is_file():
        raise RetentionError(f"{path}: file not found (the retention run did not write it)")
    rows = list(csv.reader(io.StringIO(path.read_text(errors="replace"))))
    rows = [row for row in rows if row]
    if not rows or tuple(rows[0]) != COLUMNS:
        raise RetentionError(f"{path}: the header is {rows[0] if rows else 'missing'}, not {','.join(COLUMNS)}")
    steps = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise RetentionError(f"{path}:{number}: {len(row)} fields where the header has {len(COLUMNS)}")
        try:
            supply, crossings, first, second = float(row[0]), int(row[1]), float(row[2]), float(row[3])
        except ValueError:
            raise RetentionError(f"{path}:{number}: not a number in {','.join(row)!r}") from None
        if not all(np.isfinite([supply, first, second])) or crossings not in (1, 3):
            raise RetentionError(f"{path}:{number}: {','.join(row)!r} is no hold butterfly")
        if (crossings == 3) != (first > 0 and second > 0):
            raise RetentionError(f"{path}:{number}: {crossings} crossings with lobes {first:g} V and {second:g} V")
        if steps and supply <= steps[-1].supply:
            raise RetentionError(f"{path}:{number}: supply {supply:g} V does not rise from {steps[-1].supply:g} V")
        steps.append(Step(supply, crossings, (first, second)))
    if not steps:
        raise RetentionError(f"{path}: no steps")
    return steps


def drv_of(steps, resolution=RESOLUTION):
    """The DRV in volts from a cell's steps: the lowest that holds, with every step below it closed
    and the nearest of them one resolution below."""
    holding = [step for step in steps if step.holds]
    closed = [step for step in steps if not step.holds]
    if not holding:
        raise RetentionError("no step holds")
    if not closed:
        raise RetentionError("no step has lost the state")
    lowest = holding[0]
    if closed[-1].supply > lowest.supply:
        raise RetentionError(f"the cell holds at {lowest.supply:.3f} V and loses its state above it, "
                             f"at {closed[-1].supply:.3f} V")
    gap = round((lowest.supply - closed[-1].supply) * 1000)
    if gap != resolution:
        raise RetentionError(f"the closed step below {lowest.supply:.3f} V is {gap} mV away, not {resolution} mV")
    return lowest.supply


def worst(values):
    """The greatest DRV with its key, from a mapping of a key (condition, sample) to a DRV in volts.

    Ties keep the first key. A missing figure is an error, never a pass."""
    if not values:
        raise RetentionError("no DRV to take the worst of")
    found = None
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise RetentionError(f"{key}: no DRV")
        if found is None or value > found[1]:
            found = (key, value)
    return found


@dataclass
class Cell:
    """The names by which a driver reaches one cell of a retention deck."""

    supply: str
    forcing_q: str
    forcing_qb: str
    q: str
    qb: str


BENCH_CELL = Cell("vsupply", "rq", "rqb", "v(xdut.q)", "v(xdut.qb)")


@dataclass
class Session:
    """ngspice in pipe mode on one retention deck, which keeps its circuit and its mismatch between steps."""

    folder: Path
    deck: str = "run.sp"
    log: str = "run.log"
    process: subprocess.Popen = None
    cpu: float = 0.0
    count: int = field(default=0)

    def __enter__(self):
        self.folder = Path(self.folder)
        program = simulate._ngspice()
        self.stream = open(self.folder / self.log, "w")
        self.process = subprocess.Popen([program, "-p", self.deck], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, start_new_session=True)
        with simulate.RUNNING_LOCK:
            simulate.RUNNING.add(self.process.pid)
            if simulate.STOPPING.is_set():
                os.killpg(self.process.pid, signal.SIGKILL)
        try:
            self.command([])
        except BaseException:
            self.__exit__(None, None, None)
            raise
        return self

    def __exit__(self, kind, value, traceback):
        try:
            if self.process.poll() is None:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
                except OSError:
                    pass
            self.process.stdout.read()
        finally:
            _, status, usage = os.wait4(self.process.pid, 0)
            with simulate.RUNNING_LOCK:
                simulate.RUNNING.discard(self.process.pid)
            self.cpu = usage.ru_utime + usage.ru_stime
            self.stream.close()
        return False

    def command(self, lines):
        """Sends lines to ngspice and returns what it printed. An error line or an early end raises."""
        self.count += 1
        marker = f"{MARKER}-{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except OSError:
            raise simulate.SimulationError(f"ngspice ended early, see {self.folder / self.log}") from None
        printed = []
        for line in self.process.stdout:
            self.stream.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            self.stream.flush()
            raise simulate.SimulationError(f"ngspice ended early, see {self.folder / self.log}")
        self.stream.flush()
        errors = simulate._errors("".join(printed))
        if errors:
            raise simulate.SimulationError(" | ".join(errors[:3]))
        return "".join(printed)


def step_commands(cells, supplies, idle=IDLE):
    """ngspice commands of one step: each cell at its supply, q forced and then qb forced."""
    lines = [f"alter {cell.supply} dc={supply:.4f}" for cell, supply in zip(cells, supplies)]
    sweep = f"dc vfraction {FORCED_LOW:g} {FORCED_HIGH:g} {sweep_step():.6g}"
    both = " ".join(f"{cell.q} {cell.qb}" for cell in cells)
    lines += [*(f"alter {cell.forcing_q} {FORCING:g}" for cell in cells),
              *(f"alter {cell.forcing_qb} {idle:g}" for cell in cells),
              sweep,
              f"wrdata hold_q.txt {both}",
              "destroy all",
              *(f"alter {cell.forcing_q} {idle:g}" for cell in cells),
              *(f"alter {cell.forcing_qb} {FORCING:g}" for cell in cells),
              sweep,
              f"wrdata hold_qb.txt {both}",
              "destroy all"]
    return lines


def run_step(session, cells, supplies, idle=IDLE):
    """The hold butterfly of each cell at its supply in volts, or the RetentionError of a butterfly that
    cannot be decided. A sweep that ngspice or its files fail raises for the whole deck."""
    for name in ("hold_q.txt", "hold_qb.txt"):
        (session.folder / name).unlink(missing_ok=True)
    session.command(step_commands(cells, supplies, idle))
    names = [name for cell in cells for name in (cell.q, cell.qb)]
    try:
        forced_q = wrdata.read(session.folder / "hold_q.txt", names, least_rows=POINTS)
        forced_qb = wrdata.read(session.folder / "hold_qb.txt", names, least_rows=POINTS)
    except wrdata.VectorFileError as error:
        raise RetentionError(str(error)) from None
    if len(forced_q[cells[0].q]) != POINTS or len(forced_qb[cells[0].q]) != POINTS:
        raise RetentionError(f"a hold sweep wrote {len(forced_q[cells[0].q])} and {len(forced_qb[cells[0].q])} "
                             f"rows, not {POINTS}")
    steps = []
    for cell, supply in zip(cells, supplies):
        try:
            steps.append(step_of(supply, forced_q[cell.q], forced_q[cell.qb], forced_qb[cell.qb], forced_qb[cell.q]))
        except RetentionError as error:
            steps.append(error)
    return steps


def measure(session, cells, idle=IDLE, report=None):
    """Bisects every cell of a deck side by side. Returns each cell's steps and its DRV in volts or its error."""
    searches = [Bisection() for _ in cells]
    steps = [[] for _ in cells]
    while True:
        asked = [(index, search.next()) for index, search in enumerate(searches) if not search.done]
        if not asked:
            break
        # a cell that is done waits at the upper end, where it holds
        supplies = [HIGHEST / 1000] * len(cells)
        for index, supply in asked:
            supplies[index] = supply / 1000
        found = run_step(session, cells, supplies, idle)
        for index, supply in asked:
            if isinstance(found[index], RetentionError):
                searches[index].fail(str(found[index]))
                continue
            steps[index].append(found[index])
            searches[index].tell(supply, found[index].holds)
            if report:
                report(index, found[index])
    results = []
    for search, cell_steps in zip(searches, steps):
        try:
            results.append((cell_steps, search.drv / 1000))
        except RetentionError as error:
            results.append((cell_steps, error))
    return results


def scan(session, cells, supplies, idle=IDLE):
    """The hold butterflies of every cell at each supply in volts, as for the datasheet's lobe curve.
    A butterfly that cannot be decided raises."""
    found = [[] for _ in cells]
    for supply in supplies:
        for index, step in enumerate(run_step(session, cells, [supply] * len(cells), idle)):
            if isinstance(step, RetentionError):
                raise step
            found[index].append(step)
    return found


def bench_deck(bench, header, netlist, options=OPTIONS, idle=IDLE):
    """The bench's deck with signoff's header and cells in front of its body, and the deck's options and idle resistance."""
    title, *body = Path(bench).read_text().splitlines()
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    for line in body:
        words = line.split()
        if words[:1] == [".option"]:
            line = ".option " + " ".join(f"{name}={value:g}" for name, value in options.items())
        elif words[:1] in (["rq"], ["rqb"]):
            line = f"{words[0]} {words[1]} {words[2]} {FORCING if words[0] == 'rq' else idle:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_bench(bench, header, netlist, folder, options=OPTIONS, idle=IDLE, out=sys.stdout):
    """Bisects the bench's one cell and returns its steps and its DRV in volts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(bench_deck(bench, header, netlist, options, idle))

    def report(index, step):
        state = "holds" if step.holds else "lost"
        print(f"{step.supply:.3f} V: {step.crossings} crossings, {state}, smaller lobe {step.smaller * 1000:.2f} mV, "
              f"fit moved {step.moved * 1000:.2f} mV", file=out, flush=True)

    with Session(folder) as session:
        ((steps, drv),) = measure(session, [BENCH_CELL], idle, report)
    print(f"{session.count} ngspice commands, {session.cpu:.2f} CPU seconds", file=out)
    write_steps(folder / "retention.csv", steps)
    if isinstance(drv, RetentionError):
        raise drv
    checked = drv_of(read_steps(folder / "retention.csv"))
    if abs(checked - drv) > 1e-9:
        raise RetentionError(f"the steps give a DRV of {checked:.3f} V, the bisection {drv:.3f} V")
    return steps, drv


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m coasize.retention BENCH, with signoff's SIGNOFF_HEADER, SIGNOFF_NETLIST and "
              "SIGNOFF_DIR set", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"coasize.retention: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    bench = Path(argv[0])
    if not bench.is_file():
        print(f"coasize.retention: bench {bench} not found", file=sys.stderr)
        return 2
    try:
        _, drv = run_bench(bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           os.environ["SIGNOFF_DIR"])
    except (RetentionError, simulate.SimulationError, OSError) as error:
        print(f"coasize.retention: {error}", file=sys.stderr)
        return 1
    print(f"drv = {drv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
