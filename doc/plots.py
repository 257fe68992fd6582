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
from matplotlib.ticker import NullFormatter
from matplotlib.transforms import blended_transform_factory

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.band import BAND_HIGH_HZ, BAND_LOW_HZ  # noqa: E402
from measure.errors import MeasureError, TableError  # noqa: E402
from measure.noise import noise_factor  # noqa: E402
from measure.p1db import (  # noqa: E402
    COMPRESSION_DB,
    large_levels,
    measure_runs,
    measure_sweep,
    read_records,
    report,
    sweep_gains,
)
from measure.sparam import reflection  # noqa: E402
from measure.step import STEP_FREQUENCIES_HZ, measure_step, step_at  # noqa: E402
from measure.table import read_table, real_column  # noqa: E402
from measure.values import read_values, value_of  # noqa: E402

RUN = ROOT / "build/signoff/elbal/spec"
BYPASS_RUN = ROOT / "build/signoff/elbal_bypass/spec"
RECORDS = ROOT / "doc/records.csv"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
STYLE = {"tt": dict(color="black", linewidth=2.0), "slow_hot": dict(color="tab:red"),
         "slow_cold": dict(color="tab:blue"), "fast_cold": dict(color="tab:green")}
BAND = (48, 860)

NETLISTS = {"configured": "extracted core", "layout": "extracted core", "schematic": "schematic"}
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
BALANCE = {"gain_imbalance": ("Gain imbalance (dB)", "dB", 1.0),
           "phase_imbalance": ("Phase error (deg)", "deg", 5.0)}

# Rows, limits and plots of the compression point in each mode
COMPRESSION_MODES = (
    dict(mode="normal", title="normal mode", row="ip1db", limit=-22.0, out="elbal_p1db.png"),
    dict(mode="bypass", title="bypass", row="ip1db_bypass", limit=5.0, out="elbal_p1db_bypass.png"),
)
P1DB_TOLERANCE = 0.01
STEP_WINDOW = (12.0, 15.0)
STEP_ROW = "step_500"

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
    """Quick sweep, settled levels and settled 1 dB point of one p1db folder."""
    amplitudes, records = read_records(folder)
    sweep = measure_sweep(amplitudes, records)
    sweep_dbm, sweep_gain = sweep_gains(amplitudes, records)
    runs = measure_runs(folder)
    figures = report(sweep, runs).figures
    return dict(sweep_dbm=np.array(sweep_dbm), sweep_compression=np.array(sweep_gain) - sweep_gain[0],
                rough=figures["ip1db_sweep_dbm"], levels=large_levels(runs), runs=len(runs),
                p1db=figures["ip1db_dbm"], gain=figures["gain_ss_db"],
                outp=figures["outp_compression_db"], outn=figures["outn_compression_db"])


def compression_curves(run, values, row, path):
    """Compression curve of each corner, checked against the run's own row."""
    curves = {}
    for corner in CORNERS:
        curve = compression_curve(run / "p1db" / corner)
        signoff = signoff_figure(values, row, corner, path)
        if abs(curve["p1db"] - signoff) > P1DB_TOLERANCE:
            raise MeasureError(f"settled 1 dB point at {corner} comes out {curve['p1db']:.3f} dBm"
                               f" here but {signoff:.3f} dBm in {path} (row {row}); check that"
                               " the p1db folder belongs to that run")
        curves[corner] = curve
    return curves


def step_curve(folder):
    """Normal gain, bypass gain and gain step across the band, and the step figures."""
    normal = read_table(folder / "step_normal.dat")
    bypass = read_table(folder / "step_bypass.dat")

    # check both sweeps as the step bench does
    figures = measure_step(normal, bypass).figures

    # take every sweep point in the band and both edges
    frequency = real_column(normal, "frequency")
    inside = frequency[(frequency > BAND_LOW_HZ) & (frequency < BAND_HIGH_HZ)]
    points = np.concatenate(([BAND_LOW_HZ], inside, [BAND_HIGH_HZ]))
    gains = np.array([step_at(normal, bypass, point) for point in points])
    return dict(frequency=points, normal=gains[:, 0], bypass=gains[:, 1], step=gains[:, 2],
                figures={point: figures[f"step_{point / 1e6:g}_db"] for point in STEP_FREQUENCIES_HZ},
                spread=figures["step_spread_db"])


def step_curves(run):
    return {corner: step_curve(run / "step" / corner) for corner in CORNERS}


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


