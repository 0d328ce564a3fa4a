import csv
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from coasize import mismatch, retention, simulate, spec, sweep
from coasize.sizing import Sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"

DENSE6T = Sizing(name="dense6t", pullup_width=0.42, access_width=0.465, pulldown_width=0.745,
                 pulldown_flavour="lvt", access_flavour="lvt")
SF_HOT = simulate.Condition("sf", "sf", 125.0, 1.8)
SS_HOT = simulate.Condition("ss", "ss", 125.0, 1.8)
FS_HOT = simulate.Condition("fs", "fs", 125.0, 1.8)
MIN_ROW = (("min", 0.12),)
MAX_ROW = (("max", 0.45),)


def dense6t_sweep():
    return sweep.read(CASES / "dense6t.toml", ROOT)


def sample(value, index=0, condition=SF_HOT, reason=""):
    return mismatch.Sample(condition, index, value, reason)


# the rows, as sign-off binds them

def test_rows_are_the_binding_rows_with_samples_of_the_configuration():
    configuration = spec.read(ROOT / "signoff" / "dense6t.toml", ROOT)
    expected = [name for name in sweep.binding_rows(configuration) if configuration.rows[name].get("samples")]
    plans = mismatch.plan(dense6t_sweep())
    assert [found.row for found in plans] == expected
    for found in plans:
        row = configuration.rows[found.row]
        assert found.samples == row["samples"]
        assert found.statistic == row.get("statistic")
        assert [(condition.corner, condition.temp) for condition in found.conditions] == \
            [tuple(condition) for condition in configuration.conditions(found.row)]
        assert found.limits == tuple((kind, row[kind]) for kind in ("min", "max") if kind in row)


def test_read_snm_rows_share_their_samples():
    plans = {found.row: found for found in mismatch.plan(dense6t_sweep())}
    first, second = plans["read_snm_mismatch"], plans["read_snm_3sigma"]
    assert (first.figure, first.conditions, first.samples) == (second.figure, second.conditions, second.samples)
    assert (first.statistic, second.statistic) == (None, "3sigma")


def test_drv_rows_share_their_samples(monkeypatch, tmp_path):
    found = dense6t_sweep()
    plans = {plan.row: plan for plan in mismatch.plan(found)}
    every, statistic = plans["drv"], plans["drv_3sigma"]
    assert (every.figure, every.samples) == (statistic.figure, statistic.samples)
    assert set(statistic.conditions) <= set(every.conditions)
    assert (every.statistic, statistic.statistic) == (None, "3sigma")

    asked = []

    class Stop(Exception):
        pass

    def stop(*arguments):
        raise Stop

    monkeypatch.setattr(mismatch, "decks", lambda seed, sizing, figure, condition, samples, folder:
                        asked.append((figure, condition, samples)) or [])
    monkeypatch.setattr(mismatch, "execute", stop)
    with pytest.raises(Stop):
        mismatch.screen(found.candidates[0], found, tmp_path, rows=["drv", "drv_3sigma"])
    assert asked == [(every.figure, condition, every.samples) for condition in every.conditions]


# read_snm_3sigma of signoff/dense6t.rows.toml, its values as TOML text
ROW = {"name": '"read_snm_3sigma"', "figure": '"butterfly.read_snm"', "min": "0.12", "samples": "40",
       "statistic": '"3sigma"', "corners": '["sf"]', "at": "{temp = [125]}"}


def refused_sweep(tmp_path, change):
    row = dict(ROW, **change)
    lines = ['kind = "analog"', 'kit = "sky130"', "", "[[corner]]", 'name = "sf"', 'process = "sf"', "vdd = 1.8",
             "temp = 27", "", "[[spec]]", *(f"{key} = {value}" for key, value in row.items())]
    (tmp_path / "rows.toml").write_text("\n".join(lines) + "\n")
    text = (CASES / "dense6t.toml").read_text().replace(
        'specification = ["signoff/dense6t.limits.toml", "signoff/dense6t.rows.toml"]',
        f'specification = ["{tmp_path / "rows.toml"}"]')
    (tmp_path / "sweep.toml").write_text(text)
    return sweep.read(tmp_path / "sweep.toml", ROOT)


