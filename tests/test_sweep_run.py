import csv
import io
import math
import threading
from pathlib import Path

import pytest

from coasize import kit, netlist, simulate, sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"

DENSE6T_AREA = 7.2078
NOKIT = "sky130_fd_pr__nfet_nokit"

HEAD = """name = "{name}"
seed = 1
area_limit_um2 = {area_limit}
specification = ["signoff/dense6t.limits.toml", "signoff/dense6t.rows.toml"]
stages = ["nominal"]
deck_size = {deck_size}

[[condition]]
corner = "sf"
temp = 125
"""

AXES = """
[axes]
pullup_width = [0.42]
cell_ratio = [{ratios}]
pullup_ratio = [0.75]
pulldown_flavour = [{pulldown}]
access_flavour = ["svt"]
"""

# 0.84 / 0.56 = 1.5, not on the svt axis
LVT = """
[[candidate]]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 0.84
pulldown_flavour = "lvt"
"""


def write_sweep(tmp_path, ratios=(2.0,), pulldown=("svt",), lvt=False, area_limit=8, deck_size=4, name="unit"):
    text = HEAD.format(name=name, area_limit=area_limit, deck_size=deck_size)
    text += AXES.format(ratios=", ".join(f"{ratio:g}" for ratio in ratios),
                        pulldown=", ".join(f'"{flavour}"' for flavour in pulldown))
    if lvt:
        text += LVT
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return sweep.read(path, ROOT)


def run(found, runs):
    return sweep.run(found, root=ROOT, runs=runs, workers=2, out=io.StringIO(), progress=False)


