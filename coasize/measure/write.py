import dataclasses
import math
from pathlib import Path

import numpy as np

from coasize.measure import butterfly, wrdata
from coasize.measure.butterfly import Square

SWEEP_FILE = "write_sweep.txt"
FORCED_Q_FILE = "write_forced_q.txt"
FORCED_QB_FILE = "write_forced_qb.txt"
BITLINE = "v(bl)"
Q = "v(xdut.q)"
QB = "v(xdut.qb)"
LEAST_POINTS = 10

# a crossing of the write butterfly counts only past this distance along the diagonal, in volts
CROSSING_TOLERANCE = 1e-4


class WriteError(ValueError):
    pass


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    shape = arrays[0].shape
    if arrays[0].ndim != 1 or any(array.shape != shape for array in arrays):
        raise WriteError(f"vectors differ in shape: {[array.shape for array in arrays]}")
    if shape[0] < LEAST_POINTS:
        raise WriteError(f"{shape[0]} points, at least {LEAST_POINTS} needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise WriteError("the vectors hold NaN or infinite values")
    return arrays


def write_margin(bitline, q, qb):
    """Highest bitline voltage at which a cell that holds q = 1 flips, from a falling DC sweep."""
    bitline, q, qb = _arrays(bitline, q, qb)
    if np.any(np.diff(bitline) >= 0):
        raise WriteError("the bitline does not fall at every point of the sweep")
    if q[0] <= qb[0]:
        raise WriteError(f"the cell does not hold q = 1 at BL = {bitline[0]:g} V (q = {q[0]:.4g} V, qb = {qb[0]:.4g} V)")

    flipped = q < qb
    if not flipped.any():
        raise WriteError(f"the cell never flips down to BL = {bitline[-1]:g} V")
    first = int(np.argmax(flipped))
    if not flipped[first:].all():
        back = first + int(np.argmin(flipped[first:]))
        raise WriteError(f"the cell flips at BL = {bitline[first]:g} V and back at BL = {bitline[back]:g} V")
    return float(bitline[first])


def _rotated(x, y):
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def noise_square(forced_q, read_qb, forced_qb, read_q):
    """The smallest square between the write butterfly curves.

    The two curves of a cell that writes cross once, at the new state. Where the old state
    would stand they come close without crossing, and the narrowest place of that gap (the
    neck) holds the smallest square. The gap is measured along 45 degree lines, as for the
    static noise margin.
    """
    forced_q, read_qb, forced_qb, read_q = _arrays(forced_q, read_qb, forced_qb, read_q)
    for name, axis in (("q", forced_q), ("qb", forced_qb)):
        if np.any(np.diff(axis) <= 0):
            raise WriteError(f"the forced {name} does not rise at every point")
    step = float(np.median(np.diff(forced_q)))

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
    changes = int(np.count_nonzero(signs[1:] != signs[:-1]))
    if changes > 1:
        raise WriteError(f"the write butterfly curves cross {changes + 1} times; the cell keeps its old state")

    # the open side of the single crossing
    start = int(np.argmax(gap))
    while start > 0 and gap[start - 1] > -CROSSING_TOLERANCE:
        start -= 1
    end = int(np.argmax(gap))
    while end < len(gap) - 1 and gap[end + 1] > -CROSSING_TOLERANCE:
        end += 1
    side = gap[start:end + 1]

    necks = []
    for index in range(1, len(side) - 1):
        if side[index] < side[index - 1] and side[index] <= side[index + 1]:
            depth = min(side[:index].max(), side[index + 1:].max()) - side[index]
            if depth >= math.sqrt(2) * step:
                necks.append(start + index)
    if not necks:
        raise WriteError("the write butterfly has no neck inside the forced range, so no square is bounded")
    neck = min(necks, key=lambda index: gap[index])

    # a neck up to the tolerance below zero keeps its sign in the side
    square = Square.across(u[neck], v_first[neck], v_second[neck])
    return dataclasses.replace(square, side=float(gap[neck] / math.sqrt(2)))


def write_noise_margin(forced_q, read_qb, forced_qb, read_q):
    """Side of the smallest square between the write butterfly curves, in volts."""
    return noise_square(forced_q, read_qb, forced_qb, read_q).side


def curves(run_dir):
    """The falling sweep as (bitline, q, qb) and the write butterfly as (forced q, read qb, forced qb, read q)."""
    run_dir = Path(run_dir)
    sweep = wrdata.read(run_dir / SWEEP_FILE, [BITLINE, Q, QB], least_rows=LEAST_POINTS)
    first = wrdata.read(run_dir / FORCED_Q_FILE, [Q, QB], least_rows=LEAST_POINTS)
    second = wrdata.read(run_dir / FORCED_QB_FILE, [QB, Q], least_rows=LEAST_POINTS)
    return (sweep[BITLINE], sweep[Q], sweep[QB]), (first[Q], first[QB], second[QB], second[Q])


def post(run_dir):
    sweep, butterfly = curves(run_dir)
    return {
        "write_margin": write_margin(*sweep),
        "write_noise_margin": write_noise_margin(*butterfly),
    }
