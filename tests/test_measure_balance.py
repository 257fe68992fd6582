"""Output balance tests."""

import cmath
import math

import numpy as np
import pytest

from measure.balance import measure_balance, wrap_degrees
from measure.errors import MeasureError
from measure.table import read_table
from synth import figures, replace_line, write_wrdata


def phasor(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


def write_balance(folder, outp, outn, frequency=(500e6, 860e6 + 400, 900e6)):
    frequency = np.asarray(frequency)
    rows = frequency.size
    scale = np.ones(rows)
    scale[-1] = 1.5
    return write_wrdata(folder / "balance.dat", [
        ("frequency", frequency),
        ("outp", np.full(rows, outp, dtype=complex) * scale),
        ("outn", np.full(rows, outn, dtype=complex)),
    ])


def measure(folder, outp, outn, **options):
    return measure_balance(read_table(write_balance(folder, outp, outn)), **options).figures


@pytest.mark.parametrize("phase_p, difference", [(93.0, -177.0), (87.0, 177.0)])
def test_phase_error_either_sign(tmp_path, phase_p, difference):
    found = measure(tmp_path, phasor(1.0, phase_p), phasor(1.0, -90.0))
    assert found["phase_err_deg"] == pytest.approx(3.0, abs=1e-5)
    assert found["phase_diff_deg"] == pytest.approx(difference, abs=1e-5)
    assert found["gain_imb_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("larger", ["outp", "outn"])
def test_gain_imbalance_either_side(tmp_path, larger):
    outp, outn = (phasor(1.1, 0), phasor(1.0, 180)) if larger == "outp" else \
        (phasor(1.0, 0), phasor(1.1, 180))
    found = measure(tmp_path, outp, outn)
    signed = 20 * math.log10(1.1) * (1 if larger == "outp" else -1)
    assert found["gain_imb_signed_db"] == pytest.approx(signed, abs=1e-6)
    assert found["gain_imb_db"] == pytest.approx(abs(signed), abs=1e-6)
    assert found["phase_err_deg"] == pytest.approx(0.0, abs=1e-6)


def test_in_phase_outputs(tmp_path):
    found = measure(tmp_path, phasor(1.0, 30), phasor(1.0, 30))
    assert found["phase_err_deg"] == pytest.approx(180.0, abs=1e-6)


def test_wrap_range():
    assert wrap_degrees(-180.0) == 180.0
    assert wrap_degrees(540.0) == 180.0
    assert wrap_degrees(-190.0) == pytest.approx(170.0)
    assert wrap_degrees(359.0) == pytest.approx(-1.0)


def test_row_selection(tmp_path):
    # last row differs
    found = measure(tmp_path, phasor(1.0, 0), phasor(1.0, 180), freq=900e6)
    assert found["gain_imb_signed_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-6)
    with pytest.raises(MeasureError, match="no row within"):
        measure(tmp_path, phasor(1.0, 0), phasor(1.0, 180), freq=860e6 - 700)


def test_cli_default_frequency(tmp_path, run_measure):
    write_balance(tmp_path, phasor(1.0, 2.0), phasor(1.0, 180.0))
    done = run_measure("balance", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["phase_err_deg"] == pytest.approx(2.0, abs=1e-4)
    assert found["phase_diff_deg"] == pytest.approx(-178.0, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing column", "truncated row", "text field", "no file"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    path = write_balance(tmp_path, phasor(1.0, 0), phasor(1.0, 180))
    if damage == "missing column":
        write_wrdata(path, [("frequency", np.array([860e6])), ("outp", np.array([1 + 0j]))])
    if damage == "truncated row":
        replace_line(path, 3, " 8.60000400e+08  1.0  0.0  -1.0")
    if damage == "text field":
        replace_line(path, 3, " 8.60000400e+08  1.0  0.0  -1.0  zero")
    if damage == "no file":
        path.unlink()
    done = run_measure("balance", "--dir", tmp_path)
    assert done.returncode == 1
    assert "balance.dat" in done.stderr
    assert figures(done.stdout) == {}
