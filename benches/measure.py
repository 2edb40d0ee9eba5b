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
LOOP_COLUMNS = ["dout", "p2", "pc", "set", "reset", "store", "sum", "common", "x1", "x2", "vin", "vref"]
STABILITY_COLUMNS = ["outp", "outn", "ivinjp", "ivinjn", "inp", "inn", "cmc", "ivinjc"]
GAIN_FREQUENCY = 10.0
SKIP_CYCLES = 32
MEAN_CYCLES = 256

# Adder sum read 1 ns before pc's rise: the adder is isolated by then (p1 falls at least 1 ns before pc
# rises), and at pc's rise itself the latch's kickback moves it by up to tens of mV
SUM_LEAD = 1e-9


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
    """Columns of an ngspice wrdata file: a time column before every vector.

    At a breakpoint ngspice can write one time two or three times, with values a few nV apart; the rows
    that repeat the time before them are dropped. A time that goes back fails."""
    table = read_table(path, 2 * len(names))
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")
    table = table[np.concatenate([[True], step > 0])]
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two times")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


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


# The loop's own decisions in a long run

def crossing_index(wave, level, rising):
    """Indices i at which wave crosses level between samples i and i + 1, one for each time crossings gives."""
    above = wave > level
    if rising:
        return np.nonzero(~above[:-1] & above[1:])[0]
    return np.nonzero(above[:-1] & ~above[1:])[0]


def hold(time, waves, rise, read, level):
    """The StrongARM's decision in one cycle and whether the store held it.

    The latch has decided at the first accepted point after pc's rise (sample index rise) at which set or
    reset, both low in reset, is above level; the decision is +1 where set is the higher. From the first
    point at which the store (v - vb) has that sign, it must keep it at every point up to the time read,
    the end of p2. Returns the decision (0 where the latch never decides before read) and whether it
    was held, each point judged alone, since a flip can share one time step with pc's fall and p2's rise."""
    last = int(np.searchsorted(time, read, "right"))
    span = slice(rise + 1, last)
    setting, resetting, store = waves["set"][span], waves["reset"][span], waves["store"][span]
    decided = np.nonzero(np.maximum(setting, resetting) > level)[0]
    if not len(decided):
        return 0, False
    first = decided[0]
    decision = 1 if setting[first] > resetting[first] else -1
    taken = np.nonzero(np.sign(store[first:]) == decision)[0]
    if not len(taken):
        return decision, False
    return decision, bool(np.all(np.sign(store[first + taken[0]:]) == decision))


def cycle_table(time, waves):
    """Per-cycle arrays of a loop run (LOOP_COLUMNS), one entry per p2 fall with a pc rise after the
    previous p2 fall:

    index     the p2 fall's index in the run (the bitstream's cycle number, for its skip)
    p2_end    p2's fall
    bit       +1 or -1, dout 2 ns before p2 falls, read as bitstream reads it
    x1, x2    the integrator outputs at the same time (V)
    pc_rise   pc's rise
    sum       the latch input sump - sumn as pc rises, SUM_LEAD before its crossing (V)
    common    the latch input's common mode at the same time (V)
    decision  the StrongARM's decision, +1, -1, or 0 where it never decided
    held      whether the store took the decision and kept it up to the bit's reading (hold)"""
    level = logic_level([waves["p2"]])
    pc_level = logic_level([waves["pc"]])
    p2_fall = crossings(time, waves["p2"], level, False)
    rise = crossings(time, waves["pc"], pc_level, True)
    rise_index = crossing_index(waves["pc"], pc_level, True)
    rows = []
    previous = -np.inf
    for index, end in enumerate(p2_fall):
        first, last = np.searchsorted(rise, previous, "right"), np.searchsorted(rise, end, "left")
        previous = end
        if first == last:
            continue
        if last - first > 1:
            raise MeasureError(f"cycle {index} (p2 falls at {end * 1e6:.4f} us) has {last - first} pc rises")
        decision, held = hold(time, waves, rise_index[first], end - 2e-9, level)
        rows.append((index, end, rise[first], decision, held))
    if not rows:
        raise MeasureError(f"none of the {len(p2_fall)} p2 phases has a pc rise before it")
    index, p2_end, pc_rise, decision, held = (np.array(column) for column in zip(*rows))
    read = p2_end - 2e-9
    return {
        "index": index.astype(int),
        "p2_end": p2_end,
        "bit": np.where(at(time, waves["dout"], read) > level, 1, -1),
        "x1": at(time, waves["x1"], read),
        "x2": at(time, waves["x2"], read),
        "pc_rise": pc_rise,
        "sum": at(time, waves["sum"], pc_rise - SUM_LEAD),
        "common": at(time, waves["common"], pc_rise - SUM_LEAD),
        "decision": decision.astype(int),
        "held": held.astype(bool),
    }


