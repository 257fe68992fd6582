"""Settled 1 dB compression bench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from measure import p1db
from measure.errors import MeasureError
from measure.p1db import COMPRESSION_DB, NotBracketed, source_amplitude
from measure.table import read_table
from model.ngspice import ERRORS, environment

# Quick sweep, each level from the operating point, upwards until one is compressed by 1 dB
SWEEP_DBM = (-40, -12, -6, -3, 0, 3, 6, 9, 12)
SWEEP_RECORD = 60e-9

# Staircase, each level held for five of the slowest time constants at in (0.33 us)
SMALL_DBM = -40
SMALL_HOLD = 100e-9
HOLD = 5 * 0.33e-6
STEP_DB = 2.0
BELOW_DB = 0.5
RUNS = 3
SHIFT_DB = (0.5, 2.0)
TIME_STEP = 50e-12

# Devices probed for Vds - Vdsat, by leaf and device group of the schematic netlist
PROBED = {"ma": ("elbal_casc", "xma"), "msink": ("elbal_cg", "xmsink"), "mcg": ("elbal_cg", "xmcg")}
DEVICE_MODEL = "sg13_hv_nmos"
MERGED_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

FIXTURE = """vdd vsup 0 {{vdd}}
rsup vsup vddi 1
iref vddi iref 100u

* mode pin through 100 ohm, 0 V in the normal mode and vdd in the bypass
vbyp bypsrc 0 {{bypass * vdd}}
rbyp bypsrc byp 100

{source}
rs src sig 75
cboard sig in 1n

rload outp outn 2k
cloadp outp 0 0.25p
cloadn outn 0 0.25p

xdut in outp outn iref byp vddi 0 elbal
"""

SWEEP_DECK = """* Elbal input 1 dB compression at 500 MHz, sweep level {index}
.include "{header}"
.include "{netlist}"

{fixture}
.control
set wr_singlescale
set wr_vecnames
save in outp outn
tran 20p {record} 0 {step}
wrdata p1db_{index}.dat in outp outn
.endc
.end
"""

STAIRS_DECK = """* Elbal input 1 dB compression at 500 MHz, staircase run {run}
.include "{header}"
.include "{netlist}"

{fixture}
.control
set wr_singlescale
set wr_vecnames
save in outp outn {saved}
tran 20p {stop} 0 {step}
{margins}
wrdata p1db_stairs_{run}.dat in outp outn {columns}
.endc
.end
"""


def whole_periods(seconds, freq=p1db.FREQ):
    return round(seconds * freq) / freq


def sweep_deck(header, netlist, index, amplitude):
    fixture = FIXTURE.format(source="* 75 ohm source, tone from the operating point\n"
                                    f"vs src 0 dc 0 sin(0 {amplitude:.9g} 500meg 0)")
    return SWEEP_DECK.format(header=header, netlist=netlist, index=index, fixture=fixture,
                             record=f"{SWEEP_RECORD:.6g}", step=f"{TIME_STEP:.6g}")


def staircase(levels_dbm):
    """Amplitude, start and stop of the small level and of each level of one run."""
    amplitudes = [source_amplitude(SMALL_DBM)] + [source_amplitude(level) for level in levels_dbm]
    holds = [SMALL_HOLD] + [HOLD] * len(levels_dbm)
    stops = np.cumsum([whole_periods(hold) for hold in holds])
    starts = np.concatenate(([0.0], stops[:-1]))
    return list(zip(amplitudes, starts, stops))


def stairs_source(rows):
    """Sine sources in series, each adding the step to the next level at a zero crossing."""
    lines = ["* 75 ohm source, the tone steps up at whole periods"]
    node = "src"
    previous = 0.0
    for index, (amplitude, start, _) in enumerate(rows):
        after = f"step{index + 1}" if index + 1 < len(rows) else "0"
        lines.append(f"vs{index} {node} {after} dc 0 sin(0 {amplitude - previous:.9g} 500meg {start:.9g} 0)")
        node, previous = after, amplitude
    return "\n".join(lines)


def stairs_deck(header, netlist, run, rows, probes):
    saved, margins, columns = [], [], []
    for device, path in (probes or {}).items():
        saved += [f"@{path}[vds]", f"@{path}[vdss]"]
        margins.append(f"let margin_{device} = @{path}[vds] - @{path}[vdss]")
        columns.append(f"margin_{device}")
    fixture = FIXTURE.format(source=stairs_source(rows))
    return STAIRS_DECK.format(header=header, netlist=netlist, run=run, fixture=fixture, saved=" ".join(saved),
                              stop=f"{rows[-1][2]:.9g}", step=f"{TIME_STEP:.6g}", margins="\n".join(margins),
                              columns=" ".join(columns))


def write_table(path, names, rows):
    """A table in the layout of ngspice's wrdata."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_plan(path, rows, margins):
    """Level table of one staircase run."""
    write_table(path, ("index", "amplitude", "start", "stop", "margins"),
                [(index, *row, int(margins)) for index, row in enumerate(rows)])


