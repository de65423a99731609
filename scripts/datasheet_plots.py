#!/usr/bin/env python3
"""Datasheet plots

    python3 scripts/datasheet_plots.py build/signoff/godfia/spec doc

Generator of doc/datasheet_gain.png, doc/datasheet_spectrum.png, doc/datasheet_transfer.png and
doc/datasheet_loop.png from the run folders of one sign-off run; the pictures are not edited by
hand. It needs matplotlib, which CI does not install.
"""
import glob
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import godfia  # noqa: E402
import model as model_bench  # noqa: E402
import sampled  # noqa: E402
from datasheet_figures import printed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.5, 3.4)


def save(figure, folder, name):
    path = os.path.join(folder, f"datasheet_{name}.png")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


# gain of each setting, transistors and model
def plot_gain(spec, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    settings = np.arange(godfia.SETTINGS)
    for corner, marker in zip(CORNERS, "os^"):
        runs = [printed(os.path.join(spec, "gain", corner, "post.log"), f"gain{s}_db") for s in settings]
        model = [printed(os.path.join(spec, "model", corner, "command.log"), f"model_gain{s}_db")
                 for s in settings]
        line, = axes.plot(settings, runs, marker=marker, label=f"{corner}, gain bench")
        axes.plot(settings, model, linestyle="--", color=line.get_color(), label=f"{corner}, model")
    axes.set_xlabel("gain setting (g1 to g4 high)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_xticks(settings)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder, "gain")


# sampled output spectrum with 1 MHz ripple, worst mismatch sample at ss_cold
def plot_spectrum(spec, folder):
    runs = glob.glob(os.path.join(spec, "psrr", "ss_cold_sample_*"))
    if not runs:
        raise SystemExit("datasheet_plots: no psrr runs at ss_cold")
    worst = min(runs, key=lambda run: printed(os.path.join(run, "post.log"), "psrr_diff_db"))
    columns = sampled.load(os.path.join(worst, "samples.txt"))
    record = sampled.RIPPLE_RECORD
    output = sampled.differential(columns, record + 1, sampled.READ_OUT, "v(sarp)", "v(sarn)")
    rail = sampled.sample(columns, "v(vdd)", record, sampled.READ_IN)
    frequency = np.fft.rfftfreq(len(record), sampled.PERIOD) / 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    for values, label in ((rail, "supply"), (output, "differential output")):
        amplitude = np.abs(np.fft.rfft(values - np.mean(values))) * 2 / len(values)
        axes.plot(frequency[1:], 20 * np.log10(np.maximum(amplitude[1:], 1e-9)), marker="o",
                  markersize=3, label=label)
    axes.set_xlabel("frequency (MHz), 40 samples at 40 MHz")
    axes.set_ylabel("amplitude (dBV)")
    axes.set_title(f"20 mV 1 MHz ripple, zero input, ss_cold {os.path.basename(worst)[8:]}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder, "spectrum")


# transfer curve at maximum gain with its fit, tt
def plot_transfer(spec, folder):
    columns = sampled.load(os.path.join(spec, "model", "tt", "samples.txt"))
    inputs, outputs = model_bench.transfer_points(columns)
    coefficients = godfia.fit_transfer(inputs, outputs)
    grid = np.linspace(-35e-3, 35e-3, 141)
    linear = coefficients[0] + coefficients[1] * grid
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    upper.plot(inputs * 1e3, outputs * 1e3, "o", label="transistor samples")
    upper.plot(grid * 1e3, np.polynomial.polynomial.polyval(grid, coefficients) * 1e3, label="fit")
    upper.set_ylabel("differential output (mV)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.plot(inputs * 1e3, (outputs - coefficients[0] - coefficients[1] * inputs) * 1e3, "o")
    lower.plot(grid * 1e3, (np.polynomial.polynomial.polyval(grid, coefficients) - linear) * 1e3)
    lower.set_xlabel("differential input (mV)")
    lower.set_ylabel("less the straight line (mV)")
    lower.grid(alpha=0.3)
    save(figure, folder, "transfer")


# reservoir midpoint across cycles after the loop's release
def plot_loop(spec, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    cycles = sampled.LOOP_RECORD
    for corner in CORNERS:
        columns = sampled.load(os.path.join(spec, "cmloop", corner, "samples.txt"))
        midpoint = (sampled.sample(columns, "v(xdut.ctop)", cycles, sampled.READ_MID)
                    + sampled.sample(columns, "v(xdut.cbot)", cycles, sampled.READ_MID)) / 2
        offset = midpoint - sampled.sample(columns, "v(vdd)", cycles, sampled.READ_MID) / 2
        axes.plot(cycles, offset * 1e3, marker=".", label=corner)
    axes.set_xlabel("cycle")
    axes.set_ylabel("reservoir midpoint less vdd/2 (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, folder, "loop")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_plots.py SPEC_FOLDER OUTPUT_FOLDER")
    spec, folder = sys.argv[1], sys.argv[2]
    for plot in (plot_gain, plot_spectrum, plot_transfer, plot_loop):
        print(f"datasheet_plots: {plot.__name__}")
        plot(spec, folder)


if __name__ == "__main__":
    main()
