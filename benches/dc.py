#!/usr/bin/env python3
"""Suwara dc bench"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, step_grid
from model import bench, blocks, extract, loop, parameters

CYCLES = 288
SKIP_CYCLES = measure.SKIP_CYCLES
MEAN_CYCLES = measure.MEAN_CYCLES
SEED = 1

# Near-tie threshold on the latch input, sump - sumn at pc's rise
# The latch's resolution, plus its offset: at the nominal corners the offset of the quantizer's block
# simulation at that corner, and in a mismatch sample the bounds of the project rows on the latch's
# offset (the quantizer bench) plus four times their bound on its spread. The resolution is the dc
# deck's Newton tolerance on the latch nodes (reltol 1e-3 of about 0.6 V) with the 1 mV that the
# quantizer bench decides at reltol 1e-5, which at reltol 1e-4 already read two of its cases wrong.
RESOLUTION = 2e-3
OFFSET_SIGMAS = 4
CONFIG = ROOT / "signoff" / "suwara.toml"

# First cycle whose decision is held to the sign of the adder's sum
# In the first cycles the adder's common mode rises from 0 V (0.14 to 0.24 V in cycle 0 and 0.33 to 0.44 V in
# cycle 1), where the latch's input pair is slow or off and follows its own offset and last state. From cycle
# 4 on it sits at 0.53 V (fast_hot) to 0.55 V (slow corners). The start cycles are still held to the hold test.
SIGN_FROM = 8

RUSAGE = {
    "cpu_s": re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)"),
    "time_points": re.compile(r"Transient timepoints\s*=\s*(\S+)"),
    "newton_iterations": re.compile(r"Total iterations\s*=\s*(\S+)"),
}
POWER = re.compile(r"^power_uw\s*=\s*(\S+)", re.MULTILINE)
OPTIONS = re.compile(r"^\s*\.options\b", re.IGNORECASE)
TRAN = re.compile(r"^(\s*\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


class BenchError(Exception):
    pass


def row_bound(name, config=CONFIG):
    """The largest magnitude that a project row of the configuration allows (its max, or minus its min)."""
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise BenchError(f"{config}: {len(rows)} rows named {name}, one needed")
    bounds = [abs(float(rows[0][key])) for key in ("min", "max") if key in rows[0]]
    if not bounds:
        raise BenchError(f"{config}: the row {name} has no bound")
    return max(bounds)


def threshold(latch_offset=None, config=CONFIG):
    """The near-tie threshold (V): with the latch offset of this corner's block simulation (V), or, in a
    mismatch sample (None), with the quantizer rows' bounds (mV)."""
    if latch_offset is not None:
        return RESOLUTION + abs(latch_offset)
    spread = row_bound("latch_offset_spread", config) * 1e-3
    return RESOLUTION + row_bound("latch_offset", config) * 1e-3 + OFFSET_SIGMAS * spread


def latch_offset():
    """The latch's offset at this corner (V), from the quantizer driven alone."""
    ties = blocks.simulate("model/decks/quantizer_ties.sp", "quantizer_ties", outputs=["quantizer_ties.txt"])
    return extract.quantizer(ties / "quantizer_ties.txt")["latch_offset"]


def last_message(log):
    """ngspice's last lines of note in a run's log: the reason it stopped."""
    lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    notes = [line for line in lines if any(word in line.lower() for word in ("error", "too small", "abort", "trouble"))]
    return " | ".join((notes or lines)[-3:])


def option_table(line):
    options = {}
    for word in line.split()[1:]:
        name, _, value = word.partition("=")
        options[name.lower()] = value
    return options


def deck_options(lines):
    """The .options of a deck as a table, and its maximum step."""
    options, step = {}, None
    for line in lines:
        if OPTIONS.match(line):
            options.update(option_table(line))
        match = TRAN.match(line)
        if match:
            step = match.group(2)
    if not options or step is None:
        raise BenchError("the deck has no .options line or no .tran with a maximum step")
    return options, step