def sweep(header, netlist, folder, spent):
    """Levels from the operating point, upwards until one is compressed by 1 dB; the rough point."""
    amplitudes = []
    records = []
    for index, level in enumerate(SWEEP_DBM):
        amplitudes.append(source_amplitude(level))
        deck = sweep_deck(header, netlist, index, amplitudes[-1])
        spent.append(run_ngspice(folder, f"p1db_sweep_{index}", deck, [f"p1db_{index}.dat"]))
        records.append(read_table(folder / f"p1db_{index}.dat"))
        _, gains = p1db.sweep_gains(amplitudes, records)
        say(f"sweep level {index}: {level:+d} dBm, compression {gains[-1] - gains[0]:+.3f} dB,"
            f" {spent[-1]:.0f} s of CPU")
        if len(records) >= p1db.MIN_LEVELS and gains[-1] - gains[0] <= COMPRESSION_DB:
            break
    write_table(folder / "p1db_levels.dat", ("index", "amplitude"), enumerate(amplitudes))
    return p1db.measure_sweep(*p1db.read_records(folder))


def subcircuits(text):
    """Body lines of each subcircuit by name."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge_parallel(text, models=MERGED_MODELS):
    """Netlist with the MOS instances of the same subcircuit, nodes, model and sizes merged into one.

    The kit's MOS subcircuit holds one PSP instance with mult=m, so N identical instances in
    parallel are exactly one with m=N. The extracted core draws every finger as an instance of
    its own (375 there against 72 distinct), which makes the long staircases four times slower.
    Returns the text and the instance counts before and after.
    """
    kept = []
    groups = {}
    before = 0
    scope = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            scope = words[1].lower() if len(words) > 1 else None
        elif keyword == ".ends":
            scope = None
        if not keyword.startswith("x") or len(words) < 6 or words[5].lower() not in models:
            kept.append(line)
            continue
        before += 1
        sizes = [word for word in words[6:] if not word.lower().startswith("m=")]
        count = sum(float(word[2:]) for word in words[6:] if word.lower().startswith("m=")) or 1.0
        key = (scope, tuple(word.lower() for word in words[1:6]), tuple(sorted(word.lower() for word in sizes)))
        if key in groups:
            groups[key][1] += count
            continue
        groups[key] = [len(kept), count]
        kept.append((words[:6], sizes))
    for index, count in groups.values():
        head, sizes = kept[index]
        kept[index] = " ".join([*head, *sizes, f"m={count:g}"])
    return "\n".join(kept) + "\n", before, len(groups)


def probed_netlist(text):
    """Netlist whose first MA, MSINK and MCG lose their brackets, and their ngspice paths.

    ngspice reads @dev[param] up to the first bracket, so an instance named XMA[1] cannot be
    saved in a transient. Only the probed instances are renamed. Returns the text unchanged and
    None where the leaves are missing, as in the extracted netlist.
    """
    cells = subcircuits(text)
    if "elbal" not in cells:
        raise MeasureError("the netlist has no subcircuit elbal")
    leaves = {}
    for line in cells["elbal"]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            leaves.setdefault(words[-1].lower(), words[0].lower())

    probes = {}
    renames = []
    for device, (leaf, group) in PROBED.items():
        if leaf not in cells or leaf not in leaves:
            return text, None
        pattern = re.compile(rf"^({group})(\[(\d+)\])?\s", re.IGNORECASE)
        lines = [line for line in cells[leaf] if pattern.match(line) and DEVICE_MODEL in line.lower().split()]
        if not lines:
            return text, None
        instance = lines[0].split()[0]
        name = re.sub(r"\[(\d+)\]$", r"_\1", instance)
        if name.lower() != instance.lower():
            if any(line.split()[0].lower() == name.lower() for line in cells[leaf]):
                raise MeasureError(f"{leaf} holds both {instance} and {name}")
            renames.append((leaf, instance, name))
        probes[device] = f"n.xdut.{leaves[leaf]}.{name.lower()}.n{DEVICE_MODEL}"

    # rename inside the leaf only
    for leaf, instance, name in renames:
        body = re.compile(rf"(?ims)^(\.subckt\s+{leaf}\s.*?^\.ends)")
        text = body.sub(lambda match: re.sub(rf"(?m)^{re.escape(instance)}(?=\s)", name, match.group(1)), text, 1)
    return text, probes


def next_level(levels, direction):
    """One more level beyond the settled ones, aimed past where the outer two reach -1 dB."""
    sign = 1 if direction == "up" else -1
    near, far = (levels[-1], levels[-2]) if direction == "up" else (levels[0], levels[1])
    slope = (near.compression - far.compression) / (near.dbm - far.dbm)
    if slope < -0.05:
        shift = sign * (COMPRESSION_DB - near.compression) / slope + SHIFT_DB[0]
    else:
        shift = SHIFT_DB[1]
    return near.dbm + sign * min(max(shift, SHIFT_DB[0]), SHIFT_DB[1])


def run_ngspice(folder, name, text, tables):
    """Run one deck with no time limit; its tables and the CPU seconds it took."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    if found := ERRORS.search(done.stdout + done.stderr):
        raise MeasureError(f"{name}: ngspice printed {found.group(0).strip()!r}; see {log}")
    return cpu


