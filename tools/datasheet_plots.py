#!/usr/bin/env python3
"""Datasheet plots of a signoff run"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from model import bench, loop, parameters, spectrum  # noqa: E402


CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
LEVELS_DBFS = np.arange(-90.0, 1.0, 6.0)
SETTLE_LIMIT_US = 1.6
MODEL_NOTE = "model; noise is an estimate from .noise"
SIZE_INCHES = (6.4, 4.0)
DPI = 100

# The run's SNDR and the one simulated here may differ only by the rounding of command.log
SNDR_TOLERANCE_DB = 0.1


class PlotError(Exception):
    pass


def named(folder, runs):
    """A run folder as the footnotes name it: from the signoff run's spec folder down, never a folder of one machine."""
    folder, runs = Path(folder).resolve(), Path(runs).resolve()
    try:
        return str(Path(runs.name) / folder.relative_to(runs))
    except ValueError:
        raise PlotError(f"{folder} is not in the runs folder {runs}")


def corner_folders(runs, bench_name):
    """Folder of every corner of one bench, all of them present."""
    runs = Path(runs)
    if not runs.is_dir():
        raise PlotError(f"{runs}: no such runs folder")
    folder = runs / bench_name
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such bench folder")
    missing = [corner for corner in CORNERS if not (folder / corner).is_dir()]
    if missing:
        raise PlotError(f"{folder}: no corner {', '.join(missing)}")
    return {corner: folder / corner for corner in CORNERS}


