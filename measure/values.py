"""Reader of the values table that signoff writes for a run."""

import csv
import math
from pathlib import Path

from measure.errors import TableError

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Rows of a run's values.csv as dicts of text, with their line and file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise TableError(f"{path}: line 1: header must be {','.join(VALUE_COLUMNS)}")
    found = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise TableError(f"{path}: line {number}: {len(fields)} fields,"
                             f" header names {len(VALUE_COLUMNS)}")
        found.append(dict(zip(VALUE_COLUMNS, fields), line=number, path=path))
    return found


def value_of(row):
    """Finite number in the value field of a values.csv row."""
    try:
        value = float(row["value"])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{row['path']}: line {row['line']}: value {row['value']!r}"
                         " is not a finite number")
    return value
