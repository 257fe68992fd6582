"""Results tables of the README and the datasheet."""

import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import values  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

RUN = ROOT / "build/signoff/elbal/spec/values.csv"
BYPASS_RUN = ROOT / "build/signoff/elbal_bypass/spec/values.csv"
README = ROOT / "README.md"
TABLE = ROOT / "doc/results.rst"
OWN_TABLE = ROOT / "doc/results_own.rst"
BYPASS_TABLE = ROOT / "doc/results_bypass.rst"
MODES_TABLE = ROOT / "doc/results_modes.rst"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
START = "<!-- results: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results -->"
OWN_START = "<!-- own rows: written by doc/results.py, do not edit by hand -->"
OWN_END = "<!-- end of own rows -->"
BYPASS_START = "<!-- bypass rows: written by doc/results.py, do not edit by hand -->"
BYPASS_END = "<!-- end of bypass rows -->"
MODES_START = "<!-- both modes: written by doc/results.py, do not edit by hand -->"
MODES_END = "<!-- end of both modes -->"
RUN_NAME = "signoff run signoff/elbal.toml (make test), extracted core"
BYPASS_RUN_NAME = "signoff run signoff/elbal_bypass.toml (make test), extracted core"

# row, parameter, conditions, limit, digits
ROWS = (
    ("gain", "Differential voltage gain", "least from 48 to 860 MHz", "13 dB min", 2),
    ("function", "Transient gain at 500 MHz", "after power-up, -40 dBm tone, weaker output doubled", "13 dB min", 2),
    ("nf", "Noise figure", "largest from 48 to 860 MHz, source at 290 K", "5.5 dB max", 2),
    ("s11", "S11 against 75 ohm", "largest from 48 to 860 MHz", "-8 dB max", 2),
    ("gain_imbalance", "Gain imbalance", "860 MHz, 30 mismatch samples a corner", "1 dB max", 2),
    ("phase_imbalance", "Phase error from 180 degrees", "860 MHz, 30 mismatch samples a corner", "5 deg max", 2),
    ("ip1db", "Input 1 dB compression point", "500 MHz, available source power", "-22 dBm min", 1),
    ("power", "Supply power", "tt only, reference current included", "24 mW max", 2),
    ("stability", "Ring ratio after an input pulse", "source 50, 75 and 100 ohm", "0.1 max", 4),
    ("model_gain", "Model gain error", "500 MHz, model against the transistors", "0.5 dB max", 2),
)
# Rows of the project's own beyond the specification: the pad bench and the loop bench
OWN_ROWS = (
    ("pad_s11", "S11 behind the pad", "1 nH bond wire, pad and ESD diodes, largest from 48 to 860 MHz", "-8 dB max", 2),
    ("pad_nf", "Noise figure behind the pad", "1 nH bond wire, pad and ESD diodes, largest from 48 to 860 MHz", "5.5 dB max", 2),
    ("pad_re_yin", "Least real part of Yin", "bond wire, pad and core, 10 MHz to 20 GHz, 1 and 3 nH", "0 mS min", 4),
    ("pad_ring", "Ring ratio behind the pad", "1 and 3 nH, source 50, 75 and 100 ohm", "0.1 max", 4),
    ("mf_loop_gain", "Return ratio of the MF and CN2 loops", "largest from 10 MHz to 20 GHz, source 50, 75 and 100 ohm", "0.5 max", 3),
)
# Rows of the bypass configuration, byp high
BYPASS_ROWS = (
    ("step_48", "Gain step at 48 MHz", "normal minus bypass", "12 to 15 dB", 2),
    ("step_500", "Gain step at 500 MHz", "normal minus bypass", "12 to 15 dB", 2),
    ("step_860", "Gain step at 860 MHz", "normal minus bypass", "12 to 15 dB", 2),
    ("step_flatness", "Spread of the gain step", "largest minus least of the three", "1.5 dB max", 2),
    ("s11_bypass", "S11 against 75 ohm", "largest from 48 to 860 MHz", "-8 dB max", 2),
    ("nf_bypass", "Noise figure", "largest from 48 to 860 MHz, source at 290 K", "21 dB max", 2),
    ("gain_imbalance_bypass", "Gain imbalance", "860 MHz, 30 mismatch samples a corner", "1 dB max", 2),
    ("phase_imbalance_bypass", "Phase error from 180 degrees", "860 MHz, 30 mismatch samples a corner", "5 deg max", 2),
    ("ip1db_bypass", "Input 1 dB compression point", "500 MHz, levels held five time constants", "5 dBm min", 1),
    ("in_dc_shift", "Change of the DC level of in", "between the two modes", "10 mV max", 2),
    ("mode_change", "Settling after each edge of byp", "outputs 1 us after the edge against their new amplitude", "0.5 dB max", 2),
    ("mode_latch", "Return to the normal mode", "outputs at the end against their first amplitude", "0.5 dB max", 3),
    ("power_bypass", "Supply power", "every corner, reference current included", "24 mW max", 2),
)
# Both modes side by side: parameter, normal row, bypass row, worst end, unit
MODES = (
    ("Noise figure, largest from 48 to 860 MHz", "nf", "nf_bypass", "max", "dB"),
    ("S11, largest from 48 to 860 MHz", "s11", "s11_bypass", "max", "dB"),
    ("Gain imbalance at 860 MHz, with mismatch", "gain_imbalance", "gain_imbalance_bypass", "max", "dB"),
    ("Phase error at 860 MHz, with mismatch", "phase_imbalance", "phase_imbalance_bypass", "max", "deg"),
    ("Input 1 dB compression point at 500 MHz", "ip1db", "ip1db_bypass", "min", "dBm"),
)
UNITS = {"pad_s11": "dB", "pad_nf": "dB", "pad_re_yin": "mS", "pad_ring": "", "mf_loop_gain": "",
         "gain": "dB", "function": "dB", "nf": "dB", "s11": "dB", "gain_imbalance": "dB",
         "phase_imbalance": "deg", "ip1db": "dBm", "power": "mW", "stability": "", "model_gain": "dB",
         "step_48": "dB", "step_500": "dB", "step_860": "dB", "step_flatness": "dB", "s11_bypass": "dB",
         "nf_bypass": "dB", "gain_imbalance_bypass": "dB", "phase_imbalance_bypass": "deg",
         "ip1db_bypass": "dBm", "in_dc_shift": "mV", "mode_change": "dB", "mode_latch": "dB",
         "power_bypass": "mW"}


