#!/usr/bin/env python3
# ============================================================================
# plots.py                 datasheet curves from sign-off run folders
# ============================================================================
"""Datasheet curves from the run folders that `signoff run` and `signoff sim` leave.

Reads, under RUN (default build/signoff/csdac/spec):
  static/tt_1v80_27/cells.dat, static/*_sample_*/cells.dat   linearity.png
  tone/tt_1v80_27/tone.dat                                    spectrum.png
  tone/<corner>/trim.log at the three locked corners          trim.png
under STEP (default RUN):
  step/tt_1v80_27/step_delay_min.dat and .log, the same for max   step.png
and, only with --model FOLDER, the output of `make model`:
  sfdr_bins.csv (bin,sfdr_dbc,enob_bits)                      model_sfdr.png
  mismatch.csv (draw,inl_peak_lsb,dnl_peak_lsb)               model_mismatch.png

A missing or garbled input stops the script with exit code 1. A sample run
without cells.dat (cut at its time-out) is named on stdout and left out of
the search for the worst sample.

Usage: python3 doc/plots.py [RUN] [--step FOLDER] [--model FOLDER] [--out FOLDER]
"""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "measure"), os.path.join(ROOT, "benches")]

import linearity  # noqa: E402
import spectrum   # noqa: E402
import stimulus   # noqa: E402

CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_85")
TYPICAL = "tt_1v80_27"
RATE_MHZ = 400.0
SAMPLES = 128
INL_LIMIT = 0.5
DNL_LIMIT = 0.3
SFDR_LIMIT = 48.0
SFDR_STRETCH = 50.0
STRETCH_BIN = 61
SETTLE_LIMIT_NS = 1.5
FULL_SCALE_MA = (1.96, 2.04)
NOMINAL_MA = 2.0
TRIM_CODES = 32
DPI = 100
PNG_LIMIT = 100_000


def fail(message):
    sys.stderr.write(f"plots: {message}\n")
    sys.exit(1)


