import numpy as np
import pytest

from coasize import retention, simulate
from coasize.measure.wrdata import VectorFileError
from coasize.sizing import Sizing

CONDITION = simulate.Condition("sf", "sf", 125.0, 1.8)
DENSE6T = Sizing(name="dense6t", pullup_width=0.42, access_width=0.56, pulldown_width=1.12)


def sizings(count):
    return [Sizing(name="candidate", pullup_width=round(0.42 + 0.005 * index, 3), access_width=0.56,
                   pulldown_width=1.12) for index in range(count)]


def test_deck_refuses_no_candidate():
    with pytest.raises(simulate.SimulationError, match="1 to 64 candidates, not 0"):
        simulate.deck_text(CONDITION, [])


def test_deck_refuses_65_candidates():
    with pytest.raises(simulate.SimulationError, match="1 to 64 candidates, not 65"):
        simulate.deck_text(CONDITION, sizings(65))


def test_deck_holds_64_candidates():
    text = simulate.deck_text(CONDITION, sizings(64))
    assert text.count(".subckt ") == 64


def test_deck_refuses_a_repeated_sizing():
    again = Sizing(name="again", pullup_width=0.42, access_width=0.56, pulldown_width=1.12)
    with pytest.raises(simulate.SimulationError, match="same sizing twice"):
        simulate.deck_text(CONDITION, [DENSE6T, *sizings(3)[1:], again])


def test_deck_refuses_an_unknown_part():
    with pytest.raises(simulate.SimulationError, match="'read' is not one of forced, write, all"):
        simulate.deck_text(CONDITION, [DENSE6T], "read")


def test_subcircuit_names_differ_in_flavour_alone():
    names = {simulate.subcircuit(Sizing(name="candidate", pullup_width=0.42, access_width=0.56, pulldown_width=1.12,
                                        pulldown_flavour=pulldown, access_flavour=access))
             for pulldown in ("svt", "lvt") for access in ("svt", "lvt")}
    assert len(names) == 4
    assert simulate.subcircuit(DENSE6T) == "cell_420_560_1120_150_svt_svt"


def write_table(path, names, rows):
    lines = [" ".join(["scale", *names])]
    for row in range(rows):
        lines.append(" ".join(f"{0.001 * (row + column):.8e}" for column in range(len(names) + 1)))
    path.write_text("\n".join(lines) + "\n")


def forced_folder(folder, count):
    """Output files of a forced deck with the vectors and rows that the deck writes, not ngspice's figures."""
    folder.mkdir()
    points = simulate._forced_points()
    cells = range(count)
    both = [name for index in cells for name in (f"v(x{index}.q)", f"v(x{index}.qb)")]
    write_table(folder / "read_q.txt", [name for index in cells
                                        for name in (f"v(x{index}.q)", f"v(x{index}.qb)", f"i(eq{index})")], points)
    for name in ("read_qb.txt", "hold_qb.txt", "hold_q.txt"):
        write_table(folder / name, both, points)
    write_table(folder / "leakage.txt", [name for index in cells
                                         for name in (f"i(vsupply{index})", f"i(vbl{index})", f"i(vblb{index})",
                                                      f"v(x{index}.q)", f"v(x{index}.qb)")], 1)
    write_table(folder / "read_current.txt", [f"i(vbl{index})" for index in cells], 1)
    write_table(folder / "pullup_current.txt", [f"i(eq{index})" for index in cells], 1)
    return folder


def test_deck_reads_a_complete_folder(tmp_path):
    deck = simulate.Deck(forced_folder(tmp_path / "deck", 2), CONDITION, 2)
    assert len(deck.read_q["v(x1.q)"]) == simulate._forced_points()


def test_deck_refuses_a_short_sweep(tmp_path):
    folder = forced_folder(tmp_path / "deck", 2)
    path = folder / "hold_q.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(VectorFileError, match=f"hold_q.txt: {simulate._forced_points() - 1} rows"):
        simulate.Deck(folder, CONDITION, 2)


def test_deck_refuses_a_garbled_line(tmp_path):
    folder = forced_folder(tmp_path / "deck", 2)
    path = folder / "read_q.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-03", "x-03", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(VectorFileError, match="read_q.txt:6: not a number"):
        simulate.Deck(folder, CONDITION, 2)


def test_deck_refuses_a_truncated_line(tmp_path):
    folder = forced_folder(tmp_path / "deck", 2)
    path = folder / "read_qb.txt"
    path.write_text(path.read_text()[:-20] + "\n")
    with pytest.raises(VectorFileError, match="read_qb.txt:.*fields where the header has 5"):
        simulate.Deck(folder, CONDITION, 2)


