import io
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "retention"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import hold_transient  # noqa: E402
import skewed  # noqa: E402
from coasize import kit, retention, simulate  # noqa: E402
from coasize.measure import ncurve, wrdata  # noqa: E402
from spicerun import POOL, PRINTED, SCHEMATIC  # noqa: E402

BENCH = ROOT / "benches" / "dense6t" / "retention.sp"
NCURVE_DECK = CASES / "hold_ncurve.sp"

# Every check runs at ss and -40 C, where the channel currents near the DRV fall to tens of
# attoamperes. There gmin, abstol and the idle resistor weigh most against the cell, the N-curve's
# currents come nearest the solver's resolution, and a cell below its DRV loses its state slowest.
PROCESS = "ss"
TEMP = -40

# The transient hold runs at fs and 125 C as well, where the dense cell's DRV is worst (fs behaves
# as slow NMOS with fast PMOS on this kit) and the cell's currents are far larger, so that the
# plan's 1 s hold can show a cell below its DRV losing its state.
HOT_PROCESS = "fs"
HOT_TEMP = 125

# signoff's sample 1 at this condition, reached through the header alone
SAMPLE = 1

# signoff's ngspice runs in the kit's compatibility mode (its run.log says so), which draws other
# mismatch than ngspice's own mode. On the lvt cell of sizing.toml this module's run_bench gave
# sample 1 a DRV of 0.088 V in that mode and 0.080 V without it, so every deck here runs in that mode.
COMPATIBILITY = "set ngbehavior=hsa\n"
COMPATIBILITY_LOG = "Compatibility modes selected: hs a"

SETTINGS = {
    "default": (retention.OPTIONS, retention.IDLE),
    "tenfold": (retention.TENFOLD_OPTIONS, retention.TENFOLD_IDLE),
    # the idle resistor of the old butterfly bench, alone and under the tenfold test
    "tera": (retention.OPTIONS, 1e12),
    "tera_tenfold": (retention.TENFOLD_OPTIONS, 1e13),
}

# limits in mV
TENFOLD_MOVE = 5
SCAN_AGREEMENT = 2
NCURVE_AGREEMENT = 5
FAULT_MOVE = 5
SCAN_SPAN = 10

# A current under the deck's abstol carries no sign that ngspice vouches for. On the lvt cell of
# sizing.toml the current into q peaks at 1.2 aA between the first two crossings at 44 mV, and
# under 1 aA it comes in steps of 2^-65 A (0.027 aA). On a 1 mV scan of this deck from 30 to 65 mV
# the curve crossed zero 17 times at 43 mV without a floor, and floors of 0.5, 1, 2 and 5 aA put
# the lowest holding supply at 44, 44, 45 and 47 mV, against a butterfly DRV of 44 mV.
NCURVE_FLOOR = retention.OPTIONS["abstol"]
NCURVE_FILE = "hold_ncurve.txt"
NCURVE_VECTORS = ("v(xdut.q)", "i(vsense)")

# a read after the raise is decided only beyond this fraction of the supply
READ_FRACTION = 0.9


# decks, headers and runs

def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(COMPATIBILITY)
    return folder


def check_mode(log):
    if COMPATIBILITY_LOG not in log:
        raise simulate.SimulationError(f"ngspice did not report '{COMPATIBILITY_LOG}', so it ran unlike signoff")


