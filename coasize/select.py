import csv
import io
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot
from matplotlib.ticker import MaxNLocator

from coasize import simulate, spec, sweep
from coasize.sizing import Sizing

FIGURES = (*simulate.FIGURES, *simulate.RETENTION_FIGURES)
NUMBERS = ("pullup_width", "access_width", "pulldown_width", "length", "cell_ratio", "pullup_ratio", "area_um2",
           "temp", "vdd")
DROPPED_COLUMNS = ("pullup_width", "cell_ratio", "pullup_ratio", "access_width", "pulldown_width", "length",
                   "pulldown_flavour", "access_flavour", "area_um2", "reason")
STATUSES = ("passed", "marginal", "failed", "not screened")
WANTED = 5

# a member to take passes every row over samples by this many spreads between draws, since
# signoff draws its own samples on the extracted netlist
ROBUST = 2.0

# pull-down and access flavours, each with its colour and marker
MIXES = {("svt", "svt"): ("tab:blue", "o"), ("svt", "lvt"): ("tab:orange", "s"),
         ("lvt", "svt"): ("tab:green", "^"), ("lvt", "lvt"): ("tab:red", "D")}
SIZE = (9.0, 4.5)
DPI = 100

NO_WEIGHTS = ("The slides give a weighted criterion for the hardened (RH) set alone and none for HD or HP, "
              "so none is applied to this set.")
DENSE_ORDER = ("least drawn area, then least WPU, then least WPD + WPG, then the subcircuit name. The slides sort "
               "HD cells by min(WPD + WPG) at min(WPU). Their sum of widths stands for the area, which the generator "
               "draws here, so the drawn area comes first and the slides' criterion breaks its ties. The generator "
               "often draws two flavour mixes of one sizing at the same area, and then the name puts lvt before svt.")
FAST_ORDER = ("least WPU, then greatest worst-case read current (the least over the conditions of the row "
              "{row}), then the subcircuit name. This is the slides' HP criterion, max(Ion) at min(WPU).")

# the figures of the flavour plot, each with the side on which it is worse
STUDY_FIGURES = (("read_snm", "least", "read SNM (V)"), ("write_margin", "least", "write margin (V)"),
                 ("read_current", "least", "read current (uA)"), ("leakage", "greatest", "standby leakage (pA)"))


class SelectError(ValueError):
    pass


class Gap(NamedTuple):
    """A condition of a row at which a candidate has no value: 'no line', 'failed' or 'not measured'."""
    corner: str
    temp: float
    cause: str
    reason: str


@dataclass(frozen=True)
class Worst:
    """The worst value of one row over its conditions, or None when no condition has one."""
    row: str
    figure: str
    value: float | None
    corner: str = ""
    temp: float | None = None
    gaps: tuple = ()

    @property
    def where(self):
        return f"{self.corner}, {self.temp:g} C" if self.value is not None else ""


@dataclass(frozen=True)
class Drop:
    """Why the nominal stage drops a candidate: the first row in the specification's order that drops it.

    cause is 'failed' (the figure failed at a condition), 'no line' (no line at a condition of the row),
    'missed' (the worst value misses the limit) or 'not measured' (the figure is empty without a failure,
    as the DRV of a candidate that the retention decks did not reach). A row that fails, lacks a line or
    misses is taken before one that was not measured."""
    key: str
    row: str
    cause: str
    figure: str


@dataclass(frozen=True)
class Cell:
    key: str
    pullup_width: float
    access_width: float
    pulldown_width: float
    length: float
    pulldown_flavour: str
    access_flavour: str
    cell_ratio: float
    pullup_ratio: float
    area: float

    @property
    def mix(self):
        return self.pulldown_flavour, self.access_flavour

    @property
    def sizing(self):
        return self.pullup_width, self.access_width, self.pulldown_width, self.length


@dataclass(frozen=True)
class Screen:
    """The mismatch stage's result for one candidate and one binding row with samples.

    | Field | Meaning |
    |---|---|
    | value | worst value over the row's samples and conditions, or the row's statistic (the mean less |
    |       | or plus three sigma of a 3sigma row), in the row's unit; None when the stage could not measure it |
    | corner, temp | the condition of that value |
    | sample | 0-based index of the worst sample at that condition, None for a statistic |
    | margin | distance inside the limit, value - min or max - value; None without a value |
    | spread | spread between draws in the row's unit, by which the sweep's draw may differ from |
    |        | signoff's; None when unknown |
    | status | passed, marginal (passes by less than the spread, or the spread is unknown) or failed |
    | reason | why the figure failed without a value |
    | values | every sample's value at (corner, temp) in sample order, for the histograms; may be empty |

    The results come in as {candidate key: {row: Screen}}, and screen() builds a Screen with its margin and
    status from the value and the spread. A candidate that the stage did not reach has no entry, and a row
    missing from a candidate's entry was not run on it; both are reported as not screened, never as passing."""
    value: float | None
    corner: str
    temp: float
    sample: int | None
    margin: float | None
    spread: float | None
    status: str
    reason: str = ""
    values: tuple = ()


def _segment():
    names = "|".join(sorted(FIGURES, key=len, reverse=True))
    return re.compile(rf"(?:^|; )((?:(?:{names}), )*(?:{names})): ")


SEGMENT = _segment()


def nominal_rows(specification):
    """The binding rows that the nominal stage screens without samples, the drv row's nominal figure among
    them, in the specification's order."""
    return [row for row in sweep.binding_rows(specification) if row in sweep.STAGE_ROWS["nominal"]]


