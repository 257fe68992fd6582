"""Elbal model fitted from its leaves, against the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.noise import noise_factor
from measure.sparam import reflection
from measure.table import complex_column, real_column
from model import fit
from model.ngspice import environment, run

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "elbal.va"
LOW_HZ = 1e6
AC_POINTS = "ac lin 3 1meg 999meg"
CONVERGED_V = 0.5e-3
PASSES = 12
X_LOW_V = 0.5
X_HIGH_V = 2.0
X_STEP_V = 0.005
BIAS_NETS = ("vg_cg", "vg_cs", "vg_f", "vb_sink", "vb_cas", "vb_casn")

WRITE = """set wr_singlescale
set wr_vecnames"""


def _number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"environment: {name} not set or not a number") from None


class Fit:
    """The leaf runs of one corner and the parameters they give."""

    def __init__(self):
        self.header, self.netlist, self.folder = environment()
        self.vdd = _number("SIGNOFF_VDD")
        self.kelvin = _number("SIGNOFF_TEMP") + 273.15

    def deck(self, name, body, tables):
        print(f"model: run {name}", flush=True)
        return run(self.folder, name, body, self.header, self.netlist, tables)

    # bias leaf
    def bias(self):
        nets = " ".join(f"v({net})" for net in BIAS_NETS)
        table = self.deck("bias", f"""
vdd vdd 0 {{vdd}}
vreference reference 0 {{vdd}}
iref reference iref dc 100u
xbias iref {' '.join(BIAS_NETS)} vdd 0 elbal_bias
.control
{WRITE}
dc iref 99u 101u 1u
let isupply = -i(vdd)
wrdata bias.dat v(iref) {nets} isupply
.endc
""", ["bias.dat"])["bias.dat"]
        middle = 1
        viref = real_column(table, "v(iref)")
        self.bias_v = {net: float(real_column(table, f"v({net})")[middle]) for net in BIAS_NETS}
        self.viref = float(viref[middle])
        self.riref = float((viref[2] - viref[0]) / 2e-6)
        self.ibias = float(real_column(table, "isupply")[middle])
        if viref.size != 3:
            raise MeasureError(f"bias: {viref.size} points in the sweep of iref, not 3")
        print("model: bias " + " ".join(f"{net}={volts:.4f}" for net, volts in self.bias_v.items()), flush=True)

    # operating point of the signal leaves
    def operating_point(self):
        bias = self.bias_v
        volts = {"dcg": 1.5, "x": 1.5, "dbld": self.vdd - 0.8, "outp": self.vdd - 0.8, "outn": self.vdd - 0.8}
        imf = 0.0
        for number in range(PASSES):
            cg = self.deck(f"op_cg_{number}", f"""
vdcg dcg 0 {volts['dcg']}
vgcg vg_cg 0 {bias['vg_cg']}
vsink vb_sink 0 {bias['vb_sink']}
imf 0 in {imf}
xcg in dcg vg_cg vb_sink 0 elbal_cg
.control
{WRITE}
op
let icg = -i(vdcg)
wrdata op_cg.dat v(in) icg
.endc
""", ["op_cg.dat"])["op_cg.dat"]
            vin = float(real_column(cg, "v(in)")[0])
            icg = float(real_column(cg, "icg")[0])

            fb = self.deck(f"op_fb_{number}", f"""
vdd vdd 0 {{vdd}}
voutp outp 0 {volts['outp']}
voutn outn 0 {volts['outn']}
vin in 0 {vin}
vgf vg_f 0 {bias['vg_f']}
xfb outp outn in vg_f vdd 0 elbal_fb
.control
{WRITE}
op
let imf = i(vin)
wrdata op_fb.dat imf
.endc
""", ["op_fb.dat"])["op_fb.dat"]
            imf = float(real_column(fb, "imf")[0])

            # MB and MBLD share x with a loop gain near -1, so x is solved from two sweeps
            cs = self.deck(f"op_cs_{number}", f"""