def say(text):
    print(f"p1db: {text}", flush=True)


def simulate(below):
    """Sweep, then staircase runs until settled levels bracket the 1 dB point; the Result."""
    header, netlist, folder = environment()

    # merge parallel fingers, then open the probed devices to ngspice
    text = netlist.read_text()
    if os.environ.get("SIGNOFF_SEED"):
        say("mismatch sample, so every MOS instance keeps its own draw and none is merged")
    else:
        text, before, after = merge_parallel(text)
        say(f"{before} MOS instances merged into {after} with the same nodes and sizes")
    text, probes = probed_netlist(text)
    if probes is None:
        say("extracted netlist: MA, MSINK and MCG are renamed there, so no Vds - Vdsat margins")
    cells = folder / "cells_p1db.spice"
    cells.write_text(text)
    spent = []

    # find the rough point with the quick sweep
    say(f"sweep from {SWEEP_DBM[0]} dBm up to the first level compressed by 1 dB, each from the operating point")
    rough_sweep = sweep(header, cells, folder, spent)
    rough = rough_sweep[0]
    say(f"sweep: rough 1 dB point {rough:+.2f} dBm")

    # run staircases until a settled pair brackets the point
    centre = rough - below
    planned = [centre - STEP_DB / 2, centre + STEP_DB / 2]
    runs = []
    result = None
    while result is None:
        run = len(runs) + 1
        rows = staircase(planned)
        plan_name, record_name = p1db.stairs_names(run)
        write_plan(folder / plan_name, rows, probes is not None)
        levels_text = ", ".join(f"{level:+.2f}" for level in planned)
        say(f"run {run}: {levels_text} dBm, each held {HOLD * 1e6:.2f} us, {rows[-1][2] * 1e6:.2f} us in all")
        deck = stairs_deck(header, cells, run, rows, probes)
        spent.append(run_ngspice(folder, f"p1db_stairs_{run}", deck, [record_name]))
        say(f"run {run} took {spent[-1]:.0f} s of CPU")
        runs.append(p1db.measure_stairs(*p1db.read_stairs(folder, run), run=run))
        for note in p1db.level_notes(runs[-1:]):
            say(note)
        try:
            result = p1db.report(rough_sweep, runs)
        except NotBracketed as error:
            if run == RUNS:
                raise MeasureError(f"not bracketed after {RUNS} runs, {error}") from None
            planned = [next_level(p1db.large_levels(runs), error.direction)]
            say(f"not bracketed, {error}, so the next run holds {planned[0]:+.2f} dBm")
    say(f"ngspice took {sum(spent):.0f} s of CPU in {len(spent)} runs")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.p1db_bench", description=__doc__)
    parser.add_argument("--below", type=float, default=BELOW_DB,
                        help=f"centre the first two levels this far below the sweep's point (dB, default {BELOW_DB:g})")
    args = parser.parse_args(argv)
    try:
        result = simulate(args.below)
        for name, value in result.figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"p1db: FAILED: {error}", file=sys.stderr)
        return 1
    for text in result.notes:
        say(text)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
