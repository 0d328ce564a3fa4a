import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_post_figures import run_post
from spicerun import ROOT

CASES = Path(__file__).resolve().parent / "cases"
DEFECTS = CASES / "defects"
sys.path.insert(0, str(CASES))

import defects  # noqa: E402

POSTS = [
    ("write_butterfly_narrowing", "write_butterfly",
     "the least gap between the write butterfly curves lies at the range's end, where the forced qb stops at -0.09 V"),
    ("write_butterfly_apart", "write_butterfly", "the write butterfly curves never cross, where a cell that writes shows one crossing"),
    ("write_butterfly_short", "write_butterfly", "the forced q runs from -0.09 V to 1.198 V, not from -0.09 V to 1.89 V"),
    ("write_sweep_no_state", "write", "the cell holds no state at BL = 1.8 V, as q = 0.85 V and qb = 0.84 V"),
    ("write_sweep_late_start", "write", "the bitline sweep starts at 0.6 V, not at the supply of 1.8 V"),
    ("write_sweep_early_stop", "write", "the bitline sweep ends at 0.662 V, not at 0 V"),
    ("write_sweep_second_point", "write", "the cell flips at BL = 1.799 V, within a tenth of the supply of the start"),
    ("butterfly_read_q_short", "butterfly",
     "curve A (q forced): the forced q runs from -0.09 V to 1.166 V, short of the 0.1512 V to 1.8 V that curve B reads on q"),
]

SIZINGS = [
    ("sizing_length_above", "unknown key 'length' at the top level"),
    ("sizing_flavour_above", "unknown key 'pulldown_flavour' at the top level"),
    ("sizing_misspelt_table", r"unknown table \[sizng\]"),
    ("sizing_latin1", "not UTF-8 text, byte 0xb5"),
    ("sizing_binary", "a binary file, not TOML text"),
]


@pytest.mark.parametrize("case, kind, message", POSTS, ids=[case for case, _, _ in POSTS])
def test_post_fails_naming_the_cause(case, kind, message):
    result = run_post(kind, DEFECTS / case)

    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    assert message in result.stderr
    assert "1 times" not in result.stderr


@pytest.mark.parametrize("case, message", SIZINGS, ids=[case for case, _ in SIZINGS])
def test_sizing_file_fails_naming_the_cause(tmp_path, case, message):
    path = DEFECTS / f"{case}.toml"
    result = subprocess.run([sys.executable, "-m", "coasize.cli", "netlist", str(path), "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)

    assert result.returncode == 2, result.stderr
    assert result.stdout == ""
    assert re.search(f"^coasize: {re.escape(str(path))}: {message}", result.stderr), result.stderr
    assert list(tmp_path.iterdir()) == []


def test_post_refuses_a_bench_without_one():
    result = run_post("currents", ROOT)

    assert result.returncode == 2
    assert result.stderr == "usage: python3 -m coasize.post {butterfly,write,write_butterfly,ncurve,pattern}\n"


def test_files_are_those_of_the_generator(tmp_path):
    # the late start needs ngspice and the kit, so only the cases made from committed files are remade
    made = defects.make(tmp_path, skip={defects.write_sweep_late_start})
    remade = sorted(path.relative_to(made) for path in made.rglob("*") if path.is_file() and path.name != "README.md")

    assert len(remade) == 18
    for relative in remade:
        assert (made / relative).read_bytes() == (DEFECTS / relative).read_bytes(), f"{relative} differs from what {defects.MADE_BY} makes"
