"""Datasheet plot input tests."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doc import plots
from measure.errors import MeasureError, TableError
from measure.p1db import available_dbm
from synth import write_wrdata

PROJECT_ROOT = Path(__file__).resolve().parent.parent
HEADER = "corner,source,frequency_mhz,spacing_mhz,tone_dbm,iip3_dbm,iip2_sum_dbm,iip2_diff_dbm,status"
AMPLITUDES = np.array([0.01, 0.03, 0.1, 0.3, 1.0])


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


def write_sweep(folder, compression_db, gain_db=12.0, freq=500e6):
    index = np.arange(AMPLITUDES.size, dtype=float)
    write_wrdata(folder / "p1db_levels.dat",
                 [("index", index), ("index", index), ("amplitude", AMPLITUDES)])
    time = np.arange(0, 70e-9, 4e-12)
    phase = 2 * math.pi * freq * time + 0.4
    for level, (amplitude, compression) in enumerate(zip(AMPLITUDES, compression_db)):
        half = amplitude * 10 ** ((gain_db + compression) / 20) / 2 * np.sin(phase)
        write_wrdata(folder / f"p1db_{level}.dat", [
            ("time", time), ("in", amplitude * np.sin(phase)),
            ("outp", 1.2 + half), ("outn", 1.2 - half),
        ])


def test_compression_curve(tmp_path):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    curve = plots.compression_curve(tmp_path)
    power = [available_dbm(amplitude) for amplitude in AMPLITUDES]
    assert curve["p1db"] == pytest.approx(power[2] + 0.5 * (power[3] - power[2]), abs=1e-3)
    assert curve["gain"] == pytest.approx(12.0, abs=1e-3)
    assert curve["levels"] == pytest.approx(power)
    compression = curve["output"] - plots.small_signal_dbv(curve, curve["levels"])
    assert compression == pytest.approx([0.0, -0.2, -0.6, -1.4, -3.0], abs=1e-3)


@pytest.mark.parametrize("damage", ["never compressed", "missing level"])
def test_bad_sweep_fails(tmp_path, damage):
    write_sweep(tmp_path, [0.0, -0.1, -0.3, -0.6, -0.9 if damage == "never compressed" else -3.0])
    if damage == "missing level":
        (tmp_path / "p1db_3.dat").unlink()
    with pytest.raises(MeasureError):
        plots.compression_curve(tmp_path)


@pytest.mark.parametrize("shift, passes", [(0.004, True), (0.05, False)])
def test_curves_agree_with_run(tmp_path, shift, passes):
    power = [available_dbm(amplitude) for amplitude in AMPLITUDES]
    expected = power[2] + 0.5 * (power[3] - power[2])
    extra = []
    for corner in plots.CORNERS:
        folder = tmp_path / "p1db" / corner
        folder.mkdir(parents=True)
        write_sweep(folder, [0.0, -0.2, -0.6, -1.4, -3.0])
        signoff = expected + (shift if corner == "slow_cold" else 0.0)
        extra.append(f"ip1db,{corner},{signoff:.6g},dBm,configured")
    values = plots.read_values(write_values(tmp_path, extra=extra))
    if passes:
        curves = plots.compression_curves(tmp_path, values, tmp_path / "values.csv")
        assert list(curves) == list(plots.CORNERS)
    else:
        with pytest.raises(MeasureError, match="P1dB at slow_cold"):
            plots.compression_curves(tmp_path, values, tmp_path / "values.csv")


def test_wide_pair_drawn_at_products():
    row = {"frequency_mhz": 400.0, "spacing_mhz": 200.0}
    assert plots.product_frequency(row, "iip2_sum_dbm") == 800.0
    assert plots.product_frequency(row, "iip2_diff_dbm") == 200.0
    assert plots.product_frequency(row, "iip3_dbm") == 400.0
    close = {"frequency_mhz": 860.0, "spacing_mhz": 1.0}
    assert plots.product_frequency(close, "iip2_sum_dbm") == 860.0
