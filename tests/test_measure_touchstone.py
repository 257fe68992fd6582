"""Touchstone file tests."""

import math

import numpy as np
import pytest
import skrf

from measure.errors import MeasureError
from measure.touchstone import measure_touchstone
from synth import figures, replace_line, write_wrdata

FREQUENCY = np.geomspace(10e6, 3e9, 124)
# 75 ohm behind 1 nF, so the idle ports reflect a little at low frequency
TERMINATION = 75 + 1 / (2j * np.pi * FREQUENCY * 1e-9)
# input 150 ohm; outp 4.5 V1 behind 150 ohm; outn -1.125 V1 behind 37.5 ohm
INPUT_OHM = 150.0
OUTPUT_OHM = (150.0, 37.5)
OUTPUT_GAIN = (4.5, -1.125)
GAIN_S = np.array([
    [1 / 3, 0, 0],
    [2, 1 / 3, 0],
    [-1, 0, -1 / 3],
])
JUNCTION_S = np.full((3, 3), 2 / 3) - np.eye(3)


def gain_runs():
    """Port voltages and currents of the gain network, one run a port."""
    runs = []
    for port in range(3):
        source = np.zeros((3, FREQUENCY.size))
        source[port] = 1.0
        vin = source[0] * INPUT_OHM / (INPUT_OHM + TERMINATION)
        voltages = [vin]
        currents = [vin / INPUT_OHM]
        for side in range(2):
            current = (source[side + 1] - OUTPUT_GAIN[side] * vin) / (OUTPUT_OHM[side] + TERMINATION)
            voltages.append(source[side + 1] - TERMINATION * current)
            currents.append(current)
        runs.append((voltages, currents))
    return runs


def junction_runs():
    """Port voltages and currents of three ports tied to one node."""
    runs = []
    for port in range(3):
        source = np.zeros((3, FREQUENCY.size))
        source[port] = 1.0
        node = np.sum(source / TERMINATION, axis=0) / (3 / TERMINATION)
        runs.append(([node] * 3, [(level - node) / TERMINATION for level in source]))
    return runs


def run_columns(voltages, currents, frequency=FREQUENCY):
    columns = [("frequency", frequency)]
    columns += [(name, np.asarray(value, dtype=complex))
                for name, value in zip(("in", "outp", "outn"), voltages)]
    columns += [(name, np.asarray(value, dtype=complex))
                for name, value in zip(("iin", "ioutp", "ioutn"), currents)]
    return columns


EXTRACTED = "* elbal, extracted by Magic\n.subckt elbal in outp outn iref vdd vss\n.ends elbal\n"
SCHEMATIC = "* Elbal core\n.subckt elbal_cg in dcg vg_cg vb_sink vss\n.ends\n\n.subckt elbal in outp outn iref vdd vss\n.ends elbal\n"


def write_runs(folder, runs, cells=EXTRACTED):
    (folder / "cells.spice").write_text(cells)
    return [write_wrdata(folder / f"touchstone_{port}.dat", run_columns(*run))
            for port, run in enumerate(runs, start=1)]


def measure(folder, runs):
    write_runs(folder, runs)
    output = folder / "out" / "elbal_tt.s3p"
    found = measure_touchstone(folder, output, "tt", "27", "3.3").figures
    return found, skrf.Network(str(output))


def test_gain_network(tmp_path):
    found, network = measure(tmp_path, gain_runs())
    assert network.nports == 3
    assert network.z0 == pytest.approx(75.0)
    assert network.f == pytest.approx(FREQUENCY, rel=1e-8)
    assert np.max(np.abs(network.s - GAIN_S)) < 1e-6
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert found["s22_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert found["s33_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert found["s21_500_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert found["s31_500_db"] == pytest.approx(0.0, abs=1e-6)
    assert abs(found["s21_s31_500_deg"]) == pytest.approx(180.0, abs=1e-6)


def test_junction(tmp_path):
    _, network = measure(tmp_path, junction_runs())
    assert np.max(np.abs(network.s - JUNCTION_S)) < 1e-6


def test_dependent_runs_fail(tmp_path):
    runs = gain_runs()
    with pytest.raises(MeasureError, match="independent"):
        measure(tmp_path, [runs[0], runs[0], runs[2]])


def test_cli_writes_file(tmp_path, run_measure):
    write_runs(tmp_path, gain_runs())
    output = tmp_path / "out" / "elbal_slow_hot.s3p"
    done = run_measure("touchstone", "--dir", tmp_path, "--corner", "slow_hot",
                       "--temp", "85", "--vdd", "3", "--output", output)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"s11_max_db", "s22_max_db", "s33_max_db", "s21_500_db",
                          "s31_500_db", "s21_s31_500_deg"}
    assert found["s21_500_db"] == pytest.approx(6.0206, abs=1e-3)
    comments = skrf.Network(str(output)).comments
    for text in ("extracted core", "corner slow_hot", "85 C", "vdd 3 V", "1 in, 2 outp, 3 outn"):
        assert text in comments


def test_schematic_named(tmp_path):
    write_runs(tmp_path, gain_runs(), cells=SCHEMATIC)
    output = tmp_path / "elbal_tt.s3p"
    measure_touchstone(tmp_path, output, "tt", "27", "3.3")
    comments = skrf.Network(str(output)).comments
    assert "schematic" in comments
    assert "extracted" not in comments


def test_no_cells_fails(tmp_path):
    write_runs(tmp_path, gain_runs())
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        measure_touchstone(tmp_path, tmp_path / "elbal_tt.s3p", "tt", "27", "3.3")


def test_cli_needs_corner(tmp_path, run_measure, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    write_runs(tmp_path, gain_runs())
    done = run_measure("touchstone", "--dir", tmp_path, "--temp", "27", "--vdd", "3.3",
                       "--output", tmp_path / "elbal.s3p")
    assert done.returncode == 1
    assert "SIGNOFF_CORNER" in done.stderr
    assert not (tmp_path / "elbal.s3p").exists()


@pytest.mark.parametrize("damage", ["no file", "missing column", "truncated row", "text field",
                                    "other sweep"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    paths = write_runs(tmp_path, gain_runs())
    broken = paths[2]
    if damage == "no file":
        broken.unlink()
    if damage == "missing column":
        write_wrdata(broken, run_columns(*gain_runs()[2])[:-1])
    if damage == "truncated row":
        replace_line(broken, 10, " 1.0e+07  5.0e-01  0.0")
    if damage == "text field":
        replace_line(broken, 10, " 1.0e+07" + "  x" * 12)
    if damage == "other sweep":
        write_wrdata(broken, run_columns(*gain_runs()[2], frequency=FREQUENCY * 1.01))
    output = tmp_path / "elbal_tt.s3p"
    done = run_measure("touchstone", "--dir", tmp_path, "--corner", "tt", "--temp", "27",
                       "--vdd", "3.3", "--output", output)
    print(f"{damage}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert "touchstone_3.dat" in done.stderr
    assert figures(done.stdout) == {}
    assert not output.exists()
