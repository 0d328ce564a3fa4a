import csv
import hashlib
import io
import os
import re
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coasize import kit, netlist, retention
from coasize.measure import butterfly, ncurve, wrdata, write

LARGEST_DECK = 64

# forced sweeps of the butterflies in fractions of the supply, 5% past both rails as in the bench
FORCED_LOW = -0.05
FORCED_HIGH = 1.05
FORCED_STEP = 0.005

# Bitline step of the write sweep near the flip, in volts, as in the bench. On 2 mV steps one lvt
# cell at sf and -40 C flipped 7 mV above the bench's write margin, as the step near the flip
# took the solution out of the shrinking basin of its old state. A coarse sweep finds the flip,
# and a window on the bench's step from the last coarse point before it measures the margin.
WRITE_STEP = 0.001
COARSE_STEP = 0.01
WINDOW = 0.06

# As in the write bench, each write sweep starts these steps above VDD with its cell held in
# q = 1 on all but the last, since a cell that is bistable at the second point of a DC sweep
# can land in its mirror state there (seen on an lvt pull-down at sf and 125 C, alone in its
# deck). write.measured leaves those steps out.
HELD_STEPS = write.HELD_STEPS
HOLD = 1e-3

# the N-curve bench runs 20 mV past the supply
NCURVE_OVERRUN = 0.02

# forcing resistors, as in the benches
FORCING = 1e-3
IDLE = 1e12

# gmin and abstol of the currents bench, and ngspice's reltol, since with the forced sweeps'
# 1e-6 the leakage operating point of some cells at -40 C and 1.8 V landed on the metastable
# point. At sf, -40 C and 1.2 V some still do with 1e-3, and Deck.figures refuses them.
CURRENT_OPTIONS = "gmin=1e-18 abstol=1e-18 reltol=1e-3"

# Newton iteration limits of an operating point and of a DC step. The step's limit is raised from
# ngspice's 50, since a step that fails falls back to gmin stepping from scratch, which can land
# a cell that is still bistable in either state.
ITERATIONS = "itl1=100 itl2=1000"

# The forced sweeps of a shared deck stop iterating at the deck's worst cell, so with ngspice's
# reltol of 1e-3 a cell's read SNM moved by 3e-6 relative when three cells joined its deck, and
# its last printed digit with it. 1e-6 keeps each cell's figures apart from its neighbours'.
FORCED_OPTIONS = "reltol=1e-6"

# Each write sweep moves one cell, while the other cells of its deck wait at BL = VDD. When all
# cells shared one write sweep, cells far from their own flip changed state at the step where
# another cell flipped and ngspice fell back to gmin stepping from scratch (up to 0.27 V early at
# fs and 125 C in a deck of eight). The forced sweeps and the currents have one solution for each
# cell and are shared. Write decks of four cost 0.18 CPU seconds a cell in the default sweep, and
# decks of eight 0.23, since the waiting cells are solved at every step.
WRITE_DECK = 4

# Every cell of a retention deck is solved at every step of every other cell's bisection, and a
# step at which one cell falls back to gmin stepping takes all cells with it, so at ss and -40 C
# a deck of 16 candidates of the default sweep cost 46 CPU seconds against 9.5 for the same cells
# in decks of one. At 125 C larger decks cost less. Over the default sweep's DRV stage, decks of
# four cost about three quarters of decks of one (README, Cost).
RETENTION_DECK = 4

FILES = ("read_q.txt", "read_qb.txt", "hold_qb.txt", "hold_q.txt", "leakage.txt", "read_current.txt",
         "pullup_current.txt")
WRITE_FILES = tuple(f"{kind}{index}.txt" for index in range(LARGEST_DECK) for kind in ("coarse", "window"))

FIGURES = ("read_snm", "hold_snm", "write_margin", "write_trip_current", "static_voltage_noise_margin",
           "static_current_noise_margin", "write_trip_voltage", "read_current", "pullup_current", "leakage")

UNITS = {"read_snm": "V", "hold_snm": "V", "write_margin": "V", "write_trip_current": "uA",
         "static_voltage_noise_margin": "V", "static_current_noise_margin": "uA", "write_trip_voltage": "V",
         "read_current": "uA", "pullup_current": "uA", "leakage": "pA"}

# signoff starts ngspice with these lines in a .spiceinit of its own. Its compatibility mode hs a
# draws other mismatch than ngspice's own mode (sample 1 at ss and -40 C: a DRV of 0.141 V in it
# against 0.088 V without, tests/test_retention_second.py), so every mismatch deck runs with them
# and its log must name the mode.
SIGNOFF_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
SIGNOFF_MODE = "Compatibility modes selected: hs a"

MISMATCH_PARTS = ("read", "current", "write", "retention")

# the figure of the retention decks, and the table of their bisections beside each cell's steps
RETENTION_FIGURES = ("drv",)
BISECTIONS = "drv.csv"
BISECTION_COLUMNS = ("cell", "drv", "reason")


