#!/usr/bin/env python3
"""Suwara bench measurements"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_BAND = 1e-3
SETTLE_COLUMNS = ["x1", "xres", "nres", "p1e", "p2", "p2e"]
BITSTREAM_COLUMNS = ["dout", "p2", "vin", "vref"]
STABILITY_COLUMNS = ["outp", "outn", "ivinjp", "ivinjn", "inp", "inn", "cmc", "ivinjc"]
GAIN_FREQUENCY = 10.0
SKIP_CYCLES = 32
MEAN_CYCLES = 256


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """The numbers of an ngspice wrdata file, checked for its column count and for values that are not numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})")
    if table.shape[1] != columns or len(table) < 10:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {len(table)} rows, expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not numbers")
    return table


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: a time column before every vector."""
    table = read_table(path, 2 * len(names))
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, wave, when):
    return np.interp(when, time, wave)


def logic_level(waves):
    """Half the swing of the phase waves, so a bench at any supply reads its own edges."""
    high = max(float(np.max(wave)) for wave in waves)
    if high < 0.5:
        raise MeasureError("the phases never rise above 0.5 V")
    return high / 2


# Settling, hold tracking and CDS residual of the first integrator

def settle(time, waves, walk=slice(1, -1)):
    """Settling of the last p2; hold slope and CDS residual over the p2 phases in walk."""
    level = logic_level([waves["p2"], waves["p2e"], waves["p1e"]])
    p2_rise = crossings(time, waves["p2"], level, True)
    p2e_fall = crossings(time, waves["p2e"], level, False)
    p1e_fall = crossings(time, waves["p1e"], level, False)
    if len(p2_rise) < 3 or len(p2e_fall) < len(p2_rise):
        raise MeasureError(f"only {len(p2_rise)} whole p2 phases in the run")

    # Pair each p2 with the p2e fall that ends it
    following = np.searchsorted(p2e_fall, p2_rise)
    if np.any(following >= len(p2e_fall)):
        raise MeasureError("a p2 phase has no p2e fall after it")
    ends = p2e_fall[following]
    spacing = np.median(np.diff(p2_rise))
    if np.any(ends - p2_rise > 0.75 * spacing):
        raise MeasureError("p2e does not fall within its p2 phase")
    x1 = waves["x1"]
    end_values = at(time, x1, ends - 1e-9)

    # Settling of the last p2, the largest step
    start, end = p2_rise[-1], ends[-1]
    final = end_values[-1]
    before = p1e_fall[p1e_fall < start]
    if not len(before):
        raise MeasureError("the last p2 has no p1 before it")
    step = final - at(time, x1, before[-1] - 1e-9)
    if abs(step) < 1e-3:
        raise MeasureError(f"the last p2 step is only {step * 1e3:.3f} mV")
    window = (time >= start) & (time <= end - 1e-9)
    outside = np.nonzero(np.abs(x1[window] - final) > SETTLE_BAND * abs(step))[0]
    settled_at = time[window][outside[-1]] if len(outside) else start
    settling = settled_at - start

    # Held p1 output against the p2 output before it
    cycles = np.arange(len(ends))[walk]
    holds = []
    for index in cycles:
        following = p1e_fall[p1e_fall > ends[index]]
        if len(following):
            holds.append((end_values[index], at(time, x1, following[0] - 1e-9)))
    if len(holds) < 3:
        raise MeasureError("fewer than three held samples")
    sampled, held = np.array(holds).T
    if np.ptp(sampled) < 0.05:
        raise MeasureError(f"x1 spans only {np.ptp(sampled) * 1e3:.1f} mV, too little for a slope")
    slope = np.polyfit(sampled, held, 1)[0]

    # Residual at X against the OTA's own input error, which a plain integrator leaves at X
    xres = np.abs(at(time, waves["xres"], ends[cycles] - 1e-9))
    nres = np.abs(at(time, waves["nres"], ends[cycles] - 1e-9))
    if np.max(nres) <= 0:
        raise MeasureError("the OTA input error is zero, so there is nothing to compare")

    return {
        "settling_us": settling * 1e6,
        "step_mv": step * 1e3,
        "hold_slope": slope,
        "hold_slope_error_pct": abs(slope - 1) * 100,
        "cds_residual_uv": float(np.max(xres)) * 1e6,
        "plain_residual_uv": float(np.max(nres)) * 1e6,
        "cds_residual_ratio": float(np.max(xres) / np.max(nres)),
    }


# Stability by Tian's method

def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file of an AC run written with wr_singlescale:
    the frequency, then the real and imaginary parts of each vector."""
    table = read_table(path, 1 + 2 * len(names))
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    return frequency, {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}


def return_ratio(voltage_run, current_run, injected):
    """Loop gain from a voltage and a current injection at one break (Middlebrook's exact form).

    x is the driver's side of the break and y the load's side, with v(y) - v(x) equal to the injected
    voltage, and the injected current entering x. The probe current is read as ngspice gives it,
    from y through the source to x."""
    vx = voltage_run["vx"]
    vy = vx + injected
    current_y = -current_run["iprobe"]
    current_x = injected - current_y

    # T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vx / vy and Ti = ix / iy, cleared of fractions so that
    # a load side that takes no current (Ti infinite) gives T = Tv
    numerator = -vx * current_x - vy * current_y
    denominator = vy * current_x - vx * current_y + 2 * vy * current_y
    if np.any(denominator == 0):
        raise MeasureError("the injection runs are degenerate, so the loop is not closed through the break")
    return numerator / denominator