vin in 0 {vin}
vx x 0 {volts['x']}
vdbld dbld 0 {volts['dbld']}
vgcs vg_cs 0 {bias['vg_cs']}
vcasn vb_casn 0 {bias['vb_casn']}
xcs in x dbld vg_cs vb_casn 0 elbal_cs
.control
{WRITE}
dc vx {X_LOW_V} {X_HIGH_V} {X_STEP_V}
let ix = -i(vx)
let ibld = -i(vdbld)
wrdata op_cs.dat ix ibld
.endc
""", ["op_cs.dat"])["op_cs.dat"]
            sweep_x = real_column(cs, "v-sweep")
            ix = real_column(cs, "ix")
            ibld_x = real_column(cs, "ibld")

            casc = self.deck(f"op_casc_{number}", f"""
vdd vdd 0 {{vdd}}
vcas vb_cas 0 {bias['vb_cas']}
vcasn vb_casn 0 {bias['vb_casn']}
icg dcg 0 {icg}
vx x 0 {volts['x']}
ibld dbld 0 {float(np.interp(volts['x'], sweep_x, ibld_x))}
xcasc dcg x dbld vb_cas vb_casn outp outn vdd 0 elbal_casc
.control
{WRITE}
dc vx {X_LOW_V} {X_HIGH_V} {X_STEP_V}
let imb = i(vx)
wrdata op_casc.dat imb v(dcg) v(dbld) v(outp) v(outn)
.endc
""", ["op_casc.dat"])["op_casc.dat"]
            if not np.allclose(real_column(casc, "v-sweep"), sweep_x):
                raise MeasureError("operating point: the two sweeps of x differ")
            vx = fit.crossing(sweep_x, ix, real_column(casc, "imb"), "x")
            ibld = float(np.interp(vx, sweep_x, ibld_x))
            ics = float(np.interp(vx, sweep_x, ix)) + ibld
            new = {"x": vx} | {net: float(np.interp(vx, sweep_x, real_column(casc, f"v({net})"))) for net in ("dcg", "dbld", "outp", "outn")}
            moved = max(volts, key=lambda net: abs(new[net] - volts[net]))
            change = abs(new[moved] - volts[moved])
            volts = new
            print(f"model: pass {number + 1}, largest change {change * 1e3:.3f} mV at {moved}", flush=True)
            if change < CONVERGED_V and number > 0:
                break
        else:
            raise MeasureError(f"operating point: still moving {change * 1e3:.2f} mV after {PASSES} passes")
        self.volts = volts | {"in": vin}
        self.currents = {"icg": icg, "ics": ics, "ibld": ibld, "imf": imf}
        print("model: op " + " ".join(f"{net}={value:.4f}" for net, value in self.volts.items()), flush=True)
        print("model: op " + " ".join(f"{name}={value * 1e3:.4f}m" for name, value in self.currents.items()), flush=True)

    def admittances(self, name, instance, ports, probes=()):
        """Admittances of a leaf with every port held at its operating point, one port driven at a time."""
        volts = self.volts | self.bias_v
        sources = "\n".join(f"v{port} {port} 0 dc {volts[port]} ac 0" for port in ports)
        columns = " ".join([f"y{port}" for port in ports] + [f"v({probe})" for probe in probes])
        lets = "\n".join(f"let y{port} = -i(v{port})" for port in ports)
        runs = []
        for port in ports:
            runs.append(f"""alter @v{port}[acmag] = 1
{AC_POINTS}
{lets}
wrdata {name}_{port}.dat {columns}
alter @v{port}[acmag] = 0""")
        tables = self.deck(f"ac_{name}", f"""
{sources}
{instance}
.control
{WRITE}
{chr(10).join(runs)}
.endc
""", [f"{name}_{port}.dat" for port in ports])
        low, high = {}, {}
        for port in ports:
            table = tables[f"{name}_{port}.dat"]
            frequency = real_column(table, "frequency")
            if not np.allclose(frequency, [LOW_HZ, fit.FIT_HZ, 999e6]):
                raise MeasureError(f"ac_{name}: frequencies {frequency} are not 1, 500 and 999 MHz")
            for other in ports:
                low[other, port], high[other, port] = complex_column(table, f"y{other}")[:2]
            for probe in probes:
                low[probe, port], high[probe, port] = complex_column(table, f"v({probe})")[:2]
        return high, low

    def noise(self, name, instance, sources, ports):
        """Current noise density into each held port at the fit frequency."""
        result = {}
        for port in ports:
            table = self.deck(f"noise_{name}_{port}", f"""
{sources}
hsense sense 0 v{port} 1
vreference reference 0 dc 0 ac 1
{instance}
.control
{WRITE}
noise v(sense) vreference lin 1 {fit.FIT_HZ:g} {fit.FIT_HZ:g}
setplot noise1
wrdata noise_{name}_{port}.dat onoise_spectrum
.endc
""", [f"noise_{name}_{port}.dat"])[f"noise_{name}_{port}.dat"]
            result[port] = float(real_column(table, "onoise_spectrum")[0]) ** 2
        return result

    def sweep(self, name, instance, sources, swept, centre, probe):
        """DC current of a held port against one swept source."""
        step = 2e-3
        table = self.deck(f"dc_{name}", f"""
{sources}
{instance}
.control
{WRITE}
* Converge tightly, since the cubic term is a small part of each point
option reltol=1e-7 abstol=1e-15 vntol=1e-9
dc {swept} {centre - 0.1:.6f} {centre + 0.1:.6f} {step}
let current = -i({probe})
wrdata dc_{name}.dat current
.endc
""", [f"dc_{name}.dat"])[f"dc_{name}.dat"]
        return real_column(table, "v-sweep"), real_column(table, "current")

    # leaf parameters
    def parameters(self):
        volts, bias = self.volts, self.bias_v
        params = {}

        # bias leaf outputs; vg_cs, vg_f and vb_sink stay free, as only resistors and gates load them
        bias_instance = f"vdd vdd 0 {{vdd}}\niref vdd iref dc 100u\nxbias iref {' '.join(BIAS_NETS)} vdd 0 elbal_bias"
        y, _ = self.admittances("bias", bias_instance, ["vg_cg", "vb_cas", "vb_casn"])
        params |= fit.bias_parameters(y)
        held = "\n".join(f"v{net} {net} 0 dc {bias[net]}" for net in ("vg_cg", "vb_cas", "vb_casn"))
        noise = self.noise("bias", bias_instance, held, ["vg_cg", "vb_cas", "vb_casn"])
        params |= {"snbcg": noise["vg_cg"], "snbcas": noise["vb_cas"], "snbcasn": noise["vb_casn"]}

        # CG leaf
        cg_instance = f"vsink vb_sink 0 {bias['vb_sink']}\nxcg in dcg vg_cg vb_sink 0 elbal_cg"
        y, _ = self.admittances("cg", cg_instance, ["in", "dcg", "vg_cg"])
        params |= fit.cg_parameters(y)
        held = f"vin in 0 dc {volts['in']}\nvdcg dcg 0 dc {volts['dcg']}\nvgcg vg_cg 0 {bias['vg_cg']}"
        noise = self.noise("cg", cg_instance, held, ["in", "dcg"])
        params["sncg"] = noise["dcg"]
        params["snsink"] = fit.split_noise(noise["in"], noise["dcg"], "sink")
        volts_swept, current = self.sweep("cg", cg_instance, held, "vin", volts["in"], "vdcg")
        _, second, third = fit.taylor(volts_swept, current, volts["in"])
        # The drive of MCG is the fall of in, so odd terms change sign
        params["gcg2"], params["gcg3"] = second, -third

        # CS leaf
        cs_instance = f"vgcs vg_cs 0 {bias['vg_cs']}\nxcs in x dbld vg_cs vb_casn 0 elbal_cs"
        y, low = self.admittances("cs", cs_instance, ["in", "x", "dbld", "vb_casn"], probes=["xcs.gcs"])
        low = {"y_in_in": low["in", "in"], "gate": low["xcs.gcs", "in"], "hertz": LOW_HZ}
        params |= fit.cs_parameters(y, y["xcs.gcs", "in"], low)
        held = f"vin in 0 dc {volts['in']}\nvx x 0 dc {volts['x']}\nvdbld dbld 0 dc {volts['dbld']}\nvcasn vb_casn 0 {bias['vb_casn']}"
        noise = self.noise("cs", cs_instance, held, ["x", "dbld"])
        params["snbld"] = noise["dbld"]
        # The model adds RCS's own noise, so its share at x comes out of MCS's
        shunt = 1 / params["rcs"] + 2j * math.pi * fit.FIT_HZ * params["cgcs"]
        rcs_share = fit.resistor_noise(params["gmcs"], shunt, params["cc"], params["rcs"], self.kelvin)
        params["sncs"] = fit.split_noise(noise["x"], noise["dbld"] + rcs_share, "MCS")
        leaf = "xcs in x dbld vg_cs vb_casn 0 elbal_cs"
        gate_held = f"{held}\nvgcs vg_cs 0 dc {bias['vg_cs']}"
        volts_swept, current = self.sweep("cs", leaf, gate_held, "vgcs", bias["vg_cs"], "vx")
        # x takes the MCS current less MBLD's, which the dbld source gives back
        _, bleed = self.sweep("bld", leaf, gate_held, "vgcs", bias["vg_cs"], "vdbld")
        _, second, third = fit.taylor(volts_swept, current + bleed, bias["vg_cs"])
        params["gmcs2"], params["gmcs3"] = second, third

        # cascode leaf
        casc_instance = "vdd vdd 0 {vdd}\nxcasc dcg x dbld vb_cas vb_casn outp outn vdd 0 elbal_casc"
        ports = ["dcg", "x", "dbld", "outp", "outn", "vb_cas", "vb_casn"]
        y, _ = self.admittances("casc", casc_instance, ports)
        params |= fit.cascode_parameters(y, "p")
        params |= fit.cascode_parameters(y, "n")
        params |= fit.bleed_parameters(y)
        held = "\n".join(f"v{port} {port} 0 dc {(volts | bias)[port]}" for port in ports)
        noise = self.noise("casc", casc_instance, held, ["dcg", "outp", "x", "outn", "dbld"])
        params["sna"] = noise["dcg"]
        params["snrlp"] = fit.split_noise(noise["outp"], noise["dcg"], "RLp")
        params["snb"] = noise["x"]
        params["snrln"] = fit.split_noise(noise["outn"], noise["x"], "RLn")
        params["snrbld"] = noise["dbld"]

        # feedback leaf
        fb_instance = f"vdd vdd 0 {{vdd}}\nvgf vg_f 0 {bias['vg_f']}\nxfb outp outn in vg_f vdd 0 elbal_fb"
        y, low = self.admittances("fb", fb_instance, ["outp", "outn", "in"], probes=["xfb.gf"])
        low = {"y_outp_outp": low["outp", "outp"], "gate": low["xfb.gf", "outp"], "hertz": LOW_HZ}
        params |= fit.feedback_parameters(y, y["xfb.gf", "outp"], low)
        held = "\n".join(f"v{port} {port} 0 dc {volts[port]}" for port in ["in", "outp", "outn"])
        shunt = 1 / params["rf"] + 2j * math.pi * fit.FIT_HZ * params["cgf"]
        rf_share = fit.resistor_noise(params["gmf"], shunt, params["cf"], params["rf"], self.kelvin)
        params["snf"] = fit.split_noise(self.noise("fb", fb_instance, held, ["in"])["in"], rf_share, "MF")
        volts_swept, current = self.sweep("fb", "xfb outp outn in vg_f vdd 0 elbal_fb",
                                          f"vdd vdd 0 {{vdd}}\n{held}\nvgf vg_f 0 dc {bias['vg_f']}", "vgf", bias["vg_f"], "vin")
        # The in source takes MF's current, so the sweep reads it with its sign reversed
        _, second, third = fit.taylor(volts_swept, -current, bias["vg_f"])
        params["gmf2"], params["gmf3"] = second, third

        self.params = params
        return params

    def card(self, wiring):
        """The model's instance parameters, with the wiring capacitance of each node added."""
        p, volts, currents, bias = self.params, self.volts, self.currents, self.bias_v
        return {
            "vin": volts["in"], "vdcg": volts["dcg"], "vx": volts["x"], "vdbld": volts["dbld"], "voutp": volts["outp"], "voutn": volts["outn"],
            "vgcg": bias["vg_cg"], "vgcs": bias["vg_cs"], "vgf": bias["vg_f"], "vcas": bias["vb_cas"], "vcasn": bias["vb_casn"],
            "icg": currents["icg"], "ics": currents["ics"], "ibld": currents["ibld"], "imf": currents["imf"],
            "ibias": self.ibias, "iref0": 100e-6, "viref": self.viref, "riref": self.riref,
            "gbcg": p["gbcg"], "cbcg": p["cbcg"] + p["cggcg"] + wiring["vg_cg"],
            "gbcas": p["gbcas"], "cbcas": p["cbcas"] + p["cgga"] + wiring["vb_cas"],
            "gbcasn": p["gbcasn"], "cbcasn": p["cbcasn"] + p["cggb"] + p["cggbld"] + wiring["vb_casn"],
            "gcg": p["gcg"], "gcg2": p["gcg2"], "gcg3": p["gcg3"], "gmcgg": p["gmcgg"], "gocg": p["gocg"],
            "cgscg": p["cgscg"], "cgdcg": p["cgdcg"], "csgcg": p["csgcg"], "cdgcg": p["cdgcg"],
            "csdcg": p["csdcg"], "cdscg": p["cdscg"], "gsink": p["gsink"],
            "cin": p["cin_cg"] + p["cin_fb"] + wiring["in"], "cdcg": p["cdcg_cg"] + p["cdcg_casc"] + wiring["dcg"],
            "gma": p["gma"], "gmag": p["gmag"], "goa": p["goa"], "cgsa": p["cgsa"], "cgda": p["cgda"], "csga": p["csga"], "cdga": p["cdga"],
            "csda": p["csda"], "cdsa": p["cdsa"],
            "rlp": p["rlp"], "cp": p["cp"] + wiring["outp"],
            "cc": p["cc"], "rcs": p["rcs"], "cgcs": p["cgcs"] + wiring["gcs"],
            "gmcs": p["gmcs"], "gmcs2": p["gmcs2"], "gmcs3": p["gmcs3"], "gocs": p["gocs"], "cgdcs": p["cgdcs"], "cdgcs": p["cdgcs"],
            "cx": p["cx_cs"] + p["cx_casc"] + wiring["x"],
            "gmbld": p["gmbld"], "gmbldg": p["gmbldg"], "gobld": p["gobld"], "cgsbld": p["cgsbld"], "csgbld": p["csgbld"],
            "cgdbld": p["cgdbld"], "cdgbld": p["cdgbld"], "csdbld": p["csdbld"], "cdsbld": p["cdsbld"], "rbld": p["rbld"],
            "cdbld": p["cdbld_cs"] + p["cdbld_casc"] + wiring["dbld"],
            "gmb": p["gmb"], "gmbg": p["gmbg"], "gob": p["gob"], "cgsb": p["cgsb"], "cgdb": p["cgdb"], "csgb": p["csgb"], "cdgb": p["cdgb"],
            "csdb": p["csdb"], "cdsb": p["cdsb"],
            "rln": p["rln"], "cn": p["cn"] + wiring["outn"],
            "cf": p["cf"], "rf": p["rf"], "cgf": p["cgf"] + (wiring["gf"] + wiring["gfd"]) / 2, "gmf": p["gmf"], "gmfs": p["gmfs"],
            "gmf2": p["gmf2"], "gmf3": p["gmf3"],
            "sncg": p["sncg"], "snsink": p["snsink"], "sna": p["sna"], "snrlp": p["snrlp"],
            "sncs": p["sncs"], "snbld": p["snbld"], "snb": p["snb"], "snrln": p["snrln"], "snrbld": p["snrbld"], "snf": p["snf"],
            "snbcg": p["snbcg"], "snbcas": p["snbcas"], "snbcasn": p["snbcasn"],
        }


