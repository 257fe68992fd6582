"""Noise share tests."""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.noise_devices import (device_groups, group_of, is_flat, measure_noise_devices, read_raw,
                                   schematic_devices)
from synth import figures


def raw(vectors, points=2):
    names = list(vectors)
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def vectors(mcs=(2.0, 3.0), rlp=(1.0, 1.0)):
    source = np.array([1e-9, 1e-9])
    mcs = np.sqrt(np.array(mcs)) * 1e-9
    rlp = np.sqrt(np.array(rlp)) * 1e-9
    total = np.sqrt(source**2 + 4 * mcs**2 + rlp**2)
    return {
        "frequency": np.array([48e6, 860e6]),
        "inoise_spectrum": total / 5,
        "onoise_n.xdut.xcs.xmcs[1].nsg13_hv_nmos": mcs,
        "onoise_n.xdut.xcs.xmcs[1].nsg13_hv_nmos_idid": mcs,
        "onoise_n.xdut.xcs.xmcs[2].nsg13_hv_nmos": mcs,
        "onoise_n.xdut.xcs.xmcs[3].nsg13_hv_nmos": mcs,
        "onoise_n.xdut.xcs.xmcs[4].nsg13_hv_nmos": mcs,
        "onoise_n.xdut.xcasc.xrlp.nr1": rlp,
        "onoise_n.xdut.xcasc.xrlp.nr1_body thermal noise": rlp,
        "onoise_rs": source,
        "onoise_rs_thermal": source,
        "onoise_spectrum": total,
    }


def test_shares_add_up_by_group():
    found = measure_noise_devices(read_raw(raw(vectors()))).figures
    # four MCS fingers of 2 and 3 units each against a source of 1
    assert found["f1_mcs_48"] == pytest.approx(8.0, rel=1e-6)
    assert found["f1_mcs_860"] == pytest.approx(12.0, rel=1e-6)
    assert found["f1_rlp_48"] == pytest.approx(1.0, rel=1e-6)
    assert found["f1_total_860"] == pytest.approx(13.0, rel=1e-6)


def test_groups():
    assert group_of("onoise_r.xdut.xbias.xccas.r1") == "bias"
    assert group_of("onoise_n.xdut.xcg.xmsink[3].nsg13_hv_nmos") == "msink"
    assert group_of("onoise_n.xdut.xcg.xmsink[3].nsg13_hv_nmos_rgate") is None
    assert group_of("onoise_rs") == "rs"


def test_truncated_raw_fails():
    text = raw(vectors())
    with pytest.raises(MeasureError):
        read_raw(text[: len(text) - 40])


def test_missing_source_fails():
    table = vectors()
    del table["onoise_rs"]
    with pytest.raises(MeasureError, match="onoise_rs"):
        measure_noise_devices(read_raw(raw(table)))


