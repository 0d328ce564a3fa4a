import math

import numpy as np
import pytest

from coasize.measure import wrdata, write
from spicerun import limits

VDD = 1.8
STEP = 1e-3
ROOT2 = math.sqrt(2)


def sweep(flip_at, back_at=None):
    """A falling bitline sweep in which the cell holds q = 1 down to flip_at, exclusive."""
    bitline = np.round(np.arange(VDD, -STEP / 2, -STEP), 6)
    flipped = bitline <= flip_at + 1e-9
    if back_at is not None:
        flipped &= ~(bitline <= back_at + 1e-9)
    q = np.where(flipped, 0.13, 1.2 + 0.3 * bitline / VDD)
    qb = np.where(flipped, VDD, 0.25)
    return bitline, q, qb


def write_margin_limit():
    rows = [row for row in limits()["spec"] if row["figure"] == "write.write_margin"]
    assert len(rows) == 1 and "min" in rows[0], "the limits file has no single write_margin row with a min"
    return rows[0]["min"]


def butterfly(gap_knots, level=1.27):
    """Write butterfly curves built in rotated coordinates from the gap between them.

    gap_knots are (u, gap) pairs in volts on the 1 mV grid. The first curve runs at level + gap/2 and the
    second at level - gap/2, so the forced axes rise as long as the gap's slope stays under 2.
    """
    points, gaps = zip(*gap_knots)
    u = np.linspace(points[0], points[-1], round((points[-1] - points[0]) / STEP) + 1)
    gap = np.interp(u, points, gaps)
    v_first, v_second = level + gap / 2, level - gap / 2
    forced_q, read_qb = (u + v_first) / ROOT2, (v_first - u) / ROOT2
    read_q, forced_qb = (u + v_second) / ROOT2, (v_second - u) / ROOT2
    return forced_q, read_qb, forced_qb[::-1], read_q[::-1]


def one_neck(neck=0.96):
    return [(-1.27, 0.0), (-0.5, 1.0), (-0.15, neck), (0.1, 1.05)]


def test_margin_is_the_first_flipped_point():
    assert write.write_margin(*sweep(0.682)) == pytest.approx(0.682, abs=1e-9)


@pytest.mark.parametrize("offset, meets", [(-STEP, False), (STEP, True)])
def test_margin_just_past_the_limit(offset, meets):
    limit = write_margin_limit()
    margin = write.write_margin(*sweep(round(limit + offset, 6)))

    assert margin == pytest.approx(limit + offset, abs=1e-9)
    assert (margin >= limit) is meets


def test_sweep_that_never_flips_fails():
    with pytest.raises(write.WriteError, match="never flips"):
        write.write_margin(*sweep(-1.0))


def test_sweep_that_starts_flipped_fails():
    with pytest.raises(write.WriteError, match="does not hold q = 1"):
        write.write_margin(*sweep(VDD))


def test_sweep_that_flips_back_fails():
    with pytest.raises(write.WriteError, match="and back at BL = 0.3"):
        write.write_margin(*sweep(0.682, back_at=0.3))


def test_rising_sweep_fails():
    bitline, q, qb = sweep(0.682)

    with pytest.raises(write.WriteError, match="does not fall"):
        write.write_margin(bitline[::-1], q[::-1], qb[::-1])


def test_nan_in_sweep_fails():
    bitline, q, qb = sweep(0.682)
    q[10] = np.nan

    with pytest.raises(write.WriteError, match="NaN"):
        write.write_margin(bitline, q, qb)


def test_noise_margin_is_the_neck():
    assert write.write_noise_margin(*butterfly(one_neck())) == pytest.approx(0.96 / ROOT2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.90, 0.95), (0.95, 0.90)])
def test_two_necks_in_both_orders(first, second):
    knots = [(-1.27, 0.0), (-0.7, 1.0), (-0.5, first), (-0.3, 1.0), (-0.1, second), (0.1, 1.05)]

    assert write.write_noise_margin(*butterfly(knots)) == pytest.approx(min(first, second) / ROOT2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.90, 0.95), (0.95, 0.90)])
