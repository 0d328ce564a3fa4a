import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from coasize.measure import butterfly

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "butterfly_tt"
ROOT2 = np.sqrt(2.0)


def read_snm_limit():
    spec = tomllib.loads((ROOT / "signoff" / "dense6t.limits.toml").read_text())
    return next(row["min"] for row in spec["spec"] if row["name"] == "read_snm")


def curves(gap_knots, base_knots=((-1.3, 1.19), (0.0, 1.25), (1.3, 1.19))):
    """Forced-node curves built in rotated coordinates.

    Curve B lies on the base and curve A on the base plus the gap, both
    straight between knots, so the widest gap of each lobe falls on a knot
    and the square's side is known exactly. Every slope in v(u) stays within
    plus and minus one, so both curves fall as their forced node rises.
    """
    knots = sorted({u for u, _ in gap_knots} | {u for u, _ in base_knots})

    def sampled(count):
        u = np.unique(np.round(np.concatenate([np.linspace(-1.3, 1.3, count), knots]), 9))
        base = np.interp(u, *zip(*base_knots))
        return u, base

    u_a, base_a = sampled(261)
    v_a = base_a + np.interp(u_a, *zip(*gap_knots))
    u_b, v_b = sampled(199)

    q_forced, qb_read = (u_a + v_a) / ROOT2, (v_a - u_a) / ROOT2
    q_read, qb_forced = (u_b + v_b) / ROOT2, (v_b - u_b) / ROOT2
    return q_forced, qb_read, qb_forced[::-1], q_read[::-1]


def two_lobes(first, second):
    return curves([(-1.3, -0.05), (-1.2, 0.0), (-0.6, ROOT2 * first), (0.0, 0.0),
                   (0.6, -ROOT2 * second), (1.2, 0.0), (1.3, 0.05)])


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_smaller_lobe_in_either_place(first, second):
    assert butterfly.lobes(*two_lobes(first, second)) == pytest.approx((first, second), abs=1e-9)
    assert butterfly.square(*two_lobes(first, second)) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_square_corners_lie_on_the_curves(first, second):
    low, high = butterfly.squares(*two_lobes(first, second))

    # two_lobes puts the widest gaps at u = -0.6 and 0.6, curve A above the base in the first lobe
    base_low = np.interp(-0.6, [-1.3, 0.0], [1.19, 1.25])
    base_high = np.interp(0.6, [0.0, 1.3], [1.25, 1.19])
    corners = [(low, -0.6, base_low, base_low + ROOT2 * first),
               (high, 0.6, base_high - ROOT2 * second, base_high)]
    for square, u, v_low, v_high in corners:
        assert (square.q, square.qb) == pytest.approx(((u + v_low) / ROOT2, (v_low - u) / ROOT2), abs=1e-9)
        assert (square.q + square.side, square.qb + square.side) == pytest.approx(
            ((u + v_high) / ROOT2, (v_high - u) / ROOT2), abs=1e-9)
    assert (low.side, high.side) == butterfly.lobes(*two_lobes(first, second))


def test_forcing_axis_in_either_direction():
    q_forced, qb_read, qb_forced, q_read = two_lobes(0.2, 0.3)
    reversed_curves = (q_forced[::-1], qb_read[::-1], qb_forced, q_read)
    assert butterfly.square(*reversed_curves) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("offset", [-0.001, 0.001])
@pytest.mark.parametrize("smaller_first", [True, False])
def test_just_past_the_read_limit(offset, smaller_first):
    limit = read_snm_limit()
    sides = (limit + offset, 0.3) if smaller_first else (0.3, limit + offset)
    margin = butterfly.square(*two_lobes(*sides))
    assert margin == pytest.approx(limit + offset, abs=1e-9)
    assert (margin >= limit) == (offset > 0)


