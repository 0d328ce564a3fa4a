import dataclasses
import re
import runpy
import statistics
from pathlib import Path

import pytest

from coasize import cli, datasheet, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
FULL = CASES / "full.csv"
CONFIG = "signoff/dense6t.toml"
COMMAND = "signoff run signoff/dense6t.toml --only spec -j 2"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def dense6t(*benches, rows=None):
    """The specification of dense6t, with more benches or rows changed, as the crafted rows need."""
    specification = spec.read(CONFIG)
    changed = dict(specification.rows)
    changed.update(rows or {})
    return dataclasses.replace(specification, benches=specification.benches + benches, rows=changed)


def full():
    return dense6t("write_butterfly")


def edited(tmp_path, *changes, source=FULL, name="values.csv"):
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def rows_of(path, specification=None):
    specification = specification or full()
    return datasheet.measured(path, datasheet.read(path), specification)


def test_full_case_is_current(tmp_path):
    generator = runpy.run_path(str(CASES / "make_full.py"))
    generator["main"](tmp_path / "full.csv")
    assert (tmp_path / "full.csv").read_bytes() == FULL.read_bytes()


def test_rows_of_the_full_case():
    rows = rows_of(FULL)

    assert rows["read_snm"].least()[1:] == ("sf, 125 C", "sf_temp_125")
    assert rows["read_snm_mismatch"].least() == (0.292616, "sf, 125 C, sample 29", "sf_temp_125_sample_29")
    assert rows["standby_leakage"].least()[:2] == (520.20922032, "sf, 125 C")
    assert rows["standby_leakage"].greatest()[:2] == (20088.315294, "fs, 125 C")
    assert rows["read_snm_3sigma"].judged() == (pytest.approx(0.2801535830698497), pytest.approx(0.38153837164255183))
    assert rows["read_snm_3sigma"].status() == "met"
    assert rows["cell_area"].points() == [(7.2078, "the bounding box of dense6t_cell", None)]
    assert rows["drv"].kind == "samples" and len(rows["drv"].values) == 8
    assert rows["drv"].greatest() == (0.421, "fs, 125 C, sample 16", "fs_temp_125_sample_16")
    assert rows["drv"].status() == "met"
    assert rows["pattern"].status() == "met"
    assert rows["critical_charge"].reason == "signoff/dense6t.toml has no bench or cell named seu"
    assert {name for name, row in rows.items() if row.kind == "absent"} == {"critical_charge"}


def test_tables_of_the_full_case():
    text = datasheet.render(FULL, full(), COMMAND, "0123abc")

    assert f"values that ``{COMMAND}`` wrote to its spec/values.csv at commit 0123abc, simulated" in text
    assert "uncommitted" not in text
    assert ".. list-table:: read_snm, read static noise margin, smaller butterfly lobe (V), at least 0.12 V, met" in text
    assert "   * - standby_leakage\n     - 520.2\n     - sf, 125 C\n     - 20088\n     - fs, 125 C\n     - pA\n" in text
    assert "   * - sf\n     - 125 C\n     - 40\n     - 0.3155\n     - 0.01178\n     - 0.2802\n" in text
    assert "   * - sf\n     - 125 C\n     - 40\n     - 0.2926\n     - 29\n     - 0.3155\n     - 0.01178\n" in text
    assert "   * - read_current\n     - ss, 125 C\n     - 139.8\n     - uA\n     - at least 15 uA\n     - met\n" in text
    assert "   * - critical_charge\n     - stretch row\n     - signoff/dense6t.toml has no bench or cell named seu\n" in text
    assert ".. list-table:: drv, data retention voltage (V), at most 0.45 V, met\n" in text
    assert "     - Samples\n     - Greatest\n     - Sample of the greatest\n     - Mean\n" in text
    assert "   * - fs\n     - 125 C\n     - 40\n     - 0.421\n     - 16\n" in text
    assert ".. |drv greatest| replace:: sample 16 at fs and 125 C\n" in text
    assert "read_snm greatest" not in text
    assert ".. |read_snm_mismatch least| replace:: sample 29 at sf and 125 C\n" in text
    assert ".. |write_trip_current least| replace:: sf and -40 C\n" in text
    assert "read_snm_3sigma least" not in text

    noted = datasheet.render(FULL, full(), COMMAND, "0123abc", uncommitted=True)
    assert "at commit 0123abc in a tree with uncommitted changes, simulated" in noted


