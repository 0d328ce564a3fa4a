import csv
import io
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from coasize import retention, simulate, spec, sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep_drv"

DENSE = "cell_420_465_745_150_lvt_lvt"
OTHER = "cell_420_560_895_150_svt_svt"

# the sweep's DRV against signoff sim's, as the DRV issue sets it
AGREEMENT = 2e-3

PRINTED = re.compile(r"^(\w+) (\w+) temp=([-0-9.]+): (.+)$")

HEAD = """name = "{name}"
seed = 1
area_limit_um2 = 8
specification = ["signoff/dense6t.limits.toml", "signoff/dense6t.rows.toml"]
stages = ["nominal"]
deck_size = 4

[[candidate]]
pullup_width = 0.42
access_width = 0.465
pulldown_width = 0.745
pulldown_flavour = "lvt"
access_flavour = "lvt"

[[candidate]]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 0.895
"""

CONDITION = """
[[condition]]
corner = "{corner}"
temp = {temp}
"""


def write_sweep(tmp_path, conditions=(("sf", 125),), name="drv"):
    text = HEAD.format(name=name) + "".join(CONDITION.format(corner=corner, temp=temp) for corner, temp in conditions)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return sweep.read(path, ROOT)


def run(found, runs, out=None):
    return sweep.run(found, root=ROOT, runs=runs, workers=2, out=out or io.StringIO(), progress=False)


def lines_of(path):
    with open(path, newline="") as stream:
        return {(line["corner"], float(line["temp"]), key_of(line)): line for line in csv.DictReader(stream)}


def key_of(line):
    return (f"cell_{round(float(line['pullup_width']) * 1000)}_{round(float(line['access_width']) * 1000)}_"
            f"{round(float(line['pulldown_width']) * 1000)}_{round(float(line['length']) * 1000)}_"
            f"{line['pulldown_flavour']}_{line['access_flavour']}")


def retention_decks(folder):
    return sorted(path.parent for path in (folder / "decks").glob("*/retention_*/run.sp"))


def signoff_drv(corners):
    """signoff sim's nominal DRV of the dense6t schematic, by (corner, temp)."""
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", "signoff/dense6t.toml", "retention", "--schematic", "--samples", "0",
               "--corner", ",".join(corners), "--at", "temp=-40,125", "-j", "2"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(command)} exited {done.returncode}: {done.stdout[-800:]}{done.stderr}"
    found = {}
    for text in done.stdout.splitlines():
        match = PRINTED.match(text.strip())
        if match and match.group(1) == "retention":
            figures = dict(pair.split("=") for pair in match.group(4).split(", "))
            found[(match.group(2), float(match.group(3)))] = float(figures["drv"])
    return found


def test_dense6t_drv_meets_signoff_sim_at_every_condition_of_the_row(tmp_path):
    found = sweep.read(CASES / "dense6t.toml", ROOT)
    conditions = spec.read(ROOT / "signoff" / "dense6t.toml", ROOT).conditions("drv")
    assert len(conditions) == 8
    assert [(condition.corner, condition.temp) for condition in sweep.retention_conditions(found)] == \
        [(condition.corner, condition.temp) for condition in conditions]

    summary = run(found, tmp_path)
    assert (summary["drv_candidates"], summary["drv_conditions"], summary["drv_decks"]) == (1, 8, 8)
    ours = lines_of(tmp_path / "dense6t_drv" / "candidates.csv")
    theirs = signoff_drv(sorted({condition.corner for condition in conditions}))
    wrong = []
    for corner, temp in conditions:
        line = ours[(corner, temp, DENSE)]
        assert line["status"] == "ok", line["reason"]
        if abs(float(line["drv"]) - theirs[(corner, temp)]) > AGREEMENT:
            wrong.append(f"{corner} {temp:g} C: {line['drv']} V against {theirs[(corner, temp)]} V")
    assert not wrong, "; ".join(wrong)


