import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coasize import pattern
from coasize.measure import pattern as measure
from coasize.measure.wrdata import VectorFileError
from spicerun import ROOT, SCHEMATIC, finish, start

DECK = ROOT / "benches" / "dense6t" / "pattern.sp"
TILE = ROOT / "cells" / "dense6t" / "dense6t_tile8x8.spice"
TIED = ROOT / "tests" / "cases" / "pattern" / "dense6t_tile8x8_wordline_3_5_tied.spice"
PHASES = ["checkerboard", "inverse", "march up", "march down"]
SHAPES = [(8, 8), (1, 1), (2, 2), (3, 2)]

# synthetic runs
HELD = 1.8
SPLIT = 0.3
RAMP = 0.1
CROSSING = 0.2
UNDER = 1e-6


def test_sequence_of_the_8x8_tile_has_64_operations():
    assert len(pattern.sequence(8, 8)) == 64


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_every_cell_is_written_and_read_in_both_states(rows, columns):
    written, read = {}, {}
    for operation in pattern.sequence(rows, columns):
        found = written if operation.kind == "write" else read
        for column, bit in enumerate(operation.bits):
            found.setdefault((operation.row, column), set()).add(bit)

    cells = {(row, column) for row in range(rows) for column in range(columns)}
    assert set(written) == cells and set(read) == cells
    assert all(bits == {0, 1} for bits in written.values())
    assert all(bits == {0, 1} for bits in read.values())


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_each_read_reads_the_last_write_of_its_row(rows, columns):
    last = {}
    for index, operation in enumerate(pattern.sequence(rows, columns)):
        assert len(operation.bits) == columns
        if operation.kind == "write":
            last[operation.row] = operation.bits
        else:
            assert operation.kind == "read"
            assert operation.bits == last.get(operation.row), f"read {index} of row {operation.row}"


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_phases_come_in_order(rows, columns):
    phases = [operation.phase for operation in pattern.sequence(rows, columns)]
    order = [phase for index, phase in enumerate(phases) if index == 0 or phases[index - 1] != phase]
    assert order == PHASES


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_march_up_ascends_and_march_down_descends(rows, columns):
    operations = pattern.sequence(rows, columns)
    up = [(operation.kind, operation.row) for operation in operations if operation.phase == "march up"]
    down = [(operation.kind, operation.row) for operation in operations if operation.phase == "march down"]

    assert up == [(kind, row) for row in range(rows) for kind in ("write", "read")]
    assert down == [(kind, row) for row in reversed(range(rows)) for kind in ("write", "read")]


def test_checkerboard_writes_neighbours_apart():
    for phase in ("checkerboard", "inverse"):
        bits = [operation.bits for operation in pattern.sequence(8, 8)
                if operation.phase == phase and operation.kind == "write"]
        board = np.array(bits)
        assert board.shape == (8, 8)
        assert np.all(board[1:] != board[:-1]) and np.all(board[:, 1:] != board[:, :-1])
    assert pattern.checkerboard(0, 4) == (0, 1, 0, 1)
    assert pattern.checkerboard(0, 4, inverse=True) == (1, 0, 1, 0)


def test_reads_of_gives_4_for_every_row():
    operations = pattern.sequence(8, 8)
    assert [pattern.reads_of(operations, row) for row in range(8)] == [4] * 8
    assert pattern.reads_of(operations, 8) == 0


def test_phase_ends_of_the_8x8_sequence():
    run = {"operations": pattern.sequence(8, 8)}
    assert measure.phase_ends(run) == [(15, "checkerboard"), (31, "inverse"), (47, "march up"), (63, "march down")]


# the committed deck

def test_committed_deck_is_the_written_one():
    assert DECK.read_text() == pattern.deck("dense6t", 8, 8, "benches/dense6t/pattern.sp")


def test_committed_deck_leaves_models_and_cells_to_signoff():
    lines = DECK.read_text().splitlines()

    assert lines[0] == "dense6t pattern test, write and read of the 8x8 tile"
    assert [line.strip() for line in lines].count("set num_threads=1") == 1
    assert not [line for line in lines if line.strip().lower().startswith((".include", ".lib"))]
    assert f"tran 10p {64 * pattern.SLOT:g}n" in lines