def sample_rows(specification):
    """The binding rows that the mismatch and drv stages screen over samples, in the specification's order."""
    staged = (*sweep.STAGE_ROWS["mismatch"], *sweep.STAGE_ROWS["drv"])
    return [row for row in sweep.binding_rows(specification)
            if row in staged and specification.rows[row].get("samples")]


def margin(value, spec_row):
    """The distance of value inside the row's limits, in the row's unit: positive inside, negative outside."""
    bounds = []
    if "min" in spec_row:
        bounds.append(value - spec_row["min"])
    if "max" in spec_row:
        bounds.append(spec_row["max"] - value)
    if not bounds:
        raise SelectError(f"row {spec_row.get('name')!r} has no limit")
    return min(bounds)


def reasons(line):
    """The reason of each figure that failed on a line: its failures when sweep.run built it, else read from its
    reason. A failed line whose reason names no figure fails every figure.

    The reason joins 'names: text' parts with '; ', and a message may hold the same pattern, so a part is
    taken to start only where every figure it names is empty, as every failed figure is."""
    if "failures" in line:
        return dict(line["failures"])
    if line["status"] == "ok":
        return {}
    text = line["reason"]
    starts = [match for match in SEGMENT.finditer(text)
              if all(line.get(name, "") == "" for name in match.group(1).split(", "))]
    if not starts or starts[0].start() != 0:
        return {name: text or "failed without a reason" for name in FIGURES}
    found = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        for name in match.group(1).split(", "):
            found[name] = text[match.end():end]
    return found


def _runs(lines):
    """{key: {(corner, temp): line}} of the lines at the corners' own supplies; study lines never count."""
    runs = {}
    for number, line in enumerate(lines, 1):
        found = runs.setdefault(line["key"], {})
        if line["study"] == "yes":
            continue
        if line["study"] != "no":
            raise SelectError(f"line {number}, {line['key']}: study is {line['study']!r}, not yes or no")
        place = (line["corner"], float(line["temp"]))
        if place in found:
            raise SelectError(f"{line['key']} has two lines at {place[0]}, {place[1]:g} C at the corner's own supply")
        found[place] = line
    return runs


def _worst(runs, specification, row):
    spec_row = specification.rows[row]
    figure = sweep.figure_of(specification, row)
    found, gaps = None, []
    for condition in specification.conditions(row):
        line = runs.get((condition.corner, condition.temp))
        if line is None:
            gaps.append(Gap(condition.corner, condition.temp, "no line", ""))
            continue
        failed = reasons(line).get(figure)
        value = line[figure]
        if failed is not None:
            gaps.append(Gap(condition.corner, condition.temp, "failed", failed))
            continue
        if value == "" or value is None:
            gaps.append(Gap(condition.corner, condition.temp, "not measured", ""))
            continue
        value = float(value)
        if not math.isfinite(value):
            gaps.append(Gap(condition.corner, condition.temp, "failed", f"{figure} is {value}"))
            continue
        if found is None or margin(value, spec_row) < margin(found[0], spec_row):
            found = (value, condition)
    if found is None:
        return Worst(row, figure, None, gaps=tuple(gaps))
    return Worst(row, figure, found[0], found[1].corner, found[1].temp, tuple(gaps))


def worst(lines, specification):
    """{key: {row: Worst}}: for each candidate and each row of nominal_rows, the worst value over the row's
    corners and temperatures (least for a min row, greatest for a max row) with its condition. Only the lines
    at the corners' own supplies count, never the study supplies. Ties keep the first condition in the row's
    order. Conditions without a value are listed in the Worst's gaps and left out of the worst."""
    rows = nominal_rows(specification)
    return {key: {row: _worst(runs, specification, row) for row in rows}
            for key, runs in _runs(lines).items()}


def _cause(found, specification):
    spec_row = specification.rows[found.row]
    unit = spec_row.get("unit", "")
    for gap in found.gaps:
        if gap.cause == "no line":
            return "no line", f"no line at {gap.corner}, {gap.temp:g} C"
        if gap.cause == "failed":
            return "failed", f"{found.figure} failed at {gap.corner}, {gap.temp:g} C: {gap.reason}"
    if found.value is not None and spec.judge(found.value, spec_row) != "met":
        bound = "min" if "min" in spec_row and found.value < spec_row["min"] else "max"
        return "missed", (f"{found.figure} {found.value:.4g} {unit} at {found.where}, against the {bound} of "
                          f"{spec_row[bound]:g} {unit}").replace("  ", " ")
    for gap in found.gaps:
        return "not measured", f"{found.figure} not measured at {gap.corner}, {gap.temp:g} C"
    if found.value is None:
        return "not measured", f"{found.figure} has no condition"
    return None


def drop(lines, specification, worsts=None):
    """(kept, dropped): the keys that meet every row of nominal_rows, in the lines' order, and {key: Drop} of the
    others. A candidate is dropped when a figure that a row needs failed at a condition, when it has no line at
    a condition of a row, when its worst value misses a row's limit, or when a row's figure is empty without a
    failure. worsts, when given, is worst(lines, specification)."""
    worsts = worst(lines, specification) if worsts is None else worsts
    kept, dropped = [], {}
    for key, rows in worsts.items():
        found = soft = None
        for row in nominal_rows(specification):
            cause = _cause(rows[row], specification)
            if cause is None:
                continue
            if cause[0] == "not measured":
                soft = soft or Drop(key, row, *cause)
                continue
            found = Drop(key, row, *cause)
            break
        found = found or soft
        if found is None:
            kept.append(key)
        else:
            dropped[key] = found
    return kept, dropped


