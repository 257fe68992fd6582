"""Plain bench deck run on the sign-off netlist with its parallel fingers merged."""

import importlib
import os
import re
import sys
from pathlib import Path

from measure.errors import MeasureError
from measure.p1db_bench import merge_parallel, run_ngspice
from model.ngspice import environment

ROOT = Path(__file__).resolve().parent.parent
CELL_INCLUDE = re.compile(r"^\.include\s+\S*(spice/elbal\.spice|build/netlist/\S+\.spice)\s*$", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def say(name, text):
    print(f"{name}: {text}", flush=True)


def deck_parameters(text):
    """Names that the deck's own .param lines define."""
    names = set()
    for line in PARAM.findall(text):
        names.update(word.split("=")[0].strip().lower() for word in line.split() if "=" in word)
    return names


def deck_text(deck, header, cells, environ=os.environ):
    """The deck with the sign-off's header and cells in place of its own, and the run's parameters last.

    A plain deck's cell includes are replaced by the header and the merged cells, as the sign-off
    does for a deck. A row's `at` values reach a command as SIGNOFF_<NAME>, so each one that the
    deck defines with .param is set again before .end, where it overrides the deck's default.
    """
    text = Path(deck).read_text()
    if not CELL_INCLUDE.search(text):
        raise MeasureError(f"{deck}: no .include of the top level to replace")
    first = True

    def replace(match):
        nonlocal first
        if not first:
            return ""
        first = False
        return f'.include "{header}"\n.include "{cells}"'

    text = CELL_INCLUDE.sub(replace, text)
    names = deck_parameters(text)
    overrides = [f".param {name}={environ[key]}" for key in sorted(environ)
                 if key.startswith("SIGNOFF_") and (name := key[len("SIGNOFF_"):].lower()) in names]
    ends = [match.start() for match in re.finditer(r"^\.end\s*$", text, re.IGNORECASE | re.MULTILINE)]
    if not ends:
        raise MeasureError(f"{deck}: no .end line")
    return text[:ends[-1]] + "".join(line + "\n" for line in overrides) + text[ends[-1]:]


def simulate(name, deck):
    """Run the deck once in the sign-off's folder; that folder."""
    header, netlist, folder = environment()
    text = netlist.read_text()

    # merge parallel fingers unless a mismatch sample needs every draw
    if os.environ.get("SIGNOFF_SEED"):
        say(name, "mismatch sample, so every MOS instance keeps its own draw and none is merged")
    else:
        text, before, after = merge_parallel(text)
        say(name, f"{before} MOS instances merged into {after} with the same nodes and sizes")
    cells = folder / f"cells_{name}.spice"
    cells.write_text(text)

    cpu = run_ngspice(folder, "run", deck_text(deck, header, cells), ())
    say(name, f"ngspice took {cpu:.0f} s of CPU")
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m measure.merged DECK POST_MODULE [POST_OPTIONS ...]", file=sys.stderr)
        return 1
    deck, module, options = ROOT / argv[0], argv[1], argv[2:]
    name = Path(deck).stem
    try:
        post = importlib.import_module(module)
        folder = simulate(name, deck)
    except (MeasureError, ImportError) as error:
        print(f"{name}: FAILED: {error}", file=sys.stderr)
        return 1
    return post.main(["--dir", str(folder), *options])


if __name__ == "__main__":
    sys.exit(main())