def test_committed_deck_states_the_sense_time_and_offset():
    comments = " ".join(line.lstrip("* ") for line in DECK.read_text().splitlines() if line.startswith("*"))
    delay = re.search(r"(\S+) ns after the wordline is half way up", comments)
    offset = re.search(r"(\S+) mV as a wrong read", comments)

    assert delay and float(delay[1]) == pattern.SENSE_DELAY
    assert offset and float(offset[1]) / 1000 == pattern.SENSE_OFFSET


def deck_sources():
    """Each PWL source of the committed deck, by node, as (time in ns, value) points."""
    sources = {}
    for line in DECK.read_text().splitlines():
        match = re.fullmatch(r"v\w+ (\w+) 0 pwl\((.*)\)", line)
        if match:
            fields = match[2].split()
            assert all(field.endswith("n") for field in fields[::2]), line[:60]
            sources[match[1]] = [(float(time[:-1]), float(value)) for time, value in zip(fields[::2], fields[1::2])]
    return sources


def test_deck_has_the_sources_of_every_line():
    sources = deck_sources()
    expected = {f"select{row}" for row in range(8)}
    expected |= {f"{kind}_{line}{column}" for kind in ("precharge", "drive") for line in ("bl", "blb")
                 for column in range(8)}
    assert set(sources) == expected


def test_deck_time_points_increase():
    for node, points in deck_sources().items():
        times = [time for time, _ in points]
        steps = np.diff(times)
        assert np.all(steps > 0), f"{node}: time points {times[int(np.argmin(steps))]} and on do not increase"


def test_deck_wordlines_are_half_way_up_where_the_post_measures_from():
    sources = deck_sources()
    late = []
    for index, operation in enumerate(pattern.sequence(8, 8)):
        times, values = zip(*sources[f"select{operation.row}"])
        middle = measure.wordline_middle(index)
        if abs(np.interp(middle, times, values) - 0.5) > 1e-9:
            late.append(index)
    assert late == []


# synthetic runs of an ideal tile

def ideal(rows, columns, splits=None, ramps=None, crossings=None, stray=None, missing=None):
    """A run of the sequence on an ideal tile, in the form measure.read returns.

    splits maps (operation index, column) of a read to the split it reaches in the sense of its bit,
    and ramps to the ns it takes to get there from the wordline's middle. crossings maps (operation
    index, column) of a write to the ns that the flipped cell takes to cross over, None for one that
    never does. stray (row, index) raises a row's wordline in the slot of an operation, missing
    leaves an operation's wordline low. Each waveform is straight between its knots, and the run's
    time holds every knot, so np.interp reads them exactly.
    """
    splits, ramps, crossings = splits or {}, ramps or {}, crossings or {}
    operations = pattern.sequence(rows, columns)
    end = len(operations) * pattern.SLOT

    slots = [[index for index, operation in enumerate(operations) if operation.row == row and index != missing]
             for row in range(rows)]
    if stray:
        slots[stray[0]] = sorted(slots[stray[0]] + [stray[1]])
    selects = []
    for indices in slots:
        knots = [(0.0, 0.0)]
        for index in indices:
            start = index * pattern.SLOT
            knots += [(start + pattern.WORDLINE_ON, 0.0), (start + pattern.WORDLINE_ON + pattern.EDGE, 1.0),
                      (start + pattern.WORDLINE_OFF, 1.0), (start + pattern.WORDLINE_OFF + pattern.EDGE, 0.0)]
        selects.append(knots)

    bitlines = [[(0.0, 0.0)] for _ in range(columns)]
    states = {(row, column): [(0.0, HELD)] for row in range(rows) for column in range(columns)}
    for index, operation in enumerate(operations):
        start, middle = index * pattern.SLOT, measure.wordline_middle(index)
        for column, bit in enumerate(operation.bits):
            sign = 1 if bit else -1
            if operation.kind == "read":
                split = sign * splits.get((index, column), SPLIT)
                bitlines[column] += [(middle, 0.0), (middle + ramps.get((index, column), RAMP), split),
                                     (start + pattern.WORDLINE_OFF, split), (start + pattern.RELEASE, 0.0)]
                continue
            knots = states[(operation.row, column)]
            crossing = crossings.get((index, column), CROSSING)
            if knots[-1][1] * sign < 0 and crossing is not None:
                knots += [(middle, -sign * HELD), (middle + 2 * crossing, sign * HELD)]

    every = [selects, bitlines, list(states.values())]
    time = np.unique(np.round([0.0, end] + [moment for group in every for knots in group for moment, _ in knots], 9))

    def sampled(knots):
        moments, values = zip(*knots)
        return np.interp(time, moments, values)

    return {
        "rows": rows,
        "columns": columns,
        "time": time,
        "selects": np.array([sampled(knots) for knots in selects]),
        "splits": np.array([sampled(knots) for knots in bitlines]),
        "states": np.array([sampled(knots) for knots in states.values()]).reshape(rows, columns, -1),
        "operations": operations,
    }


