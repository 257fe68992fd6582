"""Loop gain tests of MF and CN2."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import loopgain
from measure.errors import MeasureError
from measure.table import read_table, real_column
from synth import figures, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
CORE = CASES / "loop_core.spice"

FLAT = """* extracted core
.subckt elbal in outp outn iref byp vdd vss
X3 in xfb_gf vdd vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.45u
X7 in xfb_gfd in vss sg13_hv_nmos ad=0.85p pd=5.68u w=2.5u l=0.45u
X9 outn xfb_gfd cap_cmim l=20u w=20u
X12 xfb_gf outp cap_cmim
+ l=20u w=20u
X15 vb_cas vss cap_cmim l=30u w=30u
Cw4 outp xfb_gf 1.7e-15
X20 in vg_cg dcg vss sg13_hv_nmos ad=1.615p pd=8.88u w=8.5u l=0.45u
X21 dcg vg_cg in vss sg13_hv_nmos ad=1.615p pd=8.88u w=8.5u l=0.45u
X22 in dcg cap_cmim
+ l=14u w=14u
X23 dcg vss cap_cmim l=5u w=5u
X24 in xcs_gcs cap_cmim l=70u w=70u
X25 xbias_inr vg_cg vg_cg vss sg13_hv_nmos w=4.5u l=0.45u
X26 outp vb_cas dcg vss sg13_hv_nmos w=16u l=0.6u
.ends elbal
"""


def sweep():
    return np.logspace(7, math.log10(20e9), 171)


def write_run(folder, name, frequency, admittance, volts=0.4 - 0.1j):
    volts = np.full(frequency.shape, volts, dtype=complex)
    return write_wrdata(folder / f"{name}.dat",
                        [("frequency", frequency), ("v(in)", volts), ("iin", admittance * volts)])


def write_loop(folder, ratio, opened, rs, mf_ratio=lambda frequency: 0.1 + 0 * frequency):
    """Tables of the three runs whose return ratios are RATIO (both loops) and MF_RATIO (MF alone)."""
    tables = {}
    for kind, frequency in (("sweep", sweep()), ("point", np.array([500e6]))):
        source = loopgain.source_admittance(frequency, rs)
        open_y = opened(frequency)
        closed_y = open_y - ratio(frequency) * (source + open_y)
        mf_open_y = (closed_y + mf_ratio(frequency) * source) / (1 - mf_ratio(frequency))
        for name, admittance in (("closed", closed_y), ("mf_open", mf_open_y), ("open", open_y)):
            tables[f"{name}_{kind}"] = read_table(write_run(folder, f"{name}_{kind}", frequency, admittance))
    return tables


def loop(tables, rs):
    return loopgain.loop_figures(tables, rs)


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

    def mf_ratio(frequency):
        return 0.12 * (frequency / 1e9) / (1 + (frequency / 1e9) ** 2)

    for rs in (50, 75, 100):
        found, _, _ = loop(write_loop(tmp_path, ratio, opened, rs, mf_ratio), rs)
        print(f"rs {rs}: {found}")
        assert found["loop_gain_max"] == pytest.approx(0.3 / (1 + (10e6 / 3e9) ** 2), rel=1e-6)
        assert found["loop_gain_max_hz"] == pytest.approx(10e6, rel=1e-6)
        assert found["loop_gain_500mhz"] == pytest.approx(0.3 / (1 + (500e6 / 3e9) ** 2), rel=1e-6)
        assert found["mf_loop_gain_max"] == pytest.approx(0.06, rel=1e-3)
        assert found["mf_loop_gain_max_hz"] == pytest.approx(1e9, rel=0.03)
        assert found["mf_loop_gain_500mhz"] == pytest.approx(0.048, rel=1e-6)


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
    (tmp_path / "mf_open_sweep.dat").unlink()
    with pytest.raises(MeasureError, match="mf_open_sweep.dat"):
        read_table(tmp_path / "mf_open_sweep.dat")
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
    for name in ("closed_sweep", "mf_open_sweep", "open_sweep"):
        tables[name] = read_table(write_run(tmp_path, name, short, 15e-3 + 0 * short))
    with pytest.raises(MeasureError, match="sweep runs"):
        loop(tables, 75)


# search for CF and CN2
def test_flat_netlist_opens_at_cf_and_cn2():
    mf_open, both_open, cf, cn2 = loopgain.open_netlists(FLAT)
    print(f"flat: opened at {cf[0]} and {cn2[0]}")
    assert cf == ("X12", ["xfb_gf", "outp"])
    assert cn2 == ("X22", ["in", "dcg"])
    assert "\nX12 xfb_gf" not in mf_open and "+ l=20u w=20u" not in mf_open
    assert "X22 in dcg cap_cmim\n+ l=14u w=14u" in mf_open
    assert "X22 in dcg cap_cmim\n" not in both_open and "+ l=14u w=14u" not in both_open
    for kept in ("X9 outn xfb_gfd", "Cw4 outp xfb_gf", "X23 dcg vss", "X24 in xcs_gcs"):
        assert kept in mf_open and kept in both_open
    assert len(mf_open.splitlines()) == len(FLAT.splitlines()) - 1
    assert len(both_open.splitlines()) == len(FLAT.splitlines()) - 2


def test_hierarchical_netlist_opens_at_cf_and_cn2():
    mf_open, both_open, cf, cn2 = loopgain.open_netlists(CORE.read_text())
    assert cf == ("XCF", ["outp", "gf"])
    assert cn2 == ("XCN2", ["in", "dcg"])
    for text in (mf_open, both_open):
        assert "XCFd outn gfd" in text and "XCdecoy outp gdecoy" in text
        assert "XCNgate in ndecoy" in text and "XCNsource in ndecoy" in text
        assert "\nXCF " not in text
    assert "\nXCN2 in dcg" in mf_open
    assert "\nXCN2 " not in both_open


def test_no_cf_fails():
    text = FLAT.replace("X12 xfb_gf outp cap_cmim", "X12 xfb_gf outn cap_cmim")
    with pytest.raises(MeasureError, match="0 cap_cmim between outp"):
        loopgain.open_netlists(text)


def test_two_cf_fail():
    text = FLAT.replace("X15 vb_cas vss", "X15 outp xfb_gf")
    with pytest.raises(MeasureError, match="2 cap_cmim between outp"):
        loopgain.open_netlists(text)


def test_follower_must_feed_in():
    text = FLAT.replace("X3 in xfb_gf vdd", "X3 outn xfb_gf vdd")
    with pytest.raises(MeasureError, match="0 cap_cmim between outp"):
        loopgain.open_netlists(text)


@pytest.mark.parametrize("kept", ["X20", "X21"])
def test_cn2_found_in_either_diffusion_order(kept):
    dropped = {"X20": "X21", "X21": "X20"}[kept]
    text = "\n".join(line for line in FLAT.splitlines() if not line.startswith(dropped + " "))
    _, _, _, cn2 = loopgain.open_netlists(text)
    assert cn2[0] == "X22"


def test_no_cn2_fails():
    text = FLAT.replace("X22 in dcg cap_cmim", "X22 outn dcg cap_cmim")
    with pytest.raises(MeasureError, match="0 cap_cmim between in and the drain"):
        loopgain.open_netlists(text)


def test_two_cn2_fail():
    text = FLAT.replace("X23 dcg vss cap_cmim", "X23 dcg in cap_cmim")
    with pytest.raises(MeasureError, match=r"2 cap_cmim between in .*\(X22, X23\)"):
        loopgain.open_netlists(text)


def test_cg_device_must_be_gated_by_vg_cg():
    text = FLAT.replace("X20 in vg_cg dcg", "X20 in vg_cs dcg").replace("X21 dcg vg_cg in", "X21 dcg vg_cs in")
    with pytest.raises(MeasureError, match="0 cap_cmim between in and the drain"):
        loopgain.open_netlists(text)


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


def synthetic_ratios(frequency, rs):
    """Return ratios of both loops and of MF alone in loop_core.spice."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    dcg_gain = 3 / (1 + 1j * omega * 1e3 * 159.155e-15)
    cn2 = 1j * omega * 0.4e-12 * (1 - dcg_gain)
    source = loopgain.source_admittance(frequency, rs)
    both = (4e-3 - cn2) / (source + 21e-3)
    mf = 4e-3 / (source + 21e-3 + cn2)
    return both, mf


