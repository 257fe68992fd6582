"""Input match and gain tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.sparam import measure_sparam
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

# neither band edge is a sweep point
FREQUENCY = np.arange(41e6, 902e6, 5e6)


def ac_columns(impedance, outp, outn, frequency=FREQUENCY):
    vin = 0.5 * np.exp(1j * 2 * np.pi * frequency / 3e9)
    ones = np.ones(frequency.size)
    return [
        ("frequency", frequency),
        ("in", vin),
        ("outp", vin * outp * ones),
        ("outn", vin * outn * ones),
        ("iin", vin / (impedance * ones)),
    ]


def impedance_for(s11_db):
    gamma = 10 ** (np.asarray(s11_db) / 20)
    return 75 * (1 + gamma) / (1 - gamma)


def measure(tmp_path, columns):
    return measure_sparam(read_table(write_wrdata(tmp_path / "ac.dat", columns))).figures


@pytest.mark.parametrize("impedance", [150.0, 37.5, 75 * (1 + 1j / 3) / (1 - 1j / 3)])
def test_one_third_reflection(tmp_path, impedance):
    found = measure(tmp_path, ac_columns(impedance, 2.0, -2.0))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)


def test_matched_load(tmp_path):
    found = measure(tmp_path, ac_columns(75.0, 2.0, -2.0))
    assert found["s11_max_db"] < -100


def test_differential_gain_sign(tmp_path):
    # opposite outputs add; equal outputs cancel
    found = measure(tmp_path, ac_columns(75.0, 2.0, -2.0))
    assert found["gain_min_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-6)
    assert found["gain_max_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-6)
    found = measure(tmp_path, ac_columns(75.0, 2.0, 1.0))
    assert found["gain_min_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("worst_low", [True, False])
def test_worst_at_either_edge(tmp_path, worst_low):
    # linear in frequency
    slope = -1.0 if worst_low else 1.0
    position = (FREQUENCY - 454e6) / 406e6
    s11_db = -15 + 3 * slope * position
    gain_db = 20 - 2 * slope * position
    gain = 10 ** (gain_db / 20) / 2
    found = measure(tmp_path, ac_columns(impedance_for(s11_db), gain, -gain))
    edge, other = (-1.0, 1.0) if worst_low else (1.0, -1.0)
    worst_mhz = 48.0 if worst_low else 860.0
    assert found["s11_max_db"] == pytest.approx(-15 + 3 * slope * edge, abs=1e-4)
    assert found["f_s11_max_mhz"] == worst_mhz
    assert found["gain_min_db"] == pytest.approx(20 - 2 * slope * edge, abs=1e-4)
    assert found["f_gain_min_mhz"] == worst_mhz
    assert found["gain_max_db"] == pytest.approx(20 - 2 * slope * other, abs=1e-4)
    assert found["gain_860_db"] == pytest.approx(20 - 2 * slope, abs=1e-4)


def test_sweep_must_cover_band(tmp_path):
    columns = ac_columns(75.0, 2.0, -2.0, frequency=np.arange(50e6, 900e6, 5e6))
    with pytest.raises(MeasureError, match="does not cover the band"):
        measure(tmp_path, columns)


def test_cli_prints_figures(tmp_path, run_measure):
    write_wrdata(tmp_path / "ac.dat", ac_columns(150.0, 2.0, -2.0))
    done = run_measure("sparam", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"s11_max_db", "f_s11_max_mhz", "gain_min_db", "f_gain_min_mhz",
                          "gain_max_db", "gain_860_db", "g_in_860_ms", "c_in_860_pf"}
    assert found["s11_max_db"] == pytest.approx(-9.5424, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing column", "truncated row", "text field", "no file"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    columns = ac_columns(75.0, 2.0, -2.0)
    if damage == "missing column":
        columns = columns[:-1]
    if damage != "no file":
        path = write_wrdata(tmp_path / "ac.dat", columns)
    if damage == "truncated row":
        replace_line(path, 10, " 8.60000000e+08  5.0e-01")
    if damage == "text field":
        replace_line(path, 10, " 8.6e+08" + "  x" * 8)
    done = run_measure("sparam", "--dir", tmp_path)
    assert done.returncode == 1
    assert "ac.dat" in done.stderr
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("conductance, capacitance", [(15e-3, 1.5e-12), (13e-3, 2.0e-12)])
def test_input_conductance_and_capacitance_at_860(tmp_path, conductance, capacitance):
    # a parallel GC input, with no sweep point at 860 MHz
    impedance = 1 / (conductance + 2j * np.pi * FREQUENCY * capacitance)
    found = measure(tmp_path, ac_columns(impedance, 2.0, -2.0))
    assert found["g_in_860_ms"] == pytest.approx(conductance * 1e3, rel=1e-6)
    assert found["c_in_860_pf"] == pytest.approx(capacitance * 1e12, rel=1e-3)


def test_inductive_input_reads_negative_capacitance(tmp_path):
    impedance = 75 + 2j * np.pi * FREQUENCY * 10e-9
    found = measure(tmp_path, ac_columns(impedance, 2.0, -2.0))
    admittance = 1 / (75 + 2j * np.pi * 860e6 * 10e-9)
    assert found["c_in_860_pf"] == pytest.approx(admittance.imag / (2 * np.pi * 860e6) * 1e12, rel=1e-3)
    assert found["c_in_860_pf"] < 0
    assert found["g_in_860_ms"] == pytest.approx(admittance.real * 1e3, rel=1e-3)