def write_vectors(path, names, time, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames, time in seconds."""
    lines = [" " + " ".join(["time", *names])]
    for row in zip(time * 1e-9, *columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def save(folder, run, extracted=False):
    rows, columns = run["rows"], run["columns"]
    separator = "_" if extracted else "."
    selects = [f"v(select{row})" for row in range(rows)]
    splits = [f"v(bl{column})-v(blb{column})" for column in range(columns)]
    states = [f"v(xdut.xbit_{row}_{column}{separator}q)-v(xdut.xbit_{row}_{column}{separator}qb)"
              for row in range(rows) for column in range(columns)]
    folder.mkdir(parents=True, exist_ok=True)
    write_vectors(folder / measure.LINES, selects + splits, run["time"], [*run["selects"], *run["splits"]])
    write_vectors(folder / measure.STATES, states, run["time"], run["states"].reshape(rows * columns, -1))
    return folder


def figures_of(folder, rows=1, columns=1, **changes):
    return measure.post(save(folder, ideal(rows, columns, **changes)))


def read_indices(rows, columns):
    return [index for index, operation in enumerate(pattern.sequence(rows, columns)) if operation.kind == "read"]


@pytest.mark.parametrize("bit, signed, is_wrong", [
    (1, pattern.SENSE_OFFSET, False),
    (1, pattern.SENSE_OFFSET - UNDER, True),
    (0, pattern.SENSE_OFFSET, False),
    (0, pattern.SENSE_OFFSET - UNDER, True),
    (1, -SPLIT, True),
    (0, -SPLIT, True),
])
def test_read_just_either_side_of_the_sense_offset(bit, signed, is_wrong):
    assert measure.wrong(bit, signed if bit else -signed) is is_wrong


@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("split, errors", [(pattern.SENSE_OFFSET, 0), (pattern.SENSE_OFFSET - UNDER, 2),
                                           (-SPLIT, 2)])
def test_post_counts_reads_under_the_offset_in_either_sense(tmp_path, bit, split, errors):
    operations = pattern.sequence(1, 1)
    chosen = {(index, 0): split for index in read_indices(1, 1) if operations[index].bits == (bit,)}
    assert len(chosen) == 2

    figures = figures_of(tmp_path, splits=chosen)

    assert figures["errors"] == errors
    assert figures["least_split"] == pytest.approx(split, abs=1e-12)


def test_ideal_run_of_the_8x8_shape_has_no_errors(tmp_path):
    run = ideal(8, 8)
    measure.check_schedule(run)

    assert measure.state_errors(run) == []
    assert measure.post(save(tmp_path, run)) == {
        "errors": 0,
        "least_split": SPLIT,
        "slowest_read": pytest.approx(RAMP * pattern.SENSE_OFFSET / SPLIT, abs=1e-9),
        "slowest_write": pytest.approx(CROSSING, abs=1e-9),
    }


def test_states_with_the_extracted_tiles_names_read_as_the_schematics(tmp_path):
    run = ideal(2, 2, crossings={(5, 1): None})
    schematic = measure.read(save(tmp_path / "schematic", run))
    extracted = measure.read(save(tmp_path / "extracted", run, extracted=True))

    assert np.array_equal(schematic["states"], extracted["states"])
    assert measure.state_errors(extracted) == [("inverse", 1, 1)]


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_least_split_is_the_least_in_either_order(tmp_path, first, second):
    reads = read_indices(1, 1)
    figures = figures_of(tmp_path, splits={(reads[0], 0): first, (reads[1], 0): second})
    assert figures["least_split"] == min(first, second)
    assert figures["errors"] == 0


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_slowest_read_is_the_greatest_in_either_order(tmp_path, first, second):
    reads = read_indices(1, 1)
    figures = figures_of(tmp_path, ramps={(reads[1], 0): first, (reads[2], 0): second})
    assert figures["slowest_read"] == pytest.approx(max(first, second) * pattern.SENSE_OFFSET / SPLIT, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_slowest_write_is_the_greatest_in_either_order(tmp_path, first, second):
    figures = figures_of(tmp_path, crossings={(0, 0): first, (2, 0): second})
    assert figures["slowest_write"] == pytest.approx(max(first, second), abs=1e-9)


def test_read_that_never_reaches_the_offset_has_no_read_time(tmp_path):
    reads = read_indices(1, 1)
    figures = figures_of(tmp_path, splits={(reads[1], 0): pattern.SENSE_OFFSET - UNDER})

    assert "slowest_read" not in figures
    assert figures["errors"] == 1
    assert "slowest_write" in figures


def test_write_that_never_crosses_has_no_write_time(tmp_path):
    figures = figures_of(tmp_path, crossings={(2, 0): None})

    assert "slowest_write" not in figures
    assert figures["errors"] == 0
    assert "slowest_read" in figures


def test_cell_left_unwritten_is_a_state_error_of_its_phase():
    run = ideal(2, 2, crossings={(5, 1): None})
    assert pattern.sequence(2, 2)[5].phase == "inverse" and pattern.sequence(2, 2)[5].row == 1
    assert measure.state_errors(run) == [("inverse", 1, 1)]


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"stray": (1, 0)}, r"wordline 1 is high at 0\.9000 ns, in the write of row 0"),
    ({"missing": 2}, r"wordline 0 is low at 4\.9000 ns, in the read of row 0"),
])
def test_wordline_outside_its_own_slots_fails_the_schedule(changes, message):
    run = ideal(2, 2, **changes)
    if message is None:
        measure.check_schedule(run)
    else:
        with pytest.raises(measure.PatternError, match=message):
            measure.check_schedule(run)


def garble(folder, name, change):
    path = folder / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def header_renamed(old, new):
    return lambda lines: [lines[0].replace(old, new), *lines[1:]]


def number_garbled(lines):
    fields = lines[5].split()
    fields[2] = "1.2.3e-01"
    return [*lines[:5], " ".join(fields), *lines[6:]]


@pytest.mark.parametrize("name, change, error, message", [
    (measure.STATES, None, VectorFileError, "pattern_states.txt: file not found"),
    (measure.LINES, None, VectorFileError, "pattern_lines.txt: file not found"),
    (measure.STATES, lambda lines: [], VectorFileError, "pattern_states.txt: file is empty"),
    (measure.LINES, lambda lines: [], VectorFileError, "pattern_lines.txt: file is empty"),
    (measure.STATES, number_garbled, VectorFileError, "not a number"),
    (measure.LINES, number_garbled, VectorFileError, "not a number"),
    (measure.STATES, header_renamed("xbit_1_0.qb", "xbit_1_0.q"), measure.PatternError, "pattern_states.txt: columns"),
    (measure.LINES, header_renamed("v(bl1)-v(blb1)", "v(bl1)"), measure.PatternError, "pattern_lines.txt: columns"),
    (measure.LINES, header_renamed("v(select1)", "v(wl1)"), measure.PatternError, "pattern_lines.txt: columns"),
    (measure.STATES, lambda lines: lines[:2], VectorFileError, "1 rows, at least 2 needed"),
])
def test_missing_or_garbled_file_fails_the_post(tmp_path, name, change, error, message):
    save(tmp_path, ideal(2, 2))
    if change is None:
        (tmp_path / name).unlink()
    else:
        garble(tmp_path, name, change)

    with pytest.raises(error, match=re.escape(message)):
        measure.post(tmp_path)
    assert issubclass(error, ValueError)


def post_command(run_dir):
    # signoff starts the post script from the project's root with the python3 on PATH,
    # which must be the virtual environment's
    venv_bin = Path(sys.executable).parent
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), PATH=f"{venv_bin}{os.pathsep}{os.environ.get('PATH', '')}")
    assert Path(shutil.which("python3", path=env["PATH"])).parent == venv_bin
    return subprocess.run(["python3", "-m", "coasize.post", "pattern"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def test_post_command_without_the_files_fails(tmp_path):
    result = post_command(tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("coasize.post pattern: ")
    assert "pattern_lines.txt: file not found" in result.stderr


# ngspice runs of the deck on the tile's schematic, and on a copy with one cell's wordline tied low

def with_cell(text):
    """The deck with the cell's schematic included after its title, as the tile instances the cell."""
    title, *body = text.splitlines()
    return "\n".join([title, f".include {SCHEMATIC}", *body])


@pytest.fixture(scope="module")
def started(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pattern")
    text = with_cell(DECK.read_text())
    return {name: start(text, folder / name, "tt", 27, schematic=tile)
            for name, tile in (("healthy", TILE), ("tied", TIED))}


@pytest.fixture(scope="module")
def healthy(started):
    finish(started["healthy"])
    return started["healthy"][1]


@pytest.fixture(scope="module")
def tied(started):
    finish(started["tied"])
    return started["tied"][1]


def test_schematic_tile_holds_the_pattern_at_each_phase_end(healthy):
    run = measure.read(healthy)
    assert (run["rows"], run["columns"]) == (8, 8)
    assert measure.state_errors(run) == []


def test_schematic_tile_reads_every_cell_right(healthy):
    run = measure.read(healthy)
    found = measure.reads(run)
    assert len(found) == 32 * 8
    against = [(index, row, column, split) for index, row, column, bit, split in found
               if (split if bit else -split) <= 0]
    assert against == []
    assert measure.post(healthy)["errors"] == 0


def test_post_command_prints_the_figures_of_the_schematic_run(healthy):
    result = post_command(healthy)
    assert result.returncode == 0, result.stderr

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = measure.post(healthy)
    assert list(printed) == ["errors", "least_split", "slowest_read", "slowest_write"]
    assert {name: float(value) for name, value in printed.items()} == {
        name: float(f"{value:.6g}") for name, value in expected.items()}


def test_case_tile_differs_from_the_tile_in_the_wordline_of_3_5():
    tile = [line for line in TILE.read_text().splitlines() if not line.startswith("*")]
    tied = [line for line in TIED.read_text().splitlines() if not line.startswith("*")]
    changed = [(old, new) for old, new in zip(tile, tied) if old != new]

    assert len(tile) == len(tied)
    assert changed == [("Xbit_3_5 BL5 BLB5 WL3 VDD VSS VDD VSS dense6t_cell",
                        "Xbit_3_5 BL5 BLB5 VSS VDD VSS VDD VSS dense6t_cell")]
    assert "deliberate test input" in TIED.read_text().splitlines()[0]


def test_cell_never_written_fails_each_of_its_reads(healthy, tied):
    run = measure.read(tied)
    wrong = {(row, column) for _, row, column, bit, split in measure.reads(run) if measure.wrong(bit, split)}

    assert measure.post(healthy)["errors"] == 0
    assert measure.post(tied)["errors"] == pattern.reads_of(pattern.sequence(8, 8), 3) == 4
    assert wrong == {(3, 5)}


def test_cell_never_written_is_the_only_wrong_state(tied):
    found = measure.state_errors(measure.read(tied))
    assert {(row, column) for _, row, column in found} == {(3, 5)}


# the second method as signoff runs the bench, on the tile schematic at one condition

@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH")
    out = tmp_path_factory.mktemp("signoff_pattern")
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    command = ["signoff", "sim", "signoff/dense6t.toml", "pattern", "--schematic", "--corner", "tt",
               "--at", "temp=27", "--samples", "0", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(command)} exited {done.returncode}: {done.stdout[-800:]}{done.stderr}"
    folders = [path.parent for path in out.rglob(measure.STATES)]
    assert len(folders) == 1, f"{len(folders)} run folders with {measure.STATES} under {out}"
    return folders[0], done.stdout


def test_signoff_sim_on_the_schematic_holds_every_cell_at_each_phase_end(signoff_run):
    folder, printed = signoff_run
    run = measure.read(folder)
    assert (run["rows"], run["columns"]) == (8, 8)
    assert measure.state_errors(run) == []
    assert re.search(r"\berrors=0\b", printed), printed[-800:]


def test_plot_of_the_schematic_run(healthy, tmp_path):
    from coasize import plot

    png = tmp_path / "pattern.png"
    assert plot.write_png("pattern", healthy, png) == png
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_the_bitlines_fails(healthy, tmp_path):
    from coasize import plot

    folder = tmp_path / "run"
    folder.mkdir()
    for name in (measure.LINES, measure.STATES):
        shutil.copy(healthy / name, folder / name)
    with pytest.raises(VectorFileError, match="file not found"):
        plot.write_png("pattern", folder, tmp_path / "pattern.png")
    assert not (tmp_path / "pattern.png").exists()
