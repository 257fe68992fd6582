"""Datasheet plots from the last sign-off run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.transforms import blended_transform_factory

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError, TableError  # noqa: E402
from measure.noise import noise_factor  # noqa: E402
from measure.p1db import (  # noqa: E402
    available_dbm,
    compression_point,
    differential_amplitude,
    read_records,
)
from measure.sparam import reflection  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.values import read_values, value_of  # noqa: E402

RUN = ROOT / "build/signoff/elbal/spec"
RECORDS = ROOT / "doc/records.csv"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
STYLE = {"tt": dict(color="black", linewidth=2.0), "slow_hot": dict(color="tab:red"),
         "slow_cold": dict(color="tab:blue"), "fast_cold": dict(color="tab:green")}
BAND = (48, 860)

NETLISTS = {"configured": "extracted core", "layout": "extracted core", "schematic": "schematic"}
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
BALANCE = {"gain_imbalance": ("Gain imbalance (dB)", "dB", 1.0),
           "phase_imbalance": ("Phase error (deg)", "deg", 5.0)}

# Keep these at the defaults of measure.p1db, which the p1db bench runs without options.
P1DB_FREQ = 500e6
P1DB_START = 20e-9
P1DB_CYCLES = 20
P1DB_LIMIT = -22.0
P1DB_TOLERANCE = 0.01

RECORD_COLUMNS = ["corner", "source", "frequency_mhz", "spacing_mhz", "tone_dbm", "iip3_dbm",
                  "iip2_sum_dbm", "iip2_diff_dbm", "status"]
CLOSE_MHZ = 1
RECORD_FIGURES = ("tone_dbm", "iip3_dbm", "iip2_sum_dbm", "iip2_diff_dbm")
SOURCES = ("model", "extracted")


def netlist_name(rows, path):
    """Plain name of the single netlist behind rows."""
    names = {row["netlist"] for row in rows}
    if len(names) != 1 or not names <= NETLISTS.keys():
        raise TableError(f"{path}: netlist column holds {sorted(names)};"
                         f" expected one of {sorted(NETLISTS)}")
    return NETLISTS[names.pop()]


def balance_samples(rows, path):
    """Mismatch samples of each balance row by corner, in sample order, and the netlist."""
    samples = {name: {corner: {} for corner in CORNERS} for name in BALANCE}
    used = [row for row in rows if row["row"] in BALANCE]

    # sort the rows by corner and sample
    for row in used:
        match = SAMPLE_WHERE.match(row["where"])
        if not match or match.group(1) not in CORNERS:
            raise TableError(f"{path}: line {row['line']}: where {row['where']!r}"
                             " is not 'CORNER sample N' at a known corner")
        unit = BALANCE[row["row"]][1]
        if row["unit"] != unit:
            raise TableError(f"{path}: line {row['line']}: unit {row['unit']!r}, expected {unit}")
        corner, sample = match.group(1), int(match.group(2))
        if sample in samples[row["row"]][corner]:
            raise TableError(f"{path}: line {row['line']}: {row['row']} {row['where']} repeated")
        samples[row["row"]][corner][sample] = value_of(row)

    # check that every corner holds samples 1 to N
    result = {}
    for name, corners in samples.items():
        result[name] = {}
        for corner, values in corners.items():
            if sorted(values) != list(range(1, len(values) + 1)) or not values:
                raise TableError(f"{path}: {name} at {corner} holds samples"
                                 f" {sorted(values) or 'none'}, not 1 to N")
            result[name][corner] = np.array([values[key] for key in sorted(values)])
    return result, netlist_name(used, path)


def signoff_figure(rows, name, corner, path):
    """The single value of row `name` at `corner`."""
    matches = [row for row in rows if row["row"] == name and row["where"] == corner]
    if len(matches) != 1:
        raise TableError(f"{path}: {len(matches)} rows {name} at {corner}, expected one")
    return value_of(matches[0])


def compression_curve(folder):
    """Available input (dBm), differential output (dBV peak), small-signal gain and P1dB."""
    amplitudes, records = read_records(folder)
    outputs = np.array([
        differential_amplitude(table, P1DB_FREQ, P1DB_START, P1DB_CYCLES, str(table.path))
        for table in records
    ])
    if not np.all(outputs > 0):
        raise MeasureError(f"{folder}: a level has no differential output")
    levels = np.array([available_dbm(amplitude) for amplitude in amplitudes])
    gains = 20 * np.log10(outputs / amplitudes)
    return dict(levels=levels, output=20 * np.log10(outputs), gain=gains[0],
                p1db=compression_point(levels, gains))


def compression_curves(run, values, path):
    """Compression curve of each corner, checked against the run's own P1dB."""
    curves = {}
    for corner in CORNERS:
        curve = compression_curve(run / "p1db" / corner)
        signoff = signoff_figure(values, "ip1db", corner, path)
        if abs(curve["p1db"] - signoff) > P1DB_TOLERANCE:
            raise MeasureError(f"P1dB at {corner} comes out {curve['p1db']:.3f} dBm here"
                               f" but {signoff:.3f} dBm in {path}; check the options"
                               " of the p1db bench")
        curves[corner] = curve
    return curves