def write_header(path, process=PROCESS, temp=TEMP, sample=None, section=kit.model_section):
    """The models and temperature that signoff puts in front of a bench, with mismatch for a sample.

    The kit's section sets MC_MM_SWITCH=0 itself, so a sample turns that line on before the model
    files and seeds ngspice as signoff does."""
    lines = list(section(process))
    if sample is not None:
        switches = [index for index, line in enumerate(lines) if line.lower().split() == [".param", "mc_mm_switch=0"]]
        if len(switches) != 1:
            raise retention.RetentionError(f"the section {process} sets MC_MM_SWITCH=0 {len(switches)} times, not once")
        lines[switches[0]] = ".param MC_MM_SWITCH=1"
        lines.append(f".option seed={sample}")
    lines.append(f".temp {temp}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def skewed_netlist(folder):
    """The skewed copy under the name that the bench instantiates."""
    path = Path(folder) / "dense6t_cell.spice"
    path.write_text(skewed.CELL.read_text().replace(f".subckt {skewed.NAME} ", ".subckt dense6t_cell "))
    return path


@dataclass
class Run:
    steps: list = None
    drv: float = None
    error: Exception = None
    cpu: float = None


def run_bench(folder, cell, sample, setting, process=PROCESS, temp=TEMP):
    folder = prepare(folder)
    header = write_header(folder / "header.spice", process, temp, sample)
    netlist = SCHEMATIC if cell == "dense6t" else skewed_netlist(folder)
    options, idle = SETTINGS[setting]
    out = io.StringIO()
    try:
        steps, drv = retention.run_bench(BENCH, header, netlist, folder, options, idle, out)
        found = Run(steps, drv)
    except retention.RetentionError as error:
        found = Run(error=error)
    check_mode((folder / "run.log").read_text())
    for line in out.getvalue().splitlines():
        if line.endswith(" CPU seconds"):
            found.cpu = float(line.split(", ")[1].split()[0])
    return found


class Runs:
    """Bench runs of this module, started on first need, two at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.started = {}

    def start(self, cell="dense6t", sample=None, setting="default", process=PROCESS, temp=TEMP):
        key = (cell, sample, setting, process, temp)
        if key not in self.started:
            folder = self.folder / "_".join(str(part) for part in key)
            self.started[key] = POOL.submit(run_bench, folder, *key)
        return self.started[key]

    def result(self, cell="dense6t", sample=None, setting="default", process=PROCESS, temp=TEMP):
        return self.start(cell, sample, setting, process, temp).result()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(tmp_path_factory.mktemp("retention_second"))


def drv_of(run):
    if run.error is not None:
        raise run.error
    return run.drv


# the checks

def millivolts(volts):
    """A DRV in whole mV. A missing, non-finite or fractional figure raises."""
    if volts is None or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise retention.RetentionError(f"{volts!r} is no DRV")
    found = round(volts * 1000)
    if abs(volts * 1000 - found) > 1e-6:
        raise retention.RetentionError(f"{volts!r} V is not a whole number of mV")
    return found


def moved(first, second):
    """How far apart two DRVs are, in mV."""
    return abs(millivolts(first) - millivolts(second))


def scan_drv(steps):
    """The DRV of a 1 mV scan in volts, its lowest holding supply, and every lost supply above it.

    A lost supply above the DRV makes the scan non-monotonic. A scan that holds at its lowest
    supply, holds nowhere or skips a millivolt raises."""
    if not steps:
        raise retention.RetentionError("no scanned supplies")
    steps = sorted(steps, key=lambda step: step.supply)
    supplies = [millivolts(step.supply) for step in steps]
    gaps = {later - earlier for earlier, later in zip(supplies, supplies[1:])}
    if gaps - {1}:
        raise retention.RetentionError(f"the scan steps by {sorted(gaps)} mV, not by 1 mV")
    holding = [step for step in steps if step.holds]
    if not holding:
        raise retention.RetentionError("no scanned supply holds")
    if steps[0].holds:
        raise retention.RetentionError(f"the scan holds at its lowest supply, {steps[0].supply:.3f} V, and brackets no DRV")
    lowest = holding[0].supply
    return lowest, [step.supply for step in steps if not step.holds and step.supply > lowest]


@dataclass(frozen=True)
class NStep:
    supply: float
    crossings: int
    static_current_noise_margin: float

    @property
    def holds(self):
        return self.crossings == 3


def ncurve_step(supply, voltage, current, floor=NCURVE_FLOOR):
    """One hold N-curve: 3 crossings hold, 1 has lost the state, any other count raises.

    Currents under the floor carry no sign. The current into q must be negative at 0 V, where the
    cell pulls q up, and positive at the supply. SINM is the greatest current between the first
    two crossings."""
    voltage, current = ncurve.check_curve(voltage, current)
    kept = np.abs(current) >= floor
    voltage, current = voltage[kept], current[kept]
    if len(current) < 2 or current[0] > 0 or current[-1] < 0:
        raise ncurve.NCurveError(f"at {supply:.3f} V the current into q does not run from negative at 0 V to positive "
                                 f"at the supply above a floor of {floor:g} A")
    found = ncurve.crossings(voltage, current)
    if len(found) == 1:
        return NStep(supply, 1, 0.0)
    if len(found) != 3:
        raise ncurve.NCurveError(f"at {supply:.3f} V the hold N-curve crosses zero {len(found)} times")
    (_, first), (_, second), _ = found
    return NStep(supply, 3, float(current[first:second].max()))


def ncurve_commands(supply):
    return [f"alter vsupply dc={supply:.4f}",
            f"dc vfraction 0 1 {1 / (retention.POINTS - 1):.6g}",
            f"wrdata {NCURVE_FILE} {' '.join(NCURVE_VECTORS)}",
            "destroy all"]


def run_ncurve(session, supply):
    (session.folder / NCURVE_FILE).unlink(missing_ok=True)
    session.command(ncurve_commands(supply))
    table = wrdata.read(session.folder / NCURVE_FILE, list(NCURVE_VECTORS), least_rows=retention.POINTS)
    if len(table[NCURVE_VECTORS[0]]) != retention.POINTS:
        rows = len(table[NCURVE_VECTORS[0]])
        raise ncurve.NCurveError(f"the N-curve sweep wrote {rows} rows, not {retention.POINTS}")
    return ncurve_step(supply, table[NCURVE_VECTORS[0]], table[NCURVE_VECTORS[1]])


def data_of(difference, supply=hold_transient.READ):
    """The data a cell reads after the raise, 1 with q high and 0 with q low. Anything short of
    READ_FRACTION of the supply either way is undecided and raises."""
    if not isinstance(difference, float) or not math.isfinite(difference):
        raise retention.RetentionError(f"{difference!r} is no q - qb")
    if difference >= READ_FRACTION * supply:
        return 1
    if difference <= -READ_FRACTION * supply:
        return 0
    raise retention.RetentionError(f"q - qb is {difference:.4g} V at {supply:g} V, so the read is undecided")


def printed(log, names):
    """The figures that a log prints as 'name = number'. A missing one raises."""
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise simulate.SimulationError(f"the log prints no {', '.join(missing)}")
    return figures


def run_transient(folder, hold, process=PROCESS, temp=TEMP):
    folder = prepare(folder)
    write_header(folder / "header.spice", process, temp)
    shutil.copy(SCHEMATIC, folder / "dense6t_cell.spice")
    shutil.copy(skewed.CELL, folder / "dense6t_skewed.spice")
    shutil.copy(hold_transient.path(hold, (process, temp)), folder / "run.sp")
    code, log, cpu = simulate.ngspice(folder)
    message = simulate.failure(code, log, folder)
    if message:
        raise simulate.SimulationError(f"ngspice failed in {folder}: {message}")
    check_mode(log)
    names = [f"{name}_{when}" for name, _, _ in hold_transient.cells(0, 0) for when in ("hold", "read")]
    return printed(log, names), cpu


# checks on made-up figures

@pytest.mark.parametrize("volts, expected", [(0.044, 44), (0.2, 200), (0.3, 300)])
def test_millivolts_of_a_drv(volts, expected):
    assert millivolts(volts) == expected


@pytest.mark.parametrize("volts", [None, float("nan"), float("inf"), "0.044", 0.0445])
def test_garbled_drv_fails(volts):
    with pytest.raises(retention.RetentionError):
        millivolts(volts)


@pytest.mark.parametrize("first, second, expected", [(0.044, 0.049, 5), (0.049, 0.044, 5), (0.044, 0.048, 4),
                                                     (0.048, 0.044, 4), (0.088, 0.287, 199)])
def test_move_in_both_orders(first, second, expected):
    assert moved(first, second) == expected


def test_tenfold_limit_is_strict():
    assert moved(0.044, 0.048) < TENFOLD_MOVE
    assert not moved(0.044, 0.049) < TENFOLD_MOVE
    assert not moved(0.049, 0.044) < TENFOLD_MOVE


def steps_at(millivolt_states):
    return [retention.Step(supply / 1000, 3 if holds else 1, (0.001, 0.001) if holds else (0.0, 0.0))
            for supply, holds in millivolt_states]


@pytest.mark.parametrize("order", [1, -1])
def test_scan_drv_of_a_monotonic_scan_in_both_orders(order):
    steps = steps_at([(42, False), (43, False), (44, True), (45, True)])[::order]
    assert scan_drv(steps) == (0.044, [])


def test_scan_drv_reports_a_lost_supply_above_it():
    steps = steps_at([(42, False), (43, True), (44, False), (45, True)])
    assert scan_drv(steps) == (0.043, [0.044])


@pytest.mark.parametrize("states", [[], [(42, False), (43, False)], [(42, True), (43, True)],
                                    [(42, False), (44, True), (45, True)]])
def test_undecided_scan_fails(states):
    with pytest.raises(retention.RetentionError):
        scan_drv(steps_at(states))


@pytest.mark.parametrize("bisected, scanned, agree", [(44, 46, True), (46, 44, True), (44, 47, False), (47, 44, False)])
def test_scan_agreement_limit(bisected, scanned, agree):
    assert (moved(bisected / 1000, scanned / 1000) <= SCAN_AGREEMENT) is agree


def fake_ncurve(peak, trough=-3e-17, points=201):
    """A current into q with a lobe of height peak between its first two crossings and one of depth trough after."""
    voltage = np.linspace(0.0, 0.1, points)
    current = np.full(points, -5e-17)
    current[60:100] = peak
    current[100:160] = trough
    current[160:] = 2e-17
    return voltage, current


def test_ncurve_holds_with_lobe_just_over_floor():
    step = ncurve_step(0.1, *fake_ncurve(1.01 * NCURVE_FLOOR))
    assert step.crossings == 3
    assert step.static_current_noise_margin == pytest.approx(1.01 * NCURVE_FLOOR)


def test_ncurve_lobe_just_under_floor_has_lost():
    step = ncurve_step(0.1, *fake_ncurve(0.99 * NCURVE_FLOOR))
    assert step.crossings == 1
    assert not step.holds


@pytest.mark.parametrize("first, second", [(4e-18, 7e-18), (7e-18, 4e-18)])
def test_ncurve_margin_is_greatest_current_in_both_orders(first, second):
    voltage, current = fake_ncurve(first)
    current[80:100] = second
    assert ncurve_step(0.1, voltage, current).static_current_noise_margin == max(first, second)


def test_ncurve_noise_under_floor_crosses_nothing():
    voltage, current = fake_ncurve(5e-18)
    current[120:130:2] = 2e-19
    assert ncurve_step(0.1, voltage, current).crossings == 3
    with pytest.raises(ncurve.NCurveError, match="13 times"):
        ncurve_step(0.1, voltage, current, floor=0.0)


@pytest.mark.parametrize("change", ["positive start", "negative end", "nan", "short"])
def test_garbled_ncurve_fails(change):
    voltage, current = fake_ncurve(5e-18)
    if change == "positive start":
        current[:60] = 1e-17
    elif change == "negative end":
        current[160:] = -1e-17
    elif change == "nan":
        current[30] = math.nan
    else:
        voltage = voltage[:-1]
    with pytest.raises(ncurve.NCurveError):
        ncurve_step(0.1, voltage, current)


def test_missing_ncurve_file_fails(tmp_path):
    with pytest.raises(wrdata.VectorFileError, match="not found"):
        wrdata.read(tmp_path / NCURVE_FILE, list(NCURVE_VECTORS))


@pytest.mark.parametrize("difference, data", [(1.8, 1), (0.9 * 1.8, 1), (-1.8, 0), (-0.9 * 1.8, 0)])
def test_read_after_raise(difference, data):
    assert data_of(difference) == data


@pytest.mark.parametrize("difference", [0.999 * 0.9 * 1.8, -0.999 * 0.9 * 1.8, 0.0322, math.nan, None])
def test_undecided_or_garbled_read_fails(difference):
    with pytest.raises(retention.RetentionError):
        data_of(difference)


def test_missing_printed_figure_fails():
    assert printed("below_hold          =  3.888956e-02\n", ["below_hold"]) == {"below_hold": 0.03888956}
    with pytest.raises(simulate.SimulationError, match="below_read"):
        printed("below_hold          =  3.888956e-02\nbelow_read = garbled\n", ["below_hold", "below_read"])


def test_missing_compatibility_mode_fails():
    with pytest.raises(simulate.SimulationError):
        check_mode("Note: No compatibility mode selected!\n")


def test_sample_header_switches_mismatch_on(tmp_path):
    text = write_header(tmp_path / "header.spice", sample=SAMPLE).read_text().lower()
    assert text.count(".param mc_mm_switch=1") == 1
    assert "mc_mm_switch=0" not in text
    assert text.index("mc_mm_switch=1") < text.index(".include")
    assert f".option seed={SAMPLE}" in text


def test_section_without_mismatch_switch_fails(tmp_path):
    def section(process):
        return [line for line in kit.model_section(process) if "MC_MM_SWITCH" not in line]

    with pytest.raises(retention.RetentionError, match="0 times"):
        write_header(tmp_path / "header.spice", sample=SAMPLE, section=section)


def test_transient_decks_of_each_condition_have_their_own_names():
    names = [hold_transient.path(hold, condition).name
             for condition, holds in hold_transient.CONDITIONS.items() for hold in holds]
    assert len(set(names)) == len(names)
    assert hold_transient.CONDITION == (PROCESS, TEMP)
    assert (HOT_PROCESS, HOT_TEMP) in hold_transient.CONDITIONS


@pytest.mark.parametrize("condition, hold", [(("fs", -40), 1), (("ss", 125), 1), (("fs", 125), 30)])
def test_transient_generator_refuses_a_condition_or_hold_without_a_deck(condition, hold):
    with pytest.raises(ValueError, match="no "):
        hold_transient.deck(hold, 348, 410, condition)


def test_skewed_cell_matches_its_generator():
    assert skewed.CELL.read_text() == skewed.cell()


def test_skewed_generator_fails_without_the_narrowed_device(tmp_path):
    schematic = tmp_path / "cell.spice"
    schematic.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                                   if not line.startswith(skewed.NARROWED)) + "\n")
    with pytest.raises(ValueError, match="0 XPD1"):
        skewed.cell(schematic)


# 1. tenfold settings

def test_tenfold_settings_move_drv_less_than_5_mv(runs):
    runs.start(setting="default")
    runs.start(setting="tenfold")
    default, tenfold = drv_of(runs.result(setting="default")), drv_of(runs.result(setting="tenfold"))
    assert moved(default, tenfold) < TENFOLD_MOVE, f"{default:.3f} V with the default settings, {tenfold:.3f} V tenfold"


def test_tenfold_settings_move_drv_of_a_sample_less_than_5_mv(runs):
    runs.start(sample=SAMPLE, setting="default")
    runs.start(sample=SAMPLE, setting="tenfold")
    default = drv_of(runs.result(sample=SAMPLE, setting="default"))
    tenfold = drv_of(runs.result(sample=SAMPLE, setting="tenfold"))
    assert millivolts(default) != millivolts(drv_of(runs.result(setting="default"))), "the header gave no mismatch"
    assert moved(default, tenfold) < TENFOLD_MOVE, f"{default:.3f} V with the default settings, {tenfold:.3f} V tenfold"


# 5. the old idle resistor of 1 TOhm

def test_idle_resistor_of_1_tohm_leaves_no_drv(runs):
    run = runs.result(setting="tera")
    assert isinstance(run.error, retention.RetentionError)
    assert "5 times" in str(run.error)


def test_idle_resistor_of_1_tohm_moves_drv_of_a_sample(runs):
    runs.start(sample=SAMPLE, setting="tera")
    runs.start(sample=SAMPLE, setting="tera_tenfold")
    default = drv_of(runs.result(sample=SAMPLE, setting="default"))
    faulty = drv_of(runs.result(sample=SAMPLE, setting="tera"))
    assert moved(default, faulty) > FAULT_MOVE


def test_tenfold_test_sees_idle_resistor_of_1_tohm(runs):
    faulty = drv_of(runs.result(sample=SAMPLE, setting="tera"))
    tenfold = drv_of(runs.result(sample=SAMPLE, setting="tera_tenfold"))
    assert not moved(faulty, tenfold) < TENFOLD_MOVE


# 2. bisection against a 1 mV scan

@pytest.fixture(scope="module")
def scan(runs, tmp_path_factory):
    bisected = drv_of(runs.result())
    folder = prepare(tmp_path_factory.mktemp("retention_scan"))
    header = write_header(folder / "header.spice")
    (folder / "run.sp").write_text(retention.bench_deck(BENCH, header, SCHEMATIC))
    supplies = [(millivolts(bisected) + offset) / 1000 for offset in range(-SCAN_SPAN, SCAN_SPAN + 1)]
    with retention.Session(folder) as session:
        (steps,) = retention.scan(session, [retention.BENCH_CELL], supplies)
    check_mode((folder / "run.log").read_text())
    return bisected, steps, session.cpu


def test_scan_agrees_with_bisection_within_2_mv(scan):
    bisected, steps, _ = scan
    drv, _ = scan_drv(steps)
    assert moved(drv, bisected) <= SCAN_AGREEMENT, f"scan {drv:.3f} V, bisection {bisected:.3f} V"


def test_scan_is_monotonic(scan):
    _, steps, _ = scan
    drv, lost = scan_drv(steps)
    assert not lost, f"the scan holds at {drv:.3f} V and loses the state at {', '.join(f'{v:.3f}' for v in lost)} V"


# 4. hold N-curve

@pytest.fixture(scope="module")
def ncurve_bisection(tmp_path_factory):
    folder = prepare(tmp_path_factory.mktemp("retention_ncurve"))
    header = write_header(folder / "header.spice")
    (folder / "run.sp").write_text(retention.bench_deck(NCURVE_DECK, header, SCHEMATIC))
    found = {}
    with retention.Session(folder) as session:
        def holds(supply):
            found[supply] = run_ncurve(session, supply / 1000)
            return found[supply].holds

        drv, _ = retention.bisect(holds)
    check_mode((folder / "run.log").read_text())
    return drv, found, session.cpu


def test_ncurve_sees_the_butterfly_drv_within_5_mv(runs, ncurve_bisection):
    butterfly = drv_of(runs.result())
    drv, found, _ = ncurve_bisection
    assert found[drv].static_current_noise_margin >= NCURVE_FLOOR
    assert abs(drv - millivolts(butterfly)) <= NCURVE_AGREEMENT, f"N-curve {drv} mV, butterflies {butterfly:.3f} V"


# 3. transient hold

def test_transient_decks_match_their_generator_at_the_measured_drvs(runs):
    runs.start(cell="skewed")
    dense, skewed_drv = millivolts(drv_of(runs.result())), millivolts(drv_of(runs.result(cell="skewed")))
    for hold in hold_transient.HOLDS:
        assert hold_transient.path(hold).read_text() == hold_transient.deck(hold, dense, skewed_drv), \
            f"the decks are not those of python3 tests/cases/retention/hold_transient.py {dense} {skewed_drv}"


def test_skewed_cell_loses_q_high_first(runs):
    run = runs.result(cell="skewed")
    (lowest,) = [step for step in run.steps if step.supply == drv_of(run)]
    low_lobe, high_lobe = lowest.lobes
    assert high_lobe < low_lobe


@pytest.fixture(scope="module")
def transients(tmp_path_factory):
    started = {hold: POOL.submit(run_transient, tmp_path_factory.mktemp(f"retention_hold_{hold}s"), hold)
               for hold in hold_transient.HOLDS}
    return {hold: future.result() for hold, future in started.items()}


@pytest.mark.parametrize("hold", hold_transient.HOLDS)
@pytest.mark.parametrize("cell", ["dense", "above"])
def test_hold_above_drv_keeps_the_data(transients, hold, cell):
    figures, _ = transients[hold]
    assert data_of(figures[f"{cell}_read"]) == 1


@pytest.mark.xfail(strict=True, reason="on the lvt cell of sizing.toml at ss and -40 C the skewed copy held at 66 mV, "
                                      "10 mV below its DRV, still had q - qb = 39 mV after 1 s and read q high "
                                      "after the raise; it flipped at 2.34 s of the hold")
def test_hold_below_drv_for_1_s_reads_the_other_data(transients):
    figures, _ = transients[1]
    assert data_of(figures["below_read"]) == 0


def test_hold_below_drv_for_30_s_reads_the_other_data(transients):
    figures, _ = transients[30]
    assert data_of(figures["below_read"]) == 0


# 3. transient hold at fs and 125 C

def test_transient_deck_at_fs_125_matches_its_generator_at_the_measured_drvs(runs):
    hot = {"process": HOT_PROCESS, "temp": HOT_TEMP}
    runs.start(**hot)
    runs.start(cell="skewed", **hot)
    dense, skewed_drv = millivolts(drv_of(runs.result(**hot))), millivolts(drv_of(runs.result(cell="skewed", **hot)))
    condition = (HOT_PROCESS, HOT_TEMP)
    arguments = hold_transient.arguments(dense, skewed_drv, condition)
    for hold in hold_transient.holds(condition):
        expected = hold_transient.deck(hold, dense, skewed_drv, condition)
        assert hold_transient.path(hold, condition).read_text() == expected, \
            f"the decks are not those of python3 tests/cases/retention/hold_transient.py {arguments}"


def test_skewed_cell_loses_q_high_first_at_fs_125(runs):
    run = runs.result(cell="skewed", process=HOT_PROCESS, temp=HOT_TEMP)
    (lowest,) = [step for step in run.steps if step.supply == drv_of(run)]
    low_lobe, high_lobe = lowest.lobes
    assert high_lobe < low_lobe


@pytest.fixture(scope="module")
def hot_transients(tmp_path_factory):
    condition = (HOT_PROCESS, HOT_TEMP)
    started = {hold: POOL.submit(run_transient, tmp_path_factory.mktemp(f"retention_hold_fs_125_{hold}s"), hold,
                                 *condition)
               for hold in hold_transient.holds(condition)}
    return {hold: future.result() for hold, future in started.items()}


@pytest.mark.parametrize("cell", ["dense", "above"])
def test_hold_above_drv_for_1_s_keeps_the_data_at_fs_125(hot_transients, cell):
    figures, _ = hot_transients[1]
    assert data_of(figures[f"{cell}_read"]) == 1


def test_hold_below_drv_for_1_s_reads_the_other_data_at_fs_125(hot_transients):
    figures, _ = hot_transients[1]
    assert data_of(figures["below_read"]) == 0