def test_drv_conditions_leave_out_the_study_supplies():
    found = sweep.read(ROOT / "sweeps" / "default.toml", ROOT)
    assert found.study_supplies
    conditions = sweep.retention_conditions(found)
    assert len(conditions) == 8
    assert {condition.vdd for condition in conditions} == {1.8}
    assert {condition.corner for condition in conditions} == {"ss", "ff", "sf", "fs"}
    assert {condition.temp for condition in conditions} == {-40.0, 125.0}


def test_default_conditions_hold_those_of_the_drv_row(tmp_path):
    text = (ROOT / "sweeps" / "ci.toml").read_text().split("[[condition]]")[0]
    path = tmp_path / "every.toml"
    path.write_text(text)
    found = sweep.read(path, ROOT)
    every = {(condition.corner, condition.temp) for condition in found.conditions}
    assert {(condition.corner, condition.temp) for condition in found.specification.conditions("drv")} <= every


def test_condition_outside_the_drv_row_runs_no_retention_deck(tmp_path):
    found = write_sweep(tmp_path, conditions=(("tt", 125),))
    summary = run(found, tmp_path / "runs")
    assert (summary["drv_conditions"], summary["drv_decks"]) == (0, 0)
    for line in lines_of(tmp_path / "runs" / "drv" / "candidates.csv").values():
        assert line["drv"] == ""


def test_drv_row_is_judged_in_the_nominal_stage_and_its_samples_are_not_screened(tmp_path):
    assert "drv" in sweep.STAGE_ROWS["nominal"] and "drv" in sweep.STAGE_ROWS["drv"]
    out = io.StringIO()
    run(write_sweep(tmp_path), tmp_path / "runs", out)
    printed = out.getvalue()
    assert "stage nominal: read_snm, write_margin, read_current, drv without mismatch screened" in printed
    assert ("stage drv: drv over 40 samples, drv_3sigma over 40 samples not screened, the sweep file leaves the "
            "stage out") in printed
    assert re.search(r"DRV: 2 of 2 candidates meet the other nominal rows and were bisected at 1 conditions, "
                     r"in 1 of the decks, of which 0 reruns and 0 reused, [0-9.]+ CPU s; 0 failed", printed)
    assert f"worst DRV without mismatch: 0.108 V, {DENSE} at sf, 125 C" in printed


def shorted(monkeypatch, key, line):
    """Retention decks in which the candidate key carries one more line, at the top level."""
    deck_text = simulate.retention_deck_text

    def patched(condition, sizings):
        text = deck_text(condition, sizings)
        names = [simulate.subcircuit(sizing) for sizing in sizings]
        if key in names:
            text = text.replace("\n.control\n", f"\n{line.format(index=names.index(key))}\n.control\n")
        return text
    monkeypatch.setattr(simulate, "retention_deck_text", patched)


def test_candidate_whose_bisection_fails_marks_only_itself(tmp_path, monkeypatch):
    # q tied to ground through 1 Ohm, so that the cell has lost its state at every supply
    shorted(monkeypatch, OTHER, "rshort x{index}.q 0 1")
    summary = run(write_sweep(tmp_path), tmp_path / "runs")
    assert (summary["drv_decks"], summary["drv_reruns"], summary["drv_failed"], summary["failed"]) == (1, 0, 1, 1)
    lines = lines_of(tmp_path / "runs" / "drv" / "candidates.csv")
    other, dense = lines[("sf", 125.0, OTHER)], lines[("sf", 125.0, DENSE)]
    assert other["status"] == "failed"
    assert other["reason"] == "drv: the cell has lost its state at 600 mV, the upper end"
    assert other["drv"] == ""
    assert float(other["read_snm"]) > 0
    assert dense["status"] == "ok" and float(dense["drv"]) == 0.108
    assert summary["meet_nominal"] == 1


