import numpy as np
import pytest

from coasize.measure import ncurve
from curves import save
from spicerun import limits

STEP = 1e-3


def curve(knots):
    """Piecewise-linear current through (volts, amperes) knots, on a 1 mV grid."""
    points, currents = zip(*knots)
    voltage = np.round(np.arange(0, points[-1] + STEP / 2, STEP), 6)
    return voltage, np.interp(voltage, points, currents)


def read_curve(low=0.15, peak=400e-6, trip=0.8, trough=30e-6, high=1.8):
    return curve([(0, -250e-6), (low, 0), ((low + trip) / 2, peak), (trip, 0), ((trip + high) / 2, -trough), (high, 0), (high + 0.02, 2e-6)])


def test_figures_of_a_read_curve():
    result = ncurve.analyse(*read_curve())

    assert result.crossings == pytest.approx((0.15, 0.8, 1.8), abs=1e-9)
    assert result.static_voltage_noise_margin == pytest.approx(0.65, abs=1e-9)
    assert result.write_trip_voltage == pytest.approx(1.0, abs=1e-9)
    assert result.static_current_noise_margin == pytest.approx(400e-6, rel=1e-9)
    assert result.write_trip_current == pytest.approx(30e-6, rel=1e-9)


@pytest.mark.parametrize("peak, trough", [(400e-6, 30e-6), (30e-6, 400e-6)])
def test_unequal_lobes_in_both_orders(peak, trough):
    result = ncurve.analyse(*read_curve(peak=peak, trough=trough))

    assert result.static_current_noise_margin == pytest.approx(peak, rel=1e-9)
    assert result.write_trip_current == pytest.approx(trough, rel=1e-9)


@pytest.mark.parametrize("low, trip", [(0.1, 0.9), (0.4, 0.6)])
def test_unequal_voltage_spans_in_both_orders(low, trip):
    result = ncurve.analyse(*read_curve(low=low, trip=trip))

    assert result.static_voltage_noise_margin == pytest.approx(trip - low, abs=1e-9)
    assert result.write_trip_voltage == pytest.approx(1.8 - trip, abs=1e-9)
    assert result.static_current_noise_margin_voltage == pytest.approx((low + trip) / 2, abs=1e-9)
    assert result.write_trip_current_voltage == pytest.approx((trip + 1.8) / 2, abs=1e-9)


def test_the_ncurve_rows_have_no_limit_to_step_past():
    rows = [row for row in limits()["spec"] if row["figure"].startswith("ncurve.")]

    assert rows, "the limits file has no ncurve row"
    for row in rows:
        assert row.get("stretch") and "min" not in row and "max" not in row, (
            f"row {row['name']} now has a limit, so the N-curve tests need a case just past it"
        )


@pytest.mark.parametrize("knots, message", [
    ([(0, -250e-6), (0.9, 0), (1.82, 100e-6)], "crosses zero once"),
    ([(0, -250e-6), (0.15, 0), (0.5, 400e-6), (0.8, 0), (1.3, -30e-6), (1.82, -1e-9)], "crosses zero twice"),
    ([(0, -250e-6), (0.1, 0), (0.2, 1e-6), (0.3, 0), (0.4, -1e-6), (0.5, 0),
      (0.6, 1e-6), (0.8, 0), (1.3, -30e-6), (1.8, 0), (1.82, 1e-6)], "crosses zero 5 times"),
])
def test_other_than_three_crossings_fail(knots, message):
    with pytest.raises(ncurve.NCurveError, match=message):
        ncurve.analyse(*curve(knots))


def nan_curve():
    voltage, current = read_curve()
    current[500] = np.nan
    return voltage, current


@pytest.mark.parametrize("found, message", [
    ((read_curve()[0], -read_curve()[1]), "not negative, so the cell is not at read bias"),
    (nan_curve(), "NaN"),
    (([0.0, 0.9, 1.8], [-1e-4, 1e-4, -1e-5]), "3 points, at least 10 needed"),
    (tuple(column[::-1] for column in read_curve()), "does not rise"),
])
def test_bad_curve_fails(found, message):
    with pytest.raises(ncurve.NCurveError, match=message):
        ncurve.analyse(*found)


def test_post_reads_the_vector_file(tmp_path):
    save(tmp_path / ncurve.VECTOR_FILE, "v-sweep v(xdut.q) current_into_q", read_curve())
    figures = ncurve.post(tmp_path)

    assert list(figures) == ["write_trip_current", "static_voltage_noise_margin", "static_current_noise_margin", "write_trip_voltage"]
    assert figures["write_trip_current"] == pytest.approx(30.0, rel=1e-6)
    assert figures["static_current_noise_margin"] == pytest.approx(400.0, rel=1e-6)