def lines_of(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def done_decks(folder):
    return sorted(path.parent for path in (folder / "decks").glob("*/*/done.txt"))


def assert_figures(line):
    assert line["status"] == "ok", line["reason"]
    assert line["reason"] == ""
    for name in (*simulate.FIGURES, *simulate.RETENTION_FIGURES):
        assert math.isfinite(float(line[name])), name


def no_simulation(monkeypatch):
    given = []

    def execute(jobs, decks, workers, scheduler=None, progress=None):
        given.extend(jobs)
        return [], 0, 0.0
    monkeypatch.setattr(sweep, "execute", execute)
    return given


def dense6t(tmp_path, area_limit):
    path = tmp_path / "dense6t.toml"
    path.write_text((CASES / "dense6t.toml").read_text().replace("area_limit_um2 = 8",
                                                                   f"area_limit_um2 = {area_limit}"))
    return sweep.read(path, ROOT)


def test_dense6t_area_as_drawn():
    (candidate,) = sweep.read(CASES / "dense6t.toml", ROOT).candidates
    assert sweep.area(candidate) == (DENSE6T_AREA, "")


def test_area_limit_just_under_the_area_drops_the_candidate(tmp_path, monkeypatch):
    given = no_simulation(monkeypatch)
    summary = run(dense6t(tmp_path, 7.2077), tmp_path / "runs")
    assert (summary["candidates"], summary["over_area"], summary["simulated"], summary["refused"]) == (1, 1, 0, 0)
    assert given == []
    (dropped,) = lines_of(tmp_path / "runs" / "dense6t" / "dropped.csv")
    assert (dropped["access_width"], dropped["pulldown_width"], dropped["area_um2"]) == ("0.56", "1.12", "7.2078")
    assert "over the sweep's limit of 7.2077 um2" in dropped["reason"]


def test_area_limit_just_over_the_area_keeps_the_candidate(tmp_path, monkeypatch):
    given = no_simulation(monkeypatch)
    summary = run(dense6t(tmp_path, 7.2079), tmp_path / "runs")
    assert (summary["candidates"], summary["over_area"], summary["simulated"], summary["refused"]) == (1, 0, 1, 0)
    assert {candidate.key for job in given for candidate in job.candidates} == {"cell_420_560_1120_150_svt_svt"}
    assert lines_of(tmp_path / "runs" / "dense6t" / "dropped.csv") == []


def test_candidate_with_a_missing_model_fails_alone(tmp_path, monkeypatch):
    found = write_sweep(tmp_path, ratios=(1.4, 1.6, 2.0), lvt=True, area_limit=9, deck_size=4)
    assert len(found.candidates) == 4

    # after read, since the kit's least widths know no nokit model
    monkeypatch.setitem(kit.MODELS, ("pulldown", "lvt"), NOKIT)
    summary = run(found, tmp_path / "runs")

    assert summary["reruns"] > 0
    assert (summary["simulated"], summary["failed"]) == (4, 1)
    lines = lines_of(tmp_path / "runs" / "unit" / "candidates.csv")
    assert len(lines) == 4
    for line in lines:
        if line["pulldown_flavour"] == "lvt":
            assert line["status"] == "failed"
            assert "ngspice failed on this candidate alone" in line["reason"]
            assert NOKIT in line["reason"]
            assert all(line[name] == "" for name in (*simulate.FIGURES, *simulate.RETENTION_FIGURES))
        else:
            assert_figures(line)


def test_candidate_without_an_operating_point_fails_alone(tmp_path, monkeypatch):
    found = write_sweep(tmp_path, ratios=(1.4, 1.6, 2.0), lvt=True, area_limit=9, deck_size=4)
    device_lines = netlist.device_lines

    # two sources that hold q at 0 V and at 0.5 V, which no operating point meets
    def clamped(sizing):
        lines = device_lines(sizing)
        if sizing.pulldown_flavour == "lvt":
            lines += ["vclampa q 0 0", "vclampb q 0 0.5"]
        return lines
    monkeypatch.setattr(netlist, "device_lines", clamped)
    summary = run(found, tmp_path / "runs")

    assert summary["reruns"] > 0
    assert (summary["simulated"], summary["failed"]) == (4, 1)
    for line in lines_of(tmp_path / "runs" / "unit" / "candidates.csv"):
        if line["pulldown_flavour"] == "lvt":
            assert line["status"] == "failed"
            assert "ngspice failed on this candidate alone: Error:" in line["reason"]
        else:
            assert_figures(line)


def close(first, second):
    return abs(first - second) <= max(1e-6 * abs(first), 1e-7)


def captured_lines(monkeypatch):
    captured = []
    lines = sweep._lines

    def capture(*args):
        found = lines(*args)
        captured.extend(found)
        return found
    monkeypatch.setattr(sweep, "_lines", capture)
    return captured


# 1.6 sorts after 2.0 in the deck and 1.8 before it, and with four more the deck of 4 is full
@pytest.mark.parametrize("ratios, pulldown", [
    ((1.6, 2.0), ("svt",)),
    ((1.8, 2.0), ("svt",)),
    ((1.4, 1.6, 2.0), ("svt",)),
    ((1.2, 1.4, 1.6, 1.8, 2.0), ("svt",)),
    ((2.0,), ("svt", "lvt")),
    ((1.4, 2.0), ("svt", "lvt")),
])
def test_added_candidate_leaves_the_others_unchanged(ratios, pulldown, tmp_path, monkeypatch):
    captured = captured_lines(monkeypatch)
    run(write_sweep(tmp_path, ratios=(2.0,), area_limit=9), tmp_path / "one")
    before = {line["key"]: line for line in captured}
    captured.clear()
    run(write_sweep(tmp_path, ratios=ratios, pulldown=pulldown, area_limit=9), tmp_path / "two")
    after = {line["key"]: line for line in captured}

    assert len(before) == 1 and len(after) == len(ratios) * len(pulldown)
    for key, line in before.items():
        assert line["status"] == after[key]["status"] == "ok"
        assert line["seed"] == after[key]["seed"]
        moved = {name: (line[name], after[key][name]) for name in (*simulate.FIGURES, *simulate.RETENTION_FIGURES)
                 if not close(line[name], after[key][name])}
        assert moved == {}


def test_added_candidate_keeps_the_seeds(tmp_path, monkeypatch):
    no_simulation(monkeypatch)
    one = write_sweep(tmp_path, ratios=(2.0,))
    two = write_sweep(tmp_path, ratios=(1.6, 2.0))
    seeds = {candidate.key: sweep.seed(two.seed, candidate) for candidate in two.candidates}
    (candidate,) = one.candidates
    assert seeds[candidate.key] == sweep.seed(one.seed, candidate)
    assert len(set(seeds.values())) == 2


def test_rerun_reuses_finished_decks(tmp_path):
    found = write_sweep(tmp_path, ratios=(1.4, 1.6, 2.0), deck_size=2)
    first = run(found, tmp_path / "runs")
    folder = tmp_path / "runs" / "unit"
    csv_text = (folder / "candidates.csv").read_bytes()
    decks = done_decks(folder)
    expected = 2 + math.ceil(3 / simulate.WRITE_DECK) + math.ceil(3 / simulate.RETENTION_DECK)
    assert first["decks_reused"] == 0
    assert len(decks) == first["decks"] == expected

    # an interrupted deck leaves no done.txt
    for deck in decks[:2]:
        (deck / "done.txt").unlink()
    second = run(found, tmp_path / "runs")
    assert second["decks_reused"] == expected - 2
    assert second["decks"] == expected
    assert (folder / "candidates.csv").read_bytes() == csv_text
    assert done_decks(folder) == decks


class Interrupting:
    def __init__(self, total, stream, enabled):
        self.total = total

    def update(self, finished, reruns, cpu):
        raise KeyboardInterrupt


def join_pool_threads():
    for thread in threading.enumerate():
        if thread.name.startswith("ThreadPoolExecutor") and thread is not threading.current_thread():
            thread.join(timeout=60)
            assert not thread.is_alive()


def test_interrupted_run_keeps_finished_decks_and_goes_on_from_them(tmp_path, monkeypatch):
    found = write_sweep(tmp_path, ratios=(1.4, 1.6, 2.0), deck_size=1)
    whole = run(found, tmp_path / "whole")
    expected = (tmp_path / "whole" / "unit" / "candidates.csv").read_bytes()

    with monkeypatch.context() as patch:
        patch.setattr(sweep, "Progress", Interrupting)
        with pytest.raises(KeyboardInterrupt):
            run(found, tmp_path / "runs")
        join_pool_threads()
    folder = tmp_path / "runs" / "unit"
    assert not (folder / "candidates.csv").exists()
    kept = done_decks(folder)
    assert 1 <= len(kept) < whole["decks"] == 3 + math.ceil(3 / simulate.WRITE_DECK) + math.ceil(
        3 / simulate.RETENTION_DECK)

    again = run(found, tmp_path / "runs")
    assert again["decks_reused"] == len(kept)
    assert (folder / "candidates.csv").read_bytes() == expected


def test_reused_deck_with_a_short_output_file_fails_its_candidates(tmp_path):
    found = write_sweep(tmp_path, ratios=(1.6, 2.0))
    run(found, tmp_path / "runs")
    folder = tmp_path / "runs" / "unit"
    (forced,) = [deck for deck in done_decks(folder) if not deck.name.startswith(("write_", "retention_"))]
    path = forced / "read_q.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")

    summary = run(found, tmp_path / "runs")
    # neither candidate meets the read SNM row now, so no retention deck runs
    assert summary["decks_reused"] == summary["decks"] == 2
    assert summary["drv_decks"] == 0
    assert summary["failed"] == 2
    for line in lines_of(folder / "candidates.csv"):
        assert line["status"] == "failed"
        assert f"the output of deck {forced} cannot be read" in line["reason"]
        assert "rows, at least" in line["reason"]
        assert line["read_snm"] == ""
        assert float(line["write_margin"]) > 0
