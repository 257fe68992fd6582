"""Compression point tests."""

import math

import numpy as np
import pytest

from measure import p1db, p1db_bench
from measure.errors import MeasureError
from measure.p1db import (NotBracketed, available_dbm, measure_stairs, measure_sweep, settled_point,
                          source_amplitude)
from measure.table import read_table
from synth import figures, replace_line, write_wrdata

FREQ = 500e6
OMEGA = 2 * math.pi * FREQ
AMPLITUDES = np.array([0.01, 0.03, 0.1, 0.3, 1.0])
GAIN = 4.0
POINT_DBM = -3.3
HOLD = 200e-9
STEP = 1 / FREQ / 64
COMPRESSION = -1.0


def cubic_for(point_dbm):
    """Third-order coefficient whose differential fundamental is 1 dB down at point_dbm."""
    return (1 - 10 ** (COMPRESSION / 20)) / (0.75 * source_amplitude(point_dbm) ** 2)


# Quick sweep records, one per level

def write_level(folder, index, output, dc=1.2):
    # balanced halves, third harmonic
    time = np.arange(0, 70e-9, 4e-12)
    phase = 2 * math.pi * FREQ * time + 0.4
    half = output / 2 * np.sin(phase) + 0.1 * output * np.sin(3 * phase)
    return write_wrdata(folder / f"p1db_{index}.dat", [
        ("time", time), ("in", 0.01 * np.sin(phase)), ("outp", dc + half), ("outn", dc - half),
    ])


def write_sweep(folder, compression_db, gain_db=12.0, amplitudes=AMPLITUDES):
    index = np.arange(amplitudes.size, dtype=float)
    write_wrdata(folder / "p1db_levels.dat",
                 [("index", index), ("index", index), ("amplitude", amplitudes)])
    for level, (amplitude, compression) in enumerate(zip(amplitudes, compression_db)):
        write_level(folder, level, amplitude * 10 ** ((gain_db + compression) / 20))


def sweep_records(folder):
    return [read_table(folder / f"p1db_{index}.dat") for index in range(AMPLITUDES.size)]


def levels_dbm():
    return [available_dbm(amplitude) for amplitude in AMPLITUDES]


# Staircase records: a cubic limiter whose halves compress differently

def plan(levels, hold=HOLD, small_hold=100e-9):
    amplitudes = [source_amplitude(-40)] + [source_amplitude(level) for level in levels]
    stops = np.cumsum([small_hold] + [hold] * len(levels))
    starts = np.concatenate(([0.0], stops[:-1]))
    return list(zip(amplitudes, starts, stops))


def write_stairs(folder, levels, run=1, point_dbm=POINT_DBM, outp_share=3.0, tau=20e-9, mean_step=0.1,
                 gain_drift=0.0, dips=(), margins=True, rows=None, stop=None):
    """Plan and record of one run.

    The mean of in steps by mean_step a level and settles with tau. gain_drift (dB/s) tilts the
    gain of each level from its start. outp carries outp_share times the differential third-order
    term and outn the rest. Each dip is (device, time, value) and sets that margin at time.
    """
    rows = rows or plan(levels)
    cubic = cubic_for(point_dbm)
    end = rows[-1][2] if stop is None else stop
    time = np.arange(0, end + STEP / 2, STEP)
    amplitude = np.zeros_like(time)
    mean = np.full_like(time, 0.88)
    tilt = np.ones_like(time)
    for index, (value, start, _) in enumerate(rows):
        inside = time >= start
        amplitude[inside] = value
        target = 0.88 + mean_step * index
        before = 0.88 + mean_step * max(index - 1, 0)
        mean[inside] = target + (before - target) * np.exp(-(time[inside] - start) / tau)
        if index > 0:
            tilt[inside] = 10 ** (gain_drift * (time[inside] - start) / 20)
    tone = amplitude * np.sin(OMEGA * time)
    outp = 1.2 + GAIN / 2 * tilt * (tone - outp_share * cubic * tone ** 3)
    outn = 1.2 - GAIN / 2 * tilt * (tone - (2 - outp_share) * cubic * tone ** 3)
    columns = [("time", time), ("in", mean + 0.5 * tone), ("outp", outp), ("outn", outn)]
    if margins:
        for offset, device in enumerate(p1db.DEVICES):
            margin = 0.3 + 0.1 * offset - 0.2 * amplitude * (1 + np.sin(OMEGA * time)) / 2
            for name, at, value in dips:
                if name == device:
                    margin[np.argmin(abs(time - at))] = value
            columns.append((f"margin_{device}", margin))
    plan_name, record_name = p1db.stairs_names(run)
    p1db_bench.write_plan(folder / plan_name, rows, margins)
    return write_wrdata(folder / record_name, columns)