def cells(lines):
    """{key: Cell}, the sizing and area of each candidate. Lines of one key that disagree raise SelectError."""
    found = {}
    for line in lines:
        cell = Cell(line["key"], *(float(line[name]) for name in ("pullup_width", "access_width", "pulldown_width",
                                                                   "length")),
                    line["pulldown_flavour"], line["access_flavour"], float(line["cell_ratio"]),
                    float(line["pullup_ratio"]), float(line["area_um2"]))
        if found.setdefault(cell.key, cell) != cell:
            raise SelectError(f"the lines of {cell.key} give two sizings or areas")
    return found


def dense_order(keys, found):
    """The keys in the dense set's order, with found = cells(lines).

    The key is (drawn area, WPU, WPD + WPG, subcircuit name), each least first. The slides' HD criterion,
    min(WPD + WPG) at min(WPU), fixes the pull-up first and then takes the least sum of the other widths,
    which stands for the area. The generator draws each candidate, so its drawn area comes first and the
    slides' criterion orders the candidates of equal area. The generator often draws two flavour mixes of one
    sizing at the same area, and the name then puts lvt before svt. Widths and areas are rounded to 0.1 nm
    and 1e-6 um2 so that float noise ties equal sizes."""
    def rank(key):
        cell = found[key]
        return (round(cell.area, 6), round(cell.pullup_width, 4),
                round(cell.pulldown_width + cell.access_width, 4), key)
    return sorted(keys, key=rank)


def _row_of(specification, figure):
    for row in nominal_rows(specification):
        if sweep.figure_of(specification, row) == figure:
            return row
    raise SelectError(f"{specification.path}: no binding row without samples judges {figure}")


def fast_order(keys, found, worsts, specification):
    """The keys in the fast set's order, with found = cells(lines) and worsts = worst(lines, specification).

    The key is (WPU least first, worst read current greatest first, subcircuit name), the slides' HP criterion
    max(Ion) at min(WPU). The worst read current is the least over the conditions of the read current row.
    A candidate without it raises SelectError."""
    row = _row_of(specification, "read_current")

    def rank(key):
        value = worsts[key][row].value
        if value is None:
            raise SelectError(f"{key} has no worst {row}, so the fast set cannot place it")
        return round(found[key].pullup_width, 4), -value, key
    return sorted(keys, key=rank)


def sets(lines, specification):
    """The provisional sort: {'dense': keys, 'fast': keys} of the candidates that meet every nominal row."""
    worsts = worst(lines, specification)
    kept, _ = drop(lines, specification, worsts)
    found = cells(lines)
    return {"dense": dense_order(kept, found), "fast": fast_order(kept, found, worsts, specification)}


def screen(specification, row, value, corner, temp, sample, spread, values=(), reason=""):
    """A Screen of one candidate and row with its margin and status: failed without a value or outside the
    limit, marginal inside it by less than the spread or with an unknown spread, else passed."""
    if row not in sample_rows(specification):
        raise SelectError(f"row {row} is not a binding row with samples of {specification.path}")
    spec_row = specification.rows[row]
    if spread is not None and (not math.isfinite(spread) or spread < 0):
        raise SelectError(f"{row}: the spread between draws is {spread!r}, not a number of 0 or more")
    if value is None or not math.isfinite(value):
        return Screen(None, corner, float(temp), sample, None, spread, "failed", reason or "no value",
                      tuple(values))
    distance = margin(value, spec_row)
    if spec.judge(value, spec_row) != "met":
        status = "failed"
    elif spread is None or distance < spread:
        status = "marginal"
    else:
        status = "passed"
    return Screen(value, corner, float(temp), sample, distance, spread, status, reason, tuple(values))


def _check_screens(screens, kept, specification):
    """Refuses results that name a dropped or unknown candidate or a row without samples, or whose margin or
    status does not follow from the value and the spread."""
    rows = sample_rows(specification)
    for key, found in screens.items():
        if key not in kept:
            raise SelectError(f"the mismatch results name {key}, which did not meet the nominal rows")
        for row, result in found.items():
            if row not in rows:
                raise SelectError(f"the mismatch results of {key} name {row}, not a binding row with samples")
            if not isinstance(result, Screen):
                raise SelectError(f"the mismatch result of {key} at {row} is a {type(result).__name__}, not a Screen")
            again = screen(specification, row, result.value, result.corner, result.temp, result.sample,
                           result.spread, result.values, result.reason)
            if again.status != result.status:
                raise SelectError(f"the mismatch result of {key} at {row} says {result.status}, and its value and "
                                  f"spread give {again.status}")
            if (again.margin is None) != (result.margin is None) or (
                    again.margin is not None and abs(again.margin - result.margin) > 1e-9):
                raise SelectError(f"the mismatch result of {key} at {row} gives the margin {result.margin!r}, "
                                  f"and its value gives {again.margin!r}")
            if result.values and result.sample is not None and result.value is not None:
                if not 0 <= result.sample < len(result.values) or result.values[result.sample] != result.value:
                    raise SelectError(f"the mismatch result of {key} at {row}: sample {result.sample} of its values "
                                      f"is not its worst value {result.value}")
                spec_row = specification.rows[row]
                worse = [index for index, value in enumerate(result.values)
                         if margin(value, spec_row) < result.margin]
                if worse:
                    raise SelectError(f"the mismatch result of {key} at {row}: sample {worse[0]} is worse than its "
                                      f"worst value {result.value}")


class Entry(NamedTuple):
    row: str
    value: str
    where: str
    sample: str
    limit: str
    margin: str
    spread: str
    status: str