class ResultsError(MeasureError):
    """The run's values cannot make the tables."""


def read_values(path):
    """{row: [(corner, where, value)]} of a values.csv that signoff wrote."""
    rows = {}
    for line in values.read_values(path):
        corner = line["where"].split()[0] if line["where"] else ""
        if corner not in CORNERS:
            raise ResultsError(f"{line['path']}: line {line['line']}: corner {line['where']!r}"
                               f" is not one of {', '.join(CORNERS)}")
        rows.setdefault(line["row"], []).append((corner, line["where"], values.value_of(line)))
    return rows


def summary(entries, row):
    """Least, typical and greatest value of a row; typical is tt, or the median of the tt samples."""
    if not entries:
        raise ResultsError(f"row {row} has no value")
    values = [value for _, _, value in entries]
    typical = [value for corner, _, value in entries if corner == "tt"]
    if not typical:
        raise ResultsError(f"row {row} has no value at tt")
    least = min(entries, key=lambda entry: entry[2])
    greatest = max(entries, key=lambda entry: entry[2])
    return {"min": min(values), "typ": statistics.median(typical), "max": max(values),
            "min_where": least[1], "max_where": greatest[1], "count": len(values),
            "corners": sorted({corner for corner, _, _ in entries}, key=CORNERS.index)}