def test_deck_that_ngspice_cannot_load_is_split_and_fails_its_candidate_alone(tmp_path, monkeypatch):
    shorted(monkeypatch, OTHER, "xbroken x{index}.q 0 nokit_cell")
    sessions = []

    class Recorded(retention.Session):
        def __enter__(self):
            sessions.append(self)
            return super().__enter__()

    monkeypatch.setattr(retention, "Session", Recorded)
    summary = run(write_sweep(tmp_path), tmp_path / "runs")
    assert (summary["drv_decks"], summary["drv_reruns"], summary["drv_failed"]) == (3, 2, 1)
    lines = lines_of(tmp_path / "runs" / "drv" / "candidates.csv")
    other, dense = lines[("sf", 125.0, OTHER)], lines[("sf", 125.0, DENSE)]
    assert other["status"] == "failed"
    assert other["reason"].startswith("drv: the retention run failed on this candidate alone: ")
    assert "unknown subckt: xbroken" in other["reason"]
    # the sessions that failed to start have stopped their ngspice, while other tests' runs may go on
    assert sessions and all(session.process.poll() is not None for session in sessions)
    assert not {session.process.pid for session in sessions} & simulate.RUNNING
    assert dense["status"] == "ok" and float(dense["drv"]) == 0.108


def test_run_that_raises_at_a_step_fails_the_deck_without_done(tmp_path, monkeypatch):
    def garbled(session, cells, idle=retention.IDLE, report=None):
        raise retention.RetentionError("at 0.152 V: the butterfly curves cross 5 times, not three times")
    monkeypatch.setattr(retention, "measure", garbled)
    folder = tmp_path / "deck"
    text = simulate.retention_deck_text(simulate.Condition("sf", "sf", 125.0, 1.8), [sweep.read(
        CASES / "dense6t.toml", ROOT).candidates[0].sizing])
    result = simulate.run_deck(folder, text, "retention")
    assert result["status"] == "failed" and not result["reused"]
    assert result["message"] == "at 0.152 V: the butterfly curves cross 5 times, not three times"
    assert result["cpu"] > 0
    assert not (folder / "done.txt").exists() and not (folder / simulate.BISECTIONS).exists()


def test_rerun_reuses_the_retention_decks_and_a_missing_steps_file_fails(tmp_path):
    found = write_sweep(tmp_path)
    folder = tmp_path / "runs" / "drv"
    first = run(found, tmp_path / "runs")
    text = (folder / "candidates.csv").read_bytes()
    (deck,) = retention_decks(folder)
    assert (first["drv_decks"], first["drv_decks_reused"]) == (1, 0)
    assert first["drv_cpu_seconds"] > 0
    assert sorted(path.name for path in deck.glob("steps*.csv")) == ["steps0.csv", "steps1.csv"]

    again = run(found, tmp_path / "runs")
    assert (again["drv_decks"], again["drv_decks_reused"], again["drv_cpu_seconds"]) == (1, 1, 0.0)
    assert (folder / "candidates.csv").read_bytes() == text

    (deck / "steps0.csv").unlink()
    broken = run(found, tmp_path / "runs")
    assert broken["drv_decks_reused"] == 1 and broken["drv_failed"] == 1
    lines = lines_of(folder / "candidates.csv")
    first_key = found.candidates[0].key
    line = lines[("sf", 125.0, first_key)]
    assert line["status"] == "failed" and line["drv"] == ""
    assert "steps0.csv: file not found (the retention run did not write it)" in line["reason"]
    assert all(other["status"] == "ok" for (_, _, key), other in lines.items() if key != first_key)

    # an interrupted run leaves no done.txt
    (deck / "done.txt").unlink()
    fresh = run(found, tmp_path / "runs")
    assert (fresh["drv_decks_reused"], fresh["drv_failed"]) == (0, 0)
    assert (folder / "candidates.csv").read_bytes() == text


class Interrupting(sweep.Progress):
    """Stops the sweep at the first retention deck that finishes."""

    def update(self, finished, reruns, cpu):
        if self.what == "DRV decks":
            raise KeyboardInterrupt