def _limit_text(spec_row):
    unit = spec_row.get("unit", "")
    parts = [f"{bound} {spec_row[bound]:g} {unit}".strip() for bound in ("min", "max") if bound in spec_row]
    return ", ".join(parts)


def _value_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def _margin_text(value, unit):
    return f"{value:+.4g} {unit}".strip()


def _spread_text(value, unit):
    return "unknown" if value is None else f"{value:.4g} {unit}".strip()


def entries(key, cell, rows, found, specification):
    """The report's entries of one kept candidate, one for each binding row and two for a row that is
    screened both without and over samples. rows = worst(...)[key], found = its Screens or {}."""
    listed = []
    for row in sweep.binding_rows(specification):
        spec_row = specification.rows[row]
        unit = spec_row.get("unit", "")
        limit = _limit_text(spec_row)
        samples = spec_row.get("samples")
        if row in sweep.STAGE_ROWS["area"]:
            status = "passed" if spec.judge(cell.area, spec_row) == "met" else "failed"
            listed.append(Entry(row, _value_text(cell.area, unit), "drawn", "", limit,
                                _margin_text(margin(cell.area, spec_row), unit), "", status))
            continue
        if row in rows:
            result = rows[row]
            label = f"{row} without mismatch" if samples else row
            listed.append(Entry(label, _value_text(result.value, unit), result.where, "", limit,
                                _margin_text(margin(result.value, spec_row), unit), "", "passed"))
        if row in sample_rows(specification):
            label = f"{row} over {samples} samples"
            result = found.get(row)
            if result is None:
                listed.append(Entry(label, "", "", "", limit, "", "", "not screened"))
            elif result.value is None:
                listed.append(Entry(label, f"failed: {result.reason}", f"{result.corner}, {result.temp:g} C", "",
                                    limit, "", "", "failed"))
            else:
                sample = "statistic" if result.sample is None else str(result.sample)
                listed.append(Entry(label, _value_text(result.value, unit), f"{result.corner}, {result.temp:g} C",
                                    sample, limit, _margin_text(result.margin, unit), _spread_text(result.spread, unit),
                                    result.status))
        elif row not in rows:
            listed.append(Entry(row, "", "sign-off only", "", limit, "", "", "not screened"))
    return listed


def overall(listed):
    """A member's status over the entries that the sweep screens: failed, then not screened, then marginal,
    else passed. The rows that sign-off alone judges do not count."""
    statuses = {entry.status for entry in listed if entry.where != "sign-off only"}
    for status in ("failed", "not screened", "marginal"):
        if status in statuses:
            return status
    return "passed"


def _first_failure(listed):
    for entry in listed:
        if entry.status == "failed":
            return entry.row
    return ""


def robustness(screens):
    """(least margin in spreads, its row) over a member's screens of rows with samples; (None, row) where a row
    failed or has no spread or margin, and (None, None) for a member without screens."""
    least, where = None, None
    for row, result in screens.items():
        if result.status == "failed" or result.margin is None or not result.spread:
            return None, row
        ratio = result.margin / result.spread
        if least is None or ratio < least:
            least, where = ratio, row
    return least, where


def robust_pick(chosen, screens, specification, times=ROBUST):
    """(key, ratio, row, first): the first member whose every row with samples passes by at least times its
    spread, first True; else the member whose least margin in spreads is greatest, first False. A member
    with a row not screened counts in neither. (None, None, None, False) when no member was screened in full."""
    rows = sample_rows(specification)
    best = (None, None, None, False)
    for key in chosen:
        found = screens.get(key, {})
        if not rows or any(row not in found for row in rows):
            continue
        ratio, row = robustness({name: found[name] for name in rows})
        if ratio is None:
            continue
        if ratio >= times:
            return key, ratio, row, True
        if best[1] is None or ratio > best[1]:
            best = (key, ratio, row, False)
    return best


def members(order, statuses, wanted=WANTED):
    """(members, left): the first wanted keys of order whose status is not failed, and the failed keys met
    on the way to them."""
    chosen, left = [], []
    for key in order:
        if len(chosen) == wanted:
            break
        (left if statuses[key] == "failed" else chosen).append(key)
    return chosen, left


def _rows(path, columns):
    """(line number, row) of a CSV file that coasize sweep wrote with the given columns. Faults raise SelectError."""
    if not path.is_file():
        raise SelectError(f"{path}: not found; coasize sweep writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SelectError(f"{path}: cannot be read: {error}") from None
    reader = csv.DictReader(io.StringIO(text))
    header = reader.fieldnames or []
    lost = [column for column in columns if column not in header]
    if lost:
        raise SelectError(f"{path}: has no column {', '.join(lost)}")
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise SelectError(f"{path}, line {number}: not {len(header)} fields as in the header")
        yield number, row


def read_lines(path):
    """The lines of a candidates.csv in the form that sweep.run builds, each with its key, numbers as floats
    and empty figures as ''. A missing file, a missing column or an unreadable value raises SelectError."""
    path = Path(path)
    lines = []
    for number, row in _rows(path, sweep.COLUMNS):
        line = dict(row)
        for column in NUMBERS:
            line[column] = _parse(row[column], path, number, column)
        for figure in FIGURES:
            line[figure] = "" if row[figure] == "" else _parse(row[figure], path, number, figure)
        for column, allowed in (("status", ("ok", "failed")), ("study", ("yes", "no")),
                                ("pulldown_flavour", ("svt", "lvt")), ("access_flavour", ("svt", "lvt"))):
            if row[column] not in allowed:
                raise SelectError(f"{path}, line {number}: {column} is {row[column]!r}, not {' or '.join(allowed)}")
        line["key"] = simulate.subcircuit(Sizing("candidate", line["pullup_width"], line["access_width"],
                                                 line["pulldown_width"], line["length"], line["pulldown_flavour"],
                                                 line["access_flavour"]))
        lines.append(line)
    if not lines:
        raise SelectError(f"{path}: holds no line")
    return lines


def _parse(text, path, number, column):
    try:
        value = float(text)
    except ValueError:
        raise SelectError(f"{path}, line {number}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SelectError(f"{path}, line {number}: {column} is {text!r}, not a finite number")
    return value


def read_dropped(path):
    """The lines of a dropped.csv, area_um2 a float or '' for a refused sizing. Faults raise SelectError."""
    path = Path(path)
    found = []
    for number, row in _rows(path, DROPPED_COLUMNS):
        line = dict(row)
        line["area_um2"] = "" if row["area_um2"] == "" else _parse(row["area_um2"], path, number, "area_um2")
        found.append(line)
    return found


def _table(header, rows):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(item).replace("|", "/") for item in row) + " |" for row in rows]
    return "\n".join(text)