def table_rows(values, rows=ROWS):
    """The table's lines as (parameter, conditions, min, typ, max, unit, limit)."""
    lines = []
    for row, parameter, conditions, limit, digits in rows:
        if row not in values:
            raise ResultsError(f"row {row} is missing from the run")
        figures = summary(values[row], row)
        if row != "power" and figures["corners"] != list(CORNERS):
            raise ResultsError(f"row {row} has values at {', '.join(figures['corners'])} only")

        def number(value):
            return f"{value:.{digits}f}"

        single = figures["count"] == 1
        lines.append((parameter, conditions, "" if single else number(figures["min"]), number(figures["typ"]),
                      "" if single else number(figures["max"]), UNITS[row], limit))
    return lines


def mode_rows(normal, bypass):
    """Both modes side by side as (parameter, normal typ, normal worst, bypass typ, bypass worst, unit)."""
    lines = []
    for parameter, normal_row, bypass_row, end, unit in MODES:
        line = [parameter]
        for values, row in ((normal, normal_row), (bypass, bypass_row)):
            if row not in values:
                raise ResultsError(f"row {row} is missing from the run")
            figures = summary(values[row], row)
            line += [f"{figures['typ']:.2f}", f"{figures[end]:.2f}"]
        lines.append(tuple(line + [unit]))
    return lines


def mode_markdown(lines):
    text = ["| Parameter | Normal typ | Normal worst | Bypass typ | Bypass worst | Unit |", "|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def mode_restructured(lines):
    text = [".. Written by doc/results.py from the values of " + RUN_NAME + " and " + BYPASS_RUN_NAME
            + "; do not edit by hand.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 36 12 12 12 12 6", "",
            "   * - Parameter", "     - Normal typ", "     - Normal worst", "     - Bypass typ", "     - Bypass worst",
            "     - Unit"]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {field}" for field in line[1:]]
    return "\n".join(text) + "\n"


def markdown(lines):
    text = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit |", "|---|---|---|---|---|---|---|"]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def restructured(lines, run_name=RUN_NAME):
    text = [".. Written by doc/results.py from the values of " + run_name + "; do not edit by hand.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 22 30 8 8 8 6 10", "",
            "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit"]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {field}" if field else "     -" for field in line[1:]]
    return "\n".join(text) + "\n"


def replace_block(text, block, start=START, end=END):
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{README}: needs exactly one block between the markers {start}")
    return pattern.sub(lambda _: f"{start}\n{block}\n{end}", text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0]) if argv else RUN
    bypass_run = Path(argv[1]) if len(argv) > 1 else BYPASS_RUN
    try:
        print(f"results: reading {run} and {bypass_run}")
        values = read_values(run)
        bypass = read_values(bypass_run)
        lines = table_rows(values)
        own_lines = table_rows(values, OWN_ROWS)
        bypass_lines = table_rows(bypass, BYPASS_ROWS)
        modes = mode_rows(values, bypass)
        TABLE.write_text(restructured(lines))
        print(f"results: wrote {TABLE.relative_to(ROOT)}")
        OWN_TABLE.write_text(restructured(own_lines))
        print(f"results: wrote {OWN_TABLE.relative_to(ROOT)}")
        BYPASS_TABLE.write_text(restructured(bypass_lines, BYPASS_RUN_NAME))
        print(f"results: wrote {BYPASS_TABLE.relative_to(ROOT)}")
        MODES_TABLE.write_text(mode_restructured(modes))
        print(f"results: wrote {MODES_TABLE.relative_to(ROOT)}")
        text = replace_block(README.read_text(), markdown(lines))
        text = replace_block(text, markdown(own_lines), OWN_START, OWN_END)
        text = replace_block(text, markdown(bypass_lines), BYPASS_START, BYPASS_END)
        README.write_text(replace_block(text, mode_markdown(modes), MODES_START, MODES_END))
        print(f"results: wrote the tables of {README.relative_to(ROOT)}")
    except MeasureError as error:
        print(f"results: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
