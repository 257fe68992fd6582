"""Ringing after a pulse at the input."""

import sys

import numpy as np

from measure import cli
from measure.errors import MeasureError
from measure.table import read_table, real_column
from measure.tone import check_time, require_span

GRID_STEP_S = 1e-12
MIN_EARLY_PEAK_V = 1e-9


def differential_on_grid(table, grid, where):
    """outp - outn of a record, interpolated onto grid."""
    time = check_time(real_column(table, "time"), where)
    require_span(time, grid[0], grid[-1], where)
    difference = real_column(table, "outp") - real_column(table, "outn")
    return np.interp(grid, time, difference)


def measure_stab(pulse, quiet, t0=10e-9, early=10e-9, late_start=20e-9, late_stop=40e-9):
    """Figures from the pulse and quiet record tables."""
    if not 0 < early <= late_stop or not 0 <= late_start < late_stop:
        raise MeasureError("windows must satisfy 0 < early, 0 <= late start < late stop")
    result = cli.Result()

    # common grid
    steps = int(round(late_stop / GRID_STEP_S))
    grid = t0 + np.arange(steps + 1) * GRID_STEP_S
    offset = grid - t0
    difference = (
        differential_on_grid(pulse, grid, str(getattr(pulse, "path", "pulse")))
        - differential_on_grid(quiet, grid, str(getattr(quiet, "path", "quiet")))
    )

    # window peaks
    slack = GRID_STEP_S / 2
    early_peak = np.max(np.abs(difference[offset <= early + slack]))
    late_window = (offset >= late_start - slack) & (offset <= late_stop + slack)
    late_peak = np.max(np.abs(difference[late_window]))
    if not early_peak >= MIN_EARLY_PEAK_V:
        raise MeasureError(
            f"early peak {early_peak:.3g} V is below {MIN_EARLY_PEAK_V:g} V: no pulse arrived"
        )
    result.note(f"{grid.size} grid points of {GRID_STEP_S * 1e12:g} ps")
    result.figure("ring_ratio", late_peak / early_peak)
    result.figure("early_peak_v", early_peak)
    result.figure("late_peak_v", late_peak)
    return result


def main(argv=None):
    parser = cli.parser("stab", __doc__)
    parser.add_argument("--t0", type=float, default=10e-9, help="pulse time (s)")
    parser.add_argument("--early", type=float, default=10e-9,
                        help="early window length after t0 (s)")
    parser.add_argument("--late-start", type=float, default=20e-9,
                        help="late window start after t0 (s)")
    parser.add_argument("--late-stop", type=float, default=40e-9,
                        help="late window stop after t0 (s)")
    args = parser.parse_args(argv)

    def measure(folder):
        return measure_stab(
            read_table(folder / "stab_pulse.dat"),
            read_table(folder / "stab_quiet.dat"),
            t0=args.t0,
            early=args.early,
            late_start=args.late_start,
            late_stop=args.late_stop,
        )

    return cli.run("stab", args, measure)


if __name__ == "__main__":
    sys.exit(main())
