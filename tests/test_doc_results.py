"""Results table tests."""

import pytest

from doc import results
from measure.errors import MeasureError

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,configured" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def full_run():
    rows = []
    for row, *_ in results.ROWS + results.OWN_ROWS:
        if row == "power":
            rows.append((row, "tt", 20.9))
            continue
        for index, corner in enumerate(CORNERS):
            if row in ("gain_imbalance", "phase_imbalance"):
                rows += [(row, f"{corner} sample {sample}", 0.1 * sample + index) for sample in (1, 2, 3)]
            elif row in ("pad_ring", "mf_loop_gain"):
                rows += [(row, f"{corner} rs={rs}", 0.001 * index + rs * 1e-5) for rs in (50, 75, 100)]
            elif row == "pad_re_yin":
                rows += [(row, f"{corner} lbond={lbond}", 0.07 - 0.06 * (lbond == "3n") + 0.001 * index)
                         for lbond in ("1n", "3n")]
            elif row == "stability":
                rows += [(row, f"{corner} rs={rs}", 0.001 * index + rs * 1e-5) for rs in (50, 75, 100)]
            else:
                rows.append((row, corner, 10.0 + index))
    return rows


def test_min_typ_max(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", full_run()))
    lines = {line[0]: line for line in results.table_rows(values)}
    gain = lines["Differential voltage gain"]
    assert gain[2:5] == ("10.00", "10.00", "13.00")
    imbalance = lines["Gain imbalance"]
    # typical is the median of the tt samples 0.1, 0.2, 0.3
    assert imbalance[2:5] == ("0.10", "0.20", "3.30")
    assert lines["Supply power"][2:5] == ("", "20.90", "")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    rows = [("gain", corner, value) for corner, value in zip(CORNERS, (17.6, 16.5, 18.8, 18.4)[::order])]
    values = results.read_values(write_values(tmp_path / "values.csv", rows))
    figures = results.summary(values["gain"], "gain")
    assert figures["min"] == 16.5
    assert figures["max"] == 18.8
    assert figures["min_where"] == ("slow_hot" if order == 1 else "slow_cold")


def test_missing_row_fails(tmp_path):
    rows = [row for row in full_run() if row[0] != "model_gain"]
    values = results.read_values(write_values(tmp_path / "values.csv", rows))
    with pytest.raises(results.ResultsError, match="model_gain"):
        results.table_rows(values)


def test_missing_corner_fails(tmp_path):
    rows = [row for row in full_run() if not (row[0] == "nf" and row[1] == "fast_cold")]
    values = results.read_values(write_values(tmp_path / "values.csv", rows))
    with pytest.raises(results.ResultsError, match="nf"):
        results.table_rows(values)


@pytest.mark.parametrize("damage", ["text value", "unknown corner", "no file", "bad header"])
def test_garbled_values_fail(tmp_path, damage):
    path = write_values(tmp_path / "values.csv", full_run())
    text = path.read_text()
    if damage == "text value":
        path.write_text(text.replace("gain,tt,10.0", "gain,tt,n/a", 1))
    if damage == "unknown corner":
        path.write_text(text.replace("gain,tt,10.0", "gain,nokit_corner,10.0", 1))
    if damage == "no file":
        path.unlink()
    if damage == "bad header":
        path.write_text(text.replace("row,where,value", "name,corner,figure", 1))
    with pytest.raises(MeasureError):
        results.read_values(path)


def test_readme_block():
    block = "| a |"
    text = f"intro\n{results.START}\nold\n{results.END}\nrest\n"
    assert results.replace_block(text, block) == f"intro\n{results.START}\n| a |\n{results.END}\nrest\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers", block)


def test_own_rows(tmp_path):
    values = results.read_values(write_values(tmp_path / "values.csv", full_run()))
    lines = {line[0]: line for line in results.table_rows(values, results.OWN_ROWS)}
    # least real part: 3 nH at tt, greatest: 1 nH at fast_cold
    assert lines["Least real part of Yin"][2:5] == ("0.0100", "0.0400", "0.0730")
    assert lines["Return ratio of the MF and CN2 loops"][2:5] == ("0.001", "0.001", "0.004")


def test_missing_own_row_fails(tmp_path):
    rows = [row for row in full_run() if row[0] != "pad_s11"]
    values = results.read_values(write_values(tmp_path / "values.csv", rows))
    results.table_rows(values)
    with pytest.raises(results.ResultsError, match="pad_s11"):
        results.table_rows(values, results.OWN_ROWS)


def test_own_block_markers():
    text = f"{results.START}\nx\n{results.END}\n{results.OWN_START}\nold\n{results.OWN_END}\n"
    done = results.replace_block(text, "| b |", results.OWN_START, results.OWN_END)
    assert done == f"{results.START}\nx\n{results.END}\n{results.OWN_START}\n| b |\n{results.OWN_END}\n"


def bypass_run():
    rows = []
    for row, *_ in results.BYPASS_ROWS:
        for index, corner in enumerate(CORNERS):
            if row in ("gain_imbalance_bypass", "phase_imbalance_bypass"):
                rows += [(row, f"{corner} sample {sample}", 0.2 * sample + index) for sample in (1, 2, 3)]
            else:
                rows.append((row, corner, 5.0 + index))
    return rows


def test_bypass_rows(tmp_path):
    values = results.read_values(write_values(tmp_path / "bypass.csv", bypass_run()))
    lines = {line[0]: line for line in results.table_rows(values, results.BYPASS_ROWS)}
    assert lines["Gain step at 500 MHz"][2:5] == ("5.00", "5.00", "8.00")
    assert lines["Gain imbalance"][2:5] == ("0.20", "0.40", "3.60")


def test_missing_bypass_row_fails(tmp_path):
    rows = [row for row in bypass_run() if row[0] != "mode_change"]
    values = results.read_values(write_values(tmp_path / "bypass.csv", rows))
    with pytest.raises(results.ResultsError, match="mode_change"):
        results.table_rows(values, results.BYPASS_ROWS)


@pytest.mark.parametrize("order", [1, -1])
def test_modes_take_the_worst_end(tmp_path, order):
    normal = results.read_values(write_values(tmp_path / "normal.csv", full_run()))
    rows = [row for row in bypass_run() if row[0] not in ("ip1db_bypass", "nf_bypass")]
    rows += [("ip1db_bypass", corner, value) for corner, value in zip(CORNERS, (6.5, 5.2, 7.1, 6.0)[::order])]
    rows += [("nf_bypass", corner, value) for corner, value in zip(CORNERS, (13.1, 14.2, 12.8, 13.5)[::order])]
    bypass = results.read_values(write_values(tmp_path / "bypass.csv", rows))
    lines = {line[0]: line for line in results.mode_rows(normal, bypass)}
    compression = lines["Input 1 dB compression point at 500 MHz"]
    assert compression[3:5] == (f"{(6.5, 6.0)[order < 0]:.2f}", "5.20")
    noise = lines["Noise figure, largest from 48 to 860 MHz"]
    assert noise[4] == "14.20"
    assert noise[1:3] == ("10.00", "13.00")


def test_modes_need_both_runs(tmp_path):
    normal = results.read_values(write_values(tmp_path / "normal.csv", full_run()))
    with pytest.raises(results.ResultsError, match="nf_bypass"):
        results.mode_rows(normal, {})
