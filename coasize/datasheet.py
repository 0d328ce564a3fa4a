import math
import re
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLIST = "layout"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
WHERE = re.compile(r"(?P<corner>[a-z]{2}) temp=(?P<temp>-?\d+)(?: sample (?P<sample>\d+))?")

GRIDS = {
    "read_snm": "Read static noise margin, smaller butterfly lobe",
    "hold_snm": "Hold static noise margin",
    "write_margin": "Write margin, highest bitline voltage that writes the cell",
    "write_trip_current": "Write-trip current from the read N-curve",
}
MISMATCH = "read_snm_mismatch"
SINGLES = {
    "read_current": "Read current",
    "standby_leakage": "Standby leakage of one cell",
    "pullup_current": "Pull-up saturation current",
}
AREA = "cell_area"

DIGITS = 4
# the write sweep steps the bitline by 1 mV, so a fourth figure would be noise
ROW_DIGITS = {"write_margin": 3}


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    where: str
    value: float
    unit: str
    line: int
    corner: str = None
    temp: int = None
    sample: int = None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"values file not found: {path}")
    try:
        table = pd.read_csv(path, dtype=str, keep_default_na=False, skip_blank_lines=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable CSV table ({str(error).strip()})") from None
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(repr(column) for column in missing)}")

    figures = []
    seen = set()
    netlists = set()
    for index, record in table.iterrows():
        line = index + 2
        place = f"{path} line {line}"
        if not any(record[column] for column in COLUMNS):
            continue
        empty = [column for column in ("row", "where", "netlist") if not record[column]]
        if empty:
            raise DatasheetError(f"{place}: no {' and no '.join(empty)}")
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {record['value']!r} of {record['row']} at "
                                 f"{record['where']} is not a number")
        netlists.add(record["netlist"])
        key = (record["row"], record["where"])
        if key in seen:
            raise DatasheetError(f"{place}: {record['row']} at {record['where']} appears twice")
        seen.add(key)

        condition = {}
        match = WHERE.fullmatch(record["where"])
        if match:
            condition = {"corner": match["corner"], "temp": int(match["temp"]),
                         "sample": int(match["sample"]) if match["sample"] else None}
        elif record["row"] != AREA:
            raise DatasheetError(f"{place}: where {record['where']!r} is not 'CORNER temp=T' "
                                 f"or 'CORNER temp=T sample N'")
        figures.append(Figure(record["row"], record["where"], value, record["unit"], line, **condition))

    netlists = sorted(netlists)
    if len(netlists) > 1:
        raise DatasheetError(f"{path}: mixes the netlists {', '.join(map(repr, netlists))}, and "
                             f"a datasheet is made from {NETLIST!r} rows alone")
    if netlists and netlists[0] != NETLIST:
        raise DatasheetError(f"{path}: netlist {netlists[0]!r}, where a datasheet is made from {NETLIST!r} rows")

    known = set(GRIDS) | set(SINGLES) | {MISMATCH, AREA}
    for figure in figures:
        if figure.row not in known:
            raise DatasheetError(f"{path} line {figure.line}: row {figure.row!r} has no table in the datasheet")
    return figures


def significant(value, digits):
    if value == 0:
        return "0"
    decimals = digits - 1 - math.floor(math.log10(abs(value)))
    rounded = round(value, decimals)
    if rounded != 0 and math.floor(math.log10(abs(rounded))) > math.floor(math.log10(abs(value))):
        decimals -= 1
        rounded = round(value, decimals)
    return f"{rounded:.{max(decimals, 0)}f}"


def shown(row, value):
    return significant(value, ROW_DIGITS.get(row, DIGITS))


def unit_of(path, row, figures):
    units = sorted({figure.unit for figure in figures})
    if len(units) != 1:
        raise DatasheetError(f"{path}: row {row} has the units {', '.join(map(repr, units))}")
    return units[0]


def rows_named(path, figures, row):
    chosen = [figure for figure in figures if figure.row == row]
    if not chosen:
        raise DatasheetError(f"{path}: no {row} row")
    return chosen


