import csv
import hashlib
import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from coasize import kit, retention, simulate, spec
from coasize.layout import build
from coasize.layout.bitcell import LayoutError
from coasize.sizing import Sizing

TOP_KEYS = {"name", "seed", "area_limit_um2", "specification", "stages", "deck_size", "set_size", "axes", "candidate",
            "condition", "study"}
AXIS_KEYS = {"pullup_width", "cell_ratio", "pullup_ratio", "pulldown_flavour", "access_flavour", "length"}
CANDIDATE_KEYS = {"pullup_width", "access_width", "pulldown_width", "length", "pulldown_flavour", "access_flavour"}
STAGES = ("nominal", "mismatch", "drv")
BUILT_STAGES = ("nominal", "mismatch", "drv")

# one screening of a candidate covers every row with samples, the drv row among them
SAMPLE_STAGES = ("mismatch", "drv")

# the rows of the specification that each stage screens; a binding row that none of them
# names is judged by sign-off alone. The nominal stage judges drv without mismatch, by
# bisection, and the drv stage judges drv and drv_3sigma over the same samples.
STAGE_ROWS = {
    "area": ("cell_area",),
    "nominal": ("read_snm", "write_margin", "read_current", "drv"),
    "mismatch": ("read_snm_mismatch", "read_snm_3sigma", "write_margin_mismatch", "read_current_mismatch"),
    "drv": ("drv", "drv_3sigma"),
}
SIGNOFF_ONLY = {"pattern": "a figure of the 8x8 tile's pattern bench, which the sweep does not simulate"}

# the kit's least width and length of each device, in um; the lvt model bins start at the same
# width and length as the svt ones
LEAST_WIDTH = {"sky130_fd_pr__pfet_01v8": 0.42, "sky130_fd_pr__nfet_01v8": 0.42, "sky130_fd_pr__nfet_01v8_lvt": 0.42}
LEAST_LENGTH = {"sky130_fd_pr__pfet_01v8": 0.15, "sky130_fd_pr__nfet_01v8": 0.15, "sky130_fd_pr__nfet_01v8_lvt": 0.15}

COLUMNS = ("pullup_width", "access_width", "pulldown_width", "length", "pulldown_flavour", "access_flavour",
           "cell_ratio", "pullup_ratio", "area_um2", "seed", "corner", "temp", "vdd", "study", "status", "reason",
           *simulate.FIGURES, *simulate.RETENTION_FIGURES)


class SweepError(ValueError):
    pass


def on_grid(value):
    """value rounded to the nearest point of the 5 nm grid, halfway values going up."""
    return round(math.floor(round(value / kit.GRID_UM, 6) + 0.5) * kit.GRID_UM, 4)


@dataclass(frozen=True)
class Candidate:
    sizing: Sizing
    cell_ratio: float
    pullup_ratio: float

    @property
    def key(self):
        return simulate.subcircuit(self.sizing)


@dataclass
class Refusal:
    values: dict
    reason: str


@dataclass
class Sweep:
    path: Path
    name: str
    seed: int
    area_limit: float
    specification: spec.Specification
    spec_files: tuple
    stages: tuple
    deck_size: int
    set_size: int
    candidates: list
    refused: list
    conditions: list
    study_supplies: tuple
    text: str = field(repr=False, default="")


def _number(data, key, source, positive=True):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{source}: key '{key}' is missing or not a number: {value!r}")
    if positive and value <= 0:
        raise SweepError(f"{source}: key '{key}' must be positive, not {value!r}")
    return float(value)


def _list(data, key, source, kind):
    value = data.get(key)
    if not isinstance(value, list) or not value:
        raise SweepError(f"{source}: key '{key}' must be a non-empty list")
    for item in value:
        if kind is float:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item <= 0:
                raise SweepError(f"{source}: key '{key}' holds {item!r}, not a positive number")
        elif item not in ("svt", "lvt"):
            raise SweepError(f"{source}: key '{key}' holds {item!r}, not svt or lvt")
    return [float(item) for item in value] if kind is float else list(value)


def _unknown(data, known, where, source):
    for key in data:
        if key not in known:
            raise SweepError(f"{source}: unknown key '{key}' in {where}")


def refusal(sizing):
    """Why the kit or the generator refuses a sizing, or None."""
    for key in ("pullup_width", "access_width", "pulldown_width", "length"):
        value = getattr(sizing, key)
        if abs(on_grid(value) - value) > 1e-9:
            return f"{key} = {value:g} um is off the {kit.GRID_UM} um grid"
    for role in ("pullup", "access", "pulldown"):
        model = sizing.model(role)
        width = sizing.width(role)
        if model not in LEAST_WIDTH or model not in LEAST_LENGTH:
            return f"no least width and length of {model} are known"
        if width < LEAST_WIDTH[model] - 1e-9:
            return f"{role}_width = {width:g} um is under the least width of {LEAST_WIDTH[model]} um of {model}"
        if sizing.length < LEAST_LENGTH[model] - 1e-9:
            return f"length = {sizing.length:g} um is under the least length of {LEAST_LENGTH[model]} um of {model}"
    return None


