"""Mode switching tests."""

import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.modeswitch import measure_modeswitch
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

RISE = 0.1e-6
FALL = 1.8e-6
STOP = 3.5e-6
EDGE = 1e-9
SAMPLE = 0.1e-9
OMEGA = 2 * math.pi * 500e6
VDD = 3.3
STEP_DB = 13.0
IN_AMPLITUDE = {"normal": 11.4e-3, "bypass": 10.8e-3}
IN_DC = {"normal": 0.8756, "bypass": 0.8805}
SUPPLY_CURRENT = {"normal": 6.36e-3, "bypass": 6.55e-3}
NORMAL_GAIN = {"outp": 4.4, "outn": 4.2}
GAIN = {
    "normal": NORMAL_GAIN,
    "bypass": {name: gain * 10 ** (-STEP_DB / 20) for name, gain in NORMAL_GAIN.items()},
}
SETTLE_NAMES = ("settle_rise_p_db", "settle_rise_n_db", "settle_fall_p_db", "settle_fall_n_db")


def record_columns(settle=None, settle_time=1.2e-6, latch=None, stuck=None, stop=STOP,
                   edges=True):
    # errors in dB: settle by edge and output until settle_time after the edge,
    # latch by output after the fall
    settle = settle or {}
    latch = latch or {}
    time = np.arange(0, stop + SAMPLE / 2, SAMPLE)
    byp = np.interp(time, [0, RISE, RISE + EDGE, FALL, FALL + EDGE, stop],
                    [0, 0, VDD, VDD, 0, 0])
    bypass = (time >= RISE + EDGE) & (time < FALL + EDGE)
    if not edges:
        byp = np.zeros_like(time)

    def by_mode(values):
        return np.where(bypass, values["bypass"], values["normal"])

    in_amplitude = by_mode(IN_AMPLITUDE)
    tone = np.sin(OMEGA * time)
    columns = [("time", time), ("in", by_mode(IN_DC) + in_amplitude * tone)]

    # outputs in opposite phase, so the differential gain is the sum
    for name, level, sign in (("outp", 2.40, -1), ("outn", 2.41, 1)):
        gain = np.where(bypass, GAIN["bypass"][name], GAIN["normal"][name])
        for edge, at in (("rise", RISE), ("fall", FALL)):
            error = settle.get((edge, name), 0.0)
            late = (time >= at + EDGE) & (time < at + settle_time)
            gain = np.where(late, gain * 10 ** (error / 20), gain)
        after = time >= FALL + EDGE
        gain = np.where(after, gain * 10 ** (latch.get(name, 0.0) / 20), gain)
        if stuck == name:
            gain = np.where(after, GAIN["bypass"][name], gain)
        columns.append((name, level + sign * gain * in_amplitude * tone))

    columns += [
        ("byp", byp),
        ("vsup", np.full_like(time, VDD)),
        ("isup", by_mode(SUPPLY_CURRENT)),
    ]
    return columns


def write_inputs(folder, in_dc=IN_DC, **options):
    for mode in ("normal", "bypass"):
        write_wrdata(folder / f"op_{mode}.dat",
                     [("in", [in_dc[mode]]), ("in_dc", [in_dc[mode]])])
    return write_wrdata(folder / "modeswitch.dat", record_columns(**options))


def measure(folder, **options):
    write_inputs(folder, **options)
    tables = [read_table(folder / name)
              for name in ("op_normal.dat", "op_bypass.dat", "modeswitch.dat")]
    return measure_modeswitch(*tables).figures