def test_deck_refuses_fewer_cells_than_counted(tmp_path):
    folder = forced_folder(tmp_path / "deck", 1)
    with pytest.raises(VectorFileError, match="read_q.txt: columns are"):
        simulate.Deck(folder, CONDITION, 2)


def test_deck_refuses_a_missing_file(tmp_path):
    folder = forced_folder(tmp_path / "deck", 2)
    (folder / "pullup_current.txt").unlink()
    with pytest.raises(VectorFileError, match="pullup_current.txt: file not found"):
        simulate.Deck(folder, CONDITION, 2)


def write_folder(folder, coarse, window):
    names = ["v(bl0)", "v(x0.q)", "v(x0.qb)"]
    write_table(folder / "coarse0.txt", names, coarse)
    write_table(folder / "window0.txt", names, window)


def test_write_deck_refuses_a_short_sweep(tmp_path):
    coarse, window = simulate._coarse_points(CONDITION.vdd), simulate._window_points()
    write_folder(tmp_path, coarse, window)
    simulate.WriteDeck(tmp_path, CONDITION, 1)
    write_folder(tmp_path, coarse - 1, window)
    with pytest.raises(VectorFileError, match=f"coarse0.txt: {coarse - 1} rows, at least {coarse} needed"):
        simulate.WriteDeck(tmp_path, CONDITION, 1)
    write_folder(tmp_path, coarse, window - 1)
    with pytest.raises(VectorFileError, match=f"window0.txt: {window - 1} rows, at least {window} needed"):
        simulate.WriteDeck(tmp_path, CONDITION, 1)


def test_write_deck_refuses_a_long_sweep(tmp_path):
    coarse, window = simulate._coarse_points(CONDITION.vdd), simulate._window_points()
    write_folder(tmp_path, coarse + 1, window)
    with pytest.raises(VectorFileError, match=f"coarse0.txt: {coarse + 1} rows where the analysis has {coarse}"):
        simulate.WriteDeck(tmp_path, CONDITION, 1)


def leakage_row(folder, q, qb):
    """The leakage file of a one-cell forced folder with the given stored levels and 1 pA in each source."""
    (folder / "leakage.txt").write_text(
        "scale i(vsupply0) i(vbl0) i(vblb0) v(x0.q) v(x0.qb)\n"
        f"1.8 1e-12 1e-12 1e-12 {q} {qb}\n")


def test_leakage_in_the_stored_state_is_the_sum_of_the_sources(tmp_path):
    folder = forced_folder(tmp_path / "deck", 1)
    leakage_row(folder, 1.8, 0.0)
    figures, failures = simulate.Deck(folder, CONDITION, 1).figures(0)
    assert figures["leakage"] == pytest.approx(3.0)
    assert "leakage" not in failures


@pytest.mark.parametrize("q, qb", [(0.91, 0.9), (0.0, 1.8), (1.35, 0.46)])
def test_leakage_off_the_stored_state_fails(tmp_path, q, qb):
    folder = forced_folder(tmp_path / "deck", 1)
    leakage_row(folder, q, qb)
    figures, failures = simulate.Deck(folder, CONDITION, 1).figures(0)
    assert "leakage" not in figures
    assert "not the stored state q = 1" in failures["leakage"]


def write_sweeps(folder, coarse_flip, window_flip, window_falls=True):
    """Coarse and window files of one cell at 1.8 V that flips at the given bitlines, in the decks' columns."""
    vdd = CONDITION.vdd
    coarse = vdd + simulate.HELD_STEPS * simulate.COARSE_STEP - simulate.COARSE_STEP * np.arange(
        simulate._coarse_points(vdd))
    unflipped = coarse > coarse_flip + 1e-9
    last = coarse[unflipped][-1]
    window = last + simulate.HELD_STEPS * simulate.WRITE_STEP - simulate.WRITE_STEP * np.arange(
        simulate._window_points())
    if not window_falls:
        window[-1] = window[-2]
    for name, bitline, flip in (("coarse0.txt", coarse, coarse_flip), ("window0.txt", window, window_flip)):
        high = bitline > flip + 1e-9
        rows = [f"{value:.8e} {value:.8e} {1.7 if up else 0.1:.8e} {0.1 if up else 1.7:.8e}"
                for value, up in zip(bitline, high)]
        (folder / name).write_text("\n".join(["v-sweep v(bl0) v(x0.q) v(x0.qb)", *rows]) + "\n")


