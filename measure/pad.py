"""Input match, noise figure and stability behind the input pad."""

import os
import sys

import numpy as np

from measure import cli
from measure.band import check_sweep, in_band, worst
from measure.errors import MeasureError
from measure.noise import SOURCE_OHM, measure_noise
from measure.sparam import REFERENCE_OHM, worst_s11
from measure.stab import measure_stab
from measure.table import complex_column, read_table, real_column

ADMITTANCE_LOW_HZ = 10e6
ADMITTANCE_HIGH_HZ = 20e9


def measure_input(table, reference=REFERENCE_OHM):
    """S11 in band and least Re(Yin) over the whole sweep, from a pad_ac.dat table."""
    frequency = check_sweep(real_column(table, "frequency"), "pad ac")
    voltage = complex_column(table, "board")
    current = complex_column(table, "iin")
    if np.any(voltage == 0):
        raise MeasureError("pad ac: voltage at the board side of the bond wire is zero")
    if np.any(current == 0):
        raise MeasureError("pad ac: input current is zero: input impedance undefined")
    result = cli.Result()

    # input match
    s11_max, f_s11_max, band_points = worst_s11(frequency, voltage / current, reference, where="pad S11")

    # least input conductance
    conductance_ms = (current / voltage).real * 1e3
    wide_frequency, wide_conductance = in_band(
        frequency, conductance_ms, ADMITTANCE_LOW_HZ, ADMITTANCE_HIGH_HZ, where="pad Re(Yin)"
    )
    re_yin_min, f_re_yin_min = worst(wide_frequency, wide_conductance, largest=False)

    result.note(f"{band_points} points from 48 to 860 MHz, {wide_frequency.size} from 10 MHz to 20 GHz")
    result.figure("s11_max_db", s11_max)
    result.figure("f_s11_max_mhz", f_s11_max / 1e6)
    result.figure("re_yin_min_ms", re_yin_min)
    result.figure("f_re_yin_min_mhz", f_re_yin_min / 1e6)
    return result


def measure_pad(ac, noise, pulse, quiet, source_ohm=SOURCE_OHM, reference=REFERENCE_OHM):
    """Figures of the pad bench's four tables."""
    result = measure_input(ac, reference)

    # noise figure and source temperature
    noise_result = measure_noise(noise, source_ohm=source_ohm)
    for name in ("nf_max_db", "f_nf_max_mhz", "source_k"):
        result.figure(name, noise_result.figures[name])
    result.notes += noise_result.notes

    # ring-down
    stab_result = measure_stab(pulse, quiet)
    for name in ("ring_ratio", "early_peak_v", "late_peak_v"):
        result.figure(name, stab_result.figures[name])
    result.notes += stab_result.notes
    return result


def main(argv=None):
    parser = cli.parser("pad", __doc__)
    # The deck's rs reaches this script only through signoff's environment.
    parser.add_argument("--rs", type=float, default=os.environ.get("SIGNOFF_RS", str(SOURCE_OHM)),
                        help="source resistance (ohm, default: $SIGNOFF_RS, else 75)")
    parser.add_argument("--z0", type=float, default=REFERENCE_OHM,
                        help="reference impedance of S11 (ohm)")
    args = parser.parse_args(argv)

    def measure(folder):
        return measure_pad(
            read_table(folder / "pad_ac.dat"),
            read_table(folder / "pad_noise.dat"),
            read_table(folder / "stab_pulse.dat"),
            read_table(folder / "stab_quiet.dat"),
            source_ohm=args.rs,
            reference=args.z0,
        )

    return cli.run("pad", args, measure)


if __name__ == "__main__":
    sys.exit(main())
