import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coasize import retention  # noqa: E402
from coasize.retention import RetentionError, Step  # noqa: E402


def holds_from(drv):
    return lambda supply: supply >= drv


def test_lobe_closing_inside_the_range():
    drv, seen = retention.bisect(holds_from(237))
    assert drv == 237
    assert seen[236] is False and seen[237] is True
    assert len(seen) == 12


def test_lobe_closing_just_above_the_lower_end():
    assert retention.bisect(holds_from(21))[0] == 21


def test_lobe_closing_at_the_upper_end():
    assert retention.bisect(holds_from(600))[0] == 600


def test_lobe_open_at_both_ends_is_an_error():
    with pytest.raises(RetentionError, match="still holds at 20 mV"):
        retention.bisect(holds_from(20))


def test_lobe_closed_at_both_ends_is_an_error():
    with pytest.raises(RetentionError, match="lost its state at 600 mV"):
        retention.bisect(holds_from(601))


def test_lobe_changing_sign_twice_ends_on_a_change():
    # noise near zero: open at 298 mV, closed again at 299 mV and 300 mV, open from 301 mV
    def holds(supply):
        return supply == 298 or supply >= 301

    drv, seen = retention.bisect(holds)
    assert seen[drv] is True and seen[drv - 1] is False
    assert drv == 301
    assert 298 not in seen


def test_lobe_changing_sign_twice_where_the_bisection_lands_on_the_noise():
    # the same band moved by 2 mV puts a halving on the open point, 3 mV below the last change
    def holds(supply):
        return supply == 300 or supply >= 303

    drv, seen = retention.bisect(holds)
    assert drv == 300
    assert seen[300] is True and seen[299] is False


def test_lobe_changing_sign_twice_where_the_bisection_lands_on_an_island():
    # an open island at 164 mV and 165 mV, which the fourth step visits, below a DRV of 300 mV
    def holds(supply):
        return 164 <= supply <= 165 or supply >= 300

    drv, seen = retention.bisect(holds)
    assert drv == 164
    assert seen[165] is True and seen[163] is False


def test_bisection_refuses_a_step_it_did_not_ask_for():
    search = retention.Bisection()
    with pytest.raises(RetentionError, match="told about 60 mV"):
        search.tell(60, True)


def test_failed_bisection_has_no_drv():
    search = retention.Bisection()
    search.tell(20, False)
    search.fail("the butterfly crosses 5 times")
    assert search.done and search.next() is None
    with pytest.raises(RetentionError, match="5 times"):
        search.drv


def test_one_cell_that_cannot_be_decided_fails_alone(monkeypatch):
    cells = [retention.Cell(f"vsupply{index}", f"rq{index}", f"rqb{index}", f"q{index}", f"qb{index}")
             for index in range(3)]

    def run_step(session, cells, supplies, idle):
        found = [Step(supply, 3 if supply >= 0.2 else 1, (0.01, 0.01) if supply >= 0.2 else (0.0, 0.0))
                 for supply in supplies]
        if supplies[1] < 0.2:
            found[1] = RetentionError(f"at {supplies[1]:.3f} V: the butterfly curves cross 5 times")
        return found

    monkeypatch.setattr(retention, "run_step", run_step)
    results = retention.measure(None, cells)
    assert [drv for _, drv in results][0::2] == [pytest.approx(0.2), pytest.approx(0.2)]
    assert isinstance(results[1][1], RetentionError) and "5 times" in str(results[1][1])


def test_bisection_refuses_a_range_that_is_not_whole_millivolts():
    with pytest.raises(RetentionError):
        retention.Bisection(0.05, 0.6)
    with pytest.raises(RetentionError):
        retention.Bisection(600, 50)


def test_unfinished_bisection_has_no_drv():
    search = retention.Bisection()
    search.tell(20, False)
    with pytest.raises(RetentionError, match="not finished"):
        search.drv


def test_worst_takes_the_greatest_in_either_order():
    assert retention.worst({("fs", 125, 1): 0.40, ("ss", -40, 2): 0.10}) == (("fs", 125, 1), 0.40)
    assert retention.worst({("ss", -40, 2): 0.10, ("fs", 125, 1): 0.40}) == (("fs", 125, 1), 0.40)