def grid_candidates(axes, source):
    """Candidates of the axes, with WPG = WPU / PR and WPD = CR x WPG each rounded to the grid, and the refusals."""
    _unknown(axes, AXIS_KEYS, "[axes]", source)
    pullups = _list(axes, "pullup_width", source, float)
    ratios = _list(axes, "cell_ratio", source, float)
    pullup_ratios = _list(axes, "pullup_ratio", source, float)
    pulldown_flavours = _list(axes, "pulldown_flavour", source, str)
    access_flavours = _list(axes, "access_flavour", source, str)
    length = _number(axes, "length", source) if "length" in axes else 0.15

    candidates, refused = [], []
    for pullup, ratio, pullup_ratio, pulldown_flavour, access_flavour in itertools.product(
            pullups, ratios, pullup_ratios, pulldown_flavours, access_flavours):
        access = on_grid(pullup / pullup_ratio)
        pulldown = on_grid(ratio * access)
        sizing = Sizing(name="candidate", pullup_width=pullup, access_width=access, pulldown_width=pulldown,
                        length=length, pulldown_flavour=pulldown_flavour, access_flavour=access_flavour)
        values = {"pullup_width": pullup, "cell_ratio": ratio, "pullup_ratio": pullup_ratio,
                  "access_width": access, "pulldown_width": pulldown, "length": length,
                  "pulldown_flavour": pulldown_flavour, "access_flavour": access_flavour}
        reason = refusal(sizing)
        if reason:
            refused.append(Refusal(values, reason))
        else:
            candidates.append(Candidate(sizing, ratio, pullup_ratio))
    return candidates, refused


def listed_candidates(tables, source):
    candidates, refused = [], []
    for table in tables:
        if not isinstance(table, dict):
            raise SweepError(f"{source}: [[candidate]] is not a table")
        _unknown(table, CANDIDATE_KEYS, "[[candidate]]", source)
        values = {key: _number(table, key, source) for key in ("pullup_width", "access_width", "pulldown_width")}
        values["length"] = _number(table, "length", source) if "length" in table else 0.15
        for key in ("pulldown_flavour", "access_flavour"):
            values[key] = table.get(key, "svt")
            if values[key] not in ("svt", "lvt"):
                raise SweepError(f"{source}: key '{key}' of a [[candidate]] is {values[key]!r}, not svt or lvt")
        sizing = Sizing(name="candidate", **values)
        reason = refusal(sizing)
        if reason:
            refused.append(Refusal(values, reason))
        else:
            candidates.append(Candidate(sizing, sizing.cell_ratio, sizing.pullup_ratio))
    return candidates, refused


def binding_rows(specification):
    """The rows that bind: those with a limit, in the specification's order."""
    return [name for name, row in specification.rows.items()
            if ("min" in row or "max" in row) and not row.get("stretch")]


def stages_of(row):
    return [stage for stage, rows in STAGE_ROWS.items() if row in rows]


def figure_of(specification, row):
    return specification.rows[row]["figure"].split(".")[-1]


def retention_rows(specification):
    """The rows of the nominal stage that the retention decks measure."""
    return [row for row in STAGE_ROWS["nominal"]
            if row in specification.rows and figure_of(specification, row) in simulate.RETENTION_FIGURES]


