"""Gain step of the bypass."""

import sys

import numpy as np

from measure import cli
from measure.band import value_at
from measure.errors import MeasureError
from measure.sparam import measure_sparam
from measure.table import complex_column, read_table, real_column

STEP_FREQUENCIES_HZ = (48e6, 500e6, 860e6)
BYPASS_FIGURES = ("s11_max_db", "gain_min_db", "c_in_860_pf", "g_in_860_ms")


def sparam_figures(table, mode):
    """Figures of measure.sparam for one mode's table."""
    try:
        return measure_sparam(table).figures
    except MeasureError as error:
        raise MeasureError(f"{mode}: {error}") from None


def gain_at(table, frequency, mode):
    """Differential gain in dB at `frequency`, |outp - outn| / |in| as in sparam."""
    vin = complex_column(table, "in")
    difference = complex_column(table, "outp") - complex_column(table, "outn")
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.abs(difference) / np.abs(vin))
    return value_at(real_column(table, "frequency"), gain_db, frequency, f"{mode} gain")


def step_at(normal, bypass, frequency):
    """Normal and bypass gain in dB at `frequency` and the step between them."""
    normal_gain = gain_at(normal, frequency, "normal")
    bypass_gain = gain_at(bypass, frequency, "bypass")
    return normal_gain, bypass_gain, normal_gain - bypass_gain


def measure_step(normal, bypass):
    """Figures of the step_normal.dat and step_bypass.dat tables."""
    result = cli.Result()

    # check both sweeps and measure the bypass as sparam does
    normal_figures = sparam_figures(normal, "normal")
    bypass_figures = sparam_figures(bypass, "bypass")

    # take the step at each frequency
    steps = []
    for frequency in STEP_FREQUENCIES_HZ:
        normal_gain, bypass_gain, step = step_at(normal, bypass, frequency)
        steps.append(step)
        result.note(
            f"{frequency / 1e6:g} MHz: normal {normal_gain:.4f} dB,"
            f" bypass {bypass_gain:.4f} dB"
        )

    for frequency, step in zip(STEP_FREQUENCIES_HZ, steps):
        result.figure(f"step_{frequency / 1e6:g}_db", step)
    result.figure("step_spread_db", max(steps) - min(steps))
    for name in BYPASS_FIGURES:
        result.figure(name, bypass_figures[name])
    result.figure("c_in_860_normal_pf", normal_figures["c_in_860_pf"])
    return result


def main(argv=None):
    parser = cli.parser("step", __doc__)
    args = parser.parse_args(argv)

    def measure(folder):
        normal = read_table(folder / "step_normal.dat")
        bypass = read_table(folder / "step_bypass.dat")
        return measure_step(normal, bypass)

    return cli.run("step", args, measure)


if __name__ == "__main__":
    sys.exit(main())
