"""ngspice wrdata table reader."""

import math
from pathlib import Path

import numpy as np

from measure.errors import TableError


class Table(dict):
    """Columns of one table by name, remembering the file."""

    def __init__(self, path, columns=()):
        super().__init__(columns)
        self.path = Path(path)


def _parse_number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(
            f"{path}: line {line_number}: field {text!r} is not a number"
        ) from None
    if not math.isfinite(value):
        raise TableError(f"{path}: line {line_number}: field {text!r} is not finite")
    return value


def _group_names(names, path):
    # doubled name: real then imaginary
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width > 2:
            raise TableError(
                f"{path}: column {name!r} appears {width} times in a row in the header"
            )
        groups.append((name, index, width))
        index += width
    return groups


def read_table(path):
    """Read an ngspice wrdata table (wr_vecnames, wr_singlescale) into a Table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None
    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise TableError(f"{path}: file is empty")

    # header line
    header_number, names = lines[0]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise TableError(
            f"{path}: line {header_number}: header holds a number ({name!r});"
            " the deck must set wr_vecnames"
        )
    rows = lines[1:]
    if not rows:
        raise TableError(f"{path}: header but no data rows")

    # data rows
    values = np.empty((len(rows), len(names)))
    for row_index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise TableError(
                f"{path}: line {number}: {len(fields)} fields,"
                f" header names {len(names)}"
            )
        values[row_index] = [_parse_number(field, path, number) for field in fields]

    # columns by name
    table = Table(path)
    for name, start, width in _group_names(names, path):
        if width == 2:
            data = values[:, start] + 1j * values[:, start + 1]
        else:
            data = values[:, start].copy()
        if name in table:
            # repeated scale without wr_singlescale
            if np.array_equal(table[name], data):
                continue
            raise TableError(f"{path}: column {name!r} appears twice with different data")
        table[name] = data
    return table


def _where(table):
    return str(getattr(table, "path", "table"))


def column(table, name):
    """Column `name` of `table`; raises TableError naming it when absent."""
    if name not in table:
        present = " ".join(table) or "none"
        raise TableError(f"{_where(table)}: column {name!r} missing (present: {present})")
    return table[name]


def real_column(table, name):
    """Real column `name`; a complex one must have a zero imaginary part."""
    data = column(table, name)
    if np.iscomplexobj(data):
        if np.any(data.imag != 0):
            raise TableError(f"{_where(table)}: column {name!r} must be real")
        data = data.real
    return data


def complex_column(table, name):
    """Column `name` as complex values."""
    return np.asarray(column(table, name), dtype=complex)