def test_cli(tmp_path, run_measure):
    (tmp_path / "noise_devices.raw").write_text(raw(vectors()))
    done = run_measure("noise_devices", "--dir", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["f1_total_48"] == pytest.approx(9.0, rel=1e-5)
    (tmp_path / "noise_devices.raw").write_text("garbage\n")
    done = run_measure("noise_devices", "--dir", tmp_path)
    assert done.returncode == 1


SCHEMATIC = """\
.subckt elbal_cs in x vg_cs vss
XMCS[1] x gcs vss vss sg13_hv_nmos w=72u l=0.45u ng=8 m=1
XRCS gcs vg_cs vss rppd w=0.5u l=10u m=1 b=0
XCIN[1] in gcs cap_cmim w=70u l=70u m=1
.ends
.subckt elbal_bias iref vg_cs vss
XMCSR[1] vg_cs vg_cs vss vss sg13_hv_nmos w=9u l=0.45u ng=1 m=1
XRN1[1] iref nr1 vss rppd w=2u l=6u m=1 b=0
XRN1[2] nr1 vss vss rppd w=2u l=6u m=1 b=0
.ends
.subckt elbal in outp outn iref vdd vss
xcs in x vg_cs vss elbal_cs
xbias iref vg_cs vss elbal_bias
.ends elbal
"""

EXTRACTED = """\
* elbal, extracted by Magic
.subckt elbal in outp outn iref vdd vss
X0 x xcs_gcs vss vss sg13_hv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u
X1 vss xcs_gcs x vss sg13_hv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.45u
X2 xcs_gcs vg_cs vss rppd l=10u w=0.5u
X3 in xcs_gcs cap_cmim l=70u w=70u
X4 vg_cs vg_cs vss vss sg13_hv_nmos w=9u l=0.45u
X5 iref net_3_1 vss rppd l=6u w=2u
X6 net_3_1 vss vss rppd l=6u w=2u
X7 vss vss vss rppd l=6u w=2u
C0 x vss 1.2f
Rfloat0 net_9_9 0 1e15
.ends elbal
"""


def test_extracted_devices_grouped_by_nets():
    groups = device_groups(EXTRACTED, schematic_devices(SCHEMATIC))
    assert groups == {"x0": "mcs", "x1": "mcs", "x2": "rcs", "x3": "cin", "x4": "bias",
                      "x5": "bias", "x6": "bias", "x7": "dummy", "rfloat0": "float"}
    assert group_of("onoise_n.xdut.x1.nsg13_hv_nmos", groups) == "mcs"
    assert group_of("onoise_n.xdut.x1.nsg13_hv_nmos_rgate", groups) is None
    assert group_of("onoise_r.xdut.rfloat0", groups) == "float"
    assert is_flat(EXTRACTED) and not is_flat(SCHEMATIC)


def test_extracted_shares_add_up_by_group():
    groups = device_groups(EXTRACTED, schematic_devices(SCHEMATIC))
    table = vectors()
    mcs = table.pop("onoise_n.xdut.xcs.xmcs[1].nsg13_hv_nmos")
    for name in [name for name in table if "xmcs" in name or "xcasc" in name]:
        del table[name]
    table["onoise_n.xdut.x0.nsg13_hv_nmos"] = mcs
    table["onoise_n.xdut.x1.nsg13_hv_nmos"] = mcs
    found = measure_noise_devices(read_raw(raw(table)), groups).figures
    assert found["f1_mcs_48"] == pytest.approx(4.0, rel=1e-6)


def test_extracted_device_off_the_schematic_fails():
    garbled = EXTRACTED.replace("X2 xcs_gcs vg_cs vss rppd", "X2 xcs_gcs outp vss rppd")
    with pytest.raises(MeasureError, match="x2"):
        device_groups(garbled, schematic_devices(SCHEMATIC))


def test_extracted_name_missing_fails():
    groups = device_groups(EXTRACTED, schematic_devices(SCHEMATIC))
    with pytest.raises(MeasureError, match="x99"):
        group_of("onoise_n.xdut.x99.nsg13_hv_nmos", groups)
    with pytest.raises(MeasureError, match="no subcircuit elbal"):
        schematic_devices(SCHEMATIC.replace(".subckt elbal in", ".subckt other in"))


def test_cli_extracted(tmp_path, run_measure):
    table = vectors()
    mcs = table.pop("onoise_n.xdut.xcs.xmcs[1].nsg13_hv_nmos")
    for name in [name for name in table if "xmcs" in name or "xcasc" in name]:
        del table[name]
    table["onoise_n.xdut.x0.nsg13_hv_nmos"] = mcs
    (tmp_path / "noise_devices.raw").write_text(raw(table))
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    done = run_measure("noise_devices", "--dir", tmp_path, "--schematic", tmp_path / "schematic.spice")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["f1_mcs_48"] == pytest.approx(2.0, rel=1e-5)
    done = run_measure("noise_devices", "--dir", tmp_path, "--schematic", tmp_path / "none.spice")
    assert done.returncode == 1
    assert "none.spice: not found" in done.stderr
