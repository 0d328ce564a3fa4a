import io
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from coasize import spec as spec_module
from coasize.spec import Condition

COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLIST = "layout"
WHERE = re.compile(r"(?P<corner>\S+) temp=(?P<temp>-?\d+(?:\.\d+)?)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>\S+) of (?P<count>\d+) samples)?")
WHERE_FORMS = "'CORNER temp=T', 'CORNER temp=T sample N' or 'CORNER temp=T, STATISTIC of N samples'"

# signoff writes a 3sigma row as two lines with the same where, the mean less and the mean plus three sigma
STATISTICS = ("3sigma",)

DIGITS = 4
# the write sweep steps the bitline by 1 mV and the retention bisection stops at 1 mV, so a fourth figure would be noise
FIGURE_DIGITS = {"write.write_margin": 3, "retention.drv": 3}


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    line: int


@dataclass
class Row:
    """A specification row with its values, by kind.

    grid holds one value a condition, samples one a sample of each condition, statistic signoff's pair of each
    condition, layout the one figure of a cell, and absent nothing, since no bench or cell gives the figure.
    """

    name: str
    spec: dict
    file: Path
    kind: str
    unit: str = ""
    values: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def stretch(self):
        return bool(self.spec.get("stretch"))

    @property
    def upper(self):
        """Whether a max alone bounds the row, so that its worst value is its greatest."""
        return "max" in self.spec and "min" not in self.spec

    def points(self):
        """(value, where, folder) of every value, in the order of the specification's conditions."""
        if self.kind == "layout":
            return [(value, where, None) for where, value in self.values.items()]
        if self.kind == "grid":
            return [(value, place(condition), folder(condition)) for condition, value in self.values.items()]
        if self.kind == "samples":
            return [(value, place(condition, sample), folder(condition, sample))
                    for condition, samples in self.values.items() for sample, value in samples.items()]
        if self.kind == "statistic":
            raise DatasheetError(f"row {self.name} is judged by its statistic {self.spec['statistic']} "
                                 f"and has no least or greatest value")
        raise DatasheetError(f"row {self.name} has no values: {self.reason}")

    def least(self):
        return min(self.points(), key=lambda point: point[0])

    def greatest(self):
        return max(self.points(), key=lambda point: point[0])

    def worst_condition(self):
        """The condition that holds the row's worst sample, with its samples by number.

        The worst is the greatest of a row that a max alone bounds and the least of any other.
        A tie keeps the condition that the specification names first.
        """
        if self.kind != "samples":
            raise DatasheetError(f"row {self.name} has no samples to take the worst condition of")
        pick = max if self.upper else min
        condition = pick(self.values, key=lambda condition: pick(self.values[condition].values()))
        return condition, self.values[condition]

    def judged(self):
        """(least, greatest) of the figures that sign-off judges against the row's limits."""
        if self.kind == "statistic":
            lows = [low for low, _ in self.values.values()]
            highs = [high for _, high in self.values.values()]
            return min(lows), max(highs)
        return self.least()[0], self.greatest()[0]

    def worst(self):
        """(value, where) of the judged figure nearest a limit, or past it furthest. A tie keeps the first condition."""
        bounds = []
        if "min" in self.spec:
            bounds.append((self._judged_end(min, 0), self.spec["min"], 1))
        if "max" in self.spec:
            bounds.append((self._judged_end(max, 1), self.spec["max"], -1))
        if not bounds:
            raise DatasheetError(f"row {self.name} has no limit to take a margin from")
        (value, where), _, _ = min(bounds, key=lambda bound: bound[2] * (bound[0][0] - bound[1]))
        return value, where

    def margin(self):
        """How far the worst figure lies inside the row's limits, in the row's unit, below zero outside them."""
        value, _ = self.worst()
        inside = []
        if "min" in self.spec:
            inside.append(value - self.spec["min"])
        if "max" in self.spec:
            inside.append(self.spec["max"] - value)
        return min(inside)

    def _judged_end(self, pick, end):
        if self.kind == "statistic":
            condition, pair = pick(self.values.items(), key=lambda item: item[1][end])
            side = "less" if end == 0 else "plus"
            return pair[end], f"{place(condition)}, mean {side} three sigma of {self.spec['samples']} samples"
        value, where, _ = pick(self.points(), key=lambda point: point[0])
        return value, where

    def status(self):
        least, greatest = self.judged()
        met = spec_module.judge(least, self.spec) == "met" and spec_module.judge(greatest, self.spec) == "met"
        return "met" if met else "not met"


