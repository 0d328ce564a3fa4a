import csv
import io
import os
from pathlib import Path

import pytest
from distributed import Client, LocalCluster

from coasize import simulate, sweep

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "tests" / "cases" / "sweep_dask" / "sweep.toml"


@pytest.fixture(scope="module")
def client(tmp_path_factory):
    # the workers start in a folder of their own, so a deck folder given to them relative
    # to the test's folder lands elsewhere
    before = Path.cwd()
    os.chdir(tmp_path_factory.mktemp("workers"))
    try:
        cluster = LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None)
    finally:
        os.chdir(before)
    try:
        client = Client(cluster, set_as_default=False)
        try:
            yield client
        finally:
            client.close()
    finally:
        cluster.close()


def rows(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def decks(folder):
    return sorted(str(path.parent.relative_to(folder)) for path in folder.glob("decks/*/*/done.txt"))


def test_cluster_gives_the_figures_of_the_local_pool(client, tmp_path, monkeypatch):
    found = sweep.read(SWEEP, ROOT)
    assert len(found.candidates) == 2 and len(found.conditions) == 1

    local = sweep.run(found, root=ROOT, runs=tmp_path / "local", workers=2, out=io.StringIO(), progress=False)
    monkeypatch.chdir(tmp_path)
    cluster = sweep.run(found, root=ROOT, runs="cluster", scheduler=client, out=io.StringIO(), progress=False)

    assert client.status == "running"
    assert local["decks"] == cluster["decks"] == 3
    assert local["drv_decks"] == cluster["drv_decks"] == 1
    assert local["failed"] == cluster["failed"] == 0
    assert cluster["decks_reused"] == 0
    local_rows = rows(tmp_path / "local" / "dask" / "candidates.csv")
    cluster_rows = rows(tmp_path / "cluster" / "dask" / "candidates.csv")
    assert len(local_rows) == len(cluster_rows) == 2
    for local_row, cluster_row in zip(local_rows, cluster_rows):
        assert local_row["status"] == cluster_row["status"] == "ok"
        for name in ("pullup_width", "access_width", "pulldown_width", "corner", "temp", "vdd", *simulate.FIGURES,
                     *simulate.RETENTION_FIGURES):
            assert local_row[name] == cluster_row[name], name
    assert decks(tmp_path / "local" / "dask") == decks(tmp_path / "cluster" / "dask")
    assert len(decks(tmp_path / "cluster" / "dask")) == 3


def test_exception_on_a_worker_fails_the_run(client, tmp_path):
    found = sweep.read(SWEEP, ROOT)
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where the decks folder should be\n")
    condition, _ = sweep.conditions_of(found)[0]
    jobs = [sweep.Job(condition, False, found.candidates).prepare(blocker / "decks")]

    with pytest.raises(simulate.SimulationError, match="failed on a dask worker: .*Error: .*blocker"):
        sweep.execute(jobs, blocker / "decks", 1, client)
    assert client.status == "running"