def phase_margin(frequency, loop):
    """Phase margin and crossover of a negative-feedback loop gain, worst over every crossing of unity
    from above.

    At the hot corners the leakage of the switches at the summing nodes can outweigh the feedback
    capacitors at the lowest frequencies, so the loop gain may start under unity and rise above it.
    Such a rising crossing bounds no margin; the sign of the feedback is read where the gain peaks."""
    magnitude = np.abs(loop)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasureError(f"the loop gain is at most {magnitude[peak]:.3g} (at {frequency[peak]:.3g} Hz), so it never crosses unity")
    phase = np.unwrap(np.angle(loop))
    phase = phase - 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if abs(phase[peak]) > np.pi / 2:
        raise MeasureError(f"the loop gain has a phase of {np.degrees(phase[peak]):.0f} deg at its peak ({frequency[peak]:.3g} Hz), so the feedback is positive")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falling):
        raise MeasureError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    margins = []
    for index in falling:
        where = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
        angle = phase[index] + where * (phase[index + 1] - phase[index])
        crossover = np.exp(np.log(frequency[index]) + where * (np.log(frequency[index + 1]) - np.log(frequency[index])))
        margins.append((180 + np.degrees(angle), crossover))
    return min(margins)


def stability(folder, phases=(1, 2)):
    """OTA gain at 10 Hz and the differential and common-mode margins in each phase network."""
    figures = {}
    for phase in phases:
        runs = [read_ac(Path(folder) / f"stability_p{phase}_{run}.txt", STABILITY_COLUMNS) for run in (1, 2, 3, 4)]
        frequency = runs[0][0]
        for other, _ in runs[1:]:
            if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-6):
                raise MeasureError(f"phase {phase}: the four runs have different frequencies")
        waves = [run[1] for run in runs]

        # Differential loop, broken at the OTA outputs
        differential = return_ratio(
            {"vx": waves[0]["outp"] - waves[0]["outn"]},
            {"iprobe": waves[1]["ivinjp"] - waves[1]["ivinjn"]},
            2.0,
        )
        margin, crossover = phase_margin(frequency, differential)

        # Common-mode loop, broken at cmc
        common = return_ratio({"vx": waves[2]["cmc"]}, {"iprobe": waves[3]["ivinjc"]}, 1.0)
        cm_margin, cm_crossover = phase_margin(frequency, common)

        # OTA's own gain, output over input in the voltage run
        if abs(frequency[0] / GAIN_FREQUENCY - 1) > 0.01:
            raise MeasureError(f"the sweep starts at {frequency[0]:.3g} Hz, not at {GAIN_FREQUENCY:g} Hz")
        output = waves[0]["outp"][0] - waves[0]["outn"][0]
        error = waves[0]["inp"][0] - waves[0]["inn"][0]
        if abs(error) == 0:
            raise MeasureError(f"phase {phase}: the OTA input reads exactly zero")
        gain = abs(output / error)

        figures[f"dc_gain_p{phase}_db"] = 20 * np.log10(gain)
        figures[f"loop_gain_p{phase}_db"] = 20 * np.log10(abs(differential[0]))
        figures[f"phase_margin_p{phase}_deg"] = margin
        figures[f"crossover_p{phase}_mhz"] = crossover / 1e6
        figures[f"cm_phase_margin_p{phase}_deg"] = cm_margin
        figures[f"cm_crossover_p{phase}_mhz"] = cm_crossover / 1e6
    for name in ("dc_gain", "phase_margin", "cm_phase_margin"):
        unit = "db" if name == "dc_gain" else "deg"
        figures[f"{name}_{unit}"] = min(figures[f"{name}_p{phase}_{unit}"] for phase in phases)
    return figures


# Bitstream mean of the dc run

def bitstream(time, waves, skip=SKIP_CYCLES, count=MEAN_CYCLES):
    level = logic_level([waves["p2"]])
    p2_fall = crossings(time, waves["p2"], level, False)
    if len(p2_fall) < skip + count:
        raise MeasureError(f"only {len(p2_fall)} cycles in the run, {skip + count} needed")
    window = p2_fall[skip:skip + count]
    bits = at(time, waves["dout"], window - 2e-9) > level
    mean = float(np.mean(np.where(bits, 1.0, -1.0)))
    inside = (time >= window[0]) & (time <= window[-1])
    reference = float(np.mean(waves["vref"][inside]))
    if reference <= 0.1:
        raise MeasureError(f"the reference is {reference:.3f} V")
    dcin = float(np.mean(waves["vin"][inside])) / reference
    return {"bit_mean": mean, "input_fs": dcin, "error_fs": abs(mean - dcin)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["settle", "bitstream", "stability"])
    parser.add_argument("--data", help="the wrdata file, or the folder of the stability files (default: $SIGNOFF_DIR)")
    parser.add_argument("--walk", default="1:-1", help="p2 phases for the hold slope and residual, as FIRST:END")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.what == "settle":
            first, end = (int(word) if word else None for word in args.walk.split(":"))
            figures = settle(*read_wrdata(args.data or folder / "settle.txt", SETTLE_COLUMNS), slice(first, end))
        elif args.what == "stability":
            figures = stability(Path(args.data) if args.data else folder)
        else:
            figures = bitstream(*read_wrdata(args.data or folder / "dc.txt", BITSTREAM_COLUMNS))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