def temperature(temp):
    return f"{temp:g}"


def place(condition, sample=None):
    text = f"{condition.corner}, {temperature(condition.temp)} C"
    return text if sample is None else f"{text}, sample {sample}"


def folder(condition, sample=None):
    """The name signoff gives the run folder of a condition, as in butterfly/sf_temp_125_sample_29."""
    text = f"{condition.corner}_temp_{temperature(condition.temp)}"
    return text if sample is None else f"{text}_sample_{sample}"


def where_of(condition):
    return f"{condition.corner} temp={temperature(condition.temp)}"


def read(path):
    """The values of signoff's spec/values.csv, or of a copy whose first line is a '#' note."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"values file not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise DatasheetError(f"{path}: not a readable CSV table ({error})") from None
    skipped = 0
    if text.startswith("#"):
        text = text.partition("\n")[2]
        skipped = 1
    try:
        table = pd.read_csv(io.StringIO(text), dtype=str, keep_default_na=False, skip_blank_lines=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise DatasheetError(f"{path}: not a readable CSV table ({str(error).strip()})") from None
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(repr(column) for column in missing)}")

    values = []
    netlists = set()
    for index, record in table.iterrows():
        line = index + 2 + skipped
        place_text = f"{path} line {line}"
        if not any(record[column] for column in COLUMNS):
            continue
        spread = max(record[column].count("\n") for column in COLUMNS)
        if spread:
            raise DatasheetError(f"{place_text}: a quoted field runs over {spread + 1} lines")
        empty = [column for column in ("row", "where", "netlist") if not record[column]]
        if empty:
            raise DatasheetError(f"{place_text}: no {' and no '.join(empty)}")
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{place_text}: value {record['value']!r} of {record['row']} at "
                                 f"{record['where']} is not a number")
        netlists.add(record["netlist"])
        values.append(Value(record["row"], record["where"], value, record["unit"], line))

    netlists = sorted(netlists)
    if len(netlists) > 1:
        raise DatasheetError(f"{path}: mixes the netlists {', '.join(map(repr, netlists))}, and "
                             f"a datasheet is made from {NETLIST!r} rows alone")
    if netlists and netlists[0] != NETLIST:
        raise DatasheetError(f"{path}: netlist {netlists[0]!r}, where a datasheet is made from {NETLIST!r} rows")
    return values


def _unit(path, row, found):
    units = sorted({value.unit for value in found})
    if len(units) != 1:
        raise DatasheetError(f"{path}: row {row.name} has the units {', '.join(map(repr, units))}")
    if "unit" in row.spec and units[0] != row.spec["unit"]:
        raise DatasheetError(f"{path} line {found[0].line}: {row.name} in {units[0]!r}, where {row.file} "
                             f"gives {row.spec['unit']!r}")
    return units[0]


def _not_named(path, row, value, why=""):
    return DatasheetError(f"{path} line {value.line}: {row.name} at {value.where!r}, a condition that "
                          f"{row.file} does not name{why}")


def _bench_values(path, specification, row, found):
    conditions = specification.conditions(row.name)
    samples = row.spec.get("samples")
    statistic = row.spec.get("statistic")
    if statistic is not None and (statistic not in STATISTICS or not samples):
        raise DatasheetError(f"{row.file}: row {row.name} has the statistic {statistic!r}, where the datasheet "
                             f"reads {' '.join(STATISTICS)} of a row with samples")

    if samples is not None and (not isinstance(samples, int) or samples < 2):
        raise DatasheetError(f"{row.file}: row {row.name} has samples = {samples!r}, where a sigma needs two or more")

    values = {condition: ({} if samples and not statistic else []) for condition in conditions}
    for value in found:
        match = WHERE.fullmatch(value.where)
        if not match:
            raise DatasheetError(f"{path} line {value.line}: where {value.where!r} of {row.name} is not {WHERE_FORMS}")
        condition = Condition(match["corner"], float(match["temp"]))
        if condition not in values:
            raise _not_named(path, row, value)

        if statistic:
            if match["statistic"] != statistic:
                raise _not_named(path, row, value, f", which names the statistic {statistic} of {samples} samples")
            if int(match["count"]) != samples:
                raise _not_named(path, row, value, f", which names {samples} samples")
            if len(values[condition]) == 2:
                raise DatasheetError(f"{path} line {value.line}: {row.name} at {value.where!r} appears a third "
                                     f"time, where a {statistic} row has two lines, the mean less and the mean "
                                     f"plus three sigma")
            values[condition].append(value.value)
        elif samples:
            sample = int(match["sample"]) if match["sample"] else None
            if sample is None or match["statistic"] or not 1 <= sample <= samples:
                raise _not_named(path, row, value, f", which names samples 1 to {samples}")
            if sample in values[condition]:
                raise DatasheetError(f"{path} line {value.line}: {row.name} at {value.where!r} appears twice")
            values[condition][sample] = value.value
        else:
            if match["sample"] or match["statistic"]:
                raise _not_named(path, row, value, ", which names no samples")
            if values[condition] != []:
                raise DatasheetError(f"{path} line {value.line}: {row.name} at {value.where!r} appears twice")
            values[condition] = value.value

    for condition, held in values.items():
        if statistic and len(held) != 2:
            raise DatasheetError(f"{path} has {len(held)} line{'s' if len(held) != 1 else ''} of {row.name} at "
                                 f"'{where_of(condition)}, {statistic} of {samples} samples', which {row.file} "
                                 f"names, where a {statistic} row has two")
        if statistic:
            values[condition] = (min(held), max(held))
        elif samples:
            absent = [sample for sample in range(1, samples + 1) if sample not in held]
            if absent:
                raise DatasheetError(f"{path} has no {row.name} at '{where_of(condition)} sample {absent[0]}', "
                                     f"which {row.file} names")
            values[condition] = {sample: held[sample] for sample in range(1, samples + 1)}
        elif held == []:
            raise DatasheetError(f"{path} has no {row.name} at '{where_of(condition)}', which {row.file} names")

    row.kind = "statistic" if statistic else "samples" if samples else "grid"
    row.values = values


def measured(path, values, specification):
    """Every row of the specification with its values. A condition that one names and the other not is an error."""
    found = {}
    for value in values:
        if value.row not in specification.rows:
            raise DatasheetError(f"{path} line {value.line}: row {value.row!r}, which {specification.path} "
                                 f"and its includes do not name")
        found.setdefault(value.row, []).append(value)

    rows = {}
    for name, spec_row in specification.rows.items():
        row = Row(name, spec_row, specification.files[name], "absent")
        held = found.get(name, [])
        source = specification.source(name)
        if source is None:
            if held:
                raise DatasheetError(f"{path} line {held[0].line}: values of {name}, whose figure "
                                     f"{spec_row['figure']} comes from no bench or cell of {specification.path}")
            row.reason = f"{specification.path} has no bench or cell named {spec_row['figure'].split('.')[0]}"
        elif not held and row.stretch:
            row.reason = f"{path} holds no value of this stretch row, and the spec check's notes say why"
        elif not held:
            raise DatasheetError(f"{path} has no {name}, which {row.file} names")
        else:
            row.unit = _unit(path, row, held)
            if source[0] == "cell":
                if len(held) > 1:
                    raise DatasheetError(f"{path} line {held[1].line}: {name} appears {len(held)} times, where "
                                         f"the figure {spec_row['figure']} of a cell is one value")
                row.kind = "layout"
                row.values = {held[0].where: held[0].value}
            else:
                _bench_values(path, specification, row, held)
        rows[name] = row
    return rows


def significant(value, digits):
    """value to digits significant figures, but never rounded above its units."""
    if value == 0:
        return "0"
    decimals = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, decimals)
    if rounded != 0 and math.floor(math.log10(abs(rounded))) > math.floor(math.log10(abs(value))):
        decimals -= 1
    decimals = max(decimals, 0)
    return f"{round(value, decimals):.{decimals}f}"


def shown(row, value, judged=True):
    """value to the row's figures, with more where rounding would move a judged one across a limit."""
    digits = FIGURE_DIGITS.get(row.spec["figure"], DIGITS)
    text = significant(value, digits)
    if judged and not row.stretch and ("min" in row.spec or "max" in row.spec):
        while digits < 15 and spec_module.judge(float(text), row.spec) != spec_module.judge(value, row.spec):
            digits += 1
            text = significant(value, digits)
    return text


