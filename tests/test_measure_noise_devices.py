"""Noise share tests."""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.noise_devices import group_of, measure_noise_devices, read_raw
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
