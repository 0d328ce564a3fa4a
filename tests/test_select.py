import csv
import dataclasses
import struct
from pathlib import Path

import pytest

from coasize import select, simulate, sweep
from coasize.sizing import Sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "select"
SPECIFICATION = sweep.read(ROOT / "sweeps" / "ci.toml", ROOT).specification
ROWS = SPECIFICATION.rows
TEMPS = (-40.0, 27.0, 125.0)

# figures that meet every row with room to spare
PASSING = {"read_snm": 0.2, "hold_snm": 0.4, "write_margin": 0.6, "write_trip_current": 30.0,
           "static_voltage_noise_margin": 0.3, "static_current_noise_margin": 40.0, "write_trip_voltage": 0.5,
           "read_current": 100.0, "pullup_current": 70.0, "leakage": 800.0, "drv": 0.2}
# what a study supply could give, each figure past its limit
STUDY = {"read_snm": 0.01, "write_margin": 0.05, "read_current": 1.0, "drv": 0.9}


def key_of(widths, flavours=("svt", "svt")):
    return simulate.subcircuit(Sizing("candidate", *widths, 0.15, *flavours))


def lines_of(widths=(0.42, 0.56, 1.12), flavours=("svt", "svt"), area=7.2, at=None, study=(1.2,), skip=(),
             failures=None):
    """The lines of one candidate at every corner and at -40, 27 and 125 C, with the figures of PASSING unless
    at[(corner, temp)] says otherwise; the study lines carry STUDY."""
    at = at or {}
    failures = failures or {}
    found = []
    for corner in SPECIFICATION.corners:
        for temp in TEMPS:
            for supply in (1.8, *study):
                if supply == 1.8 and (corner, temp) in skip:
                    continue
                figures = dict(PASSING)
                if supply == 1.8:
                    figures.update(at.get((corner, temp), {}))
                else:
                    figures.update(STUDY)
                line = {"key": key_of(widths, flavours), "pullup_width": widths[0], "access_width": widths[1],
                        "pulldown_width": widths[2], "length": 0.15, "pulldown_flavour": flavours[0],
                        "access_flavour": flavours[1], "cell_ratio": round(widths[2] / widths[1], 4),
                        "pullup_ratio": round(widths[0] / widths[1], 4), "area_um2": area, "seed": 1,
                        "corner": corner, "temp": temp, "vdd": supply, "study": "no" if supply == 1.8 else "yes",
                        **figures}
                line["failures"] = dict(failures.get((corner, temp), {})) if supply == 1.8 else {}
                for name in line["failures"]:
                    line[name] = ""
                sweep._settle(line)
                found.append(line)
    return found


def written(path, lines):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(sweep.COLUMNS), extrasaction="ignore")
        writer.writeheader()
        for line in lines:
            writer.writerow(line)
    return path


def dropped_by(lines):
    kept, dropped = select.drop(lines, SPECIFICATION)
    return kept, {key: (found.row, found.cause) for key, found in dropped.items()}


def png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def test_rows_of_the_nominal_stage_and_over_samples():
    assert select.nominal_rows(SPECIFICATION) == ["read_snm", "write_margin", "read_current", "drv"]
    assert select.sample_rows(SPECIFICATION) == ["read_snm_mismatch", "drv", "read_snm_3sigma",
                                                 "write_margin_mismatch", "read_current_mismatch", "drv_3sigma"]


@pytest.mark.parametrize("first, second", [(0.15, 0.16), (0.16, 0.15)])
def test_worst_of_a_min_row_is_the_least_in_either_order(first, second):
    lines = lines_of(at={("ff", -40.0): {"read_snm": first}, ("sf", 125.0): {"read_snm": second}})
    found = select.worst(lines, SPECIFICATION)[key_of((0.42, 0.56, 1.12))]["read_snm"]

    assert found.value == 0.15
    assert found.where == ("ff, -40 C" if first < second else "sf, 125 C")
    assert found.gaps == ()