def _drop_counts(dropped, specification):
    counts = {}
    for found in dropped.values():
        counts.setdefault(found.row, {}).setdefault(found.cause, 0)
        counts[found.row][found.cause] += 1
    return {row: counts[row] for row in nominal_rows(specification) if row in counts}


def _best(worsts, specification):
    """For each nominal row, (best worst value, key) over the candidates with a worst value; ties keep the
    first candidate."""
    best = {}
    for row in nominal_rows(specification):
        spec_row = specification.rows[row]
        for key, rows in worsts.items():
            value = rows[row].value
            if value is not None and (row not in best or margin(value, spec_row) > margin(best[row][0], spec_row)):
                best[row] = (value, key)
    return best


def _best_figures(worsts, specification):
    best = _best(worsts, specification)
    table = []
    for row in nominal_rows(specification):
        spec_row = specification.rows[row]
        unit = spec_row.get("unit", "")
        needed = len(specification.conditions(row))
        if row in best:
            value, key = best[row]
            table.append((row, _value_text(value, unit), worsts[key][row].where, key, _limit_text(spec_row),
                          _margin_text(margin(value, spec_row), unit),
                          f"{needed - len(worsts[key][row].gaps)} of {needed}"))
        else:
            table.append((row, "no value", "", "", _limit_text(spec_row), "", f"0 of {needed}"))
    return _table(("Row", "Best worst value", "Condition", "Candidate", "Limit", "Margin", "Conditions with a value"),
                  table)


def _set_section(name, order_text, order, chosen, left, found, listed, statuses, worsts, specification, wanted,
                 screens):
    text = [f"## {name.capitalize()} set", "", f"Order: {order_text}", "", NO_WEIGHTS, ""]
    if not order:
        text += [f"The {name} set is empty: no candidate meets every binding row of the nominal stage. "
                 f"The rows that dropped the candidates are counted under Dropped candidates. The best worst "
                 f"value that any candidate reached on each row:", "", _best_figures(worsts, specification), ""]
        return text
    if not chosen:
        failures = {}
        for key in left:
            row = _first_failure(listed[key])
            failures[row] = failures.get(row, 0) + 1
        text += [f"The {name} set is empty: all {len(left)} candidates of its order failed a row over samples "
                 f"({', '.join(f'{row} {count}' for row, count in failures.items())}).", ""]
        return text
    text += [f"{len(order)} candidates meet every nominal row. The first {len(chosen)} that no row has failed, "
             f"of {wanted} wanted:", ""]
    table = []
    for rank, key in enumerate(chosen, 1):
        cell = found[key]
        table.append((rank, key, f"{cell.pullup_width:g}", f"{cell.access_width:g}", f"{cell.pulldown_width:g}",
                      f"{cell.length:g}", cell.pulldown_flavour, cell.access_flavour, f"{cell.cell_ratio:g}",
                      f"{cell.pullup_ratio:g}", f"{cell.area:.4f}", statuses[key]))
    text += [_table(("Rank", "Subcircuit", "WPU", "WPG", "WPD", "L", "Pull-down", "Access", "CR", "PR",
                     "Area (um2)", "Status"), table), ""]
    table = []
    for rank, key in enumerate(chosen, 1):
        for entry in listed[key]:
            table.append((rank, *entry))
    text += [_table(("Rank", "Row", "Worst", "Condition", "Sample", "Limit", "Margin", "Spread", "Status"), table), ""]
    key, ratio, row, first = robust_pick(chosen, screens, specification)
    if key is None:
        text += [f"No member of the {name} set was screened over every row with samples, so none is named to take.",
                 ""]
    elif first:
        text += [f"To take: {key} (rank {chosen.index(key) + 1}), the first member that passes every row over "
                 f"samples by at least {ROBUST:g} spreads. Its least margin is {ratio:.2f} spreads, at {row}.", ""]
    else:
        text += [f"No member passes every row over samples by {ROBUST:g} spreads. The most robust is {key} "
                 f"(rank {chosen.index(key) + 1}), whose least margin is {ratio:.2f} spreads, at {row}.", ""]
    if left:
        text += ["Candidates of the order that failed a row over samples and left the set: " +
                 ", ".join(f"{key} ({_first_failure(listed[key])})" for key in left) + ".", ""]
    return text


