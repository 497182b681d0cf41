#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_modes.py  Datasheet curves of the gain step and wake-up
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plot_curves as curves

ROOT = curves.ROOT

FIGURE_ROWS = {
    "gain_modes": "gain_modes_curve",
    "wake":       "wake_curve",
}


def gain_curve(path):
    vectors = curves.read_wrdata(path)
    frequencies = vectors["frequency"]
    curves.check_span(frequencies, 1e9, 4e9, path)
    inputs = curves.need(vectors, "v(rf_in)", path)
    outputs = curves.need(vectors, "v(rf_out)", path)
    gain = [curves.db20(abs(output / node), path) for output, node in zip(outputs, inputs)]
    return [f / 1e9 for f in frequencies], gain


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def plot_gain_modes(runs, plots):
    corners = ["tt", "ss_hot", "ff_cold"]
    curves.check_printed(runs, FIGURE_ROWS, "gain_modes", corners)
    used = []
    figure, axes = curves.new_axes()
    curves.shade_band(axes)
    for corner in corners:
        run = curves.curve_run(runs, "gain_modes", corner)
        for name, style, mode in (("gain.txt", "-", "high"), ("gain_low.txt", "--", "low")):
            frequencies, gain = gain_curve(run.file(name))
            axes.plot(frequencies, gain, color=curves.COLOURS[corner], linewidth=1.2, linestyle=style,
                      label=f"{mode} gain, {corner}")
        used.append(run)
    axes.set_xlim(1, 4)
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("Voltage gain (dB)", fontsize=8)
    curves.finish(figure, axes, "Voltage gain into 200 fF in both gain modes",
                  f"{curves.single_source(used)}, {', '.join(corners)}", plots / "gain_modes.png", used,
                  legend={"fontsize": 6, "loc": "lower center", "ncol": 2})


def plot_wake(runs, plots):
    corners = ["tt", "ss_cold"]
    curves.check_printed(runs, FIGURE_ROWS, "wake", corners)
    used = []
    figure, axes = curves.new_axes()
    for corner in corners:
        run = curves.curve_run(runs, "wake", corner)
        path = run.file("wake.txt")
        vectors = curves.read_wrdata(path, scale="time")
        time = curves.need(vectors, "time", path)
        current = curves.need(vectors, "t1_ua", path)
        # the final value is read before the last tone windows open at 13 us
        settled = [value for moment, value in zip(time, current) if moment <= 12.99e-6]
        if not settled:
            raise curves.CurveError(f"{path}: no T1 current before 12.99 us")
        final = settled[-1]
        if not final > 0:
            raise curves.CurveError(f"{path}: T1 current at the end is {final}")
        pairs = [(1e6 * (moment - 3e-6), 100 * value / final) for moment, value in zip(time, current)
                 if 2.5e-6 <= moment <= 9e-6]
        axes.plot([pair[0] for pair in pairs], [pair[1] for pair in pairs], color=curves.COLOURS[corner],
                  linewidth=1.2, label=corner)
        used.append(run)
    axes.axhspan(95, 105, color="tab:green", alpha=0.12, label="within 5%")
    axes.axvline(2, color="grey", linewidth=0.8, linestyle=":", label="2 us")
    axes.set_ylim(0, 120)
    axes.set_xlabel("Time after en rises (us)", fontsize=8)
    axes.set_ylabel("T1 current over its final value (%)", fontsize=8)
    curves.finish(figure, axes, "Wake-up, T1 current after en rises",
                  f"{curves.single_source(used)}, {', '.join(corners)}", plots / "wake_up.png", used,
                  legend={"fontsize": 6, "loc": "lower right"})


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves of the modes.")
    parser.add_argument("--runs", default="build/modes", help="out folder of the mode runs")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files")
    arguments = parser.parse_args()
    runs = ROOT / arguments.runs
    plots = ROOT / arguments.plots

    failures = 0
    for step, name in ((plot_gain_modes, "gain_modes.png"), (plot_wake, "wake_up.png")):
        (plots / name).unlink(missing_ok=True)
        try:
            step(runs, plots)
        except (curves.CurveError, OSError) as error:
            print(f"plot_modes: {error}", file=sys.stderr)
            failures += 1
    if failures:
        print(f"plot_modes: {failures} plot(s) not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