def need_file(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    return path


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def cell_transfer(folder):
    """The 256-code differential current built from a static run's cells.dat."""
    path = need_file(os.path.join(folder, "cells.dat"))
    return linearity.from_cells(linearity.read_steps(path, linearity.STATES))


def worst_sample(static_folder):
    """The sample run with the largest INL peak, its name and its transfer."""
    names = sorted(name for name in os.listdir(static_folder) if "_sample_" in name)
    if not names:
        fail(f"no sample runs in {static_folder}")

    worst = None
    for name in names:
        folder = os.path.join(static_folder, name)
        if not os.path.isfile(os.path.join(folder, "cells.dat")):
            print(f"not read: {name} has no cells.dat")
            continue
        current = cell_transfer(folder)
        inl, _ = linearity.linearity(current)
        peak = np.max(np.abs(inl))
        if worst is None or peak > worst[1]:
            worst = (name, peak, current)
    if worst is None:
        fail(f"no sample run in {static_folder} has a cells.dat")
    return worst[0], worst[2]


READING = re.compile(r"^trim reading at code (\d+): ([-+0-9.eE]+) mA\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def log_figures(path):
    """Every `name = number` line of a log, the last one of each name."""
    figures = {}
    with open(need_file(path)) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    fail(f"{path}: garbled figure in '{line.strip()}'")
    return figures


def need_figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        fail(f"{path}: no figure {name}")
    return figures[name]


def trim_search(path):
    """The readings (code, mA), chosen code and untrimmed full scale of a trim log."""
    readings = []
    with open(need_file(path)) as handle:
        for line in handle:
            if not line.startswith("trim reading"):
                continue
            if line.rstrip().endswith("rejected"):
                continue
            match = READING.match(line)
            if not match:
                fail(f"{path}: garbled reading '{line.strip()}'")
            readings.append((int(match.group(1)), float(match.group(2))))
    if not readings:
        fail(f"{path}: no trim reading")

    figures = log_figures(path)
    code = need_figure(figures, "trim_code", path)
    untrimmed = need_figure(figures, "fs_untrimmed_ma", path)
    trimmed = need_figure(figures, "fs_ma", path)
    if not all(0 <= reading < TRIM_CODES and value > 0 for reading, value in readings):
        fail(f"{path}: reading out of range")
    return readings, int(code), untrimmed, trimmed


def step_record(folder, run):
    """Time, differential output and the bench's edges and levels of one step run."""
    path = need_file(os.path.join(folder, f"{run}.dat"))
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                fail(f"{path}:{number}: not a number in '{line.strip()}'")
            if len(values) != 6 or not np.all(np.isfinite(values)):
                fail(f"{path}:{number}: expected six finite columns (time and vdiff, CLK, AVDD)")
            rows.append(values[:2])
    record = np.array(rows)
    if len(record) < 100 or np.any(np.diff(record[:, 0]) <= 0):
        fail(f"{path}: too few points or time not rising")

    log = os.path.join(folder, f"{run}.log")
    figures = log_figures(log)
    levels = {name: need_figure(figures, name, log)
              for name in ("edge_up", "edge_down", "high_value", "low_value",
                           "settle_up_ns", "settle_down_ns")}
    return record[:, 0], record[:, 1], levels


def model_table(path, header):
    """Rows of a model CSV as float columns, the header checked exactly."""
    with open(need_file(path), newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != header:
        fail(f"{path}: header is not {','.join(header)}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            fail(f"{path}:{number}: not a number in '{','.join(row)}'")
        if len(numbers) != len(header) or not np.all(np.isfinite(numbers)):
            fail(f"{path}:{number}: expected {len(header)} finite values")
        values.append(numbers)
    if len(values) < 2:
        fail(f"{path}: fewer than two rows")
    return np.array(values)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def pyplot():
    # Imported here because the unit tests read the inputs without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, out, name):
    plt = pyplot()
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > PNG_LIMIT:
        fail(f"{path} is {size} bytes, above {PNG_LIMIT}")
    print(f"wrote {path} ({size} bytes)")


def plot_linearity(run, out):
    static = os.path.join(run, "static")
    nominal = cell_transfer(os.path.join(static, TYPICAL))
    name, sample = worst_sample(static)

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    codes = np.arange(linearity.CODES)
    for current, label, style in ((nominal, f"{TYPICAL} nominal", "C0"),
                                  (sample, f"{name.replace('_sample_', ' sample ')}, worst INL", "C3")):
        inl, dnl = linearity.linearity(current)
        top.plot(codes, inl, style, linewidth=1,
                 label=f"{label}, peak {np.max(np.abs(inl)):.4f} LSB")
        bottom.plot(codes[1:], dnl, style, linewidth=1,
                    label=f"{label}, peak {np.max(np.abs(dnl)):.4f} LSB")
    for axis, limit, title in ((top, INL_LIMIT, "INL (LSB)"), (bottom, DNL_LIMIT, "DNL (LSB)")):
        axis.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="gray", linestyle="--", linewidth=0.8)
        axis.set_ylabel(title)
        axis.set_ylim(-1.2 * limit, 1.2 * limit)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, linearity.CODES - 1)
    save(figure, out, "linearity.png")


def ideal_record():
    """The bench's tone codes held for a whole period (zero-order hold)."""
    codes = np.array(stimulus.tone_codes()[-SAMPLES:], dtype=float)
    return np.repeat(2 * codes - 255, spectrum.POINTS // SAMPLES)


def spectrum_dbc(samples):
    power = np.abs(np.fft.rfft(samples)) ** 2
    zone = power[1:spectrum.LAST_BIN + 1]
    return 10 * np.log10(np.maximum(zone, 1e-300) / power[spectrum.SIGNAL_BIN])


def plot_spectrum(run, out):
    path = need_file(os.path.join(run, "tone", TYPICAL, "tone.dat"))
    measured = spectrum.read_record(path)
    ideal = ideal_record()
    sfdr, _, enob = spectrum.figures(measured)
    ideal_sfdr, _, ideal_enob = spectrum.figures(ideal)

    bins = np.arange(1, spectrum.LAST_BIN + 1)
    frequency = bins * RATE_MHZ / SAMPLES
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.vlines(frequency, -120, spectrum_dbc(measured), color="C0", linewidth=1.5,
                label=f"{TYPICAL}: SFDR {sfdr:.2f} dBc, ENOB {enob:.3f} bit")
    axis.plot(frequency, spectrum_dbc(ideal), "k_", markersize=6,
              label=f"ideal zero-order hold, same codes: SFDR {ideal_sfdr:.2f} dBc, ENOB {ideal_enob:.3f} bit")
    axis.axhline(-SFDR_LIMIT, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, RATE_MHZ / 2)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, out, "spectrum.png")


def plot_step(step_run, out):
    folder = os.path.join(step_run, "step", TYPICAL)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for end, style in (("min", "-"), ("max", "--")):
        time, vdiff, levels = step_record(folder, f"step_delay_{end}")
        lsb = abs(levels["high_value"] - levels["low_value"]) / 255
        for edge, final, settle, color, codes in (
                ("edge_up", "high_value", "settle_up_ns", "C0", "code 0 to 255"),
                ("edge_down", "low_value", "settle_down_ns", "C3", "code 255 to 0")):
            since = (time - levels[edge]) * 1e9
            window = (since >= -0.5) & (since <= 3.0)
            label = f"{codes}, {end} logic delay, {levels[settle]:.3f} ns"
            top.plot(since[window], 1e3 * vdiff[window], style, color=color, linewidth=1,
                     label=label)
            bottom.plot(since[window], (vdiff[window] - levels[final]) / lsb, style,
                        color=color, linewidth=1, label=label)
    top.set_ylabel("IOUTP - IOUTN (mV)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="center right")
    bottom.axhspan(-0.5, 0.5, color="gray", alpha=0.25)
    bottom.axvline(SETTLE_LIMIT_NS, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_ylim(-4, 4)
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("time from the CLK edge at the pin (ns)")
    bottom.set_xlim(-0.5, 3.0)
    bottom.grid(alpha=0.3)
    save(figure, out, "step.png")


def plot_trim(run, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    codes = np.arange(TRIM_CODES)
    for index, corner in enumerate(CORNERS):
        readings, chosen, untrimmed, trimmed = trim_search(
            os.path.join(run, "tone", corner, "trim.log"))
        color = f"C{index}"
        axis.plot(codes, untrimmed * (60 + codes) / 75, color=color, linewidth=0.8, alpha=0.6)
        axis.plot(*zip(*readings), "o", color=color, markersize=4,
                  label=f"{corner}: {untrimmed:.3f} mA at 15, {trimmed:.3f} mA at {chosen}")
        axis.plot(chosen, trimmed, "o", markersize=10, markerfacecolor="none", color=color)
    axis.plot([], [], color="gray", linewidth=0.8, label="(60 + code) / 75 through code 15")
    axis.axhspan(*FULL_SCALE_MA, color="gray", alpha=0.2)
    axis.axhline(NOMINAL_MA, color="gray", linewidth=0.8)
    axis.set_xlim(0, TRIM_CODES - 1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale (mA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, out, "trim.png")


def plot_model(model, run, out):
    bins = model_table(os.path.join(model, "sfdr_bins.csv"), ["bin", "sfdr_dbc", "enob_bits"])
    if np.any(bins[:, 0] != np.round(bins[:, 0])) or np.any(bins[:, 0] < 1) \
            or np.any(bins[:, 0] > spectrum.LAST_BIN):
        fail("sfdr_bins.csv: a bin is not an integer from 1 to 64")
    order = np.argsort(bins[:, 0])
    transistor, _, _ = spectrum.figures(
        spectrum.read_record(need_file(os.path.join(run, "tone", TYPICAL, "tone.dat"))))

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(bins[order, 0] * RATE_MHZ / SAMPLES, bins[order, 1], "o-", markersize=3,
              label=f"model, {TYPICAL}")
    axis.plot(spectrum.SIGNAL_BIN * RATE_MHZ / SAMPLES, transistor, "s", color="C3",
              label=f"transistors, extracted array, {TYPICAL}")
    axis.axhline(SFDR_LIMIT, color="gray", linestyle="--", linewidth=0.8)
    axis.plot(STRETCH_BIN * RATE_MHZ / SAMPLES, SFDR_STRETCH, "^", color="gray",
              label="stretch row, bin 61")
    axis.set_xlim(0, RATE_MHZ / 2)
    axis.set_xlabel("output frequency (MHz)")
    axis.set_ylabel("SFDR (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, out, "model_sfdr.png")

    draws = model_table(os.path.join(model, "mismatch.csv"),
                        ["draw", "inl_peak_lsb", "dnl_peak_lsb"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    edges = np.linspace(0, max(INL_LIMIT, np.max(draws[:, 1:])) * 1.05, 41)
    axis.hist(draws[:, 1], bins=edges, alpha=0.6, label=f"INL peak, {len(draws)} draws")
    axis.hist(draws[:, 2], bins=edges, alpha=0.6, label="DNL peak")
    axis.axvline(INL_LIMIT, color="C0", linestyle="--", linewidth=0.8)
    axis.axvline(DNL_LIMIT, color="C1", linestyle="--", linewidth=0.8)
    axis.set_xlabel("peak (LSB)")
    axis.set_ylabel("draws")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "model_mismatch.png")


def main(arguments):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("run", nargs="?", default="build/signoff/csdac/spec")
    parser.add_argument("--step", help="run folder holding the step waveforms (default RUN)")
    parser.add_argument("--model", help="folder of sfdr_bins.csv and mismatch.csv")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(arguments)

    for folder in (options.run, options.step or options.run, options.out):
        if not os.path.isdir(folder):
            fail(f"no folder {folder}")

    plot_linearity(options.run, options.out)
    plot_spectrum(options.run, options.out)
    plot_trim(options.run, options.out)
    plot_step(options.step or options.run, options.out)
    if options.model:
        plot_model(options.model, options.run, options.out)
    else:
        print("no --model folder, so model_sfdr.png and model_mismatch.png were not written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
