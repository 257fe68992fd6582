"""Loop gain of the MF feedback and CN2."""

import argparse
import math
import os
import sys

import numpy as np

from measure.errors import MeasureError
from measure.table import complex_column, real_column
from model.ngspice import environment, run_text

BOARD_F = 1e-9
LOW_HZ = 10e6
HIGH_HZ = 20e9
POINT_HZ = 500e6
POINTS_PER_DECADE = 50
DEFAULT_RS = 75.0


def logical_lines(text):
    """(first, last, text) of each logical line, with + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            first, _, joined = lines[-1]
            lines[-1] = (first, number, joined + " " + line[1:])
        else:
            lines.append((number, number, line))
    return lines


def element(line):
    """(instance, nodes, model) of an X or M line, else None."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    positional = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word)
    if len(positional) < 2:
        return None
    return words[0], [node.lower() for node in positional[:-1]], positional[-1].lower()


def feedback_cap(text, output="outp", supply="vdd", source="in"):
    """Line span and nodes of the MIM between OUTPUT and the gate of the follower feeding SOURCE.

    The follower is the NMOS with one diffusion on SUPPLY and the other on SOURCE. Drain and source
    are taken in either order, because the extracted netlist does not keep them.
    """
    def pick(scope):
        gates = {nodes[1] for _, _, _, nodes, model in scope
                 if "nmos" in model and len(nodes) >= 3 and {nodes[0], nodes[2]} == {supply, source}}
        return _caps_between(scope, output, gates)

    return _only_cap(text, pick, f"between {output} and the gate of an NMOS from {supply} to {source}")


def neutralization_cap(text, source="in", gate="vg_cg"):
    """Line span and nodes of the MIM between SOURCE and the drain of the common-gate NMOS.

    The common-gate device is the NMOS gated by GATE with a diffusion on SOURCE, and its other
    diffusion is the drain. MA is not used to find it, because MA sits in another leaf of the
    schematic and only the extracted netlist would show both.
    """
    def pick(scope):
        drains = set()
        for _, _, _, nodes, model in scope:
            if "nmos" in model and len(nodes) >= 3 and nodes[1] == gate and source in (nodes[0], nodes[2]):
                drains |= {nodes[0], nodes[2]} - {source}
        return _caps_between(scope, source, drains)

    return _only_cap(text, pick, f"between {source} and the drain of an NMOS gated by {gate} from {source}")


def _only_cap(text, pick, where):
    found = []
    scope = []
    for first, last, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            scope = []
        elif keyword == ".ends":
            found += pick(scope)
            scope = []
        elif parts := element(line):
            scope.append((first, last, *parts))
    found += pick(scope)
    if len(found) != 1:
        named = ", ".join(instance for _, _, instance, _ in found) or "none"
        raise MeasureError(f"{len(found)} cap_cmim {where}, not exactly one ({named})")
    return found[0]


def _caps_between(scope, node, others):
    return [(first, last, instance, nodes) for first, last, instance, nodes, model in scope
            if model == "cap_cmim" and len(nodes) == 2 and node in nodes
            and (set(nodes) - {node}) & others]


def without(text, caps, loops):
    """The netlist with the given MIMs commented out."""
    lines = text.splitlines()
    for first, last, instance, nodes in sorted(caps, reverse=True):
        lines[first:last + 1] = [f"* {instance} {' '.join(nodes)} cap_cmim taken out to open the {loops}"]
    return "\n".join(lines) + "\n"


def open_netlists(text):
    """Copies without CF and without CF and CN2, and the two MIMs as (instance, nodes)."""
    cf = feedback_cap(text)
    cn2 = neutralization_cap(text)
    mf_open = without(text, [cf], "MF loop")
    both_open = without(text, [cf, cn2], "MF and CN2 loops")
    return mf_open, both_open, cf[2:], cn2[2:]