WIRED_NETS = {"in": "in", "outp": "outp", "outn": "outn", "dcg": "dcg", "x": "x", "dbld": "dbld", "vg_cg": "vg_cg",
              "vb_cas": "vb_cas", "vb_casn": "vb_casn", "gcs": "xcs_gcs", "gf": "xfb_gf", "gfd": "xfb_gfd"}
COUPLINGS = {
    "cwindcg": ("in", "dcg"), "cwingcs": ("in", "gcs"), "cwdcgoutp": ("dcg", "outp"), "cwdcggate": ("dcg", "vg_cg"),
    "cwdcgcas": ("dcg", "vb_cas"), "cwxgcs": ("x", "gcs"), "cwxoutn": ("x", "outn"), "cwxcasn": ("x", "vb_casn"),
    "cwoutncasn": ("outn", "vb_casn"), "cwoutpcas": ("outp", "vb_cas"), "cwoutpoutn": ("outp", "outn"),
    "cwdbldx": ("dbld", "x"), "cwdbldcasn": ("dbld", "vb_casn"),
}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 3.1e-14 or 40f; None when it is no plain number."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if match is None:
        return None
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def wiring(netlist):
    """Wiring capacitance of the top cell: couplings between model nodes, and the rest of each node's to ground."""
    lines = Path(netlist).read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt elbal "))
    except StopIteration:
        raise MeasureError(f"{netlist}: no .subckt elbal") from None
    grounded = {node: 0.0 for node in WIRED_NETS}
    coupled = {name: 0.0 for name in COUPLINGS}
    pairs = {frozenset(nodes): name for name, nodes in COUPLINGS.items()}
    by_net = {net: node for node, net in WIRED_NETS.items()}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".ends":
            return grounded, coupled
        if fields[0][0] not in "cC" or len(fields) < 4:
            continue
        farads = spice_number(fields[3])
        if farads is None:
            raise MeasureError(f"{netlist}: capacitor line {line!r} has no plain value")
        nodes = [by_net.get(net) for net in fields[1:3]]
        if frozenset(nodes) in pairs:
            coupled[pairs[frozenset(nodes)]] += farads
            continue
        for node in nodes:
            if node is not None:
                grounded[node] += farads
    raise MeasureError(f"{netlist}: .subckt elbal has no .ends")


