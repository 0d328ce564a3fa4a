import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from coasize import netlist, sizing
from coasize.layout import build

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells" / "dense6t" / "sizing.toml"

# Magic writes areas and perimeters to four significant digits
ROUNDING = 5e-4

# the committed cell, the 0.42/0.56/1.12 svt cell and both mixed flavours, whose lvtn gaps move the gates
SIZINGS = {
    "committed": {},
    "svt": {"pullup_width": 0.42, "access_width": 0.56, "pulldown_width": 1.12,
            "pulldown_flavour": "svt", "access_flavour": "svt"},
    "lvt_pulldown": {"pullup_width": 0.5, "access_width": 0.555, "pulldown_width": 0.775,
                     "pulldown_flavour": "lvt", "access_flavour": "svt"},
    "lvt_access": {"pullup_width": 0.42, "access_width": 0.465, "pulldown_width": 0.835,
                   "pulldown_flavour": "svt", "access_flavour": "lvt"},
}


def junctions(text):
    """{(gate, body, model, width): {net: (area, perimeter)}} of each device line of a SPICE subcircuit."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        try:
            key = (gate, body, model, round(float(values["w"]), 4))
            nets = {drain: (float(values["ad"]), float(values["pd"])),
                    source: (float(values["as"]), float(values["ps"]))}
        except (KeyError, ValueError) as error:
            raise ValueError(f"device line without its junctions: {line!r} ({error})") from None
        found.setdefault(key, []).append(nets)
    return found


def differences(generated, extracted):
    """Each junction of the generated netlist that is missing from the extracted one or apart by more than
    the extraction's rounding, as a line of text."""
    problems = []
    for key, devices in generated.items():
        others = list(extracted.get(key, []))
        for nets in devices:
            match = next((other for other in others if set(other) == set(nets)), None)
            if match is None:
                problems.append(f"{key}: no extracted device between {sorted(nets)}")
                continue
            others.remove(match)
            for net, (area, perimeter) in nets.items():
                area_there, perimeter_there = match[net]
                if abs(area - area_there) > ROUNDING or abs(perimeter - perimeter_there) > ROUNDING:
                    problems.append(f"{key} at {net}: generated a={area:g} p={perimeter:g}, "
                                    f"extracted a={area_there:g} p={perimeter_there:g}")
    return problems


def extracted(cell, tmp_path):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    project = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", project / "signoff")
    build.write_cells(cell, project / "build" / "gds", project / "build" / "lef")
    netlist.write_cells(cell, project / "cells" / "dense6t", source="test")
    result = subprocess.run([signoff, "extract", "signoff/dense6t.toml", "dense6t_cell"], cwd=project,
                            capture_output=True, text=True)
    path = project / "build" / "extracted" / "dense6t_cell.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path.read_text()


def sizing_of(name):
    committed = sizing.load(SIZING)
    return dataclasses.replace(committed, **SIZINGS[name])


@pytest.mark.parametrize("name", SIZINGS)
def test_generated_junctions_equal_the_extracted_ones(name, tmp_path):
    cell = sizing_of(name)
    generated = junctions(netlist.cell_text(cell, "test"))
    assert sum(len(devices) for devices in generated.values()) == 6
    assert differences(generated, junctions(extracted(cell, tmp_path))) == []


def test_a_source_perimeter_without_its_gate_edge_is_found(tmp_path):
    cell = sizing_of("committed")
    found = junctions(extracted(cell, tmp_path))
    lines = []
    for line in netlist.cell_text(cell, "test").splitlines():
        width = re.search(r" w=([0-9.]+)", line)
        perimeter = re.search(r" ps=([0-9.]+)", line)
        if width and perimeter:
            shorter = float(perimeter.group(1)) - float(width.group(1)) / 2
            line = line.replace(perimeter.group(0), f" ps={shorter:.6g}")
        lines.append(line)
    problems = differences(junctions("\n".join(lines)), found)
    assert len(problems) == 6 and all(re.search(r"at (VDD|VSS|q|qb):", problem) for problem in problems)


def test_a_device_missing_from_the_extraction_is_found():
    text = netlist.cell_text(sizing_of("committed"), "test")
    generated = junctions(text)
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XPG1"))
    problems = differences(generated, junctions(cut))
    assert len(problems) == 1 and "no extracted device" in problems[0]


def test_a_device_line_without_junctions_fails():
    with pytest.raises(ValueError, match="without its junctions"):
        junctions("XPD0 q qb VSS VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.161 as=0.2072\n")