def with_options(changes, step=None):
    """An edit for blocks.simulate that sets options of the deck, and its maximum step if given."""
    def edit(lines):
        edited = []
        for line in lines:
            if OPTIONS.match(line):
                options = {**option_table(line), **changes}
                line = ".options " + " ".join(f"{name}={value}" if value else name for name, value in options.items())
            match = TRAN.match(line)
            if match and step:
                line = match.group(1) + step + match.group(3)
            edited.append(line)
        return edited
    return edit


def log_figures(log):
    """Power and the run's cost from the ngspice log."""
    text = Path(log).read_text(errors="replace")
    figures = {}
    match = POWER.search(text)
    if not match:
        raise BenchError(f"{log}: no power_uw line")
    figures["power_uw"] = float(match.group(1))
    for name, pattern in RUSAGE.items():
        match = pattern.search(text)
        if not match:
            raise BenchError(f"{log}: no {name} in the run's usage")
        figures[name] = float(match.group(1))
    return figures


def transistor_figures(folder, near_tie):
    """Bitstream error, decisions and the first integrator's states of one run of the dc deck."""
    time, waves = measure.read_wrdata(Path(folder) / "loop.txt", measure.LOOP_COLUMNS)
    ends = measure.crossings(time, waves["p2"], measure.logic_level([waves["p2"]]), False)
    if len(ends) < CYCLES:
        raise BenchError(f"the run ended at {time[-1] * 1e6:.2f} us, after {len(ends)} of its {CYCLES} p2 phases")
    figures = measure.bitstream(time, waves)
    table = measure.cycle_table(time, waves)
    figures.update(measure.decisions(table, near_tie, sign_from=SIGN_FROM))
    wrong = measure.wrong_cycles(table, near_tie, sign_from=SIGN_FROM)
    if wrong:
        print("dc: wrong decisions in cycles " + " ".join(map(str, wrong)))
    return figures, table


def states(table):
    """x1 and x2 at the end of every p2, by cycle, with the window of the mean."""
    index = np.asarray(table["index"])
    if index[-1] < SKIP_CYCLES + MEAN_CYCLES - 1 or SKIP_CYCLES - 1 not in index:
        raise BenchError(f"cycles {index[0]} to {index[-1]} in the table, 0 to {SKIP_CYCLES + MEAN_CYCLES - 1} needed")
    start = int(np.nonzero(index == SKIP_CYCLES - 1)[0][0])
    window = slice(start + 1, start + 1 + MEAN_CYCLES)
    return table["x1"][start], table["x2"][start], table["x1"][window], np.asarray(table["bit"])[window]


def near_ties(table, run, found, near_tie):
    """The near-ties of the transistors and of the model over the window of the mean, and how each went:
    a near-tie is a latch input within near_tie of zero, sump - sumn for the transistors and the model's
    own latch input less its offset."""
    first = int(np.nonzero(np.asarray(table["index"]) == SKIP_CYCLES)[0][0])
    window = slice(first, first + MEAN_CYCLES)
    transistors = np.asarray(table["sum"])[window]
    decided = np.asarray(table["decision"])[window]
    model = run.sum - found.latch_offset
    lines, counts = [], {"transistors": 0, "model": 0}
    for cycle in range(MEAN_CYCLES):
        tie_t, tie_m = abs(transistors[cycle]) <= near_tie, abs(model[cycle]) <= near_tie
        if not (tie_t or tie_m):
            continue
        counts["transistors"] += int(tie_t)
        counts["model"] += int(tie_m)
        lines.append(f"dc: near-tie in cycle {SKIP_CYCLES + cycle}{'' if tie_t else ' (model only)'}{'' if tie_m else ' (transistors only)'}: "
                     f"transistors {transistors[cycle] * 1e3:+.3f} mV, decided {decided[cycle]:+d}; "
                     f"model {model[cycle] * 1e3:+.3f} mV, decided {run.bits[cycle]:+d}")
    for line in lines:
        print(line)
    return {"near_ties_window_transistors": counts["transistors"], "near_ties_window_model": counts["model"]}


