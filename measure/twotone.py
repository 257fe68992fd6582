"""Two-tone intermodulation of the differential output."""

import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from measure import cli
from measure.errors import MeasureError
from measure.p1db import available_dbm
from measure.table import read_table, real_column
from measure.tone import check_time, require_span

SOURCE_OHM = 75.0
POINTS_PER_PERIOD = 32
CLEAR_DB = 20.0
NEIGHBOUR_BINS = 12
HIGHEST_ORDER = 9
WHOLE_TOLERANCE = 1e-6
RECORD_COLUMNS = ("in", "outp", "outn")
SOURCE_COLUMNS = ("amplitude", "f1", "f2", "start", "window")

PRODUCTS = {
    "im3_low": (2, -1),
    "im3_high": (-1, 2),
    "im2_sum": (1, 1),
    "im2_diff": (-1, 1),
}


@dataclass
class Line:
    """One spectral line of the output and the largest non-product line beside it."""

    name: str
    hertz: float
    volts: float
    floor: float

    @property
    def clear(self):
        return self.volts >= self.floor * 10 ** (CLEAR_DB / 20)

    def margin_db(self):
        if self.floor <= 0:
            return math.inf
        if self.volts <= 0:
            return -math.inf
        return 20 * math.log10(self.volts / self.floor)


class TwoTone:
    """Tone level, fundamentals and products of one two-tone record."""

    def __init__(self, tone_dbm, input_volts, fundamentals, products):
        self.tone_dbm = tone_dbm
        self.input_volts = input_volts
        self.fundamentals = fundamentals
        self.products = products

    def weaker(self):
        return min(self.fundamentals, key=lambda line: line.volts)

    def dbc(self, name):
        return 20 * math.log10(self.products[name].volts / self.weaker().volts)

    def failures(self):
        """Lines that do not stand clear of the numerical floor."""
        lost = [line for line in self.fundamentals + list(self.products.values()) if not line.clear]
        return [
            f"{line.name} at {line.hertz / 1e6:.6g} MHz is {line.margin_db():.1f} dB over the floor"
            f" (needs {CLEAR_DB:g} dB)"
            for line in lost
        ]

    def figures(self):
        """Figures from the lines that stand clear of the floor."""
        found = {"tone_dbm": self.tone_dbm}
        if not all(line.clear for line in self.fundamentals):
            return found
        weaker = self.weaker()
        found["gain_db"] = 20 * math.log10(weaker.volts / min(self.input_volts))

        # worse sideband for the third order
        sidebands = [self.products["im3_low"], self.products["im3_high"]]
        stronger = max(sidebands, key=lambda line: line.volts)
        if stronger.clear:
            found["iip3_dbm"] = self.tone_dbm - self.dbc(stronger.name) / 2
        for name in ("sum", "diff"):
            if self.products[f"im2_{name}"].clear:
                found[f"iip2_{name}_dbm"] = self.tone_dbm - self.dbc(f"im2_{name}")
        for name, line in self.products.items():
            if line.clear:
                found[f"{name}_dbc"] = self.dbc(name)
        return found

    def notes(self):
        lines = [f"tone {self.tone_dbm:.3f} dBm available per tone,"
                 f" in {self.input_volts[0] * 1e3:.4g} and {self.input_volts[1] * 1e3:.4g} mV peak"]
        for line in self.fundamentals + list(self.products.values()):
            lines.append(f"{line.name} {line.hertz / 1e6:.6g} MHz: {line.volts:.4g} V peak,"
                         f" {line.margin_db():.1f} dB over the floor")
        return lines


def whole_bins(frequency, window, name):
    """Bin of `frequency` in a window of `window` seconds; fails unless it holds whole periods."""
    periods = frequency * window
    if abs(periods - round(periods)) > WHOLE_TOLERANCE * max(periods, 1.0):
        raise MeasureError(f"window of {window:.6g} s holds {periods:.6f} periods of {name}, not a whole number")
    return int(round(periods))


def resample(time, signal, start, window, count):
    """Signal on a uniform grid of `count` points over [start, start + window)."""
    inside = (time >= start - window / count) & (time <= start + window + window / count)
    time, signal = time[inside], np.asarray(signal, dtype=float)[inside]

    # keep the last of points at one time, as a breakpoint can leave two
    keep = np.append(np.diff(time) > 0, True)
    grid = start + np.arange(count) * (window / count)
    return CubicSpline(time[keep], signal[keep])(grid)


