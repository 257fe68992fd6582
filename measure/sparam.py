"""Input match and differential gain from the AC sweep."""

import sys

import numpy as np
import skrf

from measure import cli
from measure.band import BAND_HIGH_HZ, check_sweep, in_band, value_at, worst
from measure.errors import MeasureError
from measure.table import complex_column, read_table, real_column

REFERENCE_OHM = 75.0
REFLECTION_FLOOR = 1e-10


def reflection(impedance, reference=REFERENCE_OHM):
    """S11 of a one-port impedance against a real reference, by scikit-rf."""
    impedance = np.asarray(impedance, dtype=complex).reshape(-1, 1, 1)
    return skrf.network.z2s(impedance, z0=reference)[:, 0, 0]


def worst_s11(frequency, impedance, reference=REFERENCE_OHM, where="ac S11"):
    """Largest S11 in dB from 48 to 860 MHz, its frequency, and the points in band."""
    magnitude = np.maximum(np.abs(reflection(impedance, reference)), REFLECTION_FLOOR)
    band_frequency, band_s11 = in_band(frequency, 20 * np.log10(magnitude), where=where)
    s11_max, f_s11_max = worst(band_frequency, band_s11, largest=True)
    return s11_max, f_s11_max, band_frequency.size


def measure_sparam(table, reference=REFERENCE_OHM):
    """Figures of an ac.dat table."""
    frequency = check_sweep(real_column(table, "frequency"), "ac")
    vin = complex_column(table, "in")
    outp = complex_column(table, "outp")
    outn = complex_column(table, "outn")
    iin = complex_column(table, "iin")
    if np.any(iin == 0):
        raise MeasureError("ac: input current is zero: input impedance undefined")
    if np.any(vin == 0):
        raise MeasureError("ac: input voltage is zero: gain undefined")
    result = cli.Result()

    # input match
    s11_max, f_s11_max, _ = worst_s11(frequency, vin / iin, reference)

    # differential gain
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.abs(outp - outn) / np.abs(vin))
    band_frequency, band_gain = in_band(frequency, gain_db, where="ac gain")
    gain_min, f_gain_min = worst(band_frequency, band_gain, largest=False)
    gain_max, _ = worst(band_frequency, band_gain, largest=True)

    # input admittance at the top of the band, as a conductance and a capacitance
    admittance = iin / vin
    conductance = value_at(frequency, admittance.real, BAND_HIGH_HZ, "ac admittance")
    susceptance = value_at(frequency, admittance.imag, BAND_HIGH_HZ, "ac admittance")

    result.note(f"{band_frequency.size} points in band including both edges")
    result.figure("s11_max_db", s11_max)
    result.figure("f_s11_max_mhz", f_s11_max / 1e6)
    result.figure("gain_min_db", gain_min)
    result.figure("f_gain_min_mhz", f_gain_min / 1e6)
    result.figure("gain_max_db", gain_max)
    result.figure("gain_860_db", value_at(frequency, gain_db, BAND_HIGH_HZ, "ac gain"))
    result.figure("g_in_860_ms", conductance * 1e3)
    result.figure("c_in_860_pf", susceptance / (2 * np.pi * BAND_HIGH_HZ) * 1e12)
    return result


def main(argv=None):
    parser = cli.parser("sparam", __doc__)
    parser.add_argument("--z0", type=float, default=REFERENCE_OHM,
                        help="reference impedance (ohm)")
    args = parser.parse_args(argv)

    def measure(folder):
        return measure_sparam(read_table(folder / "ac.dat"), reference=args.z0)

    return cli.run("sparam", args, measure)


if __name__ == "__main__":
    sys.exit(main())
