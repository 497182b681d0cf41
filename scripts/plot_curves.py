#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_curves.py  Datasheet curves from the curve and trim runs
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

ROOT = pathlib.Path(__file__).resolve().parent.parent

BOLTZMANN   = 1.380649e-23
T0          = 290.0
Z0          = 50.0
BAND        = (2.40e9, 2.48e9)
FUNDAMENTAL = 80e6
FIT_TOP_DBM = -25.0
CORNERS     = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES       = range(8)
SIZE        = (5.0, 3.5)
DPI         = 100

COLOURS = {
    "tt":      "black",
    "ss_cold": "tab:blue",
    "ss_hot":  "tab:red",
    "ff_cold": "tab:cyan",
    "ff_hot":  "tab:orange",
}


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder, label):
        self.folder = folder
        self.label = label
        for name in ("run.sp", "run.log", "run.log.cmd", "cells.spice"):
            if not (folder / name).is_file():
                raise CurveError(f"{folder}: no {name}, the run is missing or incomplete")

    def file(self, name):
        path = self.folder / name
        if not path.is_file():
            raise CurveError(f"{path}: file not found")
        if path.stat().st_size == 0:
            raise CurveError(f"{path}: file is empty")
        return path

    def command(self):
        return (self.folder / "run.log.cmd").read_text().strip()

    def date(self):
        stamp = (self.folder / "run.log").stat().st_mtime
        moment = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
        return moment.strftime("%Y-%m-%d %H:%M UTC")

    # Both drawn blocks must come from Magic, or the title would claim an
    # extraction that was not simulated.
    def netlist(self):
        text = (self.folder / "cells.spice").read_text()
        drawn = ["brolix_gm", "brolix_bias"]
        extracted = [cell for cell in drawn if f"* {cell}, extracted by Magic" in text]
        if len(extracted) == len(drawn):
            return "extracted core"
        if not extracted:
            return "schematic core"
        return "core with " + ", ".join(extracted) + " extracted"


def curve_run(runs, bench, corner):
    folder = runs / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder}: no run of bench {bench} at {corner}")
    return Run(folder, f"{bench} {corner}")


# A run that voided its figure has no line in values.csv, so a folder with
# partial data cannot pass for a finished run.
def check_printed(runs, figure_rows, bench, corners):
    path = runs / "spec" / "values.csv"
    if not path.is_file():
        raise CurveError(f"{path}: not found, signoff sim did not finish")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    for corner in corners:
        found = [row for row in rows if row["row"] == figure_rows[bench] and row["where"].split()[0] == corner]
        if not found:
            raise CurveError(f"{path}: no figure of bench {bench} at {corner}, the run failed")
        try:
            value = float(found[0]["value"])
        except ValueError:
            raise CurveError(f"{path}: figure of bench {bench} at {corner} is '{found[0]['value']}'")
        if not math.isfinite(value):
            raise CurveError(f"{path}: figure of bench {bench} at {corner} is {value}")