def model_card(values):
    """A .model line of the compiled module."""
    pairs = [f"+ {name}={value:.6e}" for name, value in values.items()]
    return "\n".join([".model elbal_model elbal", *pairs])


BENCH = """vdd vsup 0 {{vdd}}
rsup vsup vddi 1
iref vddi iref 100u
vs src 0 dc 0 ac 1
* 75 ohm source at 290 K, since a resistor's temp is an offset from 27 C
rs src sig 75 temp=-10.15
cboard sig in 1n
rload outp outn 2k noisy=0
cloadp outp 0 0.25p
cloadn outn 0 0.25p
{dut}
.control
{write}
ac lin 1 500meg 500meg
let gain = db(v(outp) - v(outn)) - db(v(in))
wrdata {name}.dat gain
noise v(outp,outn) vs lin 1 500meg 500meg
setplot noise1
let inoise = inoise_spectrum
wrdata {name}_noise.dat inoise
ac lin 3 48meg 860meg
let iin = -i(vs)
wrdata {name}_band.dat in outp outn iin
.endc
"""


def gain_and_noise(folder, name, dut, header, netlist, osdi=None):
    """Gain and noise figure at 500 MHz, and gain, S11 and balance at the band edges, on the bench's source and load."""
    tables = run(folder, name, BENCH.format(dut=dut, write=WRITE, name=name), header, netlist,
                 [f"{name}.dat", f"{name}_noise.dat", f"{name}_band.dat"], osdi)
    factor = noise_factor(real_column(tables[f"{name}_noise.dat"], "inoise"))[0]
    figures = {"gain_500": float(real_column(tables[f"{name}.dat"], "gain")[0]), "nf_500": 10 * math.log10(factor)}
    band = tables[f"{name}_band.dat"]
    frequency = real_column(band, "frequency")
    if not np.allclose(frequency, [48e6, 454e6, 860e6]):
        raise MeasureError(f"{name}: band frequencies {frequency} are not 48, 454 and 860 MHz")
    vin, outp, outn = (complex_column(band, column) for column in ("in", "outp", "outn"))
    s11 = np.abs(reflection(vin / complex_column(band, "iin")))
    for index, mhz in ((0, 48), (2, 860)):
        figures[f"gain_{mhz}"] = 20 * math.log10(abs(outp[index] - outn[index]) / abs(vin[index]))
    for index, mhz in ((0, 48), (2, 860)):
        figures[f"s11_{mhz}"] = 20 * math.log10(s11[index])
    figures["imbalance_860"] = abs(20 * math.log10(abs(outp[2] / outn[2])))
    figures["phase_860"] = abs(180 - abs(math.degrees(np.angle(outp[2] / outn[2]))))
    return figures


