import math

import numpy as np
import pytest

import curves
from coasize.measure import write, write_butterfly
from curves import VDD, save_write_butterfly

ROOT2 = math.sqrt(2)
DEPTH = ROOT2 * curves.STEP
CROSSING = [(-1.4, -0.1), (-1.27, 0.0)]


def butterfly(gap_knots):
    return curves.write_butterfly(CROSSING + gap_knots)


def one_neck(neck=0.96):
    return [(-0.5, 1.0), (-0.15, neck), (0.1, 1.05)]


def two_necks(first, second):
    return [(-0.7, 1.0), (-0.5, first), (-0.3, 1.0), (-0.1, second), (0.1, 1.05)]


def test_noise_margin_is_the_neck():
    assert write_butterfly.write_noise_margin(*butterfly(one_neck()), VDD) == pytest.approx(0.96 / ROOT2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.90, 0.95), (0.95, 0.90)])
def test_two_necks_in_both_orders(first, second):
    margin = write_butterfly.write_noise_margin(*butterfly(two_necks(first, second)), VDD)

    assert margin == pytest.approx(min(first, second) / ROOT2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.90, 0.95), (0.95, 0.90)])
def test_noise_square_sits_at_the_narrower_neck(first, second):
    square = write_butterfly.noise_square(*butterfly(two_necks(first, second)), VDD)

    # the builder centres the gap on v = 1.27, so the lower end of the diagonal is at 1.27 - gap / 2
    u, gap = (-0.5, first) if first < second else (-0.1, second)
    low = 1.27 - gap / 2
    assert square.side == pytest.approx(gap / ROOT2, abs=1e-6)
    assert (square.q, square.qb) == pytest.approx(((u + low) / ROOT2, (low - u) / ROOT2), abs=1e-6)


def test_noise_margin_when_the_curves_swap_sides():
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    margin = write_butterfly.write_noise_margin(forced_qb, read_q, forced_q, read_qb, VDD)

    assert margin == pytest.approx(0.96 / ROOT2, abs=1e-6)


@pytest.mark.parametrize("rise, bounded", [(DEPTH * 1.2, True), (DEPTH * 0.8, False)])
def test_neck_just_either_side_of_the_range_end(rise, bounded):
    # past u = 0.4 the gap holds, so the neck is bounded only by the rise before it
    knots = [(-0.5, 1.0), (0.3, 0.5), (0.4, 0.5 + rise)]

    if bounded:
        assert write_butterfly.write_noise_margin(*butterfly(knots), VDD) == pytest.approx(0.5 / ROOT2, abs=1e-6)
    else:
        with pytest.raises(write.WriteError, match="lies at the range's end, where the forced qb stops at -0.09 V"):
            write_butterfly.write_noise_margin(*butterfly(knots), VDD)


@pytest.mark.parametrize("start, crosses", [(-1.5e-4, True), (-0.5e-4, False)])
def test_crossing_just_either_side_of_the_tolerance(start, crosses):
    knots = [(-1.4, start), (-1.3, start), (-1.27, 0.05)] + one_neck()
    found = curves.write_butterfly(knots)

    if crosses:
        assert write_butterfly.write_noise_margin(*found, VDD) == pytest.approx(0.96 / ROOT2, abs=1e-6)
    else:
        with pytest.raises(write.WriteError, match="never cross"):
            write_butterfly.write_noise_margin(*found, VDD)


@pytest.mark.parametrize("knots, message", [
    ([(-1.27, 0.05)] + one_neck(), "never cross, where a cell that writes shows one crossing"),
    (CROSSING + [(-0.7, 0.6), (-0.25, 0.0), (-0.1, -0.2), (0.0, 0.0), (0.1, 0.15)], "cross 3 times, not once"),
    (CROSSING + [(-0.5, 1.0), (-0.15, 0.5), (0.1, 0.8), (0.9, 0.2)], "lies at the range's end"),
    (CROSSING + [(-0.5, 1.0), (0.1, 0.6)], "lies at the range's end"),
    (CROSSING + [(0.1, 1.05)], "widens from the crossing to the end of the forced range"),
])
def test_curves_without_a_bounded_neck_fail(knots, message):
    with pytest.raises(write.WriteError, match=message):
        write_butterfly.write_noise_margin(*curves.write_butterfly(knots), VDD)


