import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from spicerun import ROOT, limit_figures, limits

CASES = Path(__file__).resolve().parent / "cases"
PRINTED = re.compile(r"^([a-z_]+) = (\S+)$")


def run_post(kind, run_dir):
    """The post command line as signoff starts it, from the root with python3 from the first entry of PATH."""
    environment = dict(os.environ)
    environment["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{environment.get('PATH', '')}"
    environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run(["python3", "-m", "coasize.post", kind], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        assert match, f"unparsed line from the post script: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.mark.parametrize("kind, names", [
    ("write", ["write_margin"]),
    ("write_butterfly", ["write_noise_margin"]),
    ("ncurve", ["write_trip_current", "static_voltage_noise_margin", "static_current_noise_margin", "write_trip_voltage"]),
])
def test_post_prints_the_figures(kind, names):
    result = run_post(kind, CASES / f"{kind}_tt27")

    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == names
    assert limit_figures(kind) and limit_figures(kind) <= set(figures)


def test_write_post_figures_of_the_cases():
    margin = printed(run_post("write", CASES / "write_tt27").stdout)
    noise = printed(run_post("write_butterfly", CASES / "write_butterfly_tt27").stdout)

    assert margin == {"write_margin": pytest.approx(0.682, abs=1e-9)}
    assert 0 < noise["write_noise_margin"] < limits()["corner"][0]["vdd"]


@pytest.mark.parametrize("kind", ["write", "write_butterfly", "ncurve"])
def test_post_fails_on_an_empty_run(kind, tmp_path):
    result = run_post(kind, tmp_path)

    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert result.stdout == ""
