import re
from pathlib import Path

import numpy as np
import pytest

import spicerun
from coasize.measure import butterfly

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dense6t" / "butterfly.sp"
SEEVINCK = ROOT / "tests" / "cases" / "seevinck" / "seevinck.sp"
TOLERANCE = 0.005


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def crossings(path):
    gap = np.loadtxt(path, skiprows=1)[:, 1]
    sign = np.sign(gap[gap != 0])
    return int(np.count_nonzero(sign[1:] != sign[:-1]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # both decks at tt and 27 C, side by side on two cores
    folder = tmp_path_factory.mktemp("seevinck")
    bench = spicerun.start(BENCH.read_text(), folder / "bench", "tt", 27)
    seevinck = spicerun.start(SEEVINCK.read_text(), folder / "seevinck", "tt", 27)
    spicerun.finish(bench)
    spicerun.finish(seevinck)
    return folder / "bench", folder / "seevinck", (folder / "seevinck" / "run.log").read_text()


@pytest.mark.parametrize("bias", ["read", "hold"])
def test_rotated_axis_circuit_agrees_with_butterfly_square(runs, bias):
    bench_dir, seevinck_dir, log = runs
    assert crossings(seevinck_dir / f"{bias}_gap.txt") == 3

    q_a, qb_a = butterfly.read_curve(bench_dir / f"{bias}_q.txt")
    q_b, qb_b = butterfly.read_curve(bench_dir / f"{bias}_qb.txt")
    square_lobes = butterfly.lobes(q_a, qb_a, qb_b, q_b)
    seevinck_lobes = (printed(log, f"{bias}_lobe1"), printed(log, f"{bias}_lobe2"))

    assert square_lobes == pytest.approx(seevinck_lobes, abs=TOLERANCE)
    assert butterfly.margin(bench_dir, bias) == pytest.approx(min(seevinck_lobes), abs=TOLERANCE)
