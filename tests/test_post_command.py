import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from coasize.measure import butterfly

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "butterfly_tt"
COMMAND = ["python3", "-m", "coasize.post", "butterfly"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def run_as_signoff(run_dir):
    # signoff starts the post script from the project's root with the python3 on PATH,
    # which must be the virtual environment's
    venv_bin = Path(sys.executable).parent
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), PATH=f"{venv_bin}{os.pathsep}{os.environ.get('PATH', '')}")
    assert Path(shutil.which("python3", path=env["PATH"])).parent == venv_bin
    return subprocess.run(COMMAND, cwd=ROOT, env=env, capture_output=True, text=True)


def butterfly_figures():
    spec = tomllib.loads((ROOT / "signoff" / "dense6t.limits.toml").read_text())
    figures = [row["figure"] for row in spec["spec"]]
    return {figure.split(".", 1)[1] for figure in figures if figure.startswith("butterfly.")}


def test_command_prints_both_figures():
    result = run_as_signoff(CASE)
    assert result.returncode == 0, result.stderr
    lines = [LINE.match(line) for line in result.stdout.splitlines()]
    assert all(lines), result.stdout
    printed = {match[1]: float(match[2]) for match in lines}

    assert list(printed) == ["read_snm", "hold_snm"]
    expected = butterfly.post(CASE)
    for name, value in printed.items():
        assert value == float(f"{expected[name]:.6g}")


def test_printed_names_are_the_limits_file_figures():
    result = run_as_signoff(CASE)
    printed = {LINE.match(line)[1] for line in result.stdout.splitlines()}
    assert printed == butterfly_figures()


def test_missing_file_fails_the_command(tmp_path):
    run_dir = Path(shutil.copytree(CASE, tmp_path / "case"))
    (run_dir / "read_q.txt").unlink()
    result = run_as_signoff(run_dir)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "read_q.txt" in result.stderr