def read(path, root=None):
    """The sweep file at path with its specification, candidates and conditions. Any fault raises SweepError."""
    path = Path(path)
    root = Path(root) if root is not None else Path()
    data = kit.read_toml(path, SweepError, "sweep")
    source = str(path)
    _unknown(data, TOP_KEYS, "the sweep file", source)

    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise SweepError(f"{source}: key 'name' is missing or not a plain name")
    seed = data.get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise SweepError(f"{source}: key 'seed' is missing or not a whole number of 0 or more: {seed!r}")
    area_limit = _number(data, "area_limit_um2", source)

    files = data.get("specification")
    if not isinstance(files, list) or not files or not all(isinstance(item, str) for item in files):
        raise SweepError(f"{source}: key 'specification' must list the specification files")
    for item in files:
        if not (root / item).is_file():
            raise SweepError(f"{source}: specification file {item} not found")
    specification = _specification(files, root, source)

    stages = data.get("stages")
    if not isinstance(stages, list) or not stages:
        raise SweepError(f"{source}: key 'stages' must list the stages to run")
    for stage in stages:
        if stage not in STAGES:
            raise SweepError(f"{source}: key 'stages' holds {stage!r}, and the stages are {', '.join(STAGES)}")
        if stage not in BUILT_STAGES:
            raise SweepError(f"{source}: the {stage} stage is not built yet, and only {', '.join(BUILT_STAGES)} runs")
    if "nominal" not in stages:
        raise SweepError(f"{source}: key 'stages' must hold nominal, on whose survivors the other stages run")
    if any(stage in stages for stage in SAMPLE_STAGES) and not all(stage in stages for stage in SAMPLE_STAGES):
        raise SweepError(f"{source}: the stages {' and '.join(SAMPLE_STAGES)} run together, since one screening of "
                         f"a candidate covers every row with samples")

    deck_size = data.get("deck_size", 16)
    if isinstance(deck_size, bool) or not isinstance(deck_size, int) or not 1 <= deck_size <= simulate.LARGEST_DECK:
        raise SweepError(f"{source}: key 'deck_size' must be a whole number from 1 to {simulate.LARGEST_DECK}")
    set_size = data.get("set_size", 5)
    if isinstance(set_size, bool) or not isinstance(set_size, int) or set_size < 1:
        raise SweepError(f"{source}: key 'set_size' must be a whole number of 1 or more: {set_size!r}")

    candidates, refused = [], []
    if "axes" in data:
        if not isinstance(data["axes"], dict):
            raise SweepError(f"{source}: [axes] is not a table")
        found, lost = grid_candidates(data["axes"], source)
        candidates += found
        refused += lost
    if "candidate" in data:
        if not isinstance(data["candidate"], list):
            raise SweepError(f"{source}: candidate must be an array of [[candidate]] tables")
        found, lost = listed_candidates(data["candidate"], source)
        candidates += found
        refused += lost
    if not candidates and not refused:
        raise SweepError(f"{source}: neither [axes] nor [[candidate]] gives a candidate")
    unique = {}
    for candidate in candidates:
        unique.setdefault(candidate.key, candidate)

    conditions = _conditions(data.get("condition"), specification, source)
    study = data.get("study", {})
    if not isinstance(study, dict):
        raise SweepError(f"{source}: [study] is not a table")
    _unknown(study, {"supplies"}, "[study]", source)
    supplies = tuple(_list(study, "supplies", source, float)) if "supplies" in study else ()
    for supply in [*supplies, *(float(corner["vdd"]) for corner in specification.corners.values())]:
        steps = supply / simulate.COARSE_STEP
        if abs(steps - round(steps)) > 1e-6:
            raise SweepError(f"{source}: a supply of {supply:g} V is off the {simulate.COARSE_STEP * 1000:g} mV steps "
                             f"of the write sweep")

    return Sweep(path=path, name=name, seed=seed, area_limit=area_limit, specification=specification,
                 spec_files=tuple(files), stages=tuple(stages), deck_size=deck_size, set_size=set_size,
                 candidates=sorted(unique.values(), key=lambda candidate: candidate.key), refused=refused,
                 conditions=conditions, study_supplies=supplies, text=path.read_text())


def _specification(files, root, source):
    """The rows and corners of the specification files, read as one configuration that includes them."""
    with tempfile.TemporaryDirectory() as scratch:
        config = Path(scratch) / "sweep.toml"
        config.write_text("include = [" + ", ".join(json.dumps(item) for item in files) + "]\n")
        try:
            return spec.read(config, root)
        except spec.SpecError as error:
            raise SweepError(f"{source}: {error}") from None


def measured_rows(specification):
    """Rows without samples whose figure the nominal stage measures, limits or not, and the DRV rows,
    whose value without mismatch it measures."""
    return [name for name, row in specification.rows.items()
            if (not row.get("samples") and row["figure"].split(".")[-1] in simulate.FIGURES)
            or name in retention_rows(specification)]


def _conditions(tables, specification, source):
    """(corner, temp) of the nominal stage: those listed, else every one at which a measured row runs."""
    every = []
    for row in measured_rows(specification):
        for condition in specification.conditions(row):
            if condition not in every:
                every.append(condition)
    if tables is None:
        return every
    if not isinstance(tables, list) or not tables:
        raise SweepError(f"{source}: condition must be a non-empty array of [[condition]] tables")
    listed = []
    for table in tables:
        if not isinstance(table, dict):
            raise SweepError(f"{source}: [[condition]] is not a table")
        _unknown(table, {"corner", "temp"}, "[[condition]]", source)
        corner = table.get("corner")
        if corner not in specification.corners:
            raise SweepError(f"{source}: [[condition]] names the corner {corner!r}, which the specification "
                             f"does not define")
        temp = _number(table, "temp", source, positive=False)
        listed.append(spec.Condition(corner, temp))
    return listed


def area(candidate):
    """The bounding box of the bitcell that the generator draws in memory, in um2, or the generator's refusal."""
    try:
        _, cell = build.make_bitcell(candidate.sizing)
    except LayoutError as error:
        return None, f"the layout generator refuses it: {error}"
    box = cell.dbbox()
    return round(box.width() * box.height(), 6), ""


def seed(sweep_seed, candidate):
    """The candidate's seed, from the sweep's seed and the candidate's sizing alone."""
    digest = hashlib.sha256(f"{sweep_seed}:{candidate.key}".encode()).hexdigest()
    return int(digest[:8], 16) % 2**31


