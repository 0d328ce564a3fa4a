import csv
import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

import spicerun  # noqa: E402

from coasize import netlist, sweep  # noqa: E402
from coasize.measure import butterfly, ncurve, write  # noqa: E402
from coasize.sizing import Sizing  # noqa: E402

DENSE = "cell_420_465_745_150_lvt_lvt"

# the CI sweep against signoff sim, as issue 9 sets them
VOLTS = {"read_snm": 2e-3, "hold_snm": 2e-3, "write_margin": 5e-3}
SHARES = {"read_current": 0.01, "pullup_current": 0.01, "leakage": 0.01, "write_trip_current": 0.01}

# the sweep's cut grids against the benches' fine ones
CUT_VOLTS = {"read_snm": 0.5e-3, "hold_snm": 0.5e-3, "write_margin": 0.5e-3, "static_voltage_noise_margin": 1e-3,
             "write_trip_voltage": 1e-3}
CUT_SHARES = {"read_current": 1e-3, "pullup_current": 1e-3, "leakage": 5e-3, "write_trip_current": 2e-3,
              "static_current_noise_margin": 2e-3}

PRINTED = re.compile(r"^(\w+) (\w+) temp=([-0-9.]+): (.+)$")


@pytest.fixture(scope="module")
def ci_lines(tmp_path_factory):
    """The lines of candidates.csv of sweeps/ci.toml, run from the repository's root."""
    runs = tmp_path_factory.mktemp("runs")
    found = sweep.read(ROOT / "sweeps" / "ci.toml", root=ROOT)
    summary = sweep.run(found, root=ROOT, runs=runs, workers=2, out=io.StringIO(), progress=False)
    assert summary["simulated"] == 4 and summary["over_area"] == 1
    with open(runs / "ci" / "candidates.csv") as stream:
        return list(csv.DictReader(stream))


def line_of(lines, key, corner, temp):
    chosen = [line for line in lines if line["corner"] == corner and float(line["temp"]) == temp and
              sweep.simulate.subcircuit(Sizing("x", float(line["pullup_width"]), float(line["access_width"]),
                                               float(line["pulldown_width"]), float(line["length"]),
                                               line["pulldown_flavour"], line["access_flavour"])) == key]
    assert len(chosen) == 1, f"{key} at {corner} and {temp} C: {len(chosen)} lines"
    return chosen[0]


def signoff_figures(bench, corners, temp):
    """What signoff sim prints for a bench on the schematic without mismatch, by corner."""
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", "signoff/dense6t.toml", bench, "--schematic", "--corner", ",".join(corners),
               "--at", f"temp={temp:g}", "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(command)} exited {done.returncode}: {done.stdout[-800:]}{done.stderr}"
    found = {}
    for text in done.stdout.splitlines():
        match = PRINTED.match(text.strip())
        if match and match.group(1) == bench:
            found[match.group(2)] = {name: float(value) for name, value in
                                     (pair.split("=") for pair in match.group(4).split(", "))}
    missing = [corner for corner in corners if corner not in found]
    assert not missing, f"{' '.join(command)} printed no figures for {missing}: {done.stdout[-800:]}"
    return found


def compare(ours, theirs, volts, shares, where):
    wrong = []
    for name, tolerance in volts.items():
        if name in theirs and abs(float(ours[name]) - theirs[name]) > tolerance:
            wrong.append(f"{name} {ours[name]} against {theirs[name]} (more than {tolerance * 1e3:g} mV apart)")
    for name, share in shares.items():
        if name in theirs and abs(float(ours[name]) - theirs[name]) > share * abs(theirs[name]):
            wrong.append(f"{name} {ours[name]} against {theirs[name]} (more than {share:.1%} apart)")
    assert not wrong, f"{where}: " + "; ".join(wrong)


@pytest.mark.parametrize("corners,temp", [(("sf", "fs"), 125.0), (("ss",), -40.0)])
def test_dense6t_line_meets_signoff_sim(ci_lines, corners, temp):
    benches = {bench: signoff_figures(bench, corners, temp) for bench in ("butterfly", "write", "currents", "ncurve")}
    for corner in corners:
        ours = line_of(ci_lines, DENSE, corner, temp)
        assert ours["status"] == "ok", ours["reason"]
        theirs = {}
        for figures in benches.values():
            theirs.update(figures[corner])
        assert set(VOLTS) | set(SHARES) <= set(theirs), f"signoff printed only {sorted(theirs)}"
        compare(ours, theirs, VOLTS, SHARES, f"dense6t at {corner} and {temp:g} C")


def cell_file(sizing, folder):
    """The sizing's schematic under the name dense6t_cell, which the benches instantiate."""
    cell = folder / "cell.spice"
    cell.write_text(netlist.cell_text(Sizing("dense6t", sizing.pullup_width, sizing.access_width,
                                             sizing.pulldown_width, sizing.length, sizing.pulldown_flavour,
                                             sizing.access_flavour), "tests/test_sweep_ci.py"))
    return cell


def bench_figures(sizing, folder, benches, corner="sf", temp=125):
    """The benches' figures of one sizing, on their fine sweeps."""
    cell = cell_file(sizing, folder)
    figures = {}
    for bench in benches:
        run_dir = folder / bench
        printed = spicerun.bench(bench, run_dir, corner, temp, schematic=cell)
        module = {"butterfly": butterfly, "write": write, "ncurve": ncurve}.get(bench)
        figures.update(module.post(run_dir) if module else printed)
    return figures


def ci_sizing(ci_lines, index):
    chosen = sorted({(line["pullup_width"], line["access_width"], line["pulldown_width"], line["length"],
                      line["pulldown_flavour"], line["access_flavour"]) for line in ci_lines})[index]
    return Sizing("x", *(float(value) for value in chosen[:4]), *chosen[4:])