def small_signal_dbv(curve, levels):
    """Output on the small-signal line at the available levels `levels`."""
    return curve["output"][0] + np.asarray(levels) - curve["levels"][0]


def number_or_none(text, path, number, column):
    text = text.strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path}: line {number}: {column} {text!r} is not a finite number")
    return value


def read_linearity(path):
    """Rows of records.csv, with None for an empty figure."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: file not found; the model's linearity records"
                         " are needed for the linearity plot") from None

    # skip comments and blank lines, keeping line numbers
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TableError(f"{path}: no header line")
    number, header = lines[0]
    if next(csv.reader([header])) != RECORD_COLUMNS:
        raise TableError(f"{path}: line {number}: header must be {','.join(RECORD_COLUMNS)}")

    records = []
    seen = set()
    for number, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(RECORD_COLUMNS):
            raise TableError(f"{path}: line {number}: {len(fields)} fields,"
                             f" header names {len(RECORD_COLUMNS)}")
        row = dict(zip(RECORD_COLUMNS, (field.strip() for field in fields)))

        # check the keys of the row
        if row["corner"] not in CORNERS:
            raise TableError(f"{path}: line {number}: unknown corner {row['corner']!r}")
        if row["source"] not in SOURCES:
            raise TableError(f"{path}: line {number}: source {row['source']!r}"
                             f" is not one of {', '.join(SOURCES)}")
        frequency = number_or_none(row["frequency_mhz"], path, number, "frequency_mhz")
        if frequency is None or frequency <= 0:
            raise TableError(f"{path}: line {number}: frequency_mhz must be a positive number")
        row["frequency_mhz"] = frequency
        spacing = number_or_none(row["spacing_mhz"], path, number, "spacing_mhz")
        if spacing is None or not 0 < spacing < 2 * frequency:
            raise TableError(f"{path}: line {number}: spacing_mhz must be a positive number"
                             " below twice the frequency")
        row["spacing_mhz"] = spacing
        key = (row["corner"], row["source"], frequency, spacing)
        if key in seen:
            raise TableError(f"{path}: line {number}: {row['source']} {row['corner']}"
                             f" at {frequency:g} MHz, {spacing:g} MHz apart, repeated")
        seen.add(key)

        # read the figures, which a failed row may leave empty
        if not row["status"]:
            raise TableError(f"{path}: line {number}: status is empty")
        for column in RECORD_FIGURES:
            row[column] = number_or_none(row[column], path, number, column)
            if row["status"] == "ok" and row[column] is None:
                raise TableError(f"{path}: line {number}: status ok but {column} is empty")
        row["line"] = number
        records.append(row)

    if not records:
        raise TableError(f"{path}: header but no rows")
    return records


def plot_ac(run, out):
    # gain, S11 and noise figure at each corner
    figure, axes = plt.subplots(3, 1, figsize=(6, 7.5), sharex=True)
    for corner in CORNERS:
        ac = read_table(run / "sparam" / corner / "ac.dat")
        noise = read_table(run / "noise" / corner / "noise.dat")
        megahertz = ac["frequency"].real / 1e6
        gain = 20 * np.log10(np.abs(ac["outp"] - ac["outn"]) / np.abs(ac["in"]))
        s11 = 20 * np.log10(np.abs(reflection(ac["in"] / ac["iin"])))
        nf = 10 * np.log10(noise_factor(noise["inoise"]))
        axes[0].semilogx(megahertz, gain, label=corner, **STYLE[corner])
        axes[1].semilogx(megahertz, s11, **STYLE[corner])
        axes[2].semilogx(noise["frequency"] / 1e6, nf, **STYLE[corner])
    for axis, label, limit in zip(axes, ("Gain (dB)", "S11 (dB)", "NF (dB)"), (13, -8, 5.5)):
        axis.set_ylabel(label)
        axis.axhline(limit, color="gray", linestyle="--", linewidth=1)
        axis.axvspan(*BAND, color="0.93", zorder=0)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=8, ncol=2)
    axes[2].set_xlabel("Frequency (MHz)")
    axes[2].set_xlim(10, 3000)
    figure.suptitle("Elbal extracted core, sign-off run at the four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_powerup(run, out):
    # power-up at typical
    tran = read_table(run / "tran" / "tt" / "tran.dat")
    microseconds = tran["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(microseconds, tran["vsup"], label="vdd", color="gray")
    axes[0].plot(microseconds, tran["in"], label="in", color="black")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    for name, color in (("vrlp", "tab:red"), ("vrln", "tab:blue"), ("vrbld", "tab:green")):
        axes[1].plot(microseconds, tran[name].real, label=name, color=color)
    axes[1].set_ylabel("Drop across the load (V)")
    axes[1].set_xlabel("Time (us)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.axvspan(2.8, 3.0, color="0.9", zorder=0)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Power-up at tt, extracted core: settling window shaded, tone from 3 us", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_balance(samples, netlist, out):
    figure, axes = plt.subplots(1, 2, figsize=(6, 4))
    for axis, (name, (label, unit, limit)) in zip(axes, BALANCE.items()):
        for position, corner in enumerate(CORNERS):
            values = samples[name][corner]

            # spread the samples across the strip by their number
            spread = position + 0.5 * (np.arange(values.size) / max(values.size - 1, 1) - 0.5)
            axis.plot(spread, values, "o", markersize=3.5, alpha=0.8,
                      color=STYLE[corner]["color"])
            worst = int(np.argmax(values))
            axis.annotate(f"{values[worst]:.2f}", (spread[worst], values[worst]),
                          xytext=(0, 4), textcoords="offset points", ha="center", fontsize=7)
            print(f"plots: {name} {corner}: {values.size} samples, worst"
                  f" {values[worst]:.3f} {unit} (sample {worst + 1})")
        axis.axhline(limit, color="gray", linestyle="--", linewidth=1)
        axis.text(3.45, limit, f"limit {limit:g} {unit}", ha="right", va="bottom", fontsize=7,
                  color="gray")
        axis.set_ylim(0, 1.12 * limit)
        axis.set_xlim(-0.55, 3.55)
        axis.set_xticks(range(len(CORNERS)), CORNERS, rotation=30, fontsize=8)
        axis.set_ylabel(label)
        axis.grid(True, axis="y", linewidth=0.3)
    count = samples["gain_imbalance"]["tt"].size
    figure.suptitle(f"Balance at 860 MHz, {netlist}, sign-off run:"
                    f" {count} mismatch samples per corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_p1db(curves, netlist, out):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True,
                                gridspec_kw=dict(height_ratios=(2, 1)))
    for corner, curve in curves.items():
        style = STYLE[corner]
        small_signal = small_signal_dbv(curve, curve["levels"])
        marked = small_signal_dbv(curve, curve["p1db"]) - 1
        axes[0].plot(curve["levels"], curve["output"], marker="o", markersize=3,
                     label=f"{corner}: P1dB {curve['p1db']:.2f} dBm", **style)
        axes[0].plot(curve["levels"], small_signal, linestyle=":", linewidth=1,
                     color=style["color"])
        axes[1].plot(curve["levels"], curve["output"] - small_signal, marker="o",
                     markersize=3, **style)
        for axis, level in zip(axes, (marked, -1)):
            axis.plot(curve["p1db"], level, marker="D", markersize=7, markerfacecolor="white",
                      markeredgewidth=1.5, color=style["color"], zorder=5)
    for axis in axes:
        axis.axvline(P1DB_LIMIT, color="gray", linestyle="--", linewidth=1)
        axis.grid(True, linewidth=0.3)
    axes[0].text(P1DB_LIMIT + 0.5, 0.04, f"limit {P1DB_LIMIT:g} dBm min", fontsize=7,
                 color="gray", transform=blended_transform_factory(axes[0].transData,
                                                                   axes[0].transAxes))
    axes[1].axhline(-1, color="gray", linestyle=":", linewidth=1)
    axes[1].set_ylim(-3, 0.5)
    axes[0].set_ylabel("Output at 500 MHz\n(dBV peak, differential)", fontsize=9)
    axes[1].set_ylabel("Compression (dB)", fontsize=9)
    axes[1].set_xlabel("Available input power (dBm)")
    axes[0].legend(fontsize=8, loc="upper left")
    figure.suptitle(f"Compression at 500 MHz, {netlist}, sign-off run\n"
                    "dotted: small-signal line, diamond: input 1 dB compression point",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def product_frequency(row, column):
    """Where a figure is drawn: the centre, or for widely spaced tones the second-order product."""
    if row["spacing_mhz"] == CLOSE_MHZ or column == "iip3_dbm":
        return row["frequency_mhz"]
    if column == "iip2_sum_dbm":
        return 2 * row["frequency_mhz"]
    return row["spacing_mhz"]


def plot_linearity(records, out):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    panels = ((axes[0], (("iip3_dbm", "-", "o"),)),
              (axes[1], (("iip2_sum_dbm", "-", "o"), ("iip2_diff_dbm", "--", "^"))))
    good = [row for row in records if row["status"] == "ok"]
    failed = [row for row in records if row["status"] != "ok"]

    # draw the model's close tones as lines and the transistors' rows as stars
    close = [row for row in good if row["spacing_mhz"] == CLOSE_MHZ]
    wide = [row for row in good if row["spacing_mhz"] != CLOSE_MHZ]
    for axis, columns in panels:
        for column, linestyle, marker in columns:
            for corner in CORNERS:
                rows = sorted((row for row in close
                               if row["corner"] == corner and row["source"] == "model"),
                              key=lambda row: row["frequency_mhz"])
                axis.semilogx([row["frequency_mhz"] for row in rows],
                              [row[column] for row in rows], linestyle=linestyle,
                              marker=marker, markersize=3.5, **STYLE[corner])

            # widely spaced tones, drawn at the frequency of their product
            for row in wide:
                at = product_frequency(row, column)
                if row["source"] == "model":
                    axis.plot(at, row[column], marker="D", markersize=5, linestyle="",
                              markerfacecolor="none", markeredgecolor=STYLE[row["corner"]]["color"])
            for row in good:
                if row["source"] == "extracted":
                    at = product_frequency(row, column)
                    axis.plot(at, row[column], marker="*" if row in close else "D",
                              markersize=13 if row in close else 7,
                              markerfacecolor="gold", markeredgecolor="black", linestyle="",
                              zorder=5)

        # leave room for failed rows, drawn as crosses along the bottom
        low, high = axis.get_ylim()
        axis.set_ylim(low - 0.15 * (high - low), high)
        bottom = blended_transform_factory(axis.transData, axis.transAxes)
        for row in failed:
            color = "black" if row["source"] == "extracted" else STYLE[row["corner"]]["color"]
            axis.plot(row["frequency_mhz"], 0.05, marker="x", markersize=8,
                      markeredgewidth=2, color=color, transform=bottom, clip_on=False)
        axis.axvspan(*BAND, color="0.93", zorder=0)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("IIP3 (dBm)")
    axes[1].set_ylabel("IIP2 (dBm)")
    axes[1].set_xlabel("Frequency (MHz)")
    axes[1].set_xlim(30, 1200)

    # name corners, markers and failures
    keys = [Line2D([], [], label=corner, **STYLE[corner]) for corner in CORNERS]
    extracted = sorted({row["corner"] for row in records if row["source"] == "extracted"})
    keys.append(Line2D([], [], marker="*", markersize=10, markerfacecolor="gold",
                       markeredgecolor="black", linestyle="",
                       label=", ".join(["extracted core", *extracted])))
    keys.append(Line2D([], [], color="gray", linestyle="-", marker="o", label="IIP2 f1 + f2"))
    keys.append(Line2D([], [], color="gray", linestyle="--", marker="^", label="IIP2 f2 - f1"))
    for pair in sorted({(row["frequency_mhz"], row["spacing_mhz"]) for row in wide}):
        low, high = pair[0] - pair[1] / 2, pair[0] + pair[1] / 2
        keys.append(Line2D([], [], marker="D", markerfacecolor="none", markeredgecolor="gray",
                           linestyle="", label=f"tones {low:g} + {high:g} MHz, at the product"))
    figure.legend(handles=keys, fontsize=7, ncol=4, loc="upper center",
                  bbox_to_anchor=(0.5, 0.955), frameon=False)
    tones = sorted({row["tone_dbm"] for row in good})
    title = "Linearity from the model at the four corners (records)"
    if tones:
        title += (f", tones {tones[0]:g} dBm each" if len(tones) == 1
                  else f", tones {tones[0]:g} to {tones[-1]:g} dBm each")
    figure.suptitle(title, fontsize=9)
    if failed:
        reasons = ", ".join(f'"{reason}"' for reason in sorted({row["status"] for row in failed}))
        note = f"{len(failed)} of {len(records)} rows failed, drawn as x at the bottom: {reasons}"
        if len(note) > 100:
            note = note[:97] + "..."
    else:
        note = f"all {len(records)} rows ok"
    figure.text(0.5, 0.005, note, ha="center", va="bottom", fontsize=7,
                color="tab:red" if failed else "black")
    figure.tight_layout(rect=(0, 0.03, 1, 0.88))
    figure.savefig(out, dpi=80)
    plt.close(figure)
    return len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN,
                        help="spec folder of the sign-off run (default: %(default)s)")
    parser.add_argument("--records", type=Path, default=RECORDS,
                        help="linearity records (default: %(default)s)")
    args = parser.parse_args(argv)
    doc = ROOT / "doc"

    try:
        # read the small inputs first, so a bad one fails before any plot is redrawn
        print("plots: reading", args.records)
        records = read_linearity(args.records)
        print("plots: reading", args.run)
        values_path = args.run / "values.csv"
        values = read_values(values_path)
        samples, netlist = balance_samples(values, values_path)

        plot_ac(args.run, doc / "elbal_ac.png")
        print("plots: wrote doc/elbal_ac.png")
        plot_powerup(args.run, doc / "elbal_powerup.png")
        print("plots: wrote doc/elbal_powerup.png")
        plot_balance(samples, netlist, doc / "elbal_balance.png")
        print("plots: wrote doc/elbal_balance.png")

        curves = compression_curves(args.run, values, values_path)
        for corner, curve in curves.items():
            print(f"plots: p1db {corner}: {curve['p1db']:.2f} dBm,"
                  f" small-signal gain {curve['gain']:.2f} dB from the source")
        compression_rows = [row for row in values if row["row"] == "ip1db"]
        plot_p1db(curves, netlist_name(compression_rows, values_path), doc / "elbal_p1db.png")
        print("plots: wrote doc/elbal_p1db.png")

        failed = plot_linearity(records, doc / "elbal_linearity.png")
        for row in records:
            if row["status"] != "ok":
                print(f"plots: linearity {row['source']} {row['corner']}"
                      f" {row['frequency_mhz']:g} MHz, {row['spacing_mhz']:g} MHz apart,"
                      f" failed: {row['status']}")
        print(f"plots: wrote doc/elbal_linearity.png ({len(records)} rows, {failed} failed)")
    except MeasureError as error:
        print(f"plots: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