def test_write_margin_comes_from_the_window(tmp_path):
    write_sweeps(tmp_path, coarse_flip=0.80, window_flip=0.785)
    assert simulate.WriteDeck(tmp_path, CONDITION, 1).figures(0) == ({"write_margin": pytest.approx(0.785)}, {})


def test_write_margin_of_a_window_that_flips_above_the_coarse_flip(tmp_path):
    write_sweeps(tmp_path, coarse_flip=0.80, window_flip=0.806)
    assert simulate.WriteDeck(tmp_path, CONDITION, 1).figures(0) == ({"write_margin": pytest.approx(0.806)}, {})


def test_window_that_ends_before_the_flip_fails(tmp_path):
    write_sweeps(tmp_path, coarse_flip=0.80, window_flip=0.70)
    figures, failures = simulate.WriteDeck(tmp_path, CONDITION, 1).figures(0)
    assert "write_margin" not in figures
    assert "has not flipped at BL = 0.75 V, the end of the write window" in failures["write_margin"]


def test_window_that_flips_at_its_last_point_is_measured(tmp_path):
    write_sweeps(tmp_path, coarse_flip=0.80, window_flip=0.7505)
    assert simulate.WriteDeck(tmp_path, CONDITION, 1).figures(0) == ({"write_margin": pytest.approx(0.75)}, {})


def test_window_that_does_not_fall_fails(tmp_path):
    write_sweeps(tmp_path, coarse_flip=0.80, window_flip=0.785, window_falls=False)
    figures, failures = simulate.WriteDeck(tmp_path, CONDITION, 1).figures(0)
    assert "does not fall at every point" in failures["write_margin"]


def test_cell_that_never_flips_fails(tmp_path):
    write_sweeps(tmp_path, coarse_flip=-1.0, window_flip=-1.0)
    figures, failures = simulate.WriteDeck(tmp_path, CONDITION, 1).figures(0)
    assert "never flips" in failures["write_margin"]


def retention_deck(count=3):
    return simulate.retention_deck_text(simulate.Condition("ss", "ss", -40.0, 1.8), sizings(count))


def test_retention_deck_gives_each_cell_a_supply_of_its_own():
    lines = retention_deck(3).splitlines()
    assert [line for line in lines if line.startswith("vsupply")] == [
        f"vsupply{index} supply{index} 0 0.6" for index in range(3)]
    assert [line for line in lines if line.startswith("x")] == [
        f"x{index} supply{index} supply{index} wl supply{index} 0 supply{index} 0 {simulate.subcircuit(sizing)}"
        for index, sizing in enumerate(sizings(3))]
    assert [line for line in lines if line.startswith("bforce")] == [
        f"bforce{index} force{index} 0 v=v(fraction)*v(supply{index})" for index in range(3)]


def test_retention_deck_has_one_fraction_source_and_the_wordline_at_0():
    lines = retention_deck(3).splitlines()
    assert [line for line in lines if line.startswith("v") and not line.startswith("vsupply")] == [
        "vwordline wl 0 0", "vfraction fraction 0 0"]


def test_retention_deck_forces_q_and_idles_qb():
    lines = retention_deck(2).splitlines()
    assert [line for line in lines if line.startswith("rq")] == [
        "rq0 force0 x0.q 0.001", "rqb0 force0 x0.qb 1e+18", "rq1 force1 x1.q 0.001", "rqb1 force1 x1.qb 1e+18"]


def test_retention_deck_options_and_models():
    text = retention_deck(1)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".option")] == [".option gmin=1e-18 abstol=1e-18"]
    assert "reltol" not in text and "itl" not in text
    models = simulate.models("ss")
    start = lines.index(models[0])
    assert lines[start:start + len(models)] == models
    assert ".temp -40" in lines
    assert "set num_threads=1" in lines
    assert text.count(".subckt ") == 1


def test_retention_deck_names_the_bisection_it_was_run_for():
    assert "* bisected from 20 mV to 600 mV in steps down to 1 mV, 401 points from -0.05 to 1.05 of the supply" \
        in retention_deck(1)


def test_retention_cells_name_the_deck_sources():
    text = retention_deck(2)
    for index, cell in enumerate(simulate.retention_cells(2)):
        assert (cell.supply, cell.forcing_q, cell.forcing_qb, cell.q, cell.qb) == (
            f"vsupply{index}", f"rq{index}", f"rqb{index}", f"v(x{index}.q)", f"v(x{index}.qb)")
        for name in (cell.supply, cell.forcing_q, cell.forcing_qb):
            assert f"\n{name} " in text


