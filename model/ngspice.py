"""ngspice runs of the model fit."""

import os
import re
import subprocess
from pathlib import Path

from measure.errors import MeasureError
from measure.table import read_table

ERRORS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|too (few|many) parameters|transient op|"
    r"is not a valid .* line|unknown (subckt|model|device)",
    re.IGNORECASE | re.MULTILINE,
)


def environment():
    """Header and cell netlist that signoff gives the command, and its folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"environment: {' '.join(missing)} not set; run through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"environment: {path} not found")
    return header, netlist, folder


def run(folder, name, body, header, netlist, tables=(), osdi=None):
    """Write and run deck NAME on the header and netlist, and read the tables it writes."""
    lines = [f"* Elbal model fit, {name}", f'.include "{header}"']
    if netlist is not None:
        lines.append(f'.include "{netlist}"')
    text = "\n".join([*lines, body.strip(), ".end", ""])
    if osdi is not None:
        text = text.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    return run_text(folder, name, text, tables)


def run_text(folder, name, text, tables=()):
    """Run a whole deck, fail on any simulator error, and read the tables it writes."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran over 600 s") from None
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    if found := ERRORS.search(output):
        raise MeasureError(f"{name}: ngspice printed {found.group(0).strip()!r}; see {log}")
    return {table: read_table(folder / table) for table in tables}