def single_source(runs_used):
    labels = sorted({run.netlist() for run in runs_used})
    if len(labels) != 1:
        raise CurveError("runs of one plot differ in netlist: " + ", ".join(labels))
    return labels[0]


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def number(text, where):
    if not re.fullmatch(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?", text):
        raise CurveError(f"{where}: cannot read '{text}' as a number")
    value = float(text)
    if not math.isfinite(value):
        raise CurveError(f"{where}: {text} is not finite")
    return value


# wrdata with wr_singlescale and wr_vecnames: the scale first, a complex vector
# in two columns under one name
def read_wrdata(path, scale="frequency"):
    names = []
    points = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not names:
            names = [field.lower() for field in fields]
            continue
        if len(fields) != len(names):
            raise CurveError(f"{path} line {index}: {len(fields)} fields under {len(names)} names")
        points.append([number(field, f"{path} line {index}") for field in fields])
    if not names or names[0] != scale:
        raise CurveError(f"{path}: first name is not {scale}")
    if not points:
        raise CurveError(f"{path}: no data lines")

    vectors = {scale: [point[0] for point in points]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise CurveError(f"{path}: {name} written more than once")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = [complex(point[column], point[column + 1]) for point in points]
            column += 2
        else:
            vectors[name] = [point[column] for point in points]
            column += 1
    return vectors


def need(vectors, name, path):
    if name not in vectors:
        raise CurveError(f"{path}: no vector {name}")
    return vectors[name]


def check_span(frequencies, low, high, path):
    if abs(frequencies[0] - low) > 1e-6 * low or abs(frequencies[-1] - high) > 1e-6 * high:
        raise CurveError(f"{path}: sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"expected {low:g} to {high:g} Hz")


# ngspice fourier tables, one per run, appended to one file
def read_fourier(path):
    tables = []
    table = None
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path} line {index}"
        if not line.strip():
            continue
        heading = re.match(r"^Fourier analysis for (\S+):\s*$", line)
        if heading:
            table = {"vector": heading.group(1).lower(), "count": None, "rows": []}
            tables.append(table)
            continue
        if table is None:
            raise CurveError(f"{where}: text before the first table")
        count = re.match(r"^\s*No\. Harmonics:\s*(\d+),", line)
        row = re.match(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$", line)
        if count:
            table["count"] = int(count.group(1))
        elif re.match(r"^Harmonic\s+Frequency\s+Magnitude", line) or re.match(r"^-+(\s+-+)+\s*$", line):
            continue
        elif row:
            if int(row.group(1)) != len(table["rows"]):
                raise CurveError(f"{where}: harmonic {row.group(1)} out of order")
            table["rows"].append((number(row.group(2), where), number(row.group(3), where)))
        else:
            raise CurveError(f"{where}: unreadable line '{line.strip()}'")
    if not tables:
        raise CurveError(f"{path}: no Fourier table")
    for position, table in enumerate(tables, start=1):
        if table["count"] is None or table["count"] != len(table["rows"]):
            raise CurveError(f"{path} table {position}: {len(table['rows'])} harmonic lines, "
                             f"summary gives {table['count']}")
        if table["vector"] != "v(rf_out)":
            raise CurveError(f"{path} table {position}: analysis of {table['vector']}, expected v(rf_out)")
    return tables


def harmonic_db(table, index, label):
    if index >= len(table["rows"]):
        raise CurveError(f"{label}: harmonic {index} missing")
    frequency, magnitude = table["rows"][index]
    if abs(frequency - index * FUNDAMENTAL) > 1e-4 * index * FUNDAMENTAL:
        raise CurveError(f"{label}: harmonic {index} at {frequency:g} Hz")
    if not magnitude > 0:
        raise CurveError(f"{label}: harmonic {index} has magnitude {magnitude}")
    return 20 * math.log10(magnitude)


def read_post_figure(path, name):
    if not path.is_file():
        raise CurveError(f"{path}: not found")
    for line in path.read_text().splitlines():
        match = re.match(rf"^{name} = (\S+)$", line.strip())
        if match:
            return number(match.group(1), str(path))
    raise CurveError(f"{path}: no {name}")


# ------------------------------------------------------------------------------
# Figures of merit
# ------------------------------------------------------------------------------

def db20(value, where):
    if not value > 0:
        raise CurveError(f"{where}: magnitude {value} has no level in dB")
    return 20 * math.log10(value)


def mu_factor(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


# Output voltage of the mixer node expressed as the power that the same
# amplitude would deliver into 50 ohm, so that both traces share one axis.
def dbm_in_50_ohm(level_db):
    return level_db - 10 * math.log10(2 * Z0 * 1e-3)


def fixed_slope_fit(levels, values, slope):
    if len(levels) < 2:
        raise CurveError(f"fewer than two points at or below {FIT_TOP_DBM} dBm for the fit")
    return sum(value - slope * level for level, value in zip(levels, values)) / len(levels)


def free_slope(levels, values):
    mean_level = sum(levels) / len(levels)
    mean_value = sum(values) / len(values)
    spread = sum((level - mean_level) ** 2 for level in levels)
    return sum((level - mean_level) * (value - mean_value) for level, value in zip(levels, values)) / spread


# ------------------------------------------------------------------------------
# Plot frame
# ------------------------------------------------------------------------------

def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    return figure, axes


def finish(figure, axes, title, source, path, runs_used, notes=(), legend=None):
    axes.set_title(f"{title}\n{source}", fontsize=9)
    axes.legend(**(legend or {"fontsize": 7, "loc": "best"}))
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {title}, {source}")
    for note in notes:
        print(f"  {note}")
    for run in runs_used:
        print(f"  {run.label:<24} {run.date()}  {run.command()}")


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="tab:green", alpha=0.12, label="2.40 to 2.48 GHz")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def plot_gain(runs, plots):
    corners = ["tt", "ss_hot", "ff_cold"]
    check_printed(runs, FIGURE_ROWS, "gain", corners)
    check_printed(runs, FIGURE_ROWS, "sparam", corners)
    used = []
    gain_curves = {}
    match_curves = {}
    for corner in corners:
        run = curve_run(runs, "gain", corner)
        path = run.file("gain.txt")
        vectors = read_wrdata(path)
        frequencies = vectors["frequency"]
        check_span(frequencies, 1e9, 4e9, path)
        inputs = need(vectors, "v(rf_in)", path)
        outputs = need(vectors, "v(rf_out)", path)
        sources = need(vectors, "v(src)", path)
        gain = [db20(abs(output / node), path) for output, node in zip(outputs, inputs)]
        s11 = [db20(abs(2 * node / source - 1), path) for node, source in zip(inputs, sources)]
        gain_curves[corner] = (frequencies, gain)
        match_curves[corner] = (frequencies, s11)
        used.append(run)

    s21_curves = {}
    for corner in corners:
        run = curve_run(runs, "sparam", corner)
        path = run.file("sparam.txt")
        vectors = read_wrdata(path)
        check_span(vectors["frequency"], 0.1e9, 20e9, path)
        pairs = [(frequency, value) for frequency, value in zip(vectors["frequency"], need(vectors, "s_2_1", path))
                 if 1e9 * (1 - 1e-6) <= frequency <= 4e9 * (1 + 1e-6)]
        s21_curves[corner] = ([pair[0] for pair in pairs], [db20(abs(pair[1]), path) for pair in pairs])
        used.append(run)

    source = single_source(used)
    figure, axes = new_axes()
    shade_band(axes)
    for corner in corners:
        frequencies, gain = gain_curves[corner]
        axes.plot([f / 1e9 for f in frequencies], gain, color=COLOURS[corner], linewidth=1.2,
                  label=f"voltage gain, {corner}")
        frequencies, s21 = s21_curves[corner]
        axes.plot([f / 1e9 for f in frequencies], s21, color=COLOURS[corner], linewidth=1.0, linestyle="--",
                  label=f"S21, {corner}")
    axes.set_xlim(1, 4)
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    finish(figure, axes, "Voltage gain into 200 fF and S21 into 50 ohm", f"{source}, {', '.join(corners)}",
           plots / "gain.png", used, legend={"fontsize": 6, "loc": "lower center", "ncol": 2})

    figure, axes = new_axes()
    shade_band(axes)
    for corner in corners:
        frequencies, s11 = match_curves[corner]
        axes.plot([f / 1e9 for f in frequencies], s11, color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.axhline(-8, color="grey", linewidth=0.8, linestyle=":", label="-8 dB limit")
    axes.set_xlim(1, 4)
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("S11 (dB)", fontsize=8)
    finish(figure, axes, "Input reflection S11", f"{source}, {', '.join(corners)}", plots / "s11.png",
           used[:len(corners)])


def plot_noise(runs, plots):
    corners = ["tt", "ss_hot"]
    check_printed(runs, FIGURE_ROWS, "noise", corners)
    reference = 4 * BOLTZMANN * T0 * Z0
    used = []
    figure, axes = new_axes()
    shade_band(axes)
    for corner in corners:
        run = curve_run(runs, "noise", corner)
        path = run.file("noise.txt")
        vectors = read_wrdata(path)
        frequencies = vectors["frequency"]
        check_span(frequencies, 2.0e9, 2.9e9, path)
        density = need(vectors, "inoise_spectrum", path)
        if any(value < 0 for value in density):
            raise CurveError(f"{path}: negative noise density")
        figure_db = [10 * math.log10(1 + value * value / reference) for value in density]
        axes.plot([f / 1e9 for f in frequencies], figure_db, color=COLOURS[corner], linewidth=1.2, label=corner)
        used.append(run)
    axes.axhline(4.5, color="grey", linewidth=0.8, linestyle=":", label="4.5 dB limit")
    axes.set_xlim(2.0, 2.9)
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("Noise figure (dB)", fontsize=8)
    finish(figure, axes, "Noise figure from .noise, 290 K", f"{single_source(used)}, {', '.join(corners)}",
           plots / "noise_figure.png", used)


def plot_mu(runs, plots):
    check_printed(runs, FIGURE_ROWS, "sparam", CORNERS)
    used = []
    figure, axes = new_axes()
    lowest = {}
    for corner in CORNERS:
        run = curve_run(runs, "sparam", corner)
        path = run.file("sparam.txt")
        vectors = read_wrdata(path)
        frequencies = vectors["frequency"]
        check_span(frequencies, 0.1e9, 20e9, path)
        columns = [need(vectors, name, path) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
        mu = [mu_factor(*point) for point in zip(*columns)]
        lowest[corner] = min(mu)
        axes.plot([f / 1e9 for f in frequencies], mu, color=COLOURS[corner], linewidth=1.2, label=corner)
        used.append(run)
    axes.axhline(1, color="grey", linewidth=0.8, linestyle=":", label="mu = 1")
    axes.set_xscale("log")
    axes.set_xlim(0.1, 20)
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20])
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("mu", fontsize=8)
    notes = [f"lowest mu at {corner}: {value:.4f}" for corner, value in lowest.items()]
    finish(figure, axes, "Stability factor mu with a 50 ohm output port", f"{single_source(used)}, all corners",
           plots / "stability_mu.png", used, notes)


def plot_two_tone(runs, plots):
    used = []
    levels = []
    tone = []
    im3 = []
    for bench in ("two_tone_small", "two_tone_large"):
        check_printed(runs, FIGURE_ROWS, bench, ["tt"])
        run = curve_run(runs, bench, "tt")
        tables = read_fourier(run.file("fourier.txt"))
        levels_path = run.file("levels.txt")
        run_levels = [number(line.strip(), str(levels_path))
                      for line in levels_path.read_text().splitlines() if line.strip()]
        if len(run_levels) != len(tables):
            raise CurveError(f"{run.folder}: {len(run_levels)} levels and {len(tables)} Fourier tables")
        for position, (level, table) in enumerate(zip(run_levels, tables), start=1):
            label = f"{run.folder / 'fourier.txt'} table {position}"
            levels.append(level)
            tone.append(dbm_in_50_ohm(harmonic_db(table, 30, label)))
            im3.append(dbm_in_50_ohm(max(harmonic_db(table, 29, label), harmonic_db(table, 32, label))))
        used.append(run)
    steps = [upper - lower for lower, upper in zip(levels, levels[1:])]
    if levels[0] > -40 or levels[-1] < -10 or any(not 0 < step <= 3 + 1e-9 for step in steps):
        raise CurveError(f"two-tone levels {levels} do not rise from -40 to -10 dBm in steps of 3 dB or less")

    fitted = [index for index, level in enumerate(levels) if level <= FIT_TOP_DBM + 1e-9]
    fit_levels = [levels[index] for index in fitted]
    gain = fixed_slope_fit(fit_levels, [tone[index] for index in fitted], 1)
    offset = fixed_slope_fit(fit_levels, [im3[index] for index in fitted], 3)
    iip3 = (gain - offset) / 2
    oip3 = iip3 + gain
    slopes = (free_slope(fit_levels, [tone[index] for index in fitted]),
              free_slope(fit_levels, [im3[index] for index in fitted]))

    figure, axes = new_axes()
    axes.plot(levels, tone, "o-", color="black", markersize=3, linewidth=1.0, label="tone at 2.40 GHz")
    axes.plot(levels, im3, "s-", color="tab:red", markersize=3, linewidth=1.0, label="IM3, worse side")
    span = [min(levels), max(iip3, max(levels)) + 3]
    axes.plot(span, [level + gain for level in span], color="black", linewidth=0.7, linestyle="--", label="1:1 fit")
    axes.plot(span, [3 * level + offset for level in span], color="tab:red", linewidth=0.7, linestyle="--",
              label="3:1 fit")
    axes.plot([iip3], [oip3], "x", color="tab:blue", markersize=7)
    axes.annotate(f"IIP3 {iip3:+.1f} dBm", (iip3, oip3), textcoords="offset points", xytext=(-80, -4),
                  fontsize=7, color="tab:blue")
    axes.set_ylim(min(im3) - 5, oip3 + 8)
    axes.set_xlabel("Input power per tone (dBm)", fontsize=8)
    axes.set_ylabel("Output per tone, dBm in 50 ohm", fontsize=8)
    notes = [f"fit over {fit_levels[0]:g} to {fit_levels[-1]:g} dBm: IIP3 {iip3:.2f} dBm, OIP3 {oip3:.2f} dBm",
             f"free-fit slopes over the same points: tone {slopes[0]:.3f}, IM3 {slopes[1]:.3f}"]
    finish(figure, axes, "Two-tone output and IM3, tones at 2.40 and 2.48 GHz", f"{single_source(used)}, tt",
           plots / "two_tone.png", used, notes, legend={"fontsize": 7, "loc": "upper left"})


def plot_trim(trim_runs, plots):
    folder = trim_runs / "spec" / "iip3"
    if not folder.is_dir():
        raise CurveError(f"{folder}: no trim sweep runs, run 'make trim-sweep' first")
    held_text = (ROOT / "benches" / "trim.spice").read_text()
    held = re.search(r"^\.param trim_code = (\d+)", held_text, re.MULTILINE)
    if not held:
        raise CurveError("benches/trim.spice: no trim_code")
    held = int(held.group(1))

    # A run that gave no figure is drawn as a gap and named in the notes,
    # as the trim record lists it.
    used = []
    gaps = []
    figure, axes = new_axes()
    for corner in CORNERS:
        values = []
        for code in CODES:
            label = f"iip3 {corner} code {code}"
            try:
                run = Run(folder / f"{corner}_trim_code_{code}.0", label)
                values.append(read_post_figure(run.file("post.log"), "iip3_dbm"))
            except CurveError as error:
                values.append(float("nan"))
                gaps.append(f"gap, {label}: {error}")
                continue
            used.append(run)
        axes.plot(list(CODES), values, "o-", color=COLOURS[corner], markersize=3, linewidth=1.2, label=corner)
    axes.axvline(held, color="grey", linewidth=0.8, linestyle=":", label=f"held code {held:03b}")
    axes.axhline(-4, color="grey", linewidth=0.8, linestyle="--", label="-4 dBm limit")
    axes.set_xticks(list(CODES))
    axes.set_xticklabels([f"{code:03b}" for code in CODES])
    axes.set_xlabel("Trim code", fontsize=8)
    axes.set_ylabel("IIP3 at -25 dBm per tone (dBm)", fontsize=8)
    finish(figure, axes, "IIP3 against trim code", f"{single_source(used)}, all corners",
           plots / "iip3_trim.png", used, notes=gaps,
           legend={"fontsize": 6, "loc": "lower right", "ncol": 2})


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

FIGURE_ROWS = {
    "gain":     "gain_curve",
    "sparam":   "mu_curve",
    "noise":    "nf_curve",
    "two_tone_small": "two_tone_small_curve",
    "two_tone_large": "two_tone_large_curve",
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from simulation runs.")
    parser.add_argument("--runs", default="build/curves", help="out folder of the curve runs")
    parser.add_argument("--trim", default="build/trim_sweep", help="out folder of the trim sweep")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    arguments = parser.parse_args()
    runs = ROOT / arguments.runs
    trim_runs = ROOT / arguments.trim
    plots = ROOT / arguments.plots

    steps = [
        (lambda: plot_gain(runs, plots),      ["gain.png", "s11.png"]),
        (lambda: plot_noise(runs, plots),     ["noise_figure.png"]),
        (lambda: plot_mu(runs, plots),        ["stability_mu.png"]),
        (lambda: plot_two_tone(runs, plots),  ["two_tone.png"]),
        (lambda: plot_trim(trim_runs, plots), ["iip3_trim.png"]),
    ]

    # old plots go first, so that a failed step leaves no picture behind
    failures = 0
    for step, names in steps:
        for name in names:
            (plots / name).unlink(missing_ok=True)
        try:
            step()
        except (CurveError, OSError) as error:
            print(f"plot_curves: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"plot_curves: {failures} plot(s) not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