@pytest.mark.parametrize("count, message", [(0, "1 to 64 candidates, not 0"), (65, "1 to 64 candidates, not 65")])
def test_retention_deck_refuses_a_count(count, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.retention_deck_text(CONDITION, sizings(count))


def test_retention_deck_refuses_a_repeated_sizing():
    with pytest.raises(simulate.SimulationError, match="same sizing twice"):
        simulate.retention_deck_text(CONDITION, [DENSE6T, DENSE6T])


def bisected_folder(folder, rows, steps):
    """A finished retention deck's table and steps files, written as run_retention writes them."""
    folder.mkdir(exist_ok=True)
    (folder / simulate.BISECTIONS).write_text("\n".join(["cell,drv,reason", *rows]) + "\n")
    for index, cell_steps in enumerate(steps):
        retention.write_steps(folder / simulate.steps_file(index), cell_steps)
    return folder


def held_steps(drv_mv):
    """The steps of a bisection that ended at drv_mv: closed 1 mV below, open at it and at 600 mV."""
    return [retention.Step(0.05, 1), retention.Step((drv_mv - 1) / 1000, 1),
            retention.Step(drv_mv / 1000, 3, (1e-4, 2e-4)), retention.Step(0.6, 3, (0.2, 0.2))]


def test_retention_deck_gives_each_drv_from_its_steps(tmp_path):
    folder = bisected_folder(tmp_path / "deck", ["0,0.084,", "1,0.392,"], [held_steps(84), held_steps(392)])
    deck = simulate.RetentionDeck(folder, CONDITION, 2)
    assert deck.figures(0) == ({"drv": pytest.approx(0.084)}, {})
    assert deck.figures(1) == ({"drv": pytest.approx(0.392)}, {})


def test_retention_deck_cell_whose_bisection_failed_fails_alone(tmp_path):
    folder = bisected_folder(tmp_path / "deck", ['0,,"the cell has lost its state at 600 mV, the upper end"',
                                                 "1,0.084,"], [[retention.Step(0.6, 1)], held_steps(84)])
    deck = simulate.RetentionDeck(folder, CONDITION, 2)
    assert deck.figures(0) == ({}, {"drv": "the cell has lost its state at 600 mV, the upper end"})
    assert deck.figures(1) == ({"drv": pytest.approx(0.084)}, {})


def test_retention_deck_with_a_missing_steps_file_fails_that_cell(tmp_path):
    folder = bisected_folder(tmp_path / "deck", ["0,0.084,", "1,0.085,"], [held_steps(84), held_steps(85)])
    (folder / simulate.steps_file(0)).unlink()
    deck = simulate.RetentionDeck(folder, CONDITION, 2)
    figures, failures = deck.figures(0)
    assert figures == {} and "steps0.csv: file not found" in failures["drv"]
    assert deck.figures(1) == ({"drv": pytest.approx(0.085)}, {})


def test_retention_deck_whose_steps_give_another_drv_fails_that_cell(tmp_path):
    folder = bisected_folder(tmp_path / "deck", ["0,0.085,"], [held_steps(84)])
    assert simulate.RetentionDeck(folder, CONDITION, 1).figures(0) == (
        {}, {"drv": "the steps give a DRV of 0.084 V, the bisection 0.085 V"})


def test_retention_deck_with_a_garbled_steps_file_fails_that_cell(tmp_path):
    folder = bisected_folder(tmp_path / "deck", ["0,0.084,"], [held_steps(84)])
    path = folder / simulate.steps_file(0)
    path.write_text(path.read_text().replace("0.0840,3", "0.0840,x"))
    figures, failures = simulate.RetentionDeck(folder, CONDITION, 1).figures(0)
    assert figures == {} and "not a number" in failures["drv"]


@pytest.mark.parametrize("rows, message", [
    (None, "drv.csv: file not found"),
    (["cell,drv"], "the header is"),
    (["cell,drv,reason", "0,0.084,"], "1 cells where the deck holds 2"),
    (["cell,drv,reason", "0,0.084,", "2,0.085,"], "is not the line of cell 1"),
    (["cell,drv,reason", "0,0.084,", "1,,"], "either a DRV or a reason"),
    (["cell,drv,reason", "0,0.084,", "1,0.085,lost"], "either a DRV or a reason"),
    (["cell,drv,reason", "0,0.084,", "1,0.o85,"], "not a number in '0.o85'"),
])
def test_retention_deck_refuses_a_missing_or_garbled_table(tmp_path, rows, message):
    folder = bisected_folder(tmp_path / "deck", [], [held_steps(84), held_steps(85)])
    if rows is None:
        (folder / simulate.BISECTIONS).unlink()
    else:
        (folder / simulate.BISECTIONS).write_text("\n".join(rows) + "\n")
    with pytest.raises(retention.RetentionError, match=message):
        simulate.RetentionDeck(folder, CONDITION, 2)


def test_retention_deck_reads_the_cells_it_names(tmp_path):
    folder = bisected_folder(tmp_path / "deck", ["3,0.084,", "7,0.392,"], [])
    retention.write_steps(folder / simulate.steps_file(3), held_steps(84))
    retention.write_steps(folder / simulate.steps_file(7), held_steps(392))
    deck = simulate.RetentionDeck(folder, CONDITION, 0, [3, 7])
    assert deck.figures(3) == ({"drv": pytest.approx(0.084)}, {})
    assert deck.figures(7) == ({"drv": pytest.approx(0.392)}, {})
    with pytest.raises(retention.RetentionError, match="is not the line of cell 2"):
        simulate.RetentionDeck(folder, CONDITION, 0, [2, 7])


def test_write_deck_reads_the_cells_it_names(tmp_path):
    write_sweeps(tmp_path, coarse_flip=0.80, window_flip=0.785)
    for name in ("coarse0.txt", "window0.txt"):
        text = (tmp_path / name).read_text().replace("v(bl0) v(x0.q) v(x0.qb)", "v(bl5) v(x5.q) v(x5.qb)")
        (tmp_path / name.replace("0", "5")).write_text(text)
        (tmp_path / name).unlink()
    assert simulate.WriteDeck(tmp_path, CONDITION, 0, [5]).figures(5) == ({"write_margin": pytest.approx(0.785)}, {})
    with pytest.raises(VectorFileError, match="coarse0.txt: file not found"):
        simulate.WriteDeck(tmp_path, CONDITION, 1)


def current_folder(folder, indices, values):
    folder.mkdir()
    (folder / "read_current.txt").write_text(
        " ".join(["scale", *(f"i(vbl{index})" for index in indices)]) + "\n" +
        " ".join(["0", *values]) + "\n")
    return folder


def test_mismatch_deck_gives_each_sample_its_read_current_in_uA(tmp_path):
    deck = simulate.MismatchDeck(current_folder(tmp_path / "deck", [2, 4], ["1.25e-4", "1.5e-4"]), CONDITION,
                                 "current", [2, 4])
    assert deck.value(2) == (pytest.approx(125.0), "")
    assert deck.value(4) == (pytest.approx(150.0), "")
    with pytest.raises(simulate.SimulationError, match="sample 3 did not run"):
        deck.value(3)


@pytest.mark.parametrize("indices, values, message", [
    ([2], ["1.25e-4"], "columns are"),
    ([2, 4], ["1.25e-4", "1.5o-4"], "not a number"),
    ([2, 4], ["1.25e-4"], "fields where the header has 3"),
])
def test_mismatch_deck_refuses_a_garbled_output(tmp_path, indices, values, message):
    folder = current_folder(tmp_path / "deck", indices, values)
    with pytest.raises(VectorFileError, match=message):
        simulate.MismatchDeck(folder, CONDITION, "current", [2, 4])


def test_mismatch_deck_refuses_an_unknown_part(tmp_path):
    with pytest.raises(simulate.SimulationError, match="'forced' is not one of"):
        simulate.MismatchDeck(tmp_path, CONDITION, "forced", [0])


def test_mismatch_models_turn_mismatch_on_once():
    lines = simulate.mismatch_models("sf")
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert [line for line in lines if "MC_MM_SWITCH" in line] == [".param MC_MM_SWITCH=1"]
    assert lines[1:] == simulate.models("sf")[1:]


@pytest.mark.parametrize("section", [[".include nokit.spice"],
                                     [".param MC_MM_SWITCH=0", ".param mc_mm_switch=0", ".include nokit.spice"]])
def test_mismatch_models_refuse_a_section_without_one_switch(monkeypatch, section):
    monkeypatch.setattr(simulate, "models", lambda process: list(section))
    with pytest.raises(simulate.SimulationError, match=f"sets MC_MM_SWITCH=0 {len(section) - 1} times, not once"):
        simulate.mismatch_models("sf")