@pytest.mark.parametrize("change, message", [
    ({"figure": '"butterfly.hold_snm"'}, "does not measure"),
    ({"statistic": '"mean"'}, "judges only every sample or 3sigma"),
    ({"samples": "1"}, "a sigma needs two or more"),
    ({"samples": "0"}, "not a whole number of 1 or more"),
    ({"samples": "true"}, "not a whole number of 1 or more"),
])
def test_a_row_that_the_stage_cannot_screen_is_refused(tmp_path, change, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.plan(refused_sweep(tmp_path, change))


def test_unchanged_row_is_planned(tmp_path):
    (found,) = mismatch.plan(refused_sweep(tmp_path, {}))
    assert (found.row, found.samples, found.statistic) == ("read_snm_3sigma", 40, "3sigma")


# the deck text

def deck_lines(part="read", samples=40, seed=1234, active=None, condition=SF_HOT):
    return simulate.mismatch_deck_text(condition, DENSE6T, part, samples, seed, active).splitlines()


@pytest.mark.parametrize("part", simulate.MISMATCH_PARTS)
def test_deck_holds_one_subcircuit_and_an_instance_for_each_sample(part):
    lines = deck_lines(part)
    name = simulate.subcircuit(DENSE6T)
    assert [line for line in lines if line.startswith(".subckt")] == [f".subckt {name} {simulate.netlist.CELL_PORTS}"]
    instances = [line.split()[0] for line in lines if line.startswith("x")]
    assert instances == [f"x{index}" for index in range(40)]
    assert all(line.endswith(f" {name}") for line in lines if line.startswith("x"))
    assert "m=" not in "\n".join(line for line in lines if line.startswith("x"))


@pytest.mark.parametrize("part", simulate.MISMATCH_PARTS)
def test_deck_turns_mismatch_on_before_the_models_and_seeds_once(part):
    lines = deck_lines(part, seed=987654)
    switch = lines.index(".param MC_MM_SWITCH=1")
    models = [index for index, line in enumerate(lines) if line.startswith(".include")]
    assert switch < min(models)
    assert not any("mc_mm_switch=0" in line.lower() for line in lines)
    assert [line for line in lines if "seed" in line] == [".option seed=987654"]
    assert lines.index(".option seed=987654") > max(models)
    assert "set num_threads=1" in lines


@pytest.mark.parametrize("part, options", [
    ("read", f".option {simulate.ITERATIONS} {simulate.FORCED_OPTIONS}"),
    ("current", f".option {simulate.ITERATIONS} {simulate.CURRENT_OPTIONS}"),
    ("write", f".option {simulate.ITERATIONS}"),
    ("retention", ".option gmin=1e-18 abstol=1e-18"),
])
def test_deck_options_are_those_of_the_nominal_decks(part, options):
    assert [line for line in deck_lines(part) if line.startswith(".option") and "seed" not in line] == [options]


def test_parked_samples_keep_their_instance_with_every_port_at_0():
    lines = deck_lines("read", samples=4, active=[1, 3])
    name = simulate.subcircuit(DENSE6T)
    assert f"x0 0 0 0 0 0 0 0 {name}" in lines and f"x2 0 0 0 0 0 0 0 {name}" in lines
    assert f"x1 bl1 blb1 wl supply1 0 supply1 0 {name}" in lines
    text = "\n".join(lines)
    assert "rq0 " not in text and "rq1 " in text and "v(x0.q)" not in text and "v(x3.q)" in text


def test_retention_deck_gives_each_sample_its_own_supply():
    lines = deck_lines("retention", samples=3, active=[0, 2])
    assert [line for line in lines if line.startswith("vsupply")] == ["vsupply0 supply0 0 0.6",
                                                                        "vsupply2 supply2 0 0.6"]
    assert simulate.retention_cells([0, 2])[1].supply == "vsupply2"


@pytest.mark.parametrize("samples, active, message", [
    (0, None, "1 to 64 samples, not 0"),
    (65, None, "1 to 64 samples, not 65"),
    (4, [], "not distinct samples"),
    (4, [1, 1], "not distinct samples"),
    (4, [4], "not distinct samples"),
    (4, [-1], "not distinct samples"),
])
def test_deck_refuses_a_count_or_samples(samples, active, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.mismatch_deck_text(SF_HOT, DENSE6T, "read", samples, 1, active)


@pytest.mark.parametrize("seed", [0, -1, 2**31, 1.5, True, "7"])
def test_deck_refuses_a_seed(seed):
    with pytest.raises(simulate.SimulationError, match="not a whole number from 1"):
        simulate.mismatch_deck_text(SF_HOT, DENSE6T, "read", 4, seed)


def test_deck_refuses_an_unknown_part():
    with pytest.raises(simulate.SimulationError, match="'forced' is not one of read, current, write, retention"):
        simulate.mismatch_deck_text(SF_HOT, DENSE6T, "forced", 4, 1)


def test_seed_comes_from_the_candidate_the_condition_and_the_first_sample():
    found = dense6t_sweep()
    candidate_seed = sweep.seed(found.seed, found.candidates[0])
    (deck,) = [deck for deck in mismatch.decks(candidate_seed, DENSE6T, "currents.read_current", SS_HOT, 40,
                                               Path("decks"))]
    assert f".option seed={simulate.mismatch_seed(candidate_seed, SS_HOT, 0)}" in deck.text.splitlines()
    seeds = {simulate.mismatch_seed(candidate_seed, condition, first)
             for condition in (SF_HOT, SS_HOT, FS_HOT) for first in (0, 2, 8)}
    assert len(seeds) == 9
    assert all(0 < seed < 2**31 for seed in seeds)
    assert simulate.mismatch_seed(candidate_seed, SS_HOT, 0) == simulate.mismatch_seed(candidate_seed, SS_HOT, 0)


def test_decks_cover_every_sample_once():
    for figure, part in mismatch.PARTS.items():
        found = mismatch.decks(5, DENSE6T, figure, FS_HOT, 40, Path("decks"))
        assert [index for deck in found for index in deck.samples()] == list(range(40))
        assert all(deck.count <= mismatch.DECK[part] for deck in found)
        assert len({deck.seed for deck in found}) == len(found)
        assert len({deck.folder for deck in found}) == len(found)


# the mode

def test_spiceinit_holds_signoffs_lines():
    assert set(simulate.SIGNOFF_INIT) == {"set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck",
                                          "set norefvalue", "set numdgt=10"}


@pytest.mark.parametrize("log", ["", "Note: Compatibility modes selected: hs\n", None])
def test_a_log_without_the_mode_fails(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(simulate.SimulationError, match="did not report 'Compatibility modes selected: hs a'"):
        simulate.check_mode(tmp_path)


def run_current(folder, samples=40, active=None, seed=4321):
    active = list(range(samples)) if active is None else active
    text = simulate.mismatch_deck_text(SS_HOT, DENSE6T, "current", samples, seed, active)
    result = simulate.run_mismatch_deck(folder, text, "current", active)
    assert result["status"] == "done", result["message"]
    deck = simulate.MismatchDeck(folder, SS_HOT, "current", active)
    return {index: deck.value(index)[0] for index in active}


@pytest.fixture(scope="module")
def forty(tmp_path_factory):
    folder = tmp_path_factory.mktemp("forty")
    return folder, run_current(folder)


def test_deck_runs_in_signoffs_mode(forty):
    folder, _ = forty
    assert (folder / ".spiceinit").read_text().splitlines() == list(simulate.SIGNOFF_INIT)
    simulate.check_mode(folder)


def test_the_same_deck_without_signoffs_init_fails_the_mode(tmp_path, forty):
    folder, _ = forty
    (tmp_path / "run.sp").write_text((folder / "run.sp").read_text())
    code, log, _ = simulate.ngspice(tmp_path)
    assert code == 0 and simulate.failure(code, log, tmp_path) == ""
    with pytest.raises(simulate.SimulationError, match="unlike signoff"):
        simulate.check_mode(tmp_path)


# the draws

def test_instances_of_one_deck_draw_different_mismatch(forty):
    _, currents = forty
    values = np.array(list(currents.values()))
    assert len(values) == 40 and len(set(values.round(6))) == 40
    assert np.std(values, ddof=1) > 1.0


def test_a_parked_rerun_keeps_each_samples_draw(tmp_path, forty):
    _, currents = forty
    again = run_current(tmp_path / "parked", active=[3, 17])
    assert again == {3: currents[3], 17: currents[17]}


def test_a_smaller_deck_on_the_same_seed_draws_the_first_samples_alike(tmp_path, forty):
    _, currents = forty
    assert run_current(tmp_path / "eight", samples=8) == {index: currents[index] for index in range(8)}


def test_another_seed_draws_other_samples(tmp_path, forty):
    _, currents = forty
    other = run_current(tmp_path / "other", samples=8, seed=4322)
    assert all(other[index] != currents[index] for index in range(8))


def test_a_parked_retention_rerun_keeps_the_drv(tmp_path):
    def drv(folder, active):
        text = simulate.mismatch_deck_text(FS_HOT, DENSE6T, "retention", 2, 77, active)
        result = simulate.run_mismatch_deck(folder, text, "retention", active)
        assert result["status"] == "done", result["message"]
        return simulate.MismatchDeck(folder, FS_HOT, "retention", active).value(1)

    both, alone = drv(tmp_path / "both", [0, 1]), drv(tmp_path / "alone", [1])
    assert both[1] == alone[1] == ""
    assert abs(both[0] - alone[0]) <= 1.5e-3


# worst, 3sigma, margins and spreads

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least_in_both_orders(order):
    samples = [sample(0.31, 0), sample(0.27, 1), sample(0.33, 2)][::order]
    assert mismatch.worst(samples, MIN_ROW).index == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_greatest_in_both_orders(order):
    samples = [sample(0.31, 0), sample(0.42, 1), sample(0.33, 2)][::order]
    assert mismatch.worst(samples, MAX_ROW).index == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_conditions_in_both_orders(order):
    samples = [sample(0.31, 4, SF_HOT), sample(0.30, 9, FS_HOT)][::order]
    found = mismatch.worst(samples, MIN_ROW)
    assert (found.condition, found.index) == (FS_HOT, 9)


def test_worst_of_equal_values_keeps_the_first():
    assert mismatch.worst([sample(0.3, 5), sample(0.3, 2)], MIN_ROW).index == 5


def test_worst_with_a_failed_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="sample 1 at sf_125C_1.8V has no figure: lost"):
        mismatch.worst([sample(0.3, 0), sample(None, 1, reason="lost")], MIN_ROW)


def test_worst_of_nothing_fails():
    with pytest.raises(mismatch.MismatchError, match="no samples"):
        mismatch.worst([], MIN_ROW)


HAND = [0.30, 0.32, 0.34, 0.31, 0.33]
# mean 0.32, squares of the deviations 4e-4 + 0 + 4e-4 + 1e-4 + 1e-4 = 1e-3, over n - 1 = 4
HAND_SIGMA = math.sqrt(1e-3 / 4)


def test_three_sigma_against_a_hand_calculation():
    assert mismatch.sigma(HAND) == pytest.approx(0.0158113883)
    assert mismatch.three_sigma(HAND, MIN_ROW) == pytest.approx(0.32 - 3 * HAND_SIGMA)
    assert mismatch.three_sigma(HAND, MIN_ROW) == pytest.approx(0.2725658351)
    assert mismatch.three_sigma(HAND, MAX_ROW) == pytest.approx(0.3674341649)


def test_three_sigma_spread_against_a_hand_calculation():
    # s * sqrt(1/5 + 9/8)
    assert mismatch.three_sigma_error(HAND) == pytest.approx(HAND_SIGMA * math.sqrt(1.325))
    assert mismatch.three_sigma_error(HAND) == pytest.approx(0.0182002747)


@pytest.mark.parametrize("values", [[0.3], [], [0.3, float("nan")]])
def test_sigma_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma(values)


def plan_of(statistic=None, limits=MIN_ROW, conditions=(SF_HOT,), samples=5):
    return mismatch.Plan("row", "butterfly.read_snm", "read", conditions, samples, statistic, limits)


def samples_of(values, condition=SF_HOT):
    return [sample(value, index, condition) for index, value in enumerate(values)]


@pytest.mark.parametrize("least, status", [(0.1199, "not met"), (0.12, "met"), (0.1201, "met")])
def test_worst_row_just_past_its_limit(least, status):
    row = mismatch.judge(plan_of(), {SF_HOT: samples_of([0.3, least, 0.31, 0.32, 0.29])})
    assert (row.status, row.judged, row.index, row.condition) == (status, least, 1, SF_HOT)
    assert row.margin == pytest.approx(least - 0.12)
    assert row.spread == pytest.approx(np.std([0.3, least, 0.31, 0.32, 0.29], ddof=1))
    assert row.spread_definition == mismatch.WORST_SPREAD


@pytest.mark.parametrize("greatest, status", [(0.4501, "not met"), (0.45, "met")])
def test_max_row_just_past_its_limit(greatest, status):
    row = mismatch.judge(plan_of(limits=MAX_ROW), {SF_HOT: samples_of([0.3, 0.31, greatest, 0.32, 0.29])})
    assert (row.status, row.judged, row.index) == (status, greatest, 2)
    assert row.margin == pytest.approx(0.45 - greatest)


def test_three_sigma_row_judges_the_worst_condition_in_both_orders():
    low = [value - 0.01 for value in HAND]
    for conditions in ((SF_HOT, FS_HOT), (FS_HOT, SF_HOT)):
        row = mismatch.judge(plan_of("3sigma", conditions=conditions),
                             {SF_HOT: samples_of(HAND, SF_HOT), FS_HOT: samples_of(low, FS_HOT)})
        assert row.condition == FS_HOT and row.index is None
        assert row.judged == pytest.approx(0.2625658351)
        assert row.statistics[SF_HOT] == pytest.approx(0.2725658351)
        assert row.spread == pytest.approx(0.0182002747)
        assert row.spread_definition == mismatch.THREE_SIGMA_SPREAD


def test_three_sigma_row_just_past_its_limit():
    shift = 0.12 - 0.2725658351
    for delta, status in ((-1e-6, "not met"), (1e-6, "met")):
        row = mismatch.judge(plan_of("3sigma"), {SF_HOT: samples_of([value + shift + delta for value in HAND])})
        assert row.status == status


def test_three_sigma_max_row_judges_the_greatest_condition_in_both_orders():
    high = [value + 0.01 for value in HAND]
    for conditions in ((SF_HOT, FS_HOT), (FS_HOT, SF_HOT)):
        row = mismatch.judge(plan_of("3sigma", MAX_ROW, conditions),
                             {SF_HOT: samples_of(HAND, SF_HOT), FS_HOT: samples_of(high, FS_HOT)})
        assert row.condition == FS_HOT
        assert row.judged == pytest.approx(0.3774341649)
        assert row.margin == pytest.approx(0.45 - 0.3774341649)


def test_three_sigma_max_row_just_past_its_limit():
    shift = 0.45 - 0.3674341649
    for delta, status in ((1e-6, "not met"), (-1e-6, "met")):
        row = mismatch.judge(plan_of("3sigma", MAX_ROW), {SF_HOT: samples_of([value + shift + delta for value in HAND])})
        assert row.status == status


def test_a_row_that_passes_by_less_than_its_spread_is_marginal():
    row = mismatch.judge(plan_of(), {SF_HOT: samples_of([0.125, 0.2, 0.3, 0.25, 0.22])})
    assert row.status == "met" and row.margin < row.spread and row.marginal
    row = mismatch.judge(plan_of(), {SF_HOT: samples_of([0.3, 0.31, 0.32, 0.3, 0.29])})
    assert row.status == "met" and not row.marginal


def test_a_failed_sample_fails_the_row_with_its_reason():
    samples = samples_of([0.3, 0.31, 0.32, 0.3, 0.29])
    samples[3] = sample(None, 3, reason="read_snm: the read butterfly curves cross 5 times")
    row = mismatch.judge(plan_of(), {SF_HOT: samples})
    assert row.status == "failed" and row.margin is None and row.judged is None and not row.marginal
    assert row.reasons == ["sample 3 at sf_125C_1.8V: read_snm: the read butterfly curves cross 5 times"]


# reading finished decks

def retention_job(folder, active=(0, 1)):
    deck = mismatch.Deck("retention.drv", FS_HOT, DENSE6T, 4, 2, 99, list(active)).prepare(folder)
    deck.folder.mkdir(parents=True)
    return deck


def held_steps(drv_mv):
    return [retention.Step(0.02, 1), retention.Step((drv_mv - 1) / 1000, 1),
            retention.Step(drv_mv / 1000, 3, (1e-4, 2e-4)), retention.Step(0.6, 3, (0.2, 0.2))]


DONE = {"status": "done", "message": "", "cpu": 1.0, "reused": False}


def test_a_sample_whose_bisection_failed_fails_alone(tmp_path):
    job = retention_job(tmp_path)
    (job.folder / simulate.BISECTIONS).write_text(
        'cell,drv,reason\n0,,"at 0.103 V: the butterfly curves cross 5 times"\n1,0.392,\n')
    retention.write_steps(job.folder / simulate.steps_file(0), [retention.Step(0.6, 3, (0.2, 0.2))])
    retention.write_steps(job.folder / simulate.steps_file(1), held_steps(392))
    first, second = mismatch.read(job, DONE)
    assert (first.index, first.value, first.reason) == (4, None, "drv: at 0.103 V: the butterfly curves cross 5 times")
    assert (second.index, second.value, second.reason) == (5, pytest.approx(0.392), "")


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_missing_or_garbled_output_fails_every_sample_of_its_deck(tmp_path, damage):
    job = mismatch.Deck("butterfly.read_snm", SF_HOT, DENSE6T, 8, 2, 99, [0, 1]).prepare(tmp_path)
    job.folder.mkdir(parents=True)
    points = simulate._forced_points()
    names = ["v(x0.q)", "v(x0.qb)", "v(x1.q)", "v(x1.qb)"]
    rows = [" ".join(f"{0.001 * (row + column):.6e}" for column in range(5)) for row in range(points)]
    for name in ("read_q.txt", "read_qb.txt"):
        (job.folder / name).write_text("\n".join(["v-sweep " + " ".join(names), *rows]) + "\n")
    if damage == "missing":
        (job.folder / "read_qb.txt").unlink()
    else:
        (job.folder / "read_q.txt").write_text((job.folder / "read_q.txt").read_text().replace("e-03", "x-03", 1))
    found = mismatch.read(job, DONE)
    assert [(item.index, item.value) for item in found] == [(8, None), (9, None)]
    assert all("cannot be read" in item.reason for item in found)
    assert ("file not found" if damage == "missing" else "not a number") in found[0].reason


def test_a_failed_run_fails_its_samples_with_ngspice_s_message(tmp_path):
    job = mismatch.Deck("currents.read_current", SS_HOT, DENSE6T, 0, 40, 99, [7]).prepare(tmp_path)
    (found,) = mismatch.read(job, {"status": "failed", "message": "Error: no convergence", "cpu": 1.0,
                                   "reused": False})
    assert (found.index, found.value) == (7, None)
    assert found.reason == "ngspice failed on this sample alone: Error: no convergence"


def test_a_butterfly_that_does_not_cross_three_times_fails_its_sample(tmp_path):
    job = mismatch.Deck("butterfly.read_snm", SF_HOT, DENSE6T, 0, 1, 99, [0]).prepare(tmp_path)
    job.folder.mkdir(parents=True)
    forced = np.linspace(-0.09, 1.89, simulate._forced_points())
    # a read curve that stays high crosses the mirror curve once
    for name, columns in (("read_q.txt", (forced, np.full_like(forced, 1.7))),
                          ("read_qb.txt", (np.full_like(forced, 1.7), forced))):
        rows = [f"{x:.6e} {a:.6e} {b:.6e}" for x, a, b in zip(forced, *columns)]
        (job.folder / name).write_text("\n".join(["v-sweep v(x0.q) v(x0.qb)", *rows]) + "\n")
    (found,) = mismatch.read(job, DONE)
    assert found.value is None and found.reason.startswith("read_snm: ")


# reruns of a failed deck

def fake_submit(failing, calls):
    """A submit that runs nothing: a deck fails while a failing sample is active in it."""
    def submit(function, folder, text, part, active):
        calls.append(list(active))
        first = int(Path(folder).name.split("_")[1])
        future = Future()
        status = "failed" if {first + index for index in active} & failing else "done"
        future.set_result({"status": status, "message": "Error: timestep too small" if status == "failed" else "",
                           "cpu": 0.5, "reused": False})
        return future
    return submit


def test_a_failed_deck_is_split_until_the_failing_sample_is_alone(tmp_path):
    calls = []
    jobs = mismatch.decks(3, DENSE6T, "butterfly.read_snm", SF_HOT, 16, tmp_path)
    finished, reruns, cpu = mismatch.execute(jobs, tmp_path, fake_submit({5}, calls))
    failed = [job.samples() for job, result in finished if result["status"] == "failed"]
    assert failed == [[5]]
    assert sorted(index for job, _ in finished for index in job.samples()) == list(range(16))
    assert reruns == 6 and len(calls) == 2 + 6
    assert cpu == {("butterfly.read_snm", SF_HOT): pytest.approx(0.5 * 8)}
    halves = [job for job, _ in finished if job.first == 0]
    assert all(job.seed == jobs[0].seed and job.count == jobs[0].count for job in halves)


def test_a_deck_that_fails_with_one_sample_is_not_split(tmp_path):
    calls = []
    jobs = mismatch.decks(3, DENSE6T, "retention.drv", SF_HOT, 1, tmp_path)
    finished, reruns, _ = mismatch.execute(jobs, tmp_path, fake_submit({0}, calls))
    assert reruns == 0 and calls == [[0]] and finished[0][1]["status"] == "failed"


# one screening, end to end

def test_screening_of_one_row_runs_and_reuses_its_decks(tmp_path):
    found = sweep.read(CASES / "current.toml", ROOT)
    first = mismatch.screen(found.candidates[0], found, tmp_path, workers=1)
    row = first.rows["read_current_mismatch"]
    values = [item.value for item in row.samples[SS_HOT]]
    assert len(values) == 40 and row.status == "met" and first.status == "met"
    assert row.judged == min(values) and row.samples[SS_HOT][row.index].value == row.judged
    assert row.margin == pytest.approx(min(values) - 15)
    assert row.spread == pytest.approx(np.std(values, ddof=1))
    assert first.decks == 1 and first.reruns == 0 and row.cpu > 0
    again = mismatch.screen(found.candidates[0], found, tmp_path, workers=1)
    assert [item.value for item in again.rows["read_current_mismatch"].samples[SS_HOT]] == values
    assert again.rows["read_current_mismatch"].cpu == 0


def test_screening_of_the_rows_named(tmp_path):
    found = dense6t_sweep()
    screening = mismatch.screen(found.candidates[0], found, tmp_path, rows=["read_current_mismatch"])
    assert list(screening.rows) == ["read_current_mismatch"] and screening.decks == 1
    with pytest.raises(mismatch.MismatchError, match="screens no row read_snm; its rows are read_snm_mismatch, drv"):
        mismatch.screen(found.candidates[0], found, tmp_path, rows=["read_current_mismatch", "read_snm"])


def test_a_reused_deck_whose_log_lacks_the_mode_fails(tmp_path):
    found = sweep.read(CASES / "current.toml", ROOT)
    mismatch.screen(found.candidates[0], found, tmp_path, workers=1)
    (log,) = tmp_path.glob("*/*/run.log")
    log.write_text(log.read_text().replace(simulate.SIGNOFF_MODE, "no mode"))
    try:
        with pytest.raises(simulate.SimulationError, match="unlike signoff"):
            mismatch.screen(found.candidates[0], found, tmp_path, workers=1)
        assert simulate.STOPPING.is_set()
    finally:
        # the failed screening stopped every ngspice run of this process, as a failed sweep does
        simulate.STOPPING.clear()


# agreement with signoff sim's samples, outside CI (make mismatch-agreement)

MEAN_AGREEMENT = 0.010
SIGMA_AGREEMENT = 0.30

AGREEMENT = CASES / "agreement.csv"
COST = CASES / "cost.csv"
AGREEMENT_COLUMNS = ("figure", "corner", "temp", "ours_samples", "ours_failed", "ours_mean", "ours_sigma",
                     "signoff_samples", "signoff_failed", "signoff_mean", "signoff_sigma")
COST_COLUMNS = ("row", "figure", "conditions", "samples", "deck_size", "decks", "cpu_seconds")

SIGNOFF_BENCH = {"butterfly.read_snm": ("butterfly", "post.log", "read_snm"),
                 "retention.drv": ("retention", "command.log", "drv")}
SAME_DRAW_BENCH = {**SIGNOFF_BENCH, "write.write_margin": ("write", "post.log", "write_margin"),
                   "currents.read_current": ("currents", "run.log", "read_current")}
SAMPLE_FOLDER = re.compile(r"^(\w+)_temp_(-?[0-9.]+)_sample_(\d+)$")


def agreement(ours, theirs):
    """The difference of the means in volts and of the sigmas relative to signoff's, from (mean, sigma) pairs."""
    (mean, deviation), (their_mean, their_deviation) = ours, theirs
    for value in (mean, deviation, their_mean, their_deviation):
        if value is None or not math.isfinite(value):
            raise mismatch.MismatchError(f"{value!r} is no mean or sigma")
    if their_deviation <= 0:
        raise mismatch.MismatchError(f"signoff's sigma of {their_deviation!r} is no sigma to compare with")
    return mean - their_mean, deviation / their_deviation - 1


def agrees(ours, theirs):
    mean, deviation = agreement(ours, theirs)
    return abs(mean) <= MEAN_AGREEMENT and abs(deviation) <= SIGMA_AGREEMENT


@pytest.mark.parametrize("ours, theirs, expected", [
    ((0.3199, 0.015), (0.31, 0.015), True),
    ((0.3201, 0.015), (0.31, 0.015), False),
    ((0.31, 0.015), (0.3201, 0.015), False),
    ((0.31, 0.015), (0.3199, 0.015), True),
    ((0.31, 0.0194), (0.31, 0.015), True),
    ((0.31, 0.0196), (0.31, 0.015), False),
    ((0.31, 0.0106), (0.31, 0.015), True),
    ((0.31, 0.0104), (0.31, 0.015), False),
])
def test_agreement_limits_in_both_orders(ours, theirs, expected):
    assert agrees(ours, theirs) is expected


@pytest.mark.parametrize("ours, theirs", [((None, 0.01), (0.3, 0.01)), ((0.3, float("nan")), (0.3, 0.01)),
                                          ((0.3, 0.01), (0.3, 0.0))])
def test_agreement_of_garbled_figures_fails(ours, theirs):
    with pytest.raises(mismatch.MismatchError):
        agreement(ours, theirs)


def signoff_samples(folder, figure):
    """signoff sim's figure of each sample run, by (corner, temp), or None for a run that printed none."""
    bench, log, name = SAME_DRAW_BENCH[figure]
    found = {}
    runs = Path(folder) / "spec" / bench
    for run in sorted(runs.iterdir()) if runs.is_dir() else []:
        match = SAMPLE_FOLDER.match(run.name)
        if not match:
            continue
        values = [float(line.split("=")[1]) for line in (run / log).read_text(errors="replace").splitlines()
                  if (run / log).is_file() and re.fullmatch(rf"{name} = [-+0-9.eE]+", line.strip())]
        if len(values) > 1:
            raise mismatch.MismatchError(f"{run / log} prints {name} {len(values)} times")
        key = (match.group(1), float(match.group(2)))
        found.setdefault(key, {})[int(match.group(3))] = values[0] if values else None
    if not found:
        raise mismatch.MismatchError(f"{runs} holds no sample runs")
    return found


def test_signoff_samples_are_read_from_their_logs(tmp_path):
    for name, text in (("sf_temp_125_sample_1", "read_snm = 0.334994\nhold_snm = 0.6\n"),
                       ("sf_temp_125_sample_2", "Error: no convergence\n"),
                       ("ff_temp_125_sample_1", "read_snm = 0.31\n"), ("sf_temp_125", "read_snm = 0.33\n")):
        (tmp_path / "spec" / "butterfly" / name).mkdir(parents=True)
        (tmp_path / "spec" / "butterfly" / name / "post.log").write_text(text)
    assert signoff_samples(tmp_path, "butterfly.read_snm") == {("sf", 125.0): {1: 0.334994, 2: None},
                                                               ("ff", 125.0): {1: 0.31}}


def test_signoff_samples_of_an_empty_run_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="holds no sample runs"):
        signoff_samples(tmp_path, "retention.drv")


def run_signoff(bench, conditions, samples=40):
    corners = sorted({condition.corner for condition in conditions})
    temps = sorted({condition.temp for condition in conditions})
    command = ["signoff", "sim", "signoff/dense6t.toml", bench, "--schematic", "--samples", str(samples),
               "--corner", ",".join(corners), "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps), "-j", "2"]
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode not in (0, 1):
        raise AssertionError(f"{' '.join(command)} exited {done.returncode}: {done.stdout[-800:]}{done.stderr}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return " ".join(command), cpu, ROOT / "build" / "signoff" / f"dense6t.sim.{bench}"


def summary(values):
    found = [value for value in values if value is not None]
    return len(found), len(values) - len(found), float(np.mean(found)), mismatch.sigma(found)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--", "coasize", "tests/test_mismatch.py"], cwd=ROOT,
                             capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def first_plans(plans):
    """The first plan of each figure, whose conditions hold those of the later rows with the same figure."""
    found = {}
    for row in plans:
        first = found.setdefault(row.figure, row)
        if not set(row.conditions) <= set(first.conditions) or row.samples != first.samples:
            raise mismatch.MismatchError(f"{row.row} draws samples that {first.row} does not")
    return found


def agreement_with_signoff_sim(tmp_path):
    """The comparison that make mismatch-agreement runs outside CI (about 15 minutes on 2 cores), which writes
    AGREEMENT and COST and returns the conditions outside the agreement. test_committed_agreement holds its
    committed result."""
    found = dense6t_sweep()
    plans = first_plans(mismatch.plan(found))
    screening = mismatch.screen(found.candidates[0], found, tmp_path, workers=2)

    lines, wrong = [], []
    commands = []
    for figure, (bench, _, _) in SIGNOFF_BENCH.items():
        command, cpu, folder = run_signoff(bench, plans[figure].conditions)
        commands.append(f"{command} ({cpu:.1f} CPU s)")
        theirs = signoff_samples(folder, figure)
        for condition in plans[figure].conditions:
            ours = summary([item.value for item in screening.measurements[(figure, condition)]])
            their = theirs[(condition.corner, condition.temp)]
            signoffs = summary([their.get(index) for index in range(1, plans[figure].samples + 1)])
            lines.append((figure, condition.corner, f"{condition.temp:g}", *ours, *signoffs))
            if not agrees(ours[2:], signoffs[2:]):
                wrong.append(f"{figure} at {condition.key}")

    run = f"make mismatch-agreement at {commit()}"
    with open(AGREEMENT, "w", newline="") as stream:
        stream.write(f"# generated by {run}, against {'; '.join(commands)}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(AGREEMENT_COLUMNS)
        for line in lines:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in line])
    with open(COST, "w", newline="") as stream:
        stream.write(f"# generated by {run}, 2 workers, CPU seconds of ngspice in the decks of one screening\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COST_COLUMNS)
        for name, row in screening.rows.items():
            plan = row.plan
            decks = len(mismatch.decks(1, DENSE6T, plan.figure, plan.conditions[0], plan.samples, tmp_path))
            writer.writerow([name, plan.figure, " ".join(condition.key for condition in plan.conditions),
                             plan.samples, mismatch.DECK[plan.part], decks * len(plan.conditions), f"{row.cpu:.1f}"])
    return wrong


def committed(path, columns):
    """The lines of a committed result after its comment line. A missing or garbled file raises."""
    if not Path(path).is_file():
        raise mismatch.MismatchError(f"{path}: file not found (make mismatch-agreement writes it)")
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by make mismatch-agreement at "):
        raise mismatch.MismatchError(f"{path}: the first line does not name the run that made it")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != columns:
        raise mismatch.MismatchError(f"{path}: the header is {rows[0] if rows else 'missing'}, not {','.join(columns)}")
    found = []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(columns):
            raise mismatch.MismatchError(f"{path}:{number}: {len(row)} fields where the header has {len(columns)}")
        found.append(dict(zip(columns, row)))
    if not found:
        raise mismatch.MismatchError(f"{path}: no lines")
    return found


def test_committed_result_that_is_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "agreement.csv"
    with pytest.raises(mismatch.MismatchError, match="file not found"):
        committed(path, AGREEMENT_COLUMNS)
    path.write_text(",".join(AGREEMENT_COLUMNS) + "\n")
    with pytest.raises(mismatch.MismatchError, match="does not name the run"):
        committed(path, AGREEMENT_COLUMNS)
    path.write_text("# generated by make mismatch-agreement at c93e4a8\n" + ",".join(AGREEMENT_COLUMNS[1:]) + "\n")
    with pytest.raises(mismatch.MismatchError, match="the header is"):
        committed(path, AGREEMENT_COLUMNS)
    path.write_text("# generated by make mismatch-agreement at c93e4a8\n" + ",".join(AGREEMENT_COLUMNS) + "\n1,2\n")
    with pytest.raises(mismatch.MismatchError, match="2 fields where the header has 11"):
        committed(path, AGREEMENT_COLUMNS)


def test_committed_agreement_covers_every_condition_of_both_rows():
    lines = committed(AGREEMENT, AGREEMENT_COLUMNS)
    plans = first_plans(mismatch.plan(dense6t_sweep()))
    expected = [(figure, condition.corner, float(condition.temp))
                for figure in SIGNOFF_BENCH for condition in plans[figure].conditions]
    assert [(line["figure"], line["corner"], float(line["temp"])) for line in lines] == expected
    for line in lines:
        for side in ("ours", "signoff"):
            assert int(line[f"{side}_samples"]) + int(line[f"{side}_failed"]) == 40


# conditions whose committed figures fall outside the agreement, each with its reason
AGREEMENT_MISSES = {}


def agreement_cases():
    try:
        lines = committed(AGREEMENT, AGREEMENT_COLUMNS)
    except mismatch.MismatchError as error:
        return [pytest.param(error, id="missing")]
    cases = []
    for line in lines:
        key = (line["figure"], line["corner"], line["temp"])
        marks = [pytest.mark.xfail(strict=True, reason=AGREEMENT_MISSES[key])] if key in AGREEMENT_MISSES else []
        cases.append(pytest.param(line, id="-".join(key), marks=marks))
    return cases


@pytest.mark.parametrize("line", agreement_cases())
def test_committed_agreement(line):
    if isinstance(line, Exception):
        raise line
    ours = (float(line["ours_mean"]), float(line["ours_sigma"]))
    theirs = (float(line["signoff_mean"]), float(line["signoff_sigma"]))
    mean, deviation = agreement(ours, theirs)
    assert agrees(ours, theirs), f"means {mean * 1000:+.1f} mV apart, sigma {deviation:+.0%} against signoff's"


def test_committed_cost_names_every_row():
    lines = committed(COST, COST_COLUMNS)
    plans = mismatch.plan(dense6t_sweep())
    assert [line["row"] for line in lines] == [row.row for row in plans]
    for line, row in zip(lines, plans):
        assert int(line["samples"]) == row.samples and int(line["deck_size"]) == mismatch.DECK[row.part]
        assert float(line["cpu_seconds"]) > 0


# A deck of one instance seeded N draws signoff's sample N of the schematic, since both draw the
# cell's six devices in the same order after the same model files. Each part's deck is held to the
# bench's figure of the same draw: read SNM on the forced sweep's coarser steps within 0.5 mV, as
# the nominal decks, the write margin within 0.5 mV, the read current within 0.1% and the DRV
# within 1 mV.
SAME_DRAW = {
    "butterfly.read_snm": (SF_HOT, 5e-4, False),
    "write.write_margin": (FS_HOT, 5e-4, False),
    "currents.read_current": (SS_HOT, 1e-3, True),
    "retention.drv": (FS_HOT, 1e-3, False),
}
SAME_DRAW_SAMPLES = 3


def matches(ours, theirs, tolerance, relative):
    """Whether two figures of one draw agree, within tolerance in the figure's unit or relative to signoff's."""
    if ours is None or theirs is None or not (math.isfinite(ours) and math.isfinite(theirs)):
        raise mismatch.MismatchError(f"{ours!r} against {theirs!r}: a figure is missing")
    return abs(ours - theirs) <= tolerance * (abs(theirs) if relative else 1)


@pytest.mark.parametrize("ours, theirs, tolerance, relative, expected", [
    (0.3004, 0.3, 5e-4, False, True), (0.3006, 0.3, 5e-4, False, False),
    (0.3, 0.3004, 5e-4, False, True), (0.3, 0.3006, 5e-4, False, False),
    (100.09, 100.0, 1e-3, True, True), (100.11, 100.0, 1e-3, True, False),
    (100.0, 100.09, 1e-3, True, True), (100.0, 100.11, 1e-3, True, False),
])
def test_same_draw_limits_in_both_orders(ours, theirs, tolerance, relative, expected):
    assert matches(ours, theirs, tolerance, relative) is expected


@pytest.mark.parametrize("ours, theirs", [(None, 0.3), (0.3, None), (float("nan"), 0.3)])
def test_same_draw_without_a_figure_fails(ours, theirs):
    with pytest.raises(mismatch.MismatchError, match="a figure is missing"):
        matches(ours, theirs, 5e-4, False)


@pytest.fixture(scope="module")
def signoff_draws():
    found = {}
    for figure, (condition, _, _) in SAME_DRAW.items():
        bench = SAME_DRAW_BENCH[figure][0]
        _, _, folder = run_signoff(bench, [condition], SAME_DRAW_SAMPLES)
        found[figure] = signoff_samples(folder, figure)[(condition.corner, condition.temp)]
    return found


@pytest.mark.parametrize("figure", list(SAME_DRAW))
def test_one_sample_decks_draw_signoffs_samples(tmp_path, signoff_draws, figure):
    condition, tolerance, relative = SAME_DRAW[figure]
    part = mismatch.PARTS[figure]
    wrong = []
    for seed in range(1, SAME_DRAW_SAMPLES + 1):
        folder = tmp_path / str(seed)
        text = simulate.mismatch_deck_text(condition, DENSE6T, part, 1, seed)
        result = simulate.run_mismatch_deck(folder, text, part, [0])
        assert result["status"] == "done", result["message"]
        ours, reason = simulate.MismatchDeck(folder, condition, part, [0]).value(0)
        assert reason == ""
        theirs = signoff_draws[figure][seed]
        if not matches(ours, theirs, tolerance, relative):
            wrong.append(f"sample {seed}: {ours:.6g} against signoff's {theirs:.6g}")
    assert not wrong, "; ".join(wrong)
