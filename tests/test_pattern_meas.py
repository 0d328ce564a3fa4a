import re

import pytest

import spicerun
from coasize import netlist, pattern, sizing
from coasize.measure import pattern as measure

ROWS, COLUMNS = 1, 2
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def meas_lines(operations):
    """ngspice's own measure of each read and write time, from the wordline's rise to the same level."""
    lines = ["let split0 = v(bl0)-v(blb0)", "let state0 = v(xdut.xbit_0_0.q)-v(xdut.xbit_0_0.qb)"]
    state = None
    for index, operation in enumerate(operations):
        start = index * pattern.SLOT
        trigger = f"trig v(select0) val=0.5 rise=1 td={start}n"
        bit = operation.bits[0]
        if operation.kind == "read":
            level = pattern.SENSE_OFFSET if bit else -pattern.SENSE_OFFSET
            edge = "rise" if bit else "fall"
            lines.append(f"meas tran read_{index} {trigger} targ split0 val={level} {edge}=1 td={start}n")
        elif state is not None and state != bit:
            edge = "rise" if bit else "fall"
            lines.append(f"meas tran write_{index} {trigger} targ state0 val=0 {edge}=1 td={start}n")
        if operation.kind == "write":
            state = bit
    return lines


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("meas")
    design = sizing.load(spicerun.SIZING)
    tile = folder / "tile.spice"
    tile.write_text(netlist.tile_text(design, "tests/test_pattern_meas.py", ROWS, COLUMNS))
    operations = pattern.sequence(ROWS, COLUMNS)
    text = pattern.deck("dense6t", ROWS, COLUMNS, "tests/test_pattern_meas.py")
    title, body = text.split("\n", 1)
    body = body.replace(".endc", "\n".join(meas_lines(operations)) + "\n.endc")
    text = f"{title}\n.include {spicerun.SCHEMATIC}\n{body}"
    spicerun.run(text, folder, "ss", -40, schematic=tile)
    return folder, operations


def measured(folder):
    found = {}
    for path in folder.glob("*.log"):
        for name, value in PRINTED.findall(path.read_text()):
            if name.startswith(("read_", "write_")):
                found[name] = float(value) * 1e9
    return found


def test_read_times_agree_with_ngspice_meas(run):
    folder, operations = run
    found = measured(folder)
    indices = [index for index, operation in enumerate(operations) if operation.kind == "read"]
    ours = measure.read_times(measure.read(folder))
    assert len(ours) == len(indices) * COLUMNS
    # column 0 comes first in each read
    for index, time in zip(indices, ours[::COLUMNS]):
        reference = found[f"read_{index}"]
        assert time == pytest.approx(reference, abs=0.002), f"read in slot {index}"


def test_write_times_agree_with_ngspice_meas(run):
    folder, operations = run
    found = measured(folder)
    flips = [flip for flip in measure.write_flips(measure.read(folder)) if flip[2] == 0]
    compared = 0
    for index, _, _, time in flips:
        name = f"write_{index}"
        if name in found:
            assert time == pytest.approx(found[name], abs=0.002), f"write in slot {index}"
            compared += 1
    assert compared >= 3
