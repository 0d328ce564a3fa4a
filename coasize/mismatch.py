import hashlib
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from coasize import simulate
from coasize import sweep as sweeps

# the deck part that measures each figure of a row with samples
PARTS = {
    "butterfly.read_snm": "read",
    "currents.read_current": "current",
    "write.write_margin": "write",
    "retention.drv": "retention",
}

# Samples in one deck of each part, from the CPU seconds of 40 samples of dense6t in
# tests/cases/mismatch/deck_sizes.csv. A read deck of 40 cost twice as much as five of 8, since
# every cell is solved at every point of the others' sweeps, while read decks of 4 to 16 came
# within the noise of each other. Retention decks of one cost the same as decks of two within the
# noise, and keep each sample's bisection apart from the others', as signoff runs it. A deck
# draws its samples from one seed in the order of its instances, so a change of size redraws them.
DECK = {"read": 8, "current": 40, "write": 2, "retention": 1}

STATISTICS = (None, "3sigma")

WORST_SPREAD = "sample standard deviation (n - 1) of the samples at the worst sample's condition"
THREE_SIGMA_SPREAD = ("standard error of mean - 3 sigma, s * sqrt(1/n + 9/(2(n - 1))) for normal samples, "
                      "at the judged condition")


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    """One row with samples as sign-off binds it: its figure, deck part, conditions, sample count and statistic."""

    row: str
    figure: str
    part: str
    conditions: tuple
    samples: int
    statistic: str = None
    limits: tuple = ()


def plan(sweep):
    """The rows with samples that bind, in the specification's order. A row that the stage cannot screen raises."""
    specification = sweep.specification
    plans = []
    for name in sweeps.binding_rows(specification):
        row = specification.rows[name]
        if "samples" not in row:
            continue
        samples = row["samples"]
        statistic = row.get("statistic")
        where = f"{specification.files[name]}: row {name}"
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise MismatchError(f"{where} has samples = {samples!r}, not a whole number of 1 or more")
        if row["figure"] not in PARTS:
            raise MismatchError(f"{where} has the figure {row['figure']}, which the mismatch stage does not "
                                f"measure (it measures {', '.join(PARTS)})")
        if statistic not in STATISTICS:
            raise MismatchError(f"{where} has the statistic {statistic!r}, and the mismatch stage judges only "
                                f"every sample or 3sigma")
        if statistic == "3sigma" and samples < 2:
            raise MismatchError(f"{where} has samples = {samples}, where a sigma needs two or more")
        conditions = []
        for condition in specification.conditions(name):
            corner = specification.corners[condition.corner]
            conditions.append(simulate.Condition(condition.corner, corner.get("process", condition.corner),
                                                 condition.temp, float(corner["vdd"])))
        limits = tuple((kind, float(row[kind])) for kind in ("min", "max") if kind in row)
        plans.append(Plan(name, row["figure"], PARTS[row["figure"]], tuple(conditions), samples, statistic, limits))
    return plans


@dataclass(frozen=True)
class Sample:
    """One sample's figure at one condition, or the reason why it has none.

    index counts the candidate's samples at the condition from 0. It is the sweep's own draw, not
    signoff's sample of that number."""

    condition: simulate.Condition
    index: int
    value: float = None
    reason: str = ""

    @property
    def failed(self):
        return self.value is None


def margin(value, limits):
    """How far a value lies inside its limits (negative outside), the least over a min and a max."""
    found = []
    for kind, limit in limits:
        found.append(value - limit if kind == "min" else limit - value)
    if not found:
        raise MismatchError("a row without a limit has no margin")
    return min(found)


def worst(samples, limits):
    """The sample nearest to or furthest past its limits: the least for a min row, the greatest for a max row.

    Ties keep the first. A failed sample raises, since it could be the worst."""
    if not samples:
        raise MismatchError("no samples to take the worst of")
    found = None
    for sample in samples:
        if sample.failed or not math.isfinite(sample.value):
            raise MismatchError(f"sample {sample.index} at {sample.condition.key} has no figure: {sample.reason}")
        if found is None or margin(sample.value, limits) < margin(found.value, limits):
            found = sample
    return found


