"""Leaf netlists as built and simulated."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
LEAVES = ("elbal_cg", "elbal_cs", "elbal_fb", "elbal_casc", "elbal_bias")
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def devices(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is not built: run make first"
    return [line.split() for line in path.read_text().splitlines() if line[:1] in "xX"]


@pytest.mark.parametrize("cell", LEAVES)
def test_kit_devices_only(cell):
    for words in devices(cell):
        model = [word for word in words[1:] if "=" not in word][-1]
        assert model.lower() in KIT_DEVICES, words
        assert all(word.lower() == "m=1" for word in words if word.lower().startswith("m=")), words


@pytest.mark.parametrize("cell", LEAVES)
def test_mos_lines_give_fingers(cell):
    for words in devices(cell):
        if any(word.startswith("sg13_hv_") for word in words):
            assert any(word.startswith("ng=") for word in words), words


def test_junction_areas_in_simulated_devices(tmp_path):
    print("netlist: running ngspice on the top level")
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    models = MODELS / "models"
    deck = f"""* junction areas
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {ROOT}/spice/elbal.spice
vdd vdd 0 3.3
iref vdd iref 100u
vin in 0 0.78
xdut in outp outn iref 0 vdd 0 elbal
.control
op
show n.xdut.xcs.xmcs[1].nsg13_hv_nmos : as ad ps pd
show n.xdut.xbias.xmp0.nsg13_hv_pmos : as ad ps pd
.endc
.end
"""
    (tmp_path / "areas.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "areas.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for name in ("as", "ad", "ps", "pd"):
        values = [float(value) for value in re.findall(rf"(?m)^\s+{name}\s+(\S+)\s*$", done.stdout)]
        assert len(values) == 2, done.stdout[-2000:]
        assert all(value > 0 for value in values), (name, values)
