import subprocess
import sys
from pathlib import Path

import pytest

from coasize import spec, sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"


def axes(pullup=(0.42,), ratio=(2.0,), pullup_ratio=(0.75,), pulldown=("svt",), access=("svt",)):
    return {"pullup_width": list(pullup), "cell_ratio": list(ratio), "pullup_ratio": list(pullup_ratio),
            "pulldown_flavour": list(pulldown), "access_flavour": list(access)}


def only(found):
    candidates, refused = found
    assert len(candidates) + len(refused) == 1
    return candidates, refused


def test_on_grid_rounds_to_nearest_5nm_with_halves_up():
    assert sweep.on_grid(0.4167) == 0.415
    assert sweep.on_grid(0.4183) == 0.42
    assert sweep.on_grid(0.4125) == 0.415
    assert sweep.on_grid(0.4175) == 0.42
    assert sweep.on_grid(0.56) == 0.56


def test_access_width_is_pullup_over_pullup_ratio():
    (candidate,), _ = only(sweep.grid_candidates(axes(pullup=[0.42], pullup_ratio=[0.75]), "test"))
    assert candidate.sizing.access_width == 0.56
    assert candidate.sizing.pulldown_width == 1.12
    assert (candidate.cell_ratio, candidate.pullup_ratio) == (2.0, 0.75)


def test_access_width_off_grid_rounds_down():
    # 0.5 / 0.9 = 0.5556
    (candidate,), _ = only(sweep.grid_candidates(axes(pullup=[0.5], pullup_ratio=[0.9], ratio=[1.6]), "test"))
    assert candidate.sizing.access_width == 0.555
    assert candidate.sizing.pulldown_width == 0.89


def test_access_width_off_grid_rounds_up():
    # 0.84 / 0.9 = 0.9333
    (candidate,), _ = only(sweep.grid_candidates(axes(pullup=[0.84], pullup_ratio=[0.9], ratio=[1.2]), "test"))
    assert candidate.sizing.access_width == 0.935
    assert candidate.sizing.pulldown_width == 1.12


def test_pulldown_width_off_grid_rounds_down():
    # 1.2 x 0.56 = 0.672
    (candidate,), _ = only(sweep.grid_candidates(axes(ratio=[1.2]), "test"))
    assert candidate.sizing.pulldown_width == 0.67


def test_pulldown_width_off_grid_rounds_up():
    # 1.4 x 0.56 = 0.784
    (candidate,), _ = only(sweep.grid_candidates(axes(ratio=[1.4]), "test"))
    assert candidate.sizing.pulldown_width == 0.785


def test_pulldown_width_halfway_goes_up():
    # 1.5 x 0.565 = 0.8475, a float just under the half
    (candidate,), _ = only(sweep.grid_candidates(axes(pullup=[0.565], pullup_ratio=[1.0], ratio=[1.5]), "test"))
    assert candidate.sizing.access_width == 0.565
    assert candidate.sizing.pulldown_width == 0.85


def test_narrow_pullup_is_refused_naming_the_width():
    # 0.375 / 0.9 = 0.4167 rounds to 0.415, under the least width, and the pull-up itself is under it
    candidates, (refused,) = only(sweep.grid_candidates(axes(pullup=[0.375], pullup_ratio=[0.9]), "test"))
    assert candidates == []
    assert refused.values["access_width"] == 0.415
    assert "pullup_width = 0.375 um" in refused.reason
    assert "least width of 0.42 um" in refused.reason


def test_access_width_just_under_least_width_is_refused_not_clipped():
    # 0.42 / 1.01 = 0.4158 rounds to 0.415
    candidates, (refused,) = only(sweep.grid_candidates(axes(pullup=[0.42], pullup_ratio=[1.01]), "test"))
    assert candidates == []
    assert refused.values["access_width"] == 0.415
    assert "access_width = 0.415 um" in refused.reason
    assert "sky130_fd_pr__nfet_01v8" in refused.reason


def test_pulldown_width_just_under_least_width_is_refused_not_clipped():
    # 0.99 x 0.42 = 0.4158 rounds to 0.415
    candidates, (refused,) = only(sweep.grid_candidates(axes(pullup=[0.42], pullup_ratio=[1.0], ratio=[0.99]),
                                                        "test"))
    assert candidates == []
    assert refused.values["pulldown_width"] == 0.415
    assert "pulldown_width = 0.415 um" in refused.reason


def test_least_width_itself_is_kept():
    (candidate,), _ = only(sweep.grid_candidates(axes(pullup=[0.42], pullup_ratio=[1.0], ratio=[1.0]), "test"))
    assert candidate.sizing.access_width == 0.42
    assert candidate.sizing.pulldown_width == 0.42


