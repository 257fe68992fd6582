"""Synthetic ngspice wrdata tables."""

import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def write_wrdata(path, columns):
    """Write (name, values) columns as ngspice wrdata; complex values take two."""
    names = []
    fields = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))
    path = Path(path)
    with path.open("w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(fields), fmt="% .8e", delimiter=" ")
    return path


def figures(stdout):
    """Figures printed as `name = value` lines."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def replace_line(path, number, text):
    """Replace line `number` (1-based) of a file."""
    path = Path(path)
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")