@dataclass
class Job:
    condition: simulate.Condition
    study: bool
    candidates: list
    write_only: bool = False
    retention: bool = False
    folder: Path = None
    text: str = ""

    @property
    def part(self):
        return "retention" if self.retention else "write" if self.write_only else "forced"

    def prepare(self, decks):
        sizings = [candidate.sizing for candidate in self.candidates]
        if self.retention:
            self.text = simulate.retention_deck_text(self.condition, sizings)
        else:
            self.text = simulate.deck_text(self.condition, sizings, self.part)
        digest = hashlib.sha256(self.text.encode()).hexdigest()[:12]
        prefix = {"forced": "", "write": "write_", "retention": "retention_"}[self.part]
        self.folder = decks / self.condition.key / f"{prefix}{digest}"
        return self

    def halves(self, decks):
        middle = len(self.candidates) // 2
        return [Job(self.condition, self.study, part, self.write_only, self.retention).prepare(decks)
                for part in (self.candidates[:middle], self.candidates[middle:])]


def conditions_of(sweep):
    """simulate.Condition of every condition of the sweep, with a flag for those at a study supply."""
    found = []
    for condition in sweep.conditions:
        corner = sweep.specification.corners[condition.corner]
        process = corner.get("process", condition.corner)
        found.append((simulate.Condition(condition.corner, process, condition.temp, float(corner["vdd"])), False))
        for supply in sweep.study_supplies:
            found.append((simulate.Condition(condition.corner, process, condition.temp, supply), True))
    return found


def retention_conditions(sweep):
    """The conditions of the sweep at which a DRV row runs, each at its corner's own supply."""
    wanted = []
    for row in retention_rows(sweep.specification):
        wanted += sweep.specification.conditions(row)
    return [condition for condition, study in conditions_of(sweep)
            if not study and spec.Condition(condition.corner, condition.temp) in wanted]


def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False).stdout
    except OSError as error:
        raise simulate.SimulationError(f"ngspice does not start: {error}") from None
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise simulate.SimulationError(f"ngspice --version printed no version: {output[:200]!r}")


class Progress:
    """A bar on a terminal, else a line at every tenth of the work."""

    def __init__(self, total, stream, enabled, what="decks"):
        self.total = total
        self.stream = stream
        self.enabled = enabled
        self.what = what
        self.tty = enabled and hasattr(stream, "isatty") and stream.isatty()
        self.shown = -1

    def update(self, finished, reruns, cpu):
        if not self.enabled or not self.total:
            return
        text = f"{finished}/{self.total} {self.what}, {reruns} reruns, {cpu:.0f} CPU s"
        if self.tty:
            filled = int(30 * finished / self.total)
            self.stream.write(f"\r[{'#' * filled}{'.' * (30 - filled)}] {text}")
            if finished == self.total:
                self.stream.write("\n")
            self.stream.flush()
        else:
            tenth = int(10 * finished / self.total)
            if tenth != self.shown:
                self.shown = tenth
                print(f"sweep: {text}", file=self.stream, flush=True)


def _submitter(jobs, scheduler):
    """Functions that start one deck and return its future, wait for the first futures done and close the pool."""
    if scheduler:
        try:
            from distributed import Client
            from distributed import wait as dask_wait
        except ModuleNotFoundError:
            raise SweepError("--scheduler needs dask.distributed, which is not installed "
                             "(pip install 'coasize[cluster]')") from None
        if isinstance(scheduler, Client):
            client = scheduler
        else:
            try:
                client = Client(scheduler, set_as_default=False)
            except (OSError, ValueError) as error:
                raise SweepError(f"no dask scheduler answers at {scheduler}: {error}") from None

        # the workers have cwd of their own, so they get the folder as an absolute path
        def submit(job):
            return client.submit(simulate.run_deck, str(job.folder.absolute()), job.text, job.part, pure=False)

        # distributed.wait takes the default client, which need not be the one of the futures
        def first(futures):
            with client.as_current():
                return dask_wait(futures, return_when="FIRST_COMPLETED").done

        def close():
            if client is not scheduler:
                client.close()
        return submit, first, close, "dask"

    pool = ThreadPoolExecutor(max_workers=jobs)

    def submit(job):
        return pool.submit(simulate.run_deck, job.folder, job.text, job.part)

    def first(futures):
        return wait(futures, return_when=FIRST_COMPLETED).done

    def close():
        pool.shutdown(wait=False, cancel_futures=True)
    return submit, first, close, "local"


def execute(jobs, decks, workers, scheduler=None, progress=None):
    """Runs the decks and returns the finished ones with their results, the count of reruns and the CPU seconds.

    A failed deck runs again in halves until the candidate that fails alone is found.
    """
    simulate.STOPPING.clear()
    submit, first, close, kind = _submitter(workers, scheduler)

    finished, reruns, cpu = [], 0, 0.0
    running = {}

    def again(parts):
        nonlocal reruns
        for part in parts:
            reruns += 1
            running[submit(part)] = part
        if progress:
            progress.total += len(parts)

    try:
        for job in jobs:
            running[submit(job)] = job
        while running:
            for future in first(list(running)):
                job = running.pop(future)
                try:
                    result = future.result()
                except Exception as error:
                    if kind != "dask":
                        raise
                    raise simulate.SimulationError(f"deck {job.folder} failed on a dask worker: "
                                                   f"{type(error).__name__}: {error}") from error
                if not result["reused"]:
                    cpu += result["cpu"]
                if result["status"] == "failed" and len(job.candidates) > 1:
                    again(job.halves(decks))
                else:
                    finished.append((job, result))
                if progress:
                    progress.update(len(finished), reruns, cpu)
    except BaseException:
        for future in running:
            future.cancel()
        simulate.stop_all()
        raise
    finally:
        close()
    return finished, reruns, cpu