def shortened(end):
    """The one-neck butterfly with every forced point above end left out."""
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    first, second = forced_q <= end, forced_qb <= end
    return forced_q[first], read_qb[first], forced_qb[second], read_q[second]


@pytest.mark.parametrize("short, message", [
    (0.0004, None),
    (0.0006, "the forced q runs from -0.09 V to 1.889 V, not from -0.09 V to 1.89 V"),
])
def test_forced_range_just_either_side_of_half_a_step(short, message):
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    forced_q[-1] -= short

    if message is None:
        assert write_butterfly.write_noise_margin(forced_q, read_qb, forced_qb, read_q, VDD) > 0
    else:
        with pytest.raises(write.WriteError, match=message):
            write_butterfly.write_noise_margin(forced_q, read_qb, forced_qb, read_q, VDD)


def test_forced_range_short_of_the_supply_fails():
    with pytest.raises(write.WriteError, match="the forced q runs from -0.09 V to 1.198 V"):
        write_butterfly.write_noise_margin(*shortened(1.198), VDD)


def test_forced_qb_range_that_starts_late_fails():
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())

    late = forced_qb > -1e-9

    with pytest.raises(write.WriteError, match="the forced qb runs from -?0 V to 1.89 V"):
        write_butterfly.write_noise_margin(forced_q, read_qb, forced_qb[late], read_q[late], VDD)


def test_supply_other_than_the_range_fails():
    with pytest.raises(write.WriteError, match="not from -0.0825 V to 1.73"):
        write_butterfly.write_noise_margin(*butterfly(one_neck()), 1.65)


@pytest.mark.parametrize("supply", [0.0, -1.8, float("nan")])
def test_supply_that_is_no_voltage_fails(supply):
    with pytest.raises(write.WriteError, match="not a positive voltage"):
        write_butterfly.write_noise_margin(*butterfly(one_neck()), supply)


def test_nan_in_butterfly_fails():
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    read_qb[100] = np.nan

    with pytest.raises(write.WriteError, match="NaN"):
        write_butterfly.write_noise_margin(forced_q, read_qb, forced_qb, read_q, VDD)


def test_forced_axis_that_turns_back_fails():
    forced_q, read_qb, forced_qb, read_q = butterfly(one_neck())
    forced_qb[[50, 51]] = forced_qb[[51, 50]]

    with pytest.raises(write.WriteError, match="the forced qb does not rise"):
        write_butterfly.write_noise_margin(forced_q, read_qb, forced_qb, read_q, VDD)


def test_post_reads_the_vector_files(tmp_path):
    save_write_butterfly(tmp_path, *butterfly(one_neck()))

    assert write_butterfly.post(tmp_path) == {"write_noise_margin": pytest.approx(0.96 / ROOT2, abs=1e-6)}


def test_post_names_both_files_in_a_measurement_error(tmp_path):
    save_write_butterfly(tmp_path, *shortened(1.198))

    with pytest.raises(write.WriteError, match="^write_forced_q.txt and write_forced_qb.txt: the forced q runs"):
        write_butterfly.post(tmp_path)


def test_files_with_two_supplies_fail(tmp_path):
    save_write_butterfly(tmp_path, *butterfly(one_neck()))
    path = tmp_path / write_butterfly.FORCED_QB_FILE
    path.write_text(path.read_text().replace(" 1.8000000000e+00\n", " 1.6500000000e+00\n"))

    with pytest.raises(write.WriteError, match="supply of 1.8 V and write_forced_qb.txt one of 1.65 V"):
        write_butterfly.post(tmp_path)


def test_supply_that_varies_fails(tmp_path):
    save_write_butterfly(tmp_path, *butterfly(one_neck()))
    path = tmp_path / write_butterfly.FORCED_Q_FILE
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(" 1.8000000000e+00", " 1.7900000000e+00")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(write.WriteError, match=r"write_forced_q.txt: v\(vdd\) runs from 1.79 to 1.8 V"):
        write_butterfly.post(tmp_path)