@pytest.mark.parametrize("first, second", [(0.30, 0.31), (0.31, 0.30)])
def test_worst_of_a_max_row_is_the_greatest_in_either_order(first, second):
    lines = lines_of(at={("ss", -40.0): {"drv": first}, ("fs", 125.0): {"drv": second}})
    found = select.worst(lines, SPECIFICATION)[key_of((0.42, 0.56, 1.12))]["drv"]

    assert found.value == 0.31
    assert found.where == ("fs, 125 C" if second > first else "ss, -40 C")


def test_worst_tie_keeps_the_first_condition_of_the_row():
    lines = lines_of(at={("fs", 27.0): {"write_margin": 0.4}, ("ss", -40.0): {"write_margin": 0.4}})
    found = select.worst(lines, SPECIFICATION)[key_of((0.42, 0.56, 1.12))]["write_margin"]

    # the row's conditions run corner by corner in the specification's order, tt, ss, ff, sf, fs
    assert (found.value, found.where) == (0.4, "ss, -40 C")


def test_worst_takes_only_the_rows_conditions():
    # read_current binds at ss and 125 C alone
    lines = lines_of(at={("tt", 27.0): {"read_current": 5.0}, ("ss", 125.0): {"read_current": 40.0}})
    found = select.worst(lines, SPECIFICATION)[key_of((0.42, 0.56, 1.12))]["read_current"]

    assert (found.value, found.where) == (40.0, "ss, 125 C")


def test_study_lines_never_count():
    lines = lines_of(study=(1.2, 1.4))
    key = key_of((0.42, 0.56, 1.12))

    worsts = select.worst(lines, SPECIFICATION)[key]
    assert {row: found.value for row, found in worsts.items()} == {
        "read_snm": 0.2, "write_margin": 0.6, "read_current": 100.0, "drv": 0.2}
    assert dropped_by(lines) == ([key], {})


def test_study_lines_alone_do_not_stand_for_the_corner_supply():
    lines = [line for line in lines_of() if line["study"] == "yes"]
    key = key_of((0.42, 0.56, 1.12))

    assert dropped_by(lines) == ([], {key: ("read_snm", "no line")})


@pytest.mark.parametrize("row, figure, past, inside", [
    ("read_snm", "read_snm", ROWS["read_snm"]["min"] - 1e-4, ROWS["read_snm"]["min"]),
    ("write_margin", "write_margin", ROWS["write_margin"]["min"] - 1e-4, ROWS["write_margin"]["min"]),
    ("read_current", "read_current", ROWS["read_current"]["min"] - 1e-3, ROWS["read_current"]["min"]),
    ("drv", "drv", ROWS["drv"]["max"] + 1e-3, ROWS["drv"]["max"]),
])
def test_just_past_each_limit_drops_and_at_it_keeps(row, figure, past, inside):
    condition = SPECIFICATION.conditions(row)[-1]
    where = (condition.corner, condition.temp)
    dropped = lines_of(widths=(0.42, 0.56, 1.12), at={where: {figure: past}})
    kept = lines_of(widths=(0.42, 0.56, 1.4), at={where: {figure: inside}})

    survivors, drops = dropped_by(dropped + kept)
    assert survivors == [key_of((0.42, 0.56, 1.4))]
    assert drops == {key_of((0.42, 0.56, 1.12)): (row, "missed")}
    found = select.drop(dropped, SPECIFICATION)[1][key_of((0.42, 0.56, 1.12))]
    assert f"at {condition.corner}, {condition.temp:g} C" in found.figure


def test_a_candidate_that_fails_one_deck_is_dropped_with_the_failure():
    message = "ngspice failed on this candidate alone: timestep too small"
    failures = {("sf", -40.0): {name: message for name in simulate.FIGURES if name != "write_margin"}}
    lines = lines_of(failures=failures)
    kept, drops = select.drop(lines, SPECIFICATION)

    assert kept == []
    found = drops[key_of((0.42, 0.56, 1.12))]
    assert (found.row, found.cause) == ("read_snm", "failed")
    assert "sf, -40 C" in found.figure and "timestep too small" in found.figure


