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
SKIP_CYCLES = 32
MEAN_CYCLES = 256


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: a time column before every vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})")
    if table.shape[1] != 2 * len(names) or len(table) < 10:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {len(table)} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not numbers")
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
    parser.add_argument("what", choices=["settle", "bitstream"])
    parser.add_argument("--data", help="the wrdata file (default: in $SIGNOFF_DIR)")
    parser.add_argument("--walk", default="1:-1", help="p2 phases for the hold slope and residual, as FIRST:END")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.what == "settle":
            first, end = (int(word) if word else None for word in args.walk.split(":"))
            figures = settle(*read_wrdata(args.data or folder / "settle.txt", SETTLE_COLUMNS), slice(first, end))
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