def test_noise_square_sits_at_the_narrower_neck(first, second):
    knots = [(-1.27, 0.0), (-0.7, 1.0), (-0.5, first), (-0.3, 1.0), (-0.1, second), (0.1, 1.05)]
    square = write.noise_square(*butterfly(knots))

    # butterfly() centres the gap on v = 1.27, so the lower end of the diagonal is at 1.27 - gap / 2
    u, gap = (-0.5, first) if first < second else (-0.1, second)
    low = 1.27 - gap / 2
    assert square.side == pytest.approx(gap / ROOT2, abs=1e-6)
    assert (square.q, square.qb) == pytest.approx(((u + low) / ROOT2, (low - u) / ROOT2), abs=1e-6)


def test_noise_margin_when_the_curves_swap_sides():
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())

    assert write.write_noise_margin(forced_qb, read_q, forced_q, read_qb) == pytest.approx(0.96 / ROOT2, abs=1e-6)


def test_three_crossings_fail():
    knots = [(-1.27, 0.0), (-0.7, 0.6), (-0.25, 0.0), (-0.1, -0.2), (0.0, 0.0), (0.1, 0.15)]

    with pytest.raises(write.WriteError, match="cross 3 times"):
        write.write_noise_margin(*butterfly(knots))


def test_no_neck_fails():
    knots = [(-1.27, 0.0), (-0.5, 1.0), (0.1, 0.6)]

    with pytest.raises(write.WriteError, match="no neck"):
        write.write_noise_margin(*butterfly(knots))


def test_nan_in_butterfly_fails():
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    read_qb[100] = np.nan

    with pytest.raises(write.WriteError, match="NaN"):
        write.write_noise_margin(forced_q, read_qb, forced_qb, read_q)


def save(folder, name, header, columns):
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    (folder / name).write_text("\n".join(lines) + "\n")


def save_run(folder):
    bitline, q, qb = sweep(0.682)
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    save(folder, write.SWEEP_FILE, "v-sweep v(bl) v(xdut.q) v(xdut.qb)", [bitline, bitline, q, qb])
    save(folder, write.FORCED_Q_FILE, "v-sweep v(xdut.q) v(xdut.qb)", [forced_q, forced_q, read_qb])
    save(folder, write.FORCED_QB_FILE, "v-sweep v(xdut.qb) v(xdut.q)", [forced_qb, forced_qb, read_q])


def test_post_reads_the_vector_files(tmp_path):
    save_run(tmp_path)
    figures = write.post(tmp_path)

    assert list(figures) == ["write_margin", "write_noise_margin"]
    assert figures["write_margin"] == pytest.approx(0.682, abs=1e-9)
    assert figures["write_noise_margin"] == pytest.approx(0.96 / ROOT2, abs=1e-6)


@pytest.mark.parametrize("name", [write.SWEEP_FILE, write.FORCED_Q_FILE, write.FORCED_QB_FILE])
def test_missing_file_fails(tmp_path, name):
    save_run(tmp_path)
    (tmp_path / name).unlink()

    with pytest.raises(wrdata.VectorFileError, match=f"{name}: file not found"):
        write.post(tmp_path)


def test_garbled_file_fails(tmp_path):
    save_run(tmp_path)
    path = tmp_path / write.SWEEP_FILE
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))

    with pytest.raises(wrdata.VectorFileError, match="not a number"):
        write.post(tmp_path)


def test_swapped_columns_fail(tmp_path):
    save_run(tmp_path)
    path = tmp_path / write.FORCED_QB_FILE
    lines = path.read_text().splitlines()
    lines[0] = "v-sweep v(xdut.q) v(xdut.qb)"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(wrdata.VectorFileError, match="columns are"):
        write.post(tmp_path)