def sigma(values):
    """The sample standard deviation, n - 1 in the divisor."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"a sigma needs two or more finite values, not {values.tolist()}")
    return float(np.std(values, ddof=1))


def three_sigma(values, limits):
    """Mean less three sample sigmas for a min row, mean plus three for a max row, as signoff judges 3sigma."""
    mean, deviation = float(np.mean(values)), sigma(values)
    found = [(mean - 3 * deviation) if kind == "min" else (mean + 3 * deviation) for kind, _ in limits]
    if not found:
        raise MismatchError("a row without a limit has no 3sigma side")
    return min(found, key=lambda value: margin(value, limits))


def three_sigma_error(values):
    """The standard error of mean - 3 sigma over n normal samples: s * sqrt(1/n + 9/(2(n - 1)))."""
    count = len(values)
    return sigma(values) * math.sqrt(1 / count + 9 / (2 * (count - 1)))


@dataclass
class Row:
    """The verdict of one row over its samples.

    judged is the figure held against the limits (the worst sample, or the worst condition's
    3sigma statistic) at condition, margin how far inside the limits it lies, and spread the
    difference to expect between two draws of the samples, as spread_definition says. A row
    with a failed sample has status 'failed' and no margin. cpu counts the decks of its samples,
    so two rows that share their samples both count them.
    """

    plan: Plan
    samples: dict
    cpu: float
    status: str = ""
    judged: float = None
    condition: simulate.Condition = None
    index: int = None
    margin: float = None
    spread: float = None
    spread_definition: str = ""
    statistics: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)

    @property
    def marginal(self):
        """A row that passes by less than the spread between draws."""
        return self.status == "met" and self.margin < self.spread


def judge(plan, samples, cpu=0.0):
    """The Row of a plan from its samples, a list for each condition."""
    row = Row(plan, samples, cpu)
    failed = [sample for condition in plan.conditions for sample in samples[condition] if sample.failed]
    if failed:
        row.status = "failed"
        row.reasons = [f"sample {sample.index} at {sample.condition.key}: {sample.reason}" for sample in failed]
        return row

    if plan.statistic is None:
        every = [sample for condition in plan.conditions for sample in samples[condition]]
        found = worst(every, plan.limits)
        row.judged, row.condition, row.index = found.value, found.condition, found.index
        row.spread = sigma([sample.value for sample in samples[found.condition]])
        row.spread_definition = WORST_SPREAD
    else:
        for condition in plan.conditions:
            row.statistics[condition] = three_sigma([sample.value for sample in samples[condition]], plan.limits)
        row.condition = min(plan.conditions, key=lambda condition: margin(row.statistics[condition], plan.limits))
        row.judged = row.statistics[row.condition]
        row.spread = three_sigma_error([sample.value for sample in samples[row.condition]])
        row.spread_definition = THREE_SIGMA_SPREAD
    row.margin = margin(row.judged, plan.limits)
    row.status = "met" if row.margin >= 0 else "not met"
    return row


@dataclass
class Deck:
    """One deck of a candidate's samples of one figure at one condition, and the samples that it runs."""

    figure: str
    condition: simulate.Condition
    sizing: object
    first: int
    count: int
    seed: int
    active: list
    folder: Path = None
    text: str = ""

    def prepare(self, folder):
        self.text = simulate.mismatch_deck_text(self.condition, self.sizing, self.part, self.count, self.seed,
                                                self.active)
        digest = hashlib.sha256(self.text.encode()).hexdigest()[:12]
        self.folder = (Path(folder) / self.condition.key / f"{self.part}_{self.first}_{digest}").absolute()
        return self

    @property
    def part(self):
        return PARTS[self.figure]

    def halves(self, folder):
        middle = len(self.active) // 2
        return [Deck(self.figure, self.condition, self.sizing, self.first, self.count, self.seed, half).prepare(folder)
                for half in (self.active[:middle], self.active[middle:])]

    def samples(self):
        return [self.first + index for index in self.active]


def decks(candidate_seed, sizing, figure, condition, samples, folder):
    """The decks that run samples 0 to samples - 1 of one figure at one condition."""
    size = DECK[PARTS[figure]]
    found = []
    for first in range(0, samples, size):
        count = min(size, samples - first)
        seed = simulate.mismatch_seed(candidate_seed, condition, first)
        found.append(Deck(figure, condition, sizing, first, count, seed, list(range(count))).prepare(folder))
    return found


def _local(workers):
    pool = ThreadPoolExecutor(max_workers=workers)

    def submit(function, *arguments):
        return pool.submit(function, *arguments)
    return submit, pool