@pytest.mark.parametrize("index", range(3))
def test_cut_forced_sweeps_meet_the_benches(ci_lines, tmp_path, index):
    sizing = ci_sizing(ci_lines, index)
    key = sweep.simulate.subcircuit(sizing)
    ours = line_of(ci_lines, key, "sf", 125.0)
    assert ours["status"] == "ok", ours["reason"]
    theirs = bench_figures(sizing, tmp_path, ("butterfly", "ncurve", "currents"))
    compare(ours, theirs, CUT_VOLTS, CUT_SHARES, f"{key} at sf and 125 C")


@pytest.mark.parametrize("index", range(3))
def test_cut_write_sweep_meets_the_bench(ci_lines, tmp_path, index):
    sizing = ci_sizing(ci_lines, index)
    key = sweep.simulate.subcircuit(sizing)
    ours = line_of(ci_lines, key, "sf", 125.0)
    assert ours["status"] == "ok", ours["reason"]
    theirs = bench_figures(sizing, tmp_path, ("write",))
    compare(ours, theirs, {"write_margin": CUT_VOLTS["write_margin"]}, {}, f"{key} at sf and 125 C")


FLIPPED_BACK_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss: with the gate edge in the junction perimeters, the write bench's own sweep "
                        "of this lvt cell alone at sf and -40 C has it flip at BL = 0.951 V and back at 0.950 V, so "
                        "coasize.post write stops with an error; the sweep's probe in the deck of two gives a margin")


def sizing_of(name):
    """The sizing of a subcircuit name of the sweep, cell_WPU_WPG_WPD_L_PD_PG in nm."""
    _, *sizes, pulldown, access = name.split("_")
    return Sizing("x", *(int(size) / 1000 for size in sizes), pulldown, access)


# cells found by running the default sweep, each in the write deck that the sweep gave it; the
# deck's first cell is the probed one
@pytest.mark.parametrize("deck", [
    pytest.param(("cell_420_700_1400_150_lvt_lvt", "cell_420_700_1400_150_svt_svt"), id="2mV-steps-flipped-7mV-early"),
    pytest.param(("cell_420_560_1230_150_lvt_lvt", "cell_420_560_1230_150_svt_svt"), id="flipped-and-back-in-two",
                 marks=FLIPPED_BACK_MISS),
    pytest.param(("cell_420_700_1400_150_lvt_lvt", "cell_420_560_895_150_svt_lvt", "cell_420_560_895_150_svt_svt",
                  "cell_420_700_1120_150_lvt_lvt", "cell_420_700_1120_150_svt_svt", "cell_420_700_1260_150_lvt_lvt",
                  "cell_420_700_1260_150_svt_svt", "cell_420_700_1400_150_svt_svt"), id="eight"),
])
def test_probed_write_margin_meets_the_bench(tmp_path, deck):
    condition = sweep.simulate.Condition("sf", "sf", -40.0, 1.8)
    sizings = [sizing_of(name) for name in deck]
    folder = tmp_path / "deck"
    result = sweep.simulate.run_deck(folder, sweep.simulate.deck_text(condition, sizings, "write"), "write")
    assert result["status"] == "done", result["message"]
    figures, failures = sweep.simulate.WriteDeck(folder, condition, len(sizings)).figures(0)
    assert not failures, failures
    theirs = bench_figures(sizings[0], tmp_path, ("write",), "sf", -40)
    compare(figures, theirs, {"write_margin": CUT_VOLTS["write_margin"]}, {}, "probed cell at sf and -40 C")


def single_drv(sizing, condition, folder):
    """The DRV of one sizing in a retention deck of its own, or the reason why it has none."""
    result = sweep.simulate.run_deck(folder, sweep.simulate.retention_deck_text(condition, [sizing]), "retention")
    assert result["status"] == "done", result["message"]
    figures, failures = sweep.simulate.RetentionDeck(folder, condition, 1).figures(0)
    return figures.get("drv"), failures.get("drv", "")


def test_drv_of_the_shared_decks_meets_one_candidate_decks(ci_lines, tmp_path):
    found = sweep.read(ROOT / "sweeps" / "ci.toml", root=ROOT)
    conditions = sweep.retention_conditions(found)
    assert len(conditions) == 3
    runs = [(condition, ci_sizing(ci_lines, index)) for condition in conditions for index in range(3)]
    alone = list(spicerun.POOL.map(
        lambda item: single_drv(item[1], item[0], tmp_path / f"{item[0].key}_{sweep.simulate.subcircuit(item[1])}"),
        runs))
    wrong = []
    for (condition, sizing), (drv, reason) in zip(runs, alone):
        key = sweep.simulate.subcircuit(sizing)
        line = line_of(ci_lines, key, condition.corner, condition.temp)
        shared = (float(line["drv"]) if line["drv"] else None,
                  line["reason"].removeprefix("drv: ") if line["status"] == "failed" else "")
        if shared != (drv, reason):
            wrong.append(f"{key} at {condition.corner} and {condition.temp:g} C: {shared} shared, "
                         f"{(drv, reason)} alone")
    assert not wrong, "; ".join(wrong)


# A scan of this cell on 1 mV steps at ss and -40 C lost the state at 41 mV and held from 42 mV
# (smaller lobe 0.10 mV there, 1.97 mV at 50 mV), the same with tenfold gmin, abstol and idle
# resistance. While the bisection's lower end sat at 50 mV it refused the cell.
def test_lvt_pulldown_at_ss_and_cold_has_a_drv(ci_lines):
    line = line_of(ci_lines, "cell_420_560_785_150_lvt_svt", "ss", -40.0)
    assert line["status"] == "ok", line["reason"]
    assert abs(float(line["drv"]) - 0.042) <= 1e-3
