import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coasize import kit  # noqa: E402
from coasize.measure import wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUTTERFLY_DECK = CASES / "hold_butterfly_idle.sp"
TRANSIENT_DECK = CASES / "hold_transient.sp"

ROOT2 = math.sqrt(2.0)
IDLE_SOURCES = ("ground", "supply", "tracking")


def lobe_squares(forced, free_q_forced, free_qb_forced, points=4001, floor=1e-7):
    """Crossings and the two lobe squares of a butterfly, smaller first.

    The first curve is qb against a forced q, the second q against a forced qb, both on the
    same forcing values. In coordinates turned by 45 degrees each curve is a function of u,
    and the side of a square between them is the distance along v over root 2.
    """
    forced, free_q_forced, free_qb_forced = (np.asarray(a, dtype=float) for a in (forced, free_q_forced, free_qb_forced))
    if not (forced.shape == free_q_forced.shape == free_qb_forced.shape) or forced.size < 3:
        raise ValueError("butterfly curves must have the same length of at least 3 points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(free_q_forced)) and np.all(np.isfinite(free_qb_forced))):
        raise ValueError("butterfly curve holds a value that is not finite")

    u_first = (forced - free_q_forced) / ROOT2
    v_first = (forced + free_q_forced) / ROOT2
    u_second = (free_qb_forced - forced) / ROOT2
    v_second = (free_qb_forced + forced) / ROOT2
    first = np.argsort(u_first)
    second = np.argsort(u_second)
    low = max(u_first.min(), u_second.min())
    high = min(u_first.max(), u_second.max())
    if not high > low:
        raise ValueError("butterfly curves do not overlap")

    u = np.linspace(low, high, points)
    gap = np.interp(u, u_first[first], v_first[first]) - np.interp(u, u_second[second], v_second[second])
    gap = gap[np.abs(gap) >= floor]
    edges = np.nonzero(np.diff(np.sign(gap)))[0]
    if len(edges) != 3:
        return len(edges), None
    lobes = sorted(np.abs(gap[edges[index] + 1 : edges[index + 1] + 1]).max() / ROOT2 for index in (0, 1))
    return 3, tuple(lobes)


def retention_voltage(supplies, crossings, squares):
    """Lowest supply of the grid at which both lobes are open, interpolated to a zero square.

    Every step above the answer must hold three crossings. A step with neither one nor three
    crossings, an open lowest step or a grid with no open step leaves the figure undecided.
    """
    supplies = np.asarray(supplies, dtype=float)
    order = np.argsort(supplies)
    supplies = supplies[order]
    crossings = [crossings[index] for index in order]
    squares = [squares[index] for index in order]
    for supply, count in zip(supplies, crossings):
        if count not in (1, 3):
            raise ValueError(f"{count} crossings at {supply:.3f} V")
    closed = [index for index, count in enumerate(crossings) if count != 3]
    if not closed:
        raise ValueError("both lobes are open at the lowest supply of the grid")
    first_open = closed[-1] + 1
    if first_open + 1 >= len(supplies):
        raise ValueError("fewer than two open supplies at the top of the grid")
    low, high = supplies[first_open], supplies[first_open + 1]
    square_low, square_high = squares[first_open][0], squares[first_open + 1][0]
    if not square_high > square_low:
        raise ValueError(f"square does not grow between {low:.3f} V and {high:.3f} V")
    return low - square_low * (high - low) / (square_high - square_low)


def ncurve_crossings(current, floor=1e-18):
    signs = np.sign(np.where(np.abs(current) < floor, 0.0, current))
    signs = signs[signs != 0]
    return int(np.count_nonzero(np.diff(signs)))


def butterfly_by_supply(table, tag):
    """Crossings and squares on each supply step of one pair of half-cells."""
    supplies = np.round(table["v(vdd)"], 6)
    steps = np.unique(supplies)
    crossings, squares = [], []
    for step in steps:
        rows = supplies == step
        count, pair = lobe_squares(table["v(force)"][rows], table[f"v(xa_{tag}.qb)"][rows], table[f"v(xb_{tag}.q)"][rows])
        crossings.append(count)
        squares.append(pair)
    return steps, crossings, squares


def retention_voltage_of(table, tag):
    return retention_voltage(*butterfly_by_supply(table, tag))


def curve_at(table, vector, supply):
    rows = np.abs(table["v(vdd)"] - supply) < 1e-6
    if np.count_nonzero(rows) < 3:
        raise ValueError(f"no sweep at {supply} V")
    return table[vector][rows]


def ncurve_at(table, tag, supply):
    return ncurve_crossings(curve_at(table, f"i(vsense_{tag})", supply))


def run_ngspice(deck, run_dir):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    kit.model_library()

    # the decks name the models through $PDK_ROOT, which ngspice expands
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root()))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=run_dir, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit code {result.returncode}): {' | '.join(errors[:5]) or log[-800:]}")
    return log