def join_pool_threads():
    for thread in threading.enumerate():
        if thread.name.startswith("ThreadPoolExecutor") and thread is not threading.current_thread():
            thread.join(timeout=60)
            assert not thread.is_alive()


def test_interrupted_drv_stage_goes_on_from_its_finished_decks(tmp_path, monkeypatch):
    # two workers, so the third deck has not started when the first one ends
    found = write_sweep(tmp_path, conditions=(("sf", 125), ("fs", 125), ("ss", 125)))
    whole = run(found, tmp_path / "whole")
    expected = (tmp_path / "whole" / "drv" / "candidates.csv").read_bytes()
    assert whole["drv_decks"] == 3

    with monkeypatch.context() as patch:
        patch.setattr(sweep, "Progress", Interrupting)
        with pytest.raises(KeyboardInterrupt):
            run(found, tmp_path / "runs")
        join_pool_threads()
    folder = tmp_path / "runs" / "drv"
    assert not (folder / "candidates.csv").exists()
    kept = [deck for deck in retention_decks(folder) if (deck / "done.txt").is_file()]
    assert 1 <= len(kept) <= 2

    again = run(found, tmp_path / "runs")
    assert again["drv_decks_reused"] == len(kept)
    assert (folder / "candidates.csv").read_bytes() == expected


@pytest.mark.parametrize("read_snm, reached", [(0.1199, False), (0.12, True)])
def test_only_candidates_that_meet_the_other_nominal_rows_reach_the_drv_decks(tmp_path, monkeypatch, read_snm,
                                                                               reached):
    figures = simulate.Deck.figures

    def patched(self, index):
        found, failures = figures(self, index)
        if (self.folder / "run.sp").read_text().count(".subckt ") == 2 and index == 1:
            found["read_snm"] = read_snm
        return found, failures
    monkeypatch.setattr(simulate.Deck, "figures", patched)
    found = write_sweep(tmp_path)
    summary = run(found, tmp_path / "runs")
    folder = tmp_path / "runs" / "drv"
    (deck,) = retention_decks(folder)
    held = (deck / "run.sp").read_text()
    second = found.candidates[1].key
    assert (f".subckt {second} " in held) == reached
    assert summary["drv_candidates"] == (2 if reached else 1)
    line = lines_of(folder / "candidates.csv")[("sf", 125.0, second)]
    assert (line["drv"] != "") == reached
    assert summary["meet_nominal"] == (2 if reached else 1)


def judged(drv):
    return [{"key": "a", "study": "no", "corner": "ss", "temp": -40.0, "read_snm": 0.3, "write_margin": 0.6,
             "read_current": 100.0, "drv": drv}]


@pytest.mark.parametrize("drv, missed", [(0.45, []), (0.4501, ["drv"]), ("", ["drv"])])
def test_nominal_drv_is_judged_against_the_row(drv, missed):
    found = sweep.read(ROOT / "sweeps" / "ci.toml", ROOT)
    assert sweep.judge(found, judged(drv)) == {"a": missed}
    assert sweep.judge(found, judged(drv), ["read_snm", "write_margin", "read_current"]) == {"a": []}


def drv_lines(values):
    return [{"key": key, "corner": "fs", "temp": 125.0, "drv": value} for key, value in values]


@pytest.mark.parametrize("values, worst", [
    ((("a", 0.392), ("b", 0.393)), (0.393, "b at fs, 125 C")),
    ((("b", 0.393), ("a", 0.392)), (0.393, "b at fs, 125 C")),
    ((("a", 0.392), ("b", 0.392)), (0.392, "a at fs, 125 C")),
    ((("a", ""), ("b", 0.1)), (0.1, "b at fs, 125 C")),
])
def test_worst_drv_is_the_greatest(values, worst):
    assert sweep.worst_drv(drv_lines(values)) == worst


def test_worst_drv_of_no_drv_is_none():
    assert sweep.worst_drv(drv_lines([("a", "")])) is None