def test_a_failed_figure_that_no_binding_row_needs_keeps_the_candidate():
    lines = lines_of(failures={("sf", -40.0): {"leakage": "the operating point lands on the metastable point"}})

    assert dropped_by(lines) == ([key_of((0.42, 0.56, 1.12))], {})


def test_a_failure_read_back_from_the_csv(tmp_path):
    message = "the write window ends before the flip; read_snm: looks like a name"
    lines = lines_of(failures={("fs", 125.0): {"write_margin": message, "leakage": "metastable"}})
    read = select.read_lines(written(tmp_path / "candidates.csv", lines))
    kept, drops = select.drop(read, SPECIFICATION)

    assert kept == []
    found = drops[key_of((0.42, 0.56, 1.12))]
    assert (found.row, found.cause) == ("write_margin", "failed")
    assert message in found.figure


def test_a_failed_line_whose_reason_names_no_figure_fails_every_figure():
    line = {"status": "failed", "reason": "the output of deck x cannot be read"}

    assert select.reasons(line) == {name: line["reason"] for name in select.FIGURES}


def test_a_missing_line_at_a_needed_condition_drops():
    lines = lines_of(skip={("fs", 125.0)})
    found = select.drop(lines, SPECIFICATION)[1][key_of((0.42, 0.56, 1.12))]

    assert (found.row, found.cause, found.figure) == ("read_snm", "no line", "no line at fs, 125 C")


@pytest.mark.parametrize("at", [
    {("ss", 125.0): {"read_current": 1.0}, ("tt", 27.0): {"write_margin": 0.1}},
    {("tt", 27.0): {"write_margin": 0.1}, ("ss", 125.0): {"read_current": 1.0}},
])
def test_the_first_row_in_the_specifications_order_drops(at):
    assert dropped_by(lines_of(at=at))[1] == {key_of((0.42, 0.56, 1.12)): ("write_margin", "missed")}


def test_a_figure_not_measured_comes_after_a_row_that_missed():
    # drv first in the order, and empty as for a candidate the retention decks did not reach
    rows = {"drv": ROWS["drv"], **{name: row for name, row in ROWS.items() if name != "drv"}}
    reordered = dataclasses.replace(SPECIFICATION, rows=rows)
    unmeasured = {(condition.corner, condition.temp): {"drv": ""} for condition in SPECIFICATION.conditions("drv")}
    lines = lines_of(at={**unmeasured, ("ss", 125.0): {"drv": "", "read_current": 1.0}})

    found = select.drop(lines, reordered)[1][key_of((0.42, 0.56, 1.12))]
    assert (found.row, found.cause) == ("read_current", "missed")

    alone = lines_of(at=unmeasured)
    found = select.drop(alone, reordered)[1][key_of((0.42, 0.56, 1.12))]
    assert (found.row, found.cause) == ("drv", "not measured")


def cells_of(*candidates):
    lines = []
    for widths, area in candidates:
        lines += lines_of(widths=widths, area=area, study=())
    return select.cells(lines), [key_of(widths) for widths, _ in candidates]


@pytest.mark.parametrize("reverse", [False, True])
def test_dense_order_takes_the_least_area_first(reverse):
    candidates = [((0.42, 0.56, 1.12), 7.5), ((0.50, 0.665, 1.33), 7.0)]
    found, keys = cells_of(*(reversed(candidates) if reverse else candidates))

    assert select.dense_order(keys, found) == [key_of((0.50, 0.665, 1.33)), key_of((0.42, 0.56, 1.12))]


@pytest.mark.parametrize("reverse", [False, True])
def test_dense_order_at_equal_area_takes_the_least_pullup(reverse):
    # the wider pull-up has the smaller WPD + WPG, and still comes second
    candidates = [((0.50, 0.465, 0.93), 7.0), ((0.42, 0.56, 1.12), 7.0)]
    found, keys = cells_of(*(reversed(candidates) if reverse else candidates))

    assert select.dense_order(keys, found) == [key_of((0.42, 0.56, 1.12)), key_of((0.50, 0.465, 0.93))]