def number(value):
    return f"{value:g}"


def limit(row):
    unit = f" {row.unit or row.spec.get('unit', '')}".rstrip()
    bounds = []
    if "min" in row.spec:
        bounds.append(f"at least {number(row.spec['min'])}{unit}")
    if "max" in row.spec:
        bounds.append(f"at most {number(row.spec['max'])}{unit}")
    return " and ".join(bounds) if bounds else "no limit"


def verdict(row):
    """The row's limit and its status, or that it is a stretch row."""
    if row.stretch:
        return "stretch row, no limit"
    return f"{limit(row)}, {row.status()}"


def title(row):
    unit = f" ({row.unit})" if row.unit else ""
    return f"{row.name}, {row.spec.get('about', row.spec['figure'])}{unit}, {verdict(row)}"


def list_table(caption, header, body, stub=True):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1"]
    if stub:
        lines.append("   :stub-columns: 1")
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def heading(text):
    return [text, "~" * len(text), ""]


def grid_table(specification, row):
    temps = sorted({condition.temp for condition in row.values})
    corners = [corner for corner in specification.corners if any(c.corner == corner for c in row.values)]
    body = [[corner] + [shown(row, row.values[Condition(corner, temp)]) if Condition(corner, temp) in row.values
                        else "" for temp in temps]
            for corner in corners]
    return list_table(title(row), ["Corner"] + [f"{temperature(temp)} C" for temp in temps], body)