def test_margins_of_the_full_case():
    text = datasheet.render(FULL, full(), COMMAND, "0123abc")
    assert ".. list-table:: Worst figure and margin of each row with a limit\n" in text
    assert ("   * - read_snm\n     - 0.3274\n     - sf, 125 C\n     - at least 0.12 V\n     - 0.2074\n     - V\n"
            "     - met\n") in text
    assert ("   * - drv\n     - 0.421\n     - fs, 125 C, sample 16\n     - at most 0.45 V\n     - 0.0290\n     - V\n"
            "     - met\n") in text
    assert "   * - read_snm_3sigma\n     - 0.2802\n     - sf, 125 C, mean less three sigma of 40 samples\n" in text
    assert "   * - cell_area\n     - 7.208\n     - the bounding box of dense6t_cell\n     - at most 8 um2\n" in text
    margins = text[text.index("Worst figure and margin"):text.index("Figures at each corner")]
    assert "hold_snm" not in margins and "critical_charge" not in margins
    assert "   * - pattern\n     - 0\n" in margins


@pytest.mark.parametrize("old, new, row, margin", [
    ("read_snm,sf temp=125,0.327355", "read_snm,sf temp=125,0.119999", "read_snm", -1e-6),
    ("read_snm,sf temp=125,0.327355", "read_snm,sf temp=125,0.120001", "read_snm", 1e-6),
    ("drv,fs temp=125 sample 16,0.421", "drv,fs temp=125 sample 16,0.451", "drv", -0.001),
    ("drv,fs temp=125 sample 16,0.421", "drv,fs temp=125 sample 16,0.449", "drv", 0.001),
])
def test_margin_just_either_side_of_a_limit(tmp_path, old, new, row, margin):
    found = rows_of(edited(tmp_path, (old, new)))[row]
    assert found.margin() == pytest.approx(margin, abs=1e-9)
    assert found.status() == ("met" if margin > 0 else "not met")


@pytest.mark.parametrize("lows", [("0.21", "0.2"), ("0.2", "0.21")])
def test_margin_of_a_three_sigma_row_takes_the_least_condition_in_both_orders(tmp_path, lows):
    sf, ff = (f'"{corner} temp=125, 3sigma of 40 samples",' for corner in ("sf", "ff"))
    path = edited(tmp_path, (sf + "0.2801535830698497", sf + lows[0]), (ff + "0.31005837835744815", ff + lows[1]))
    value, where = rows_of(path)["read_snm_3sigma"].worst()
    assert value == 0.2
    assert where == f"{'ff' if lows[1] == '0.2' else 'sf'}, 125 C, mean less three sigma of 40 samples"


@pytest.mark.parametrize("highs", [("0.39", "0.4"), ("0.4", "0.39")])
def test_margin_of_a_three_sigma_row_under_a_max_takes_the_greatest_condition_in_both_orders(tmp_path, highs):
    row = dict(spec.read(CONFIG).rows["read_snm_3sigma"])
    del row["min"]
    row["max"] = 0.38
    sf, ff = (f'"{corner} temp=125, 3sigma of 40 samples",' for corner in ("sf", "ff"))
    path = edited(tmp_path, (sf + "0.3508101669301503", sf + highs[0]), (ff + "0.38153837164255183", ff + highs[1]))
    found = rows_of(path, dense6t("write_butterfly", rows={"read_snm_3sigma": row}))["read_snm_3sigma"]
    value, where = found.worst()
    assert value == 0.4 and found.margin() == pytest.approx(-0.02)
    assert where == f"{'sf' if highs[0] == '0.4' else 'ff'}, 125 C, mean plus three sigma of 40 samples"


@pytest.mark.parametrize("name, absent", [("write_noise_margin", True), ("write_margin", False)])
def test_a_row_without_values_is_listed_if_stretch_and_fails_if_bound(tmp_path, name, absent):
    text = FULL.read_text()
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"{name},")))
    if absent:
        row = rows_of(path)[name]
        assert row.kind == "absent" and "holds no value of this stretch row" in row.reason
        assert f"   * - {name}\n     - stretch row\n" in datasheet.render(path, full(), COMMAND, "0")
    else:
        with pytest.raises(datasheet.DatasheetError, match=f"has no {name}, which"):
            rows_of(path)


