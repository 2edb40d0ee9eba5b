#!/usr/bin/env python3
"""Suwara reference bench: the long runs' options against a fine-step reference, outside CI

At a corner and input, the dc deck runs twice over its first cycles: once with its own options and once
as the reference, with a 2 ns maximum step everywhere, tolerances ten times tighter and a step grid four
times finer. The deck's options must give the reference's bits and its x1 at the end of each p2 within
1 mV. At a near-tie of the reference (its latch input within the dc bench's threshold) either bit is
accepted, and the comparison resumes once both states, x1 and x2, agree within 1 mV again. With
--variant (once or more), the runs after the first are the checks that options count only where they
hold when the grid's spacing is halved (halved) or reltol is one step tighter (tighter), each compared
with the deck's own run in the same way.

Run through signoff (make reference), which sets the corner, input and netlist."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dc, measure, step_grid
from model import blocks

CYCLES = 64
STATE_TOLERANCE = 1e-3

# The reference: tolerances ten times tighter than ngspice's defaults and the deck's reltol, a 2 ns
# maximum step and a grid four times finer
REFERENCE = {"options": {"reltol": "1e-4", "abstol": "1e-13", "vntol": "1e-7", "chgtol": "1e-15"},
             "step": "2n", "grid_scale": 0.25}
VARIANTS = {
    "reference": REFERENCE,
    "halved": {"options": {}, "step": None, "grid_scale": 0.5},
    "tighter": {"options": {"reltol": "1e-4"}, "step": None, "grid_scale": 1.0},
}


def compare(reference, run, near_tie, tolerance=STATE_TOLERANCE):
    """Cycle by cycle, a run's bits and x1 against the reference's (cycle tables of benches/measure.py).

    In step, a cycle misses where its bit differs outside a near-tie of the reference or its x1 differs
    by more than tolerance; a bit that differs at a near-tie is accepted. After a miss or such a near-tie
    the two are out of step until x1 and x2 both agree within tolerance at the end of a p2, and the
    cycles in between are not compared."""
    ref_index, run_index = list(np.asarray(reference["index"])), list(np.asarray(run["index"]))
    common = [index for index in ref_index if index in run_index]
    if not common:
        raise measure.MeasureError("the two runs share no cycle")
    in_step = True
    figures = {"bit_misses": 0, "x1_misses": 0, "near_tie_departures": 0, "resumes": 0, "cycles_compared": 0,
               "cycles_out_of_step": 0, "largest_x1_difference_mv": 0.0}
    missed = []
    for index in common:
        a, b = ref_index.index(index), run_index.index(index)
        dx1 = abs(float(reference["x1"][a]) - float(run["x1"][b]))
        dx2 = abs(float(reference["x2"][a]) - float(run["x2"][b]))
        if not in_step:
            figures["cycles_out_of_step"] += 1
            if dx1 <= tolerance and dx2 <= tolerance:
                in_step = True
                figures["resumes"] += 1
            continue
        figures["cycles_compared"] += 1
        if int(reference["bit"][a]) != int(run["bit"][b]):
            if abs(float(reference["sum"][a])) <= near_tie:
                figures["near_tie_departures"] += 1
            else:
                figures["bit_misses"] += 1
                missed.append(f"{index} (bit)")
            in_step = False
            continue
        figures["largest_x1_difference_mv"] = max(figures["largest_x1_difference_mv"], dx1 * 1e3)
        if dx1 > tolerance:
            figures["x1_misses"] += 1
            missed.append(f"{index} (x1 {dx1 * 1e3:.2f} mV)")
            in_step = False
    figures["misses"] = figures["bit_misses"] + figures["x1_misses"]
    return figures, missed


def read_loop(path):
    """A loop record, read as the dc bench reads it (measure.read_wrdata)."""
    return measure.read_wrdata(path, measure.LOOP_COLUMNS)


def run_deck(deck, name, params, corner, variant=None):
    """One run of the deck with the corner's step grid, as it stands or changed as a variant gives; its
    cycle table and log figures."""
    settings = VARIANTS[variant] if variant else {"options": {}, "step": None, "grid_scale": 1.0}

    def edit(lines):
        if settings["options"] or settings["step"]:
            lines = dc.with_options(settings["options"], settings["step"])(lines)
        return step_grid.insert(lines, corner, settings["grid_scale"])
    try:
        folder = blocks.simulate(deck, name, params=params, outputs=["loop.txt"], edit=edit)
    except blocks.BlockError as error:
        log = blocks.environment()[2] / name / "run.log"
        raise dc.BenchError(f"{error}; ngspice: {dc.last_message(log) if log.is_file() else 'no log'}")
    time, waves = read_loop(folder / "loop.txt")
    return measure.cycle_table(time, waves), dc.log_figures(folder / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--deck", default="benches/dc.sp")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--variant", choices=sorted(VARIANTS), action="append",
                        help="the runs to compare with the deck's own (default: reference)")
    args = parser.parse_args(argv)
    try:
        dcin = float(os.environ["SIGNOFF_DCIN"])
        corner = os.environ["SIGNOFF_CORNER"]
        params = {"dcin": dcin, "cycles": args.cycles}
        if os.environ.get("SIGNOFF_NSTART"):
            params["nstart"] = float(os.environ["SIGNOFF_NSTART"])
        # the dc bench's near-tie threshold: its nominal latch offset, or the rows' bounds in a mismatch sample
        near_tie = dc.threshold() if os.environ.get("SIGNOFF_SEED") else dc.threshold(dc.latch_offset())
        table, own = run_deck(args.deck, "options", params, corner)
        if len(table["index"]) < args.cycles - 1:
            raise dc.BenchError(f"the deck's own run gave {len(table['index'])} of its {args.cycles} cycles")
        usage = {"options": own}
        results = {}
        for variant in args.variant or ["reference"]:
            other, usage[variant] = run_deck(args.deck, variant, params, corner, variant)
            if len(other["index"]) < args.cycles - 1:
                raise dc.BenchError(f"the {variant} run gave {len(other['index'])} of its {args.cycles} cycles")
            results[variant] = compare(other, table, near_tie)
    except KeyError as error:
        print(f"reference: {error.args[0]} not set: run this through signoff", file=sys.stderr)
        return 1
    except (dc.BenchError, blocks.BlockError, measure.MeasureError, step_grid.GridError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    figures = {"threshold_mv": near_tie * 1e3}
    for variant, (found, missed) in results.items():
        if missed:
            print(f"reference: {variant}: misses in cycles " + ", ".join(missed))
        figures.update({f"{variant}_{name}": value for name, value in found.items()})
    for label, numbers in usage.items():
        for name in ("cpu_s", "time_points", "newton_iterations"):
            figures[f"{label}_{name}"] = numbers[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
