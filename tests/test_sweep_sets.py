import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from coasize import mismatch, select, simulate, sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHEAP = ("read_snm_mismatch", "read_snm_3sigma", "write_margin_mismatch", "read_current_mismatch")
COSTLY = ("drv", "drv_3sigma")


@pytest.fixture(scope="module")
def found():
    return sweep.read(ROOT / "sweeps" / "default.toml", ROOT)


def fake_row(plan, status, value=None, spread=0.01):
    condition = plan.conditions[0]
    samples = [mismatch.Sample(condition, index, None if status == "failed" and index == 3 else 0.2)
               for index in range(plan.samples)]
    row = mismatch.Row(plan, {condition: samples}, 1.0, status)
    if status != "failed":
        row.judged, row.condition, row.index = value, condition, 0
        row.margin = mismatch.margin(value, plan.limits)
        row.spread = spread
    else:
        row.reasons = [f"sample 3 at {condition.key}: no figure"]
    return row


class Fake:
    """mismatch.screen for candidates whose cheap rows pass or fail as told, counting its calls."""

    def __init__(self, found, failing=(), drv_failing=()):
        self.plans = {plan.row: plan for plan in mismatch.plan(found)}
        self.failing = set(failing)
        self.drv_failing = set(drv_failing)
        self.calls = []

    def __call__(self, candidate, sweep_, folder, workers=1, submit=None, rows=None):
        self.calls.append((candidate.key, tuple(rows)))
        found = {}
        for name in rows:
            plan = self.plans[name]
            bad = candidate.key in (self.drv_failing if name in COSTLY else self.failing)
            limit = dict(plan.limits)
            good = limit["min"] + 0.05 if "min" in limit else limit["max"] - 0.05
            worse = limit["min"] - 0.01 if "min" in limit else limit["max"] + 0.01
            found[name] = fake_row(plan, "not met" if bad else "met", worse if bad else good)
        return mismatch.Screening(candidate.key, 1, found, {}, {(self.plans[name].figure, None): 1.0
                                                                for name in rows}, len(rows), 0)


def test_cheap_rows_first_and_drv_only_for_those_that_meet_them(found, monkeypatch, tmp_path):
    kept = found.candidates[:3]
    fake = Fake(found, failing={kept[1].key})
    monkeypatch.setattr(mismatch, "screen", fake)
    orders = {"dense": [candidate.key for candidate in kept]}
    screenings = sweep.screen_sets(found, orders, kept, tmp_path, 1)
    assert [call[0] for call in fake.calls] == [kept[0].key, kept[0].key, kept[1].key, kept[2].key, kept[2].key]
    assert fake.calls[0][1] == CHEAP and fake.calls[1][1] == COSTLY
    assert fake.calls[2][1] == CHEAP
    assert screenings[kept[0].key].status == "met"
    assert screenings[kept[1].key].status == "not met"
    assert not set(COSTLY) & set(screenings[kept[1].key].rows)


def test_sets_stop_at_their_size_and_share_a_screening(found, monkeypatch, tmp_path):
    kept = found.candidates[:4]
    keys = [candidate.key for candidate in kept]
    fake = Fake(found, drv_failing={keys[0]})
    monkeypatch.setattr(mismatch, "screen", fake)
    monkeypatch.setattr(found, "set_size", 2)
    orders = {"dense": keys, "fast": [keys[2], keys[3], keys[1], keys[0]]}
    screenings = sweep.screen_sets(found, orders, kept, tmp_path, 1)
    screened = [call[0] for call in fake.calls if call[1] == CHEAP]
    # dense: 0 misses drv, 1 and 2 meet; fast: 2 and 3 meet, 2 screened once
    assert screened == [keys[0], keys[1], keys[2], keys[3]]
    assert set(screenings) == set(keys)


def test_an_order_that_runs_out_screens_every_member(found, monkeypatch, tmp_path):
    kept = found.candidates[:2]
    keys = [candidate.key for candidate in kept]
    fake = Fake(found, failing=set(keys))
    monkeypatch.setattr(mismatch, "screen", fake)
    screenings = sweep.screen_sets(found, {"dense": keys}, kept, tmp_path, 1)
    assert all(screening.status == "not met" for screening in screenings.values())
    assert len(fake.calls) == 2


def test_screens_carry_status_margin_and_a_failed_sample(found):
    plans = {plan.row: plan for plan in mismatch.plan(found)}
    limit = dict(plans["read_snm_mismatch"].limits)["min"]
    passed = fake_row(plans["read_snm_mismatch"], "met", limit + 0.05, spread=0.01)
    marginal = fake_row(plans["write_margin_mismatch"], "met",
                        dict(plans["write_margin_mismatch"].limits)["min"] + 0.005, spread=0.01)
    failed = fake_row(plans["drv"], "failed")
    screening = mismatch.Screening("cell", 1, {"read_snm_mismatch": passed, "write_margin_mismatch": marginal,
                                               "drv": failed}, {}, {}, 3, 0)
    screens = sweep.screens_of({"cell": screening}, found.specification)["cell"]
    assert screens["read_snm_mismatch"].status == "passed"
    assert screens["read_snm_mismatch"].margin == pytest.approx(0.05)
    assert screens["write_margin_mismatch"].status == "marginal"
    assert screens["drv"].status == "failed" and screens["drv"].sample == 3
    assert "no figure" in screens["drv"].reason


@pytest.mark.parametrize("stages, message", [
    ('["nominal", "mismatch"]', "run together"),
    ('["nominal", "drv"]', "run together"),
    ('["mismatch", "drv"]', "must hold nominal"),
])
def test_sample_stages_run_together_after_the_nominal_stage(tmp_path, stages, message):
    text = (ROOT / "sweeps" / "ci.toml").read_text().replace('stages = ["nominal"]', f"stages = {stages}")
    path = tmp_path / "stages.toml"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read(path, root=ROOT)


def test_sample_stages_without_matplotlib_stop_before_any_simulation(found, monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    monkeypatch.setattr(sweep, "execute", lambda *arguments, **keywords: pytest.fail("a deck ran"))
    with pytest.raises(sweep.SweepError, match="matplotlib"):
        sweep.run(found, runs=tmp_path, workers=1, progress=False)