@pytest.mark.parametrize("reverse", [False, True])
def test_dense_order_at_equal_area_and_pullup_takes_the_least_width_sum(reverse):
    candidates = [((0.42, 0.56, 1.12), 7.0), ((0.42, 0.56, 0.785), 7.0)]
    found, keys = cells_of(*(reversed(candidates) if reverse else candidates))

    assert select.dense_order(keys, found) == [key_of((0.42, 0.56, 0.785)), key_of((0.42, 0.56, 1.12))]


@pytest.mark.parametrize("reverse", [False, True])
def test_dense_order_ties_go_by_the_subcircuit_name(reverse):
    # 0.56 + 1.12 = 0.70 + 0.98, and the float sums differ in their last bits
    candidates = [((0.42, 0.70, 0.98), 7.0), ((0.42, 0.56, 1.12), 7.0)]
    found, keys = cells_of(*(reversed(candidates) if reverse else candidates))

    assert select.dense_order(keys, found) == sorted(keys)


def fast_of(*candidates):
    lines = []
    for widths, current in candidates:
        lines += lines_of(widths=widths, study=(), at={("ss", 125.0): {"read_current": current}})
    return (select.cells(lines), select.worst(lines, SPECIFICATION), [key_of(widths) for widths, _ in candidates])


@pytest.mark.parametrize("reverse", [False, True])
def test_fast_order_takes_the_least_pullup_before_the_current(reverse):
    candidates = [((0.50, 0.835, 1.67), 90.0), ((0.42, 0.56, 1.12), 60.0)]
    found, worsts, keys = fast_of(*(reversed(candidates) if reverse else candidates))

    assert select.fast_order(keys, found, worsts, SPECIFICATION) == [key_of((0.42, 0.56, 1.12)),
                                                                     key_of((0.50, 0.835, 1.67))]


@pytest.mark.parametrize("reverse", [False, True])
def test_fast_order_at_equal_pullup_takes_the_greatest_worst_current(reverse):
    candidates = [((0.42, 0.56, 1.12), 60.0), ((0.42, 0.465, 1.12), 60.5)]
    found, worsts, keys = fast_of(*(reversed(candidates) if reverse else candidates))

    assert select.fast_order(keys, found, worsts, SPECIFICATION) == [key_of((0.42, 0.465, 1.12)),
                                                                     key_of((0.42, 0.56, 1.12))]


@pytest.mark.parametrize("reverse", [False, True])
def test_fast_order_ties_go_by_the_subcircuit_name(reverse):
    candidates = [((0.42, 0.56, 1.12), 60.0), ((0.42, 0.465, 1.12), 60.0)]
    found, worsts, keys = fast_of(*(reversed(candidates) if reverse else candidates))

    assert select.fast_order(keys, found, worsts, SPECIFICATION) == sorted(keys)


@pytest.mark.parametrize("value, spread, status", [
    (ROWS["read_snm_mismatch"]["min"] - 1e-4, 0.005, "failed"),
    (ROWS["read_snm_mismatch"]["min"] + 1e-3, 0.005, "marginal"),
    (ROWS["read_snm_mismatch"]["min"] + 1e-2, 0.005, "passed"),
    (ROWS["read_snm_mismatch"]["min"] + 1e-2, None, "marginal"),
    (None, 0.005, "failed"),
])
def test_screen_status_of_a_min_row(value, spread, status):
    found = select.screen(SPECIFICATION, "read_snm_mismatch", value, "sf", 125, 3, spread)

    assert found.status == status


@pytest.mark.parametrize("value, status", [
    (ROWS["drv"]["max"] + 1e-3, "failed"), (ROWS["drv"]["max"] - 1e-3, "marginal"), (0.3, "passed")])
