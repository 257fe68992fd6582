"""Input-referred 1 dB compression point."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from measure import cli
from measure.errors import MeasureError
from measure.table import read_table, real_column
from measure.tone import POINTS_PER_PERIOD, check_time, fundamental, require_span

SOURCE_OHM = 75.0
FREQ = 500e6
COMPRESSION_DB = -1.0
MIN_LEVELS = 3

# Staircase windows and the settling test between the last two of them
WINDOW_CYCLES = 20
WINDOWS = 2
MEAN_TOLERANCE_V = 1e-3
GAIN_TOLERANCE_DB = 0.01
DEVICES = ("ma", "msink", "mcg")
DEVICE_NAMES = {"ma": "MA", "msink": "MSINK", "mcg": "MCG"}


class NotBracketed(MeasureError):
    """The settled levels lie on one side of the 1 dB point; direction is "up" or "down"."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


def available_dbm(amplitude, source_ohm=SOURCE_OHM):
    """Available power (dBm) of a source of peak amplitude behind source_ohm."""
    watts = (amplitude / math.sqrt(2)) ** 2 / (4 * source_ohm)
    return 10 * math.log10(watts / 1e-3)


def source_amplitude(dbm, source_ohm=SOURCE_OHM):
    """Peak amplitude of a source behind source_ohm with the available power dbm."""
    return math.sqrt(2 * 4 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def differential_amplitude(table, freq, measure_start, measure_cycles, where):
    """Differential fundamental |outp - outn| from the record start."""
    time = check_time(real_column(table, "time"), where)
    difference = real_column(table, "outp") - real_column(table, "outn")
    start = time[0] + measure_start
    return abs(fundamental(time, difference, freq, start, measure_cycles, where))


def compression_point(levels_dbm, gains_db):
    """Level where gain first falls 1 dB below that of the lowest level."""
    compression = np.asarray(gains_db) - gains_db[0]
    for index in range(1, len(compression)):
        if compression[index] <= COMPRESSION_DB:
            before, after = compression[index - 1], compression[index]
            share = (COMPRESSION_DB - before) / (after - before)
            return levels_dbm[index - 1] + share * (levels_dbm[index] - levels_dbm[index - 1])
    raise MeasureError(
        f"compression never reaches {COMPRESSION_DB:g} dB"
        f" (least {compression.min():.3f} dB at the levels swept)"
    )


# Quick sweep, every level from the operating point

def check_amplitudes(amplitudes, count):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < MIN_LEVELS:
        raise MeasureError(f"{amplitudes.size} levels; at least {MIN_LEVELS} needed")
    if count != amplitudes.size:
        raise MeasureError(f"{amplitudes.size} levels but {count} records")
    if not np.all(amplitudes > 0) or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must be positive and increasing")
    return amplitudes


def sweep_gains(amplitudes, records, freq=FREQ, source_ohm=SOURCE_OHM,
                measure_start=20e-9, measure_cycles=20):
    """Available level (dBm) and differential gain (dB) of each sweep record."""
    levels_dbm = []
    gains_db = []
    for index, (amplitude, table) in enumerate(zip(amplitudes, records)):
        where = str(getattr(table, "path", f"level {index}"))
        output = differential_amplitude(table, freq, measure_start, measure_cycles, where)
        if not output > 0:
            raise MeasureError(f"{where}: no differential output at {freq / 1e6:g} MHz")
        levels_dbm.append(available_dbm(amplitude, source_ohm))
        gains_db.append(20 * math.log10(output / amplitude))
    return levels_dbm, gains_db


def measure_sweep(amplitudes, records, **options):
    """Rough 1 dB point, small-signal gain and a note per level, from one record per level."""
    amplitudes = check_amplitudes(amplitudes, len(records))
    levels_dbm, gains_db = sweep_gains(amplitudes, records, **options)
    notes = [f"sweep level {index}: {level:+.2f} dBm, compression {gain - gains_db[0]:+.3f} dB"
             for index, (level, gain) in enumerate(zip(levels_dbm, gains_db))]
    return compression_point(levels_dbm, gains_db), gains_db[0], notes


def read_records(folder):
    """Amplitudes from p1db_levels.dat and the p1db_K.dat tables."""
    amplitudes = real_column(read_table(folder / "p1db_levels.dat"), "amplitude")
    records = [read_table(folder / f"p1db_{index}.dat") for index in range(amplitudes.size)]
    return amplitudes, records


# Staircase, each level held until the bias has settled

@dataclass
class Level:
    run: int
    index: int
    amplitude: float
    dbm: float
    means: tuple
    gains: tuple
    gain: float
    outp_gain: float
    outn_gain: float
    margins: dict
    compression: float = 0.0
    outp_compression: float = 0.0
    outn_compression: float = 0.0

    @property
    def mean(self):
        return self.means[-1]

    @property
    def mean_drift(self):
        return self.means[-1] - self.means[-2]

    @property
    def gain_drift(self):
        return self.gains[-1] - self.gains[-2]

    @property
    def settled(self):
        return abs(self.mean_drift) < MEAN_TOLERANCE_V and abs(self.gain_drift) < GAIN_TOLERANCE_DB

    @property
    def name(self):
        return f"run {self.run} level {self.index}"


def uniform(time, signal, start, cycles, freq=FREQ):
    """Samples on POINTS_PER_PERIOD points a period over whole periods from start."""
    count = cycles * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (1 / freq / POINTS_PER_PERIOD)
    return np.interp(grid, time, signal)


def gain_db(time, signal, amplitude, start, cycles, where, freq=FREQ):
    output = abs(fundamental(time, signal, freq, start, cycles, where))
    if not output > 0:
        raise MeasureError(f"{where}: no output at {freq / 1e6:g} MHz")
    return 20 * math.log10(output / amplitude)


def plan_rows(plan):
    """(index, amplitude, start, stop) of each level and whether margins were recorded."""
    where = str(getattr(plan, "path", "plan"))
    columns = [real_column(plan, name) for name in ("index", "amplitude", "start", "stop", "margins")]
    index, amplitude, start, stop, margins = columns
    if index.size < 2:
        raise MeasureError(f"{where}: {index.size} levels; a small level and at least one more needed")
    if not np.array_equal(index, np.arange(index.size)):
        raise MeasureError(f"{where}: levels are not numbered 0 to {index.size - 1}")
    if not np.all(amplitude > 0) or np.any(np.diff(amplitude) <= 0):
        raise MeasureError(f"{where}: amplitudes must be positive and increasing")
    if np.any(stop <= start) or np.any(start[1:] < stop[:-1] - 1e-15):
        raise MeasureError(f"{where}: levels overlap or have no length")
    if np.unique(margins).size != 1 or margins[0] not in (0, 1):
        raise MeasureError(f"{where}: margins must be 0 or 1 in every row")
    return list(zip(index.astype(int), amplitude, start, stop)), bool(margins[0])


def measure_stairs(plan, record, run=1, freq=FREQ):
    """Levels of one staircase run, each measured in its last windows; level 0 is the small level."""
    where = str(getattr(record, "path", f"run {run}"))
    rows, with_margins = plan_rows(plan)
    time = check_time(real_column(record, "time"), where)
    inputs = real_column(record, "in")
    outp = real_column(record, "outp")
    outn = real_column(record, "outn")
    margins = {device: real_column(record, f"margin_{device}") for device in DEVICES} if with_margins else None
    window = WINDOW_CYCLES / freq
    require_span(time, 0.0, rows[-1][3], where)

    levels = []
    for index, amplitude, start, stop in rows:
        first = stop - WINDOWS * window
        if first < start - 1e-15:
            raise MeasureError(f"{where}: level {index} lasts {(stop - start) * 1e9:.4g} ns,"
                               f" shorter than its {WINDOWS} windows of {window * 1e9:g} ns")

        # measure the mean of in and the gain in each window
        means = []
        gains = []
        for count in range(WINDOWS):
            begin = first + count * window
            means.append(float(uniform(time, inputs, begin, WINDOW_CYCLES, freq).mean()))
            gains.append(gain_db(time, outp - outn, amplitude, begin, WINDOW_CYCLES, where, freq))

        # measure the level over all its windows
        cycles = WINDOWS * WINDOW_CYCLES
        least = None
        if margins is not None:
            inside = (time >= first) & (time <= stop)
            if not np.any(inside):
                raise MeasureError(f"{where}: no points in the windows of level {index}")
            least = {device: float(values[inside].min()) for device, values in margins.items()}
        levels.append(Level(
            run=run, index=index, amplitude=amplitude, dbm=available_dbm(amplitude),
            means=tuple(means), gains=tuple(gains),
            gain=gain_db(time, outp - outn, amplitude, first, cycles, where, freq),
            outp_gain=gain_db(time, outp, amplitude, first, cycles, where, freq),
            outn_gain=gain_db(time, outn, amplitude, first, cycles, where, freq),
            margins=least,
        ))

    # refer each level to the small level of its run
    small = levels[0]
    for level in levels:
        level.compression = level.gain - small.gain
        level.outp_compression = level.outp_gain - small.outp_gain
        level.outn_compression = level.outn_gain - small.outn_gain
    return levels


def check_small(runs):
    """Small levels of every run, which must have settled."""
    for levels in runs:
        small = levels[0]
        if not small.settled:
            raise MeasureError(f"{small.name} (small level) has not settled: {drift_text(small)}")
    return [levels[0] for levels in runs]


def drift_text(level):
    return (f"mean of in moved {level.mean_drift * 1e3:+.3f} mV and gain {level.gain_drift:+.4f} dB"
            f" between the last two windows (limits {MEAN_TOLERANCE_V * 1e3:g} mV, {GAIN_TOLERANCE_DB:g} dB)")


def large_levels(runs):
    """Every level above the small ones, from all runs, in order of amplitude."""
    levels = sorted((level for run in runs for level in run[1:]), key=lambda level: level.amplitude)
    for before, after in zip(levels, levels[1:]):
        if math.isclose(before.amplitude, after.amplitude, rel_tol=1e-6):
            raise MeasureError(f"{before.name} and {after.name} have the same amplitude")
    return levels


def bracket(levels):
    """The first pair of neighbouring levels whose compression crosses -1 dB."""
    if not levels:
        raise MeasureError("no levels above the small one")
    for lower, upper in zip(levels, levels[1:]):
        if lower.compression > COMPRESSION_DB >= upper.compression:
            return lower, upper
    if levels[0].compression <= COMPRESSION_DB:
        raise NotBracketed(f"already {levels[0].compression:+.3f} dB at the lowest level"
                           f" ({levels[0].dbm:+.2f} dBm)", "down")
    raise NotBracketed(f"only {levels[-1].compression:+.3f} dB at the highest level"
                       f" ({levels[-1].dbm:+.2f} dBm)", "up")


def interpolate(lower, upper, value_lower, value_upper):
    share = (COMPRESSION_DB - lower.compression) / (upper.compression - lower.compression)
    return value_lower + share * (value_upper - value_lower)


def level_note(level):
    state = "settled" if level.settled else "NOT settled"
    return (f"{level.name}: {level.dbm:+.2f} dBm, mean of in {level.mean:.4f} V,"
            f" compression {level.compression:+.3f} dB (outp {level.outp_compression:+.3f},"
            f" outn {level.outn_compression:+.3f}), {state}"
            f" (drift {level.mean_drift * 1e3:+.3f} mV, {level.gain_drift:+.4f} dB)")


def small_note(level):
    return (f"{level.name} (small): {level.dbm:+.2f} dBm, mean of in {level.mean:.4f} V,"
            f" gain {level.gain:.3f} dB")


def level_notes(runs):
    """A line for every level of every run."""
    return [small_note(level) if level.index == 0 else level_note(level) for levels in runs for level in levels]


def settled_point(runs):
    """Figures from the staircase runs; fails unless the levels used have settled."""
    result = cli.Result()
    smalls = check_small(runs)

    # find the bracketing pair, which must have settled
    lower, upper = bracket(large_levels(runs))
    for level in (lower, upper):
        if not level.settled:
            raise MeasureError(f"{level.name} ({level.dbm:+.2f} dBm) has not settled: {drift_text(level)}")
    point = interpolate(lower, upper, lower.dbm, upper.dbm)
    result.note(f"settled: mean of in within {MEAN_TOLERANCE_V * 1e3:g} mV and gain within {GAIN_TOLERANCE_DB:g} dB"
                f" between the last two windows of {WINDOW_CYCLES} periods")
    result.note(f"1 dB point between {lower.name} ({lower.dbm:+.2f} dBm) and {upper.name} ({upper.dbm:+.2f} dBm)")
    result.note(f"outputs alone there: outp {lower.outp_compression:+.3f} and {upper.outp_compression:+.3f} dB,"
                f" outn {lower.outn_compression:+.3f} and {upper.outn_compression:+.3f} dB")

    # take the margins at the level nearest the point
    nearest = min((lower, upper), key=lambda level: abs(level.dbm - point))
    if nearest.margins is None:
        result.note("no Vds - Vdsat margins: the extracted netlist renames the devices, so MA, MSINK"
                    " and MCG cannot be probed")
    else:
        margins = ", ".join(f"{DEVICE_NAMES[device]} {nearest.margins[device]:.3f} V" for device in DEVICES)
        result.note(f"least Vds - Vdsat in the windows of {nearest.name} ({nearest.dbm:+.2f} dBm): {margins}")

    result.figure("ip1db_dbm", point)
    result.figure("gain_ss_db", smalls[0].gain)
    result.figure("outp_compression_db", interpolate(lower, upper, lower.outp_compression, upper.outp_compression))
    result.figure("outn_compression_db", interpolate(lower, upper, lower.outn_compression, upper.outn_compression))
    result.figure("mean_in_v", nearest.mean)
    if nearest.margins is not None:
        for device in DEVICES:
            result.figure(f"margin_{device}_v", nearest.margins[device])
    return result


def report(sweep, runs):
    """Settled figures with the sweep's rough point beside them."""
    rough, gain, _ = sweep
    result = settled_point(runs)
    result.notes.insert(0, f"sweep: rough 1 dB point {rough:+.2f} dBm, small-signal gain {gain:.3f} dB")
    result.figure("ip1db_sweep_dbm", rough)
    return result


def stairs_names(run):
    return f"p1db_stairs_{run}_levels.dat", f"p1db_stairs_{run}.dat"


def read_stairs(folder, run):
    """Plan and record of staircase run RUN."""
    plan_name, record_name = stairs_names(run)
    return read_table(folder / plan_name), read_table(folder / record_name)


def measure_runs(folder):
    """Levels of every staircase run that a p1db run left in folder."""
    runs = []
    while (folder / stairs_names(len(runs) + 1)[0]).exists():
        runs.append(measure_stairs(*read_stairs(folder, len(runs) + 1), run=len(runs) + 1))
    if not runs:
        raise MeasureError(f"{folder / stairs_names(1)[0]}: file not found; no staircase run")
    return runs


def measure_folder(folder):
    """Sweep and every staircase run that a p1db run left in folder."""
    sweep = measure_sweep(*read_records(folder))
    runs = measure_runs(folder)
    result = report(sweep, runs)
    result.notes[:0] = sweep[2] + level_notes(runs)
    return result


def main(argv=None):
    parser = cli.parser("p1db", __doc__)
    args = parser.parse_args(argv)
    return cli.run("p1db", args, measure_folder)


if __name__ == "__main__":
    sys.exit(main())