def stairs_run(folder, levels, run=1, **options):
    write_stairs(folder, levels, run=run, **options)
    return measure_stairs(*p1db.read_stairs(folder, run), run=run)


def expected_half(share, point_dbm=POINT_DBM):
    """Compression of one half at the differential 1 dB point."""
    return 20 * math.log10(1 - share * (1 - 10 ** (COMPRESSION / 20)))


def test_available_power():
    # 1 V peak behind 75 ohm: 1/600 W
    assert available_dbm(1.0) == pytest.approx(10 * math.log10(1000 / 600), abs=1e-9)
    assert available_dbm(source_amplitude(-3.3)) == pytest.approx(-3.3, abs=1e-12)


# quick sweep
def test_sweep_known_point(tmp_path):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    rough, gain, notes = measure_sweep(AMPLITUDES, sweep_records(tmp_path))
    power = levels_dbm()
    assert rough == pytest.approx(power[2] + 0.5 * (power[3] - power[2]), abs=1e-3)
    assert gain == pytest.approx(12.0, abs=1e-3)
    assert len(notes) == AMPLITUDES.size


def test_sweep_first_crossing_counts(tmp_path):
    # dips, recovers, compresses
    write_sweep(tmp_path, [0.0, -2.0, -0.5, -3.0, -4.0])
    rough, _, _ = measure_sweep(AMPLITUDES, sweep_records(tmp_path))
    power = levels_dbm()
    assert rough == pytest.approx(power[0] + 0.5 * (power[1] - power[0]), abs=1e-3)


def test_sweep_never_compressed(tmp_path):
    write_sweep(tmp_path, [0.0, 0.1, -0.3, -0.6, -0.9])
    with pytest.raises(MeasureError, match="never reaches"):
        measure_sweep(AMPLITUDES, sweep_records(tmp_path))


def test_too_few_levels(tmp_path):
    records = [read_table(write_level(tmp_path, index, 1.0)) for index in range(2)]
    with pytest.raises(MeasureError, match="at least 3"):
        measure_sweep(AMPLITUDES[:2], records)


