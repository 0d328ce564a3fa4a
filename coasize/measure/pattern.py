import re
from pathlib import Path

import numpy as np

from coasize import pattern
from coasize.measure import wrdata

LINES = "pattern_lines.txt"
STATES = "pattern_states.txt"
BITLINES = "pattern_bitlines.txt"


class PatternError(ValueError):
    pass


def _names(rows, columns):
    selects = [f"v(select{row})" for row in range(rows)]
    splits = [f"v(bl{column})-v(blb{column})" for column in range(columns)]
    states = [f"v(xdut.xbit_{row}_{column}.q)-v(xdut.xbit_{row}_{column}.qb)"
              for row in range(rows) for column in range(columns)]
    return selects, splits, states


def _schematic_name(name):
    # signoff names a net of the extracted tile xbit_0_0_q where the schematic has xbit_0_0.q
    return re.sub(r"(xbit_\d+_\d+)_(qb?)\)", r"\1.\2)", name)


def _shape(header):
    rows = sum(name.startswith("v(select") for name in header)
    columns = sum(name.startswith("v(bl") for name in header)
    if rows < 1 or columns < 1:
        raise PatternError(f"{LINES}: no wordline or bitline columns in {header}")
    return rows, columns


def read(run_dir):
    """Time in ns, wordline selects, bitline splits and cell states of one run, with the sequence it ran."""
    run_dir = Path(run_dir)
    lines = wrdata.read(run_dir / LINES, scale=True)
    rows, columns = _shape([name for name in lines if name != "time"])
    selects, splits, states = _names(rows, columns)
    if list(lines) != selects + splits + ["time"]:
        raise PatternError(f"{run_dir / LINES}: columns are {list(lines)}, expected {selects + splits}")
    cells = wrdata.read(run_dir / STATES)
    if [_schematic_name(name) for name in cells] != states:
        raise PatternError(f"{run_dir / STATES}: columns are {list(cells)[:3]} and on, expected {states[:3]} "
                           f"and on, {len(states)} in all")
    cells = {_schematic_name(name): values for name, values in cells.items()}
    return {
        "rows": rows,
        "columns": columns,
        "time": lines["time"] * 1e9,
        "selects": np.array([lines[name] for name in selects]),
        "splits": np.array([lines[name] for name in splits]),
        "states": np.array([cells[name] for name in states]).reshape(rows, columns, -1),
        "operations": pattern.sequence(rows, columns),
    }


def _at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise PatternError(f"{moment} ns lies outside the run, {time[0]} to {time[-1]} ns")
    return float(np.interp(moment, time, values))


def _reached(time, values, start, stop, level):
    """First time in ns after start at which values reach level, upward, or None before stop."""
    window = (time >= start) & (time <= stop)
    found = np.nonzero(window & (values >= level))[0]
    if len(found) == 0:
        return None
    index = found[0]
    if index == 0 or values[index - 1] >= level:
        return float(time[index])
    before, after = values[index - 1], values[index]
    crossing = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    return float(max(crossing, start))


def check_schedule(run):
    """Each wordline is high in the middle of its own slots and low in every other."""
    time, selects = run["time"], run["selects"]
    for index, operation in enumerate(run["operations"]):
        middle = operation.start(index) + (pattern.WORDLINE_ON + pattern.WORDLINE_OFF) / 2
        for row in range(run["rows"]):
            high = _at(time, selects[row], middle) > 0.5
            if high != (row == operation.row):
                raise PatternError(f"wordline {row} is {'high' if high else 'low'} at {middle:.4f} ns, in the "
                                   f"{operation.kind} of row {operation.row}, against the sequence")


def wordline_middle(index):
    return index * pattern.SLOT + pattern.WORDLINE_ON + pattern.EDGE / 2


def reads(run):
    """(operation index, row, column, written bit, split at sense time in V) of every cell read."""
    found = []
    for index, operation in enumerate(run["operations"]):
        if operation.kind != "read":
            continue
        moment = wordline_middle(index) + pattern.SENSE_DELAY
        for column, bit in enumerate(operation.bits):
            found.append((index, operation.row, column, bit, _at(run["time"], run["splits"][column], moment)))
    return found


def wrong(bit, split):
    """A read is right only with the written sign and at least the sense offset."""
    return (split if bit else -split) < pattern.SENSE_OFFSET


def wordline_rise(index):
    return index * pattern.SLOT + pattern.WORDLINE_ON


def read_times(run):
    """ns from the wordline's middle until the split reaches the sense offset, None where it never does.

    The search opens where the wordline starts to rise, so a bitline that moves before the wordline
    is half way up gives a negative time.
    """
    times = []
    for index, _, column, bit, _ in reads(run):
        signed = run["splits"][column] if bit else -run["splits"][column]
        reached = _reached(run["time"], signed, wordline_rise(index), index * pattern.SLOT + pattern.WORDLINE_OFF,
                           pattern.SENSE_OFFSET)
        times.append(None if reached is None else reached - wordline_middle(index))
    return times


def write_times(run):
    """ns from the wordline's middle until each cell that a write flips crosses over, None where it never does."""
    return [time for _, _, _, time in write_flips(run)]


def write_flips(run):
    """(operation index, row, column, ns to cross over or None) of each cell that a write flips."""
    flips = []
    for index, operation in enumerate(run["operations"]):
        if operation.kind != "write":
            continue
        rise = wordline_rise(index)
        for column, bit in enumerate(operation.bits):
            state = run["states"][operation.row, column]
            signed = state if bit else -state
            if _at(run["time"], signed, rise) > 0:
                continue
            reached = _reached(run["time"], signed, rise, index * pattern.SLOT + pattern.WORDLINE_OFF, 0.0)
            flips.append((index, operation.row, column, None if reached is None else reached - wordline_middle(index)))
    return flips


def phase_ends(run):
    """Index of the last operation of each phase, with the phase's name."""
    operations = run["operations"]
    return [(index, operation.phase) for index, operation in enumerate(operations)
            if index == len(operations) - 1 or operations[index + 1].phase != operation.phase]


def state_errors(run):
    """(phase, row, column) of each cell whose q - qb at the end of a phase disagrees with what was written."""
    expected = {}
    found = []
    ends = dict(phase_ends(run))
    for index, operation in enumerate(run["operations"]):
        if operation.kind == "write":
            for column, bit in enumerate(operation.bits):
                expected[(operation.row, column)] = bit
        if index in ends:
            moment = (index + 1) * pattern.SLOT - pattern.EDGE
            for (row, column), bit in sorted(expected.items()):
                state = _at(run["time"], run["states"][row, column], moment)
                if (state > 0) != bool(bit):
                    found.append((ends[index], row, column))
    return found


def post(run_dir):
    run = read(run_dir)
    check_schedule(run)
    found = reads(run)
    figures = {
        "errors": sum(wrong(bit, split) for _, _, _, bit, split in found),
        "least_split": min((split if bit else -split) for _, _, _, bit, split in found),
    }
    times = read_times(run)
    if None not in times:
        figures["slowest_read"] = max(times)
    times = write_times(run)
    if times and None not in times:
        figures["slowest_write"] = max(times)
    return figures


def bitlines(run_dir, rows, columns):
    """Time in ns and the wordline and bitline voltages of one run, for the datasheet's plot."""
    names = [f"v(wl{row})" for row in range(rows)] + [name for column in range(columns)
                                                         for name in (f"v(bl{column})", f"v(blb{column})")]
    found = wrdata.read(Path(run_dir) / BITLINES, names, scale=True)
    found["time"] = found["time"] * 1e9
    return found