def measure_lines(log):
    figures = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0].startswith("state_"):
            figures[fields[0]] = float(fields[2])
    return figures


def ideal_inverter(inputs, trip, gain=1000.0):
    # output levels inside the rails put both stable points inside the curves
    return np.clip(0.5 - gain * (inputs - trip), 0.02, 0.98)


# square finder on ideal curves

def test_square_of_ideal_butterfly():
    forced = np.linspace(0.0, 1.0, 1001)
    count, (smaller, larger) = lobe_squares(forced, ideal_inverter(forced, 0.5), ideal_inverter(forced, 0.5))
    assert count == 3
    assert smaller == pytest.approx(0.48, abs=2e-3)
    assert larger == pytest.approx(0.48, abs=2e-3)


@pytest.mark.parametrize("first_trip, second_trip", [(0.5, 0.4), (0.4, 0.5)])
def test_smaller_lobe_in_both_orders(first_trip, second_trip):
    forced = np.linspace(0.0, 1.0, 1001)
    count, (smaller, larger) = lobe_squares(forced, ideal_inverter(forced, first_trip), ideal_inverter(forced, second_trip))
    assert count == 3
    assert smaller == pytest.approx(0.38, abs=2e-3)
    assert larger == pytest.approx(0.48, abs=2e-3)


def test_monostable_butterfly_has_no_square():
    forced = np.linspace(0.0, 1.0, 101)
    count, pair = lobe_squares(forced, 0.5 + 0.5 * (0.5 - forced), 0.5 + 0.5 * (0.5 - forced))
    assert count == 1
    assert pair is None


@pytest.mark.parametrize("first, second", [([0.0, 1.0], [1.0, 0.0, 0.0]), ([0.0, math.nan, 1.0], [1.0, 0.5, 0.0])])
def test_garbled_butterfly_fails(first, second):
    with pytest.raises(ValueError):
        lobe_squares(np.linspace(0.0, 1.0, len(second)), first, second)


# retention voltage on the grid

def test_retention_voltage_interpolates_to_zero_square():
    supplies = [0.15, 0.16, 0.17, 0.18]
    crossings = [1, 1, 3, 3]
    squares = [None, None, (0.002, 0.002), (0.0095, 0.0095)]
    assert retention_voltage(supplies, crossings, squares) == pytest.approx(0.17 - 0.002 * 0.01 / 0.0075)


def test_retention_voltage_ignores_grid_order():
    supplies = [0.18, 0.15, 0.17, 0.16]
    crossings = [3, 1, 3, 1]
    squares = [(0.0095, 0.0095), None, (0.002, 0.002), None]
    assert retention_voltage(supplies, crossings, squares) == pytest.approx(0.17 - 0.002 * 0.01 / 0.0075)


def test_retention_voltage_takes_closure_above_an_open_step():
    supplies = [0.15, 0.16, 0.17, 0.18, 0.19]
    crossings = [3, 1, 3, 3, 3]
    squares = [(0.001, 0.001), None, (0.002, 0.002), (0.0095, 0.0095), (0.017, 0.017)]
    assert retention_voltage(supplies, crossings, squares) == pytest.approx(0.17 - 0.002 * 0.01 / 0.0075)


@pytest.mark.parametrize(
    "crossings, squares",
    [
        ([3, 3, 3], [(0.001, 0.001), (0.002, 0.002), (0.003, 0.003)]),
        ([1, 1, 1], [None, None, None]),
        ([1, 1, 3], [None, None, (0.002, 0.002)]),
        ([1, 5, 3, 3], [None, None, (0.002, 0.002), (0.009, 0.009)]),
    ],
)
def test_undecided_retention_voltage_fails(crossings, squares):
    with pytest.raises(ValueError):
        retention_voltage([0.15, 0.16, 0.17, 0.18][: len(crossings)], crossings, squares)


def test_ncurve_crossings_skip_currents_below_floor():
    assert ncurve_crossings(np.array([-2e-15, 1e-19, 3e-15, -1e-15, -1e-19, 2e-15])) == 3
    assert ncurve_crossings(np.array([-2e-15, 1e-19, -3e-15])) == 0


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" v-sweep v(vdd)\n 0.0 0.4\n 0.01 nan-ish\n")
    with pytest.raises(ValueError):
        wrdata.read(path)
    with pytest.raises(ValueError, match="file not found"):
        wrdata.read(tmp_path / "missing.txt")


# the deck at ss and -40 C

def test_butterfly_deck_matches_its_generator():
    sys.path.insert(0, str(CASES))
    import hold_butterfly_idle

    assert BUTTERFLY_DECK.read_text() == hold_butterfly_idle.deck()


