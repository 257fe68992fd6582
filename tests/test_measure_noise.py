"""Noise figure tests."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.noise import BOLTZMANN, measure_noise
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.arange(41e6, 902e6, 5e6)
PAD_LOSS_DB = 6.0


def inoise_for(nf_db, source_ohm=75.0, source_kelvin=290.0):
    factor = 10 ** (np.asarray(nf_db, dtype=float) / 10)
    return np.sqrt(factor * 4 * BOLTZMANN * source_kelvin * source_ohm)


def write_noise(folder, nf_db, frequency=FREQUENCY, source_share_kelvin=290.0, **source):
    inoise = inoise_for(nf_db, **source) * np.ones(frequency.size)
    source_ohm = source.get("source_ohm", 75.0)
    onoise_source = 3 * np.sqrt(4 * BOLTZMANN * source_share_kelvin * source_ohm) * np.ones(frequency.size)
    return write_wrdata(folder / "noise.dat",
                        [("frequency", frequency), ("onoise", 3 * inoise), ("inoise", inoise),
                         ("onoise_source", onoise_source)])


def test_known_noise_factor(tmp_path):
    found = measure_noise(read_table(write_noise(tmp_path, 10 * math.log10(2)))).figures
    for name in ("nf_max_db", "nf_min_db", "nf_500_db"):
        assert found[name] == pytest.approx(10 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("worst_low", [True, False])
def test_worst_at_either_edge(tmp_path, worst_low):
    position = (FREQUENCY - 454e6) / 406e6
    slope = -1.0 if worst_low else 1.0
    found = measure_noise(read_table(write_noise(tmp_path, 2 + slope * position))).figures
    assert found["nf_max_db"] == pytest.approx(3.0, abs=1e-5)
    assert found["nf_min_db"] == pytest.approx(1.0, abs=1e-5)
    assert found["f_nf_max_mhz"] == (48.0 if worst_low else 860.0)
    assert found["nf_500_db"] == pytest.approx(2 + slope * 46 / 406, abs=1e-5)


def test_source_options(tmp_path, run_measure):
    write_noise(tmp_path, 1.5, source_share_kelvin=300.0, source_ohm=50.0, source_kelvin=300.0)
    done = run_measure("noise", "--dir", tmp_path, "--rs", 50, "--tsource", 300)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["nf_max_db"] == pytest.approx(1.5, abs=1e-5)


def test_noise_factor_below_one_fails(tmp_path, run_measure):
    nf_db = np.where(FREQUENCY > 600e6, -0.2, 1.0)
    write_noise(tmp_path, nf_db)
    done = run_measure("noise", "--dir", tmp_path)
    assert done.returncode == 1
    assert "unphysical" in done.stderr
    assert figures(done.stdout) == {}


def test_sweep_must_cover_band(tmp_path):
    table = read_table(write_noise(tmp_path, 2.0, frequency=np.arange(41e6, 850e6, 5e6)))
    with pytest.raises(MeasureError, match="does not cover the band"):
        measure_noise(table)


@pytest.mark.parametrize("damage", ["missing column", "truncated row", "text field", "no file"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    path = write_noise(tmp_path, 2.0)
    if damage == "missing column":
        write_wrdata(path, [("frequency", FREQUENCY), ("onoise", FREQUENCY * 0 + 1e-9)])
    if damage == "truncated row":
        replace_line(path, 5, " 6.10000000e+07  1.00000000e-09")
    if damage == "text field":
        replace_line(path, 5, " 6.10000000e+07  1.00000000e-09  1.0e-09z")
    if damage == "no file":
        path.unlink()
    done = run_measure("noise", "--dir", tmp_path)
    assert done.returncode == 1
    assert "noise.dat" in done.stderr
    assert figures(done.stdout) == {}


def run_pad(folder, deck_text):
    (folder / "noise_pad.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "noise_pad.sp"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "noise.dat").exists(), done.stdout


def test_matched_pad_noise_figure_equals_loss(tmp_path, run_measure):
    run_pad(tmp_path, (CASES / "noise_pad.sp").read_text())
    done = run_measure("noise", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name in ("nf_max_db", "nf_min_db", "nf_500_db"):
        assert found[name] == pytest.approx(PAD_LOSS_DB, abs=0.05)


def test_matched_pad_with_noisy_load(tmp_path):
    # noisy load doubles F
    deck = (CASES / "noise_pad.sp").read_text()
    assert " noisy=0" in deck
    run_pad(tmp_path, deck.replace(" noisy=0", ""))
    found = measure_noise(read_table(tmp_path / "noise.dat")).figures
    assert found["nf_500_db"] == pytest.approx(PAD_LOSS_DB + 10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("kelvin", [317.0, 280.0])
def test_source_at_wrong_temperature_fails(tmp_path, kelvin):
    table = read_table(write_noise(tmp_path, 3.0, source_share_kelvin=kelvin))
    with pytest.raises(MeasureError, match="K"):
        measure_noise(table)


def test_source_temperature_read_back(tmp_path):
    found = measure_noise(read_table(write_noise(tmp_path, 3.0))).figures
    assert found["source_k"] == pytest.approx(290.0, abs=1e-3)