def _read(job, result):
    """The deck's figures reader, or the reason why its candidates have none."""
    if result["status"] == "failed":
        run = "the retention run" if job.retention else "ngspice"
        return None, f"{run} failed on this candidate alone: {result['message']}"
    reader = {"forced": simulate.Deck, "write": simulate.WriteDeck, "retention": simulate.RetentionDeck}[job.part]
    try:
        return reader(job.folder, job.condition, len(job.candidates)), ""
    except (OSError, ValueError) as error:
        return None, f"the output of deck {job.folder} cannot be read: {error}"


def _lines(finished, areas, sweep_seed):
    """The lines of candidates.csv, one for each candidate and condition."""
    writes = {}
    for job, result in finished:
        if job.write_only:
            deck, reason = _read(job, result)
            for index, candidate in enumerate(job.candidates):
                writes[(job.condition, candidate.key)] = (deck, index, reason)

    lines = []
    for job, result in finished:
        if job.write_only:
            continue
        deck, reason = _read(job, result)
        for index, candidate in enumerate(job.candidates):
            sizing = candidate.sizing
            condition = job.condition
            line = {"key": candidate.key, "pullup_width": sizing.pullup_width, "access_width": sizing.access_width,
                    "pulldown_width": sizing.pulldown_width, "length": sizing.length,
                    "pulldown_flavour": sizing.pulldown_flavour, "access_flavour": sizing.access_flavour,
                    "cell_ratio": candidate.cell_ratio, "pullup_ratio": candidate.pullup_ratio,
                    "area_um2": areas[candidate.key], "seed": seed(sweep_seed, candidate),
                    "corner": condition.corner, "temp": condition.temp, "vdd": condition.vdd,
                    "study": "yes" if job.study else "no"}
            line["condition"] = condition
            figures, failures = {}, {}
            if deck is None:
                failures = {name: reason for name in simulate.FIGURES if name != "write_margin"}
            else:
                figures, failures = deck.figures(index)
            write_deck, write_index, write_reason = writes[(condition, candidate.key)]
            if write_deck is None:
                failures["write_margin"] = write_reason
            else:
                found, lost = write_deck.figures(write_index)
                figures.update(found)
                failures.update(lost)
            for name in (*simulate.FIGURES, *simulate.RETENTION_FIGURES):
                line[name] = figures.get(name, "")
            line["failures"] = failures
            _settle(line)
            lines.append(line)
    return lines


def _settle(line):
    """The line's status and reason from the reason of each figure that failed."""
    if line["failures"]:
        grouped = {}
        for name, text in line["failures"].items():
            grouped.setdefault(text, []).append(name)
        line.update(status="failed", reason="; ".join(f"{', '.join(names)}: {text}"
                                                     for text, names in grouped.items()))
    else:
        line.update(status="ok", reason="")


def _add_retention(lines, finished):
    """Puts the DRV of each candidate and condition that the retention decks ran, or its reason, into its line."""
    found = {}
    for job, result in finished:
        deck, reason = _read(job, result)
        for index, candidate in enumerate(job.candidates):
            if deck is None:
                found[(job.condition, candidate.key)] = ({}, {name: reason for name in simulate.RETENTION_FIGURES})
            else:
                found[(job.condition, candidate.key)] = deck.figures(index)
    for line in lines:
        if (line["condition"], line["key"]) not in found:
            continue
        figures, failures = found.pop((line["condition"], line["key"]))
        for name in simulate.RETENTION_FIGURES:
            line[name] = figures.get(name, "")
        line["failures"].update(failures)
        _settle(line)
    if found:
        raise SweepError(f"the retention decks ran {len(found)} candidates and conditions that have no line")


def worst_drv(lines):
    """(DRV in volts, where) of the greatest DRV among the lines, or None when no line has one."""
    values = {f"{line['key']} at {line['corner']}, {line['temp']:g} C": float(line["drv"])
              for line in lines if line["drv"] != ""}
    if not values:
        return None
    where, value = retention.worst(values)
    return value, where


def _manifest(sweep, root):
    files = {str(sweep.path): sweep.text}
    for name in sweep.spec_files:
        files[name] = (root / name).read_text()
    return {"sweep": sweep.name, "ngspice": ngspice_version(), "pdk": str(kit.model_library()),
            "inputs": {name: hashlib.sha256(text.encode()).hexdigest() for name, text in files.items()}}


def judge(sweep, lines, rows=None):
    """For each candidate key, the nominal rows (or those given) that it fails or could not be judged on,
    over the conditions run."""
    verdicts = {}
    by_key = {}
    for line in lines:
        if line["study"] == "no":
            by_key.setdefault(line["key"], {})[(line["corner"], float(line["temp"]))] = line
    for key, runs in by_key.items():
        missed = []
        for row in STAGE_ROWS["nominal"] if rows is None else rows:
            if row not in sweep.specification.rows:
                continue
            spec_row = sweep.specification.rows[row]
            figure = spec_row["figure"].split(".")[-1]
            for condition in sweep.specification.conditions(row):
                line = runs.get((condition.corner, condition.temp))
                if line is None:
                    continue
                value = line[figure]
                if value == "" or spec.judge(float(value), spec_row) != "met":
                    missed.append(row)
                    break
        verdicts[key] = missed
    return verdicts


