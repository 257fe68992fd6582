"""Model fit tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.table import read_table
from model import extract, fit

CASES = Path(__file__).resolve().parent / "cases"

W = 2 * math.pi * fit.FIT_HZ
BOLTZMANN = 1.380649e-23


def check_tools():
    for tool in ("ngspice", "openvaf"):
        assert shutil.which(tool), f"{tool} is not on PATH"


# polynomial coefficients
@pytest.mark.parametrize("centre", [0.0, 0.87])
def test_taylor_polynomial(centre):
    volts = np.arange(centre - 0.1, centre + 0.1 + 1e-9, 2e-3)
    offset = volts - centre
    amps = 2e-3 + 17e-3 * offset - 40e-3 * offset**2 + 5e-3 * offset**3 + 9e-3 * offset**4
    first, second, third = fit.taylor(volts, amps, centre)
    assert first == pytest.approx(17e-3, rel=1e-6)
    assert second == pytest.approx(-40e-3, rel=1e-6)
    assert third == pytest.approx(5e-3, rel=1e-6)


def test_taylor_tanh():
    # tanh(x) = x - x^3 / 3 + ...
    volts = np.arange(-0.1, 0.1 + 1e-9, 1e-3)
    first, second, third = fit.taylor(volts, 1e-3 * np.tanh(volts / 0.2), 0.0)
    assert first == pytest.approx(1e-3 / 0.2, rel=1e-5)
    assert abs(second) < 1e-9
    assert third == pytest.approx(-1e-3 / (3 * 0.2**3), rel=2e-3)


@pytest.mark.parametrize("damage", ["short sweep", "nan", "lengths"])
def test_taylor_bad_sweep(damage):
    volts = np.arange(-0.1, 0.1 + 1e-9, 2e-3)
    amps = 17e-3 * volts
    if damage == "short sweep":
        volts, amps = volts[:30], amps[:30]
    if damage == "nan":
        amps[10] = np.nan
    if damage == "lengths":
        amps = amps[:-1]
    with pytest.raises(MeasureError, match="sweep"):
        fit.taylor(volts, amps, 0.0)


# admittances of known leaves
def cg_admittances(gcg=17e-3, gate=15e-3, output=0.4e-3, sink=0.125e-3, cin=200e-15, cdcg=300e-15, cgs=250e-15, cgd=50e-15,
                   coupling=300e-15, drain=200e-15):
    # coupling is a capacitor from in to dcg, and drain a charge on dcg that rises with in
    return {
        ("in", "in"): sink + gcg + output + 1j * W * (cin + cgs + coupling),
        ("in", "dcg"): -output - 1j * W * coupling,
        ("dcg", "in"): -(gcg + output) - 1j * W * (coupling - drain),
        ("dcg", "dcg"): output + 1j * W * (cdcg + cgd + coupling + drain),
        ("dcg", "vg_cg"): gate - 1j * W * 0.9 * cgd,
        ("vg_cg", "in"): -1j * W * cgs,
        ("vg_cg", "dcg"): -1j * W * cgd,
        ("vg_cg", "vg_cg"): 1j * W * (cgs + cgd),
        ("in", "vg_cg"): -gate - 1j * W * 0.8 * cgs,
    }


def test_cg_parameters():
    found = fit.cg_parameters(cg_admittances(coupling=0, drain=0))
    assert found["gcg"] == pytest.approx(17e-3)
    assert found["gmcgg"] == pytest.approx(15e-3)
    assert found["gocg"] == pytest.approx(0.4e-3)
    assert found["gsink"] == pytest.approx(0.125e-3)
    assert found["cgscg"] == pytest.approx(250e-15)
    assert found["cgdcg"] == pytest.approx(50e-15)
    assert found["cin_cg"] == pytest.approx(450e-15)
    assert found["cdcg_cg"] == pytest.approx(350e-15)
    assert found["csgcg"] == pytest.approx(200e-15)
    assert found["cdgcg"] == pytest.approx(45e-15)


@pytest.mark.parametrize("coupling, drain", [(300e-15, 200e-15), (300e-15, 0), (0, 200e-15), (150e-15, 400e-15)])
def test_cg_coupling(coupling, drain):
    found = fit.cg_parameters(cg_admittances(coupling=coupling, drain=drain))
    print(f"csdcg {found['csdcg'] * 1e15:.3f} fF, cdscg {found['cdscg'] * 1e15:.3f} fF")
    assert found["csdcg"] == pytest.approx(coupling, rel=1e-9, abs=1e-21)
    assert found["cdscg"] == pytest.approx(coupling - drain, rel=1e-9, abs=1e-21)
    assert found["cin_cg"] == pytest.approx(450e-15 + coupling, rel=1e-9)
    assert found["cdcg_cg"] == pytest.approx(350e-15 + coupling + drain, rel=1e-9)


def test_cg_negative_coupling_fails():
    y = cg_admittances()
    y["in", "dcg"] = y["in", "dcg"].conjugate()
    with pytest.raises(MeasureError, match="csdcg"):
        fit.cg_parameters(y)


def test_cg_swapped_sign_fails():
    y = cg_admittances()
    y["dcg", "in"] = -y["dcg", "in"]
    with pytest.raises(MeasureError, match="gcg"):
        fit.cg_parameters(y)


def cascode_admittances(sides):
    y = {}
    for (source, output, gate), (gm, gate_gm, conductance, load, cs, cd, csource, cout, csd, cds) in sides.items():
        y[source, source] = gm + conductance + 1j * W * (csource + cs)
        y[output, source] = -(gm + conductance) - 1j * W * cds
        y[source, output] = -conductance - 1j * W * csd
        y[output, output] = 1 / load + conductance + 1j * W * (cout + cd)
        y[output, gate] = gate_gm - 1j * W * 0.5 * cd
        y[source, gate] = -gate_gm - 1j * W * 0.7 * cs
        y[gate, source] = -1j * W * cs
        y[gate, output] = -1j * W * cd
        y[gate, gate] = 1j * W * (cs + cd)
    return y


def test_cascode_sides_kept_apart():
    y = cascode_admittances({
        ("dcg", "outp", "vb_cas"): (9.8e-3, 8.5e-3, 0.33e-3, 440.0, 190e-15, 30e-15, 100e-15, 90e-15, 10e-15, -150e-15),
        ("x", "outn", "vb_casn"): (9.0e-3, 7.5e-3, 0.10e-3, 450.0, 240e-15, 40e-15, 200e-15, 80e-15, 7e-15, -143e-15),
    })
    p = fit.cascode_parameters(y, "p")
    n = fit.cascode_parameters(y, "n")
    assert (p["gma"], p["gmag"], p["goa"], p["rlp"]) == pytest.approx((9.8e-3, 8.5e-3, 0.33e-3, 440.0))
    assert (n["gmb"], n["gmbg"], n["gob"], n["rln"]) == pytest.approx((9.0e-3, 7.5e-3, 0.10e-3, 450.0))
    assert (p["cgsa"], p["cgda"], p["cp"], p["cdcg_casc"]) == pytest.approx((190e-15, 30e-15, 120e-15, 290e-15))
    assert (n["cgsb"], n["cgdb"], n["cn"], n["cx_casc"]) == pytest.approx((240e-15, 40e-15, 120e-15, 440e-15))
    assert (p["csga"], p["cdga"], n["csgb"], n["cdgb"]) == pytest.approx((133e-15, 15e-15, 168e-15, 20e-15))
    assert (p["csda"], p["cdsa"], n["csdb"], n["cdsb"]) == pytest.approx((10e-15, -150e-15, 7e-15, -143e-15), rel=1e-9)


def test_gate_through_capacitor():
    # cg holds the gate's whole capacitance with x held, cgd among it
    cc, cg, rcs, gm, cgd, cdg = 14e-12, 1e-12, 5e3, 33e-3, 150e-15, 450e-15

    def gate(hertz):
        w = 2 * math.pi * hertz
        shunt = 1 / rcs + 1j * w * cg
        ratio = 1j * w * cc / (1j * w * cc + shunt)
        return 1j * w * cc * (1 - ratio), ratio

    y_in, ratio = gate(fit.FIT_HZ)
    low_y, low_ratio = gate(1e6)
    y = {("in", "in"): y_in, ("x", "in"): (gm - 1j * W * cdg) * ratio, ("in", "x"): -1j * W * cgd * ratio,
         ("x", "x"): 10.05e-3 + 1j * W * 0.5e-12 + (gm - 1j * W * cdg) * cgd * ratio / cc,
         ("dbld", "x"): -9.05e-3 + 1j * W * 135e-15, ("x", "dbld"): -0.05e-3 - 1j * W * 5e-15,
         ("vb_casn", "dbld"): -1j * W * 25e-15, ("dbld", "vb_casn"): 7.5e-3 - 1j * W * 20e-15,
         ("dbld", "dbld"): 0.05e-3 + 1j * W * 60e-15, ("vb_casn", "x"): -1j * W * 240e-15,
         ("vb_casn", "vb_casn"): 1j * W * 240e-15, ("x", "vb_casn"): -7.5e-3 - 1j * W * 200e-15}
    found = fit.cs_parameters(y, ratio, {"y_in_in": low_y, "gate": low_ratio, "hertz": 1e6})
    assert found["cc"] == pytest.approx(cc, rel=1e-9)
    assert found["cgcs"] == pytest.approx(cg, rel=1e-9)
    assert found["rcs"] == pytest.approx(rcs, rel=1e-9)
    assert found["gmcs"] == pytest.approx(gm, rel=1e-9)
    assert found["cgdcs"] == pytest.approx(cgd, rel=1e-9)
    assert found["cdgcs"] == pytest.approx(cdg, rel=1e-9)
    assert (found["csdbld"], found["cdsbld"]) == pytest.approx((5e-15, -135e-15), rel=1e-9)
    assert found["gmbld"] == pytest.approx(9e-3)
    assert found["gocs"] == pytest.approx(1e-3)
    assert found["cx_cs"] == pytest.approx(0.5e-12, rel=1e-9)
    assert found["csgbld"] == pytest.approx(200e-15)
    assert (found["gobld"], found["cgdbld"], found["cdgbld"]) == pytest.approx((0.05e-3, 25e-15, 20e-15))


# noise and operating point helpers
def test_resistor_noise():
    # a gate held by 5 kohm alone passes all of the resistor's noise current through 1/5 kohm
    density = fit.resistor_noise(33e-3, 1 / 5e3, 0.0, 5e3, 300.0)
    assert density == pytest.approx((33e-3 * 5e3) ** 2 * 4 * BOLTZMANN * 300.0 / 5e3, rel=1e-9)
    # a large series capacitor to a held node shorts the gate at 500 MHz
    assert fit.resistor_noise(33e-3, 1 / 5e3, 100e-12, 5e3, 300.0) < density * 1e-4


def test_split_noise():
    assert fit.split_noise(3e-22, 1e-22, "sink") == pytest.approx(2e-22)
    with pytest.raises(MeasureError, match="negative"):
        fit.split_noise(1e-22, 3e-22, "sink")


@pytest.mark.parametrize("order", [1, -1])
def test_crossing(order):
    volts = np.linspace(0.5, 2.0, 301)
    first, second = 2e-3 + 9e-3 * (volts - 0.83), 2e-3 - 9e-3 * (volts - 0.83)
    if order < 0:
        first, second = second, first
    assert fit.crossing(volts, first, second, "x") == pytest.approx(0.83, abs=1e-9)


def test_crossing_none_or_two():
    volts = np.linspace(0.5, 2.0, 301)
    with pytest.raises(MeasureError, match="0 times"):
        fit.crossing(volts, volts + 1, volts, "x")
    with pytest.raises(MeasureError, match="2 times"):
        fit.crossing(volts, (volts - 1) ** 2, 0.01 + 0 * volts, "x")


# wiring read from an extracted netlist
def test_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        "* elbal, extracted by Magic",
        ".subckt elbal in outp outn iref byp vdd vss",
        "X0 dcg vg_cg in vss sg13_hv_nmos w=8u l=0.45u",
        "Cw0 in vss 40f",
        "Cw1 dcg in 30f",
        "Cw2 outp vdd 10f",
        "Cw3 x xcs_gcs 20f",
        "Cw4 outn vss 12f",
        ".ends elbal",
        ".subckt elbal_cg in dcg vg_cg vb_sink vss",
        "C9 in vss 1p",
        ".ends",
    ]))
    grounded, coupled = extract.wiring(netlist)
    assert grounded["in"] == pytest.approx(40e-15)
    assert grounded["dcg"] == 0
    assert grounded["outp"] == pytest.approx(10e-15)
    assert grounded["outn"] == pytest.approx(12e-15)
    assert coupled["cwindcg"] == pytest.approx(30e-15)
    assert coupled["cwxgcs"] == pytest.approx(20e-15)


@pytest.mark.parametrize("damage", ["no top", "no end", "bad value"])
def test_wiring_bad_netlist(tmp_path, damage):
    lines = [".subckt elbal in outp outn iref vdd vss", "Cw0 in vss 40f", ".ends elbal"]
    if damage == "no top":
        lines[0] = ".subckt other in outp outn iref vdd vss"
    if damage == "no end":
        lines = lines[:2]
    if damage == "bad value":
        lines[1] = "Cw0 in vss {cwire}"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        extract.wiring(netlist)


# the whole fit on synthetic leaves
def fit_synthetic(tmp_path, monkeypatch, leaves):
    check_tools()
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 reltol=1e-4 method=gear\n.temp 27\n.param vdd=3.3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(leaves))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "synthetic")
    return extract.fit_and_compare()


def test_synthetic_leaves(tmp_path, monkeypatch):
    values, model_figures, synthetic_figures = fit_synthetic(tmp_path, monkeypatch, CASES / "synthetic_leaves.spice")
    model, model_nf = model_figures["gain_500"], model_figures["nf_500"]
    synthetic, synthetic_nf = synthetic_figures["gain_500"], synthetic_figures["nf_500"]
    print(f"model {model:.4f} dB, synthetic core {synthetic:.4f} dB; noise figure {model_nf:.3f} and {synthetic_nf:.3f} dB")
    expected = {
        "gcg": 17e-3, "gmcgg": 15e-3, "gocg": 0.4e-3, "gsink": 0.125e-3, "gcg2": 40e-3, "gcg3": 5e-3,
        "cgscg": 250e-15, "cgdcg": 50e-15, "cin": 770e-15, "cdcg": 1150e-15, "csdcg": 300e-15, "cdscg": 100e-15,
        "gmcs": 33e-3, "gmcs2": 80e-3, "gmcs3": 20e-3, "gocs": 1e-3, "cc": 14e-12, "cgcs": 1.15e-12, "rcs": 5e3,
        "cgdcs": 150e-15, "cdgcs": 450e-15,
        "gmbld": 9e-3, "gmbldg": 7.5e-3, "gobld": 0.05e-3, "cx": 1.642e-12, "rbld": 430, "cdbld": 270e-15,
        "cgdbld": 25e-15, "cdgbld": 25e-15, "csdbld": 5e-15, "cdsbld": -135e-15,
        "gma": 9.8e-3, "gmag": 8.5e-3, "goa": 0.33e-3, "rlp": 440, "cp": 290e-15, "csda": 10e-15, "cdsa": -150e-15,
        "gmb": 9e-3, "gmbg": 7.5e-3, "gob": 0.1e-3, "rln": 450, "cn": 267e-15, "csdb": 7e-15, "cdsb": -143e-15,
        "cf": 0.6e-12, "cgf": 10e-15, "rf": 50e3, "gmf": 0.32e-3, "gmfs": 0.37e-3, "gmf2": 2e-3, "gmf3": 1e-3,
        "gbcg": 0.2e-3, "gbcas": 0.25e-3, "gbcasn": 1e-3, "cbcg": 5.3e-12, "cbcas": 1.62e-12, "cbcasn": 2.135e-12,
        "vin": 0.87, "vx": 0.83, "icg": 1.9e-3, "ics": 3.8e-3, "ibld": 1.9e-3, "imf": 0.07e-3,
        "ibias": 0.5e-3, "viref": 2.4, "riref": 24e3,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=2e-3, abs=1e-18), f"{name} = {values[name]:.6g}"
    assert values["snrlp"] == pytest.approx(4 * BOLTZMANN * 300.15 / 440, rel=1e-3)
    assert values["snrln"] == pytest.approx(4 * BOLTZMANN * 300.15 / 450, rel=1e-3)
    assert values["snrbld"] == pytest.approx(4 * BOLTZMANN * 300.15 / 430, rel=1e-3)
    assert values["sncg"] == pytest.approx(0, abs=1e-30)
    assert abs(model - synthetic) < 0.005
    assert abs(model_nf - synthetic_nf) < 0.005
    for name in ("gain_48", "gain_860", "s11_48", "s11_860", "imbalance_860", "phase_860"):
        assert model_figures[name] == pytest.approx(synthetic_figures[name], abs=0.02), name


def test_missing_leaf_fails(tmp_path, monkeypatch):
    text = (CASES / "synthetic_leaves.spice").read_text()
    start = text.index(".subckt elbal_fb")
    end = text.index(".ends", start) + len(".ends")
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(text[:start] + text[end:])
    with pytest.raises(MeasureError, match="op_fb_0"):
        fit_synthetic(tmp_path, monkeypatch, leaves)


def test_garbled_output_fails(tmp_path, monkeypatch):
    # A print of text into a table that the fit reads
    text = (CASES / "synthetic_leaves.spice").read_text()
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(text)
    original = extract.run

    def garble(folder, name, *args, **kwargs):
        tables = original(folder, name, *args, **kwargs)
        if name == "op_cg_0":
            path = folder / "op_cg.dat"
            path.write_text(path.read_text().replace("e-", "x-", 1))
            return {"op_cg.dat": read_table(path)}
        return tables

    monkeypatch.setattr(extract, "run", garble)
    with pytest.raises(MeasureError, match="op_cg.dat"):
        fit_synthetic(tmp_path, monkeypatch, leaves)


def test_main_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert extract.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