def test_screen_status_of_a_max_row(value, status):
    found = select.screen(SPECIFICATION, "drv", value, "fs", 125, 0, 0.01)

    assert found.status == status
    assert found.margin == pytest.approx(ROWS["drv"]["max"] - value)


def test_screen_refuses_a_row_without_samples():
    with pytest.raises(select.SelectError, match="read_snm is not a binding row with samples"):
        select.screen(SPECIFICATION, "read_snm", 0.2, "sf", 125, 0, 0.01)


def two_candidates():
    return lines_of(widths=(0.42, 0.56, 1.12), area=7.2) + lines_of(widths=(0.42, 0.465, 0.93), area=6.9,
                                                                     at={("ss", 125.0): {"read_current": 80.0}})


def test_report_without_mismatch_results_screens_no_member(tmp_path):
    dropped = [{"area_um2": 9.5, "reason": "area 9.5 um2 is over the sweep's limit of 8 um2"},
               {"area_um2": "", "reason": "the layout generator refuses it"}]
    summary = select.write_report(tmp_path, two_candidates(), SPECIFICATION, dropped, area_limit=8)
    text = (tmp_path / "sets.md").read_text()

    assert summary["sets"] == {"dense": [key_of((0.42, 0.465, 0.93)), key_of((0.42, 0.56, 1.12))],
                               "fast": [key_of((0.42, 0.56, 1.12)), key_of((0.42, 0.465, 0.93))]}
    assert set(summary["statuses"].values()) == {"not screened"}
    assert (summary["over_area"], summary["refused"], summary["reached"]) == (1, 1, [])
    assert "passed |\n" not in text.split("## Dense set")[1].split("|---|")[1].split("\n\n")[0]
    assert "| cell_area | area | 1 |" in text
    assert "The mismatch stage reached 0 of the 2 candidates that meet the nominal rows." in text
    assert "No DRV histogram of the dense set" in text
    assert text.count(select.NO_WEIGHTS) == 2
    for name in ("read_snm_cr.png", "write_margin_pr.png", "read_current_area.png", "flavours.png"):
        assert png(tmp_path / name)[0] > 0
        assert name in text
    assert not list(tmp_path.glob("drv_*.png"))


def test_just_past_the_area_row_fails_the_member_and_at_it_passes(tmp_path):
    # a sweep whose own area limit is looser than the specification's
    limit = ROWS["cell_area"]["max"]
    lines = (lines_of(widths=(0.42, 0.465, 0.93), area=limit + 1e-4)
             + lines_of(widths=(0.42, 0.56, 1.12), area=limit))
    summary = select.write_report(tmp_path, lines, SPECIFICATION, area_limit=limit + 1)

    assert summary["statuses"] == {key_of((0.42, 0.465, 0.93)): "failed", key_of((0.42, 0.56, 1.12)): "not screened"}
    for which in ("dense", "fast"):
        assert summary["sets"][which] == [key_of((0.42, 0.56, 1.12))]
        assert summary["left"][which] == [key_of((0.42, 0.465, 0.93))]
    assert "| cell_area | 8 um2 | drawn |  | max 8 um2 | +0 um2 |  | passed |" in (tmp_path / "sets.md").read_text()


def screens_of(key, drv_values, spread=0.01):
    found = {}
    for row in select.sample_rows(SPECIFICATION):
        if row == "drv":
            worst = max(drv_values)
            found[row] = select.screen(SPECIFICATION, row, worst, "fs", 125, drv_values.index(worst), spread,
                                       drv_values)
        elif "max" in ROWS[row]:
            found[row] = select.screen(SPECIFICATION, row, ROWS[row]["max"] * 0.8, ROWS[row]["corners"][0], 125,
                                       None, spread)
        else:
            limit = ROWS[row]["min"]
            found[row] = select.screen(SPECIFICATION, row, limit * 1.5, ROWS[row]["corners"][0], 125,
                                       None if row == "read_snm_3sigma" else 0, spread)
    return {key: found}