def run(sweep, root=None, runs="runs", workers=None, scheduler=None, out=None, progress=True):
    """Runs the stages of a sweep and writes runs/NAME/candidates.csv. Returns the summary as a dict."""
    out = out or sys.stdout
    root = Path(root) if root is not None else Path()
    workers = workers or os.cpu_count() or 1
    if all(stage in sweep.stages for stage in SAMPLE_STAGES):
        try:
            import matplotlib  # noqa: F401
        except ModuleNotFoundError:
            raise SweepError("the sets' plots need matplotlib, which is not installed "
                             "(pip install 'coasize[plots]')") from None
    started = time.monotonic()
    folder = Path(runs) / sweep.name
    decks = folder / "decks"
    folder.mkdir(parents=True, exist_ok=True)

    manifest = _manifest(sweep, root)
    manifest_path = folder / "manifest.json"
    if manifest_path.is_file():
        try:
            previous = json.loads(manifest_path.read_text())
        except ValueError:
            previous = {}
        if previous.get("ngspice") != manifest["ngspice"] or previous.get("pdk") != manifest["pdk"]:
            print(f"sweep: ngspice or the kit changed since the last run in {folder}, so no deck is reused",
                  file=out)
            shutil.rmtree(decks, ignore_errors=True)
    manifest_path.write_text(json.dumps(manifest, indent=1) + "\n")

    areas, dropped, kept = {}, [], []
    for refused in sweep.refused:
        dropped.append({**refused.values, "area_um2": "", "reason": refused.reason})
    over = generator = 0
    for candidate in sweep.candidates:
        value, reason = area(candidate)
        sizing = candidate.sizing
        values = {"pullup_width": sizing.pullup_width, "cell_ratio": candidate.cell_ratio,
                  "pullup_ratio": candidate.pullup_ratio, "access_width": sizing.access_width,
                  "pulldown_width": sizing.pulldown_width, "length": sizing.length,
                  "pulldown_flavour": sizing.pulldown_flavour, "access_flavour": sizing.access_flavour}
        if value is None:
            generator += 1
            dropped.append({**values, "area_um2": "", "reason": reason})
        elif value > sweep.area_limit + 1e-9:
            over += 1
            dropped.append({**values, "area_um2": value,
                            "reason": f"area {value:g} um2 is over the sweep's limit of {sweep.area_limit:g} um2"})
        else:
            areas[candidate.key] = value
            kept.append(candidate)

    jobs = []
    for condition, study in conditions_of(sweep):
        for start in range(0, len(kept), sweep.deck_size):
            jobs.append(Job(condition, study, kept[start:start + sweep.deck_size]).prepare(decks))
        for start in range(0, len(kept), simulate.WRITE_DECK):
            jobs.append(Job(condition, study, kept[start:start + simulate.WRITE_DECK], write_only=True).prepare(decks))

    print(f"sweep {sweep.name}: stages {', '.join(sweep.stages)}; {len(kept)} candidates at "
          f"{len(conditions_of(sweep))} conditions in {len(jobs)} decks of up to {sweep.deck_size}, "
          f"{'on ' + str(scheduler) if scheduler else str(workers) + ' workers'}", file=out, flush=True)
    bar = Progress(len(jobs), sys.stderr, progress)
    finished, reruns, cpu = execute(jobs, decks, workers, scheduler, bar)
    lines = _lines(finished, areas, sweep.seed)

    others = [row for row in STAGE_ROWS["nominal"] if row not in retention_rows(sweep.specification)]
    verdicts = judge(sweep, lines, others)
    reached = [candidate for candidate in kept if verdicts.get(candidate.key) == []]
    drv_conditions = retention_conditions(sweep)
    drv_jobs = []
    for condition in drv_conditions:
        for start in range(0, len(reached), simulate.RETENTION_DECK):
            part = reached[start:start + simulate.RETENTION_DECK]
            drv_jobs.append(Job(condition, False, part, retention=True).prepare(decks))
    print(f"sweep {sweep.name}: DRV of {len(reached)} candidates that meet the other nominal rows, at "
          f"{len(drv_conditions)} conditions in {len(drv_jobs)} decks of up to {simulate.RETENTION_DECK}",
          file=out, flush=True)
    drv_finished, drv_reruns, drv_cpu = [], 0, 0.0
    if drv_jobs:
        bar = Progress(len(drv_jobs), sys.stderr, progress, "DRV decks")
        drv_finished, drv_reruns, drv_cpu = execute(drv_jobs, decks, workers, scheduler, bar)
    _add_retention(lines, drv_finished)
    order = {key: index for index, key in enumerate(candidate.key for candidate in kept)}
    place = {(condition.corner, condition.temp, condition.vdd): index
             for index, (condition, _) in enumerate(conditions_of(sweep))}
    lines.sort(key=lambda line: (order[line["key"]], place[(line["corner"], line["temp"], line["vdd"])]))

    _write_csv(folder / "candidates.csv", COLUMNS, lines)
    _write_csv(folder / "dropped.csv", ("pullup_width", "cell_ratio", "pullup_ratio", "access_width",
                                        "pulldown_width", "length", "pulldown_flavour", "access_flavour",
                                        "area_um2", "reason"), dropped)

    verdicts = judge(sweep, lines)
    failed = sorted({line["key"] for line in lines if line["status"] == "failed"})
    drv_failed = sorted({line["key"] for line in lines
                         if any(name in line["failures"] for name in simulate.RETENTION_FIGURES)})
    reused = [result for _, result in finished if result["reused"]]
    drv_reused = [result for _, result in drv_finished if result["reused"]]
    worst = worst_drv(lines)
    summary = {
        "candidates": len(sweep.candidates) + len(sweep.refused),
        "refused": len(sweep.refused) + generator,
        "over_area": over,
        "simulated": len(kept),
        "failed": len(failed),
        "decks": len(jobs) + reruns + len(drv_jobs) + drv_reruns,
        "decks_reused": len(reused) + len(drv_reused),
        "reruns": reruns + drv_reruns,
        "cpu_seconds": cpu + drv_cpu,
        "wall_seconds": time.monotonic() - started,
        "meet_nominal": sum(1 for missed in verdicts.values() if not missed),
        "drv_candidates": len(reached),
        "drv_conditions": len(drv_conditions),
        "drv_decks": len(drv_jobs) + drv_reruns,
        "drv_decks_reused": len(drv_reused),
        "drv_reruns": drv_reruns,
        "drv_cpu_seconds": drv_cpu,
        "drv_failed": len(drv_failed),
        "worst_drv": worst[0] if worst else None,
        "worst_drv_at": worst[1] if worst else "",
    }
    if all(stage in sweep.stages for stage in SAMPLE_STAGES):
        from coasize import select

        orders = select.sets(lines, sweep.specification)
        started_stage = time.monotonic()
        screenings = screen_sets(sweep, orders, kept, folder / "mismatch", workers, scheduler, out)
        selected = select.write_report(folder, lines, sweep.specification, dropped, sweep.area_limit,
                                       screens_of(screenings, sweep.specification), sweep.set_size, sweep.name)
        rows_cpu = {}
        for screening in screenings.values():
            for (figure, _), seconds in screening.cpu.items():
                rows_cpu[figure] = rows_cpu.get(figure, 0.0) + seconds
        summary.update({
            "mismatch_candidates": len(screenings),
            "mismatch_met": sum(1 for screening in screenings.values() if screening.status == "met"),
            "mismatch_decks": sum(screening.decks for screening in screenings.values()),
            "mismatch_reruns": sum(screening.reruns for screening in screenings.values()),
            "mismatch_cpu_seconds": sum(rows_cpu.values()),
            "mismatch_cpu_by_figure": rows_cpu,
            "mismatch_wall_seconds": time.monotonic() - started_stage,
            "sets": {name: list(members) for name, members in selected["sets"].items()},
            "wall_seconds": time.monotonic() - started,
        })
    _report(sweep, summary, folder, out)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def _mismatch_submit(scheduler):
    """submit(function, *arguments) for the mismatch stage's decks on a dask client, and its closer."""
    from distributed import Client

    client = scheduler if isinstance(scheduler, Client) else Client(scheduler, set_as_default=False)

    def submit(function, *arguments):
        return client.submit(function, *arguments, pure=False)

    def close():
        if client is not scheduler:
            client.close()
    return submit, close


