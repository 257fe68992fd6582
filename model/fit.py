"""Model parameters from leaf measurements."""

import math

import numpy as np

from measure.errors import MeasureError
from measure.noise import BOLTZMANN

FIT_HZ = 500e6
WINDOW_V = 0.05
DEGREE = 5


def taylor(volts, amps, centre, window=WINDOW_V, degree=DEGREE):
    """First three Taylor coefficients of amps(volts) about centre, from a local polynomial."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1:
        raise MeasureError("sweep: voltage and current columns differ in length")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise MeasureError("sweep: a value is not finite")
    inside = np.abs(volts - centre) <= window * (1 + 1e-9)
    if volts.min() > centre - window * 0.99 or volts.max() < centre + window * 0.99:
        raise MeasureError(f"sweep: {volts.min():.4g} to {volts.max():.4g} V does not cover {centre:.4g} +- {window:g} V")
    if np.count_nonzero(inside) < 2 * degree + 1:
        raise MeasureError(f"sweep: only {np.count_nonzero(inside)} points within +- {window:g} V")
    coefficients = np.polynomial.polynomial.polyfit(volts[inside] - centre, amps[inside], degree)
    return coefficients[1], coefficients[2], coefficients[3]


def _omega(hertz):
    return 2 * math.pi * hertz


def _check(name, value, low, high, unit):
    if not np.isfinite(value) or not low <= value <= high:
        raise MeasureError(f"fit: {name} = {value:.4g} {unit} is outside {low:g} to {high:g} {unit}")
    return float(value)


def _cap(y, row, column, hertz):
    return y[row, column].imag / _omega(hertz)


def cg_parameters(y, hertz=FIT_HZ):
    """MCG and the sink, from the CG leaf with in, dcg and vg_cg held.

    The gate charge's response to the source and drain (cgs, cgd) and the reverse terms
    (csg, cdg) are taken apart, because the kit's charge model does not make them equal.
    The same holds between in and dcg, where CN2 adds to MCG's own source and drain charge.
    cdscg can be negative, as MCG's drain charge rises with its source in saturation.
    """
    gocg = y["dcg", "dcg"].real
    cgs = -_cap(y, "vg_cg", "in", hertz)
    cgd = -_cap(y, "vg_cg", "dcg", hertz)
    return {
        "gcg": _check("gcg", -y["dcg", "in"].real - gocg, 1e-4, 1, "S"),
        "gmcgg": _check("gmcgg", y["dcg", "vg_cg"].real, 1e-4, 1, "S"),
        "gocg": _check("gocg", gocg, 0, 0.1, "S"),
        "gsink": _check("gsink", y["in", "in"].real + y["dcg", "in"].real, -0.1, 0.1, "S"),
        "cgscg": _check("cgscg", cgs, 0, 1e-10, "F"),
        "cgdcg": _check("cgdcg", cgd, 0, 1e-10, "F"),
        "csgcg": _check("csgcg", -_cap(y, "in", "vg_cg", hertz), 0, 1e-10, "F"),
        "cdgcg": _check("cdgcg", -_cap(y, "dcg", "vg_cg", hertz), 0, 1e-10, "F"),
        "csdcg": _check("csdcg", -_cap(y, "in", "dcg", hertz), 0, 1e-10, "F"),
        "cdscg": _check("cdscg", -_cap(y, "dcg", "in", hertz), -1e-10, 1e-10, "F"),
        "cggcg": _check("cggcg", _cap(y, "vg_cg", "vg_cg", hertz), 0, 1e-10, "F"),
        "cin_cg": _check("cin_cg", _cap(y, "in", "in", hertz), 0, 1e-10, "F"),
        "cdcg_cg": _check("cdcg_cg", _cap(y, "dcg", "dcg", hertz), 0, 1e-10, "F"),
    }


def gate_node(y_drive, ratio, hertz, name):
    """Coupling and shunt of a gate fed through a series capacitor.

    y_drive is the admittance at the driven pin and ratio the gate's share of its voltage.
    """
    w = _omega(hertz)
    if ratio == 0 or ratio == 1:
        raise MeasureError(f"fit: {name} gate ratio is {ratio}")
    series = y_drive / (1j * w * (1 - ratio))
    shunt = y_drive / ratio
    return series.real, shunt


def cs_parameters(y, gate, low, hertz=FIT_HZ):
    """MCS with its coupling and MBLD, from the CS leaf with in, x, dbld and vb_casn held.

    gate is the MCS gate's share of the voltage at in, and low holds both at the low point.
    MCS's gate and drain reach each other through CIN, so both terms are scaled by gate.
    """
    w = _omega(hertz)
    cc, shunt = gate_node(y["in", "in"], gate, hertz, "MCS")
    _, low_shunt = gate_node(low["y_in_in"], low["gate"], low["hertz"], "MCS")
    gobld = -y["x", "dbld"].real
    gmbld = -y["dbld", "x"].real - gobld
    cgs = -_cap(y, "vb_casn", "x", hertz)
    drive = y["x", "in"] / gate
    cgd = (-y["in", "x"] / (1j * w * gate)).real

    # Take out the swing at x that returns through cgd and MCS, which the model carries itself
    loop = drive * cgd * gate / cc
    x_x = y["x", "x"] - loop
    return {
        "cc": _check("cc", cc, 1e-13, 1e-9, "F"),
        "cgcs": _check("cgcs", shunt.imag / w, 0, 1e-10, "F"),
        "rcs": _check("rcs", 1 / low_shunt.real, 10, 1e8, "ohm"),
        "gmcs": _check("gmcs", drive.real, 1e-4, 1, "S"),
        "cgdcs": _check("cgdcs", cgd, 0, 1e-10, "F"),
        "cdgcs": _check("cdgcs", -drive.imag / w, 0, 1e-10, "F"),
        "gmbld": _check("gmbld", gmbld, 0, 1, "S"),
        "gmbldg": _check("gmbldg", y["dbld", "vb_casn"].real, 0, 1, "S"),
        "gobld": _check("gobld", gobld, -1e-3, 0.1, "S"),
        "gocs": _check("gocs", x_x.real - gmbld - gobld, -0.01, 0.1, "S"),
        "cgdbld": _check("cgdbld", -_cap(y, "vb_casn", "dbld", hertz), 0, 1e-10, "F"),
        "cdgbld": _check("cdgbld", -_cap(y, "dbld", "vb_casn", hertz), 0, 1e-10, "F"),
        "cdbld_cs": _check("cdbld_cs", _cap(y, "dbld", "dbld", hertz), 0, 1e-10, "F"),
        "cgsbld": _check("cgsbld", cgs, 0, 1e-10, "F"),
        "csgbld": _check("csgbld", -_cap(y, "x", "vb_casn", hertz), 0, 1e-10, "F"),
        "csdbld": _check("csdbld", -_cap(y, "x", "dbld", hertz), -1e-10, 1e-10, "F"),
        "cdsbld": _check("cdsbld", -_cap(y, "dbld", "x", hertz), -1e-10, 1e-10, "F"),
        "cggbld": _check("cggbld", _cap(y, "vb_casn", "vb_casn", hertz), 0, 1e-10, "F"),
        "cx_cs": _check("cx_cs", x_x.imag / w, 0, 1e-10, "F"),
    }


def cascode_parameters(y, side, hertz=FIT_HZ):
    """One cascode and its load from the cascode leaf; side p is MA on dcg, n is MB on x.

    The source and drain terms (csd, cds) are kept apart like the gate terms, and cds is
    negative in saturation.
    """
    device, source, output, gate, node = {
        "p": ("a", "dcg", "outp", "vb_cas", "cdcg_casc"),
        "n": ("b", "x", "outn", "vb_casn", "cx_casc"),
    }[side]
    conductance = -y[source, output].real
    cgs = -_cap(y, gate, source, hertz)
    cgd = -_cap(y, gate, output, hertz)
    return {
        f"gm{device}": _check(f"gm{device}", y[source, source].real - conductance, 1e-4, 1, "S"),
        f"gm{device}g": _check(f"gm{device}g", y[output, gate].real, 1e-4, 1, "S"),
        f"go{device}": _check(f"go{device}", conductance, -1e-3, 0.1, "S"),
        f"rl{side}": _check(f"rl{side}", 1 / (y[output, output].real - conductance), 10, 1e5, "ohm"),
        f"cgs{device}": _check(f"cgs{device}", cgs, 0, 1e-10, "F"),
        f"cgd{device}": _check(f"cgd{device}", cgd, 0, 1e-10, "F"),
        f"csg{device}": _check(f"csg{device}", -_cap(y, source, gate, hertz), 0, 1e-10, "F"),
        f"cdg{device}": _check(f"cdg{device}", -_cap(y, output, gate, hertz), 0, 1e-10, "F"),
        f"csd{device}": _check(f"csd{device}", -_cap(y, source, output, hertz), -1e-10, 1e-10, "F"),
        f"cds{device}": _check(f"cds{device}", -_cap(y, output, source, hertz), -1e-10, 1e-10, "F"),
        f"cgg{device}": _check(f"cgg{device}", _cap(y, gate, gate, hertz), 0, 1e-10, "F"),
        f"c{side}": _check(f"c{side}", _cap(y, output, output, hertz), 0, 1e-10, "F"),
        node: _check(node, _cap(y, source, source, hertz), 0, 1e-10, "F"),
    }


def bleed_parameters(y, hertz=FIT_HZ):
    """RBLD and the capacitance at dbld from the cascode leaf."""
    return {
        "rbld": _check("rbld", 1 / y["dbld", "dbld"].real, 10, 1e5, "ohm"),
        "cdbld_casc": _check("cdbld_casc", _cap(y, "dbld", "dbld", hertz), 0, 1e-10, "F"),
    }


def bias_parameters(y, hertz=FIT_HZ):
    """Admittance of each AC-decoupled bias output, the others held."""
    result = {}
    for net, name in (("vg_cg", "cg"), ("vb_cas", "cas"), ("vb_casn", "casn")):
        result[f"gb{name}"] = _check(f"gb{name}", y[net, net].real, 0, 1, "S")
        result[f"cb{name}"] = _check(f"cb{name}", _cap(y, net, net, hertz), 0, 1e-9, "F")
    return result


def feedback_parameters(y, gate, low, hertz=FIT_HZ):
    """MF with CF and RF, from the feedback leaf driven at outp and at in."""
    w = _omega(hertz)
    cf, shunt = gate_node(y["outp", "outp"], gate, hertz, "MF")
    _, low_shunt = gate_node(low["y_outp_outp"], low["gate"], low["hertz"], "MF")
    return {
        "cf": _check("cf", cf, 1e-15, 1e-10, "F"),
        "cgf": _check("cgf", shunt.imag / w, 0, 1e-10, "F"),
        "rf": _check("rf", 1 / low_shunt.real, 100, 1e9, "ohm"),
        "gmf": _check("gmf", -(y["in", "outp"] / gate).real, 0, 0.1, "S"),
        "gmfs": _check("gmfs", y["in", "in"].real, 0, 0.1, "S"),
        "cin_fb": _check("cin_fb", y["in", "in"].imag / w, 0, 1e-10, "F"),
    }


def resistor_noise(transconductance, shunt, series, resistance, kelvin, hertz=FIT_HZ):
    """Noise current at a device's drain from the resistor that biases its gate.

    The gate is fed through the capacitor series from a held node, and shunt is the rest of
    the gate's admittance, the resistor included.
    """
    gate = 1 / (shunt + 1j * _omega(hertz) * series)
    return float(abs(transconductance * gate) ** 2 * 4 * BOLTZMANN * kelvin / resistance)


def split_noise(total, part, name):
    """Density of one source from a port that sees it with another, uncorrelated one."""
    value = total - part
    if not np.isfinite(value) or value < -0.02 * total:
        raise MeasureError(f"fit: {name} noise {value:.4g} A^2/Hz is negative ({total:.4g} less {part:.4g})")
    return max(float(value), 0.0)


def crossing(volts, first, second, name):
    """The one voltage where two swept currents are equal."""
    difference = np.asarray(first, dtype=float) - np.asarray(second, dtype=float)
    signs = np.signbit(difference)
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if changes.size != 1:
        raise MeasureError(f"operating point: the currents at {name} cross {changes.size} times in the sweep")
    index = changes[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(volts[index] + share * (volts[index + 1] - volts[index]))
