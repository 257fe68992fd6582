"""Input-referred 1 dB compression point."""

import math
import sys

import numpy as np

from measure import cli
from measure.errors import MeasureError
from measure.table import read_table, real_column
from measure.tone import check_time, fundamental

SOURCE_OHM = 75.0
COMPRESSION_DB = -1.0
MIN_LEVELS = 3


def available_dbm(amplitude, source_ohm=SOURCE_OHM):
    """Available power (dBm) of a source of peak amplitude behind source_ohm."""
    watts = (amplitude / math.sqrt(2)) ** 2 / (4 * source_ohm)
    return 10 * math.log10(watts / 1e-3)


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


def measure_p1db(amplitudes, records, freq=500e6, source_ohm=SOURCE_OHM,
                 measure_start=20e-9, measure_cycles=20):
    """Figures from source amplitudes and one record table per level."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < MIN_LEVELS:
        raise MeasureError(f"{amplitudes.size} levels; at least {MIN_LEVELS} needed")
    if len(records) != amplitudes.size:
        raise MeasureError(f"{amplitudes.size} levels but {len(records)} records")
    if not np.all(amplitudes > 0) or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must be positive and increasing")
    result = cli.Result()

    # gain per level
    levels_dbm = []
    gains_db = []
    for index, (amplitude, table) in enumerate(zip(amplitudes, records)):
        where = str(getattr(table, "path", f"level {index}"))
        output = differential_amplitude(table, freq, measure_start, measure_cycles, where)
        if not output > 0:
            raise MeasureError(f"{where}: no differential output at {freq / 1e6:g} MHz")
        levels_dbm.append(available_dbm(amplitude, source_ohm))
        gains_db.append(20 * math.log10(output / amplitude))
        result.note(
            f"level {index}: source {amplitude * 1e3:.6g} mV peak,"
            f" {levels_dbm[-1]:.3f} dBm available,"
            f" compression {gains_db[-1] - gains_db[0]:.3f} dB"
        )

    result.figure("ip1db_dbm", compression_point(levels_dbm, gains_db))
    result.figure("gain_ss_db", gains_db[0])
    return result


def read_records(folder):
    """Amplitudes from p1db_levels.dat and the p1db_K.dat tables."""
    amplitudes = real_column(read_table(folder / "p1db_levels.dat"), "amplitude")
    records = [read_table(folder / f"p1db_{index}.dat") for index in range(amplitudes.size)]
    return amplitudes, records


def main(argv=None):
    parser = cli.parser("p1db", __doc__)
    parser.add_argument("--freq", type=float, default=500e6, help="tone frequency (Hz)")
    parser.add_argument("--rs", type=float, default=SOURCE_OHM,
                        help="source resistance (ohm)")
    parser.add_argument("--measure-start", type=float, default=20e-9,
                        help="measuring start after each record start (s)")
    parser.add_argument("--measure-cycles", type=int, default=20,
                        help="whole periods measured")
    args = parser.parse_args(argv)

    def measure(folder):
        amplitudes, records = read_records(folder)
        return measure_p1db(
            amplitudes,
            records,
            freq=args.freq,
            source_ohm=args.rs,
            measure_start=args.measure_start,
            measure_cycles=args.measure_cycles,
        )

    return cli.run("p1db", args, measure)


if __name__ == "__main__":
    sys.exit(main())
