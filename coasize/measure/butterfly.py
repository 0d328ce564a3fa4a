from collections import OrderedDict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coasize.measure import wrdata

MIN_POINTS = 20
ROOT2 = np.sqrt(2.0)

FILES = {
    "read": ("read_q.txt", "read_qb.txt"),
    "hold": ("hold_q.txt", "hold_qb.txt"),
}


class ButterflyError(ValueError):
    def __init__(self, message, crossings=None):
        super().__init__(message)
        self.crossings = crossings


@dataclass(frozen=True)
class Square:
    """A square between two curves, in volts, with (q, qb) its corner nearest the origin."""

    side: float
    q: float
    qb: float

    @classmethod
    def across(cls, u, v_one, v_other):
        """The square whose diagonal joins (u, v_one) and (u, v_other) in the rotated frame."""
        low = min(v_one, v_other)
        return cls(
            side=float(abs(v_one - v_other) / ROOT2),
            q=float((u + low) / ROOT2),
            qb=float((low - u) / ROOT2),
        )


def _checked(name, forced, read):
    forced = np.asarray(forced, dtype=float)
    read = np.asarray(read, dtype=float)
    if forced.ndim != 1 or read.ndim != 1:
        raise ButterflyError(f"{name}: the forced and read voltages must be one-dimensional arrays")
    if forced.shape != read.shape:
        raise ButterflyError(f"{name}: {forced.size} forced voltages against {read.size} read voltages")
    if forced.size < MIN_POINTS:
        raise ButterflyError(f"{name}: {forced.size} points, fewer than the {MIN_POINTS} needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(read))):
        raise ButterflyError(f"{name}: the curve holds NaN or infinite values")

    step = np.diff(forced)
    if np.all(step < 0):
        forced, read = forced[::-1], read[::-1]
    elif not np.all(step > 0):
        raise ButterflyError(f"{name}: the forced voltage is not strictly monotonic")
    return forced, read


def _covers(name, node, forced, other, read):
    """The forced range of a node must hold every voltage that the other curve reads on it."""
    if forced[0] > read.min() or forced[-1] < read.max():
        raise ButterflyError(
            f"{name}: the forced {node} runs from {forced[0]:.4g} V to {forced[-1]:.4g} V, short of the "
            f"{read.min():.4g} V to {read.max():.4g} V that {other} reads on {node}"
        )


def times(count):
    return {1: "once", 2: "twice"}.get(count, f"{count} times")


def _rotated(name, q, qb):
    u = (q - qb) / ROOT2
    v = (q + qb) / ROOT2
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise ButterflyError(f"{name}: the curve turns back along the rotated axis, so it is no inverter transfer curve")
    return u, v


def overlap(u_a, v_a, u_b, v_b):
    """Both rotated curves on the points of either within their common span, or None without one.

    The curves are straight between their points, so the widest or narrowest gap lies on one of them.
    """
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not low < high:
        return None
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    return u, np.interp(u, u_a, v_a), np.interp(u, u_b, v_b)


def squares(q_forced, qb_read, qb_forced, q_read, floor=0.0, third_state=False):
    """Largest squares in the two butterfly lobes.

    Curve A is qb read with q forced, curve B is q read with qb forced. Turned
    by 45 degrees into u = (q - qb) / sqrt(2) and v = (q + qb) / sqrt(2), each
    curve is a function v(u), and the largest square in a lobe has its
    diagonal along v. Its side is the widest gap in v between the curves
    within the lobe, divided by sqrt(2) (thesis section 2.3.1, after Seevinck,
    List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells").

    The curves must cross three times, at both stable points and at the
    metastable point between them. Force each node a little beyond both rails,
    or a stable point falls on the end of a curve and its crossing may be lost.

    The first square is that of the lobe of the state q = 0, the second that
    of q = 1. A gap smaller than floor, in volts along v, counts as no sign,
    so that solver noise where the curves nearly meet crosses nothing.

    With third_state, an odd count of five or more crossings is a cell with a
    third stable point between the stored states, as a weak cell under read
    bias can have. Each state's lobe is then the outer one beside it, since
    noise that carries the cell past the nearest metastable point leaves it
    in a state that holds no data.
    """
    q_a, qb_a = _checked("curve A (q forced)", q_forced, qb_read)
    qb_b, q_b = _checked("curve B (qb forced)", qb_forced, q_read)
    _covers("curve A (q forced)", "q", q_a, "curve B", q_b)
    _covers("curve B (qb forced)", "qb", qb_b, "curve A", qb_a)
    u_a, v_a = _rotated("curve A (q forced)", q_a, qb_a)
    u_b, v_b = _rotated("curve B (qb forced)", q_b, qb_b)

    common = overlap(u_a, v_a, u_b, v_b)
    if common is None:
        raise ButterflyError("the two curves do not overlap along the rotated axis")
    u, v_a, v_b = common
    gap = v_a - v_b

    sign = np.where(np.abs(gap) < floor, 0.0, np.sign(gap))
    kept = np.nonzero(sign)[0]
    changes = kept[1:][sign[kept[1:]] != sign[kept[:-1]]]
    if third_state and changes.size >= 5 and changes.size % 2 == 1:
        ends = ((changes[0], changes[1]), (changes[-2], changes[-1]))
    elif changes.size == 3:
        ends = ((changes[0], changes[1]), (changes[1], changes[2]))
    else:
        raise ButterflyError(
            f"the butterfly curves cross {times(changes.size)}, not three times, so the cell is not bistable at this bias",
            changes.size)

    found = []
    for start, stop in ends:
        widest = start + int(np.argmax(np.abs(gap[start:stop])))
        found.append(Square.across(u[widest], v_a[widest], v_b[widest]))
    return tuple(found)


def lobes(q_forced, qb_read, qb_forced, q_read, floor=0.0, third_state=False):
    """Sides of the largest squares in the two butterfly lobes, in volts, q = 0 first."""
    return tuple(square.side for square in squares(q_forced, qb_read, qb_forced, q_read, floor, third_state))


def square(q_forced, qb_read, qb_forced, q_read, third_state=False):
    """Static noise margin, the side of the square in the smaller lobe, in volts."""
    return min(lobes(q_forced, qb_read, qb_forced, q_read, third_state=third_state))


def read_curve(path):
    """Columns q and qb of a wrdata file written with wr_vecnames and wr_singlescale."""
    columns = wrdata.read(path, ["q", "qb"])
    return columns["q"], columns["qb"]


def curves(run_dir, bias):
    """q forced, qb read, qb forced and q read, the arguments of squares(), from the bench's files."""
    q_a, qb_a = read_curve(Path(run_dir) / FILES[bias][0])
    q_b, qb_b = read_curve(Path(run_dir) / FILES[bias][1])
    return q_a, qb_a, qb_b, q_b


def lobe_squares(run_dir, bias):
    try:
        return squares(*curves(run_dir, bias), third_state=True)
    except ButterflyError as error:
        raise ButterflyError(f"{' and '.join(FILES[bias])}: {error}") from None


def margin(run_dir, bias):
    return min(square.side for square in lobe_squares(run_dir, bias))


def post(run_dir):
    """Read and hold SNM from the bench's wrdata files in run_dir."""
    return OrderedDict((f"{bias}_snm", margin(run_dir, bias)) for bias in FILES)
