"""Two-tone intermodulation tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.p1db import available_dbm
from measure.twotone import measure_twotone
from synth import figures, replace_line, write_wrdata

F1 = 499.5e6
F2 = 500.5e6
START = 0.6e-6
WINDOW = 2e-6
AMPLITUDE = 43.56e-3
A1 = 8.0
# IIP3 amplitude 1.2 V and IIP2 amplitude 4 V at the source
A3 = -4 / 3 * A1 / 1.2 ** 2
A2 = A1 / 4.0


def record_time(seed=1, step=30e-12):
    # uneven steps, as ngspice takes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int((WINDOW + 30e-9) / step * 1.2))
    time = START - 10e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= START + WINDOW + 10e-9]


def tones(time, gain_second=1.0):
    first = np.cos(2 * math.pi * F1 * time + 0.3)
    second = np.cos(2 * math.pi * F2 * time - 1.1)
    return AMPLITUDE * first, gain_second * AMPLITUDE * second


def columns(output, source):
    time, _ = output
    return [("time", time), ("in", 0.87 + source / 2),
            ("outp", 2.45 + output[1] / 2), ("outn", 2.45 - output[1] / 2)]


def polynomial(a1=A1, a2=A2, a3=A3, seed=1):
    time = record_time(seed)
    first, second = tones(time)
    source = first + second
    return (time, a1 * source + a2 * source ** 2 + a3 * source ** 3), source


def measure(output, source):
    time, difference = output
    return measure_twotone(time, 0.87 + source / 2, 2.45 + difference / 2, 2.45 - difference / 2,
                           AMPLITUDE, F1, F2, START, WINDOW)


def write_run(folder, output, source, amplitude=AMPLITUDE):
    write_wrdata(folder / "twotone.dat", columns(output, source))
    write_wrdata(folder / "twotone_source.dat", [
        ("index", [0.0]), ("index", [0.0]), ("amplitude", [amplitude]),
        ("f1", [F1]), ("f2", [F2]), ("start", [START]), ("window", [WINDOW]),
    ])


def test_known_polynomial_through_cli(tmp_path, run_measure):
    write_run(tmp_path, *polynomial())
    done = run_measure("twotone", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tone_dbm"] == pytest.approx(available_dbm(AMPLITUDE), abs=1e-4)
    assert found["iip3_dbm"] == pytest.approx(available_dbm(math.sqrt(4 / 3 * abs(A1 / A3))), abs=0.05)
    assert found["iip2_sum_dbm"] == pytest.approx(available_dbm(abs(A1 / A2)), abs=0.05)
    assert found["iip2_diff_dbm"] == pytest.approx(available_dbm(abs(A1 / A2)), abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * A1), abs=0.05)


def test_product_levels():
    result = measure(*polynomial())
    fundamental = A1 * AMPLITUDE + 9 / 4 * A3 * AMPLITUDE ** 3
    third = 20 * math.log10(3 / 4 * abs(A3) * AMPLITUDE ** 3 / fundamental)
    second = 20 * math.log10(A2 * AMPLITUDE ** 2 / fundamental)
    assert result.fundamentals[0].volts == pytest.approx(fundamental, rel=1e-3)
    assert result.products["im2_diff"].volts == pytest.approx(A2 * AMPLITUDE ** 2, rel=1e-3)
    found = result.figures()
    for name, expected in [("im3_low_dbc", third), ("im3_high_dbc", third),
                           ("im2_sum_dbc", second), ("im2_diff_dbc", second)]:
        assert found[name] == pytest.approx(expected, abs=0.01), name
    assert result.failures() == []


@pytest.mark.parametrize("low, high", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_worse_sideband_and_weaker_tone(low, high):
    time = record_time()
    first, second = tones(time, gain_second=0.9)
    source = first + second / 0.9
    output = A1 * (first + second) + A2 * source ** 2
    output += low * np.cos(2 * math.pi * (2 * F1 - F2) * time) + high * np.cos(2 * math.pi * (2 * F2 - F1) * time)
    found = measure((time, output), source).figures()
    weaker = 0.9 * A1 * AMPLITUDE
    assert found["iip3_dbm"] == pytest.approx(available_dbm(AMPLITUDE) + 10 * math.log10(weaker / max(low, high)),
                                              abs=0.02)
    assert found["iip2_sum_dbm"] == pytest.approx(available_dbm(AMPLITUDE) + 20 * math.log10(weaker / (A2 * AMPLITUDE ** 2)),
                                                  abs=0.02)


def test_product_in_the_floor_fails(tmp_path, run_measure):
    # linear, with noise standing in for the simulator's
    time = record_time()
    first, second = tones(time)
    source = first + second
    noise = np.random.default_rng(7).normal(0, 1e-4, time.size)
    write_run(tmp_path, (time, A1 * source + noise), source)
    done = run_measure("twotone", "--dir", tmp_path)
    assert done.returncode == 1
    assert "over the floor" in done.stderr
    found = figures(done.stdout)
    assert "iip3_dbm" not in found and "iip2_sum_dbm" not in found
    assert "tone_dbm" in found


def test_window_of_broken_periods():
    output, source = polynomial()
    time, difference = output
    with pytest.raises(MeasureError, match="not a whole number"):
        measure_twotone(time, source, difference, 0 * time, AMPLITUDE, F1, F2, START, 1e-6)


def test_short_record():
    output, source = polynomial()
    time, difference = output
    keep = time < START + WINDOW / 2
    with pytest.raises(MeasureError, match="record ends"):
        measure_twotone(time[keep], source[keep], difference[keep], 0 * time[keep],
                        AMPLITUDE, F1, F2, START, WINDOW)


@pytest.mark.parametrize("damage", ["no record", "no source file", "missing column", "truncated row",
                                    "text field", "two amplitudes"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    write_run(tmp_path, *polynomial())
    record = tmp_path / "twotone.dat"
    if damage == "no record":
        record.unlink()
    if damage == "no source file":
        (tmp_path / "twotone_source.dat").unlink()
    if damage == "missing column":
        time = record_time()
        write_wrdata(record, [("time", time), ("in", time), ("outp", time)])
    if damage == "truncated row":
        replace_line(record, 100, " 6.0e-07  0.87")
    if damage == "text field":
        replace_line(record, 100, " 6.0e-07  0.87  2.45  one")
    if damage == "two amplitudes":
        write_wrdata(tmp_path / "twotone_source.dat", [
            ("index", [0.0, 1.0]), ("index", [0.0, 1.0]), ("amplitude", [AMPLITUDE, AMPLITUDE]),
            ("f1", [F1, F1]), ("f2", [F2, F2]), ("start", [START, START]), ("window", [WINDOW, WINDOW]),
        ])
    done = run_measure("twotone", "--dir", tmp_path)
    assert done.returncode == 1
    assert ".dat" in done.stderr
    assert figures(done.stdout) == {}
