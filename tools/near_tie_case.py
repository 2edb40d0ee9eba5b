#!/usr/bin/env python3
"""Write the case file of the model's near-tie test from dc runs of the whole modulator and the block
parameters of the same corner.

Each run is a dc run folder that holds loop.txt (or the loop.txt itself), in the columns that
benches/measure.py reads (LOOP_COLUMNS). The case holds, for each run, the transistors' x1 and x2 at the
end of the p2s of the two cycles before the start and, for each of the cycles after it, the bit, x1 and
x2 at the end of p2 and the latch input (sump - sumn) at pc's rise, with the parameters that the model
runs with. tests/test_model.py reads it.

    python3 tools/near_tie_case.py --parameters RUN/parameters.json --out tests/cases/near_ties_tt.json \\
        DC_RUN_PLUS DC_RUN_MINUS
"""

import argparse
import hashlib
import json
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from model import parameters  # noqa: E402


START = 31
CYCLES = 64


class CaseError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def run_case(path, start=START, cycles=CYCLES):
    """The start state and the per-cycle record of one dc run."""
    path = Path(path)
    loop_file = path / "loop.txt" if path.is_dir() else path
    time, waves = measure.read_wrdata(loop_file, measure.LOOP_COLUMNS)
    table = measure.cycle_table(time, waves)
    index = list(np.asarray(table["index"]))
    wanted = list(range(start - 1, start + cycles + 1))
    missing = [cycle for cycle in wanted if cycle not in index]
    if missing:
        raise CaseError(f"{loop_file}: cycles {missing[0]} to {missing[-1]} are not in the run's cycle table")
    rows = [index.index(cycle) for cycle in wanted]
    before, first = rows[0], rows[1]
    record = rows[2:]
    # The input as the model takes it: the differential input averaged over the time of the case
    # Read at the ends of p2 it is several mV off, where the input switches' charge kicks the source.
    ends = np.asarray(table["p2_end"])[record]
    inside = (time >= ends[0]) & (time <= ends[-1])
    u, vref = (float(np.trapezoid(waves[name][inside], time[inside]) / np.ptp(time[inside])) for name in ("vin", "vref"))
    if vref <= 0:
        raise CaseError(f"{loop_file}: a reference of {vref} V")
    return {
        "source": f"{loop_file.parent.name}/{loop_file.name}",
        "sha256": digest(loop_file),
        "u": u,
        "dcin": round(u / vref, 6),
        "start_cycle": start,
        "x1_before": float(table["x1"][before]),
        "x1_start": float(table["x1"][first]),
        "x2_start": float(table["x2"][first]),
        "cycle": [int(cycle) for cycle in np.asarray(table["index"])[record]],
        "bit": [int(bit) for bit in np.asarray(table["bit"])[record]],
        "x1": [float(value) for value in np.asarray(table["x1"])[record]],
        "x2": [float(value) for value in np.asarray(table["x2"])[record]],
        "sum": [float(value) for value in np.asarray(table["sum"])[record]],
    }


def case(parameter_file, runs, start=START, cycles=CYCLES):
    found = parameters.load(parameter_file)
    return {
        "generated": "by tools/near_tie_case.py from the dc runs and the block parameters named here; "
                     "do not edit, run the tool again",
        "corner": found.corner,
        "parameters_source": f"{Path(parameter_file).parent.name}/{Path(parameter_file).name}",
        "parameters_sha256": digest(parameter_file),
        "parameters": asdict(found),
        "runs": [run_case(run, start, cycles) for run in runs],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="dc run folders holding loop.txt, or loop.txt files")
    parser.add_argument("--parameters", required=True, help="parameters.json of the block simulations at the runs' corner")
    parser.add_argument("--out", required=True, help="the case file to write, such as tests/cases/near_ties_tt.json")
    parser.add_argument("--start", type=int, default=START, help="the cycle whose state the model starts from")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="the cycles after the start that the case records")
    args = parser.parse_args(argv)
    try:
        written = case(args.parameters, args.runs, args.start, args.cycles)
    except (CaseError, measure.MeasureError, parameters.ParameterError) as error:
        print(f"near_tie_case: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(written, indent=1) + "\n")
    for run in written["runs"]:
        print(f"near_tie_case: {run['source']} at {run['dcin']:+g} FS, cycles {run['cycle'][0]} to {run['cycle'][-1]}")
    print(f"near_tie_case: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
