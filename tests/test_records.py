"""Two-tone record tests."""

import csv

import pytest

from measure.p1db import available_dbm
from measure.twotone import Line, TwoTone
from model import records


def result(im2_diff_volts=1e-3):
    fundamentals = [Line("f1", 499.5e6, 0.2, 1e-9), Line("f2", 500.5e6, 0.2, 1e-9)]
    products = {
        "im3_low": Line("im3_low", 498.5e6, 2e-4, 1e-9),
        "im3_high": Line("im3_high", 501.5e6, 1e-4, 1e-9),
        "im2_sum": Line("im2_sum", 1000e6, 1e-3, 1e-9),
        "im2_diff": Line("im2_diff", 1e6, im2_diff_volts, 1e-7),
    }
    return TwoTone(-25.0, (0.02, 0.02), fundamentals, products)


@pytest.mark.parametrize("mhz", records.FREQUENCIES_MHZ)
def test_frequency_plan(mhz):
    f1, f2 = records.tones(mhz)
    assert f2 - f1 == pytest.approx(1e6)
    assert (f1 + f2) / 2 == pytest.approx(mhz * 1e6)
    for frequency in (f1, f2):
        periods = frequency * records.WINDOW_S
        assert periods == pytest.approx(round(periods), abs=1e-6)


def test_source_amplitude():
    assert available_dbm(records.source_amplitude(-25.0)) == pytest.approx(-25.0, abs=1e-9)


def test_model_deck():
    deck = records.model_deck("slow_cold", 860, 3.0, -40.0, "card.spice", "/abs/elbal.osdi", "t.dat", "reltol=1e-4")
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[lines.index(".control") + 1] == "pre_osdi /abs/elbal.osdi"
    assert "set num_threads=1" in lines
    assert "vdd vsup 0 3.0" in lines and ".temp -40.0" in lines
    step = float(next(line for line in lines if line.startswith("tran ")).split()[1])
    assert step <= 1 / (100 * 860.5e6)


def test_floor_gives_status_not_figure():
    lost = records.row("tt", "model", 500, result(im2_diff_volts=5e-7))
    assert lost["status"] == "im2_diff in the floor"
    assert "iip2_diff_dbm" not in lost
    assert lost["iip3_dbm"] == pytest.approx(-25.0 + 60.0 / 2)
    assert records.row("tt", "model", 500, result())["status"] == "ok"


def test_write_records(tmp_path):
    path = tmp_path / "records.csv"
    rows = [records.row("tt", "model", 500, result()),
            records.row("fast_cold", "model", 48, reason="model fit failed")]
    records.write_records(path, rows, header="First line.\nSecond line.")
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# First line.", "# Second line."]
    found = list(csv.DictReader(lines[2:]))
    assert tuple(found[0]) == records.COLUMNS
    assert found[0]["iip3_dbm"] == "5.00" and found[0]["status"] == "ok"
    assert found[1]["iip3_dbm"] == "" and found[1]["status"] == "model fit failed"


def test_wide_pair_in_band():
    f1, f2 = records.tones(*records.WIDE_PAIR)
    assert (f1, f2) == (300e6, 500e6)
    for product in (f1 + f2, f2 - f1, 2 * f1 - f2, 2 * f2 - f1):
        assert 48e6 <= product <= 860e6


def test_check_command_has_own_folder():
    folders = set()
    for corner, mhz, spacing in records.CHECKS:
        command, folder = records.check_command(corner, mhz, spacing)
        assert command[command.index("--out") + 1] not in folders
        folders.add(command[command.index("--out") + 1])
        assert f"fc={mhz}e6" in command and f"spacing={spacing}e6" in command
        assert folder.parts[-2:] == ("spec", "twotone")


def test_run_folder(tmp_path):
    (tmp_path / "tt_fc_500000000.0_spacing_1000000.0").mkdir()
    assert records.run_folder(tmp_path, "tt").name.startswith("tt_fc_")
    with pytest.raises(records.MeasureError, match="0 run folders"):
        records.run_folder(tmp_path, "fast_cold")
    (tmp_path / "tt_fc_860").mkdir()
    with pytest.raises(records.MeasureError, match="2 run folders"):
        records.run_folder(tmp_path, "tt")