def compile_model(folder):
    target = folder / "elbal.osdi"
    if shutil.which("openvaf") is None:
        raise MeasureError("openvaf not found")
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE}; see {folder / 'openvaf.log'}")
    return target


def fit_and_compare():
    """Fit the model at the corner that signoff gives, and take the gain of model and transistors."""
    leaves = Fit()
    leaves.bias()
    leaves.operating_point()
    leaves.parameters()
    wires, couplings = wiring(leaves.netlist)
    print("model: wiring " + " ".join(f"{node}={farads * 1e15:.1f}f" for node, farads in (wires | couplings).items()), flush=True)
    values = leaves.card(wires) | couplings
    card = model_card(values)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (leaves.folder / "elbal_model.spice").write_text(f"* Elbal model card, corner {corner}, fitted by model/extract.py\n{card}\n")
    osdi = compile_model(leaves.folder)
    model = gain_and_noise(leaves.folder, "gain_model", f"nlna in outp outn iref vddi 0 elbal_model\n{card}", leaves.header, None, osdi)
    transistors = gain_and_noise(leaves.folder, "gain_transistors", "xdut in outp outn iref 0 vddi 0 elbal", leaves.header, leaves.netlist)
    return values, model, transistors


def main():
    try:
        values, model, transistors = fit_and_compare()
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("model: card " + " ".join(f"{name}={value:.4g}" for name, value in values.items()))
    units = {"gain": "db", "nf": "db", "s11": "db", "imbalance": "db", "phase": "deg"}
    for name in ("gain_48", "gain_860", "s11_48", "s11_860", "imbalance_860", "phase_860", "nf_500"):
        unit = units[name.split("_")[0]]
        print(f"{name}_model_{unit} = {model[name]:.4f}")
        print(f"{name}_transistors_{unit} = {transistors[name]:.4f}")
    print(f"gain_model_db = {model['gain_500']:.4f}")
    print(f"gain_transistors_db = {transistors['gain_500']:.4f}")
    print(f"gain_err_db = {abs(model['gain_500'] - transistors['gain_500']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
