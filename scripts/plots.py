#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/refbuf.toml"
LIMITS = "signoff/refbuf.limits.toml"
SIZE = (6.0, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


class PlotError(Exception):
    pass


def corner_names():
    with open(os.path.join(ROOT, LIMITS), "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise PlotError(f"{LIMITS}: no corner")
    return corners


def run_folder(run, bench, name):
    folder = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(folder):
        raise PlotError(f"{os.path.relpath(folder, ROOT)}: missing run folder")
    return folder


def table(run, bench, name, file, columns):
    try:
        return measure.read_table(os.path.join(run_folder(run, bench, name), file), columns)
    except measure.MeasureError as error:
        raise PlotError(str(error).replace(ROOT + os.sep, ""))


def netlist_words(run, bench, name):
    """Which netlist a run simulated, from the first lines of its cells file."""
    path = os.path.join(run_folder(run, bench, name), "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{os.path.relpath(path, ROOT)}: missing")
    with open(path) as handle:
        text = handle.read()
    schematic = [cell for cell in ("refbuf_bias", "refbuf_core", "refbuf_atb") if f"* {cell}, extracted" not in text]
    return "extracted cells" if not schematic else "schematic of " + ", ".join(schematic)


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{os.path.relpath(path, ROOT)}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "row" not in rows[0]:
        raise PlotError(f"{os.path.relpath(path, ROOT)}: no rows")
    return rows


def caption(bench, words):
    return f"signoff run {CONFIG}, {bench} bench, {words}"


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, title, path):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {os.path.relpath(path, ROOT)}")


# Loop gain at one load

def plot_loop(run, corners, load, path):
    figure, (magnitude_axis, phase_axis) = new_figure(2, 1, sharex=True)
    words = set()
    for corner in corners:
        name = f"{corner}_cload_{load}"
        frequency, real, imaginary = table(run, "loop", name, "loop.txt", 3)
        words.add(netlist_words(run, "loop", name))
        decibels = [20 * math.log10(math.hypot(re, im)) for re, im in zip(real, imaginary)]
        magnitude_axis.semilogx(frequency, decibels, color=COLOURS.get(corner), linewidth=1, label=corner)
        phase_axis.semilogx(frequency, measure.unwrapped_phase(real, imaginary), color=COLOURS.get(corner), linewidth=1)
    magnitude_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    magnitude_axis.set_ylabel("Loop gain (dB)", fontsize=8)
    phase_axis.set_ylabel("Phase (deg)", fontsize=8)
    phase_axis.set_xlabel("Frequency (Hz)", fontsize=8)
    magnitude_axis.set_ylim(-60, 120)
    phase_axis.set_ylim(-270, 10)
    magnitude_axis.legend(fontsize=7, ncol=5, loc="lower left")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.3)
        axis.tick_params(labelsize=7)
    finish(figure, f"Loop gain into {load[:-1]} pF\n{caption('loop', ', '.join(sorted(words)))}", path)


# Step response at one load

