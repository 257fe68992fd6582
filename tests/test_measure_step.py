"""Gain step tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.step import measure_step
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

# no sweep point at 48, 500 or 860 MHz
FREQUENCY = np.arange(41e6, 902e6, 5e6)
STEP_MHZ = (48.0, 500.0, 860.0)
FIGURE_NAMES = {"step_48_db", "step_500_db", "step_860_db", "step_spread_db", "s11_max_db",
                "gain_min_db", "c_in_860_pf", "g_in_860_ms", "c_in_860_normal_pf"}


def step_columns(gain_db, conductance=15e-3, capacitance=1.5e-12, frequency=FREQUENCY):
    vin = 0.5 * np.exp(1j * 2 * np.pi * frequency / 3e9)
    half = 10 ** (np.asarray(gain_db) / 20) / 2
    admittance = conductance + 2j * np.pi * frequency * capacitance
    return [
        ("frequency", frequency),
        ("in", vin),
        ("outp", vin * half * np.exp(0.3j)),
        ("outn", -vin * half * np.exp(0.3j)),
        ("iin", vin * admittance),
    ]


def normal_gain_db(frequency=FREQUENCY):
    # falls from 19.5 dB at 48 MHz to 17.5 dB at 860 MHz
    return 19.5 - 2.0 * (frequency - 48e6) / 812e6


def step_db(steps, frequency=FREQUENCY):
    # the parabola through the three steps, so interpolation is exact enough
    coefficients = np.polyfit(np.array(STEP_MHZ) * 1e6, steps, 2)
    return np.polyval(coefficients, frequency)


def write_tables(folder, steps=(12.0, 13.0, 14.0), normal=None, bypass=None):
    normal_gain = normal_gain_db()
    write_wrdata(folder / "step_normal.dat",
                 step_columns(normal_gain, **(normal or {})))
    write_wrdata(folder / "step_bypass.dat",
                 step_columns(normal_gain - step_db(steps), **(bypass or {})))


def measure(folder):
    normal = read_table(folder / "step_normal.dat")
    bypass = read_table(folder / "step_bypass.dat")
    return measure_step(normal, bypass).figures


@pytest.mark.parametrize("steps", [(12.0, 13.0, 14.0), (14.0, 12.5, 13.0), (13.0, 14.0, 12.0)])
def test_steps_read_back(tmp_path, steps):
    write_tables(tmp_path, steps)
    found = measure(tmp_path)
    for mhz, step in zip(STEP_MHZ, steps):
        assert found[f"step_{mhz:g}_db"] == pytest.approx(step, abs=0.01)
    assert found["step_spread_db"] == pytest.approx(max(steps) - min(steps), abs=0.01)


def test_bypass_figures_come_from_bypass_table(tmp_path):
    # different inputs in the two modes, so a swap shows
    write_tables(tmp_path, normal={"conductance": 13e-3, "capacitance": 1.6e-12},
                 bypass={"conductance": 1 / 150, "capacitance": 1.4e-12})
    found = measure(tmp_path)
    assert found["g_in_860_ms"] == pytest.approx(1e3 / 150, rel=1e-6)
    assert found["c_in_860_pf"] == pytest.approx(1.4, rel=1e-3)
    assert found["c_in_860_normal_pf"] == pytest.approx(1.6, rel=1e-3)

    # least bypass gain at 860 MHz, 17.5 - 14 dB
    assert found["gain_min_db"] == pytest.approx(3.5, abs=0.01)

    # 150 ohm in parallel with 1.4 pF, against 75 ohm, at 860 MHz
    impedance = 1 / (1 / 150 + 2j * math.pi * 860e6 * 1.4e-12)
    s11 = abs((impedance - 75) / (impedance + 75))
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(s11), abs=1e-3)


def test_cli_prints_figures(tmp_path, run_measure):
    write_tables(tmp_path)
    done = run_measure("step", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == FIGURE_NAMES
    assert found["step_500_db"] == pytest.approx(13.0, abs=0.01)
    for line in done.stdout.splitlines():
        assert line.startswith("step: ") or line.split(" = ")[0] in found


def test_sweep_must_cover_band(tmp_path):
    write_tables(tmp_path)
    write_wrdata(tmp_path / "step_bypass.dat",
                 step_columns(5.0, frequency=np.arange(50e6, 900e6, 5e6)))
    with pytest.raises(MeasureError, match="bypass: .*does not cover the band"):
        measure(tmp_path)


@pytest.mark.parametrize("mode", ["normal", "bypass"])
@pytest.mark.parametrize("damage", ["no file", "missing column", "text field", "truncated row"])
def test_bad_input_fails(tmp_path, run_measure, mode, damage):
    write_tables(tmp_path)
    path = tmp_path / f"step_{mode}.dat"
    if damage == "no file":
        path.unlink()
    if damage == "missing column":
        write_wrdata(path, step_columns(10.0)[:-1])
    if damage == "text field":
        replace_line(path, 10, " 8.6e+08" + "  x" * 8)
    if damage == "truncated row":
        replace_line(path, 10, " 8.60000000e+08  5.0e-01")
    done = run_measure("step", "--dir", tmp_path)
    assert done.returncode == 1
    assert path.name in done.stderr
    assert figures(done.stdout) == {}