def screen_sets(sweep, orders, kept, folder, workers, scheduler=None, out=None):
    """Screens the set members over every row with samples in set order, each candidate once, until each set
    holds sweep.set_size members that meet every row or its order runs out. Returns {key: Screening}."""
    from coasize import mismatch

    out = out or sys.stdout
    candidates = {candidate.key: candidate for candidate in kept}
    submit, close = _mismatch_submit(scheduler) if scheduler else (None, None)
    screenings = {}
    try:
        for name, order in orders.items():
            met = 0
            for key in order:
                if met >= sweep.set_size:
                    break
                if key not in screenings:
                    print(f"sweep {sweep.name}: mismatch stage, {name} set, {key}", file=out, flush=True)
                    screenings[key] = _screen(mismatch, candidates[key], sweep, folder / key, workers, submit)
                    print(f"sweep {sweep.name}: {key} {screenings[key].status}, "
                          f"{sum(screenings[key].cpu.values()):.1f} CPU s", file=out, flush=True)
                if screenings[key].status == "met":
                    met += 1
    finally:
        if close:
            close()
    return screenings


def _screen(mismatch, candidate, sweep, folder, workers, submit):
    """One candidate's Screening, the rows of the mismatch stage first and those of the drv stage only when the
    others are met, since the DRV over its samples costs about 98% of a screening (README, Sweep). A candidate that
    misses a cheap row leaves every set, so the rows it did not reach are never reported."""
    plans = mismatch.plan(sweep)
    cheap = [found.row for found in plans if found.row not in STAGE_ROWS["drv"]]
    costly = [found.row for found in plans if found.row in STAGE_ROWS["drv"]]
    first = mismatch.screen(candidate, sweep, folder, workers, submit, rows=cheap) if cheap else None
    if first is not None and (first.status != "met" or not costly):
        return first
    second = mismatch.screen(candidate, sweep, folder, workers, submit, rows=costly)
    if first is None:
        return second
    first.rows.update(second.rows)
    first.measurements.update(second.measurements)
    first.cpu.update(second.cpu)
    first.decks += second.decks
    first.reruns += second.reruns
    return first