def plot_step(run, corners, load, path):
    figure, (rise_axis, fall_axis) = new_figure(1, 2, sharey=True)
    words = set()
    for corner in corners:
        name = f"{corner}_cload_{load}"
        times, vout, _ = table(run, "step", name, "step.txt", 3)
        words.add(netlist_words(run, "step", name))
        # the deck steps its input up at 8 us and down at 10 us
        for axis, edge in ((rise_axis, 8e-6), (fall_axis, 10e-6)):
            window = [(1e9 * (t - edge), v) for t, v in zip(times, vout) if edge - 50e-9 <= t <= edge + 400e-9]
            if len(window) < 2:
                raise PlotError(f"step {name}: no waveform around {edge * 1e6:g} us")
            axis.plot(*zip(*window), color=COLOURS.get(corner), linewidth=1, label=corner)
    rise_axis.set_title("1.1 to 1.2 V", fontsize=8)
    fall_axis.set_title("1.2 to 1.1 V", fontsize=8)
    rise_axis.set_ylabel("VOUT (V)", fontsize=8)
    for axis in (rise_axis, fall_axis):
        axis.set_xlabel("Time from the input edge (ns)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    fall_axis.legend(fontsize=7)
    finish(figure, f"Step response into {load[:-1]} pF\n{caption('step', ', '.join(sorted(words)))}", path)


# Supply rejection

def plot_psrr(run, corners, path):
    figure, axis = new_figure()
    words = set()
    for corner in corners:
        frequency, real, imaginary = table(run, "psrr", corner, "psrr.txt", 3)
        words.add(netlist_words(run, "psrr", corner))
        # unit ripple on the supply, so the output is the supply gain
        rejection = [-20 * math.log10(math.hypot(re, im)) for re, im in zip(real, imaginary)]
        axis.semilogx(frequency, rejection, color=COLOURS.get(corner), linewidth=1, label=corner)
    axis.set_xlabel("Frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR (dB)", fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    finish(figure, f"Supply rejection into 10 pF\n{caption('psrr', ', '.join(sorted(words)))}", path)


# Start-up at tt and at the slowest corner

def slowest_startup(values):
    figures = {}
    for row in values:
        if row["row"] == "startup":
            corner = row["where"].split()[0]
            figures[corner] = max(figures.get(corner, 0.0), float(row["value"]))
    if not figures:
        raise PlotError("values.csv: no startup row")
    return max(figures, key=figures.get)


def plot_startup(run, values, path):
    slowest = slowest_startup(values)
    shown = ["tt"] if slowest == "tt" else ["tt", slowest]
    figure, axes = new_figure(1, 2)
    words = set()
    for axis, ramp in zip(axes, ("1u", "100u")):
        for corner in shown:
            name = f"{corner}_tramp_{ramp}"
            times, vout, vin, _ = table(run, "startup", name, "startup.txt", 4)
            words.add(netlist_words(run, "startup", name))
            microseconds = [1e6 * t for t in times]
            axis.plot(microseconds, vout, color=COLOURS.get(corner), linewidth=1, label=f"VOUT {corner}")
            axis.plot(microseconds, vin, color=COLOURS.get(corner), linewidth=0.7, linestyle="--", label=f"VIN {corner}")
        axis.set_title(f"supply ramp {ramp}s", fontsize=8)
        axis.set_xlabel("Time (us)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Voltage (V)", fontsize=8)
    axes[1].legend(fontsize=7, loc="lower right")
    label = "tt" if len(shown) == 1 else f"tt and {slowest} (the slowest start-up)"
    finish(figure, f"Start-up at {label}\n{caption('startup', ', '.join(sorted(words)))}", path)


# Offset of the mismatch samples

def plot_offset(run, values, path):
    recorded = {}
    for row in values:
        if row["row"] == "mc_offset":
            corner, _, sample = row["where"].split()
            recorded[f"{corner}_sample_{sample}"] = float(row["value"])
    if not recorded:
        raise PlotError("values.csv: no mc_offset row")
    offsets = []
    words = set()
    for name, absolute in sorted(recorded.items()):
        times, vout, vin = table(run, "offset", name, "offset.txt", 3)
        words.add(netlist_words(run, "offset", name))
        signed = 1e3 * (vout[-1] - vin[-1])
        # the waveform must give the figure that sign-off judged
        if abs(abs(signed) - absolute) > 1e-4 * max(absolute, 1e-3) + 1e-6:
            raise PlotError(f"offset {name}: waveform gives {abs(signed):.6g} mV, values.csv {absolute:.6g} mV")
        offsets.append(signed)
    corner = next(iter(recorded)).split("_sample_")[0]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    figure, axis = new_figure()
    edge = math.ceil(max(abs(x) for x in offsets))
    axis.hist(offsets, bins=[-edge + 0.5 * index for index in range(4 * edge + 1)], color="tab:blue", edgecolor="black")
    axis.set_xlabel("VOUT - VIN at 1.2 V (mV)", fontsize=8)
    axis.set_ylabel("Samples", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.text(0.02, 0.95, f"{len(offsets)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV",
              transform=axis.transAxes, fontsize=8, va="top")
    finish(figure, f"Offset of the mismatch run at {corner}\n{caption('offset', ', '.join(sorted(words)))}", path)


# Offset before and after the trim search

def search_figures(run, name):
    """Figures that one trim-search sample printed, by name."""
    path = os.path.join(run_folder(run, "trimsearch", name), "command.log")
    if not os.path.isfile(path):
        raise PlotError(f"{os.path.relpath(path, ROOT)}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    for key in ("untrimmed_mv", "trimmed_signed_mv", "trimmed_mv"):
        if key not in figures:
            raise PlotError(f"{os.path.relpath(path, ROOT)}: no {key}")
    return figures


def plot_trim(run, values, path):
    recorded = {}
    for row in values:
        if row["row"] == "trimmed_offset":
            corner, _, sample = row["where"].split()
            recorded[f"{corner}_sample_{sample}"] = float(row["value"])
    if not recorded:
        raise PlotError("values.csv: no trimmed_offset row")
    untrimmed, trimmed = [], []
    for name, absolute in sorted(recorded.items()):
        figures = search_figures(run, name)
        # the sample must give the figure that sign-off judged
        if abs(figures["trimmed_mv"] - absolute) > 1e-4 * max(absolute, 1e-3) + 1e-6:
            raise PlotError(f"trimsearch {name}: printed {figures['trimmed_mv']:.6g} mV, values.csv {absolute:.6g} mV")
        untrimmed.append(figures["untrimmed_mv"])
        trimmed.append(figures["trimmed_signed_mv"])
    corners = sorted({name.split("_sample_")[0] for name in recorded})
    figure, axis = new_figure()
    edge = math.ceil(max(abs(x) for x in untrimmed + trimmed))
    bins = [-edge + 0.25 * index for index in range(8 * edge + 1)]
    axis.hist(untrimmed, bins=bins, color="tab:blue", alpha=0.6, edgecolor="black", label="untrimmed (code 0)")
    axis.hist(trimmed, bins=bins, color="tab:orange", alpha=0.8, edgecolor="black", label="trimmed")
    axis.set_xlabel("VOUT - VIN at 1.2 V, at each corner's own supply and temperature (mV)", fontsize=8)
    axis.set_ylabel("Samples", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper right")
    worst_untrimmed = max(abs(x) for x in untrimmed)
    worst_trimmed = max(abs(x) for x in trimmed)
    axis.text(0.02, 0.95, f"{len(trimmed)} samples at {', '.join(corners)}\n"
              f"worst {worst_untrimmed:.2f} mV untrimmed, {worst_trimmed:.2f} mV trimmed",
              transform=axis.transAxes, fontsize=8, va="top")
    words = {netlist_words(run, "trimsearch", name) for name in recorded}
    finish(figure, f"Offset before and after the trim search\n{caption('trimsearch', ', '.join(sorted(words)))}", path)


# Wake from power-down
def plot_wake(run, corners, path):
    figure, axes = new_figure(1, 2, sharey=True)
    words = set()
    for axis, load in zip(axes, ("2p", "20p")):
        for corner in corners:
            name = f"{corner}_cload_{load}_trim_0"
            times, vdd, en, vout, _, _, _ = table(run, "pd", name, "pd.txt", 7)
            words.add(netlist_words(run, "pd", name))
            # the second wake, from a power-down entered while running
            rising, _ = measure.crossings(times, en, vdd[-1] / 2)
            if len(rising) != 3:
                raise PlotError(f"pd {name}: expected three rising edges of EN, found {len(rising)}")
            edge = rising[1]
            window = [(1e6 * (t - edge), v) for t, v in zip(times, vout) if edge - 0.2e-6 <= t <= edge + 4e-6]
            axis.plot(*zip(*window), color=COLOURS.get(corner), linewidth=1, label=corner)
        axis.set_title(f"{load[:-1]} pF", fontsize=8)
        axis.set_xlabel("Time from EN's rising edge (us)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("VOUT (V)", fontsize=8)
    axes[1].legend(fontsize=7)
    finish(figure, f"Wake from a power-down entered while running, trim code 0\n{caption('pd', ', '.join(sorted(words)))}",
           path)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from the last sign-off run")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "refbuf"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args()
    run = os.path.abspath(options.run)
    try:
        if not os.path.isdir(os.path.join(run, "spec")):
            raise PlotError(f"{run}: no sign-off run (spec/ is missing)")
        corners = corner_names()
        values = read_values(run)
        print(f"plots: reading {os.path.relpath(run, ROOT)} at {', '.join(corners)}")
        for load in ("2p", "20p"):
            plot_loop(run, corners, load, os.path.join(options.out, f"loop_{load}.png"))
            plot_step(run, corners, load, os.path.join(options.out, f"step_{load}.png"))
        plot_psrr(run, corners, os.path.join(options.out, "psrr.png"))
        plot_startup(run, values, os.path.join(options.out, "startup.png"))
        plot_offset(run, values, os.path.join(options.out, "offset_histogram.png"))
        plot_trim(run, values, os.path.join(options.out, "trim_histogram.png"))
        plot_wake(run, corners, os.path.join(options.out, "wake.png"))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