def write_report(folder, lines, specification, dropped=(), area_limit=None, screens=None, wanted=WANTED,
                 name=None):
    """Writes folder/sets.md and the plots, and returns a summary dict.

    lines are the lines of candidates.csv as sweep.run builds them or read_lines reads them, dropped the lines
    of dropped.csv (those with an area are over the area limit, the others refused by the kit or the
    generator), area_limit the sweep's limit in um2, and screens the mismatch stage's {key: {row: Screen}}
    (see Screen), None when the stage has not run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    screens = screens or {}
    worsts = worst(lines, specification)
    kept, lost = drop(lines, specification, worsts)
    _check_screens(screens, kept, specification)
    found = cells(lines)
    orders = {"dense": dense_order(kept, found), "fast": fast_order(kept, found, worsts, specification)}
    listed = {key: entries(key, found[key], worsts[key], screens.get(key, {}), specification) for key in kept}
    statuses = {key: overall(listed[key]) for key in kept}
    chosen = {}
    for which, order in orders.items():
        chosen[which] = members(order, statuses, wanted)

    over = sum(1 for line in dropped if line["area_um2"] != "")
    refused = len(dropped) - over
    run = name or folder.name
    study = sorted({float(line["vdd"]) for line in lines if line["study"] == "yes"})
    conditions = {(line["corner"], float(line["temp"])) for line in lines if line["study"] == "no"}

    text = [f"# Sets of the sweep {run}", ""]
    text += [f"The sets come from {len(found)} simulated candidates at {len(conditions)} conditions. Every row is "
             f"judged at the corners' own supplies"
             + (f", and the lines at the study supplies ({', '.join(f'{value:g} V' for value in study)}) count in no "
                f"row" if study else "") +
             f". {len(kept)} candidates meet every binding row of the nominal stage "
             f"({', '.join(nominal_rows(specification))}) and are sorted into the sets. Each set lists the first "
             f"{wanted} candidates of its order that no row has failed. A row over samples that the mismatch stage did "
             f"not run is not screened, and a member with such a row is not screened, never passing. A member "
             f"that passes a row over samples by less than the spread between the sweep's draw and signoff's is "
             f"marginal.", ""]
    signoff_rows = [row for row in sweep.binding_rows(specification) if not sweep.stages_of(row)]
    if signoff_rows:
        named = (f"The row {signoff_rows[0]} is" if len(signoff_rows) == 1 else
                 f"The rows {', '.join(signoff_rows)} are")
        text += [f"{named} judged by sign-off alone and not counted in a member's status.", ""]
    sections = {"dense": DENSE_ORDER, "fast": FAST_ORDER.format(row=_row_of(specification, "read_current"))}
    for which, order_text in sections.items():
        text += _set_section(which, order_text, orders[which], *chosen[which], found, listed, statuses, worsts,
                             specification, wanted, screens)

    text += ["## Dropped candidates", ""]
    table = [("cell_area", "area", over, f"over the area limit of {area_limit:g} um2" if area_limit is not None
              else "over the area limit", "dropped.csv")]
    counts = _drop_counts(lost, specification)
    for row in nominal_rows(specification):
        causes = counts.get(row, {})
        table.append((row, "nominal", sum(causes.values()),
                      ", ".join(f"{count} {cause}" for cause, count in causes.items()), "candidates.csv"))
    table.append(("none", "before the area", refused, "refused by the kit's least sizes or by the layout generator",
                  "dropped.csv"))
    text += ["Each candidate is counted under the first row in the specification's order that dropped it. A row "
             "that failed, lacked a line or missed is taken before one that was not measured.", "",
             _table(("Row", "Stage", "Dropped", "Causes", "From"), table), ""]

    reached = [key for key in kept if key in screens]
    text += ["## Mismatch stage", ""]
    text += [f"The mismatch stage reached {len(reached)} of the {len(kept)} candidates that meet the nominal rows. "
             f"The other {len(kept) - len(reached)} are not screened.", ""]
    if reached:
        table = []
        for row in sample_rows(specification):
            counted = {status: 0 for status in STATUSES}
            for key in reached:
                result = screens[key].get(row)
                counted[result.status if result else "not screened"] += 1
            table.append((row, *counted.values()))
        text += [_table(("Row", *(status.capitalize() for status in STATUSES)), table), ""]

    plotted, notes = write_plots(folder, lines, specification, worsts, kept, found,
                                 {which: picked for which, (picked, _) in chosen.items()}, screens, area_limit)
    text += ["## Plots", ""]
    text += [_table(("File", "Shows"), plotted), ""]
    for note in notes:
        text += [note, ""]
    report = folder / "sets.md"
    report.write_text("\n".join(text).rstrip() + "\n")
    return {"sets": {which: picked for which, (picked, _) in chosen.items()},
            "left": {which: left for which, (_, left) in chosen.items()},
            "orders": orders, "kept": kept, "dropped": lost, "over_area": over, "refused": refused,
            "reached": reached, "statuses": statuses, "report": report,
            "plots": [folder / file for file, _ in plotted]}


def select(folder, specification, area_limit=None, screens=None, wanted=WANTED):
    """Reads folder/candidates.csv and folder/dropped.csv and writes the report. See write_report."""
    folder = Path(folder)
    lines = read_lines(folder / "candidates.csv")
    dropped = read_dropped(folder / "dropped.csv")
    return write_report(folder, lines, specification, dropped, area_limit, screens, wanted)


def _mix_label(mix):
    return f"{mix[0]}/{mix[1]}"


def _scatter(axes, points, found, kept, offset=0.0):
    """points: {key: (x, y)}; kept candidates filled, dropped ones hollow, one colour and marker a mix."""
    shift = {mix: (index - 1.5) * offset for index, mix in enumerate(MIXES)}
    for mix, (colour, marker) in MIXES.items():
        for held, face in ((True, colour), (False, "none")):
            chosen = [key for key in points if found[key].mix == mix and (key in kept) == held]
            if not chosen:
                continue
            axes.scatter([points[key][0] + shift[mix] for key in chosen], [points[key][1] for key in chosen],
                         marker=marker, facecolors=face, edgecolors=colour, s=24,
                         label=f"{_mix_label(mix)}, {'kept' if held else 'dropped'}")


def _mark(axes, points, firsts):
    for which, key in firsts.items():
        if key in points:
            x, y = points[key]
            axes.annotate(f"{which} 1", (x, y), xytext=(6, 6), textcoords="offset points", fontsize="small")


def _finish(figure, axes, path):
    axes.grid(alpha=0.3)
    axes.legend(fontsize="x-small", title="pull-down/access", title_fontsize="x-small", loc="best")
    figure.savefig(path)
    pyplot.close(figure)


def write_plots(folder, lines, specification, worsts, kept, found, firsts, screens, area_limit):
    """Writes the plots into folder and returns ([(file, what it shows)], [notes for sets.md]).
    firsts = {set name: its member keys}."""
    folder = Path(folder)
    plotted, notes = [], []
    heads = {which: keys[0] for which, keys in firsts.items() if keys}

    def limit_lines(axes, row, horizontal=True):
        spec_row = specification.rows[row]
        for bound in ("min", "max"):
            if bound in spec_row:
                (axes.axhline if horizontal else axes.axvline)(spec_row[bound], color="black", linestyle="--",
                                                              linewidth=1, label=f"{row} {bound}")

    for figure_name, x_name, x_label, file, offset in (
            ("read_snm", "cell_ratio", "CR", "read_snm_cr.png", 0.02),
            ("write_margin", "pullup_ratio", "PR", "write_margin_pr.png", 0.01),
            ("read_current", "area", "drawn area (um2)", "read_current_area.png", 0.0)):
        row = _row_of(specification, figure_name)
        unit = specification.rows[row].get("unit", "")
        points = {key: (getattr(found[key], x_name), rows[row].value) for key, rows in worsts.items()
                  if rows[row].value is not None}
        figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
        _scatter(axes, points, found, set(kept), offset)
        limit_lines(axes, row)
        if x_name == "area" and area_limit is not None:
            axes.axvline(area_limit, color="tab:gray", linestyle=":", linewidth=1.5,
                         label=f"area limit {area_limit:g} um2")
        _mark(axes, points, heads)
        axes.set_xlabel(x_label)
        axes.set_ylabel(f"worst {figure_name} without mismatch ({unit})")
        axes.set_title(f"worst {figure_name} over the conditions of {row}")
        _finish(figure, axes, folder / file)
        plotted.append((file, f"the worst {figure_name} of each simulated candidate against its {x_label}, "
                              f"kept filled and dropped hollow (a dropped one over the conditions that gave a "
                              f"value), with the limits of {row}"
                        + (" and the area limit" if x_name == "area" else "")))

    drv_rows = [row for row in sample_rows(specification) if sweep.figure_of(specification, row) == "drv"]
    for which, key in heads.items():
        result = screens.get(key, {}).get(drv_rows[0]) if drv_rows else None
        if result is None or not result.values:
            notes.append(f"No DRV histogram of the {which} set: its first member {key} was not screened over "
                         f"samples.")
            continue
        row = drv_rows[0]
        file = f"drv_{which}.png"
        figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
        axes.hist(result.values, bins=20, color="tab:blue")
        limit_lines(axes, row, horizontal=False)
        axes.axvline(result.value, color="tab:red", linewidth=1,
                     label=f"worst {result.value:.3f} V, sample {result.sample}")
        axes.set_xlabel("DRV (V)")
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{key} at {result.corner}, {result.temp:g} C, {len(result.values)} samples")
        axes.grid(alpha=0.3)
        axes.legend(fontsize="small")
        figure.savefig(folder / file)
        pyplot.close(figure)
        plotted.append((file, f"the DRV of the {which} set's first member over its {len(result.values)} samples at "
                              f"the condition of its worst sample"))

    file, note = flavour_plot(folder / "flavours.png", lines, specification, worsts, found)
    plotted.append((file, "read SNM, write margin, read current and leakage of each pull-down/access flavour mix "
                          "at the study supplies and the corners' own, and the worst DRV against the worst leakage"))
    notes.append(note)
    return plotted, notes


def _places(specification, figure):
    """(corner, temp) of the first row without samples that measures figure."""
    for row, spec_row in specification.rows.items():
        if sweep.figure_of(specification, row) == figure and not spec_row.get("samples"):
            return [(condition.corner, condition.temp) for condition in specification.conditions(row)]
    raise SelectError(f"{specification.path}: no row without samples measures {figure}")


def _study_worsts(lines, specification):
    """{(key, supply): {figure: worst}} over the conditions of the figure's row without samples, at every
    supply; a candidate with a failed or missing figure at one of them has none at that supply."""
    places = {figure: _places(specification, figure) for figure, _, _ in STUDY_FIGURES}
    runs = {}
    for line in lines:
        runs.setdefault((line["key"], float(line["vdd"])), {})[(line["corner"], float(line["temp"]))] = line
    found = {}
    for place, at in runs.items():
        found[place] = {}
        for figure, side, _ in STUDY_FIGURES:
            values = []
            for condition in places[figure]:
                line = at.get(condition)
                if line is None or line[figure] == "" or figure in reasons(line):
                    values = None
                    break
                values.append(float(line[figure]))
            if values:
                found[place][figure] = min(values) if side == "least" else max(values)
    return found


def _median_text(values, total):
    if not values:
        return f"none of {total}"
    return f"{statistics.median(values):.4g} ({len(values)} of {total})"


def flavour_plot(path, lines, specification, worsts, found):
    """Writes the flavour mixes against the supplies and returns (file name, note for sets.md).

    The first four panels give, at each supply, the median over the sizings drawn in every mix present of each
    candidate's worst value over the conditions of the figure's row, with a band from the least to the
    greatest. The fifth sets the worst DRV without mismatch against the greatest leakage at the corners' own
    supply, and the sixth gives the median leakage at each condition of the leakage row at that supply."""
    path = Path(path)
    study = _study_worsts(lines, specification)
    supplies = sorted({supply for _, supply in study})
    nominal = sorted({float(line["vdd"]) for line in lines if line["study"] == "no"})
    present = [mix for mix in MIXES if any(cell.mix == mix for cell in found.values())]
    common = set.intersection(*({cell.sizing for cell in found.values() if cell.mix == mix} for mix in present))
    chosen = {key for key, cell in found.items() if cell.sizing in common} if common else set(found)
    total = {mix: sum(1 for key in chosen if found[key].mix == mix) for mix in present}

    figure, grid = pyplot.subplots(2, 3, figsize=(13.5, 8.0), dpi=DPI, layout="constrained")
    panels = list(grid.flat)
    table = []
    for panel, (figure_name, side, label) in zip(panels, STUDY_FIGURES):
        for mix in present:
            colour, marker = MIXES[mix]
            xs, middles, lows, highs, texts = [], [], [], [], []
            for supply in supplies:
                values = [study[(key, supply)][figure_name] for key in sorted(chosen)
                          if found[key].mix == mix and figure_name in study.get((key, supply), {})]
                texts.append(_median_text(values, total[mix]))
                if values:
                    xs.append(supply)
                    middles.append(statistics.median(values))
                    lows.append(min(values))
                    highs.append(max(values))
            table.append((f"{side} {figure_name}", _mix_label(mix), *texts))
            if xs:
                panel.plot(xs, middles, color=colour, marker=marker, label=_mix_label(mix))
                panel.fill_between(xs, lows, highs, color=colour, alpha=0.12)
        panel.set_xlabel("supply (V)")
        panel.set_ylabel(f"{side} {label}")
        if figure_name == "leakage":
            panel.set_yscale("log")
        panel.grid(alpha=0.3)

    drv_row = next((row for row in nominal_rows(specification) if sweep.figure_of(specification, row) == "drv"),
                   None)
    drv_count, drv_texts = 0, {}
    for mix in present:
        colour, marker = MIXES[mix]
        xs, ys = [], []
        for key in sorted(chosen):
            if found[key].mix != mix or drv_row is None or key not in worsts or not nominal:
                continue
            value = worsts[key][drv_row].value
            leak = study.get((key, nominal[-1]), {}).get("leakage")
            if value is not None and leak is not None:
                xs.append(leak)
                ys.append(value)
        drv_count += len(xs)
        drv_texts[mix] = _median_text(ys, total[mix])
        if xs:
            panels[4].scatter(xs, ys, color=colour, marker=marker, s=20, label=_mix_label(mix))
    panels[4].set_xscale("log")
    panels[4].set_xlabel("greatest standby leakage at the corners' supply (pA)")
    panels[4].set_ylabel("worst DRV without mismatch (V)")
    panels[4].grid(alpha=0.3)

    places = _places(specification, "leakage")
    at = {}
    for line in lines:
        if line["study"] == "no" and line["key"] in chosen and line["leakage"] != "" and \
                "leakage" not in reasons(line):
            at.setdefault((found[line["key"]].mix, line["corner"], float(line["temp"])), []).append(line["leakage"])
    width = 0.8 / max(len(present), 1)
    leak_table = []
    for index, mix in enumerate(present):
        colour, _ = MIXES[mix]
        heights = [statistics.median(at[(mix, *place)]) if at.get((mix, *place)) else 0.0 for place in places]
        panels[5].bar([spot + (index - (len(present) - 1) / 2) * width for spot in range(len(places))], heights,
                      width=width, color=colour, label=_mix_label(mix))
        leak_table.append((_mix_label(mix), *(_median_text(at.get((mix, *place), []), total[mix])
                                              for place in places), drv_texts.get(mix, "")))
    panels[5].set_xticks(range(len(places)), [f"{corner}\n{temp:g} C" for corner, temp in places])
    panels[5].set_yscale("log")
    panels[5].set_ylabel("median standby leakage at the corners' supply (pA)")
    panels[5].grid(alpha=0.3, axis="y")
    panels[5].legend(title="pull-down/access", fontsize="small", title_fontsize="small")
    figure.savefig(path)
    pyplot.close(figure)

    mixes = ", ".join(_mix_label(mix) for mix in present)
    what = (f"the {len(common)} sizings drawn in every flavour mix present ({mixes})" if common else
            f"every simulated candidate, since no sizing was drawn in every mix present ({mixes})")
    note = (f"The flavour plot takes {what}. Each entry below is the median of the candidates' worst values over "
            f"the conditions of the figure's row, with the count of candidates that have a value at every one of "
            f"them. The DRV panel holds the {drv_count} with a DRV without mismatch.\n\n"
            + _table(("Figure", "Pull-down/access", *(f"{supply:g} V" for supply in supplies)), table)
            + "\n\nStandby leakage at the corners' own supply, median in pA, and the median worst DRV without "
              "mismatch:\n\n"
            + _table(("Pull-down/access", *(f"{corner}, {temp:g} C" for corner, temp in places), "DRV (V)"),
                     leak_table))
    return path.name, note