# ngspice runs in their own sessions, so that a Ctrl-C reaches only coasize, which stops them
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    temp: float
    vdd: float

    @property
    def key(self):
        return f"{self.corner}_{self.temp:g}C_{self.vdd:g}V"


def subcircuit(sizing):
    """The subcircuit name of a sizing: widths and length in nm, then the pull-down and access flavours."""
    sizes = "_".join(str(round(value * 1000)) for value in
                     (sizing.pullup_width, sizing.access_width, sizing.pulldown_width, sizing.length))
    return f"cell_{sizes}_{sizing.pulldown_flavour}_{sizing.access_flavour}"


def _forced_points():
    return round((FORCED_HIGH - FORCED_LOW) / FORCED_STEP) + 1


def _coarse_points(vdd):
    return HELD_STEPS + round(vdd / COARSE_STEP) + 1


def _window_points():
    return HELD_STEPS + round(WINDOW / WRITE_STEP) + 1


def _names(sizings):
    """The subcircuit names of a deck's sizings, of which it holds 1 to LARGEST_DECK, each once."""
    if not 0 < len(sizings) <= LARGEST_DECK:
        raise SimulationError(f"a deck holds 1 to {LARGEST_DECK} candidates, not {len(sizings)}")
    names = [subcircuit(sizing) for sizing in sizings]
    if len(set(names)) != len(names):
        raise SimulationError("a deck holds the same sizing twice")
    return names


def models(process, through_lib=False):
    """The kit's models of one corner: its files included directly, as signoff loads them, or through .lib."""
    if through_lib:
        return [f".lib {kit.model_library()} {process}"]
    return kit.model_section(process)


def _cell_lines(index, name, writes):
    """The instance of one cell with its sources and forcing, as the forced and write decks drive it."""
    lines = []
    if writes:
        lines += [f"vwrite{index} write{index} 0 0",
                  f"vthreshold{index} threshold{index} 0 -1",
                  f"bbl{index} blsource{index} 0 v={{vdd}}-v(write{index})",
                  f"vbl{index} blsource{index} bl{index} 0"]
    else:
        lines += [f"vbl{index} bitline bl{index} 0"]
    lines += [f"x{index} bl{index} blb{index} wl supply{index} 0 supply{index} 0 {name}",
              f"vblb{index} vdd blb{index} 0",
              f"vsupply{index} vdd supply{index} 0",
              f"eq{index} forceq{index} 0 fractionq 0 {{vdd}}",
              f"rq{index} forceq{index} x{index}.q {IDLE:g}",
              f"eqb{index} forceqb{index} 0 fractionqb 0 {{vdd}}",
              f"rqb{index} forceqb{index} x{index}.qb {IDLE:g}",
              f".nodeset v(x{index}.q)={{vdd}} v(x{index}.qb)=0"]
    if writes:
        hold = f"u(v(threshold{index})-v(write{index}))"
        lines += [f"bholdq{index} x{index}.q 0 i={HOLD:g}*(v(x{index}.q)-{{vdd}})*{hold}",
                  f"bholdqb{index} x{index}.qb 0 i={HOLD:g}*v(x{index}.qb)*{hold}"]
    return lines


def _write_commands(indices, vdd):
    """The write sweeps of the cells, one at a time: coarse, then the window from the last coarse point before the flip."""
    writing = ["* write from q = 1, which the nodeset and the hold give, with the idle forcing at the stored levels",
               "alter vfractionq dc=1",
               "alter vfractionqb dc=0"]
    for index in indices:
        cell = f"v(bl{index}) v(x{index}.q) v(x{index}.qb)"
        writing += [f"* cell {index}, coarse, held on its first two steps",
                    f"alter vthreshold{index} dc={-(HELD_STEPS - 1.5) * COARSE_STEP:g}",
                    f"dc vwrite{index} {-HELD_STEPS * COARSE_STEP:g} {vdd:g} {COARSE_STEP:g}",
                    f"wrdata coarse{index}.txt {cell}",
                    f"let unflipped = v(x{index}.q) gt v(x{index}.qb)",
                    f"let last = vecmax(v(write{index}) * unflipped - 10 * (1 - unflipped))",
                    f"let start = last - {HELD_STEPS * WRITE_STEP:g}",
                    f"let stop = last + {WINDOW:g}",
                    f"let threshold = last - {(HELD_STEPS - 1.5) * WRITE_STEP:g}",
                    f"* cell {index}, the window from the last coarse point before the flip",
                    f"alter vthreshold{index} dc=$&threshold",
                    f"dc vwrite{index} $&start $&stop {WRITE_STEP:g}",
                    f"wrdata window{index}.txt {cell}",
                    f"alter vthreshold{index} dc=-1",
                    "destroy all"]
    return writing


PARTS = ("forced", "write", "all")