def read_figure(path, name):
    """A figure that a bench printed as 'name = value' in its log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]} is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {value}")
    return value


def worst_corner(sndr_by_corner):
    if not sndr_by_corner:
        raise PlotError("no corners to choose from")
    return min(sndr_by_corner, key=sndr_by_corner.get)


def ota_gain_db(outputs, inputs):
    """Incremental gain between neighbouring points of an OTA curve, at their midpoints."""
    outputs = np.asarray(outputs, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if len(outputs) < 2:
        raise PlotError("the OTA curve is empty, so it has no gain to plot")
    change_in = np.abs(np.diff(inputs))
    if np.any(change_in == 0):
        raise PlotError("the OTA curve has a flat step, so its gain is unbounded")
    middle = (outputs[:-1] + outputs[1:]) / 2
    return middle, 20 * np.log10(np.abs(np.diff(outputs)) / change_in)


def settle_trace(time, waves):
    """Settling figures of the last p2 and its error as a share of the step, against time from p2 rising."""
    figures = measure.settle(time, waves)

    # Find the last p2 and its end as measure.settle does
    level = measure.logic_level([waves["p2"], waves["p2e"], waves["p1e"]])
    start = measure.crossings(time, waves["p2"], level, True)[-1]
    p2e_fall = measure.crossings(time, waves["p2e"], level, False)
    end = p2e_fall[p2e_fall > start][0]
    final = measure.at(time, waves["x1"], end - 1e-9)

    window = (time >= start) & (time <= end - 1e-9)
    share = np.abs(waves["x1"][window] - final) / abs(figures["step_mv"] * 1e-3)
    return (time[window] - start) * 1e6, share, figures


def read_settle(path):
    return settle_trace(*measure.read_wrdata(path, measure.SETTLE_COLUMNS))


# Gather and check the data

def model_data(runs):
    folders = corner_folders(runs, "model")
    corners = {}
    for corner, folder in folders.items():
        found = parameters.load(folder / "parameters.json")
        if found.corner != corner:
            raise PlotError(f"{folder / 'parameters.json'}: parameters of {found.corner}, not of {corner}")
        if not found.ota1_out:
            raise PlotError(f"{folder / 'parameters.json'}: no OTA1 curve")
        corners[corner] = {"parameters": found, "sndr_db": read_figure(folder / "command.log", "sndr_db")}
    return folders, corners


def spectrum_data(found, run_sndr_db, folder):
    sndr_db, run = bench.sndr(found, loop.HOLDING)
    if abs(sndr_db - run_sndr_db) > SNDR_TOLERANCE_DB:
        raise PlotError(f"{folder}: the model gives {sndr_db:.2f} dB here but {run_sndr_db:.2f} dB in the run, "
                        "so the model has changed since the run")
    points = spectrum.POINTS
    power = spectrum.power_spectrum(run.bits[bench.LEAD_CYCLES:])

    # Full scale is a sine of amplitude 1 against the bits, whose Hann peak bin holds (N/4)^2
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (points / 4) ** 2)
    frequency = np.arange(len(power)) * bench.SAMPLE_RATE / points
    return frequency[1:], dbfs[1:], sndr_db


def level_data(found):
    sweep = {}
    for mode in (loop.HOLDING, loop.PLAIN):
        sweep[mode] = [bench.sndr(found, mode, level_dbfs=level)[0] for level in LEVELS_DBFS]
    return sweep


def settle_data(runs):
    return {corner: read_settle(folder / "settle.txt") for corner, folder in corner_folders(runs, "settle").items()}


# Draw the figures

def new_figure(pyplot, footnotes):
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    for row, text in enumerate(reversed(footnotes)):
        figure.text(0.01, 0.01 + 0.03 * row, text, fontsize=6, color="0.3")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.14 + 0.03 * (len(footnotes) - 1))
    return figure, axes


def save(figure, path):
    """Write through a temporary name, so that a failed write leaves no half figure."""
    partial = path.with_name(path.name + ".partial")
    figure.savefig(partial, format="png", dpi=DPI)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="the signoff run's folder, holding model/ and settle/")
    parser.add_argument("--run-name", required=True, help="the run as the footnotes name it")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    out = Path(args.out)

    try:
        # Read every corner before drawing anything
        print(f"plots: reading the model corners in {runs / 'model'}")
        model_folders, model = model_data(runs)
        sndr_by_corner = {corner: data["sndr_db"] for corner, data in model.items()}
        worst = worst_corner(sndr_by_corner)
        print("plots: model SNDR " + ", ".join(f"{corner} {value:.1f} dB" for corner, value in sndr_by_corner.items())
              + f", worst at {worst}")
        print(f"plots: reading the settle corners in {runs / 'settle'}")
        settling = settle_data(runs)

        # Simulate the worst corner
        found = model[worst]["parameters"]
        print(f"plots: simulating the spectrum at {worst}")
        frequency, dbfs, sndr_db = spectrum_data(found, model[worst]["sndr_db"], model_folders[worst])
        print(f"plots: simulating {len(LEVELS_DBFS)} levels at {worst}, holding CDS and plain")
        sweep = level_data(found)
        gains = {corner: ota_gain_db(data["parameters"].ota1_out, data["parameters"].ota1_in)
                 for corner, data in model.items()}
    except (PlotError, measure.MeasureError, parameters.ParameterError, spectrum.SpectrumError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # Import matplotlib only here, so that the readers above can be tested without it
    try:
        import matplotlib
    except ImportError:
        print("plots: matplotlib is not installed", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out.mkdir(parents=True, exist_ok=True)

    # Draw the output spectrum at the worst corner
    folder = model_folders[worst]
    print(f"plots: model_spectrum.png from {folder}")
    figure, axes = new_figure(pyplot, [MODEL_NOTE, f"{args.run_name}: {named(folder, runs)}"])
    axes.semilogx(frequency, dbfs, linewidth=0.5, label=f"{bench.LEVEL_DBFS:g} dBFS tone, SNDR {sndr_db:.1f} dB")
    axes.axvline(bench.SAMPLE_RATE / (2 * spectrum.OSR), color="tab:red", linestyle="--", linewidth=0.8,
                 label="band edge, 1 kHz")
    axes.set_xlim(frequency[0], bench.SAMPLE_RATE / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model output spectrum at {worst}, Hann window, {spectrum.POINTS} points", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, out / "model_spectrum.png")
    pyplot.close(figure)

    # Draw SNDR against input level at the worst corner
    print(f"plots: model_sndr_level.png from {folder}")
    figure, axes = new_figure(pyplot, [MODEL_NOTE, f"{args.run_name}: {named(folder, runs)}"])
    axes.plot(LEVELS_DBFS, sweep[loop.HOLDING], marker="o", markersize=3, label="holding CDS")
    axes.plot(LEVELS_DBFS, sweep[loop.PLAIN], marker="s", markersize=3, linestyle="--", label="plain integrator")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR against input level at {worst}, 1 kHz band", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out / "model_sndr_level.png")
    pyplot.close(figure)

    # Draw the OTA1 gain at every corner
    folder = runs / "model"
    print(f"plots: ota1_curve.png from {folder}")
    figure, axes = new_figure(pyplot, [MODEL_NOTE, f"{args.run_name}: {named(folder, runs)}"])
    for corner, (output, gain_db) in gains.items():
        axes.plot(output, gain_db, marker=".", markersize=3, label=corner)
    axes.set_xlabel("Differential output (V)")
    axes.set_ylabel("Incremental gain (dB)")
    axes.set_title("OTA1 incremental gain from its DC curve in the first integrator", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "ota1_curve.png")
    pyplot.close(figure)

    # Draw the settling at every corner
    folder = runs / "settle"
    print(f"plots: settling.png from {folder}")
    figure, axes = new_figure(pyplot, [f"{args.run_name}: {named(folder, runs)}"])
    for corner, (elapsed_us, share, figures) in settling.items():
        axes.semilogy(elapsed_us, np.maximum(share, 1e-7), linewidth=0.8,
                      label=f"{corner}, {figures['settling_us']:.2f} us")
    axes.axhline(measure.SETTLE_BAND, color="tab:red", linestyle="--", linewidth=0.8, label="0.1% band")
    axes.axvline(SETTLE_LIMIT_US, color="black", linestyle=":", linewidth=0.8, label=f"{SETTLE_LIMIT_US} us limit")
    axes.set_ylim(1e-6, 10)
    axes.set_xlabel("Time from p2 rising (us)")
    axes.set_ylabel("|x1 - final| / step")
    axes.set_title("First integrator settling on the extracted layout", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, out / "settling.png")
    pyplot.close(figure)

    print(f"plots: 4 figures in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