def test_report_with_mismatch_results(tmp_path):
    lines = two_candidates()
    dense_first = key_of((0.42, 0.465, 0.93))
    values = tuple(0.30 + 0.002 * index for index in range(40))
    screens = screens_of(dense_first, values)
    summary = select.write_report(tmp_path, lines, SPECIFICATION, area_limit=8, screens=screens)
    text = (tmp_path / "sets.md").read_text()

    assert summary["statuses"] == {key_of((0.42, 0.56, 1.12)): "not screened", dense_first: "passed"}
    assert summary["reached"] == [dense_first]
    assert png(tmp_path / "drv_dense.png")[0] > 0
    assert "No DRV histogram of the fast set" in text
    assert "| drv over 40 samples | 0.378 V | fs, 125 C | 39 |" in text


def test_a_member_that_fails_over_samples_leaves_the_set(tmp_path):
    lines = two_candidates()
    dense_first = key_of((0.42, 0.465, 0.93))
    screens = screens_of(dense_first, (0.2, ROWS["drv"]["max"] + 0.01))
    summary = select.write_report(tmp_path, lines, SPECIFICATION, area_limit=8, screens=screens, wanted=1)
    text = (tmp_path / "sets.md").read_text()

    assert summary["sets"]["dense"] == [key_of((0.42, 0.56, 1.12))]
    assert summary["left"]["dense"] == [dense_first]
    assert f"{dense_first} (drv over 40 samples)" in text


def test_a_marginal_member_is_marked(tmp_path):
    lines = two_candidates()
    dense_first = key_of((0.42, 0.465, 0.93))
    screens = screens_of(dense_first, (0.2, ROWS["drv"]["max"] - 0.005), spread=0.01)
    summary = select.write_report(tmp_path, lines, SPECIFICATION, area_limit=8, screens=screens)

    assert summary["statuses"][dense_first] == "marginal"


def screens_at(margins, spread=0.01):
    """A Screen of every row with samples, each inside its limit by margins[row] or by 0.1 of its unit."""
    found = {}
    for row in select.sample_rows(SPECIFICATION):
        distance = margins.get(row, 0.1)
        value = ROWS[row]["min"] + distance if "min" in ROWS[row] else ROWS[row]["max"] - distance
        found[row] = select.screen(SPECIFICATION, row, value, ROWS[row]["corners"][0], 125, None, spread)
    return found


@pytest.mark.parametrize("distance, first", [(0.01999, False), (0.02, True), (0.02001, True)])
def test_robust_pick_just_past_twice_the_spread(distance, first):
    screens = {"a": screens_at({"drv_3sigma": distance})}
    key, ratio, row, found_first = select.robust_pick(["a"], screens, SPECIFICATION)
    assert (key, row, found_first) == ("a", "drv_3sigma", first)
    assert ratio == pytest.approx(distance / 0.01)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_robust_pick_takes_the_first_robust_member_in_either_order(order):
    screens = {"a": screens_at({"drv": 0.025}), "b": screens_at({"read_snm_3sigma": 0.03})}
    key, _, _, first = select.robust_pick(list(order), screens, SPECIFICATION)
    assert (key, first) == (order[0], True)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_robust_pick_without_a_robust_member_takes_the_greatest_least_margin_in_either_order(order):
    screens = {"a": screens_at({"drv": 0.012}), "b": screens_at({"write_margin_mismatch": 0.018})}
    key, ratio, row, first = select.robust_pick(list(order), screens, SPECIFICATION)
    assert (key, row, first) == ("b", "write_margin_mismatch", False)
    assert ratio == pytest.approx(1.8)


def test_robust_pick_passes_over_a_member_with_a_row_missing_failed_or_without_spread():
    missing = screens_at({})
    del missing["drv_3sigma"]
    failed = screens_at({})
    failed["drv"] = select.screen(SPECIFICATION, "drv", None, "fs", 125, None, 0.01, reason="no figure")
    unknown = screens_at({}, spread=None)
    screens = {"missing": missing, "failed": failed, "unknown": unknown}
    assert select.robust_pick(list(screens), screens, SPECIFICATION) == (None, None, None, False)
    screens["good"] = screens_at({})
    assert select.robust_pick(list(screens), screens, SPECIFICATION)[0] == "good"


