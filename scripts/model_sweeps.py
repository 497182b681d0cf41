#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_sweeps.py  Long IIP3 sweeps with the model, record and plots
# ------------------------------------------------------------------------------

import datetime
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "scripts/model_sweeps.toml"
OUT = ROOT / "build" / "model_sweeps"
RECORD = ROOT / "doc" / "model_sweeps.rst"
PLOTS = ROOT / "doc" / "plots"
TRIM_RECORD = ROOT / "doc" / "trim_sweep.rst"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = list(range(8))
TEMPERATURES = [-40, -15, 10, 35, 60, 85]
SUPPLIES = [1.08, 1.2, 1.32]
SPACINGS = [1, 2, 5, 10, 20, 40, 80]
SPACING_CORNERS = ["tt", "ff_hot"]
HELD_CODE = 4

SWEEPS = {
    "trim": ["model_trim", "--corner", ",".join(CORNERS), "--at", "trim_code=" + ",".join(map(str, CODES))],
    "temperature": ["model_trim", "--corner", "tt", "--at", "temp=" + ",".join(map(str, TEMPERATURES)),
                    "--at", "vdd=" + ",".join(map(str, SUPPLIES))],
    "spacing": ["model_spacing", "--corner", ",".join(SPACING_CORNERS),
                "--at", "spacing_mhz=" + ",".join(map(str, SPACINGS))],
    "levels": ["model_levels", "--corner", "tt"],
}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command(sweep):
    return ["signoff", "sim", CONFIG, *SWEEPS[sweep], "--samples", "0", "-j", "6",
            "--out", f"build/model_sweeps/{sweep}"]


def figure(folder, name):
    """A figure that the run printed, or the reason that it has none."""
    log = folder / "command.log"
    if not log.is_file():
        return None, "no command.log"
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        return None, f"{name} printed {len(found)} times"
    try:
        return float(found[0]), ""
    except ValueError:
        return None, f"{name} is '{found[0]}'"


def run_folder(sweep, bench, corner, **at):
    suffix = "".join(f"_{name}_{float(value)}" for name, value in at.items())
    return OUT / sweep / "spec" / bench / f"{corner}{suffix}"


def transistor_trim():
    """IIP3 at tt for each code from the transistor trim sweep record."""
    if not TRIM_RECORD.is_file():
        raise SystemExit(f"{TRIM_RECORD}: not found, run 'make trim-sweep' first")
    values = {}
    for line in TRIM_RECORD.read_text().splitlines():
        match = re.match(r"^\s+([01]{3})\s+(-?\d+\.\d+)\s+", line)
        if match and int(match[1], 2) not in values:
            values[int(match[1], 2)] = float(match[2])
    if sorted(values) != CODES:
        raise SystemExit(f"{TRIM_RECORD}: IIP3 table at tt not found")
    return values


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def cell(value, reason, failures, where):
    if value is None:
        failures.append(f"{where}: {reason}")
        return "failed"
    return f"{value:.2f}"


def table(title, header, rows):
    widths = [max(len(str(item)) for item in column) + 2 for column in zip(header, *rows)]
    rule = "   " + "  ".join("=" * width for width in widths)
    line = lambda items: "   " + "  ".join(str(item).ljust(width) for item, width in zip(items, widths))  # noqa: E731
    return "\n".join([f".. table:: {title}", "", rule, line(header), rule, *map(line, rows), rule, ""])


def save(axes, xlabel, title, name, legend_size=7, which="major"):
    axes.set(xlabel=xlabel, ylabel="IIP3 (dBm)", title=title)
    axes.grid(alpha=0.3, which=which)
    axes.legend(fontsize=legend_size)
    axes.figure.tight_layout()
    axes.figure.savefig(PLOTS / name, dpi=100)