def judge(table, threshold, first=0, sign_from=0):
    """Per-cycle judgement of the cycles whose index is first or later; threshold in V.

    Hold: the store keeps the StrongARM's decision to the end of p2 and the bit read there is that
    decision, in every cycle. Sign: the decision has the sign of the sum wherever abs(sum) is beyond
    threshold; smaller sums are near-ties, exempt from this test alone. Cycles before sign_from (the
    start-up, whose latch input common mode can be under the latch's range) are judged on the hold alone,
    and only where the latch decides at all."""
    if not threshold >= 0:
        raise MeasureError(f"the near-tie threshold is {threshold} V")
    keep = np.asarray(table["index"]) >= first
    if not np.any(keep):
        raise MeasureError(f"no cycles from index {first} on")
    index = np.asarray(table["index"])[keep]
    total = np.asarray(table["sum"], dtype=float)[keep]
    decision = np.asarray(table["decision"])[keep]
    undecided = decision == 0
    outside = index < sign_from
    dropped = (~np.asarray(table["held"], dtype=bool)[keep] | (decision != np.asarray(table["bit"])[keep])) & ~(undecided & outside)
    tie = (np.abs(total) <= threshold) & ~outside
    with_sum = ~undecided & (decision == np.sign(total))
    against = ~tie & ~outside & ~with_sum
    return {"index": index, "sum": total, "common": np.asarray(table["common"], dtype=float)[keep],
            "wrong": dropped | against, "dropped": dropped, "against": against, "undecided": undecided,
            "tie": tie, "with_sum": with_sum, "outside": outside}


def decisions(table, threshold, first=0, sign_from=0):
    """Figures of the loop's decisions in the cycles of a cycle table whose index is first or later
    (judge gives the tests), with the near-ties and how each went."""
    cycles = judge(table, threshold, first, sign_from)
    tie = cycles["tie"]
    signed = ~cycles["outside"]
    margins = np.abs(cycles["sum"][~tie & signed])
    return {
        "wrong_decisions": int(np.sum(cycles["wrong"])),
        "hold_failures": int(np.sum(cycles["dropped"])),
        "sign_failures": int(np.sum(cycles["against"])),
        "undecided": int(np.sum(cycles["undecided"])),
        "near_ties": int(np.sum(tie)),
        "near_ties_with_sum": int(np.sum(tie & cycles["with_sum"])),
        "near_ties_against_sum": int(np.sum(tie & ~cycles["with_sum"])),
        "start_cycles": int(np.sum(cycles["outside"])),
        "cycles_checked": len(tie),
        "threshold_mv": threshold * 1e3,
        "least_margin_mv": float(np.min(margins)) * 1e3 if len(margins) else float("nan"),
        "least_common_v": float(np.min(cycles["common"][signed])) if np.any(signed) else float("nan"),
    }


def wrong_cycles(table, threshold, first=0, sign_from=0):
    """Indices (in the run) of the cycles that decisions counts as wrong."""
    cycles = judge(table, threshold, first, sign_from)
    return [int(index) for index in cycles["index"][cycles["wrong"]]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["settle", "bitstream", "stability", "decisions"])
    parser.add_argument("--data", help="the wrdata file, or the folder of the stability files (default: $SIGNOFF_DIR)")
    parser.add_argument("--walk", default="1:-1", help="p2 phases for the hold slope and residual, as FIRST:END")
    parser.add_argument("--threshold-mv", type=float, help="decisions: the near-tie threshold on the latch input (mV)")
    parser.add_argument("--first", type=int, default=0, help="decisions: the first cycle judged, as an index in the run")
    parser.add_argument("--sign-from", type=int, default=0, help="decisions: the first cycle whose sign is judged, as an index in the run")
    args = parser.parse_args(argv)
    if args.what == "decisions" and args.threshold_mv is None:
        parser.error("decisions needs --threshold-mv")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wrong = []
    try:
        if args.what == "settle":
            first, end = (int(word) if word else None for word in args.walk.split(":"))
            figures = settle(*read_wrdata(args.data or folder / "settle.txt", SETTLE_COLUMNS), slice(first, end))
        elif args.what == "stability":
            figures = stability(Path(args.data) if args.data else folder)
        elif args.what == "decisions":
            table = cycle_table(*read_wrdata(args.data or folder / "loop.txt", LOOP_COLUMNS))
            figures = decisions(table, args.threshold_mv * 1e-3, args.first, args.sign_from)
            wrong = wrong_cycles(table, args.threshold_mv * 1e-3, args.first, args.sign_from)
        else:
            figures = bitstream(*read_wrdata(args.data or folder / "loop.txt", LOOP_COLUMNS))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if wrong:
        print("wrong decisions in cycles " + " ".join(map(str, wrong)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