def _with_control(lines, commands=()):
    """The deck's text: its lines, then a control section of one thread with wrdata's layout and the commands."""
    return "\n".join([*lines, "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *([""] if commands else []), *commands, ".endc", ".end"]) + "\n"


def deck_text(condition, sizings, part="forced", through_lib=False):
    """One deck for one condition: one instance of each sizing, driven through the analyses in turn by alter.

    part is 'forced' for the forced sweeps and the currents, 'write' for the write sweeps, one cell
    at a time, or 'all' for both. through_lib loads the models as a designer's script would, for
    the benchmark.
    """
    if part not in PARTS:
        raise SimulationError(f"deck part {part!r} is not one of {', '.join(PARTS)}")
    writes = part in ("write", "all")
    names = _names(sizings)
    vdd = condition.vdd
    count = range(len(sizings))

    what = {"forced": "forced sweeps and currents", "write": "write sweeps", "all": "sweeps"}[part]
    lines = [f"coasize {what}, {len(sizings)} candidates at {condition.process}, {condition.temp:g} C and {vdd:g} V",
             *models(condition.process, through_lib),
             f".temp {condition.temp:g}",
             f".param vdd={vdd:g}",
             f".option {ITERATIONS}" + ("" if part == "write" else f" {FORCED_OPTIONS}")]
    for sizing, name in zip(sizings, names):
        lines += [f".subckt {name} {netlist.CELL_PORTS}", *netlist.device_lines(sizing), ".ends"]

    lines += ["",
              "vsupply vdd 0 {vdd}",
              "vwordline wl 0 {vdd}",
              *([] if writes else ["vbitline bitline 0 {vdd}"]),
              "vfractionq fractionq 0 0",
              "vfractionqb fractionqb 0 0"]
    for index, name in zip(count, names):
        lines += _cell_lines(index, name, writes)

    def alter(resistor, value):
        return [f"alter {resistor}{index} {value:g}" for index in count]

    def cells(*vectors):
        return " ".join(vector.format(index) for index in count for vector in vectors)

    sweep = f"{FORCED_LOW:g} {FORCED_HIGH:g} {FORCED_STEP:g}"
    butterflies = [
        "* read bias, q forced",
        *alter("rq", FORCING),
        f"dc vfractionq {sweep}",
        f"wrdata read_q.txt {cells('v(x{}.q)', 'v(x{}.qb)', 'i(eq{})')}",
        "destroy all",
        "",
        "* read bias, qb forced",
        *alter("rq", IDLE),
        *alter("rqb", FORCING),
        f"dc vfractionqb {sweep}",
        f"wrdata read_qb.txt {cells('v(x{}.q)', 'v(x{}.qb)')}",
        "destroy all",
        "",
        "* hold bias, qb forced",
        "alter vwordline dc=0",
        f"dc vfractionqb {sweep}",
        f"wrdata hold_qb.txt {cells('v(x{}.q)', 'v(x{}.qb)')}",
        "destroy all",
        "",
        "* hold bias, q forced",
        *alter("rqb", IDLE),
        *alter("rq", FORCING),
        f"dc vfractionq {sweep}",
        f"wrdata hold_q.txt {cells('v(x{}.q)', 'v(x{}.qb)')}",
        "destroy all",
        "",
        *alter("rq", IDLE),
        f"alter vwordline dc={vdd:g}",
        ""]
    writing = _write_commands(count, vdd)
    currents = [
        "* standby leakage in the state q = 1, the mirror of the bench's q = 0",
        f"option {CURRENT_OPTIONS}",
        "alter vfractionq dc=1",
        "alter vwordline dc=0",
        "op",
        f"wrdata leakage.txt {cells('i(vsupply{})', 'i(vbl{})', 'i(vblb{})', 'v(x{}.q)', 'v(x{}.qb)')}",
        "destroy all",
        "",
        "* read current, qb forced to the supply",
        f"alter vwordline dc={vdd:g}",
        "alter vfractionq dc=0",
        "alter vfractionqb dc=1",
        *alter("rqb", FORCING),
        "op",
        f"wrdata read_current.txt {cells('i(vbl{})')}",
        "destroy all",
        "",
        "* pull-up current, q and qb forced to 0 V",
        "alter vwordline dc=0",
        "alter vfractionqb dc=0",
        *alter("rq", FORCING),
        "op",
        f"wrdata pullup_current.txt {cells('i(eq{})')}",
        "destroy all"]
    return _with_control(lines, {"forced": butterflies + currents, "write": writing,
                                 "all": butterflies + writing + currents}[part])


def retention_deck_text(condition, sizings):
    """One deck of hold butterflies at one corner and temperature, which coasize.retention bisects.

    Each sizing sits on a supply source of its own, with its bitlines and n-well on that supply,
    since the bisection steps every cell to a supply of its own. One fraction source forces all
    cells, each cell's forcing node at v(fraction) times its own supply, as in the retention bench.
    The condition's supply plays no part.
    """
    names = _names(sizings)
    options = " ".join(f"{name}={value:g}" for name, value in retention.OPTIONS.items())
    lines = [f"coasize retention, {len(sizings)} candidates at {condition.process} and {condition.temp:g} C",
             f"* bisected from {retention.LOWEST} mV to {retention.HIGHEST} mV in steps down to "
             f"{retention.RESOLUTION} mV, "
             f"{retention.POINTS} points from {retention.FORCED_LOW:g} to {retention.FORCED_HIGH:g} of the supply, "
             f"noise floor {retention.NOISE_FLOOR:g} of the supply",
             *models(condition.process),
             f".temp {condition.temp:g}",
             f".option {options}"]
    for sizing, name in zip(sizings, names):
        lines += [f".subckt {name} {netlist.CELL_PORTS}", *netlist.device_lines(sizing), ".ends"]

    lines += ["",
              "vwordline wl 0 0",
              "vfraction fraction 0 0"]
    for index, name in enumerate(names):
        lines += [f"vsupply{index} supply{index} 0 {retention.HIGHEST / 1000:g}",
                  f"x{index} supply{index} supply{index} wl supply{index} 0 supply{index} 0 {name}",
                  f"bforce{index} force{index} 0 v=v(fraction)*v(supply{index})",
                  f"rq{index} force{index} x{index}.q {retention.FORCING:g}",
                  f"rqb{index} force{index} x{index}.qb {retention.IDLE:g}"]
    return _with_control(lines)


def retention_cells(count):
    """The names by which coasize.retention reaches each cell of a retention deck, given by their count or indices."""
    indices = range(count) if isinstance(count, int) else count
    return [retention.Cell(f"vsupply{index}", f"rq{index}", f"rqb{index}", f"v(x{index}.q)", f"v(x{index}.qb)")
            for index in indices]


def steps_file(index):
    return f"steps{index}.csv"


def mismatch_seed(candidate_seed, condition, first):
    """The seed of the deck whose samples start at first, from the candidate's seed, the condition and that sample alone."""
    digest = hashlib.sha256(f"{candidate_seed}:{condition.key}:{first}".encode()).hexdigest()
    return int(digest[:8], 16) % (2**31 - 1) + 1


def mismatch_models(process):
    """The corner's model files with mismatch on, which the kit's section turns off in its first lines."""
    lines = models(process)
    switches = [index for index, line in enumerate(lines) if line.lower().split() == [".param", "mc_mm_switch=0"]]
    if len(switches) != 1:
        raise SimulationError(f"the kit's section {process} sets MC_MM_SWITCH=0 {len(switches)} times, not once")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    return lines


def _samples(samples, active):
    if not 0 < samples <= LARGEST_DECK:
        raise SimulationError(f"a mismatch deck holds 1 to {LARGEST_DECK} samples, not {samples}")
    active = list(range(samples) if active is None else active)
    if not active or len(set(active)) != len(active) or any(not 0 <= index < samples for index in active):
        raise SimulationError(f"the samples run, {active}, are not distinct samples of the {samples} in the deck")
    return sorted(active)


def mismatch_deck_text(condition, sizing, part, samples, seed, active=None):
    """One deck of samples instances of one sizing at one condition, each instance a mismatch sample.

    Every instance draws its own mismatch from the seed in the order of the instances, so a deck
    that runs some of them (active, all by default) still holds the others, parked with every port
    at 0 V, and each instance keeps its draw. A parked cell is still solved at every point, so
    parking serves the reruns of a failed deck, not a smaller deck. part is 'read' for the read
    butterfly, 'current' for the read current, 'write' for the write sweeps, one cell at a time,
    or 'retention' for hold butterflies that coasize.retention bisects.
    """
    if part not in MISMATCH_PARTS:
        raise SimulationError(f"mismatch deck part {part!r} is not one of {', '.join(MISMATCH_PARTS)}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 2**31:
        raise SimulationError(f"the seed {seed!r} is not a whole number from 1 to 2^31 - 1")
    active = _samples(samples, active)
    name = subcircuit(sizing)
    vdd = condition.vdd
    options = {"read": f"{ITERATIONS} {FORCED_OPTIONS}", "current": f"{ITERATIONS} {CURRENT_OPTIONS}",
               "write": ITERATIONS,
               "retention": " ".join(f"{key}={value:g}" for key, value in retention.OPTIONS.items())}[part]
    what = {"read": "read butterflies", "current": "read currents", "write": "write sweeps",
            "retention": "retention"}[part]
    at = (f"{condition.process} and {condition.temp:g} C" if part == "retention" else
          f"{condition.process}, {condition.temp:g} C and {vdd:g} V")
    lines = [f"coasize mismatch {what}, {len(active)} of {samples} samples of {name} at {at}",
             *mismatch_models(condition.process),
             f".option seed={seed}",
             f".temp {condition.temp:g}",
             *([] if part == "retention" else [f".param vdd={vdd:g}"]),
             f".option {options}",
             f".subckt {name} {netlist.CELL_PORTS}", *netlist.device_lines(sizing), ".ends",
             ""]

    if part == "retention":
        lines += ["vwordline wl 0 0",
                  "vfraction fraction 0 0"]
    else:
        lines += ["vsupply vdd 0 {vdd}",
                  "vwordline wl 0 {vdd}",
                  *([] if part == "write" else ["vbitline bitline 0 {vdd}"]),
                  "vfractionq fractionq 0 0",
                  "vfractionqb fractionqb 0 0"]
    for index in range(samples):
        if index not in active:
            lines.append(f"x{index} 0 0 0 0 0 0 0 {name}")
        elif part == "retention":
            lines += [f"vsupply{index} supply{index} 0 {retention.HIGHEST / 1000:g}",
                      f"x{index} supply{index} supply{index} wl supply{index} 0 supply{index} 0 {name}",
                      f"bforce{index} force{index} 0 v=v(fraction)*v(supply{index})",
                      f"rq{index} force{index} x{index}.q {retention.FORCING:g}",
                      f"rqb{index} force{index} x{index}.qb {retention.IDLE:g}"]
        else:
            lines += _cell_lines(index, name, part == "write")

    def alter(resistor, value):
        return [f"alter {resistor}{index} {value:g}" for index in active]

    def cells(*vectors):
        return " ".join(vector.format(index) for index in active for vector in vectors)

    sweep = f"{FORCED_LOW:g} {FORCED_HIGH:g} {FORCED_STEP:g}"
    commands = {
        "read": ["* read bias, q forced",
                 *alter("rq", FORCING),
                 f"dc vfractionq {sweep}",
                 f"wrdata read_q.txt {cells('v(x{}.q)', 'v(x{}.qb)')}",
                 "destroy all",
                 "",
                 "* read bias, qb forced",
                 *alter("rq", IDLE),
                 *alter("rqb", FORCING),
                 f"dc vfractionqb {sweep}",
                 f"wrdata read_qb.txt {cells('v(x{}.q)', 'v(x{}.qb)')}",
                 "destroy all"],
        "current": ["* read current, qb forced to the supply",
                    "alter vfractionqb dc=1",
                    *alter("rqb", FORCING),
                    "op",
                    f"wrdata read_current.txt {cells('i(vbl{})')}",
                    "destroy all"],
        "write": _write_commands(active, vdd),
        "retention": [],
    }[part]
    return _with_control(lines, commands)


def mismatch_files(part, active):
    """The output files of a mismatch deck's part for its samples run."""
    if part == "read":
        return ["read_q.txt", "read_qb.txt"]
    if part == "current":
        return ["read_current.txt"]
    if part == "write":
        return [f"{kind}{index}.txt" for index in active for kind in ("coarse", "window")]
    if part == "retention":
        return [BISECTIONS, *(steps_file(index) for index in active)]
    raise SimulationError(f"mismatch deck part {part!r} is not one of {', '.join(MISMATCH_PARTS)}")


def _table(path, names, rows):
    """Columns of one wrdata file, which must hold exactly the expected vectors and rows."""
    columns = wrdata.read(path, names, least_rows=rows)
    found = len(next(iter(columns.values())))
    if found != rows:
        raise wrdata.VectorFileError(f"{path}: {found} rows where the analysis has {rows}")
    return columns


def _measure(figures, failures, names, function):
    try:
        found = function()
    except (butterfly.ButterflyError, write.WriteError, ncurve.NCurveError) as error:
        for name in names:
            failures[name] = str(error)
        return
    figures.update(zip(names, found))


class WriteDeck:
    """The write sweeps of a deck, read once, and the write margin of each of its candidates."""

    def __init__(self, folder, condition, count, indices=None):
        self.folder = Path(folder)
        self.condition = condition
        self.sweeps = {}
        for index in range(count) if indices is None else indices:
            names = [f"v(bl{index})", f"v(x{index}.q)", f"v(x{index}.qb)"]
            coarse = _table(self.folder / f"coarse{index}.txt", names, _coarse_points(condition.vdd))
            window = _table(self.folder / f"window{index}.txt", names, _window_points())
            self.sweeps[index] = ([coarse[name] for name in names], [window[name] for name in names])

    def figures(self, index):
        figures, failures = {}, {}
        _measure(figures, failures, ("write_margin",), lambda: (self.margin(index),))
        return figures, failures

    def margin(self, index):
        """The write margin from the coarse sweep with the window put in its place."""
        vdd = self.condition.vdd
        coarse, window = self.sweeps[index]
        bitline, q, qb = write.measured(*coarse, vdd)
        # a window after a coarse sweep that never flipped runs past 0 V
        inside = slice(HELD_STEPS, HELD_STEPS + int(np.count_nonzero(window[0][HELD_STEPS:] > -WRITE_STEP / 2)))
        window_bitline, window_q, window_qb = (column[inside] for column in window)
        if window_bitline.size == 0:
            return write.write_margin(bitline, q, qb, vdd)
        if np.any(np.diff(window_bitline) >= 0):
            raise write.WriteError("the bitline of the write window does not fall at every point")
        top, bottom = window_bitline[0] + WRITE_STEP / 2, window_bitline[-1] - WRITE_STEP / 2
        above, below = bitline > top, bitline < bottom
        if window_q[-1] > window_qb[-1] and np.any(q[below] < qb[below]):
            raise write.WriteError(
                f"the cell has not flipped at BL = {window_bitline[-1]:g} V, the end of the write window, "
                f"while the coarse sweep had it flipped before")
        merged = [np.concatenate([column[above], fine, column[below]])
                  for column, fine in ((bitline, window_bitline), (q, window_q), (qb, window_qb))]
        return write.write_margin(*merged, vdd)


class Deck:
    """The output files of one full deck, read once, and the figures of each of its candidates."""

    def __init__(self, folder, condition, count):
        self.folder = Path(folder)
        self.condition = condition
        forced = _forced_points()
        index = range(count)
        both = [name for i in index for name in (f"v(x{i}.q)", f"v(x{i}.qb)")]
        self.read_q = _table(self.folder / "read_q.txt",
                             [name for i in index for name in (f"v(x{i}.q)", f"v(x{i}.qb)", f"i(eq{i})")], forced)
        self.read_qb = _table(self.folder / "read_qb.txt", both, forced)
        self.hold_qb = _table(self.folder / "hold_qb.txt", both, forced)
        self.hold_q = _table(self.folder / "hold_q.txt", both, forced)
        self.leakage = _table(self.folder / "leakage.txt",
                              [name for i in index for name in (f"i(vsupply{i})", f"i(vbl{i})", f"i(vblb{i})",
                                                                 f"v(x{i}.q)", f"v(x{i}.qb)")], 1)
        self.read_current = _table(self.folder / "read_current.txt", [f"i(vbl{i})" for i in index], 1)
        self.pullup_current = _table(self.folder / "pullup_current.txt", [f"i(eq{i})" for i in index], 1)

    def figures(self, index):
        """Figures of one candidate in the benches' units, and the reason of each figure that failed."""
        figures, failures = {}, {}
        q, qb, vdd = f"v(x{index}.q)", f"v(x{index}.qb)", self.condition.vdd

        # A butterfly with a third stable state fails the candidate here, though the benches' post
        # measures its outer lobes. Such a cell sits next to a destructive read, and none is chosen.
        def snm(forced_q, forced_qb):
            return (butterfly.square(forced_q[q], forced_q[qb], forced_qb[qb], forced_qb[q]),)

        _measure(figures, failures, ("read_snm",), lambda: snm(self.read_q, self.read_qb))
        _measure(figures, failures, ("hold_snm",), lambda: snm(self.hold_q, self.hold_qb))

        def curve():
            voltage = self.read_q[q]
            current = -self.read_q[f"i(eq{index})"]
            inside = (voltage >= -1e-9) & (voltage <= vdd + NCURVE_OVERRUN + 1e-9)
            found = ncurve.analyse(voltage[inside], current[inside])
            return (found.write_trip_current * 1e6, found.static_voltage_noise_margin,
                    found.static_current_noise_margin * 1e6, found.write_trip_voltage)

        _measure(figures, failures, ("write_trip_current", "static_voltage_noise_margin",
                                     "static_current_noise_margin", "write_trip_voltage"), curve)

        def standby():
            stored_q, stored_qb = float(self.leakage[q][0]), float(self.leakage[qb][0])
            if stored_q - stored_qb < write.HELD_FRACTION * vdd:
                raise write.WriteError(f"the leakage operating point has q = {stored_q:.4g} V and qb = "
                                       f"{stored_qb:.4g} V, not the stored state q = 1")
            total = sum(float(self.leakage[f"{kind}{index})"][0]) for kind in ("i(vsupply", "i(vbl", "i(vblb"))
            return (total * 1e12,)

        _measure(figures, failures, ("leakage",), standby)
        figures["read_current"] = float(self.read_current[f"i(vbl{index})"][0]) * 1e6
        figures["pullup_current"] = float(self.pullup_current[f"i(eq{index})"][0]) * 1e6
        return figures, failures


class RetentionDeck:
    """The bisections of a finished retention deck, read once, and the DRV of each of its candidates from its steps."""

    def __init__(self, folder, condition, count, indices=None):
        self.folder = Path(folder)
        self.condition = condition
        cells = list(range(count) if indices is None else indices)
        count = len(cells)
        path = self.folder / BISECTIONS
        if not path.is_file():
            raise retention.RetentionError(f"{path}: file not found (the retention run did not write it)")
        rows = [row for row in csv.reader(io.StringIO(path.read_text(errors="replace"))) if row]
        if not rows or tuple(rows[0]) != BISECTION_COLUMNS:
            raise retention.RetentionError(f"{path}: the header is {rows[0] if rows else 'missing'}, "
                                           f"not {','.join(BISECTION_COLUMNS)}")
        if len(rows) - 1 != count:
            raise retention.RetentionError(f"{path}: {len(rows) - 1} cells where the deck holds {count}")
        self.bisections = {}
        for number, (index, row) in enumerate(zip(cells, rows[1:]), start=2):
            if len(row) != len(BISECTION_COLUMNS) or row[0] != str(index):
                raise retention.RetentionError(f"{path}:{number}: {','.join(row)!r} is not the line of cell {index}")
            drv, reason = row[1], row[2]
            if bool(drv) == bool(reason):
                raise retention.RetentionError(f"{path}:{number}: a cell has either a DRV or a reason")
            try:
                value = float(drv) if drv else None
            except ValueError:
                raise retention.RetentionError(f"{path}:{number}: not a number in {drv!r}") from None
            self.bisections[index] = (value, reason)

    def figures(self, index):
        """The candidate's DRV in volts, recomputed from its steps, or the reason why it has none."""
        drv, reason = self.bisections[index]
        if reason:
            return {}, {"drv": reason}
        try:
            found = retention.drv_of(retention.read_steps(self.folder / steps_file(index)))
        except retention.RetentionError as error:
            return {}, {"drv": str(error)}
        if abs(found - drv) > 1e-9:
            return {}, {"drv": f"the steps give a DRV of {found:.3f} V, the bisection {drv:.3f} V"}
        return {"drv": found}, {}


class MismatchDeck:
    """The outputs of a finished mismatch deck, read once, and the figure of each sample run in it.

    A missing or garbled output raises, which fails every sample of the deck.
    """

    def __init__(self, folder, condition, part, active):
        self.folder = Path(folder)
        self.condition = condition
        self.part = part
        self.active = list(active)
        if part == "read":
            names = [name for index in self.active for name in (f"v(x{index}.q)", f"v(x{index}.qb)")]
            self.read_q = _table(self.folder / "read_q.txt", names, _forced_points())
            self.read_qb = _table(self.folder / "read_qb.txt", names, _forced_points())
        elif part == "current":
            self.current = _table(self.folder / "read_current.txt", [f"i(vbl{index})" for index in self.active], 1)
        elif part == "write":
            self.deck = WriteDeck(self.folder, condition, 0, self.active)
        elif part == "retention":
            self.deck = RetentionDeck(self.folder, condition, 0, self.active)
        else:
            raise SimulationError(f"mismatch deck part {part!r} is not one of {', '.join(MISMATCH_PARTS)}")

    def value(self, index):
        """The sample's figure in the benches' unit and an empty reason, or None and the reason why it has none."""
        if index not in self.active:
            raise SimulationError(f"sample {index} did not run in {self.folder}")
        if self.part == "read":
            q, qb = f"v(x{index}.q)", f"v(x{index}.qb)"
            try:
                return butterfly.square(self.read_q[q], self.read_q[qb], self.read_qb[qb], self.read_qb[q]), ""
            except butterfly.ButterflyError as error:
                return None, f"read_snm: {error}"
        if self.part == "current":
            return float(self.current[f"i(vbl{index})"][0]) * 1e6, ""
        figures, failures = self.deck.figures(index)
        if failures:
            return None, "; ".join(f"{name}: {reason}" for name, reason in failures.items())
        ((_, value),) = figures.items()
        return value, ""


def _ngspice():
    found = shutil.which("ngspice")
    if found is None:
        raise SimulationError("ngspice is not on PATH")
    return found


def _errors(log):
    return [line.strip() for line in log.splitlines() if "error" in line.lower()]


def ngspice(folder, deck="run.sp", log="run.log"):
    """Runs ngspice in batch mode on a deck in its folder and returns its exit code, its log and its CPU seconds."""
    folder = Path(folder)
    with open(folder / log, "w") as stream:
        process = subprocess.Popen([_ngspice(), "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        with RUNNING_LOCK:
            RUNNING.add(process.pid)
            if STOPPING.is_set():
                os.killpg(process.pid, signal.SIGKILL)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            with RUNNING_LOCK:
                RUNNING.discard(process.pid)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (folder / log).read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def failure(code, log, folder, needed=()):
    """Why a run failed (an error line, an exit code, a missing output file), or an empty string."""
    errors = _errors(log)
    if errors:
        return " | ".join(errors[:3])
    if code != 0:
        return f"ngspice exit code {code}: {log.strip().splitlines()[-1:] or 'no output'}"
    missing = [name for name in needed if not (Path(folder) / name).is_file()]
    if missing:
        return f"ngspice wrote no {missing[0]}"
    return ""


def _reused_or_ready(folder, text, outputs):
    """The result of a finished run of text in folder, or None once the folder holds text and none of its outputs."""
    deck = folder / "run.sp"
    done = folder / "done.txt"
    if done.is_file() and deck.is_file() and deck.read_text() == text:
        return {"status": "done", "message": "", "cpu": float(done.read_text().split()[0]), "reused": True}

    if STOPPING.is_set():
        raise SimulationError("the sweep is stopping, so no deck starts")
    folder.mkdir(parents=True, exist_ok=True)
    done.unlink(missing_ok=True)
    for path in outputs:
        path.unlink(missing_ok=True)
    deck.write_text(text)
    return None


def run_deck(folder, text, part="forced"):
    """Runs one deck in its own folder, or reuses its finished run, and returns what happened.

    The result holds status 'done' or 'failed', ngspice's message for a failed run, the CPU
    seconds of the run and whether it was reused. Part 'retention' runs a deck of
    retention_deck_text through run_retention. A finished run leaves done.txt last, so an
    interrupted one runs again.
    """
    if part == "retention":
        return run_retention(folder, text)
    folder = Path(folder)
    done = folder / "done.txt"
    writes = WRITE_FILES[:2 * text.count(".nodeset")]
    files = {"forced": FILES, "write": writes, "all": FILES + writes}[part]
    reused = _reused_or_ready(folder, text, [folder / name for name in FILES + WRITE_FILES])
    if reused:
        return reused
    code, log, cpu = ngspice(folder)

    message = failure(code, log, folder, files)
    if message:
        return {"status": "failed", "message": message, "cpu": cpu, "reused": False}
    done.write_text(f"{cpu:.3f} CPU seconds\n")
    return {"status": "done", "message": "", "cpu": cpu, "reused": False}


def run_retention(folder, text):
    """Bisects every cell of a retention deck side by side, or reuses the finished run, and returns what happened.

    Each cell's steps go to steps_file(index), and its DRV or the reason why its bisection failed
    to BISECTIONS, both before done.txt. A cell whose bisection fails, or whose butterfly crosses
    neither once nor three times, marks only itself. A deck that ngspice cannot finish fails
    whole, and the sweep splits it in halves.
    """
    folder = Path(folder)
    done = folder / "done.txt"
    reused = _reused_or_ready(folder, text, [folder / BISECTIONS, *folder.glob("steps*.csv")])
    if reused:
        return reused
    indices = [int(found) for found in re.findall(r"^vsupply(\d+) ", text, flags=re.MULTILINE)]
    session = retention.Session(folder)
    try:
        with session:
            results = retention.measure(session, retention_cells(indices))
    except (SimulationError, retention.RetentionError) as error:
        return {"status": "failed", "message": str(error), "cpu": session.cpu, "reused": False}

    table = io.StringIO()
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(BISECTION_COLUMNS)
    for index, (steps, drv) in zip(indices, results):
        retention.write_steps(folder / steps_file(index), steps)
        if isinstance(drv, retention.RetentionError):
            writer.writerow((index, "", str(drv)))
        else:
            writer.writerow((index, f"{drv:.3f}", ""))
    (folder / BISECTIONS).write_text(table.getvalue())
    done.write_text(f"{session.cpu:.3f} CPU seconds\n")
    return {"status": "done", "message": "", "cpu": session.cpu, "reused": False}


def check_mode(folder, log="run.log"):
    """Raises unless the run's log names signoff's compatibility mode, which a deck without it would not draw."""
    path = Path(folder) / log
    text = path.read_text(errors="replace") if path.is_file() else ""
    if SIGNOFF_MODE not in text:
        raise SimulationError(f"{path}: ngspice did not report '{SIGNOFF_MODE}', so it drew its mismatch unlike "
                              f"signoff")


def run_mismatch_deck(folder, text, part, active):
    """Runs one mismatch deck in signoff's mode, or reuses its finished run, and returns what happened, as run_deck.

    A run whose log does not name the mode raises SimulationError, since every deck would run so.
    """
    folder = Path(folder)
    done = folder / "done.txt"
    if done.is_file() and (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == text:
        check_mode(folder)
    outputs = [folder / name for name in mismatch_files(part, active)]
    if part == "retention":
        outputs += list(folder.glob("steps*.csv"))
    reused = _reused_or_ready(folder, text, outputs)
    if reused:
        return reused
    (folder / ".spiceinit").write_text("\n".join(SIGNOFF_INIT) + "\n")

    if part == "retention":
        # the deck is in place without its outputs, so run_retention runs it
        result = run_retention(folder, text)
    else:
        code, log, cpu = ngspice(folder)
        message = failure(code, log, folder, mismatch_files(part, active))
        result = {"status": "failed" if message else "done", "message": message, "cpu": cpu, "reused": False}
    if result["status"] == "done":
        try:
            check_mode(folder)
        except SimulationError:
            done.unlink(missing_ok=True)
            raise
        done.write_text(f"{result['cpu']:.3f} CPU seconds\n")
    return result


def stop_all():
    """Kills every ngspice run that this process started and that is still running, and starts no more."""
    with RUNNING_LOCK:
        STOPPING.set()
        running = list(RUNNING)
    for pid in running:
        try:
            os.killpg(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
