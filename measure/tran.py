"""Transient gain, supply power and bias."""

import math
import sys

import numpy as np

from measure import cli
from measure.errors import MeasureError
from measure.table import read_table, real_column
from measure.tone import check_time, fundamental, require_span

IN_SETTLED_V = 1e-3
LOAD_SETTLED_FRACTION = 0.01
LOAD_MIN_DROP_V = 1e-3
RATIO_FLOOR = 1e-6
IN_MIN_AMPLITUDE_V = 1e-12
# drops across RLp, RLn and RBLD, which are cut from the same segments
LOAD_DROPS = ("vrlp", "vrln", "vrbld")


def window_stats(time, signal, start, stop):
    """Time-weighted mean and peak-to-peak of signal over [start, stop]."""
    signal = np.asarray(signal, dtype=float)
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_signal = np.concatenate((
        [np.interp(start, time, signal)],
        signal[inside],
        [np.interp(stop, time, signal)],
    ))
    area = np.sum(np.diff(window_time) * (window_signal[1:] + window_signal[:-1]) / 2)
    mean = area / (stop - start)
    return float(mean), float(np.ptp(window_signal))


def settling_problems(time, columns, start, stop):
    """Reasons the record is not settled over [start, stop]; empty when settled."""
    problems = []
    _, in_swing = window_stats(time, columns["in"], start, stop)
    if not in_swing < IN_SETTLED_V:
        problems.append(
            f"in moved {in_swing * 1e3:.4g} mV peak-to-peak"
            f" (limit {IN_SETTLED_V * 1e3:g} mV)"
        )
    for name in LOAD_DROPS:
        mean, swing = window_stats(time, columns[name], start, stop)
        if not mean > LOAD_MIN_DROP_V:
            problems.append(
                f"{name} mean {mean * 1e3:.4g} mV is not above"
                f" {LOAD_MIN_DROP_V * 1e3:g} mV"
            )
        elif not swing < LOAD_SETTLED_FRACTION * mean:
            problems.append(
                f"{name} moved {swing / mean * 100:.4g} % of its mean peak-to-peak"
                f" (limit {LOAD_SETTLED_FRACTION * 100:g} %)"
            )
    return problems


def decibels(ratio):
    """Voltage ratio in dB, clipped at the floor."""
    return 20 * math.log10(max(ratio, RATIO_FLOOR))


def measure_tran(
    table,
    tone_start=2e-6,
    freq=500e6,
    settle_window=200e-9,
    measure_start=20e-9,
    measure_cycles=20,
):
    """Figures of a tran.dat table."""
    names = ("in", "outp", "outn", "vsup", "isup") + LOAD_DROPS
    time = check_time(real_column(table, "time"), "tran")
    columns = {name: real_column(table, name) for name in names}
    if settle_window <= 0:
        raise MeasureError("settle window must be positive")
    if measure_start < 0:
        raise MeasureError("measure start must not be negative")
    if not freq > 0 or measure_cycles < 1:
        raise MeasureError("tone frequency and measure cycles must be positive")
    result = cli.Result()

    # record span
    settle_start = tone_start - settle_window
    measure_begin = tone_start + measure_start
    measure_end = measure_begin + measure_cycles / freq
    require_span(time, settle_start, measure_end, "tran")

    # settling check
    problems = settling_problems(time, columns, settle_start, tone_start)
    if problems:
        raise MeasureError(
            f"record not settled over {settle_start * 1e6:.6g} to"
            f" {tone_start * 1e6:.6g} us: " + "; ".join(problems)
        )

    # bias over settling window
    def mean(signal):
        return window_stats(time, signal, settle_start, tone_start)[0]

    in_dc = mean(columns["in"])
    power = mean(columns["vsup"] * columns["isup"])
    vrlp = mean(columns["vrlp"])
    result.note(
        "settled: load drops "
        + ", ".join(f"{name} {mean(columns[name]) * 1e3:.5g} mV" for name in LOAD_DROPS)
    )

    # fundamentals
    amplitude = {}
    for name in ("in", "outp", "outn"):
        phasor = fundamental(time, columns[name], freq, measure_begin, measure_cycles, "tran")
        amplitude[name] = abs(phasor)
        result.note(
            f"{name} fundamental {abs(phasor) * 1e3:.6g} mV peak,"
            f" phase {math.degrees(math.atan2(phasor.imag, phasor.real)):.2f} deg"
        )
    if not amplitude["in"] > IN_MIN_AMPLITUDE_V:
        raise MeasureError(f"in carries no tone at {freq / 1e6:g} MHz")
    for name in ("outp", "outn"):
        if amplitude[name] / amplitude["in"] <= RATIO_FLOOR:
            result.note(f"{name} is dead: its gain is clipped at {decibels(0):g} dB")

    weaker = min(amplitude["outp"], amplitude["outn"])
    result.figure("gain_db", decibels(2 * weaker / amplitude["in"]))
    result.figure("gain_p_db", decibels(amplitude["outp"] / amplitude["in"]))
    result.figure("gain_n_db", decibels(amplitude["outn"] / amplitude["in"]))
    result.figure("power_mw", power * 1e3)
    result.figure("in_dc_v", in_dc)
    # equal resistors, so the drops give the current ratios
    result.figure("irln_over_irlp", mean(columns["vrln"]) / vrlp)
    result.figure("irbld_over_irlp", mean(columns["vrbld"]) / vrlp)
    return result


def main(argv=None):
    parser = cli.parser("tran", __doc__)
    parser.add_argument("--tone-start", type=float, default=2e-6, help="tone start (s)")
    parser.add_argument("--freq", type=float, default=500e6, help="tone frequency (Hz)")
    parser.add_argument("--settle-window", type=float, default=200e-9,
                        help="settling window before the tone (s)")
    parser.add_argument("--measure-start", type=float, default=20e-9,
                        help="measuring start after the tone start (s)")
    parser.add_argument("--measure-cycles", type=int, default=20,
                        help="whole periods measured")
    args = parser.parse_args(argv)

    def measure(folder):
        table = read_table(folder / "tran.dat")
        return measure_tran(
            table,
            tone_start=args.tone_start,
            freq=args.freq,
            settle_window=args.settle_window,
            measure_start=args.measure_start,
            measure_cycles=args.measure_cycles,
        )

    return cli.run("tran", args, measure)


if __name__ == "__main__":
    sys.exit(main())