@pytest.mark.parametrize("in_dc", [IN_DC, {"normal": IN_DC["bypass"], "bypass": IN_DC["normal"]}])
def test_known_figures_through_cli(tmp_path, run_measure, in_dc):
    write_inputs(tmp_path, in_dc=in_dc)
    done = run_measure("modeswitch", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["in_dc_normal_v"] == pytest.approx(in_dc["normal"], abs=1e-9)
    assert found["in_dc_bypass_v"] == pytest.approx(in_dc["bypass"], abs=1e-9)
    assert found["in_dc_shift_mv"] == pytest.approx(4.9, abs=1e-6)
    for name in SETTLE_NAMES + ("settle_err_max_db", "latch_p_db", "latch_n_db", "latch_err_db"):
        assert abs(found[name]) < 0.01, name

    # the step refers to in, whose amplitude differs between the modes
    assert found["step_tran_db"] == pytest.approx(STEP_DB, abs=0.01)
    for window in ("normal_start", "normal_early", "normal_end"):
        assert found[f"in_{window}_v"] == pytest.approx(IN_DC["normal"], abs=1e-5)
    for window in ("bypass_early", "bypass_late"):
        assert found[f"in_{window}_v"] == pytest.approx(IN_DC["bypass"], abs=1e-5)
    assert found["power_normal_mw"] == pytest.approx(VDD * 6.36, rel=1e-6)
    assert found["power_bypass_mw"] == pytest.approx(VDD * 6.55, rel=1e-6)
    for line in done.stdout.splitlines():
        assert line.startswith("modeswitch: ") or line.split(" = ")[0] in found


@pytest.mark.parametrize("settle_time, settled", [(1.2e-6, False), (0.5e-6, True)])
def test_late_settling_shows(tmp_path, settle_time, settled):
    found = measure(tmp_path, settle={("rise", "outp"): 0.6, ("rise", "outn"): 0.6},
                    settle_time=settle_time)
    if settled:
        assert found["settle_err_max_db"] < 0.01
    else:
        assert found["settle_err_max_db"] > 0.5


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("output", ["outp", "outn"])
def test_worst_settling_is_picked(tmp_path, edge, output):
    other_edge = "fall" if edge == "rise" else "rise"
    other_output = "outn" if output == "outp" else "outp"
    worst = 0.8 if output == "outp" else -0.8
    settle = {
        (edge, output): worst,
        (edge, other_output): 0.3,
        (other_edge, output): -0.2,
        (other_edge, other_output): 0.1,
    }
    found = measure(tmp_path, settle=settle)
    for (at, name), error in settle.items():
        assert found[f"settle_{at}_{name[-1]}_db"] == pytest.approx(error, abs=0.01)
    assert found["settle_err_max_db"] == pytest.approx(0.8, abs=0.01)
    assert abs(found["latch_err_db"]) < 0.01


@pytest.mark.parametrize("output", ["outp", "outn"])
def test_stuck_output_fails_latch(tmp_path, output):
    found = measure(tmp_path, stuck=output)
    other = "n" if output == "outp" else "p"
    assert found[f"latch_{output[-1]}_db"] == pytest.approx(-STEP_DB, abs=0.01)
    assert abs(found[f"latch_{other}_db"]) < 0.01
    assert found["latch_err_db"] == pytest.approx(STEP_DB, abs=0.01)


@pytest.mark.parametrize("latch", [{"outp": -0.3, "outn": 0.6}, {"outp": 0.6, "outn": -0.3}])
def test_worst_latch_is_picked(tmp_path, latch):
    found = measure(tmp_path, latch=latch)
    assert found["latch_p_db"] == pytest.approx(latch["outp"], abs=0.01)
    assert found["latch_n_db"] == pytest.approx(latch["outn"], abs=0.01)
    assert found["latch_err_db"] == pytest.approx(0.6, abs=0.01)
    assert found["settle_err_max_db"] < 0.01


def test_record_short_of_last_window(tmp_path):
    # the early window after the fall ends at 2.84 us
    with pytest.raises(MeasureError, match="record ends at"):
        measure(tmp_path, stop=2.85e-6)


def test_record_without_edges(tmp_path):
    with pytest.raises(MeasureError, match="bypass_early .* not high"):
        measure(tmp_path, edges=False)


def test_operating_point_with_two_rows(tmp_path):
    write_inputs(tmp_path)
    write_wrdata(tmp_path / "op_bypass.dat", [("in", [0.88, 0.89]), ("in_dc", [0.88, 0.89])])
    tables = [read_table(tmp_path / name)
              for name in ("op_normal.dat", "op_bypass.dat", "modeswitch.dat")]
    with pytest.raises(MeasureError, match="2 rows"):
        measure_modeswitch(*tables)


@pytest.mark.parametrize("name", ["op_normal.dat", "op_bypass.dat", "modeswitch.dat"])
@pytest.mark.parametrize("damage", ["no file", "missing column", "text field"])
def test_bad_input_fails(tmp_path, run_measure, name, damage):
    write_inputs(tmp_path)
    path = tmp_path / name
    if damage == "no file":
        path.unlink()
    operating_point = name.startswith("op_")
    if damage == "missing column" and operating_point:
        write_wrdata(path, [("in", [0.88])])
    if damage == "missing column" and not operating_point:
        write_wrdata(path, [column for column in record_columns() if column[0] != "isup"])
    if damage == "text field":
        replace_line(path, 2, " 1.0e-10" + "  x" * (1 if operating_point else 6))
    done = run_measure("modeswitch", "--dir", tmp_path)
    assert done.returncode == 1
    assert name in done.stderr
    assert figures(done.stdout) == {}


def test_short_record_fails_through_cli(tmp_path, run_measure):
    write_inputs(tmp_path, stop=2.85e-6)
    done = run_measure("modeswitch", "--dir", tmp_path)
    assert done.returncode == 1
    assert "record ends at" in done.stderr
    assert figures(done.stdout) == {}
