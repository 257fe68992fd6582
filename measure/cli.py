"""Command-line plumbing shared by the measurements."""

import argparse
import math
import os
import sys
from pathlib import Path

from measure.errors import MeasureError


class Result:
    """Figures in print order, with progress notes."""

    def __init__(self):
        self.figures = {}
        self.notes = []

    def figure(self, name, value):
        self.figures[name] = float(value)

    def note(self, text):
        self.notes.append(text)


class _Parser(argparse.ArgumentParser):
    # usage errors exit 1 like other failures
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def parser(name, description):
    """Argument parser with the common --dir option."""
    result = _Parser(prog=f"python3 -m measure.{name}", description=description)
    result.add_argument(
        "--dir",
        help="folder holding the ngspice tables (default: $SIGNOFF_DIR)",
    )
    return result


def input_dir(args):
    """Folder named by --dir, else by SIGNOFF_DIR."""
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no input folder: pass --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: input folder not found")
    return folder


def format_value(value):
    return f"{value:.6g}"


def run(name, args, measure):
    """Call measure(folder) -> Result; print it, or fail with status 1."""
    try:
        folder = input_dir(args)
        print(f"{name}: reading {folder}", flush=True)
        result = measure(folder)
        for figure, value in result.figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{figure} is not finite ({value})")
    except MeasureError as error:
        print(f"{name}: FAILED: {error}", file=sys.stderr)
        return 1
    for text in result.notes:
        print(f"{name}: {text}")
    for figure, value in result.figures.items():
        print(f"{figure} = {format_value(value)}")
    return 0
