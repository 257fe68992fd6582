"""Settling after each edge of the mode pin."""

import sys

from measure import cli
from measure.errors import MeasureError
from measure.table import read_table, real_column
from measure.tone import check_time, fundamental, require_span
from measure.tran import decibels, window_stats

RISE_S = 0.1e-6
FALL_S = 1.8e-6
SETTLE_DELAY_S = 1e-6
FREQ_HZ = 500e6
WINDOW_CYCLES = 20
# byp must sit within this share of vdd of its rail in every window
BYP_MARGIN = 0.1
OUTPUTS = ("outp", "outn")


def op_level(table, where):
    """The one value of in_dc in an operating-point table."""
    level = real_column(table, "in_dc")
    if level.size != 1:
        raise MeasureError(f"{where}: {level.size} rows, an operating point has one")
    return float(level[0])


def window_starts(time, rise, fall, settle_delay, length):
    """Start of each window by name, with the mode that byp must be in."""
    if not 0 < rise < fall:
        raise MeasureError("edges must be positive and the rise must come first")
    if fall - rise < settle_delay + 2 * length:
        raise MeasureError(
            f"edges {(fall - rise) * 1e6:.6g} us apart leave no room for two windows"
            f" {settle_delay * 1e6:.6g} us after the rise"
        )
    end = time[-1]
    if end - fall < settle_delay + 2 * length:
        raise MeasureError(
            f"modeswitch: record ends at {end:.6g} s, too soon after the fall at"
            f" {fall:.6g} s for two windows {settle_delay * 1e6:.6g} us after it"
        )
    return {
        "normal_start": (rise - length, False),
        "bypass_early": (rise + settle_delay, True),
        "bypass_late": (fall - length, True),
        "normal_early": (fall + settle_delay, False),
        "normal_end": (end - length, False),
    }


def measure_modeswitch(normal_op, bypass_op, record, rise=RISE_S, fall=FALL_S,
                       settle_delay=SETTLE_DELAY_S, freq=FREQ_HZ,
                       window_cycles=WINDOW_CYCLES):
    """Figures of the operating-point tables and the modeswitch.dat record."""
    if not freq > 0 or window_cycles < 1:
        raise MeasureError("tone frequency and window cycles must be positive")
    if settle_delay < 0:
        raise MeasureError("settle delay must not be negative")
    result = cli.Result()

    # read the input level of each mode
    in_normal = op_level(normal_op, "normal operating point")
    in_bypass = op_level(bypass_op, "bypass operating point")

    # read the record
    names = ("in", "outp", "outn", "byp", "vsup", "isup")
    time = check_time(real_column(record, "time"), "modeswitch")
    columns = {name: real_column(record, name) for name in names}
    length = window_cycles / freq
    windows = window_starts(time, rise, fall, settle_delay, length)
    require_span(time, windows["normal_start"][0], time[-1], "modeswitch")

    # check the mode and measure each window
    amplitude = {}
    mean = {}
    for window, (start, bypass) in windows.items():
        stop = start + length

        def window_mean(signal):
            return window_stats(time, signal, start, stop)[0]

        supply = window_mean(columns["vsup"])
        byp = window_mean(columns["byp"])
        is_low = byp < BYP_MARGIN * supply
        is_high = byp > (1 - BYP_MARGIN) * supply
        if not (is_high if bypass else is_low):
            level = "high" if bypass else "low"
            raise MeasureError(
                f"byp is {byp:.4g} V in window {window} from {start * 1e6:.6g} us,"
                f" not {level}: the edges of the deck and the script disagree"
            )
        mean[window] = {
            "in": window_mean(columns["in"]),
            "power": window_mean(columns["vsup"] * columns["isup"]),
        }
        amplitude[window] = {
            name: abs(fundamental(time, columns[name], freq, start, window_cycles,
                                  "modeswitch"))
            for name in ("in",) + OUTPUTS
        }
        if not amplitude[window]["in"] > 0:
            raise MeasureError(f"in carries no tone at {freq / 1e6:g} MHz in window {window}")
        difference = abs(fundamental(time, columns["outp"] - columns["outn"], freq, start,
                                     window_cycles, "modeswitch"))
        amplitude[window]["gain"] = difference / amplitude[window]["in"]
        result.note(
            f"{window} from {start * 1e6:.6g} us: "
            + ", ".join(f"{name} {amplitude[window][name] * 1e3:.5g} mV"
                        for name in ("in",) + OUTPUTS)
            + f" peak, differential gain {decibels(amplitude[window]['gain']):.4f} dB"
        )

    # compare two windows
    def error_db(name, window, reference):
        if not amplitude[reference][name] > 0:
            raise MeasureError(f"{name} is zero at {freq / 1e6:g} MHz in window {reference}")
        return decibels(amplitude[window][name] / amplitude[reference][name])

    settle = {}
    for edge, early, late in (("rise", "bypass_early", "bypass_late"),
                              ("fall", "normal_early", "normal_end")):
        for name in OUTPUTS:
            settle[f"settle_{edge}_{name[-1]}_db"] = error_db(name, early, late)
    latch = {f"latch_{name[-1]}_db": error_db(name, "normal_end", "normal_start")
             for name in OUTPUTS}

    result.figure("in_dc_normal_v", in_normal)
    result.figure("in_dc_bypass_v", in_bypass)
    result.figure("in_dc_shift_mv", 1e3 * abs(in_bypass - in_normal))
    for name, value in settle.items():
        result.figure(name, value)
    result.figure("settle_err_max_db", max(abs(value) for value in settle.values()))
    for name, value in latch.items():
        result.figure(name, value)
    result.figure("latch_err_db", max(abs(value) for value in latch.values()))
    result.figure("step_tran_db", error_db("gain", "normal_start", "bypass_late"))
    for window in windows:
        result.figure(f"in_{window}_v", mean[window]["in"])
    result.figure("power_normal_mw", mean["normal_start"]["power"] * 1e3)
    result.figure("power_bypass_mw", mean["bypass_late"]["power"] * 1e3)
    return result


def main(argv=None):
    parser = cli.parser("modeswitch", __doc__)
    parser.add_argument("--rise", type=float, default=RISE_S, help="rising edge of byp (s)")
    parser.add_argument("--fall", type=float, default=FALL_S, help="falling edge of byp (s)")
    parser.add_argument("--settle-delay", type=float, default=SETTLE_DELAY_S,
                        help="start of the early window after each edge (s)")
    parser.add_argument("--freq", type=float, default=FREQ_HZ, help="tone frequency (Hz)")
    parser.add_argument("--window-cycles", type=int, default=WINDOW_CYCLES,
                        help="whole periods in each window")
    args = parser.parse_args(argv)

    def measure(folder):
        normal_op = read_table(folder / "op_normal.dat")
        bypass_op = read_table(folder / "op_bypass.dat")
        record = read_table(folder / "modeswitch.dat")
        return measure_modeswitch(
            normal_op, bypass_op, record,
            rise=args.rise,
            fall=args.fall,
            settle_delay=args.settle_delay,
            freq=args.freq,
            window_cycles=args.window_cycles,
        )

    return cli.run("modeswitch", args, measure)


if __name__ == "__main__":
    sys.exit(main())
