"""Mode switch bench on the merged netlist."""

import os
import sys
from pathlib import Path

from measure import modeswitch
from measure.errors import MeasureError
from measure.p1db_bench import merge_parallel, run_ngspice
from model.ngspice import environment

DECK = Path(__file__).resolve().parent.parent / "benches" / "modeswitch.sp"
INCLUDE = ".include ../spice/elbal.spice"
TABLES = ("op_normal.dat", "op_bypass.dat", "modeswitch.dat")


def say(text):
    print(f"modeswitch: {text}", flush=True)


def deck_text(header, cells, deck=DECK):
    """The bench deck with the sign-off's header and the merged cells in place of the top level."""
    text = Path(deck).read_text()
    if text.count(INCLUDE) != 1:
        raise MeasureError(f"{deck}: needs exactly one line {INCLUDE!r}")
    return text.replace(INCLUDE, f'.include "{header}"\n.include "{cells}"')


def simulate():
    """Run the deck once on the sign-off's netlist, with parallel fingers merged; its folder."""
    header, netlist, folder = environment()
    text = netlist.read_text()

    # merge parallel fingers unless a mismatch sample needs every draw
    if os.environ.get("SIGNOFF_SEED"):
        say("mismatch sample, so every MOS instance keeps its own draw and none is merged")
    else:
        text, before, after = merge_parallel(text)
        say(f"{before} MOS instances merged into {after} with the same nodes and sizes")
    cells = folder / "cells_modeswitch.spice"
    cells.write_text(text)

    say("both operating points, then the transient with both edges of byp")
    cpu = run_ngspice(folder, "modeswitch", deck_text(header, cells), TABLES)
    say(f"ngspice took {cpu:.0f} s of CPU")
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = simulate()
    except MeasureError as error:
        print(f"modeswitch: FAILED: {error}", file=sys.stderr)
        return 1
    return modeswitch.main(["--dir", str(folder), *argv])


if __name__ == "__main__":
    sys.exit(main())