def amplitudes(samples):
    """Peak volts of every bin of a record of whole periods."""
    return 2 * np.abs(np.fft.rfft(samples)) / samples.size


def product_bins(first, second, count):
    """Bins of every product of the two tones up to the highest order."""
    bins = set()
    for m in range(-HIGHEST_ORDER, HIGHEST_ORDER + 1):
        for n in range(-HIGHEST_ORDER, HIGHEST_ORDER + 1):
            if abs(m) + abs(n) <= HIGHEST_ORDER:
                bins.add(abs(m * first + n * second))
    return {index for index in bins if index < count}


def floor_beside(spectrum, index, products):
    """Largest line within reach of `index` that no product of the tones explains."""
    low, high = max(index - NEIGHBOUR_BINS, 1), min(index + NEIGHBOUR_BINS, spectrum.size - 1)
    beside = [spectrum[other] for other in range(low, high + 1) if other not in products]
    if not beside:
        raise MeasureError(f"no free bin beside bin {index} to set the floor")
    return float(max(beside))


def measure_twotone(time, vin, outp, outn, amplitude, f1, f2, start, window, source_ohm=SOURCE_OHM,
                    where="record"):
    """Lines of the differential output over [start, start + window]."""
    if not amplitude > 0:
        raise MeasureError(f"{where}: source amplitude {amplitude:g} V is not positive")
    if not 0 < f1 < f2 < 2 * f1:
        raise MeasureError(f"{where}: tones {f1:g} and {f2:g} Hz must rise and lie within an octave")
    if not window > 0 or not start >= 0:
        raise MeasureError(f"{where}: window {window:g} s from {start:g} s is not a measuring window")
    time = check_time(time, where)
    require_span(time, start, start + window, where)

    # spectrum of the differential output
    first, second = whole_bins(f1, window, "f1"), whole_bins(f2, window, "f2")
    count = POINTS_PER_PERIOD * int(math.ceil(f2 * window))
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    spectrum = amplitudes(resample(time, difference, start, window, count))
    products = product_bins(first, second, spectrum.size)

    def line(name, m, n):
        index = abs(m * first + n * second)
        return Line(name, index / window, float(spectrum[index]), floor_beside(spectrum, index, products))

    # fundamentals and products
    fundamentals = [line("f1", 1, 0), line("f2", 0, 1)]
    found = {name: line(name, m, n) for name, (m, n) in PRODUCTS.items()}

    # tones at the input pin
    at_input = amplitudes(resample(time, vin, start, window, count))
    input_volts = (float(at_input[first]), float(at_input[second]))
    if not min(input_volts) > 0:
        raise MeasureError(f"{where}: no tone at in")
    return TwoTone(available_dbm(amplitude, source_ohm), input_volts, fundamentals, found)


def read_source(path):
    """Amplitude, tones and window that the deck wrote."""
    table = read_table(path)
    values = {}
    for name in SOURCE_COLUMNS:
        data = real_column(table, name)
        if data.size != 1:
            raise MeasureError(f"{path}: {name} holds {data.size} values, not 1")
        values[name] = float(data[0])
    return values


def measure_folder(folder, source_ohm=SOURCE_OHM):
    """The two-tone of twotone.dat, with the source of twotone_source.dat."""
    source = read_source(folder / "twotone_source.dat")
    table = read_table(folder / "twotone.dat")
    columns = [real_column(table, name) for name in ("time",) + RECORD_COLUMNS]
    return measure_twotone(*columns, source["amplitude"], source["f1"], source["f2"], source["start"],
                           source["window"], source_ohm, where=str(table.path))


def main(argv=None):
    parser = cli.parser("twotone", __doc__)
    parser.add_argument("--rs", type=float, default=SOURCE_OHM, help="source resistance (ohm)")
    args = parser.parse_args(argv)
    try:
        folder = cli.input_dir(args)
        print(f"twotone: reading {folder}", flush=True)
        result = measure_folder(folder, args.rs)
        figures = result.figures()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"twotone: FAILED: {error}", file=sys.stderr)
        return 1

    # Print what stands clear of the floor, then fail on the rest, so one lost product does not hide the others.
    for text in result.notes():
        print(f"twotone: {text}")
    for name, value in figures.items():
        print(f"{name} = {cli.format_value(value)}")
    failures = result.failures()
    if failures:
        print(f"twotone: FAILED: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