def test_synthetic_ratio_at_500mhz():
    # worked by hand at 75 ohm, where dcg gains 2.4-1.2j and CN2 adds -1.508-1.759j mS
    both, mf = synthetic_ratios(np.array([500e6]), 75)
    assert both[0] == pytest.approx((5.508e-3 + 1.759e-3j) / (1 / 75 + 21e-3), rel=2e-3)
    assert mf[0] == pytest.approx(4e-3 / (1 / 75 + 21e-3 - 1.508e-3 - 1.759e-3j), rel=2e-3)


@pytest.mark.parametrize("rs", [50, 100])
def test_synthetic_core(tmp_path, run_measure, monkeypatch, rs):
    done = command(tmp_path, run_measure, monkeypatch, CORE, str(rs))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert "opening the MF loop at XCF" in done.stdout
    assert "opening the CN2 loop at XCN2" in done.stdout

    # 500 MHz
    both, mf = synthetic_ratios(np.array([500e6]), rs)
    assert found["loop_gain_500mhz"] == pytest.approx(abs(both[0]), rel=1e-3)
    assert found["mf_loop_gain_500mhz"] == pytest.approx(abs(mf[0]), rel=1e-3)

    # peaks on the frequencies that ngspice swept
    frequency = real_column(read_table(tmp_path / "run" / "closed_sweep.dat"), "frequency")
    both, mf = synthetic_ratios(frequency, rs)
    for name, ratio in (("loop_gain", both), ("mf_loop_gain", mf)):
        index = int(np.argmax(np.abs(ratio)))
        print(f"{name}: expected {abs(ratio[index]):.5g} at {frequency[index]:.4g} Hz")
        assert found[f"{name}_max"] == pytest.approx(abs(ratio[index]), rel=1e-3)
        assert found[f"{name}_max_hz"] == pytest.approx(frequency[index], rel=1e-5)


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