def test_report_names_the_member_to_take_and_each_rows_spread(tmp_path):
    dense_first = key_of((0.42, 0.465, 0.93))
    screens = screens_of(dense_first, tuple(0.30 + 0.002 * index for index in range(40)), spread=0.01)
    select.write_report(tmp_path, two_candidates(), SPECIFICATION, area_limit=8, screens=screens)
    text = (tmp_path / "sets.md").read_text()
    assert "| Margin | Spread | Status |" in text
    assert "| drv over 40 samples | 0.378 V | fs, 125 C | 39 | max 0.45 V | +0.072 V | 0.01 V | passed |" in text
    assert f"To take: {dense_first} (rank 1), the first member that passes every row over samples by at least 2 " \
           f"spreads. Its least margin is 6.00 spreads, at read_snm_mismatch." in text.split("## Fast set")[0]


@pytest.mark.parametrize("change, message", [
    ({"status": "passed"}, "says passed, and its value and spread give failed"),
    ({"margin": 0.5}, "gives the margin 0.5"),
    ({"sample": 0}, "sample 0 of its values is not its worst value"),
])
def test_mismatch_results_that_do_not_add_up_are_refused(tmp_path, change, message):
    dense_first = key_of((0.42, 0.465, 0.93))
    screens = screens_of(dense_first, (0.2, ROWS["drv"]["max"] + 0.01))
    screens[dense_first]["drv"] = dataclasses.replace(screens[dense_first]["drv"], **change)

    with pytest.raises(select.SelectError, match=message):
        select.write_report(tmp_path, two_candidates(), SPECIFICATION, area_limit=8, screens=screens)


@pytest.mark.parametrize("values, sample", [((0.2, 0.3), 0), ((0.3, 0.2), 1)])
def test_mismatch_results_whose_worst_is_not_the_worst_sample_are_refused(tmp_path, values, sample):
    dense_first = key_of((0.42, 0.465, 0.93))
    screens = screens_of(dense_first, (0.2, 0.3))
    screens[dense_first]["drv"] = select.screen(SPECIFICATION, "drv", 0.2, "fs", 125, sample, 0.01, values)

    with pytest.raises(select.SelectError, match=f"sample {1 - sample} is worse than its worst value 0.2"):
        select.write_report(tmp_path, two_candidates(), SPECIFICATION, area_limit=8, screens=screens)


def test_mismatch_results_of_a_dropped_candidate_are_refused(tmp_path):
    lines = lines_of(at={("tt", 27.0): {"read_snm": 0.05}})
    screens = screens_of(key_of((0.42, 0.56, 1.12)), (0.2, 0.3))

    with pytest.raises(select.SelectError, match="did not meet the nominal rows"):
        select.write_report(tmp_path, lines, SPECIFICATION, screens=screens)


def test_an_empty_set_is_reported_with_the_rows_that_emptied_it(tmp_path):
    lines = (lines_of(widths=(0.42, 0.56, 1.12), at={("sf", 125.0): {"read_snm": 0.11}})
             + lines_of(widths=(0.42, 0.465, 0.93), at={("fs", -40.0): {"write_margin": 0.2}}))
    summary = select.write_report(tmp_path, lines, SPECIFICATION, area_limit=8)
    text = (tmp_path / "sets.md").read_text()

    assert summary["sets"] == {"dense": [], "fast": []}
    assert "The dense set is empty" in text and "The fast set is empty" in text
    assert "| read_snm | nominal | 1 | 1 missed |" in text
    assert "| write_margin | nominal | 1 | 1 missed |" in text
    best = f"| read_snm | 0.2 V | tt, -40 C | {key_of((0.42, 0.465, 0.93))} | min 0.12 V | +0.08 V | 15 of 15 |"
    assert best in text
    assert f"| write_margin | 0.6 V | tt, -40 C | {key_of((0.42, 0.56, 1.12))} |" in text