def test_worst_over_samples_and_conditions():
    values = {("ss", -40, 1): 0.101, ("ss", -40, 2): 0.099, ("fs", 125, 1): 0.391, ("fs", 125, 2): 0.402}
    assert retention.worst(values) == (("fs", 125, 2), 0.402)
    assert retention.worst(dict(reversed(values.items()))) == (("fs", 125, 2), 0.402)


def test_worst_keeps_the_first_of_a_tie():
    assert retention.worst({"a": 0.2, "b": 0.2}) == ("a", 0.2)
    assert retention.worst({"b": 0.2, "a": 0.2}) == ("b", 0.2)


def test_worst_refuses_a_missing_figure():
    with pytest.raises(RetentionError, match="no DRV"):
        retention.worst({"a": 0.2, "b": None})
    with pytest.raises(RetentionError, match="no DRV"):
        retention.worst({"a": float("nan")})
    with pytest.raises(RetentionError):
        retention.worst({})


def steps_around(drv_mv, below=(50, 100), above=(600,)):
    steps = [Step(mv / 1000, 1) for mv in (*below, drv_mv - 1)]
    steps += [Step(mv / 1000, 3, (0.001 + mv / 1e5, 0.002 + mv / 1e5)) for mv in (drv_mv, *above)]
    return steps


def test_steps_file_gives_back_its_drv(tmp_path):
    retention.write_steps(tmp_path / "retention.csv", steps_around(237))
    assert retention.drv_of(retention.read_steps(tmp_path / "retention.csv")) == pytest.approx(0.237)


def test_steps_file_is_written_in_rising_supply(tmp_path):
    retention.write_steps(tmp_path / "retention.csv", list(reversed(steps_around(237))))
    supplies = [step.supply for step in retention.read_steps(tmp_path / "retention.csv")]
    assert supplies == sorted(supplies)


def test_missing_steps_file_fails(tmp_path):
    with pytest.raises(RetentionError, match="file not found"):
        retention.read_steps(tmp_path / "retention.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header is missing"),
    ("supply,lobe\n0.1,0\n", "header"),
    ("supply,crossings,lobe_q0,lobe_q1\n", "no steps"),
    ("supply,crossings,lobe_q0,lobe_q1\n0.1,1,0\n", "3 fields"),
    ("supply,crossings,lobe_q0,lobe_q1\n0.1,one,0,0\n", "not a number"),
    ("supply,crossings,lobe_q0,lobe_q1\n0.1,5,0,0\n", "no hold butterfly"),
    ("supply,crossings,lobe_q0,lobe_q1\nnan,1,0,0\n", "no hold butterfly"),
    ("supply,crossings,lobe_q0,lobe_q1\n0.1,3,0,0.01\n", "3 crossings with lobes"),
    ("supply,crossings,lobe_q0,lobe_q1\n0.1,1,0.01,0.01\n", "1 crossings with lobes"),
])
def test_garbled_steps_file_fails(tmp_path, text, message):
    path = tmp_path / "retention.csv"
    path.write_text(text)
    with pytest.raises(RetentionError, match=message):
        retention.read_steps(path)


def test_steps_file_with_supplies_out_of_order_fails(tmp_path):
    path = tmp_path / "retention.csv"
    path.write_text("supply,crossings,lobe_q0,lobe_q1\n0.05,1,0,0\n0.30,3,0.1,0.1\n0.25,3,0.08,0.08\n")
    with pytest.raises(RetentionError, match="does not rise"):
        retention.read_steps(path)


def test_steps_file_with_a_supply_twice_fails(tmp_path):
    path = tmp_path / "retention.csv"
    path.write_text("supply,crossings,lobe_q0,lobe_q1\n0.05,1,0,0\n0.05,1,0,0\n")
    with pytest.raises(RetentionError, match="does not rise"):
        retention.read_steps(path)


def test_drv_of_refuses_a_hold_below_a_loss():
    steps = steps_around(237)
    steps.insert(1, Step(0.07, 3, (0.001, 0.001)))
    with pytest.raises(RetentionError, match="loses its state above it"):
        retention.drv_of(steps)


def test_drv_of_refuses_a_bracket_wider_than_the_resolution():
    steps = [Step(0.05, 1), Step(0.235, 1), Step(0.237, 3, (0.001, 0.001)), Step(0.6, 3, (0.2, 0.2))]
    with pytest.raises(RetentionError, match="2 mV away"):
        retention.drv_of(steps)


