"""Operating-point report tests."""

import pytest

from measure.dcop import cascode_rout, measure_dcop, read_devices
from measure.errors import MeasureError
from synth import figures

NETLIST = """
.subckt elbal_cg in dcg vg_cg vb_sink vss
XMCG[1] dcg vg_cg in vss sg13_hv_nmos w=64u l=0.45u ng=8 m=1
XMCG[2] dcg vg_cg in vss sg13_hv_nmos w=64u l=0.45u ng=8 m=1
XMSINK[1] in vb_sink nsink vss sg13_hv_nmos w=75u l=0.6u ng=8 m=1
.ends
.subckt elbal_cs in x dbld vg_cs vb_cas vss
XMCS[1] x gcs vss vss sg13_hv_nmos w=75u l=0.45u ng=8 m=1
XMBLD[1] dbld vb_cas x vss sg13_hv_nmos w=50u l=0.8u ng=4 m=1
.ends
.subckt elbal_casc dcg x dbld vb_cas outp outn vdd vss
XMA[1] outp vb_cas dcg vss sg13_hv_nmos w=50u l=0.8u ng=4 m=1
XMB[1] outn vb_cas x vss sg13_hv_nmos w=50u l=0.8u ng=4 m=1
.ends
"""


def block(name, ids=1e-3, gm=4e-3, gmb=1e-3, gds=1e-4, vds=1.0, vdss=0.3):
    return (f"     device n.xdut.{name}.n\n      model x:sg1\n        ids {ids}\n         gm {gm}\n"
            f"        gmb {gmb}\n        gds {gds}\n        vds {vds}\n       vdss {vdss}\n\n")


def log(order=("xcasc.xma[1]", "xcasc.xmb[1]", "xcs.xmbld[1]", "xcg.xmcg[1]", "xcs.xmcs[1]", "xcg.xmsink[1]", "xfb.xmf"),
        **changes):
    text = "v(in) = 7.8e-01\nv(outp) = 2.3\nv(outn) = 2.4\nv(vddi) = 3.3\nv(xdut.dcg) = 1.35\nv(xdut.x) = 1.34\n"
    return text + "".join(block(name, **changes.get(name, {})) for name in order)


def test_cascode_rout_known_value():
    # ro 10k, gm 5 mS, 100 ohm below: 10k + 100 (1 + 50)
    assert cascode_rout(10e3, 5e-3, 100.0) == pytest.approx(15.1e3)


def test_figures_from_log():
    found = measure_dcop(log(), NETLIST, 556.0).figures
    assert found["in_dc_v"] == pytest.approx(0.78)
    # MB: ro 10k, x sees MCS 10k parallel to MBLD's source (10k + 556)/(1 + 5m * 10k)
    into_mbld = (10e3 + 556.0) / 51
    below = 1 / (1 / 10e3 + 1 / into_mbld)
    assert found["rout_mb_kohm"] == pytest.approx(cascode_rout(10e3, 5e-3, below) / 1e3)
    # two MCG in the netlist
    assert found["gcg_ms"] == pytest.approx(10.0)
    assert found["msink_vds_margin_v"] == pytest.approx(0.7)
    # drops 1.0 V on outp and 0.9 V on outn
    assert found["irln_over_irlp"] == pytest.approx(0.9)


@pytest.mark.parametrize("tight, other", [("xcg.xmcg[1]", "xcg.xmsink[1]"), ("xcg.xmsink[1]", "xcg.xmcg[1]")])
def test_headroom_minimum_picks_the_tightest(tight, other):
    changes = {tight: {"vds": 0.42}, other: {"vds": 0.55}}
    found = measure_dcop(log(**changes), NETLIST, 556.0).figures
    assert found["headroom_min_v"] == pytest.approx(0.12)
    key = tight.split(".x")[-1].removesuffix("[1]")
    assert found[f"{key}_vds_margin_v"] == pytest.approx(0.12)


def test_cascode_headroom_not_in_the_minimum():
    found = measure_dcop(log(**{"xcasc.xma[1]": {"vds": 0.35}}), NETLIST, 556.0).figures
    assert found["ma_vds_margin_v"] == pytest.approx(0.05)
    assert found["headroom_min_v"] == pytest.approx(0.7)


def test_missing_supply_level_fails():
    with pytest.raises(MeasureError, match="vddi"):
        measure_dcop(log().replace("v(vddi) = 3.3\n", ""), NETLIST, 556.0)


def test_larger_gds_gives_lower_rout():
    weak = measure_dcop(log(**{"xcasc.xmb[1]": {"gds": 2e-4}}), NETLIST, 556.0).figures
    strong = measure_dcop(log(), NETLIST, 556.0).figures
    assert weak["rout_mb_kohm"] < strong["rout_mb_kohm"]
    assert weak["rout_ma_kohm"] == pytest.approx(strong["rout_ma_kohm"])


def test_blocks_out_of_order_fail():
    order = ("xcasc.xmb[1]", "xcasc.xma[1]", "xcs.xmbld[1]", "xcg.xmcg[1]", "xcs.xmcs[1]", "xcg.xmsink[1]", "xfb.xmf")
    with pytest.raises(MeasureError, match="is not"):
        measure_dcop(log(order=order), NETLIST, 556.0)


def test_missing_parameter_fails():
    text = log().replace("        gds 0.0001\n", "", 1)
    with pytest.raises(MeasureError, match="gds"):
        measure_dcop(text, NETLIST, 556.0)


def test_missing_device_in_netlist_fails():
    with pytest.raises(MeasureError, match="mbld"):
        measure_dcop(log(), NETLIST.replace("XMBLD[1]", "XMOTHER"), 556.0)


def test_read_devices_keeps_order():
    assert [name for name, _ in read_devices(log())][:2] == ["n.xdut.xcasc.xma[1].n", "n.xdut.xcasc.xmb[1].n"]


def test_cli_without_log_fails(tmp_path, run_measure):
    (tmp_path / "cells.spice").write_text(NETLIST)
    done = run_measure("dcop", "--dir", tmp_path, "--netlist", tmp_path / "cells.spice")
    assert done.returncode == 1
    assert figures(done.stdout) == {}