def execute(jobs, folder, submit):
    """Runs the decks and returns each finished deck with its result, the count of reruns and the CPU
    seconds of the decks run now (not reused) for each figure and condition.

    A deck that ngspice cannot finish runs again in halves, with the other samples parked, until
    the sample that fails alone is found.
    """
    simulate.STOPPING.clear()
    finished, reruns, cpu = [], 0, {}

    def start(job):
        return job, submit(simulate.run_mismatch_deck, str(job.folder), job.text, job.part, job.active)

    running = [start(job) for job in jobs]
    try:
        while running:
            job, future = running.pop(0)
            result = future.result()
            if not result["reused"]:
                key = (job.figure, job.condition)
                cpu[key] = cpu.get(key, 0.0) + result["cpu"]
            if result["status"] == "failed" and len(job.active) > 1:
                halves = job.halves(folder)
                reruns += len(halves)
                running += [start(half) for half in halves]
            else:
                finished.append((job, result))
    except BaseException:
        for _, future in running:
            future.cancel()
        simulate.stop_all()
        raise
    return finished, reruns, cpu


def read(job, result):
    """The Sample of each sample that a finished deck ran."""
    if result["status"] == "failed":
        run = "the retention run" if job.part == "retention" else "ngspice"
        return [Sample(job.condition, sample, None, f"{run} failed on this sample alone: {result['message']}")
                for sample in job.samples()]
    try:
        deck = simulate.MismatchDeck(job.folder, job.condition, job.part, job.active)
    except (OSError, ValueError) as error:
        return [Sample(job.condition, sample, None, f"the output of deck {job.folder} cannot be read: {error}")
                for sample in job.samples()]
    found = []
    for index, sample in zip(job.active, job.samples()):
        value, reason = deck.value(index)
        if value is not None and not math.isfinite(value):
            value, reason = None, f"the figure is {value}"
        found.append(Sample(job.condition, sample, value, reason))
    return found


@dataclass
class Screening:
    """One candidate's mismatch stage: each row's verdict, each measurement's samples and the cost."""

    key: str
    seed: int
    rows: dict
    measurements: dict
    cpu: dict
    decks: int
    reruns: int

    @property
    def status(self):
        """'met' when every row is met, 'failed' when a row could not be judged, else 'not met'."""
        states = {row.status for row in self.rows.values()}
        return "failed" if "failed" in states else "not met" if "not met" in states else "met"

    @property
    def marginal(self):
        return [name for name, row in self.rows.items() if row.marginal]


def screen(candidate, sweep, folder, workers=1, submit=None, rows=None):
    """Screens one candidate over every row with samples, or over the rows named, and returns its Screening.

    The decks run in folder, by a pool of workers threads, or through submit(function,
    *arguments), which returns a future (a dask client's submit with pure=False, for one). Rows
    at the same conditions with the same figure share their samples, as read_snm_mismatch and
    read_snm_3sigma do, and a later call in the same folder reuses the finished decks.
    """
    plans = plan(sweep)
    if rows is not None:
        unknown = sorted(set(rows) - {found.row for found in plans})
        if unknown:
            raise MismatchError(f"the mismatch stage screens no row {', '.join(unknown)}; its rows are "
                                f"{', '.join(found.row for found in plans)}")
        plans = [found for found in plans if found.row in rows]
    candidate_seed = sweeps.seed(sweep.seed, candidate)
    wanted = {}
    for row in plans:
        for condition in row.conditions:
            key = (row.figure, condition)
            wanted[key] = max(wanted.get(key, 0), row.samples)

    jobs = []
    for (figure, condition), samples in wanted.items():
        jobs += decks(candidate_seed, candidate.sizing, figure, condition, samples, folder)

    pool = None
    if submit is None:
        submit, pool = _local(workers)
    try:
        finished, reruns, spent = execute(jobs, folder, submit)
    finally:
        if pool is not None:
            pool.shutdown(wait=False, cancel_futures=True)

    measurements = {key: [] for key in wanted}
    cpu = {key: spent.get(key, 0.0) for key in wanted}
    for job, result in finished:
        measurements[(job.figure, job.condition)] += read(job, result)
    for key in measurements:
        measurements[key].sort(key=lambda sample: sample.index)
    rows = {}
    for row in plans:
        samples = {condition: measurements[(row.figure, condition)][:row.samples] for condition in row.conditions}
        rows[row.row] = judge(row, samples, sum(cpu[(row.figure, condition)] for condition in row.conditions))
    return Screening(candidate.key, candidate_seed, rows, measurements, cpu, len(jobs) + reruns, reruns)
