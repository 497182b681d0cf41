#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_sweep.py  Model-only two-tone runs for the long sweeps
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model  # noqa: E402
from model import BenchError, setting, simulate  # noqa: E402

CENTRE = 2.44e9
SETTLE = 12e-9
SAMPLE_STEP = 4e-12
LEVELS = [-40, -37, -34, -31, -28, -25, -22, -19, -16, -13, -10]


# ------------------------------------------------------------------------------
# Two-tone deck with tones and levels of the sweep
# ------------------------------------------------------------------------------

def tones(spacing):
    """Tones one spacing apart, on a grid of the spacing, as close to the band centre as it allows."""
    low = round((CENTRE - spacing / 2) / spacing) * spacing
    return low, low + spacing


def sweep_deck(header, includes, trim, low, high, levels):
    text = model.two_tone_deck(header, includes, trim)
    for old, new in (("2.40e9)", f"{low:.9e})"), ("2.48e9)", f"{high:.9e})")):
        if text.count(old) != 1:
            raise BenchError(f"two-tone deck: tone '{old}' not found once")
        text = text.replace(old, new)
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise BenchError("two-tone deck: no control block")

    stop = SETTLE + 1 / (high - low)
    runs = ["set num_threads=1"]
    for index, level in enumerate(levels):
        runs += [f"alterparam pin={level}", "reset",
                 f"tran {SAMPLE_STEP:g} {stop:.6e} {SETTLE:g} 1p",
                 "linearize v(rf_out)",
                 f"wrdata level_{index}.txt v(rf_out)"]
    return text[:start] + ".control\n" + "\n".join(runs) + "\n" + text[end:]


# ------------------------------------------------------------------------------
# Spectrum at the tone and product frequencies
# ------------------------------------------------------------------------------

def amplitudes(path, frequencies, window):
    """Amplitudes at the given frequencies over the last window of a uniform wrdata file."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 100:
        raise BenchError(f"{path}: expected two columns of samples, found {data.shape}")
    time, value = data[:, 0], data[:, 1]
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path}: samples that are not finite")

    # whole periods of the spacing, uniform steps
    step = time[-1] - time[-2]
    keep = time >= time[-1] - window - step / 2
    time, value = time[keep], value[keep]
    steps = numpy.diff(time)
    if steps.max() - steps.min() > 1e-3 * steps.mean():
        raise BenchError(f"{path}: samples are not evenly spaced")
    time, value = time[:-1], value[:-1]
    count = len(time)
    return [abs(2 / count * numpy.sum(value * numpy.exp(-2j * math.pi * frequency * time)))
            for frequency in frequencies]


def intercepts(folder, low, high, levels):
    """IIP3 of each side and both output levels for each input level, as the iip3 bench reads them."""
    spacing = high - low
    rows = []
    for index, level in enumerate(levels):
        tone_low, tone_high, product_low, product_high = amplitudes(
            folder / f"level_{index}.txt", [low, high, 2 * low - high, 2 * high - low], 1 / spacing)
        if min(tone_low, tone_high, product_low, product_high) <= 0:
            raise BenchError(f"{folder.name}: a zero amplitude at {level} dBm")
        db = lambda value: 20 * math.log10(value)  # noqa: E731
        iip3_low = level + (db(tone_low) - db(product_low)) / 2
        iip3_high = level + (db(tone_high) - db(product_high)) / 2
        rows.append({"pin": level, "tone_db": db(tone_low), "im3_db": max(db(product_low), db(product_high)),
                     "iip3_low": iip3_low, "iip3_high": iip3_high, "iip3": min(iip3_low, iip3_high)})
    return rows


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

def run(mode):
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    trim = model.trim_file(work)
    cells = model.fitted_model(work, header, netlist, trim, {})

    if mode == "trim":
        simulate(work / "two_tone", model.two_tone_deck(header, [netlist, cells], trim))
        figures = model.intercept(work / "two_tone")
        return [("iip3_model_dbm", figures["iip3_dbm"])]

    if mode == "spacing":
        spacing = float(setting("SIGNOFF_SPACING_MHZ")) * 1e6
        levels = [-31, -25]
    elif mode == "levels":
        spacing = 80e6
        levels = LEVELS
    else:
        raise BenchError(f"unknown mode '{mode}', expected trim, spacing or levels")

    low, high = tones(spacing)
    sweep = work / "sweep"
    simulate(sweep, sweep_deck(header, [netlist, cells], trim, low, high, levels))
    rows = intercepts(sweep, low, high, levels)
    lines = ["pin_dbm,tone_db,im3_db,iip3_low_dbm,iip3_high_dbm"]
    lines += [f"{row['pin']},{row['tone_db']:.4f},{row['im3_db']:.4f},{row['iip3_low']:.4f},{row['iip3_high']:.4f}"
              for row in rows]
    (folder / "levels.csv").write_text("\n".join(lines) + "\n")
    at_25 = [row for row in rows if row["pin"] == -25][0]
    return [("iip3_model_dbm", at_25["iip3"]), ("tone_low_ghz", low / 1e9), ("tone_high_ghz", high / 1e9)]


def main():
    if len(sys.argv) != 2:
        print("usage: model_sweep.py trim|spacing|levels", file=sys.stderr)
        return 1
    return model.report(lambda: run(sys.argv[1]), "model_sweep.py")


if __name__ == "__main__":
    sys.exit(main())