def agreement(found, dcin, table, near_tie):
    """RMS x1 of the model against the transistors' over the 256 cycles of the mean, from the same start."""
    x1_start, x2_start, x1, bits = states(table)
    transistors = float(np.sqrt(np.mean(x1 ** 2)))
    if transistors <= 0:
        raise BenchError("the transistors' x1 is zero")

    # Run the model without noise, as the transistors run: ngspice's devices are silent in transient
    inputs = np.full(MEAN_CYCLES, dcin * found.vref)
    run = loop.simulate(found, inputs, seed=SEED, x1_start=x1_start, x2_start=x2_start, noise=False)
    model = float(np.sqrt(np.mean(run.x1 ** 2)))

    # Floor of the dc row: the ideal loop's mean error over the same window from the same start
    ideal = parameters.Parameters(vref=found.vref)
    floor = loop.simulate(ideal, inputs, x1_start=x1_start, x2_start=x2_start, noise=False)
    return {
        "rms_error_pct": abs(model - transistors) / transistors * 100,
        "rms_x1_model_mv": model * 1e3,
        "rms_x1_transistors_mv": transistors * 1e3,
        "model_error_fs": abs(float(np.mean(run.bits)) - dcin),
        "ideal_error_fs": abs(float(np.mean(floor.bits)) - dcin),
        "bits_unlike_model": int(np.sum(run.bits != bits)),
        **near_ties(table, run, found, near_tie),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="benches/dc.sp", help="the deck of the whole modulator")
    parser.add_argument("--no-model", action="store_true", help="leave the model out (a start-up case)")
    parser.add_argument("--options", default="", help="options that replace the deck's, as NAME=VALUE with spaces between")
    args = parser.parse_args(argv)
    try:
        _, _, folder = blocks.environment()
        dcin = float(os.environ["SIGNOFF_DCIN"])
        mismatch = bool(os.environ.get("SIGNOFF_SEED"))
        params = {"dcin": dcin}
        if os.environ.get("SIGNOFF_NSTART"):
            params["nstart"] = float(os.environ["SIGNOFF_NSTART"])

        # Run the whole modulator, with the corner's step grid; a run that stops gives no figure
        changes = dict(word.partition("=")[::2] for word in args.options.split())
        corner = os.environ["SIGNOFF_CORNER"]

        def edit(lines):
            return step_grid.insert(with_options(changes)(lines) if changes else lines, corner)
        try:
            run = blocks.simulate(args.deck, "transistors", params=params, outputs=["loop.txt"], edit=edit)
        except blocks.BlockError as error:
            log = Path(folder) / "transistors" / "run.log"
            raise BenchError(f"{error}; ngspice: {last_message(log) if log.is_file() else 'no log'}")

        # Judge the decisions against the latch's offset at this corner, or its bounds in a mismatch sample
        found = None
        if mismatch:
            near_tie = threshold()
        elif args.no_model:
            near_tie = threshold(latch_offset())
        else:
            found = bench.block_parameters(Path(folder), with_noise=False)
            near_tie = threshold(found.latch_offset)
        figures, table = transistor_figures(run, near_tie)
        figures.update(log_figures(run / "run.log"))

        # Run the model from the transistors' state, except in the mismatch samples, where no row reads it
        if found is None:
            print("dc: model left out of this run")
        else:
            figures.update(agreement(found, dcin, table, near_tie))
    except KeyError as error:
        print(f"dc: {error.args[0]} not set: run this through signoff", file=sys.stderr)
        return 1
    except (BenchError, blocks.BlockError, measure.MeasureError, parameters.ParameterError, step_grid.GridError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