def ends(row):
    """The ends of a row's values that its table shows: the least under a min or no limit, the greatest under a max."""
    found = []
    if "min" in row.spec or "max" not in row.spec:
        found.append("least")
    if "max" in row.spec:
        found.append("greatest")
    return found


def samples_table(row):
    header = ["Corner", "Temperature", "Samples"]
    for end in ends(row):
        header += [end.capitalize(), f"Sample of the {end}"]
    body = []
    for condition, samples in row.values.items():
        cells = [condition.corner, f"{temperature(condition.temp)} C", str(len(samples))]
        for end in ends(row):
            pick = min if end == "least" else max
            sample, value = pick(samples.items(), key=lambda item: item[1])
            cells += [shown(row, value), str(sample)]
        cells += [shown(row, statistics.fmean(samples.values()), judged=False),
                  shown(row, statistics.stdev(samples.values()), judged=False)]
        body.append(cells)
    return list_table(title(row), header + ["Mean", "Sigma"], body)


def statistic_table(row):
    header = ["Corner", "Temperature", "Samples", "Mean", "Sigma"]
    if "min" in row.spec:
        header.append("Mean less three sigma")
    if "max" in row.spec:
        header.append("Mean plus three sigma")
    body = []
    for condition, (low, high) in row.values.items():
        cells = [condition.corner, f"{temperature(condition.temp)} C", str(row.spec["samples"]),
                 shown(row, (low + high) / 2, judged=False), shown(row, (high - low) / 6, judged=False)]
        if "min" in row.spec:
            cells.append(shown(row, low))
        if "max" in row.spec:
            cells.append(shown(row, high))
        body.append(cells)
    return list_table(title(row), header, body)


def corners_table(specification):
    body = [[name, corner.get("process", ""), number(corner["vdd"]) if "vdd" in corner else "",
             temperature(corner["temp"])] for name, corner in specification.corners.items()]
    return list_table("Corners of the specification", ["Corner", "Process section", "Supply (V)",
                                                       "Temperature (C)"], body)


