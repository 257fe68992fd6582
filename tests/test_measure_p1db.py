"""Compression point tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.p1db import available_dbm, measure_p1db
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

FREQ = 500e6
AMPLITUDES = np.array([0.01, 0.03, 0.1, 0.3, 1.0])


def write_level(folder, index, output, dc=1.2):
    # balanced halves, third harmonic
    time = np.arange(0, 70e-9, 4e-12)
    phase = 2 * math.pi * FREQ * time + 0.4
    half = output / 2 * np.sin(phase) + 0.1 * output * np.sin(3 * phase)
    return write_wrdata(folder / f"p1db_{index}.dat", [
        ("time", time), ("in", 0.01 * np.sin(phase)), ("outp", dc + half), ("outn", dc - half),
    ])


def write_sweep(folder, compression_db, gain_db=12.0):
    index = np.arange(AMPLITUDES.size, dtype=float)
    write_wrdata(folder / "p1db_levels.dat",
                 [("index", index), ("index", index), ("amplitude", AMPLITUDES)])
    for level, (amplitude, compression) in enumerate(zip(AMPLITUDES, compression_db)):
        write_level(folder, level, amplitude * 10 ** ((gain_db + compression) / 20))


def levels_dbm():
    return [available_dbm(amplitude) for amplitude in AMPLITUDES]


def test_available_power():
    # 1 V peak behind 75 ohm: 1/600 W
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(1000 / 600), abs=1e-9)


def test_known_compression_point(tmp_path, run_measure):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    done = run_measure("p1db", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    power = levels_dbm()
    assert found["ip1db_dbm"] == pytest.approx(power[2] + 0.5 * (power[3] - power[2]), abs=1e-3)
    assert found["gain_ss_db"] == pytest.approx(12.0, abs=1e-3)


def test_first_crossing_counts(tmp_path):
    # dips, recovers, compresses
    write_sweep(tmp_path, [0.0, -2.0, -0.5, -3.0, -4.0])
    records = [read_table(tmp_path / f"p1db_{index}.dat") for index in range(AMPLITUDES.size)]
    found = measure_p1db(AMPLITUDES, records).figures
    power = levels_dbm()
    assert found["ip1db_dbm"] == pytest.approx(power[0] + 0.5 * (power[1] - power[0]), abs=1e-3)


def test_never_compressed_fails(tmp_path, run_measure):
    write_sweep(tmp_path, [0.0, 0.1, -0.3, -0.6, -0.9])
    done = run_measure("p1db", "--dir", tmp_path)
    assert done.returncode == 1
    assert "never reaches" in done.stderr
    assert figures(done.stdout) == {}


def test_too_few_levels(tmp_path):
    records = [read_table(write_level(tmp_path, index, 1.0)) for index in range(2)]
    with pytest.raises(MeasureError, match="at least 3"):
        measure_p1db(AMPLITUDES[:2], records)


@pytest.mark.parametrize("damage", ["missing level", "missing column", "truncated row",
                                    "text field", "no levels file"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    record = tmp_path / "p1db_3.dat"
    if damage == "missing level":
        record.unlink()
    if damage == "missing column":
        time = np.arange(0, 70e-9, 4e-12)
        write_wrdata(record, [("time", time), ("outp", 0 * time)])
    if damage == "truncated row":
        replace_line(record, 100, " 3.96000000e-10  1.0")
    if damage == "text field":
        replace_line(record, 100, " 3.96000000e-10  1.0  1.2  one")
    if damage == "no levels file":
        (tmp_path / "p1db_levels.dat").unlink()
    done = run_measure("p1db", "--dir", tmp_path)
    assert done.returncode == 1
    assert ".dat" in done.stderr
    assert figures(done.stdout) == {}
