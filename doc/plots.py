"""Datasheet curves from the runs of `make plots`, written as small PNGs."""

import argparse
import csv
import glob
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)


class PlotError(Exception):
    pass


def read_pairs(path, columns=2):
    """A wrdata file: x, then value pairs."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise PlotError(f"{path}: only {len(rows)} rows")
    return rows


def corner_of(name):
    """The corner that a run folder's name starts with."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise PlotError(f"{name}: no corner in the folder's name")


def gain_curves(runs):
    """Every corner's ac_gain.txt under `runs`, by corner."""
    curves = {}
    for path in sorted(glob.glob(os.path.join(runs, "*", "ac_gain.txt"))):
        corner = corner_of(os.path.basename(os.path.dirname(path)))
        if corner in curves:
            raise PlotError(f"{runs}: two runs at {corner}")
        curves[corner] = read_pairs(path)
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise PlotError(f"{runs}: no ac run at {', '.join(missing)}")
    return curves


def plot_gain(extracted, schematic, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for curves, style, label in ((extracted, "-", "extracted"), (schematic, "--", "schematic")):
            rows = curves[corner]
            axes.semilogx([row[0] for row in rows], [row[1] for row in rows], style,
                          color=COLOURS[corner], linewidth=1.0,
                          label=f"{corner}, {label}")
    axes.set_xlim(1e3, 1e8)
    axes.set_ylim(0, 36)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower center")
    save(figure, out)


def plot_burst(path, out):
    rows = read_pairs(path, columns=6)
    time = [row[0] for row in rows]
    output = [row[1] for row in rows]
    source = [row[3] for row in rows]
    starts = [t for t, a, b in zip(time, source, source[1:]) if a == 0 and b != 0]
    if len(starts) < 2:
        raise PlotError(f"{path}: no two bursts in the input")
    first = starts[0]
    second = next((t for t in starts if t > first + 100e-6), None)
    if second is None:
        raise PlotError(f"{path}: no second burst")
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, start, label in ((panels[0], first, "40 mVpp"), (panels[1], second, "400 mVpp")):
        window = [(t, o, s) for t, o, s in zip(time, output, source)
                  if start - 4e-6 <= t <= start + 80e-6]
        axes.plot([(t - start) * 1e6 for t, _, _ in window], [s * 1e3 for _, _, s in window],
                  color="tab:blue", linewidth=0.8, label="input")
        axes.plot([(t - start) * 1e6 for t, _, _ in window], [o * 1e3 for _, o, _ in window],
                  color="black", linewidth=0.8, label="output")
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("time from burst start (us)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("differential (mV)")
    panels[0].legend(fontsize=7)
    save(figure, out)


def room_gains(log):
    if not os.path.isfile(log):
        raise PlotError(f"{log}: no such file")
    with open(log) as handle:
        text = handle.read()
    gains = []
    for code in range(16):
        found = re.findall(rf"^room_gain_{code} = (\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{log}: room_gain_{code} found {len(found)} times")
        gains.append(float(found[0]))
    return gains


def plot_trim(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in (("tt", "tt"), ("ss_hot", "ss"), ("ff_cold", "ff")):
        gains = room_gains(os.path.join(runs, corner, "replay.log"))
        axes.plot(range(16), gains, "o-", markersize=3, color=COLOURS[corner], label=label)
    axes.axhspan(29, 31, color="0.9", label="after trim, 29 to 31 dB")
    axes.axhline(30.2, color="0.5", linewidth=0.6, linestyle=":", label="search target 30.2 dB")
    axes.set_xlabel("trim code")
    axes.set_ylabel("gain at 450 kHz, 1.8 V, 27 C (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def offsets(runs):
    values = {}
    for log in sorted(glob.glob(os.path.join(runs, "*", "run.log"))):
        corner = corner_of(os.path.basename(os.path.dirname(log)))
        with open(log) as handle:
            found = re.findall(r"^offset_mv = (\S+)", handle.read(), re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{log}: offset_mv found {len(found)} times")
        values.setdefault(corner, []).append(float(found[0]))
    if not values:
        raise PlotError(f"{runs}: no offset runs")
    return values


def plot_offset(runs, out):
    values = offsets(runs)
    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        samples = values.get(corner, [])
        if not samples:
            raise PlotError(f"{runs}: no offset samples at {corner}")
        axes.plot([position + (index % 6 - 2.5) * 0.05 for index in range(len(samples))],
                  samples, "o", markersize=3, color=COLOURS[corner])
    axes.axhspan(-30, 30, color="0.93", label="limit, mean +- 3 sigma")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_ylabel("output offset (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def error_curves(path):
    """Amplitudes, bits and each slicer's error ratios from the bit-error CSV."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path}: no rows")
    try:
        amplitude = [float(row["amplitude_mvpp"]) for row in rows]
        bits = [int(row["bits"]) for row in rows]
        rates = {slicer: [float(row[column]) for row in rows]
                 for slicer, column in (("window", "ber"), ("held", "held_ber"))}
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}")
    for rate in rates.values():
        if any(not 0 <= value <= 1 for value in rate):
            raise PlotError(f"{path}: an error ratio outside 0 to 1")
    return amplitude, bits, rates


def plot_errors(path, out):
    amplitude, bits, rates = error_curves(path)
    floor = 1.0 / max(bits)
    figure, axes = plt.subplots(figsize=SIZE)
    for slicer, label, colour, below in (("window", "slicer needing +-50 mV", "black", 2),
                                         ("held", "zero threshold, holding", "tab:blue", 4)):
        rate = rates[slicer]
        seen = [(a, r) for a, r in zip(amplitude, rate) if r > 0]
        clean = [a for a, r in zip(amplitude, rate) if r == 0]
        axes.loglog([a for a, _ in seen], [r for _, r in seen], "o-", color=colour, markersize=3,
                    label=label)
        axes.loglog(clean, [floor / below] * len(clean), "v", color=colour, markersize=4,
                    fillstyle="none")
    axes.axhline(floor, color="0.5", linestyle=":", linewidth=0.6,
                 label=f"one error in {max(bits)} bits (open marks: none)")
    axes.set_xlabel("input amplitude (mVpp differential)")
    axes.set_ylabel("bit error ratio (model)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the folder that `make plots` filled")
    parser.add_argument("out", help="folder for the PNGs")
    options = parser.parse_args(arguments)
    runs = options.runs
    os.makedirs(options.out, exist_ok=True)
    try:
        plot_gain(gain_curves(os.path.join(runs, "extracted", "spec", "ac")),
                  gain_curves(os.path.join(runs, "schematic", "spec", "ac")),
                  os.path.join(options.out, "gain.png"))
        plot_burst(os.path.join(runs, "burst", "spec", "burst", "tt_trim_code_8.0", "burst.txt"),
                   os.path.join(options.out, "burst.png"))
        plot_trim(os.path.join(runs, "trim", "spec", "trim"), os.path.join(options.out, "trim.png"))
        plot_offset(os.path.join(runs, "offset", "spec", "offset"),
                    os.path.join(options.out, "offset.png"))
        plot_errors(os.path.join(runs, "ber.csv"), os.path.join(options.out, "errors.png"))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