def main():
    date = datetime.date.today().isoformat()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    failed_commands = []

    # --reuse reads the runs that the last full call left in build/model_sweeps
    if "--reuse" in sys.argv[1:]:
        missing = [sweep for sweep in SWEEPS if not (OUT / sweep / "spec").is_dir()]
        if missing:
            raise SystemExit(f"{OUT}: no runs of {', '.join(missing)} to reuse")
    else:
        for sweep in SWEEPS:
            done = subprocess.run(command(sweep), cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                failed_commands.append(f"{' '.join(command(sweep))} exited {done.returncode}")

    failures = []
    transistor = transistor_trim()
    trim = {corner: {code: figure(run_folder("trim", "model_trim", corner, trim_code=code), "iip3_model_dbm")
                     for code in CODES} for corner in CORNERS}
    heat = {(vdd, temp): figure(run_folder("temperature", "model_trim", "tt", temp=temp, vdd=vdd),
                                "iip3_model_dbm") for vdd in SUPPLIES for temp in TEMPERATURES}
    spacing = {(corner, mhz): figure(run_folder("spacing", "model_spacing", corner, spacing_mhz=mhz),
                                     "iip3_model_dbm") for corner in SPACING_CORNERS for mhz in SPACINGS}
    levels_file = OUT / "levels" / "spec" / "model_levels" / "tt" / "levels.csv"
    levels = []
    if levels_file.is_file():
        lines = levels_file.read_text().split()
        levels = [[float(item) for item in line.split(",")] for line in lines[1:]]
    else:
        failures.append(f"levels: {levels_file} not written")

    text = [f".. Generated by scripts/model_sweeps.py (make model-sweeps) on commit {commit}. Do not edit.", "",
            "Model sweeps", "============", "",
            "Every point below fits the Verilog-A model of the MBDS pair at its own corner, trim code,",
            "temperature and supply from block simulations of the extracted transconductor and bias",
            "generator, then runs the model's two-tone alone. IIP3 is the worse IM3 side at -25 dBm per",
            f"tone. The runs were made on {date} by these commands:", ""]
    text += [f"- `{' '.join(command(sweep))}`" for sweep in SWEEPS]
    text += ["", "The IIP3 at each trim code is given below in dBm, with the transistor figure at tt",
             "from the Trim sweep record beside it.", ""]
    rows = [[f"{code:03b}"] + [cell(*trim[corner][code], failures, f"trim {corner} code {code}")
                                for corner in CORNERS] + [f"{transistor[code]:.2f}"] for code in CODES]
    text.append(table("IIP3 against trim code (model, dBm)", ["Code", *CORNERS, "tt transistors"], rows))
    text += ["The IIP3 at the held code 100 against temperature is given below in dBm for each supply.", ""]
    rows = [[f"{temp}"] + [cell(*heat[(vdd, temp)], failures, f"temperature {temp} C, {vdd} V")
                           for vdd in SUPPLIES] for temp in TEMPERATURES]
    text.append(table("IIP3 against temperature (model, tt process, dBm)",
                      ["Temp C", *[f"{vdd} V" for vdd in SUPPLIES]], rows))
    text += ["The IIP3 at the held code against tone spacing is given below in dBm. The tones lie",
             "on a grid of the spacing, as close to 2.44 GHz as it allows.", ""]
    rows = [[f"{mhz}"] + [cell(*spacing[(corner, mhz)], failures, f"spacing {mhz} MHz at {corner}")
                          for corner in SPACING_CORNERS] for mhz in SPACINGS]
    text.append(table("IIP3 against tone spacing (model, dBm)", ["MHz", *SPACING_CORNERS], rows))
    text += ["The output per tone and the worse IM3 product at the mixer node against input power",
             "per tone at tt are given below, as dB of volts.", ""]
    rows = [[f"{row[0]:.0f}", f"{row[1]:.2f}", f"{row[2]:.2f}", f"{min(row[3], row[4]):.2f}"] for row in levels]
    text.append(table("Two-tone levels (model, tt)", ["Pin dBm", "Tone dBV", "IM3 dBV", "IIP3 dBm"], rows))
    if failures or failed_commands:
        text += ["These runs failed:", ""] + [f"- {item}" for item in failed_commands + failures] + [""]
    RECORD.write_text("\n".join(text))

    # ------------------------------------------------------------------------------
    # Plots
    # ------------------------------------------------------------------------------

    figure_size = (5.0, 3.5)
    axes = plt.figure(figsize=figure_size).add_subplot()
    for corner in CORNERS:
        points = [(code, trim[corner][code][0]) for code in CODES if trim[corner][code][0] is not None]
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"model, {corner}")
    axes.plot(CODES, [transistor[code] for code in CODES], "k--", marker="x", label="transistors, tt")
    axes.axvline(HELD_CODE, color="grey", linestyle=":")
    axes.set_xticks(CODES, [f"{code:03b}" for code in CODES])
    save(axes, "Trim code", "IIP3 against trim code\nmodel, extracted blocks", "model_trim.png", legend_size=6)

    axes = plt.figure(figsize=figure_size).add_subplot()
    for corner in SPACING_CORNERS:
        points = [(mhz, spacing[(corner, mhz)][0]) for mhz in SPACINGS if spacing[(corner, mhz)][0] is not None]
        axes.semilogx(*zip(*points), marker="o", label=corner)
    save(axes, "Tone spacing (MHz)", "IIP3 against tone spacing, code 100\nmodel, extracted blocks",
         "model_spacing.png", which="both")

    axes = plt.figure(figsize=figure_size).add_subplot()
    for vdd in SUPPLIES:
        points = [(temp, heat[(vdd, temp)][0]) for temp in TEMPERATURES if heat[(vdd, temp)][0] is not None]
        axes.plot(*zip(*points), marker="o", label=f"{vdd} V")
    save(axes, "Temperature (C)", "IIP3 against temperature, code 100\nmodel, tt process", "model_temperature.png")

    for item in failed_commands + failures:
        print(f"model_sweeps: {item}", file=sys.stderr)
    print(f"model_sweeps: wrote {RECORD.relative_to(ROOT)} and three plots")
    return 1 if failures or failed_commands else 0


if __name__ == "__main__":
    sys.exit(main())