def test_one_lobe_is_an_error():
    one_crossing = curves([(-1.3, -0.05), (-1.2, 0.0), (-0.6, 0.3), (0.0, 0.2),
                           (0.6, 0.3), (1.2, 0.1), (1.3, 0.05)])
    with pytest.raises(ValueError, match="cross once, not three times, so the cell is not bistable"):
        butterfly.square(*one_crossing)


def three_states(first, second):
    """Outer lobes of first and second volts around two lobes of 10 mV, as a weak cell in read can have."""
    small = ROOT2 * 0.01
    return curves([(-1.3, -0.05), (-1.2, 0.0), (-0.8, ROOT2 * first), (-0.4, 0.0), (-0.2, -small), (0.0, 0.0),
                   (0.2, small), (0.4, 0.0), (0.8, -ROOT2 * second), (1.2, 0.0), (1.3, 0.05)])


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_third_state_takes_the_outer_lobes_in_either_order(first, second):
    assert butterfly.lobes(*three_states(first, second), third_state=True) == pytest.approx((first, second), abs=1e-9)
    assert butterfly.square(*three_states(first, second), third_state=True) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("offset", [-0.001, 0.001])
def test_third_state_just_past_the_read_limit(offset):
    limit = read_snm_limit()
    margin = butterfly.square(*three_states(0.25, limit + offset), third_state=True)
    assert (margin >= limit) == (offset > 0)


def test_five_crossings_without_third_state_are_an_error():
    with pytest.raises(butterfly.ButterflyError, match="cross 5 times, not three times") as raised:
        butterfly.square(*three_states(0.2, 0.25))
    assert raised.value.crossings == 5


@pytest.mark.parametrize("knots, count", [
    ([(-1.3, -0.05), (-1.2, 0.0), (-0.8, 0.28), (-0.4, 0.0), (0.0, -0.28), (0.4, 0.0), (0.8, 0.28), (1.2, 0.0),
      (1.25, -0.01), (1.3, 0.0)], "4 times"),
    ([(-1.3, -0.05), (-1.2, 0.0), (-0.6, 0.3), (0.0, 0.2), (0.6, 0.3), (1.2, 0.1), (1.3, 0.05)], "once"),
])
def test_third_state_refuses_an_even_count_or_one_crossing(knots, count):
    with pytest.raises(butterfly.ButterflyError, match=f"cross {count}, not three times"):
        butterfly.square(*curves(knots), third_state=True)


def test_curves_that_meet_at_the_stable_points_only_are_an_error():
    no_tails = curves([(-1.3, 0.0), (-0.6, 0.3), (0.0, 0.0), (0.6, -0.3), (1.3, 0.0)])
    with pytest.raises(ValueError, match="not three times"):
        butterfly.square(*no_tails)


def test_unconnected_probes_are_an_error():
    # a forced node that reaches no device reads back the forcing voltage
    sweep = np.linspace(-0.09, 1.89, 200)
    with pytest.raises(ValueError, match="turns back along the rotated axis"):
        butterfly.square(sweep, sweep, sweep, sweep)
    with pytest.raises(ValueError, match="cross once"):
        butterfly.square(sweep, np.zeros_like(sweep), sweep, np.zeros_like(sweep))


def cut(forced, read, top):
    """A rising curve ended at the forced voltage top, its read voltage there interpolated."""
    kept = forced < top
    return np.append(forced[kept], top), np.append(read[kept], np.interp(top, forced, read))


@pytest.mark.parametrize("curve", ["A", "B"])
@pytest.mark.parametrize("short", [0.0, 1e-6])
def test_forced_range_just_either_side_of_the_other_curves_reading(curve, short):
    q_forced, qb_read, qb_forced, q_read = two_lobes(0.2, 0.3)
    if curve == "A":
        q_forced, qb_read = cut(q_forced, qb_read, q_read.max() - short)
    else:
        qb_forced, q_read = cut(qb_forced, q_read, qb_read.max() - short)

    if short:
        with pytest.raises(ValueError, match=f"curve {curve} .*: the forced q?b? runs from .* short of the"):
            butterfly.square(q_forced, qb_read, qb_forced, q_read)
    else:
        assert butterfly.square(q_forced, qb_read, qb_forced, q_read) == pytest.approx(0.2, abs=1e-9)