def test_narrow_lvt_pulldown_is_refused_naming_the_lvt_model():
    _, (refused,) = only(sweep.grid_candidates(
        axes(pullup=[0.42], pullup_ratio=[1.0], ratio=[0.99], pulldown=["lvt"]), "test"))
    assert "pulldown_width = 0.415 um" in refused.reason
    assert "sky130_fd_pr__nfet_01v8_lvt" in refused.reason


def test_narrow_lvt_access_is_refused_naming_the_lvt_model():
    _, (refused,) = only(sweep.grid_candidates(
        axes(pullup=[0.42], pullup_ratio=[1.01], ratio=[2.0], access=["lvt"]), "test"))
    assert "access_width = 0.415 um" in refused.reason
    assert "sky130_fd_pr__nfet_01v8_lvt" in refused.reason


def test_listed_candidate_off_grid_is_refused(tmp_path):
    text = (CASES / "dense6t.toml").read_text().replace("access_width = 0.56", "access_width = 0.5625")
    path = tmp_path / "off_grid.toml"
    path.write_text(text)
    found = sweep.read(path, ROOT)
    assert found.candidates == []
    (refused,) = found.refused
    assert "access_width = 0.5625 um is off the 0.005 um grid" in refused.reason


def coasize_sweep(case, tmp_path):
    runs = tmp_path / "runs"
    result = subprocess.run([sys.executable, "-m", "coasize.cli", "sweep", str(case), "--runs", str(runs), "--quiet"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result, runs


@pytest.mark.parametrize("case, named", [
    ("garbled.toml", "garbled.toml: not valid TOML"),
    ("missing_specification.toml", "specification file signoff/missing.rows.toml not found"),
    ("unknown_key.toml", "unknown key 'deck_count' in the sweep file"),
    ("unknown_axis_key.toml", "unknown key 'pulldown_width' in [axes]"),
    ("missing.toml", "sweep file not found"),
])
def test_bad_sweep_file_stops_before_any_simulation(case, named, tmp_path):
    result, runs = coasize_sweep(Path("tests/cases/sweep") / case, tmp_path)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith("coasize: ")
    assert named in result.stderr
    assert "Traceback" not in result.stderr
    assert not runs.exists()


def test_binding_rows_are_those_of_the_signoff_configuration():
    found = sweep.read(ROOT / "sweeps" / "default.toml", ROOT)
    configuration = spec.read(ROOT / "signoff" / "dense6t.toml", ROOT)
    expected = [name for name, row in configuration.rows.items()
                if ("min" in row or "max" in row) and not row.get("stretch")]
    assert expected
    assert sweep.binding_rows(found.specification) == expected


def test_every_binding_row_has_a_stage_or_is_signoff_only():
    found = sweep.read(ROOT / "sweeps" / "default.toml", ROOT)
    staged = {row for rows in sweep.STAGE_ROWS.values() for row in rows}
    for row in sweep.binding_rows(found.specification):
        assert row in staged or row in sweep.SIGNOFF_ONLY, row


@pytest.mark.parametrize("supplies, refused", [("[1.2, 1.4]", False), ("[1.205]", True), ("[1.2, 1.399]", True)])
def test_study_supply_off_the_write_steps_is_refused(tmp_path, supplies, refused):
    text = (ROOT / "sweeps" / "ci.toml").read_text() + f"\n[study]\nsupplies = {supplies}\n"
    path = tmp_path / "study.toml"
    path.write_text(text)
    if refused:
        with pytest.raises(sweep.SweepError, match="off the 10 mV steps of the write sweep"):
            sweep.read(path, root=ROOT)
    else:
        assert sweep.read(path, root=ROOT).study_supplies == (1.2, 1.4)


@pytest.mark.parametrize("value, refused", [("5", False), ("1", False), ("0", True), ("2.5", True), ("true", True)])
def test_set_size_is_a_whole_number_of_one_or_more(tmp_path, value, refused):
    text = (ROOT / "sweeps" / "ci.toml").read_text().replace("deck_size = 4", f"deck_size = 4\nset_size = {value}")
    path = tmp_path / "sets.toml"
    path.write_text(text)
    if refused:
        with pytest.raises(sweep.SweepError, match="set_size"):
            sweep.read(path, root=ROOT)
    else:
        assert sweep.read(path, root=ROOT).set_size == int(value)


def test_set_size_defaults_to_five():
    assert sweep.read(ROOT / "sweeps" / "ci.toml", ROOT).set_size == 5
