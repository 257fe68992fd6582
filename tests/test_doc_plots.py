"""Datasheet plot input tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doc import plots
from measure import p1db
from measure.errors import MeasureError, TableError
from measure.p1db import available_dbm
from synth import replace_line, write_wrdata
from test_measure_p1db import AMPLITUDES, POINT_DBM, write_stairs, write_sweep
from test_measure_step import FREQUENCY, normal_gain_db, step_columns, step_db, write_tables

PROJECT_ROOT = Path(__file__).resolve().parent.parent
HEADER = "corner,source,frequency_mhz,spacing_mhz,tone_dbm,iip3_dbm,iip2_sum_dbm,iip2_diff_dbm,status"
SWEEP_COMPRESSION = [0.0, -0.2, -0.6, -1.4, -3.0]

# Held levels 0.3 dB apart, where interpolating the cubic limiter reads 0.002 dB low
HELD_DBM = [-3.45, -3.15]


def write_values(folder, samples=3, extra=()):
    # balance rows out of order, between other rows
    lines = ["row,where,value,unit,netlist", "gain,tt,17.6,dB,configured"]
    for sample in range(samples, 0, -1):
        for position, corner in enumerate(plots.CORNERS):
            lines.append(f"gain_imbalance,{corner} sample {sample},{0.1 * sample + position},"
                         "dB,configured")
            lines.append(f"phase_imbalance,{corner} sample {sample},{sample + position},"
                         "deg,configured")
    lines.append("stability,tt rs=50,0.0035,,configured")
    lines += extra
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_balance(path):
    return plots.balance_samples(plots.read_values(path), path)


def write_records(folder, rows):
    path = folder / "records.csv"
    path.write_text("\n".join(["# tones -30 dBm each", "", HEADER, *rows]) + "\n")
    return path


GOOD_ROWS = [
    "tt,model,48,1,-30,7.0,32.0,35.0,ok",
    "tt,model,860,1,-30,5.1,28.2,33.7,ok",
    "slow_cold,model,860,1,-30,,,,no convergence",
    'fast_cold,model,48,1,-30,6.1,,,"tone not settled, 2 us"',
    "tt,extracted,500,1,-30,5.9,29.5,34.0,ok",
]


def test_balance_samples_by_corner(tmp_path):
    samples, netlist = read_balance(write_values(tmp_path))
    assert netlist == "extracted core"
    assert samples["gain_imbalance"]["tt"] == pytest.approx([0.1, 0.2, 0.3])
    assert samples["phase_imbalance"]["fast_cold"] == pytest.approx([4.0, 5.0, 6.0])
    assert set(samples["gain_imbalance"]) == set(plots.CORNERS)


@pytest.mark.parametrize("damage, message", [
    ("missing file", "not found"),
    ("header", "header"),
    ("short row", "fields"),
    ("text value", "not a finite number"),
    ("bad where", "CORNER sample N"),
    ("unknown corner", "CORNER sample N"),
    ("repeated sample", "repeated"),
    ("missing sample", "not 1 to N"),
    ("missing corner", "not 1 to N"),
    ("wrong unit", "unit"),
    ("other netlist", "netlist"),
])
def test_bad_values_fail(tmp_path, damage, message):
    path = write_values(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "missing file":
        path.unlink()
    if damage == "header":
        lines[0] = "row,where,value,unit"
    if damage == "short row":
        lines.append("gain_imbalance,tt sample 4,0.2")
    if damage == "text value":
        lines.append("gain_imbalance,tt sample 4,high,dB,configured")
    if damage == "bad where":
        lines.append("gain_imbalance,tt sample four,0.2,dB,configured")
    if damage == "unknown corner":
        lines.append("gain_imbalance,typical sample 4,0.2,dB,configured")
    if damage == "repeated sample":
        lines.append("gain_imbalance,tt sample 2,0.2,dB,configured")
    if damage == "missing sample":
        lines.append("gain_imbalance,tt sample 5,0.2,dB,configured")
    if damage == "missing corner":
        lines = [line for line in lines if "slow_hot sample" not in line]
    if damage == "wrong unit":
        lines.append("phase_imbalance,tt sample 4,2.0,rad,configured")
    if damage == "other netlist":
        lines.append("phase_imbalance,tt sample 4,2.0,deg,unknown")
    if damage != "missing file":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=message):
        read_balance(path)


def test_records_keep_failures(tmp_path):
    records = plots.read_linearity(write_records(tmp_path, GOOD_ROWS))
    assert len(records) == 5
    assert records[0]["iip3_dbm"] == 7.0
    assert records[0]["line"] == 4
    failed = [row for row in records if row["status"] != "ok"]
    assert [row["status"] for row in failed] == ["no convergence", "tone not settled, 2 us"]
    assert failed[0]["iip3_dbm"] is None
    assert failed[1]["iip3_dbm"] == 6.1 and failed[1]["iip2_sum_dbm"] is None
    assert records[-1]["source"] == "extracted"


@pytest.mark.parametrize("damage, message", [
    ("missing file", "not found"),
    ("no header", "no header"),
    ("wrong header", "header must be"),
    ("no rows", "no rows"),
    ("short row", "8 fields"),
    ("text figure", "iip3_dbm 'high'"),
    ("unknown corner", "unknown corner"),
    ("unknown source", "source 'schematic'"),
    ("no frequency", "frequency_mhz"),
    ("empty figure in ok row", "status ok but iip2_diff_dbm is empty"),
    ("empty status", "status is empty"),
    ("repeated row", "repeated"),
    ("no spacing", "spacing_mhz"),
])
def test_bad_records_fail(tmp_path, damage, message):
    rows = list(GOOD_ROWS)
    if damage == "short row":
        rows.append("tt,model,200,1,-30,6.0,30.1,34.4")
    if damage == "text figure":
        rows.append("tt,model,200,1,-30,high,30.1,34.4,ok")
    if damage == "unknown corner":
        rows.append("ss,model,200,1,-30,6.0,30.1,34.4,ok")
    if damage == "unknown source":
        rows.append("tt,schematic,200,1,-30,6.0,30.1,34.4,ok")
    if damage == "no frequency":
        rows.append("tt,model,,1,-30,6.0,30.1,34.4,ok")
    if damage == "empty figure in ok row":
        rows.append("tt,model,200,1,-30,6.0,30.1,,ok")
    if damage == "empty status":
        rows.append("tt,model,200,1,-30,6.0,30.1,34.4,")
    if damage == "repeated row":
        rows.append("tt,model,48.0,1,-30,7.0,32.0,35.0,ok")
    if damage == "no spacing":
        rows.append("tt,model,200,,-30,6.0,30.1,34.4,ok")
    if damage == "no rows":
        rows = []
    path = write_records(tmp_path, rows)
    if damage == "missing file":
        path.unlink()
    if damage == "no header":
        path.write_text("# nothing yet\n")
    if damage == "wrong header":
        path.write_text(path.read_text().replace("iip3_dbm", "iip3"))
    with pytest.raises(TableError, match=message):
        plots.read_linearity(path)


def test_linearity_plot_counts_failures(tmp_path):
    records = plots.read_linearity(write_records(tmp_path, GOOD_ROWS))
    out = tmp_path / "linearity.png"
    assert plots.plot_linearity(records, out) == 2
    assert out.stat().st_size > 0


def test_script_fails_without_records(tmp_path):
    # redraws nothing before failing
    done = subprocess.run(
        [sys.executable, "doc/plots.py", "--run", tmp_path, "--records", tmp_path / "records.csv"],
        cwd=PROJECT_ROOT, capture_output=True, text=True,
    )
    assert done.returncode == 1
    assert "FAILED" in done.stderr and "records.csv: file not found" in done.stderr
    assert "wrote" not in done.stdout


def write_p1db(folder, point_dbm=POINT_DBM, runs=(HELD_DBM,)):
    folder.mkdir(parents=True, exist_ok=True)
    write_sweep(folder, SWEEP_COMPRESSION)
    for run, levels in enumerate(runs, start=1):
        write_stairs(folder, levels, run=run, point_dbm=point_dbm)


def test_settled_point_reads_back(tmp_path):
    write_p1db(tmp_path)
    curve = plots.compression_curve(tmp_path)
    print(f"settled point {curve['p1db']:+.4f} dBm, outp {curve['outp']:+.3f} dB,"
          f" outn {curve['outn']:+.3f} dB")
    assert curve["p1db"] == pytest.approx(POINT_DBM, abs=0.01)
    assert [level.dbm for level in curve["levels"]] == pytest.approx(HELD_DBM)
    assert all(level.settled for level in curve["levels"])
    assert curve["runs"] == 1

    # the quick sweep stays beside it, unsettled and 1 dB down elsewhere
    assert curve["sweep_dbm"] == pytest.approx([available_dbm(amplitude) for amplitude in AMPLITUDES])
    assert curve["sweep_compression"] == pytest.approx(SWEEP_COMPRESSION, abs=1e-3)
    assert abs(curve["rough"] - curve["p1db"]) > 5


def test_outputs_compress_apart(tmp_path):
    # outp carries three times the differential third-order term, outn the opposite
    write_p1db(tmp_path)
    curve = plots.compression_curve(tmp_path)
    assert curve["outp"] < -3 and curve["outn"] > 0.5
    for level in curve["levels"]:
        assert level.outp_compression < level.compression < 0 < level.outn_compression


def test_levels_of_every_run(tmp_path):
    # first run below the point, second above it
    write_p1db(tmp_path, runs=([-6.0, -4.5], [-2.5]))
    curve = plots.compression_curve(tmp_path)
    assert curve["runs"] == 2
    assert [level.name for level in curve["levels"]] == ["run 1 level 1", "run 1 level 2", "run 2 level 1"]
    assert curve["p1db"] == pytest.approx(POINT_DBM, abs=0.15)


@pytest.mark.parametrize("damage, message", [
    ("no staircase", "no staircase run"),
    ("no stairs record", "p1db_stairs_1.dat: file not found"),
    ("no sweep", "p1db_levels.dat: file not found"),
    ("garbled plan", "numbered"),
])
def test_bad_p1db_folder_fails(tmp_path, damage, message):
    write_p1db(tmp_path)
    plan_name, record_name = p1db.stairs_names(1)
    if damage == "no staircase":
        (tmp_path / plan_name).unlink()
        (tmp_path / record_name).unlink()
    if damage == "no stairs record":
        (tmp_path / record_name).unlink()
    if damage == "no sweep":
        (tmp_path / "p1db_levels.dat").unlink()
    if damage == "garbled plan":
        replace_line(tmp_path / plan_name, 3, " 2.0  0.5  1.0e-7  3.0e-7  1.0")
    with pytest.raises(MeasureError, match=message):
        plots.compression_curve(tmp_path)


def write_p1db_run(folder, mode, shift=0.0, shifted="slow_cold"):
    extra = []
    for corner in plots.CORNERS:
        write_p1db(folder / "p1db" / corner)
        figure = POINT_DBM + (shift if corner == shifted else 0.0)
        extra.append(f"{mode['row']},{corner},{figure:.6g},dBm,configured")
    return write_values(folder, extra=extra)


@pytest.mark.parametrize("mode", plots.COMPRESSION_MODES, ids=lambda mode: mode["mode"])
@pytest.mark.parametrize("shift, passes", [(0.004, True), (0.05, False), (-0.05, False)])
def test_curves_agree_with_run(tmp_path, mode, shift, passes):
    path = write_p1db_run(tmp_path, mode, shift)
    values = plots.read_values(path)
    if passes:
        curves = plots.compression_curves(tmp_path, values, mode["row"], path)
        assert list(curves) == list(plots.CORNERS)
        out = tmp_path / mode["out"]
        plots.plot_p1db(curves, mode, "extracted core", out)
        assert out.stat().st_size > 0
    else:
        with pytest.raises(MeasureError, match=rf"1 dB point at slow_cold .* \(row {mode['row']}\)"):
            plots.compression_curves(tmp_path, values, mode["row"], path)


def test_run_of_the_other_mode_fails(tmp_path):
    # a normal run has no ip1db_bypass rows
    normal, bypass = plots.COMPRESSION_MODES
    path = write_p1db_run(tmp_path, normal)
    with pytest.raises(TableError, match="0 rows ip1db_bypass at tt"):
        plots.compression_curves(tmp_path, plots.read_values(path), bypass["row"], path)


def test_missing_corner_fails(tmp_path):
    mode = plots.COMPRESSION_MODES[1]
    path = write_p1db_run(tmp_path, mode)
    for name in (tmp_path / "p1db" / "fast_cold").iterdir():
        name.unlink()
    with pytest.raises(MeasureError, match="fast_cold/p1db_levels.dat: file not found"):
        plots.compression_curves(tmp_path, plots.read_values(path), mode["row"], path)


def test_script_fails_without_bypass_run(tmp_path):
    # redraws nothing before failing
    write_records(tmp_path, GOOD_ROWS)
    write_values(tmp_path)
    missing = tmp_path / "elbal_bypass"
    done = subprocess.run(
        [sys.executable, "doc/plots.py", "--run", tmp_path, "--bypass-run", missing,
         "--records", tmp_path / "records.csv"],
        cwd=PROJECT_ROOT, capture_output=True, text=True,
    )
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert f"FAILED: {missing / 'values.csv'}: file not found" in done.stderr
    assert "wrote" not in done.stdout


# gain step
def test_step_reads_back(tmp_path):
    write_tables(tmp_path, steps=(14.0, 12.5, 13.0))
    curve = plots.step_curve(tmp_path)
    print(f"step {curve['step'].min():.3f} to {curve['step'].max():.3f} dB")
    assert curve["frequency"][[0, -1]] == pytest.approx([48e6, 860e6])
    assert np.all((curve["frequency"] >= 48e6) & (curve["frequency"] <= 860e6))
    inside = FREQUENCY[(FREQUENCY > 48e6) & (FREQUENCY < 860e6)]
    assert curve["frequency"].size == inside.size + 2
    assert curve["step"] == pytest.approx(step_db((14.0, 12.5, 13.0), curve["frequency"]), abs=0.01)
    assert curve["normal"] == pytest.approx(normal_gain_db(curve["frequency"]), abs=1e-6)
    assert curve["normal"] - curve["bypass"] == pytest.approx(curve["step"])
    assert list(curve["figures"].values()) == pytest.approx([14.0, 12.5, 13.0], abs=0.01)
    assert curve["spread"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("mode", ["normal", "bypass"])
@pytest.mark.parametrize("damage", ["no file", "missing column", "text field", "truncated row", "narrow sweep"])
def test_bad_step_table_fails(tmp_path, mode, damage):
    write_tables(tmp_path)
    path = tmp_path / f"step_{mode}.dat"
    message = path.name
    if damage == "no file":
        path.unlink()
    if damage == "missing column":
        write_wrdata(path, step_columns(10.0)[:-1])
    if damage == "text field":
        replace_line(path, 10, " 8.6e+08" + "  x" * 8)
    if damage == "truncated row":
        replace_line(path, 10, " 8.60000000e+08  5.0e-01")
    if damage == "narrow sweep":
        write_wrdata(path, step_columns(5.0, frequency=np.arange(50e6, 900e6, 5e6)))
        message = f"{mode}: .*does not cover the band"
    with pytest.raises(MeasureError, match=message):
        plots.step_curve(tmp_path)


def test_step_curves_of_every_corner(tmp_path):
    for offset, corner in enumerate(plots.CORNERS):
        folder = tmp_path / "step" / corner
        folder.mkdir(parents=True)
        write_tables(folder, steps=(12.5 + 0.5 * offset, 13.0, 13.5))
    curves = plots.step_curves(tmp_path)
    assert list(curves) == list(plots.CORNERS)
    assert curves["fast_cold"]["figures"][48e6] == pytest.approx(14.0, abs=0.01)
    out = tmp_path / "step.png"
    plots.plot_step(curves, "extracted core", out)
    assert out.stat().st_size > 0

    # a corner without tables fails
    (tmp_path / "step" / "slow_hot" / "step_bypass.dat").unlink()
    with pytest.raises(TableError, match="slow_hot/step_bypass.dat: file not found"):
        plots.step_curves(tmp_path)


def test_wide_pair_drawn_at_products():
    row = {"frequency_mhz": 400.0, "spacing_mhz": 200.0}
    assert plots.product_frequency(row, "iip2_sum_dbm") == 800.0
    assert plots.product_frequency(row, "iip2_diff_dbm") == 200.0
    assert plots.product_frequency(row, "iip3_dbm") == 400.0
    close = {"frequency_mhz": 860.0, "spacing_mhz": 1.0}
    assert plots.product_frequency(close, "iip2_sum_dbm") == 860.0
