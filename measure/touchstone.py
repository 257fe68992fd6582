"""Three-port Touchstone file of the core."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf

from measure import cli
from measure.balance import wrap_degrees
from measure.band import check_sweep, in_band, value_at, worst
from measure.errors import MeasureError
from measure.table import complex_column, read_table, real_column

REFERENCE_OHM = 75.0
PORTS = ("in", "outp", "outn")
CURRENTS = ("iin", "ioutp", "ioutn")
FIGURE_HZ = 500e6
OUTPUT_DIR = Path("build/touchstone")
# least reciprocal condition number of the incident waves that still gives S
CONDITION_FLOOR = 1e-9


def read_excitations(folder):
    """Frequency, then port voltages and currents as [point, port, run]."""
    frequency = None
    voltages = []
    currents = []
    for port in range(1, len(PORTS) + 1):
        table = read_table(Path(folder) / f"touchstone_{port}.dat")
        found = check_sweep(real_column(table, "frequency"), str(table.path))
        if frequency is None:
            frequency = found
        elif found.shape != frequency.shape or not np.allclose(found, frequency, rtol=1e-9, atol=0):
            raise MeasureError(f"{table.path}: frequencies differ from the first run's")
        voltages.append(np.column_stack([complex_column(table, name) for name in PORTS]))
        currents.append(np.column_stack([complex_column(table, name) for name in CURRENTS]))
    return frequency, np.stack(voltages, axis=-1), np.stack(currents, axis=-1)


def scattering(voltage, current, reference=REFERENCE_OHM):
    """S-matrices from port voltages and currents into the pins, one run a column."""
    if not reference > 0:
        raise MeasureError(f"reference impedance {reference:g} ohm is not positive")
    scale = 2 * math.sqrt(reference)
    incident = (voltage + reference * current) / scale
    reflected = (voltage - reference * current) / scale

    # check the runs are independent
    inverse_condition = 1 / np.linalg.cond(incident)
    worst_point = int(np.argmin(inverse_condition))
    if not inverse_condition[worst_point] > CONDITION_FLOOR:
        raise MeasureError(
            f"the three runs do not excite independent ports (point {worst_point},"
            f" reciprocal condition {inverse_condition[worst_point]:.3g})"
        )

    # solve S a = b for every point
    return np.linalg.solve(
        incident.transpose(0, 2, 1), reflected.transpose(0, 2, 1)
    ).transpose(0, 2, 1)


def make_network(frequency, s, comments, reference=REFERENCE_OHM):
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=s,
        z0=reference,
        comments=comments,
    )


def netlist_kind(folder):
    """Whether the run simulated the extracted core or its schematic, from the cells it was given."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError:
        raise MeasureError(f"{path}: cannot read the cells of the run") from None
    top = re.search(r"(?im)^\*[^\n]*\n\.subckt elbal ", text)
    if re.search(r"(?im)^\.subckt elbal ", text) is None:
        raise MeasureError(f"{path}: no .subckt elbal")
    return "extracted core" if top and "extracted" in top.group(0).lower() else "schematic"


def describe(corner, temp, vdd, kind, reference=REFERENCE_OHM):
    return "\n".join([
        f"Elbal balun LNA, {kind}",
        f"corner {corner}, {temp} C, vdd {vdd} V",
        f"ports 1 in, 2 outp, 3 outn, each {reference:g} ohm",
    ])


def write_touchstone(network, path):
    path = Path(path)
    text = network.write_touchstone(filename=path.name, return_string=True, skrf_comment=False)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise MeasureError(f"{path}: cannot write: {error.strerror}") from None
    return path


def complex_at(frequency, quantity, target, where):
    return complex(
        value_at(frequency, quantity.real, target, where),
        value_at(frequency, quantity.imag, target, where),
    )


def magnitude_db(quantity):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(quantity))


def figures(frequency, s):
    """Worst match in band, and the gains at FIGURE_HZ."""
    result = cli.Result()

    # match at every port
    for index, name in enumerate(("s11", "s22", "s33")):
        band_frequency, band_db = in_band(
            frequency, magnitude_db(s[:, index, index]), where=name
        )
        result.figure(f"{name}_max_db", worst(band_frequency, band_db, largest=True)[0])

    # gains to both outputs
    mhz = f"{FIGURE_HZ / 1e6:g}"
    s21 = complex_at(frequency, s[:, 1, 0], FIGURE_HZ, "s21")
    s31 = complex_at(frequency, s[:, 2, 0], FIGURE_HZ, "s31")
    if s21 == 0 or s31 == 0:
        raise MeasureError(f"s21 or s31 is zero at {mhz} MHz")
    result.figure(f"s21_{mhz}_db", value_at(frequency, magnitude_db(s[:, 1, 0]), FIGURE_HZ, "s21"))
    result.figure(f"s31_{mhz}_db", value_at(frequency, magnitude_db(s[:, 2, 0]), FIGURE_HZ, "s31"))
    result.figure(f"s21_s31_{mhz}_deg", wrap_degrees(math.degrees(np.angle(s21 / s31))))
    return result


def measure_touchstone(folder, output, corner, temp, vdd, reference=REFERENCE_OHM):
    """Write the Touchstone file of the runs in `folder`; figures of it."""
    frequency, voltage, current = read_excitations(folder)
    s = scattering(voltage, current, reference)
    if not np.all(np.isfinite(s)):
        raise MeasureError("S is not finite")
    result = figures(frequency, s)
    network = make_network(frequency, s, describe(corner, temp, vdd, netlist_kind(folder), reference), reference)
    path = write_touchstone(network, output)
    result.note(f"wrote {path}, {frequency.size} points")
    return result


def setting(value, variable, what):
    value = value if value is not None else os.environ.get(variable)
    if not value:
        raise MeasureError(f"no {what}: pass --{what} or set {variable}")
    return value


def main(argv=None):
    parser = cli.parser("touchstone", __doc__)
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--temp", help="temperature, C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--vdd", help="supply, V (default: $SIGNOFF_VDD)")
    parser.add_argument("--output",
                        help="Touchstone file (default: build/touchstone/elbal_CORNER.s3p)")
    parser.add_argument("--z0", type=float, default=REFERENCE_OHM,
                        help="reference impedance (ohm)")
    args = parser.parse_args(argv)

    def measure(folder):
        corner = setting(args.corner, "SIGNOFF_CORNER", "corner")
        temp = setting(args.temp, "SIGNOFF_TEMP", "temp")
        vdd = setting(args.vdd, "SIGNOFF_VDD", "vdd")
        output = args.output or OUTPUT_DIR / f"elbal_{corner}.s3p"
        return measure_touchstone(folder, output, corner, temp, vdd, reference=args.z0)

    return cli.run("touchstone", args, measure)


if __name__ == "__main__":
    sys.exit(main())
