"""MF loop gain tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import loopgain
from measure.errors import MeasureError
from measure.table import read_table
from synth import figures, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
CORE = CASES / "loop_core.spice"

FLAT = """* extracted core
.subckt elbal in outp outn iref vdd vss
X3 in xfb_gf vdd vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.45u
X7 in xfb_gfd in vss sg13_hv_nmos ad=0.85p pd=5.68u w=2.5u l=0.45u
X9 outn xfb_gfd cap_cmim l=20u w=20u
X12 xfb_gf outp cap_cmim
+ l=20u w=20u
X15 vb_cas vss cap_cmim l=30u w=30u
Cw4 outp xfb_gf 1.7e-15
.ends elbal
"""


def sweep():
    return np.logspace(7, math.log10(20e9), 171)


def write_run(folder, name, frequency, admittance, volts=0.4 - 0.1j):
    volts = np.full(frequency.shape, volts, dtype=complex)
    return write_wrdata(folder / f"{name}.dat",
                        [("frequency", frequency), ("v(in)", volts), ("iin", admittance * volts)])


def write_loop(folder, ratio, opened, rs):
    """Tables of a closed and an open run whose return ratio is RATIO(frequency)."""
    tables = {}
    for kind, frequency in (("sweep", sweep()), ("point", np.array([500e6]))):
        open_y = opened(frequency)
        closed_y = open_y - ratio(frequency) * (loopgain.source_admittance(frequency, rs) + open_y)
        tables[f"closed_{kind}"] = read_table(write_run(folder, f"closed_{kind}", frequency, closed_y))
        tables[f"open_{kind}"] = read_table(write_run(folder, f"open_{kind}", frequency, open_y))
    return tables


def loop(tables, rs):
    return loopgain.loop_figures(tables["closed_sweep"], tables["open_sweep"],
                                 tables["closed_point"], tables["open_point"], rs)


# sign and scale
def test_worked_case_is_positive():
    # 20 mS open, 2 mS taken by the loop, at a frequency where the board capacitor is a short
    frequency = np.array([20e9])
    source = loopgain.source_admittance(frequency, 75)
    assert source[0] == pytest.approx(1 / 75, rel=1e-3)
    ratio = loopgain.return_ratio(frequency, np.array([18e-3]), np.array([20e-3]), 75)[0]
    print(f"worked case: T = {ratio:.5f}")
    assert ratio.real == pytest.approx(2e-3 / (1 / 75 + 20e-3), rel=1e-4)
    assert ratio.real == pytest.approx(0.06, rel=1e-4)
    assert abs(ratio.imag) < 1e-4


def test_known_ratio(tmp_path):
    def ratio(frequency):
        return 0.3 * np.exp(-1j * frequency / 2e9) / (1 + (frequency / 3e9) ** 2)

    def opened(frequency):
        return 16e-3 + 2j * math.pi * frequency * 1.1e-12

    for rs in (50, 75, 100):
        found, _, _ = loop(write_loop(tmp_path, ratio, opened, rs), rs)
        print(f"rs {rs}: {found}")
        assert found["loop_gain_max"] == pytest.approx(0.3 / (1 + (10e6 / 3e9) ** 2), rel=1e-6)
        assert found["loop_gain_max_hz"] == pytest.approx(10e6, rel=1e-6)
        assert found["loop_gain_500mhz"] == pytest.approx(0.3 / (1 + (500e6 / 3e9) ** 2), rel=1e-6)


def test_source_resistance_matters(tmp_path):
    # the tables hold rs = 50, so reading them at 100 ohm must give another ratio
    tables = write_loop(tmp_path, lambda frequency: 0.2 + 0 * frequency, lambda frequency: 15e-3 + 0 * frequency, 50)
    right, _, _ = loop(tables, 50)
    wrong, _, _ = loop(tables, 100)
    assert right["loop_gain_500mhz"] == pytest.approx(0.2, rel=1e-6)
    assert abs(wrong["loop_gain_500mhz"] - 0.2) > 0.02


# peak of the sweep
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_peak_picks_largest(order):
    frequency = np.array([1e7, 1e8, 1e9, 1e10])
    magnitude = np.array([0.1, 0.25, 0.4, 0.05])
    if order == "falling":
        magnitude = np.array([0.4, 0.25, 0.1, 0.05])
    largest, at_hz = loopgain.peak(frequency, magnitude)
    assert largest == 0.4
    assert at_hz == (1e9 if order == "rising" else 1e7)


def test_peak_rejects_nan():
    with pytest.raises(MeasureError):
        loopgain.peak(np.array([1e7, 1e8]), np.array([0.1, math.nan]))


# damaged tables
def test_missing_table(tmp_path):
    tables = write_loop(tmp_path, lambda frequency: 0.1 + 0 * frequency, lambda frequency: 15e-3 + 0 * frequency, 75)
    (tmp_path / "open_sweep.dat").unlink()
    with pytest.raises(MeasureError, match="open_sweep.dat"):
        read_table(tmp_path / "open_sweep.dat")
    with pytest.raises(MeasureError, match="iin"):
        loop(tables | {"open_sweep": read_table(write_wrdata(tmp_path / "bare.dat", [("frequency", sweep()), ("v(in)", sweep() * 0 + 1j)]))}, 75)


def test_garbled_table(tmp_path):
    write_loop(tmp_path, lambda frequency: 0.1 + 0 * frequency, lambda frequency: 15e-3 + 0 * frequency, 75)
    path = tmp_path / "closed_sweep.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="closed_sweep.dat"):
        read_table(path)


def test_short_sweep(tmp_path):
    tables = write_loop(tmp_path, lambda frequency: 0.1 + 0 * frequency, lambda frequency: 15e-3 + 0 * frequency, 75)
    short = sweep()[:100]
    for name in ("closed_sweep", "open_sweep"):
        tables[name] = read_table(write_run(tmp_path, name, short, 15e-3 + 0 * short))
    with pytest.raises(MeasureError, match="sweep runs"):
        loop(tables, 75)


# search for CF
def test_flat_netlist_opens_at_cf():
    text, instance, nodes = loopgain.open_loop(FLAT)
    print(f"flat: opened at {instance}")
    assert instance == "X12"
    assert sorted(nodes) == ["outp", "xfb_gf"]
    assert "+ l=20u w=20u" not in text
    assert "X9 outn xfb_gfd cap_cmim" in text
    assert "Cw4 outp xfb_gf" in text
    assert len(text.splitlines()) == len(FLAT.splitlines()) - 1


def test_hierarchical_netlist_opens_at_cf():
    text, instance, nodes = loopgain.open_loop(CORE.read_text())
    assert instance == "XCF"
    assert nodes == ["outp", "gf"]
    assert "XCFd outn gfd" in text and "XCdecoy outp gdecoy" in text
    assert "\nXCF " not in text


def test_no_cf_fails():
    text = FLAT.replace("X12 xfb_gf outp cap_cmim", "X12 xfb_gf outn cap_cmim")
    with pytest.raises(MeasureError, match="0 cap_cmim"):
        loopgain.open_loop(text)


def test_two_cf_fail():
    text = FLAT.replace("X15 vb_cas vss", "X15 outp xfb_gf")
    with pytest.raises(MeasureError, match="2 cap_cmim"):
        loopgain.open_loop(text)


def test_follower_must_feed_in():
    text = FLAT.replace("X3 in xfb_gf vdd", "X3 outn xfb_gf vdd")
    with pytest.raises(MeasureError, match="0 cap_cmim"):
        loopgain.open_loop(text)


# whole command on the synthetic core
def command(tmp_path, run_measure, monkeypatch, netlist, rs="75"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_RS", rs)
    return run_measure("loopgain", signoff_dir=folder)


@pytest.mark.parametrize("rs", [50, 100])
def test_synthetic_core(tmp_path, run_measure, monkeypatch, rs):
    done = command(tmp_path, run_measure, monkeypatch, CORE, str(rs))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = 4e-3 / (1 / rs + 21e-3)
    assert found["loop_gain_500mhz"] == pytest.approx(expected, rel=1e-3)
    # the board capacitor lowers the source admittance most at 10 MHz
    lowest = abs(4e-3 / (loopgain.source_admittance(10e6, rs) + 21e-3))
    assert found["loop_gain_max"] == pytest.approx(lowest, rel=1e-3)
    assert found["loop_gain_max_hz"] == pytest.approx(10e6, rel=1e-6)
    assert "opening the loop at XCF" in done.stdout


def test_failed_simulation_exits_nonzero(tmp_path, run_measure, monkeypatch):
    text = CORE.read_text()
    start = text.index(".subckt sg13_hv_nmos")
    end = text.index(".ends sg13_hv_nmos") + len(".ends sg13_hv_nmos")
    broken = tmp_path / "broken.spice"
    broken.write_text(text[:start] + text[end:])
    done = command(tmp_path, run_measure, monkeypatch, broken)
    assert done.returncode != 0
    assert "loop_gain_max" not in done.stdout
    assert "ngspice" in done.stderr


def test_bad_source_resistance(tmp_path, run_measure, monkeypatch):
    done = command(tmp_path, run_measure, monkeypatch, CORE, "seventy")
    assert done.returncode != 0
    assert "seventy" in done.stderr


def test_outside_signoff_fails(run_measure, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    done = run_measure("loopgain")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr or "SIGNOFF_DIR" in done.stderr