def render(values_path, specification, command, commit, uncommitted=False):
    """The datasheet tables of a values file against the specification that its run judged."""
    rows = measured(values_path, read(values_path), specification)
    singles = [row for row in rows.values() if row.kind == "layout" or (row.kind == "grid" and len(row.values) == 1)]
    grids = [row for row in rows.values() if row.kind == "grid" and len(row.values) > 1]
    sampled = [row for row in rows.values() if row.kind in ("samples", "statistic")]
    stretch = [row for row in rows.values() if row.stretch and row.kind in ("grid", "samples", "layout")]
    absent = [row for row in rows.values() if row.kind == "absent"]

    state = " in a tree with uncommitted changes" if uncommitted else ""
    lines = [
        f".. Generated by coasize datasheet from {values_path} and {specification.path}.",
        "",
        f"The tables hold the values that ``{command}`` wrote to its spec/values.csv at commit {commit}{state}, "
        f"simulated on the netlist extracted from the drawn layout and read here from {values_path}, with the "
        f"means and sigmas worked out from them. Each row's limit is that of {specification.path} or a file it "
        f"includes, and its status is judged on the unrounded figure.",
        "",
    ]
    lines += corners_table(specification)
    lines += ["A row that names its own temperatures runs at those at each of its corners, in place of the "
              "corner's temperature.", ""]

    limited = [row for row in rows.values() if row.kind != "absent" and not row.stretch
               and ("min" in row.spec or "max" in row.spec)]
    if limited:
        lines += heading("Margins")
        lines += ["Each row's worst figure is the one that lies nearest its limit, or furthest past it. The margin "
                  "is how far that figure lies inside the limit, below zero where it misses.", ""]
        body = []
        for row in limited:
            value, where = row.worst()
            body.append([row.name, shown(row, value), where, limit(row), shown(row, row.margin(), judged=False),
                         row.unit, row.status()])
        lines += list_table("Worst figure and margin of each row with a limit",
                            ["Row", "Worst", "Where", "Limit", "Margin", "Unit", "Status"], body)

    if grids:
        lines += heading("Figures at each corner and temperature")
        for row in grids:
            lines += grid_table(specification, row)

    if sampled:
        lines += heading("Figures under mismatch")
        lines += ["Each sample draws its mismatch with a fixed seed. Sigma is the sample standard deviation, "
                  "with n - 1 in the divisor. A row with an upper limit shows its greatest sample at each "
                  "condition, and a row with a lower limit or none its least. A 3sigma row is judged at the mean less three sigma "
                  "against a lower limit and at the mean plus three sigma against an upper one.", ""]
        for row in sampled:
            lines += samples_table(row) if row.kind == "samples" else statistic_table(row)

    if singles:
        lines += heading("Figures at one condition")
        body = [[row.name, where, shown(row, value), row.unit, limit(row),
                 "stretch row" if row.stretch else row.status()]
                for row in singles for value, where, _ in row.points()]
        lines += list_table("Rows measured at one condition", ["Row", "Where", "Value", "Unit", "Limit", "Status"],
                            body)

    if stretch:
        lines += heading("Range of the stretch rows")
        body = []
        for row in stretch:
            (low, low_where, _), (high, high_where, _) = row.least(), row.greatest()
            body.append([row.name, shown(row, low), low_where, shown(row, high), high_where, row.unit])
        lines += list_table("Least and greatest of each stretch row over all its conditions",
                            ["Row", "Least", "Where", "Greatest", "Where", "Unit"], body)

    if absent:
        lines += heading("Rows not measured")
        body = [[row.name, "stretch row" if row.stretch else limit(row), row.reason] for row in absent]
        lines += list_table("Rows without a figure in this run", ["Row", "Limit", "Why"], body)

    lines += [".. where each row is least, and greatest under an upper limit, for the captions of the figures", ""]
    for row in rows.values():
        if row.kind in ("grid", "samples"):
            lines.append(f".. |{row.name} least| replace:: {caption_place(row.least()[1])}")
            if "max" in row.spec:
                lines.append(f".. |{row.name} greatest| replace:: {caption_place(row.greatest()[1])}")
    return "\n".join(lines) + "\n"


def caption_place(where):
    corner, temp, *sample = where.split(", ")
    text = f"{corner} and {temp}"
    return f"{sample[0]} at {text}" if sample else text


def measured_row(values_path, specification, name):
    """One row of the specification with its values, which the values file must hold."""
    rows = measured(values_path, read(values_path), specification)
    if name not in rows:
        raise DatasheetError(f"{specification.path} and its includes name no row {name!r}")
    row = rows[name]
    if row.kind == "absent":
        raise DatasheetError(f"{values_path} holds no {name}: {row.reason}")
    return row


def least_folder(values_path, specification, name):
    """The run folder, BENCH/CONDITION, of the least value of a row, as signoff names it."""
    row = measured_row(values_path, specification, name)
    if row.kind == "layout":
        raise DatasheetError(f"{name} is a figure of the layout and has no run folder")
    _, _, run = row.least()
    return f"{specification.source(name)[1]}/{run}"


def write(values, out, specification, command, commit, uncommitted=False):
    text = render(values, specification, command, commit, uncommitted)
    out = Path(out)
    out.write_text(text)
    return out
