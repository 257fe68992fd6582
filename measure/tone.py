"""Single-tone projection of transient records."""

import numpy as np

from measure.errors import MeasureError

POINTS_PER_PERIOD = 256


def time_tolerance(time_value):
    """Slack for times printed with nine significant digits."""
    return 1e-8 * abs(time_value) + 1e-18


def check_time(time, where="record"):
    """Fail unless time is finite and never decreasing."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"{where}: needs at least two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{where}: time is decreasing somewhere")
    return time


def require_span(time, start, stop, where="record"):
    """Fail unless the record covers [start, stop]."""
    if time[0] > start + time_tolerance(start):
        raise MeasureError(
            f"{where}: record starts at {time[0]:.6g} s, after {start:.6g} s"
        )
    if time[-1] < stop - time_tolerance(stop):
        raise MeasureError(
            f"{where}: record ends at {time[-1]:.6g} s, before {stop:.6g} s"
        )


def fundamental(time, signal, frequency, start, cycles, where="record"):
    """Complex amplitude (volts peak) at `frequency` over whole periods from `start`.

    The signal is read as Re(A exp(j 2 pi f t)) with t the absolute time.
    """
    if frequency <= 0:
        raise MeasureError(f"{where}: tone frequency must be positive")
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"{where}: measure cycles must be a positive whole number")
    time = check_time(time, where)
    cycles = int(cycles)
    period = 1.0 / frequency
    stop = start + cycles * period
    require_span(time, start, stop, where)

    # uniform grid over whole periods
    count = cycles * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, np.asarray(signal, dtype=float))

    # single-bin projection
    phase = 2 * np.pi * frequency * grid
    cosine = 2.0 / count * np.dot(samples, np.cos(phase))
    sine = 2.0 / count * np.dot(samples, np.sin(phase))
    return complex(cosine, -sine)
