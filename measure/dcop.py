"""Cascode output resistance and bias levels."""

import os
import re
import sys
from pathlib import Path

from measure import cli
from measure.errors import MeasureError

SHOWN = ("ma", "mb", "mbld", "mcg", "mcs", "msink", "mf")
PARAMETERS = ("ids", "gm", "gmb", "gds", "vds", "vdss")
HEADROOM = ("mcg", "mcs", "msink", "ma", "mb", "mbld")
# the devices that must keep 0.15 V above Vdsat at every corner
HEADROOM_GUARDED = ("mcg", "mcs", "msink")
IN_BAND_SOURCE_OHM = 75.0


def read_levels(text):
    """Node voltages printed as 'v(node) = value'."""
    levels = {}
    for name, value in re.findall(r"(?m)^v\(([\w.]+)\)\s*=\s*(\S+)", text):
        levels[name.split(".")[-1]] = float(value)
    return levels


def read_devices(text):
    """Parameter blocks of ngspice's show command, in the order shown."""
    blocks = []
    for block in re.split(r"(?m)^\s*device\s+", text)[1:]:
        name = block.split()[0]
        values = dict(re.findall(r"(?m)^\s+(\w+)\s+([-+0-9.eE]+)\s*$", block))
        blocks.append((name, {key: float(value) for key, value in values.items()}))
    return blocks


def count_instances(netlist_text, cell, device):
    """Instances of one device group inside one subcircuit of the netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    found = re.findall(rf"(?im)^x{device}(\[\d+\])?\s", match.group(0))
    if not found:
        raise MeasureError(f"{cell} has no device {device}")
    return len(found)


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


def cascode_rout(ro, gm_total, source_ohm):
    """Output resistance of a cascode with source_ohm below it."""
    return ro + source_ohm * (1 + gm_total * ro)


def measure_dcop(text, netlist_text, load_ohm):
    levels = read_levels(text)
    blocks = read_devices(text)
    if len(blocks) < len(SHOWN):
        raise MeasureError(f"found {len(blocks)} device blocks, expected {len(SHOWN)}")
    devices = {}
    for key, (name, values) in zip(SHOWN, blocks):
        if f".x{key}" not in name.lower():
            raise MeasureError(f"device block {name} is not {key}")
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing:
            raise MeasureError(f"{key} lacks {', '.join(missing)}")
        devices[key] = values
    for node in ("in", "outp", "outn", "dcg", "x", "vddi"):
        if node not in levels:
            raise MeasureError(f"no level printed for {node}")
    counts = {
        "ma": count_instances(netlist_text, "elbal_casc", "ma"),
        "mb": count_instances(netlist_text, "elbal_casc", "mb"),
        "mbld": count_instances(netlist_text, "elbal_cs", "mbld"),
        "mcg": count_instances(netlist_text, "elbal_cg", "mcg"),
        "mcs": count_instances(netlist_text, "elbal_cs", "mcs"),
        "msink": count_instances(netlist_text, "elbal_cg", "msink"),
    }

    # whole groups from one device each
    def group(key):
        values, count = devices[key], counts.get(key, 1)
        return {"ro": 1 / (count * values["gds"]), "gm": count * (values["gm"] + values["gmb"])}

    ma, mb, mbld, mcg, mcs, mf = map(group, ("ma", "mb", "mbld", "mcg", "mcs", "mf"))

    # dcg sees MCG with the in-band source at in
    source_at_in = parallel(IN_BAND_SOURCE_OHM, 1 / mf["gm"])
    dcg_ohm = cascode_rout(mcg["ro"], mcg["gm"], source_at_in)
    rout_ma = cascode_rout(ma["ro"], ma["gm"], dcg_ohm)

    # x sees MCS in parallel with the source of MBLD
    into_mbld = (mbld["ro"] + load_ohm) / (1 + mbld["gm"] * mbld["ro"])
    rout_mb = cascode_rout(mb["ro"], mb["gm"], parallel(mcs["ro"], into_mbld))

    rle = parallel(load_ohm, 1000.0, rout_ma)
    result = cli.Result()
    for key in SHOWN:
        values = devices[key]
        result.note(
            f"{key}: {counts.get(key, 1)} x {values['ids'] * 1e3:.4g} mA,"
            f" gm/Id {values['gm'] / values['ids']:.3g}, Vds {values['vds']:.3g} V"
            f" against Vdsat {values['vdss']:.3g} V"
        )
    result.figure("in_dc_v", levels["in"])
    result.figure("dcg_v", levels["dcg"])
    result.figure("x_v", levels["x"])
    result.figure("rout_ma_kohm", rout_ma / 1e3)
    result.figure("rout_mb_kohm", rout_mb / 1e3)
    result.figure("rout_ma_over_rle", rout_ma / rle)
    result.figure("rout_mb_over_rle", rout_mb / rle)
    result.figure("gcg_ms", mcg["gm"] * 1e3)
    result.figure("gmcs_ms", devices["mcs"]["gm"] * counts["mcs"] * 1e3)
    # headroom above saturation
    margins = {key: devices[key]["vds"] - devices[key]["vdss"] for key in HEADROOM}
    for key, margin in margins.items():
        result.figure(f"{key}_vds_margin_v", margin)
    tightest = min(HEADROOM_GUARDED, key=margins.get)
    result.note(f"tightest headroom: {tightest}, {margins[tightest]:.3g} V above Vdsat")
    result.figure("headroom_min_v", margins[tightest])

    # branch currents from the drops across equal loads
    drop_p = levels["vddi"] - levels["outp"]
    drop_n = levels["vddi"] - levels["outn"]
    if not drop_p > 0 or not drop_n > 0:
        raise MeasureError(f"load drops {drop_p:.4g} V and {drop_n:.4g} V must be positive")
    result.figure("irln_over_irlp", drop_n / drop_p)
    return result


def main(argv=None):
    parser = cli.parser("dcop", __doc__)
    parser.add_argument("--netlist", help="cells netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--load-ohm", type=float, default=None,
                        help="RL in ohm (default: RBLD's r_dc from the log)")
    args = parser.parse_args(argv)

    def measure(folder):
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: not found")
        netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        if not netlist.is_file():
            raise MeasureError(f"netlist {netlist}: not found")
        text = log.read_text(errors="replace")
        load_ohm = args.load_ohm
        if load_ohm is None:
            found = re.search(r"(?m)^\s+r_dc\s+([-+0-9.eE]+)\s*$", text)
            if not found:
                raise MeasureError("no r_dc of RBLD in the log")
            load_ohm = float(found.group(1))
        return measure_dcop(text, netlist.read_text(errors="replace"), load_ohm)

    return cli.run("dcop", args, measure)


if __name__ == "__main__":
    sys.exit(main())
