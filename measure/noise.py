"""Noise figure from the noise sweep."""

import sys

import numpy as np

from measure import cli
from measure.band import in_band, value_at, worst
from measure.errors import MeasureError
from measure.table import read_table, real_column

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 75.0
SOURCE_KELVIN = 290.0
# rounding margin below F = 1
FACTOR_TOLERANCE = 1e-6
# source temperature read back from its own noise
SOURCE_KELVIN_TOLERANCE = 1.0


def noise_factor(inoise, source_ohm=SOURCE_OHM, source_kelvin=SOURCE_KELVIN):
    """Noise factor from input-referred noise (V/sqrt(Hz))."""
    inoise = np.asarray(inoise, dtype=float)
    return inoise**2 / (4 * BOLTZMANN * source_kelvin * source_ohm)


def source_temperature(onoise, inoise, onoise_source, source_ohm=SOURCE_OHM):
    """Temperature (K) of the source resistor, from its share of the output noise."""
    onoise = np.asarray(onoise, dtype=float)
    if np.any(onoise <= 0):
        raise MeasureError("output noise must be positive")
    gain_squared = onoise**2 / np.asarray(inoise, dtype=float) ** 2
    return np.asarray(onoise_source, dtype=float) ** 2 / (gain_squared * 4 * BOLTZMANN * source_ohm)


def measure_noise(table, source_ohm=SOURCE_OHM, source_kelvin=SOURCE_KELVIN):
    """Figures of a noise.dat table."""
    if not source_ohm > 0 or not source_kelvin > 0:
        raise MeasureError("source resistance and temperature must be positive")
    frequency = real_column(table, "frequency")
    onoise = real_column(table, "onoise")
    inoise = real_column(table, "inoise")
    factor = noise_factor(inoise, source_ohm, source_kelvin)
    result = cli.Result()

    # source held at its temperature
    kelvin = source_temperature(onoise, inoise, real_column(table, "onoise_source"), source_ohm)
    _, band_kelvin = in_band(frequency, kelvin, where="noise")
    error = np.max(np.abs(band_kelvin - source_kelvin))
    if not error <= SOURCE_KELVIN_TOLERANCE:
        raise MeasureError(
            f"the source resistor's noise reads {band_kelvin[np.argmax(np.abs(band_kelvin - source_kelvin))]:.2f} K,"
            f" not {source_kelvin:g} K"
        )
    result.note(f"source resistor noise at {np.mean(band_kelvin):.2f} K")
    result.note(
        f"onoise {value_at(frequency, onoise, 500e6, 'noise') * 1e9:.4g} nV/sqrt(Hz)"
        " at 500 MHz"
    )

    # unphysical record
    band_frequency, band_factor = in_band(frequency, factor, where="noise")
    low = band_factor < 1 - FACTOR_TOLERANCE
    if np.any(low):
        where = band_frequency[low][0]
        raise MeasureError(
            f"noise factor {band_factor[low][0]:.6g} below 1 at {where / 1e6:g} MHz"
            " (noise figure below 0 dB is unphysical: the record is wrong)"
        )

    # noise figure
    nf_db = 10 * np.log10(factor)
    band_frequency, band_nf = in_band(frequency, nf_db, where="noise")
    nf_max, f_nf_max = worst(band_frequency, band_nf, largest=True)
    nf_min, _ = worst(band_frequency, band_nf, largest=False)
    result.note(f"{band_frequency.size} points in band including both edges")
    result.figure("nf_max_db", nf_max)
    result.figure("f_nf_max_mhz", f_nf_max / 1e6)
    result.figure("nf_min_db", nf_min)
    result.figure("nf_500_db", value_at(frequency, nf_db, 500e6, "noise"))
    result.figure("source_k", float(np.mean(band_kelvin)))
    return result


def main(argv=None):
    parser = cli.parser("noise", __doc__)
    parser.add_argument("--rs", type=float, default=SOURCE_OHM,
                        help="source resistance (ohm)")
    parser.add_argument("--tsource", type=float, default=SOURCE_KELVIN,
                        help="source temperature (K)")
    args = parser.parse_args(argv)

    def measure(folder):
        table = read_table(folder / "noise.dat")
        return measure_noise(table, source_ohm=args.rs, source_kelvin=args.tsource)

    return cli.run("noise", args, measure)


if __name__ == "__main__":
    sys.exit(main())