def plot_p1db(curves, mode, netlist, out):
    figure, axes = plt.subplots(2, 1, figsize=(6, 6.8), sharex=True,
                                gridspec_kw=dict(height_ratios=(2, 1.3)))
    for corner, curve in curves.items():
        style = STYLE[corner]
        color = style["color"]
        levels = curve["levels"]
        dbm = [level.dbm for level in levels]
        faces = [dict(markerfacecolor=color if level.settled else "white") for level in levels]

        # quick sweep, thin, then the settled levels and their point
        axes[0].plot(curve["sweep_dbm"], curve["sweep_compression"], linewidth=0.8, alpha=0.6,
                     marker=".", markersize=3, color=color)
        axes[0].plot(dbm, [level.compression for level in levels], linewidth=style.get("linewidth", 1.5),
                     color=color)
        for level, face in zip(levels, faces):
            axes[0].plot(level.dbm, level.compression, marker="o", markersize=6, color=color, **face)
        axes[0].plot(curve["p1db"], COMPRESSION_DB, marker="D", markersize=7, markerfacecolor="white",
                     markeredgewidth=1.5, color=color, zorder=5)

        # each output at the settled levels
        for name, marker in (("outp", "^"), ("outn", "v")):
            values = [getattr(level, f"{name}_compression") for level in levels]
            axes[1].plot(dbm, values, linewidth=0.8, color=color)
            for level, value, face in zip(levels, values, faces):
                axes[1].plot(level.dbm, value, marker=marker, markersize=6, color=color, **face)
            axes[1].plot(curve["p1db"], curve[name], marker="D", markersize=5, markerfacecolor="white",
                         markeredgewidth=1.2, color=color, zorder=5)

    # fit the limit, the held levels and the sweep above its small level
    limit = mode["limit"]
    settled_dbm = [level.dbm for curve in curves.values() for level in curve["levels"]]
    swept = np.concatenate([curve["sweep_dbm"][1:] for curve in curves.values()])
    low = min(limit, *settled_dbm, *swept) - 2
    high = max(limit, *settled_dbm, *swept) + 2
    for axis in axes:
        axis.axvline(limit, color="gray", linestyle="--", linewidth=1)
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(low, high)
    axes[0].text(limit + 0.3, 0.04, f"limit {limit:+g} dBm min", fontsize=7, color="gray",
                 transform=blended_transform_factory(axes[0].transData, axes[0].transAxes))
    axes[0].axhline(COMPRESSION_DB, color="gray", linestyle=":", linewidth=1)
    axes[1].axhline(0, color="gray", linewidth=0.8)
    bottom, top = axes[0].get_ylim()
    axes[0].set_ylim(min(bottom, -2.5), max(top, 0.5))
    axes[0].set_ylabel("Differential compression (dB)", fontsize=9)
    axes[1].set_ylabel("Compression of\neach output (dB)", fontsize=9)
    axes[1].set_xlabel("Available input power (dBm)")

    # name corners and markers
    keys = [Line2D([], [], label=f"{corner}: 1 dB point {curve['p1db']:+.2f} dBm", **STYLE[corner])
            for corner, curve in curves.items()]
    keys += [Line2D([], [], color="gray", linewidth=0.8, marker=".", markersize=3,
                    label="quick sweep from the operating point, not settled"),
             Line2D([], [], color="gray", marker="o", linestyle="", label="level held, settled"),
             Line2D([], [], color="gray", marker="o", markerfacecolor="white", linestyle="",
                    label="level held, not settled"),
             Line2D([], [], color="gray", marker="D", markerfacecolor="white", linestyle="",
                    label="1 dB point from the settled levels"),
             Line2D([], [], color="gray", marker="^", linestyle="", label="outp alone"),
             Line2D([], [], color="gray", marker="v", linestyle="", label="outn alone")]
    figure.legend(handles=keys, fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, 0.925),
                  frameon=False)
    figure.suptitle(f"Compression at 500 MHz in the {mode['title']}, {netlist}, sign-off run\n"
                    "each level near the point held for five time constants of the board capacitor",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.87))
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_step(curves, netlist, out):
    figure, axes = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                gridspec_kw=dict(height_ratios=(1.3, 1)))
    for corner, curve in curves.items():
        style = STYLE[corner]
        megahertz = curve["frequency"] / 1e6
        axes[0].semilogx(megahertz, curve["step"], label=f"{corner}: spread {curve['spread']:.2f} dB",
                         **style)
        figures = curve["figures"]
        axes[0].plot(np.array(list(figures)) / 1e6, list(figures.values()), marker="o", markersize=4,
                     linestyle="", color=style["color"])
        axes[1].semilogx(megahertz, curve["normal"], **style)
        axes[1].semilogx(megahertz, curve["bypass"], linestyle="--", **style)

    # mark the rows' window and the band edges
    axes[0].axhspan(*STEP_WINDOW, color="0.93", zorder=0)
    for level in STEP_WINDOW:
        axes[0].axhline(level, color="gray", linestyle="--", linewidth=1)
    axes[0].text(52, STEP_WINDOW[1] - 0.1, f"rows: {STEP_WINDOW[0]:g} to {STEP_WINDOW[1]:g} dB",
                 fontsize=7, color="gray", va="top")
    steps = np.concatenate([curve["step"] for curve in curves.values()])
    axes[0].set_ylim(min(STEP_WINDOW[0], steps.min()) - 1, max(STEP_WINDOW[1], steps.max()) + 1)
    for axis in axes:
        for edge in (BAND_LOW_HZ, BAND_HIGH_HZ):
            axis.axvline(edge / 1e6, color="gray", linestyle=":", linewidth=1)
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].set_xlim(40, 1000)
    ticks = [BAND_LOW_HZ / 1e6, 100, 200, 500, BAND_HIGH_HZ / 1e6]
    axes[1].set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes[1].xaxis.set_minor_formatter(NullFormatter())
    axes[0].set_ylabel("Gain step (dB)")
    axes[1].set_ylabel("Differential gain (dB)")
    axes[1].set_xlabel("Frequency (MHz)")
    axes[0].legend(fontsize=7, ncol=2, loc="lower center")
    keys = [Line2D([], [], color="gray", label="normal mode"),
            Line2D([], [], color="gray", linestyle="--", label="bypass")]
    axes[1].legend(handles=keys, fontsize=7, loc="center right")
    figure.suptitle(f"Gain step of the bypass, normal minus bypass, {netlist}, sign-off run\n"
                    "dots: the step rows at 48, 500 and 860 MHz, dotted lines: band edges", fontsize=9)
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
    parser.add_argument("--bypass-run", type=Path, default=BYPASS_RUN,
                        help="spec folder of the sign-off run in the bypass (default: %(default)s)")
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
        print("plots: reading", args.bypass_run)
        bypass_path = args.bypass_run / "values.csv"
        bypass_values = read_values(bypass_path)
        runs = {"normal": (args.run, values, values_path),
                "bypass": (args.bypass_run, bypass_values, bypass_path)}

        plot_ac(args.run, doc / "elbal_ac.png")
        print("plots: wrote doc/elbal_ac.png")
        plot_powerup(args.run, doc / "elbal_powerup.png")
        print("plots: wrote doc/elbal_powerup.png")
        plot_balance(samples, netlist, doc / "elbal_balance.png")
        print("plots: wrote doc/elbal_balance.png")

        for mode in COMPRESSION_MODES:
            run, rows, path = runs[mode["mode"]]
            curves = compression_curves(run, rows, mode["row"], path)
            for corner, curve in curves.items():
                held = len(curve["levels"])
                print(f"plots: p1db {mode['mode']} {corner}: {curve['p1db']:+.2f} dBm settled"
                      f" ({held} levels held in {curve['runs']} runs), sweep {curve['rough']:+.2f} dBm,"
                      f" outp {curve['outp']:+.2f} dB and outn {curve['outn']:+.2f} dB there")
            compression_rows = [row for row in rows if row["row"] == mode["row"]]
            plot_p1db(curves, mode, netlist_name(compression_rows, path), doc / mode["out"])
            print(f"plots: wrote doc/{mode['out']}")

        curves = step_curves(args.bypass_run)
        for corner, curve in curves.items():
            steps = ", ".join(f"{step:.2f}" for step in curve["figures"].values())
            print(f"plots: step {corner}: {steps} dB at 48, 500 and 860 MHz,"
                  f" {curve['step'].min():.2f} to {curve['step'].max():.2f} dB across the band")
        step_rows = [row for row in bypass_values if row["row"] == STEP_ROW]
        plot_step(curves, netlist_name(step_rows, bypass_path), doc / "elbal_step.png")
        print("plots: wrote doc/elbal_step.png")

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
