"""Transient measurement tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.table import read_table
from measure.tone import fundamental
from measure.tran import measure_tran
from synth import figures, replace_line, write_wrdata

TONE_START = 2e-6
FREQ = 500e6
OMEGA = 2 * math.pi * FREQ


def tran_columns(in_amp=0.01, outp_amp=0.03, outn_amp=0.028, in_ramp=0.0,
                 vrln_drift=0.0, stop=2.1e-6, seed=1):
    rng = np.random.default_rng(seed)
    coarse = np.arange(0, TONE_START, 0.5e-9)
    steps = rng.uniform(3e-12, 7e-12, int((stop - TONE_START) / 3e-12) + 10)
    fine = TONE_START + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.concatenate((coarse, fine[fine <= stop], [stop]))
    after = time >= TONE_START
    ramp = np.clip((time - (TONE_START - 200e-9)) / 200e-9, 0, 1)

    def tone(amplitude, phase):
        return np.where(after, amplitude * np.sin(OMEGA * (time - TONE_START) + phase), 0.0)

    ones = np.ones_like(time)
    return [
        ("time", time),
        ("in", 0.9 + tone(in_amp, 0.0) + in_ramp * ramp),
        ("outp", 1.2 + tone(outp_amp, math.pi + 0.2)),
        ("outn", 1.1 + tone(outn_amp, 0.1)),
        ("vsup", 3.3 * ones),
        ("isup", 0.012 * ones),
        ("vrlp", 1.0 * ones),
        ("vrln", 1.1 * (1 + vrln_drift * ramp)),
        ("vrbld", 0.25 * ones),
    ]


def write_tran(folder, **options):
    return write_wrdata(folder / "tran.dat", tran_columns(**options))


def test_fundamental_phase_and_dc():
    time = np.linspace(0, 50e-9, 20001)
    signal = 0.7 + 0.25 * np.cos(OMEGA * time + math.radians(40))
    phasor = fundamental(time, signal, FREQ, 5e-9, 20)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-4)
    assert math.degrees(np.angle(phasor)) == pytest.approx(40, abs=0.01)


def test_known_gain_through_cli(tmp_path, run_measure):
    write_tran(tmp_path)
    done = run_measure("tran", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * 0.028 / 0.01), abs=0.01)
    assert found["gain_p_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert found["gain_n_db"] == pytest.approx(20 * math.log10(2.8), abs=0.01)
    assert found["power_mw"] == pytest.approx(39.6, rel=1e-6)
    assert found["in_dc_v"] == pytest.approx(0.9, rel=1e-6)
    assert found["irln_over_irlp"] == pytest.approx(1.1, rel=1e-6)
    assert found["irbld_over_irlp"] == pytest.approx(0.25, rel=1e-6)
    # progress lines carry the prefix
    for line in done.stdout.splitlines():
        assert line.startswith("tran: ") or line.split(" = ")[0] in found


@pytest.mark.parametrize("outp_amp, outn_amp", [(0.02, 0.035), (0.035, 0.02)])
def test_weaker_output_sets_gain(tmp_path, outp_amp, outn_amp):
    result = measure_tran(read_table(write_tran(tmp_path, outp_amp=outp_amp,
                                                outn_amp=outn_amp)))
    assert result.figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert result.figures["gain_p_db"] == pytest.approx(
        20 * math.log10(outp_amp / 0.01), abs=0.01)
    assert result.figures["gain_n_db"] == pytest.approx(
        20 * math.log10(outn_amp / 0.01), abs=0.01)


@pytest.mark.parametrize("dead", ["outp", "outn"])
def test_dead_output_gives_very_low_gain(tmp_path, run_measure, dead):
    write_tran(tmp_path, **{f"{dead}_amp": 0.0})
    done = run_measure("tran", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["gain_db"] < 13 - 60
    assert found[f"gain_{dead[-1]}_db"] < -100
    assert f"{dead} is dead" in done.stdout


@pytest.mark.parametrize(
    "options, fragment",
    [({"in_ramp": 5e-3}, "in moved"), ({"vrln_drift": 0.03}, "vrln moved")],
)
def test_unsettled_record_fails(tmp_path, run_measure, options, fragment):
    write_tran(tmp_path, **options)
    done = run_measure("tran", "--dir", tmp_path)
    assert done.returncode == 1
    assert figures(done.stdout) == {}
    assert fragment in done.stderr


def test_record_short_of_measuring_window(tmp_path):
    # window ends at 2.06 us
    table = read_table(write_tran(tmp_path, stop=2.05e-6))
    with pytest.raises(MeasureError, match="ends at"):
        measure_tran(table)


def test_missing_column(tmp_path, run_measure):
    columns = [column for column in tran_columns() if column[0] != "vrbld"]
    write_wrdata(tmp_path / "tran.dat", columns)
    done = run_measure("tran", "--dir", tmp_path)
    assert done.returncode == 1
    assert "'vrbld' missing" in done.stderr
    assert figures(done.stdout) == {}


@pytest.mark.parametrize(
    "row", [" 1.00000000e-09  9.00000000e-01", " 1.00000000e-09  abc" + "  1.0" * 7]
)
def test_garbled_file(tmp_path, run_measure, row):
    path = write_tran(tmp_path)
    replace_line(path, 4, row)
    done = run_measure("tran", "--dir", tmp_path)
    assert done.returncode == 1
    assert str(path) in done.stderr
    assert figures(done.stdout) == {}


def test_missing_file_and_folder(tmp_path, run_measure):
    done = run_measure("tran", signoff_dir=tmp_path)
    assert done.returncode == 1
    assert "tran.dat: file not found" in done.stderr
    done = run_measure("tran")
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


def test_signoff_dir_from_environment(tmp_path, run_measure):
    write_tran(tmp_path)
    done = run_measure("tran", signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "gain_db" in figures(done.stdout)