def test_an_empty_set_names_the_conditions_behind_its_best_figures(tmp_path):
    lines = lines_of(skip={("fs", 125.0), ("tt", 27.0)})
    select.write_report(tmp_path, lines, SPECIFICATION)
    text = (tmp_path / "sets.md").read_text()

    assert "The dense set is empty" in text
    assert "| read_snm | nominal | 1 | 1 no line |" in text
    assert "| +0.08 V | 13 of 15 |" in text
    assert "| drv | 0.2 V | ss, -40 C |" in text and "| +0.25 V | 7 of 8 |" in text
    assert png(tmp_path / "flavours.png")[0] > 0


def test_the_flavour_plot_matches_sizings_across_mixes(tmp_path):
    lines = []
    for flavours in select.MIXES:
        lines += lines_of(flavours=flavours, study=(1.2, 1.4))
    lines += lines_of(widths=(0.42, 0.465, 0.93), flavours=("lvt", "lvt"), study=(1.2, 1.4))
    name, note = select.flavour_plot(tmp_path / "flavours.png", lines, SPECIFICATION,
                                     select.worst(lines, SPECIFICATION), select.cells(lines))

    assert png(tmp_path / name)[0] > 0
    assert note.startswith("The flavour plot takes the 1 sizings drawn in every flavour mix present "
                           "(svt/svt, svt/lvt, lvt/svt, lvt/lvt).")
    assert "| least read_snm | lvt/svt | 0.01 (1 of 1) | 0.01 (1 of 1) | 0.2 (1 of 1) |" in note
    assert "| svt/svt | 800 (1 of 1) | 800 (1 of 1) | 800 (1 of 1) | 800 (1 of 1) | 800 (1 of 1) | 0.2 (1 of 1) |" in note


def test_select_reads_the_run_folder(tmp_path):
    written(tmp_path / "candidates.csv", two_candidates())
    (tmp_path / "dropped.csv").write_text(",".join(select.DROPPED_COLUMNS) + "\n"
                                          "0.84,2.4,0.6,1.4,3.36,0.15,lvt,lvt,12.1,area over\n")
    summary = select.select(tmp_path, SPECIFICATION, area_limit=8)

    assert summary["over_area"] == 1
    assert summary["sets"]["dense"][0] == key_of((0.42, 0.465, 0.93))


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "absent.csv: not found; coasize sweep writes it"),
    ("garbled_number.csv", r"garbled_number.csv, line 3: write_margin is '0.6 V', not a number"),
    ("missing_column.csv", "missing_column.csv: has no column drv"),
    ("short_line.csv", "short_line.csv, line 2: not 27 fields as in the header"),
    ("header_only.csv", "header_only.csv: holds no line"),
    ("bad_status.csv", "bad_status.csv, line 2: status is 'fine', not ok or failed"),
    ("not_csv.csv", "not_csv.csv: has no column pullup_width"),
])
def test_a_missing_or_garbled_lines_file_fails(name, message):
    with pytest.raises(select.SelectError, match=message):
        select.read_lines(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "absent.csv: not found"),
    ("dropped_garbled.csv", "dropped_garbled.csv, line 2: area_um2 is 'twelve', not a number"),
    ("not_csv.csv", "not_csv.csv: has no column pullup_width"),
])
def test_a_missing_or_garbled_dropped_file_fails(name, message):
    with pytest.raises(select.SelectError, match=message):
        select.read_dropped(CASES / name)


def test_a_dropped_file_with_no_line_drops_nothing():
    assert select.read_dropped(CASES / "header_only.csv") == []


def test_two_lines_at_one_condition_are_refused():
    lines = lines_of(study=())
    with pytest.raises(select.SelectError, match="two lines at tt, -40 C"):
        select.worst(lines + lines[:1], SPECIFICATION)
