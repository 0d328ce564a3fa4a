import dataclasses
import math
from pathlib import Path

import numpy as np

from coasize.measure import butterfly, wrdata
from coasize.measure.butterfly import Square
from coasize.measure.write import (LEAST_POINTS, Q, QB, SUPPLY, SUPPLY_SPREAD, WriteError, arrays, checked_supply,
                                   supply_column)

FORCED_Q_FILE = "write_forced_q.txt"
FORCED_QB_FILE = "write_forced_qb.txt"

# the bench forces each node this fraction of the supply past both rails
OVERSHOOT = 0.05

# a crossing counts only past this distance along the diagonal, in volts
CROSSING_TOLERANCE = 1e-4


def _rotated(x, y):
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def _check_forced(name, forced, supply):
    if np.any(np.diff(forced) <= 0):
        raise WriteError(f"the forced {name} does not rise at every point")
    step = float(np.median(np.diff(forced)))
    low, high = -OVERSHOOT * supply, (1 + OVERSHOOT) * supply
    if abs(forced[0] - low) > step / 2 or abs(forced[-1] - high) > step / 2:
        raise WriteError(
            f"the forced {name} runs from {forced[0]:.4g} V to {forced[-1]:.4g} V, "
            f"not from {low:.4g} V to {high:.4g} V, 5% past both rails of the {supply:g} V supply"
        )
    return step


def noise_square(forced_q, read_qb, forced_qb, read_q, supply):
    """The smallest square between the write butterfly curves.

    The curves of a cell that writes cross once, at the new state. On the open side of
    that crossing the gap between them widens into the new state's lobe and then narrows
    where the old state would stand. The least gap past the lobe's widest point (the neck)
    holds the smallest square. The gap is measured along 45 degree lines, as for the static
    noise margin, and must widen again before the end of the forced range, or the range
    and not the cell bounds the square.
    """
    forced_q, read_qb = arrays(forced_q, read_qb)
    forced_qb, read_q = arrays(forced_qb, read_q)
    supply = checked_supply(supply)
    step = _check_forced("q", forced_q, supply)
    _check_forced("qb", forced_qb, supply)
    depth = math.sqrt(2) * step

    u_first, v_first = _rotated(forced_q, read_qb)
    u_second, v_second = _rotated(read_q, forced_qb)
    if np.any(np.diff(u_first) <= 0) or np.any(np.diff(u_second) >= 0):
        raise WriteError("a write butterfly curve folds back along the diagonal")
    u_second, v_second = u_second[::-1], v_second[::-1]

    common = butterfly.overlap(u_first, v_first, u_second, v_second)
    if common is None:
        raise WriteError("the write butterfly curves do not overlap along the diagonal")
    u, v_first, v_second = common
    gap = v_first - v_second
    gap = gap * np.sign(gap[np.argmax(np.abs(gap))])

    signs = np.sign(gap[np.abs(gap) > CROSSING_TOLERANCE])
    crossings = int(np.count_nonzero(signs[1:] != signs[:-1]))
    if crossings == 0:
        raise WriteError("the write butterfly curves never cross, where a cell that writes shows one crossing")
    if crossings > 1:
        raise WriteError(f"the write butterfly curves cross {crossings} times, not once, so the cell keeps its old state")

    # the open side, from the crossing to the end of the range
    start = end = int(np.argmax(gap))
    while start > 0 and gap[start - 1] > -CROSSING_TOLERANCE:
        start -= 1
    while end < len(gap) - 1 and gap[end + 1] > -CROSSING_TOLERANCE:
        end += 1
    side = np.arange(start, end + 1)
    if start == 0:
        side = side[::-1]

    narrowed = np.nonzero(np.maximum.accumulate(gap[side]) - gap[side] >= depth)[0]
    if narrowed.size == 0:
        raise WriteError("the write butterfly gap widens from the crossing to the end of the forced range, so it has no neck")
    least = narrowed[np.argmin(gap[side][narrowed])]
    if gap[side][least:].max() - gap[side][least] < depth:
        raise WriteError(
            f"the least gap between the write butterfly curves lies at the range's end, "
            f"{_range_end(u[side[-1]], u_first, forced_q, u_second, forced_qb[::-1])}"
        )
    neck = side[least]

    # a neck up to the tolerance below zero keeps its sign in the side
    square = Square.across(u[neck], v_first[neck], v_second[neck])
    return dataclasses.replace(square, side=float(gap[neck] / math.sqrt(2)))


def _range_end(u_end, u_first, forced_q, u_second, forced_qb):
    """Which forced node ends the overlap at u_end, and at what voltage."""
    ends = [(u_first[0], "q", forced_q[0]), (u_first[-1], "q", forced_q[-1]),
            (u_second[0], "qb", forced_qb[0]), (u_second[-1], "qb", forced_qb[-1])]
    _, name, voltage = min(ends, key=lambda end: abs(end[0] - u_end))
    return f"where the forced {name} stops at {voltage:.4g} V"


def write_noise_margin(forced_q, read_qb, forced_qb, read_q, supply):
    """Side of the smallest square between the write butterfly curves, in volts."""
    return noise_square(forced_q, read_qb, forced_qb, read_q, supply).side


def curves(run_dir):
    """Forced q, read qb, forced qb, read q and the supply, from the bench's files."""
    run_dir = Path(run_dir)
    first = wrdata.read(run_dir / FORCED_Q_FILE, [Q, QB, SUPPLY], least_rows=LEAST_POINTS)
    second = wrdata.read(run_dir / FORCED_QB_FILE, [QB, Q, SUPPLY], least_rows=LEAST_POINTS)
    supplies = [supply_column(run_dir / name, vectors[SUPPLY]) for name, vectors in
                ((FORCED_Q_FILE, first), (FORCED_QB_FILE, second))]
    if abs(supplies[0] - supplies[1]) > SUPPLY_SPREAD:
        raise WriteError(f"{FORCED_Q_FILE} holds a supply of {supplies[0]:g} V and {FORCED_QB_FILE} one of {supplies[1]:g} V")
    return first[Q], first[QB], second[QB], second[Q], supplies[0]


def square(run_dir):
    found = curves(run_dir)
    try:
        return noise_square(*found)
    except WriteError as error:
        raise WriteError(f"{FORCED_Q_FILE} and {FORCED_QB_FILE}: {error}") from None


def post(run_dir):
    return {"write_noise_margin": square(run_dir).side}