def test_read_curve_cut_short_is_an_error(case_copy):
    path = case_copy / "read_q.txt"
    path.write_text("".join(f"{line}\n" for line in path.read_text().splitlines()[:700]))
    with pytest.raises(ValueError, match=r"read_q.txt and read_qb.txt: curve A \(q forced\): the forced q runs "
                                          r"from -0.09 V to 1.166 V, short of the .* V to 1.8 V that curve B reads on q"):
        butterfly.post(case_copy)


def test_nan_is_an_error():
    q_forced, qb_read, qb_forced, q_read = two_lobes(0.2, 0.3)
    qb_read[100] = np.nan
    with pytest.raises(ValueError, match="curve A .* NaN"):
        butterfly.square(q_forced, qb_read, qb_forced, q_read)


def test_too_few_points_is_an_error():
    q_forced, qb_read, qb_forced, q_read = two_lobes(0.2, 0.3)
    with pytest.raises(ValueError, match="curve B .* fewer than"):
        butterfly.square(q_forced, qb_read, qb_forced[::20], q_read[::20])


def test_unequal_lengths_are_an_error():
    q_forced, qb_read, qb_forced, q_read = two_lobes(0.2, 0.3)
    with pytest.raises(ValueError, match="curve A .* against"):
        butterfly.square(q_forced, qb_read[:-1], qb_forced, q_read)


def test_forcing_axis_that_turns_back_is_an_error():
    q_forced, qb_read, qb_forced, q_read = two_lobes(0.2, 0.3)
    q_forced[[50, 51]] = q_forced[[51, 50]]
    with pytest.raises(ValueError, match="curve A .* not strictly monotonic"):
        butterfly.square(q_forced, qb_read, qb_forced, q_read)


def test_bench_output_gives_both_figures():
    figures = butterfly.post(CASE)
    assert list(figures) == ["read_snm", "hold_snm"]
    assert 0 < figures["read_snm"] < figures["hold_snm"]
    for bias in butterfly.FILES:
        assert figures[f"{bias}_snm"] == min(square.side for square in butterfly.lobe_squares(CASE, bias))


@pytest.fixture
def case_copy(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "case"))


def test_missing_file_is_an_error(case_copy):
    (case_copy / "hold_qb.txt").unlink()
    with pytest.raises(ValueError, match="hold_qb.txt"):
        butterfly.post(case_copy)


def damage(path, line_number, text):
    lines = path.read_text().splitlines()
    lines[line_number] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, line_number, text, message", [
    ("read_q.txt", 40, "-1.0e-02 0.5 garbage", "read_q.txt:41: not a number"),
    ("read_qb.txt", 40, "-1.0e-02 0.5", "read_qb.txt:41: 2 fields"),
    ("hold_q.txt", 0, " v-sweep q qbar", "hold_q.txt: columns are .* expected a scale and then \\['q', 'qb'\\]"),
    ("hold_qb.txt", 300, "1.0e-02 nan 0.2", "hold_qb.txt:301: value is not finite"),
])
def test_garbled_file_is_an_error(case_copy, name, line_number, text, message):
    damage(case_copy / name, line_number, text)
    with pytest.raises(ValueError, match=message):
        butterfly.post(case_copy)


def test_empty_file_is_an_error(case_copy):
    (case_copy / "read_qb.txt").write_text("")
    with pytest.raises(ValueError, match="read_qb.txt: file is empty"):
        butterfly.post(case_copy)


def test_header_without_data_is_an_error(case_copy):
    (case_copy / "read_q.txt").write_text(" v-sweep q qb\n")
    with pytest.raises(ValueError, match="read_q.txt: 0 rows"):
        butterfly.post(case_copy)
