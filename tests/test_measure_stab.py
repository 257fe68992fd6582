"""Ringing measurement tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.stab import measure_stab
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

T0 = 10e-9
TAU = 6e-9
RING_HZ = 1e9


def write_pair(folder, response, stop=55e-9):
    # unequal time grids
    pulse_time = np.arange(0, stop + 1e-13, 2e-12)
    quiet_time = np.arange(0, stop + 1e-13, 7e-12)
    offset = pulse_time - T0
    after = np.where(offset >= 0, response(np.maximum(offset, 0)), 0.0)
    write_wrdata(folder / "stab_pulse.dat",
                 [("time", pulse_time), ("outp", 1.3 + after / 2), ("outn", 1.1 - after / 2)])
    write_wrdata(folder / "stab_quiet.dat",
                 [("time", quiet_time), ("outp", 1.3 + 0 * quiet_time),
                  ("outn", 1.1 + 0 * quiet_time)])


def ring(offset):
    return 0.05 * np.exp(-offset / TAU) * np.cos(2 * math.pi * RING_HZ * offset)


def latch(offset):
    return 0.05 * np.minimum(offset / 20e-12, 1.0)


def measure(folder, **options):
    return measure_stab(read_table(folder / "stab_pulse.dat"),
                        read_table(folder / "stab_quiet.dat"), **options).figures


def test_damped_ring(tmp_path):
    # late peak at late start
    write_pair(tmp_path, ring)
    found = measure(tmp_path)
    assert found["early_peak_v"] == pytest.approx(0.05, rel=1e-6)
    assert found["late_peak_v"] == pytest.approx(0.05 * math.exp(-20e-9 / TAU), rel=1e-4)
    assert found["ring_ratio"] == pytest.approx(math.exp(-20e-9 / TAU), rel=1e-4)


def test_latch_is_not_detrended(tmp_path, run_measure):
    write_pair(tmp_path, latch)
    done = run_measure("stab", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ring_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_windows_follow_options(tmp_path, run_measure):
    write_pair(tmp_path, ring)
    done = run_measure("stab", "--dir", tmp_path, "--late-start", 10e-9, "--late-stop", 30e-9)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ring_ratio"] == pytest.approx(math.exp(-10e-9 / TAU), rel=1e-4)


def test_short_record_fails(tmp_path, run_measure):
    write_pair(tmp_path, ring, stop=45e-9)
    done = run_measure("stab", "--dir", tmp_path)
    assert done.returncode == 1
    assert "ends at" in done.stderr
    assert figures(done.stdout) == {}


def test_no_pulse_fails(tmp_path):
    write_pair(tmp_path, lambda offset: 0 * offset)
    with pytest.raises(MeasureError, match="no pulse arrived"):
        measure(tmp_path)


@pytest.mark.parametrize("damage", ["missing column", "truncated row", "text field", "no file"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    write_pair(tmp_path, ring)
    path = tmp_path / "stab_quiet.dat"
    if damage == "missing column":
        write_wrdata(path, [("time", np.array([0.0, 60e-9])), ("outp", np.array([1.3, 1.3]))])
    if damage == "truncated row":
        replace_line(path, 20, " 1.33000000e-10  1.3")
    if damage == "text field":
        replace_line(path, 20, " 1.33000000e-10  1.3  -")
    if damage == "no file":
        path.unlink()
    done = run_measure("stab", "--dir", tmp_path)
    assert done.returncode == 1
    assert "stab_quiet.dat" in done.stderr
    assert figures(done.stdout) == {}
