import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coasize import kit  # noqa: E402

LIMITS = ROOT / "signoff" / "dense6t.limits.toml"
SCHEMATIC = ROOT / "cells" / "dense6t" / "dense6t_cell.spice"


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"{LIMITS}: no corner named {name!r}")


def deck_text(deck, corner_name):
    """The deck with the kit models, the schematic, vdd and temperature after its title line."""
    entry = corner(corner_name)
    title, *body = Path(deck).read_text().splitlines()
    header = [
        f".lib {kit.model_library()} {entry['process']}",
        f".include {SCHEMATIC}",
        f".param vdd={entry['vdd']}",
        f".temp {entry['temp']}",
    ]
    return "\n".join([title, *header, *body]) + "\n"


def start(deck, run_dir, corner_name="tt"):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "run.sp").write_text(deck_text(deck, corner_name))
    with open(run_dir / "run.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "run.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    return process, run_dir


def finish(started):
    """Waits for a run and returns its log. An exit code or an error line fails it."""
    process, run_dir = started
    code = process.wait()
    log = (run_dir / "run.log").read_text(errors="replace")
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if code != 0 or errors:
        raise RuntimeError(f"ngspice failed in {run_dir} (exit code {code}): {' | '.join(errors[:5]) or log[-800:]}")
    return log


def run(deck, run_dir, corner_name="tt"):
    return finish(start(deck, run_dir, corner_name))


def make_case(deck, case_dir, corner_name="tt"):
    """Runs a bench and copies the wrdata files it wrote into case_dir."""
    case_dir = Path(case_dir)
    case_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        run(deck, scratch, corner_name)
        written = sorted(Path(scratch).glob("*.txt"))
        if not written:
            raise RuntimeError(f"{deck} wrote no wrdata files")
        for path in written:
            shutil.copy(path, case_dir / path.name)
            print(f"wrote {case_dir / path.name}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: python3 tests/kitdeck.py DECK CASE_DIR [CORNER]", file=sys.stderr)
        sys.exit(2)
    make_case(*sys.argv[1:])