# settled staircase
@pytest.mark.parametrize("point", [-3.3, -4.2])
def test_soft_limiter_reads_back(tmp_path, run_measure, point):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    write_stairs(tmp_path, [-4.5, -3.0], point_dbm=point)
    done = run_measure("p1db", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    found = figures(done.stdout)
    assert found["ip1db_dbm"] == pytest.approx(point, abs=0.1)
    assert found["gain_ss_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert found["outp_compression_db"] == pytest.approx(expected_half(3.0), abs=0.15)
    assert found["outn_compression_db"] == pytest.approx(expected_half(-1.0), abs=0.15)
    assert found["outp_compression_db"] < -3 and found["outn_compression_db"] > 0.5
    assert "mean of in" in done.stdout


def test_outputs_swapped(tmp_path):
    levels = stairs_run(tmp_path, [-4.5, -3.0], outp_share=-1.0)
    found = settled_point([levels]).figures
    assert found["outp_compression_db"] == pytest.approx(expected_half(-1.0), abs=0.15)
    assert found["outn_compression_db"] == pytest.approx(expected_half(3.0), abs=0.15)
    assert found["ip1db_dbm"] == pytest.approx(POINT_DBM, abs=0.1)


def test_mean_of_in_per_level(tmp_path):
    levels = stairs_run(tmp_path, [-4.5, -3.0, -1.5], mean_step=0.2)
    assert [level.mean for level in levels] == pytest.approx([0.88, 1.08, 1.28, 1.48], abs=1e-4)
    assert all(level.settled for level in levels)


@pytest.mark.parametrize("point, nearest", [(-3.3, 2), (-4.2, 1)])
def test_margins_at_nearest_level(tmp_path, point, nearest):
    levels = stairs_run(tmp_path, [-4.5, -3.0], point_dbm=point)
    found = settled_point([levels]).figures
    amplitude = levels[nearest].amplitude
    for offset, device in enumerate(p1db.DEVICES):
        assert found[f"margin_{device}_v"] == pytest.approx(0.3 + 0.1 * offset - 0.2 * amplitude, abs=1e-4)
    assert found["mean_in_v"] == pytest.approx(0.88 + 0.1 * nearest, abs=1e-4)


@pytest.mark.parametrize("window", [0, 1])
def test_margin_least_in_either_window(tmp_path, window):
    rows = plan([-4.5, -3.0])
    stop = rows[2][2]
    at = stop - (2 - window - 0.5) * p1db.WINDOW_CYCLES / FREQ
    levels = stairs_run(tmp_path, [-4.5, -3.0], dips=[("msink", at, -0.25), ("ma", stop - 150e-9, -0.5)])
    least = levels[2].margins
    base = 0.3 - 0.2 * levels[2].amplitude
    assert least["msink"] == pytest.approx(-0.25, abs=1e-9)
    assert least["ma"] == pytest.approx(base, abs=2e-3)
    assert least["mcg"] == pytest.approx(base + 0.2, abs=2e-3)


@pytest.mark.parametrize("mean_step", [0.1, -0.1])
def test_drifting_mean_gives_no_figure(tmp_path, run_measure, mean_step):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    write_stairs(tmp_path, [-4.5, -3.0], tau=1e-6, mean_step=mean_step)
    done = run_measure("p1db", "--dir", tmp_path)
    assert done.returncode == 1
    assert "has not settled" in done.stderr
    assert figures(done.stdout) == {}


@pytest.mark.parametrize("drift", [5e5, -5e5])
def test_drifting_gain_gives_no_figure(tmp_path, drift):
    # 0.02 dB between windows 40 ns apart
    levels = stairs_run(tmp_path, [-4.5, -2.5], gain_drift=drift)
    assert not levels[1].settled
    with pytest.raises(MeasureError, match="has not settled"):
        settled_point([levels])


@pytest.mark.parametrize("drifting, blocks", [(2, True), (3, False)])
def test_only_levels_used_must_settle(tmp_path, drifting, blocks):
    # levels 1 and 2 bracket the point, level 3 lies past it
    levels = stairs_run(tmp_path, [-4.5, -3.0, -1.0])
    first = levels[drifting].gains[0]
    levels[drifting].gains = (first, first + 0.5)
    if blocks:
        with pytest.raises(MeasureError, match="run 1 level 2 .* has not settled"):
            settled_point([levels])
    else:
        assert settled_point([levels]).figures["ip1db_dbm"] == pytest.approx(POINT_DBM, abs=0.1)


@pytest.mark.parametrize("levels, direction", [([-7.0, -5.5], "up"), ([-2.0, -0.5], "down")])
def test_not_bracketed(tmp_path, levels, direction):
    run = stairs_run(tmp_path, levels)
    with pytest.raises(NotBracketed) as caught:
        settled_point([run])
    assert caught.value.direction == direction


def test_runs_combine(tmp_path):
    # first run below the point, second above it
    first = stairs_run(tmp_path, [-6.0, -4.5])
    second = stairs_run(tmp_path, [-2.5], run=2)
    found = settled_point([first, second]).figures
    assert found["ip1db_dbm"] == pytest.approx(POINT_DBM, abs=0.15)


def test_extracted_record_has_no_margins(tmp_path, run_measure):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    write_stairs(tmp_path, [-4.5, -3.0], margins=False)
    done = run_measure("p1db", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "no Vds - Vdsat margins" in done.stdout
    found = figures(done.stdout)
    assert "margin_ma_v" not in found
    assert found["ip1db_dbm"] == pytest.approx(POINT_DBM, abs=0.1)


@pytest.mark.parametrize("damage", ["no plan", "no record", "no sweep", "missing column", "missing margin",
                                    "truncated row", "text field", "short level", "short record"])
def test_bad_input_fails(tmp_path, run_measure, damage):
    write_sweep(tmp_path, [0.0, -0.2, -0.6, -1.4, -3.0])
    options = {}
    if damage == "short level":
        options["rows"] = plan([-4.5, -3.0], hold=60e-9)
    if damage == "short record":
        options["stop"] = plan([-4.5, -3.0])[-1][2] - 30e-9
    record = write_stairs(tmp_path, [-4.5, -3.0], **options)
    plan_name, _ = p1db.stairs_names(1)
    if damage == "no plan":
        (tmp_path / plan_name).unlink()
    if damage == "no record":
        record.unlink()
    if damage == "no sweep":
        (tmp_path / "p1db_levels.dat").unlink()
    if damage == "missing column":
        table = read_table(record)
        write_wrdata(record, [(name, table[name]) for name in table if name != "in"])
    if damage == "missing margin":
        table = read_table(record)
        write_wrdata(record, [(name, table[name]) for name in table if name != "margin_mcg"])
    if damage == "truncated row":
        replace_line(record, 100, " 3.96000000e-10  1.0")
    if damage == "text field":
        replace_line(record, 100, " 3.96000000e-10  1.0  1.2  1.2  one  0.3  0.3")
    done = run_measure("p1db", "--dir", tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "FAILED" in done.stderr
    assert figures(done.stdout) == {}


def test_short_level_raises(tmp_path):
    write_stairs(tmp_path, [-4.5, -3.0], rows=plan([-4.5, -3.0], hold=60e-9))
    with pytest.raises(MeasureError, match="shorter than its 2 windows"):
        measure_stairs(*p1db.read_stairs(tmp_path, 1))


def test_garbled_plan_raises(tmp_path):
    write_stairs(tmp_path, [-4.5, -3.0])
    plan_name, _ = p1db.stairs_names(1)
    replace_line(tmp_path / plan_name, 3, " 2.0  0.5  1.0e-7  3.0e-7  1.0")
    with pytest.raises(MeasureError, match="numbered"):
        measure_stairs(*p1db.read_stairs(tmp_path, 1))


# bench: netlist, decks and the search
SCHEMATIC = """* cells
.subckt elbal_cg in dcg vg_cg vb_sink vss
XMCG[1] dcg vg_cg in vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1
XMCG[2] dcg vg_cg in vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1
XMSINK[1] in vb_sink nsink vss sg13_hv_nmos w=75u l=0.45u ng=8 m=1
XMSINK[2] in vb_sink nsink vss sg13_hv_nmos w=75u l=0.45u ng=8 m=1
.ends elbal_cg

.subckt elbal_casc dcg x dbld vb_cas vb_casn outp outn vdd vss
XMA[1] outp vb_cas dcg vss sg13_hv_nmos w=64u l=0.6u ng=4 m=1
XMA[2] outp vb_cas dcg vss sg13_hv_nmos w=64u l=0.6u ng=4 m=1
.ends elbal_casc

.subckt elbal in outp outn iref byp vdd vss
xcg in dcg vg_cg vb_sink vss elbal_cg
xcasc dcg x dbld vb_cas vb_casn outp outn vdd vss elbal_casc
.ends elbal
"""

EXTRACTED = """* extracted core
.subckt elbal in outp outn iref byp vdd vss
X3 dcg vg_cg in vss sg13_hv_nmos ad=0.85p pd=5.68u w=68u l=0.45u
X7 outp vb_cas dcg vss sg13_hv_nmos w=64u l=0.6u
.ends elbal
"""


def test_probed_netlist_renames_first_devices():
    text, probes = p1db_bench.probed_netlist(SCHEMATIC)
    assert probes == {"ma": "n.xdut.xcasc.xma_1.nsg13_hv_nmos",
                      "msink": "n.xdut.xcg.xmsink_1.nsg13_hv_nmos",
                      "mcg": "n.xdut.xcg.xmcg_1.nsg13_hv_nmos"}
    for name in ("XMA_1 ", "XMSINK_1 ", "XMCG_1 ", "XMA[2] ", "XMSINK[2] ", "XMCG[2] "):
        assert text.count(name) == 1
    assert "[1]" not in text


def test_extracted_netlist_has_no_probes():
    text, probes = p1db_bench.probed_netlist(EXTRACTED)
    assert probes is None
    assert text == EXTRACTED
    with pytest.raises(MeasureError, match="no subcircuit elbal"):
        p1db_bench.probed_netlist(SCHEMATIC.replace(".subckt elbal in", ".subckt core in"))


MERGEABLE = """* cells
.subckt leaf a b c vss
XM[1] a b c vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1
XM[2] a b c vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1
XM[3] a b c vss sg13_hv_nmos
+ w=68u l=0.45u ng=8 m=2
XN c b a vss sg13_hv_nmos w=68u l=0.45u ng=8
XW a b c vss sg13_hv_nmos w=60u l=0.45u ng=8
XR[1] a c vss rppd w=2u l=6u m=1 b=0
XR[2] a c vss rppd w=2u l=6u m=1 b=0
.ends leaf
.subckt top a b c vss
X1 a b c vss sg13_hv_pmos w=20u l=0.45u
X2 a b c vss sg13_hv_pmos w=20u l=0.45u
X3 a b c vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1
x4 a b c vss leaf
x5 a b c vss leaf
.ends top
"""


def test_merge_parallel():
    text, before, after = p1db_bench.merge_parallel(MERGEABLE)
    print(text)
    assert (before, after) == (8, 5)
    lines = text.splitlines()
    assert "XM[1] a b c vss sg13_hv_nmos w=68u l=0.45u ng=8 m=4" in lines
    assert "X1 a b c vss sg13_hv_pmos w=20u l=0.45u m=2" in lines
    # swapped terminals, other sizes, other subcircuits and resistors stay apart
    assert "XN c b a vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1" in lines
    assert "XW a b c vss sg13_hv_nmos w=60u l=0.45u ng=8 m=1" in lines
    assert "X3 a b c vss sg13_hv_nmos w=68u l=0.45u ng=8 m=1" in lines
    assert sum(line.startswith("XR[") for line in lines) == 2
    assert "x4 a b c vss leaf" in lines and "x5 a b c vss leaf" in lines
    assert not any(line.startswith(("XM[2]", "XM[3]", "X2 ", "+")) for line in lines)


def test_merged_schematic_keeps_probes():
    text, before, after = p1db_bench.merge_parallel(SCHEMATIC)
    assert (before, after) == (6, 3)
    probed, probes = p1db_bench.probed_netlist(text)
    assert "XMA_1 outp vb_cas dcg vss sg13_hv_nmos w=64u l=0.6u ng=4 m=2" in probed.splitlines()
    assert set(probes) == set(p1db.DEVICES)


def test_sweep_deck():
    text = p1db_bench.sweep_deck("/run/header.spice", "/run/cells.spice", 3, 0.25)
    for line in ('.include "/run/header.spice"', '.include "/run/cells.spice"', "vbyp bypsrc 0 {bypass * vdd}",
                 "rbyp bypsrc byp 100", "cboard sig in 1n", "xdut in outp outn iref byp vddi 0 elbal",
                 "vs src 0 dc 0 sin(0 0.25 500meg 0)", "wrdata p1db_3.dat in outp outn"):
        assert line in text
    assert text.startswith("* ")
    assert len(p1db_bench.SWEEP_DBM) >= p1db.MIN_LEVELS


def test_stairs_deck_steps_at_whole_periods():
    rows = p1db_bench.staircase([-4.0, -2.5])
    assert [available_dbm(amplitude) for amplitude, _, _ in rows] == pytest.approx([-40, -4.0, -2.5])
    assert rows[1][2] - rows[1][1] == pytest.approx(p1db_bench.HOLD, abs=1 / FREQ)
    text = p1db_bench.stairs_deck("/run/header.spice", "/run/cells.spice", 1, rows,
                                  {"ma": "n.xdut.xcasc.xma_1.nsg13_hv_nmos"})
    assert "vbyp bypsrc 0 {bypass * vdd}" in text and "rbyp bypsrc byp 100" in text
    assert "let margin_ma = @n.xdut.xcasc.xma_1.nsg13_hv_nmos[vds] - @n.xdut.xcasc.xma_1.nsg13_hv_nmos[vdss]" in text

    # the series sources add up to each level from its start
    steps = [line.split() for line in text.splitlines() if line.startswith("vs")]
    assert len(steps) == len(rows)
    total = 0.0
    for words, (amplitude, start, _) in zip(steps, rows):
        total += float(words[6])
        assert total == pytest.approx(amplitude, rel=1e-8)
        assert float(words[8]) == pytest.approx(start, abs=1e-15)
        assert (start * FREQ) == pytest.approx(round(start * FREQ), abs=1e-9)
    assert steps[0][1] == "src" and steps[-1][2] == "0"


def fake_level(dbm, compression):
    return p1db.Level(run=1, index=1, amplitude=source_amplitude(dbm), dbm=dbm, means=(0.9, 0.9),
                      gains=(10.0, 10.0), gain=10.0, outp_gain=4.0, outn_gain=4.0, margins=None,
                      compression=compression)


@pytest.mark.parametrize("levels, direction, expected", [
    ([(-6.0, -0.3), (-4.5, -0.8)], "up", -4.5 + 0.6 + 0.5),
    ([(-6.0, -0.5), (-4.5, -0.55)], "up", -4.5 + 2.0),
    ([(-6.0, -0.1), (-4.5, -0.98)], "up", -4.5 + 0.02 / (0.88 / 1.5) + 0.5),
    ([(5.0, -1.6), (6.5, -2.5)], "down", 5.0 - 1.0 - 0.5),
    ([(5.0, -3.0), (6.5, -5.0)], "down", 5.0 - 2.0),
])
def test_next_level(levels, direction, expected):
    found = p1db_bench.next_level([fake_level(*level) for level in levels], direction)
    assert found == pytest.approx(expected, abs=1e-3)


def compression_curve(level, point):
    return -10 * math.log10(1 + (10 ** 0.1 - 1) * 10 ** ((level - point) / 10))


# The bench's levels are 2 dB apart, where linear interpolation of a cubic reads up to 0.12 dB low.
BENCH_TOLERANCE_DB = 0.15


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    """The bench on synthetic runs: the sweep crosses at rough, the staircases at point."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(p1db_bench, "HOLD", HOLD)
    decks = []

    def start(rough, point, tau=20e-9):
        def run(where, name, text, tables):
            decks.append(name)
            number = int(name.rsplit("_", 1)[1])
            if name.startswith("p1db_sweep_"):
                level = p1db_bench.SWEEP_DBM[number]
                amplitude = source_amplitude(level)
                write_level(where, number, amplitude * 10 ** ((12.0 + compression_curve(level, rough)) / 20))
            else:
                run_number = number
                table = read_table(where / p1db.stairs_names(run_number)[0])
                rows = list(zip(table["amplitude"], table["start"], table["stop"]))
                write_stairs(where, [], run=run_number, rows=rows, point_dbm=point, tau=tau)
            return 1.0

        monkeypatch.setattr(p1db_bench, "run_ngspice", run)
        return decks

    return start


def test_bench_first_run_brackets(fake_bench, capsys):
    decks = fake_bench(rough=-2.9, point=-3.5)
    assert p1db_bench.main([]) == 0
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["ip1db_dbm"] == pytest.approx(-3.5, abs=BENCH_TOLERANCE_DB)
    assert figures(out)["ip1db_sweep_dbm"] == pytest.approx(-2.9, abs=0.3)
    # the sweep stops at 0 dBm, the first level past 1 dB
    assert decks == [f"p1db_sweep_{index}" for index in range(5)] + ["p1db_stairs_1"]
    assert "margin_mcg_v" in figures(out)


def test_bench_shifts_down(fake_bench, capsys):
    decks = fake_bench(rough=9.2, point=5.9)
    assert p1db_bench.main([]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "not bracketed" in out
    assert len(decks) == len(p1db_bench.SWEEP_DBM) + 3
    assert figures(out)["ip1db_dbm"] == pytest.approx(5.9, abs=BENCH_TOLERANCE_DB)


def test_bench_placed_by_below(fake_bench, capsys):
    decks = fake_bench(rough=9.2, point=5.9)
    assert p1db_bench.main(["--below", "3"]) == 0
    assert decks[-1] == "p1db_stairs_1"
    assert figures(capsys.readouterr().out)["ip1db_dbm"] == pytest.approx(5.9, abs=BENCH_TOLERANCE_DB)


def test_bench_gives_up(fake_bench, capsys):
    decks = fake_bench(rough=-2.9, point=-12.0)
    assert p1db_bench.main([]) == 1
    captured = capsys.readouterr()
    assert f"not bracketed after {p1db_bench.RUNS} runs" in captured.err
    assert figures(captured.out) == {}
    assert decks[-1] == f"p1db_stairs_{p1db_bench.RUNS}"


def test_bench_unsettled_fails(fake_bench, capsys):
    fake_bench(rough=-2.9, point=-3.5, tau=1e-6)
    assert p1db_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "has not settled" in captured.err
    assert figures(captured.out) == {}


def test_bench_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert p1db_bench.main([]) == 1
    assert "run through signoff" in capsys.readouterr().err