@pytest.fixture(scope="module")
def hold_tables(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("hold_butterfly")
    run_ngspice(BUTTERFLY_DECK, run_dir)
    return wrdata.read(run_dir / "hold_gmin18.txt"), wrdata.read(run_dir / "hold_gmin19.txt")


@pytest.fixture(scope="module")
def transient_figures(tmp_path_factory):
    return measure_lines(run_ngspice(TRANSIENT_DECK, tmp_path_factory.mktemp("hold_transient")))


def curve_shift(table, tag, other, supply):
    return max(
        np.abs(curve_at(table, f"v(xa_{tag}.qb)", supply) - curve_at(table, f"v(xa_{other}.qb)", supply)).max(),
        np.abs(curve_at(table, f"v(xb_{tag}.q)", supply) - curve_at(table, f"v(xb_{other}.q)", supply)).max(),
    )


def hold_square_at(table, tag, supply):
    steps, crossings, squares = butterfly_by_supply(table, tag)
    index = int(np.argmin(np.abs(steps - supply)))
    return crossings[index], squares[index]


@pytest.mark.parametrize("idle", IDLE_SOURCES)
@pytest.mark.parametrize("supply", [0.18, 0.40])
def test_idle_resistor_of_1e18_is_converged(hold_tables, idle, supply):
    table = hold_tables[0]
    assert curve_shift(table, f"18_{idle}", f"19_{idle}", supply) < 1e-4
    assert curve_shift(table, f"18_{idle}", "open", supply) < 1e-4


@pytest.mark.parametrize("idle", IDLE_SOURCES)
def test_retention_voltage_with_1e18_matches_open_node(hold_tables, idle):
    table = hold_tables[0]
    reference = retention_voltage_of(table, "open")
    assert abs(retention_voltage_of(table, f"18_{idle}") - reference) < 1e-4
    assert abs(retention_voltage_of(table, f"19_{idle}") - reference) < 1e-4


def test_retention_voltage_lies_between_transient_supplies(hold_tables):
    assert 0.16 < retention_voltage_of(hold_tables[0], "open") < 0.18


@pytest.mark.parametrize("idle, least_shift", [("ground", 0.04), ("supply", 0.10)])
def test_idle_resistor_of_1e12_raises_retention_voltage(hold_tables, idle, least_shift):
    table = hold_tables[0]
    assert retention_voltage_of(table, f"12_{idle}") - retention_voltage_of(table, "open") > least_shift


def test_idle_resistor_of_1e12_tracking_the_forced_node_leaves_five_crossings(hold_tables):
    steps, crossings, squares = butterfly_by_supply(hold_tables[0], "12_tracking")
    with pytest.raises(ValueError):
        retention_voltage(steps, crossings, squares)
    assert 5 in crossings
    assert max(step for step, count in zip(steps, crossings) if count != 3) > 0.40


@pytest.mark.parametrize("tag", ["open", "12_ground", "12_supply", "13_ground", "13_tracking"])
def test_tenfold_gmin_check_does_not_see_idle_resistor(hold_tables, tag):
    plain, tenfold = hold_tables
    assert abs(retention_voltage_of(tenfold, tag) - retention_voltage_of(plain, tag)) < 0.005


@pytest.mark.parametrize("idle, least_loss", [("ground", 0.025), ("supply", 0.060)])
def test_idle_resistor_of_1e12_shrinks_hold_square_at_400_mv(hold_tables, idle, least_loss):
    table = hold_tables[0]
    open_count, (open_square, _) = hold_square_at(table, "open", 0.40)
    count, (square, _) = hold_square_at(table, f"12_{idle}", 0.40)
    assert open_count == count == 3
    assert open_square - square > least_loss
    assert hold_square_at(table, "12_tracking", 0.40)[0] == 5


def test_hold_ncurve_sees_idle_resistor(hold_tables):
    table = hold_tables[0]
    assert ncurve_at(table, "open", 0.16) == 1
    assert ncurve_at(table, "open", 0.18) == 3
    for idle in IDLE_SOURCES:
        assert ncurve_at(table, f"18_{idle}", 0.18) == 3
        assert ncurve_at(table, f"12_{idle}", 0.18) == 1


# the transient below and above the DRV

@pytest.mark.parametrize("millivolts", [150, 160])
def test_cell_below_retention_voltage_still_holds_at_10_ms(transient_figures, millivolts):
    assert transient_figures[f"state_{millivolts}_10ms"] > millivolts * 1e-3 / 2


@pytest.mark.parametrize("millivolts", [150, 160])
def test_cell_below_retention_voltage_loses_its_state_within_1_s(transient_figures, millivolts):
    assert abs(transient_figures[f"state_{millivolts}_1s"]) < 1e-3
    assert abs(transient_figures[f"state_{millivolts}_10s"]) < 1e-3


def test_cell_above_retention_voltage_holds_for_10_s(transient_figures):
    assert transient_figures["state_180_10s"] > 0.18 / 2