def source_admittance(frequency, rs, board=BOARD_F):
    """Admittance of the source resistance behind the board capacitor."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return 1 / (rs + 1 / (1j * omega * board))


def input_admittance(table):
    """Admittance into in, from the current that the source drives into it."""
    frequency = real_column(table, "frequency")
    volts = complex_column(table, "v(in)")
    if np.any(volts == 0):
        raise MeasureError(f"{table.path}: v(in) is zero, so the admittance is undefined")
    return frequency, complex_column(table, "iin") / volts


def return_ratio(frequency, closed, opened, rs):
    """Return ratio at in with the source attached; positive where the feedback is positive."""
    feedback = closed - opened
    return -feedback / (source_admittance(frequency, rs) + opened)


def peak(frequency, magnitude):
    """Largest magnitude and its frequency."""
    magnitude = np.asarray(magnitude, dtype=float)
    if magnitude.size == 0:
        raise MeasureError("no points to take the peak of")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the loop gain has points that are not finite")
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(frequency[index])


def same_frequencies(closed, opened, where):
    if closed.shape != opened.shape or not np.allclose(closed, opened, rtol=1e-9):
        raise MeasureError(f"{where}: the closed and open runs have different frequencies")


def ratio_figures(sweep_closed, sweep_open, point_closed, point_open, rs):
    """Peak, its frequency, magnitude at the point, and the lowest point of one return ratio."""
    # sweep
    frequency, closed = input_admittance(sweep_closed)
    frequency_open, opened = input_admittance(sweep_open)
    same_frequencies(frequency, frequency_open, "sweep")
    if frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
        raise MeasureError(f"sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz,"
                           f" not {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    ratio = return_ratio(frequency, closed, opened, rs)
    largest, at_hz = peak(frequency, np.abs(ratio))

    # single point
    spot, closed_spot = input_admittance(point_closed)
    spot_open, open_spot = input_admittance(point_open)
    same_frequencies(spot, spot_open, "point")
    if spot.size != 1 or not math.isclose(spot[0], POINT_HZ, rel_tol=1e-6):
        raise MeasureError(f"point run is at {spot} Hz, not {POINT_HZ:g} Hz alone")
    at_point = abs(return_ratio(spot, closed_spot, open_spot, rs)[0])
    return largest, at_hz, at_point, ratio[0], frequency[0]


def loop_figures(tables, rs):
    """Figures of both loops together and of MF alone, from the tables of the three runs.

    TABLES holds closed_sweep, closed_point and the same of mf_open (CF taken out) and open
    (CF and CN2 taken out).
    """
    def figures(opened):
        return ratio_figures(tables["closed_sweep"], tables[f"{opened}_sweep"],
                             tables["closed_point"], tables[f"{opened}_point"], rs)

    largest, at_hz, at_point, low, low_hz = figures("open")
    mf_largest, mf_at_hz, mf_at_point, _, _ = figures("mf_open")
    return {
        "loop_gain_max": largest,
        "loop_gain_max_hz": at_hz,
        "loop_gain_500mhz": at_point,
        "mf_loop_gain_max": mf_largest,
        "mf_loop_gain_max_hz": mf_at_hz,
        "mf_loop_gain_500mhz": mf_at_point,
    }, low, low_hz


AC_DECK = """* Elbal loop gain, {name}
.include "{header}"
.include "{netlist}"

vdd vsup 0 {{vdd}}
rsup vsup vddi 1
iref vddi iref 100u

* source and board coupling capacitor
vs src 0 dc 0 ac 1
rs src sig {rs}
cboard sig in {board}

* mixer switch pair
rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref 0 vddi 0 elbal

.control
set wr_singlescale
set wr_vecnames
ac dec {points} {low} {high}
let iin = -i(vs)
wrdata {name}_sweep.dat v(in) iin
ac lin 1 {point} {point}
let iin = -i(vs)
wrdata {name}_point.dat v(in) iin
.endc
.end
"""


def source_resistance(option):
    """Source resistance from --rs, else from SIGNOFF_RS, else the default."""
    text = option if option is not None else os.environ.get("SIGNOFF_RS", str(DEFAULT_RS))
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"source resistance {text!r} is not a number") from None
    if not value > 0:
        raise MeasureError(f"source resistance {value:g} ohm must be positive")
    return value


def simulate(rs):
    """Run the closed and both open decks on signoff's header and netlist; their tables by name."""
    header, netlist, folder = environment()
    mf_text, open_text, cf, cn2 = open_netlists(netlist.read_text())
    for loop, (instance, nodes) in (("MF", cf), ("CN2", cn2)):
        print(f"loopgain: opening the {loop} loop at {instance} ({' '.join(nodes)})", flush=True)
    mf_open = folder / "cells_mf_open.spice"
    mf_open.write_text(mf_text)
    both_open = folder / "cells_open.spice"
    both_open.write_text(open_text)

    tables = {}
    for name, cells in (("closed", netlist), ("mf_open", mf_open), ("open", both_open)):
        print(f"loopgain: run {name}, rs {rs:g} ohm", flush=True)
        deck = AC_DECK.format(name=name, header=header, netlist=cells, rs=rs, board=BOARD_F,
                              points=POINTS_PER_DECADE, low=LOW_HZ, high=HIGH_HZ, point=POINT_HZ)
        found = run_text(folder, f"loop_{name}", deck, [f"{name}_sweep.dat", f"{name}_point.dat"])
        tables |= {table.removesuffix(".dat"): value for table, value in found.items()}
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loopgain", description=__doc__)
    parser.add_argument("--rs", help="source resistance in ohm (default: $SIGNOFF_RS, else 75)")
    args = parser.parse_args(argv)
    try:
        rs = source_resistance(args.rs)
        tables = simulate(rs)
        figures, low, low_hz = loop_figures(tables, rs)
    except MeasureError as error:
        print(f"loopgain: error: {error}", file=sys.stderr)
        return 1
    print(f"loopgain: return ratio at {low_hz / 1e6:g} MHz is {low.real:.4f}{low.imag:+.4f}j")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
