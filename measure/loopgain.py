"""Loop gain of the MF feedback."""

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
    found = []
    scope = []
    for first, last, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            scope = []
        elif keyword == ".ends":
            found += _caps_in_scope(scope, output, supply, source)
            scope = []
        elif parts := element(line):
            scope.append((first, last, *parts))
    found += _caps_in_scope(scope, output, supply, source)
    if len(found) != 1:
        named = ", ".join(instance for _, _, instance, _ in found) or "none"
        raise MeasureError(f"{len(found)} cap_cmim between {output} and the gate of an NMOS"
                           f" from {supply} to {source}, not exactly one ({named})")
    return found[0]


def _caps_in_scope(scope, output, supply, source):
    gates = {nodes[1] for _, _, _, nodes, model in scope
             if "nmos" in model and len(nodes) >= 3 and {nodes[0], nodes[2]} == {supply, source}}
    return [(first, last, instance, nodes) for first, last, instance, nodes, model in scope
            if model == "cap_cmim" and len(nodes) == 2 and output in nodes
            and (set(nodes) - {output}) & gates]


def open_loop(text):
    """The netlist with the feedback MIM taken out, and that MIM's instance and nodes."""
    first, last, instance, nodes = feedback_cap(text)
    lines = text.splitlines()
    kept = lines[:first] + [f"* {instance} {' '.join(nodes)} cap_cmim taken out to open the MF loop"] + lines[last + 1:]
    return "\n".join(kept) + "\n", instance, nodes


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


def loop_figures(sweep_closed, sweep_open, point_closed, point_open, rs):
    """Figures of the loop gain from the tables of the closed and open runs."""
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

    low = ratio[0]
    return {
        "loop_gain_max": largest,
        "loop_gain_max_hz": at_hz,
        "loop_gain_500mhz": at_point,
    }, low, frequency[0]


AC_DECK = """* Elbal MF loop gain, {name}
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

xdut in outp outn iref vddi 0 elbal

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
    """Run the closed and open decks on signoff's header and netlist; their tables by name."""
    header, netlist, folder = environment()
    opened_text, instance, nodes = open_loop(netlist.read_text())
    print(f"loopgain: opening the loop at {instance} ({' '.join(nodes)})", flush=True)
    opened = folder / "cells_open.spice"
    opened.write_text(opened_text)

    tables = {}
    for name, cells in (("closed", netlist), ("open", opened)):
        print(f"loopgain: run {name}, rs {rs:g} ohm", flush=True)
        deck = AC_DECK.format(name=name, header=header, netlist=cells, rs=rs, board=BOARD_F,
                              points=POINTS_PER_DECADE, low=LOW_HZ, high=HIGH_HZ, point=POINT_HZ)
        tables |= run_text(folder, f"loop_{name}", deck, [f"{name}_sweep.dat", f"{name}_point.dat"])
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loopgain", description=__doc__)
    parser.add_argument("--rs", help="source resistance in ohm (default: $SIGNOFF_RS, else 75)")
    args = parser.parse_args(argv)
    try:
        rs = source_resistance(args.rs)
        tables = simulate(rs)
        figures, low, low_hz = loop_figures(tables["closed_sweep.dat"], tables["open_sweep.dat"],
                                            tables["closed_point.dat"], tables["open_point.dat"], rs)
    except MeasureError as error:
        print(f"loopgain: error: {error}", file=sys.stderr)
        return 1
    print(f"loopgain: return ratio at {low_hz / 1e6:g} MHz is {low.real:.4f}{low.imag:+.4f}j")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
