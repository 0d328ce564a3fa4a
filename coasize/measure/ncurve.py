from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coasize.measure import butterfly, wrdata

VECTOR_FILE = "ncurve.txt"
VOLTAGE = "v(xdut.q)"
CURRENT = "current_into_q"
LEAST_POINTS = 10


class NCurveError(ValueError):
    pass


@dataclass(frozen=True)
class NCurve:
    """Figures in volts and amperes, with the voltages at which SINM and WTI are taken."""

    crossings: tuple
    static_voltage_noise_margin: float
    static_current_noise_margin: float
    write_trip_voltage: float
    write_trip_current: float
    static_current_noise_margin_voltage: float
    write_trip_current_voltage: float


def check_curve(voltage, current):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise NCurveError(f"voltage and current differ in shape: {voltage.shape} and {current.shape}")
    if len(voltage) < LEAST_POINTS:
        raise NCurveError(f"{len(voltage)} points, at least {LEAST_POINTS} needed")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise NCurveError("the N-curve holds NaN or infinite values")
    if np.any(np.diff(voltage) <= 0):
        raise NCurveError("the forced voltage does not rise at every point")
    return voltage, current


def crossings(voltage, current):
    """Zero crossings of the current, interpolated linearly, with the index after each."""
    negative = current < 0
    found = []
    for index in np.nonzero(negative[:-1] != negative[1:])[0]:
        left, right = current[index], current[index + 1]
        fraction = left / (left - right)
        found.append((voltage[index] + fraction * (voltage[index + 1] - voltage[index]), index + 1))
    return found


def analyse(voltage, current):
    """SVNM, SINM, WTV and WTI after Grossar and others, from the current into Q against V(Q).

    The current is positive into the cell, so it is negative from 0 V to the stored low
    level A, positive up to the trip point B and negative again up to the high level C.
    """
    voltage, current = check_curve(voltage, current)
    if current[0] >= 0:
        raise NCurveError(f"the current into Q at {voltage[0]:g} V is {current[0]:.4g} A, not negative, so the cell is not at read bias")

    found = crossings(voltage, current)
    if len(found) != 3:
        where = ", ".join(f"{point:.4f} V" for point, _ in found) or "none"
        raise NCurveError(f"the N-curve crosses zero {butterfly.times(len(found))} ({where}), where a bistable cell's crosses three times")

    (stable_low, first), (trip, second), (stable_high, third) = found
    peak = first + int(np.argmax(current[first:second]))
    trough = second + int(np.argmin(current[second:third]))
    return NCurve(
        crossings=(stable_low, trip, stable_high),
        static_voltage_noise_margin=trip - stable_low,
        static_current_noise_margin=float(current[peak]),
        write_trip_voltage=stable_high - trip,
        write_trip_current=float(-current[trough]),
        static_current_noise_margin_voltage=float(voltage[peak]),
        write_trip_current_voltage=float(voltage[trough]),
    )


def curve(run_dir):
    """The forced voltage of q and the current into q, from the bench's file."""
    vectors = wrdata.read(Path(run_dir) / VECTOR_FILE, [VOLTAGE, CURRENT], least_rows=LEAST_POINTS)
    return vectors[VOLTAGE], vectors[CURRENT]


def post(run_dir):
    figures = analyse(*curve(run_dir))
    return {
        "write_trip_current": figures.write_trip_current * 1e6,
        "static_voltage_noise_margin": figures.static_voltage_noise_margin,
        "static_current_noise_margin": figures.static_current_noise_margin * 1e6,
        "write_trip_voltage": figures.write_trip_voltage,
    }