def grid(path, figures, row):
    chosen = rows_named(path, figures, row)
    values = {}
    for figure in chosen:
        if figure.corner not in CORNERS or figure.temp not in TEMPERATURES or figure.sample is not None:
            raise DatasheetError(f"{path} line {figure.line}: {row} at {figure.where} is outside the "
                                 f"table's corners {' '.join(CORNERS)} and temperatures "
                                 f"{' '.join(map(str, TEMPERATURES))}")
        values[(figure.corner, figure.temp)] = figure.value
    for corner in CORNERS:
        for temp in TEMPERATURES:
            if (corner, temp) not in values:
                raise DatasheetError(f"{path}: no {row} at {corner} temp={temp}")
    return values, unit_of(path, row, chosen)


def condition_order(corner, temp):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner, temp)


def least(samples):
    """(value, sample) of the least, and of equal values the one with the lowest sample number."""
    return min((value, sample) for sample, value in samples.items())


def mismatch(path, figures):
    chosen = rows_named(path, figures, MISMATCH)
    groups = {}
    for figure in chosen:
        if figure.sample is None:
            raise DatasheetError(f"{path} line {figure.line}: {MISMATCH} at {figure.where} names no sample")
        groups.setdefault((figure.corner, figure.temp), {})[figure.sample] = figure.value
    summary = []
    for corner, temp in sorted(groups, key=lambda key: condition_order(*key)):
        samples = groups[(corner, temp)]
        value, sample = least(samples)
        summary.append({"corner": corner, "temp": temp, "count": len(samples), "least": value,
                        "sample": sample, "mean": sum(samples.values()) / len(samples)})
    return summary, unit_of(path, MISMATCH, chosen)


def singles(path, figures):
    listed = []
    for row, title in SINGLES.items():
        chosen = rows_named(path, figures, row)
        for figure in chosen:
            if figure.sample is not None:
                raise DatasheetError(f"{path} line {figure.line}: {row} at {figure.where} is a mismatch sample")
        unit = unit_of(path, row, chosen)
        chosen.sort(key=lambda figure: condition_order(figure.corner, figure.temp))
        listed += [(title, f"{figure.corner}, {figure.temp} C", shown(row, figure.value), unit)
                   for figure in chosen]
    area = rows_named(path, figures, AREA)
    if len(area) != 1:
        raise DatasheetError(f"{path}: {len(area)} {AREA} rows, where one is wanted")
    listed.append(("Cell area", area[0].where, shown(AREA, area[0].value), area[0].unit))
    return listed


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :stub-columns: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def render(path, run):
    figures = read(path)
    lines = [
        f".. Generated by coasize datasheet from {path}, values of the run {run}.",
        "",
        f"Every figure below is from the rows of {path} whose netlist is {NETLIST}, "
        "the cell as extracted from its drawn layout.",
        "",
    ]

    temperature_header = ["Corner"] + [f"{temp} C" for temp in TEMPERATURES]
    for row, title in GRIDS.items():
        values, unit = grid(path, figures, row)
        body = [[corner] + [shown(row, values[(corner, temp)]) for temp in TEMPERATURES] for corner in CORNERS]
        lines += list_table(f"{title} ({unit})", temperature_header, body)

    summary, unit = mismatch(path, figures)
    body = [[entry["corner"], f"{entry['temp']} C", str(entry["count"]), shown(MISMATCH, entry["least"]),
             shown(MISMATCH, entry["mean"]), str(entry["sample"])] for entry in summary]
    lines += list_table(f"Read static noise margin under mismatch ({unit})",
                        ["Corner", "Temperature", "Samples", "Least", "Mean", "Sample of the least"], body)

    lines += list_table("Currents and area", ["Figure", "Where", "Value", "Unit"], singles(path, figures))
    return "\n".join(lines)


def write(values, out, run):
    text = render(values, run)
    out = Path(out)
    out.write_text(text)
    return out