def test_margin_of_a_row_without_a_limit_fails():
    with pytest.raises(datasheet.DatasheetError, match="row hold_snm has no limit"):
        rows_of(FULL)["hold_snm"].worst()


@pytest.mark.parametrize("row, folder", [
    ("read_snm", "butterfly/sf_temp_125"),
    ("read_snm_mismatch", "butterfly/sf_temp_125_sample_29"),
    ("write_margin", "write/fs_temp_125"),
    ("write_trip_current", "ncurve/sf_temp_-40"),
    ("write_noise_margin", "write_butterfly/sf_temp_125"),
])
def test_least_folder(row, folder):
    assert datasheet.least_folder(FULL, full(), row) == folder


@pytest.mark.parametrize("row, message", [
    ("critical_charge", "holds no critical_charge: signoff/dense6t.toml has no bench or cell named seu"),
    ("read_snm_3sigma", "judged by its statistic 3sigma and has no least"),
    ("cell_area", "cell_area is a figure of the layout and has no run folder"),
    ("nokit", "name no row 'nokit'"),
])
def test_least_folder_refuses(row, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.least_folder(FULL, full(), row)


@pytest.mark.parametrize("values", [("0.2", "0.21"), ("0.21", "0.2")])
def test_least_condition_in_both_orders(tmp_path, values):
    path = edited(tmp_path, ("read_snm,tt temp=-40,0.435206", f"read_snm,tt temp=-40,{values[0]}"),
                  ("read_snm,tt temp=27,0.412378", f"read_snm,tt temp=27,{values[1]}"))
    row = rows_of(path)["read_snm"]
    assert row.least()[1] == ("tt, -40 C" if values[0] == "0.2" else "tt, 27 C")
    assert row.greatest()[1] == "fs, -40 C"


@pytest.mark.parametrize("values", [("30000", "30001"), ("30001", "30000")])
def test_greatest_condition_in_both_orders(tmp_path, values):
    path = edited(tmp_path, ("standby_leakage,tt temp=125,2903.4330556", f"standby_leakage,tt temp=125,{values[0]}"),
                  ("standby_leakage,ss temp=125,530.75464987", f"standby_leakage,ss temp=125,{values[1]}"))
    row = rows_of(path)["standby_leakage"]
    assert row.greatest()[:2] == (30001, "tt, 125 C" if values[0] == "30001" else "ss, 125 C")


@pytest.mark.parametrize("values", [("0.25", "0.26"), ("0.26", "0.25")])
def test_least_sample_in_both_orders(tmp_path, values):
    path = edited(tmp_path, ("sf temp=125 sample 1,0.322321", f"sf temp=125 sample 1,{values[0]}"),
                  ("sf temp=125 sample 2,0.303867", f"sf temp=125 sample 2,{values[1]}"))
    row = rows_of(path)["read_snm_mismatch"]
    assert row.least()[1] == f"sf, 125 C, sample {values.index('0.25') + 1}"
    assert "     - 0.2500\n     - " + str(values.index("0.25") + 1) + "\n" in datasheet.render(path, full(), COMMAND, "0")


def test_equal_values_pick_the_first_condition_whatever_the_file_order(tmp_path):
    lines = FULL.read_text().splitlines()
    text = "\n".join(lines[:2] + lines[:1:-1]) + "\n"
    text = text.replace("read_snm,ss temp=125,0.400181", "read_snm,ss temp=125,0.2")
    text = text.replace("read_snm,fs temp=27,0.457872", "read_snm,fs temp=27,0.2")
    path = tmp_path / "values.csv"
    path.write_text(text)
    assert rows_of(path)["read_snm"].least()[1] == "ss, 125 C"


@pytest.mark.parametrize("values", [("0.46", "0.47"), ("0.47", "0.46")])
def test_worst_drv_condition_in_both_orders(tmp_path, values):
    path = edited(tmp_path, ("drv,ss temp=-40 sample 1,0.106", f"drv,ss temp=-40 sample 1,{values[0]}"),
                  ("drv,fs temp=125 sample 2,0.380", f"drv,fs temp=125 sample 2,{values[1]}"))
    row = rows_of(path)["drv"]
    condition, samples = row.worst_condition()
    assert condition == (spec.Condition("ss", -40) if values[0] == "0.47" else spec.Condition("fs", 125))
    assert max(samples.values()) == 0.47 and len(samples) == 40
    assert row.greatest()[1] == ("ss, -40 C, sample 1" if values[0] == "0.47" else "fs, 125 C, sample 2")
    assert row.status() == "not met"


def test_worst_drv_condition_tie_keeps_the_specifications_first_whatever_the_file_order(tmp_path):
    path = edited(tmp_path, ("drv,ss temp=-40 sample 1,0.106", "drv,ss temp=-40 sample 1,0.44"),
                  ("drv,sf temp=125 sample 3,0.103", "drv,sf temp=125 sample 3,0.44"),
                  ("drv,fs temp=125 sample 2,0.380", "drv,fs temp=125 sample 2,0.44"))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    row = rows_of(path)["drv"]
    assert row.worst_condition()[0] == spec.Condition("ss", -40)
    assert row.greatest()[1] == "ss, -40 C, sample 1"


@pytest.mark.parametrize("values", [("0.2", "0.21"), ("0.21", "0.2")])
def test_worst_condition_of_a_row_with_a_lower_limit_in_both_orders(tmp_path, values):
    path = edited(tmp_path, ("ff temp=125 sample 1,0.349279", f"ff temp=125 sample 1,{values[0]}"),
                  ("sf temp=125 sample 1,0.322321", f"sf temp=125 sample 1,{values[1]}"))
    condition, _ = rows_of(path)["read_snm_mismatch"].worst_condition()
    assert condition == spec.Condition("ff" if values[0] == "0.2" else "sf", 125)


@pytest.mark.parametrize("name", ["read_snm", "read_snm_3sigma", "cell_area", "pattern"])
def test_worst_condition_needs_samples(name):
    with pytest.raises(datasheet.DatasheetError, match=f"row {name} has no samples"):
        rows_of(FULL)[name].worst_condition()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_three_sigma_pair_in_both_orders(tmp_path, order):
    pair = ['read_snm_3sigma,"sf temp=125, 3sigma of 40 samples",0.2801535830698497,V,layout',
            'read_snm_3sigma,"sf temp=125, 3sigma of 40 samples",0.3508101669301503,V,layout']
    path = edited(tmp_path, ("\n".join(pair), "\n".join(pair[index] for index in order)))
    assert rows_of(path)["read_snm_3sigma"].values[spec.Condition("sf", 125)] == (0.2801535830698497,
                                                                                  0.3508101669301503)


@pytest.mark.parametrize("lows", [("0.21", "0.2"), ("0.2", "0.21")])
def test_three_sigma_least_condition_in_both_orders(tmp_path, lows):
    sf, ff = (f'"{corner} temp=125, 3sigma of 40 samples",' for corner in ("sf", "ff"))
    path = edited(tmp_path, (sf + "0.2801535830698497", sf + lows[0]), (ff + "0.31005837835744815", ff + lows[1]))
    assert rows_of(path)["read_snm_3sigma"].judged()[0] == 0.2


def test_three_sigma_against_an_upper_limit(tmp_path):
    row = dict(spec.read(CONFIG).rows["read_snm_3sigma"])
    del row["min"]
    row["max"] = 0.38
    rows = rows_of(FULL, dense6t("write_butterfly", rows={"read_snm_3sigma": row}))
    assert rows["read_snm_3sigma"].judged()[1] == pytest.approx(0.38153837164255183)
    assert rows["read_snm_3sigma"].status() == "not met"


@pytest.mark.parametrize("old, new, row, status, shown", [
    ("read_snm,sf temp=125,0.327355", "read_snm,sf temp=125,0.119999", "read_snm", "not met", "0.119999"),
    ("read_snm,sf temp=125,0.327355", "read_snm,sf temp=125,0.12", "read_snm", "met", "0.1200"),
    ("read_current,ss temp=125,139.76488145", "read_current,ss temp=125,14.9999", "read_current", "not met", "14.9999"),
    ("write_margin,ss temp=125,0.649", "write_margin,ss temp=125,0.2499", "write_margin", "not met", "0.2499"),
    ("write_margin,ss temp=125,0.649", "write_margin,ss temp=125,0.25", "write_margin", "met", "0.250"),
    ("dense6t_cell,7.2078", "dense6t_cell,8.0001", "cell_area", "not met", "8.0001"),
    ("dense6t_cell,7.2078", "dense6t_cell,8", "cell_area", "met", "8.000"),
    ("sf temp=125 sample 29,0.292616", "sf temp=125 sample 29,0.1199", "read_snm_mismatch", "not met", "0.1199"),
    ("fs temp=125 sample 1,0.567", "fs temp=125 sample 1,0.2499", "write_margin_mismatch", "not met", "0.2499"),
    ("ss temp=125 sample 1,128.3921", "ss temp=125 sample 1,14.99991", "read_current_mismatch", "not met",
     "14.9999"),
    ('3sigma of 40 samples",0.2801535830698497', '3sigma of 40 samples",0.11999', "read_snm_3sigma", "not met",
     "0.11999"),
    ('3sigma of 40 samples",0.2801535830698497', '3sigma of 40 samples",0.12', "read_snm_3sigma", "met", "0.1200"),
    ("drv,fs temp=125 sample 16,0.421", "drv,fs temp=125 sample 16,0.4501", "drv", "not met", "0.4501"),
    ("drv,fs temp=125 sample 16,0.421", "drv,fs temp=125 sample 16,0.45", "drv", "met", "0.450"),
])
def test_value_at_and_just_past_a_limit(tmp_path, old, new, row, status, shown):
    path = edited(tmp_path, (old, new))
    assert rows_of(path)[row].status() == status
    assert f"\n     - {shown}\n" in datasheet.render(path, full(), COMMAND, "0")


@pytest.mark.parametrize("old, new, message", [
    ("hold_snm,tt temp=27,0.696073,V,layout", "hold_snm,tt temp=27,0.696073,V,layout,,", "not a readable CSV table"),
    ("read_snm,tt temp=-40", '"read_snm,tt temp=-40', "line 3: a quoted field runs over [0-9]+ lines"),
    (",netlist\n", "\n", "no column 'netlist'"),
    ("0.327355", "0.32x", "line 14: value '0.32x' of read_snm at sf temp=125 is not a number"),
    ("0.327355", "nan", "'nan' of read_snm at sf temp=125 is not a number"),
    ("0.327355,V,layout", "0.327355,V,", "line 14: no netlist"),
    ("sample 29,0.292616,V,layout", "sample 29,0.292616,V,schematic", "mixes the netlists 'layout', 'schematic'"),
    ("read_snm,sf temp=125", "read_snm,sf temp 125", "where 'sf temp 125' of read_snm is not 'CORNER temp=T'"),
    ("drv,fs temp=125 sample 16,0.421", "drv,fs temp=125 sample 16,0.421 V", "value '0.421 V' of drv at fs temp=125"),
    ("drv,fs temp=125 sample 16,0.421,V", "drv,fs temp=125 sample 16,0.421,mV", "row drv has the units 'V', 'mV'"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(edited(tmp_path, (old, new)), full(), COMMAND, "0")


def test_bytes_that_are_no_text_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_bytes(FULL.read_bytes().replace(b"read_snm,tt", b"read_snm\xff,tt", 1))
    with pytest.raises(datasheet.DatasheetError, match="not a readable CSV table"):
        datasheet.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values file not found: .*absent.csv"):
        datasheet.render(tmp_path / "absent.csv", full(), COMMAND, "0")


def test_only_the_first_line_may_be_a_note(tmp_path):
    assert datasheet.read(CASES / "values.csv")[0].line == 2
    assert datasheet.read(FULL)[0].line == 3

    path = edited(tmp_path, ("read_snm,tt temp=-40", "# a note\nread_snm,tt temp=-40"))
    with pytest.raises(datasheet.DatasheetError, match="line 3: no where and no netlist"):
        rows_of(path)


@pytest.mark.parametrize("old, new, message", [
    ("read_snm,sf temp=125,0.327355,V,layout\n", "",
     "has no read_snm at 'sf temp=125', which signoff/dense6t.limits.toml names"),
    ("read_snm,sf temp=125,0.327355,V,layout\n", "read_snm,sf temp=85,0.327355,V,layout\n",
     "line 14: read_snm at 'sf temp=85', a condition that signoff/dense6t.limits.toml does not name"),
    ("read_current,ss temp=125", "read_current,tt temp=125",
     "read_current at 'tt temp=125', a condition that signoff/dense6t.limits.toml does not name"),
    ("read_current,ss temp=125", "read_current,ss temp=125 sample 1", "which names no samples"),
    ("sf temp=125 sample 40,", "sf temp=125 sample 41,", "'sf temp=125 sample 41', a condition that .* names samples 1"),
    ("read_snm_mismatch,sf temp=125 sample 40,0.330202,V,layout\n", "",
     "has no read_snm_mismatch at 'sf temp=125 sample 40', which signoff/dense6t.limits.toml names"),
    ("fs temp=125 sample 7,", "fs temp=125,", "'fs temp=125', a condition that signoff/dense6t.rows.toml does not"),
    ('read_snm_3sigma,"sf temp=125, 3sigma of 40 samples",0.2801535830698497,V,layout\n', "",
     "has 1 line of read_snm_3sigma at 'sf temp=125, 3sigma of 40 samples', which signoff/dense6t.rows.toml names"),
    ('"ff temp=125, 3sigma of 40 samples",0.31', '"ff temp=125, 3sigma of 39 samples",0.31', "which names 40 samples"),
    ('"ff temp=125, 3sigma of 40 samples",0.31', '"ff temp=125, mean of 40 samples",0.31', "names the statistic 3sigma"),
    ("cell_area,the bounding box of dense6t_cell,7.2078,um2,layout\n", "",
     "has no cell_area, which signoff/dense6t.limits.toml names"),
    ("cell_area,", "critical_charge,ss temp=125,1.0,fC,layout\ncell_area,",
     "values of critical_charge, whose figure seu.critical_charge comes from no bench or cell"),
    ("drv,fs temp=125 sample 40,0.388,V,layout\n", "",
     "has no drv at 'fs temp=125 sample 40', which signoff/dense6t.limits.toml names"),
    ("drv,fs temp=125 sample 40,", "drv,tt temp=125 sample 40,",
     "drv at 'tt temp=125 sample 40', a condition that signoff/dense6t.limits.toml does not name"),
    ("read_current,ss", "nokit,ss", "row 'nokit', which signoff/dense6t.toml and its includes do not name"),
])
def test_condition_missing_or_not_named_fails(tmp_path, old, new, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(edited(tmp_path, (old, new)), full(), COMMAND, "0")


def test_row_without_its_bench_fails():
    specification = dense6t()
    specification = dataclasses.replace(specification,
                                        benches=tuple(b for b in specification.benches if b != "write_butterfly"))
    with pytest.raises(datasheet.DatasheetError, match="values of write_noise_margin, whose figure "
                                                       "write_butterfly.write_noise_margin comes from no bench"):
        rows_of(FULL, specification)


@pytest.mark.parametrize("line", [
    "read_snm,sf temp=125,0.327355,V,layout",
    "read_snm_mismatch,ff temp=125 sample 3,0.342308,V,layout",
    "write_margin_mismatch,fs temp=125 sample 40,0.554,V,layout",
    "cell_area,the bounding box of dense6t_cell,7.2078,um2,layout",
    "cell_area,another box,7.2078,um2,layout",
    'read_snm_3sigma,"ff temp=125, 3sigma of 40 samples",0.31005837835744815,V,layout',
])
def test_duplicated_condition_fails(tmp_path, line):
    text = FULL.read_text()
    assert line.split(",")[0] in text
    path = tmp_path / "values.csv"
    path.write_text(text + line + "\n")
    message = "appears a third time" if "3sigma" in line else "appears twice" if "cell_area" not in line else \
        "cell_area appears 2 times"
    with pytest.raises(datasheet.DatasheetError, match=message):
        rows_of(path)


@pytest.mark.parametrize("old, new, message", [
    ("write_margin,tt temp=27,0.682,V", "write_margin,tt temp=27,0.682,mV", "row write_margin has the units"),
    ("read_current,ss temp=125,139.76488145,uA", "read_current,ss temp=125,139.76488145,mA",
     "read_current in 'mA', where signoff/dense6t.limits.toml gives 'uA'"),
])
def test_unit_fails(tmp_path, old, new, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        rows_of(edited(tmp_path, (old, new)))


@pytest.mark.parametrize("change, message", [
    ({"statistic": "mean"}, "has the statistic 'mean', where the datasheet reads 3sigma"),
    ({"samples": 1}, "has samples = 1, where a sigma needs two or more"),
])
def test_statistics_the_datasheet_cannot_read_fail(change, message):
    row = dict(spec.read(CONFIG).rows["read_snm_3sigma"], **change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        rows_of(FULL, dense6t("write_butterfly", rows={"read_snm_3sigma": row}))


def test_values_older_than_the_specification_fail():
    with pytest.raises(datasheet.DatasheetError, match="has no drv, which signoff/dense6t.limits.toml names"):
        rows_of(CASES / "values.csv")


def committed_run():
    text = (ROOT / "doc" / "dense6t_values.rst").read_text()
    found = re.search(r"values that ``(?P<command>[^`]+)`` wrote to its spec/values.csv at commit "
                      r"(?P<commit>[0-9a-f]+)(?P<note> in a tree with uncommitted changes)?, simulated", text)
    assert found, "doc/dense6t_values.rst names no run"
    return text, found["command"], found["commit"], bool(found["note"])


def test_committed_tables_are_current():
    text, command, commit, uncommitted = committed_run()
    values = Path("doc/dense6t_values.csv")
    assert values.read_text().startswith("# copied by make datasheet from the spec check, ")
    assert datasheet.render(values, spec.read(CONFIG), command, commit, uncommitted) == text


def test_datasheet_pictures_are_made_by_make_datasheet():
    page = (ROOT / "doc" / "dense6t.rst").read_text()
    makefile = (ROOT / "Makefile").read_text()
    pictures = re.findall(r"^\.\. (?:figure|image):: (\S+\.png)$", page, re.MULTILINE)
    assert pictures
    for picture in pictures:
        assert (ROOT / "doc" / picture).is_file(), picture
        assert f"doc/{picture}" in makefile, picture

    values_page = (ROOT / "doc" / "dense6t_values.rst").read_text()
    used = set(re.findall(r"\|([a-z0-9_]+ (?:least|greatest))\|", page))
    assert used
    for name in used:
        assert f".. |{name}| replace:: " in values_page, name


def test_command_exit_codes(tmp_path, capsys):
    out = tmp_path / "values.rst"
    arguments = ["--spec", CONFIG, "--run", COMMAND, "--commit", "0123abc"]
    text = FULL.read_text()
    values = tmp_path / "values.csv"
    values.write_text(text)

    assert cli.main(["datasheet", str(values), str(out)] + arguments) == 0
    assert capsys.readouterr().out == f"wrote {out}\n"
    assert out.read_text().startswith(f".. Generated by coasize datasheet from {values} and {CONFIG}.")
    assert cli.main(["least", str(values), "read_snm_mismatch", "--spec", CONFIG]) == 0
    assert capsys.readouterr().out == "butterfly/sf_temp_125_sample_29\n"

    bad = edited(tmp_path, ("0.327355", "0.32x"), source=values, name="bad.csv")
    assert cli.main(["datasheet", str(bad), str(tmp_path / "bad.rst")] + arguments) == 2
    assert capsys.readouterr().err.startswith("coasize: ")
    assert not (tmp_path / "bad.rst").exists()

    assert cli.main(["least", str(values), "critical_charge", "--spec", CONFIG]) == 2
    assert capsys.readouterr().err == (f"coasize: {values} holds no critical_charge: {CONFIG} has no bench or cell "
                                       f"named seu\n")
    assert cli.main(["least", str(values), "drv", "--spec", "signoff/absent.toml"]) == 2
    assert capsys.readouterr().err == "coasize: specification file not found: signoff/absent.toml\n"


def test_mean_and_sigma_agree_with_signoffs_three_sigma_pair():
    # second method for the datasheet's mean and sigma, on the committed values of a real run
    values = ROOT / "doc" / "dense6t_values.csv"
    rows = rows_of(values, spec.read(CONFIG))
    mismatch, pair = rows["read_snm_mismatch"], rows["read_snm_3sigma"]

    assert set(pair.values) == set(mismatch.values)
    for condition, (low, high) in pair.values.items():
        samples = list(mismatch.values[condition].values())
        assert len(samples) == pair.spec["samples"]
        assert (low + high) / 2 == pytest.approx(statistics.fmean(samples), rel=1e-9)
        assert (high - low) / 6 == pytest.approx(statistics.stdev(samples), rel=1e-9)
        assert low == pytest.approx(statistics.fmean(samples) - 3 * statistics.stdev(samples), rel=1e-9)