def screens_of(screenings, specification):
    """select's {key: {row: Screen}} from the mismatch stage's Screenings."""
    from coasize import select

    found = {}
    for key, screening in screenings.items():
        rows = {}
        for name, row in screening.rows.items():
            if row.status == "failed":
                lost = next(sample for samples in row.samples.values() for sample in samples if sample.failed)
                rows[name] = select.screen(specification, name, None, lost.condition.corner, lost.condition.temp,
                                           lost.index, None, reason="; ".join(row.reasons[:3]))
                continue
            values = [sample.value for sample in row.samples[row.condition]]
            sample = row.index if row.plan.statistic is None else None
            rows[name] = select.screen(specification, name, row.judged, row.condition.corner, row.condition.temp,
                                       sample, row.spread, values)
        found[key] = rows
    return found


def _write_csv(path, columns, lines):
    partial = path.with_suffix(".partial")
    with open(partial, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(columns), extrasaction="ignore")
        writer.writeheader()
        for line in lines:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in line.items()})
    partial.replace(path)


def _report(sweep, summary, folder, out):
    print(f"candidates: {summary['candidates']}, of which {summary['refused']} refused, {summary['over_area']} over "
          f"the area limit of {sweep.area_limit:g} um2, {summary['simulated']} simulated and {summary['failed']} "
          f"failed at one condition or more", file=out)
    print(f"decks: {summary['decks']}, of which {summary['reruns']} reruns in halves of failed decks and "
          f"{summary['decks_reused']} finished decks reused", file=out)
    print(f"CPU: {summary['cpu_seconds']:.1f} s in ngspice in the decks run now, wall {summary['wall_seconds']:.1f} s",
          file=out)
    print(f"DRV: {summary['drv_candidates']} of {summary['simulated']} candidates meet the other nominal rows and "
          f"were bisected at {summary['drv_conditions']} conditions, in {summary['drv_decks']} of the decks, of which "
          f"{summary['drv_reruns']} reruns and {summary['drv_decks_reused']} reused, {summary['drv_cpu_seconds']:.1f} "
          f"CPU s; {summary['drv_failed']} failed at one condition or more", file=out)
    if summary["worst_drv"] is not None:
        print(f"worst DRV without mismatch: {summary['worst_drv']:.3f} V, {summary['worst_drv_at']}", file=out)
    for stage in ("area", "nominal", "mismatch", "drv"):
        rows = [row for row in binding_rows(sweep.specification) if stage in stages_of(row)]
        if not rows:
            continue
        samples = stage in ("mismatch", "drv")
        named = [f"{row} over {sweep.specification.rows[row]['samples']} samples"
                 if samples and sweep.specification.rows[row].get("samples") else
                 f"{row} without mismatch" if sweep.specification.rows[row].get("samples") else row for row in rows]
        ran = stage == "area" or stage in sweep.stages
        state = "screened" if ran else "not screened, the sweep file leaves the stage out"
        print(f"stage {stage}: {', '.join(named)} {state}", file=out)
    for row in binding_rows(sweep.specification):
        if not stages_of(row):
            print(f"row {row}: judged by sign-off only, {SIGNOFF_ONLY.get(row, 'no stage of the sweep has it')}",
                  file=out)
    print(f"{summary['meet_nominal']} of {summary['simulated']} candidates meet every nominal row at the "
          f"conditions run", file=out)
    if "mismatch_candidates" in summary:
        figures = ", ".join(f"{figure} {seconds:.1f}" for figure, seconds in summary["mismatch_cpu_by_figure"].items())
        print(f"mismatch: {summary['mismatch_candidates']} candidates screened in set order, "
              f"{summary['mismatch_met']} meet every row with samples, {summary['mismatch_decks']} decks of which "
              f"{summary['mismatch_reruns']} reruns, {summary['mismatch_cpu_seconds']:.1f} CPU s in the decks run "
              f"now ({figures}), wall {summary['mismatch_wall_seconds']:.1f} s", file=out)
        for name, members in summary["sets"].items():
            print(f"set {name}: {', '.join(members) if members else 'empty'}", file=out)
        print(f"wrote {folder / 'candidates.csv'}, {folder / 'dropped.csv'} and {folder / 'sets.md'}", file=out)
        return
    print(f"wrote {folder / 'candidates.csv'} and {folder / 'dropped.csv'}", file=out)
