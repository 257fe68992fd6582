"""Pad bench measurement tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.noise import BOLTZMANN
from measure.pad import measure_input
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

# both band edges and both sweep ends are points
FREQUENCY = np.unique(np.concatenate((np.geomspace(10e6, 20e9, 400), [48e6, 860e6])))
NOISE_FREQUENCY = np.arange(41e6, 902e6, 5e6)
OMEGA = 2 * np.pi * FREQUENCY
T0 = 10e-9
TAU = 6e-9

# series RL: Re(Yin) falls with frequency, S11 grows
SERIES_OHM = 60.0
SERIES_HENRY = 3e-9
# series RC: Re(Yin) rises with frequency, S11 falls
SERIES_FARAD = 5e-12


def series_rl(omega):
    return SERIES_OHM + 1j * omega * SERIES_HENRY


def series_rc(omega):
    return SERIES_OHM + 1 / (1j * omega * SERIES_FARAD)


def s11_db(impedance):
    return 20 * math.log10(abs((impedance - 75) / (impedance + 75)))


def write_ac(folder, impedance, frequency=FREQUENCY):
    # board voltage of a 75 ohm source behind 1 nF
    omega = 2 * np.pi * frequency
    load = impedance(omega)
    current = 1 / (75 + 1 / (1j * omega * 1e-9) + load)
    return write_wrdata(folder / "pad_ac.dat",
                        [("frequency", frequency), ("board", current * load), ("iin", current)])


def write_noise(folder, nf_db, source_ohm=75.0):
    factor = 10 ** (nf_db / 10)
    ones = np.ones(NOISE_FREQUENCY.size)
    inoise = math.sqrt(factor * 4 * BOLTZMANN * 290 * source_ohm) * ones
    onoise_source = 3 * math.sqrt(4 * BOLTZMANN * 290 * source_ohm) * ones
    return write_wrdata(folder / "pad_noise.dat",
                        [("frequency", NOISE_FREQUENCY), ("onoise", 3 * inoise), ("inoise", inoise),
                         ("onoise_source", onoise_source)])


def write_stab(folder):
    time = np.arange(0, 55e-9 + 1e-13, 2e-12)
    offset = time - T0
    ring = np.where(offset >= 0, 0.05 * np.exp(-np.maximum(offset, 0) / TAU)
                    * np.cos(2 * math.pi * 1e9 * offset), 0.0)
    write_wrdata(folder / "stab_pulse.dat",
                 [("time", time), ("outp", 1.3 + ring / 2), ("outn", 1.1 - ring / 2)])
    write_wrdata(folder / "stab_quiet.dat",
                 [("time", time), ("outp", 1.3 + 0 * time), ("outn", 1.1 + 0 * time)])


def write_bench(folder, impedance=series_rl, nf_db=3.0, source_ohm=75.0):
    write_ac(folder, impedance)
    write_noise(folder, nf_db, source_ohm)
    write_stab(folder)


def input_figures(folder):
    return measure_input(read_table(folder / "pad_ac.dat")).figures


def test_series_rl(tmp_path):
    # least Re(Yin) at 20 GHz, largest S11 at 860 MHz
    write_ac(tmp_path, series_rl)
    found = input_figures(tmp_path)
    omega_top = 2 * math.pi * 20e9
    expected_ms = 1e3 * SERIES_OHM / (SERIES_OHM**2 + (omega_top * SERIES_HENRY) ** 2)
    assert found["re_yin_min_ms"] == pytest.approx(expected_ms, rel=1e-6)
    assert found["f_re_yin_min_mhz"] == pytest.approx(20000.0)
    assert found["s11_max_db"] == pytest.approx(s11_db(series_rl(2 * math.pi * 860e6)), abs=1e-6)
    assert found["f_s11_max_mhz"] == pytest.approx(860.0)


def test_series_rc(tmp_path):
    # least Re(Yin) at 10 MHz, largest S11 at 48 MHz
    write_ac(tmp_path, series_rc)
    found = input_figures(tmp_path)
    reactance = 1 / (2 * math.pi * 10e6 * SERIES_FARAD)
    expected_ms = 1e3 * SERIES_OHM / (SERIES_OHM**2 + reactance**2)
    assert found["re_yin_min_ms"] == pytest.approx(expected_ms, rel=1e-6)
    assert found["f_re_yin_min_mhz"] == pytest.approx(10.0)
    assert found["s11_max_db"] == pytest.approx(s11_db(series_rc(2 * math.pi * 48e6)), abs=1e-6)
    assert found["f_s11_max_mhz"] == pytest.approx(48.0)


def test_negative_conductance_keeps_its_sign(tmp_path):
    # most negative where the inductor's reactance is least
    write_ac(tmp_path, lambda omega: -SERIES_OHM + 1j * omega * SERIES_HENRY)
    found = input_figures(tmp_path)
    reactance = 2 * math.pi * 10e6 * SERIES_HENRY
    expected_ms = -1e3 * SERIES_OHM / (SERIES_OHM**2 + reactance**2)
    assert found["re_yin_min_ms"] == pytest.approx(expected_ms, rel=1e-6)
    assert found["f_re_yin_min_mhz"] == pytest.approx(10.0)


def test_dip_inside_the_sweep(tmp_path):
    # a lossy tank in series: Re(Yin) = 1 / (75 + 2000) at its resonance, 1 / 75 away from it
    def tank(omega):
        capacitance = 1e-12
        inductance = 1 / ((2 * math.pi * 2e9) ** 2 * capacitance)
        return 75 + 1 / (1 / 2000 + 1j * omega * capacitance + 1 / (1j * omega * inductance))

    frequency = np.unique(np.concatenate((FREQUENCY, [2e9])))
    write_ac(tmp_path, tank, frequency)
    found = input_figures(tmp_path)
    assert found["re_yin_min_ms"] == pytest.approx(1e3 / 2075, rel=1e-6)
    assert found["f_re_yin_min_mhz"] == pytest.approx(2000.0)


def test_whole_bench(tmp_path, run_measure):
    write_bench(tmp_path, nf_db=10 * math.log10(2))
    done = run_measure("pad", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["nf_max_db"] == pytest.approx(10 * math.log10(2), abs=1e-5)
    assert found["source_k"] == pytest.approx(290.0, abs=1e-3)
    assert found["ring_ratio"] == pytest.approx(math.exp(-20e-9 / TAU), rel=1e-4)
    assert found["s11_max_db"] == pytest.approx(s11_db(series_rl(2 * math.pi * 860e6)), abs=1e-4)
    assert found["re_yin_min_ms"] > 0


def test_source_resistance_from_environment(tmp_path, run_measure, monkeypatch):
    write_bench(tmp_path, nf_db=2.0, source_ohm=50.0)
    monkeypatch.setenv("SIGNOFF_RS", "50")
    done = run_measure("pad", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["nf_max_db"] == pytest.approx(2.0, abs=1e-5)

    # a 50 ohm source read as 75 ohm looks 1.5 times too hot
    monkeypatch.delenv("SIGNOFF_RS")
    done = run_measure("pad", "--dir", tmp_path)
    assert done.returncode == 1
    assert "K" in done.stderr
    assert figures(done.stdout) == {}


def test_sweep_must_reach_20_ghz(tmp_path):
    write_ac(tmp_path, series_rl, frequency=np.geomspace(10e6, 10e9, 300))
    with pytest.raises(MeasureError, match="does not cover"):
        input_figures(tmp_path)


@pytest.mark.parametrize("damage", [
    "no ac table", "no noise table", "no quiet record", "missing column", "text field", "truncated row",
])
def test_bad_input_fails(tmp_path, run_measure, damage):
    write_bench(tmp_path)
    path = tmp_path / "pad_ac.dat"
    if damage == "no ac table":
        path.unlink()
    if damage == "no noise table":
        (tmp_path / "pad_noise.dat").unlink()
    if damage == "no quiet record":
        (tmp_path / "stab_quiet.dat").unlink()
    if damage == "missing column":
        write_wrdata(path, [("frequency", FREQUENCY), ("iin", FREQUENCY * 0 + 1e-3j)])
    if damage == "text field":
        replace_line(path, 7, " 1.2e+07  0.5  0.1  1.0e-03  x2.0e-04")
    if damage == "truncated row":
        replace_line(path, 7, " 1.2e+07  0.5  0.1")
    done = run_measure("pad", "--dir", tmp_path)
    assert done.returncode == 1
    assert "FAILED" in done.stderr
    assert figures(done.stdout) == {}