def test_drv_of_refuses_steps_on_one_side():
    with pytest.raises(RetentionError, match="no step holds"):
        retention.drv_of([Step(0.05, 1), Step(0.6, 1)])
    with pytest.raises(RetentionError, match="no step has lost"):
        retention.drv_of([Step(0.05, 3, (0.01, 0.01)), Step(0.6, 3, (0.2, 0.2))])


def test_falling_leaves_a_falling_curve_alone():
    values = np.array([1.0, 0.9, 0.9, 0.5, 0.1])
    assert np.array_equal(retention.falling(values), values)


def test_falling_pools_a_point_off_the_curve():
    fitted = retention.falling([1.0, 0.8, 0.9, 0.5])
    assert fitted == pytest.approx([1.0, 0.85, 0.85, 0.5])
    assert np.all(np.diff(fitted) <= 0)


def inverter(forced, supply, gain):
    """A falling transfer curve through (supply / 2, supply / 2) with the given gain at its middle."""
    return supply / 2 - (supply / 2) * np.tanh(gain * (forced - supply / 2) / (supply / 2))


def butterfly_of(supply, gain_a, gain_b, points=401):
    forced = np.linspace(-0.05 * supply, 1.05 * supply, points)
    return forced, inverter(forced, supply, gain_a), forced, inverter(forced, supply, gain_b)


def test_step_of_an_open_butterfly_holds():
    step = retention.step_of(0.3, *butterfly_of(0.3, 3.0, 3.0))
    assert step.holds and step.crossings == 3
    assert 0 < step.smaller < 0.15


def test_step_of_a_closed_butterfly_is_lost():
    step = retention.step_of(0.3, *butterfly_of(0.3, 0.8, 0.8))
    assert not step.holds and step.smaller == 0


def test_step_of_noise_under_the_floor_crosses_nothing():
    forced, read_a, _, read_b = butterfly_of(0.1, 0.8, 0.8)
    wobble = 0.5 * retention.NOISE_FLOOR * 0.1 * np.sin(np.arange(forced.size))
    step = retention.step_of(0.1, forced, read_a + wobble, forced, read_b - wobble)
    assert not step.holds


def test_step_of_a_butterfly_crossing_five_times_is_an_error():
    forced = np.linspace(-0.005, 0.105, 401)
    # two shallow curves that wind around each other past the noise floor
    wiggle = 0.005 * np.sin(2 * np.pi * 4.5 * (forced + 0.005) / 0.11)
    read_a = 0.05 - 0.8 * (forced - 0.05) + wiggle
    read_b = 0.05 - 0.8 * (forced - 0.05) - wiggle
    with pytest.raises(RetentionError, match="cross (5|7|9) times"):
        retention.step_of(0.1, forced, read_a, forced, read_b)


def test_step_of_garbled_curves_is_an_error():
    forced, read_a, _, read_b = butterfly_of(0.3, 3.0, 3.0)
    read_a[10] = np.nan
    with pytest.raises(RetentionError):
        retention.step_of(0.3, forced, read_a, forced, read_b)
    with pytest.raises(RetentionError):
        retention.step_of(0.3, forced[:-1], read_a[:-1] * 0 + 0.1, forced, read_b)


def test_command_needs_its_bench_and_signoff_settings(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert retention.main([]) == 2
    assert retention.main(["benches/dense6t/retention.sp"]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert retention.main([str(tmp_path / "nobench.sp")]) == 2
    assert "not found" in capsys.readouterr().err


def test_command_fails_when_ngspice_cannot_read_the_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert retention.main([str(ROOT / "benches" / "dense6t" / "retention.sp")]) == 1
    assert "coasize.retention" in capsys.readouterr().err


def test_step_of_records_how_far_the_fit_moved_a_point():
    forced, read_a, _, read_b = butterfly_of(0.3, 3.0, 3.0)
    assert retention.step_of(0.3, forced, read_a, forced, read_b).moved == pytest.approx(0, abs=1e-12)
    read_b = read_b.copy()
    read_b[300] += 0.004
    step = retention.step_of(0.3, forced, read_a, forced, read_b)
    assert step.holds
    assert 0.001 < step.moved < 0.004
