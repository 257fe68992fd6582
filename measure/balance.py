"""Output gain and phase balance."""

import math
import sys

import numpy as np

from measure import cli
from measure.errors import MeasureError
from measure.table import complex_column, read_table, real_column

MATCH_HZ = 1e3


def wrap_degrees(angle):
    """Angle wrapped into (-180, 180]."""
    wrapped = math.remainder(angle, 360.0)
    return 180.0 if wrapped == -180.0 else wrapped


def balance(outp, outn):
    """Signed gain imbalance (dB) and wrapped phase difference (deg)."""
    if outp == 0 or outn == 0:
        raise MeasureError("an output is zero: balance undefined")
    gain_db = 20 * math.log10(abs(outp) / abs(outn))
    difference = wrap_degrees(
        math.degrees(math.atan2(outp.imag, outp.real) - math.atan2(outn.imag, outn.real))
    )
    return gain_db, difference


def measure_balance(table, freq=860e6):
    """Figures of a balance.dat table at `freq`."""
    frequency = real_column(table, "frequency")
    outp = complex_column(table, "outp")
    outn = complex_column(table, "outn")
    result = cli.Result()

    # row at freq
    distance = np.abs(frequency - freq)
    row = int(np.argmin(distance))
    if not distance[row] <= MATCH_HZ:
        raise MeasureError(
            f"no row within {MATCH_HZ:g} Hz of {freq / 1e6:g} MHz"
            f" (nearest {frequency[row] / 1e6:.6g} MHz)"
        )
    result.note(f"row {row} at {frequency[row] / 1e6:.6g} MHz")

    gain_db, difference = balance(complex(outp[row]), complex(outn[row]))
    result.figure("gain_imb_db", abs(gain_db))
    result.figure("phase_err_deg", abs(180.0 - abs(difference)))
    result.figure("gain_imb_signed_db", gain_db)
    result.figure("phase_diff_deg", difference)
    return result


def main(argv=None):
    parser = cli.parser("balance", __doc__)
    parser.add_argument("--freq", type=float, default=860e6, help="frequency (Hz)")
    args = parser.parse_args(argv)

    def measure(folder):
        return measure_balance(read_table(folder / "balance.dat"), freq=args.freq)

    return cli.run("balance", args, measure)


if __name__ == "__main__":
    sys.exit(main())
