#!/usr/bin/env python3
"""Wild Newton iterates of a long run, outside CI: a diagnosis aid, not a check

Runs a composed deck (the run.sp that benches/dc.py writes) under nanwatch with NANWATCH_WILD=10, which
prints a WILD line for each device evaluation whose terminals sit beyond 10 V, and counts them by block
and by time after clk's fall. Build nanwatch first as its own first lines say, and give its library:

    python3 tools/wild_count.py --nanwatch PATH/nanwatch.so RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER holds run.sp; the run goes in RUN_FOLDER/wild with its log, and the counts are printed.
Without --nanwatch, the counts are read from RUN_FOLDER/run.log of a run made under nanwatch already
(the dc bench run with LD_PRELOAD, NANWATCH_WILD and NANWATCH_MAX set)."""

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TCLK = 3.90625e-6
CLK_FALL = TCLK / 2
WILD = re.compile(r"^WILD (\S+) t=(\S+) ")
LIMIT = "10"


class WildError(Exception):
    pass


def block(instance):
    """The block of a device instance, as the netlist names it: its path without ngspice's prefix, the
    kit's model device and the transistor's own instance (n.xmod.xquant.xsrp.xp1.nsg13_lv_pmos is the
    kit cell xmod.xquant.xsrp)."""
    parts = instance.lower().split(".")
    if parts and parts[0] == "n":
        parts = parts[1:]
    if len(parts) < 3:
        return "(top)"
    return ".".join(parts[:-2])


def count(lines):
    """Counts of WILD lines by block, by 5 ns span after clk's fall or rise, and the number of cycles with any."""
    by_block, by_span, cycles = collections.Counter(), collections.Counter(), set()
    total = 0
    for line in lines:
        match = WILD.match(line)
        if not match:
            continue
        try:
            time = float(match.group(2))
        except ValueError:
            raise WildError(f"a WILD line with no time: {line.strip()[:80]}")
        total += 1
        by_block[block(match.group(1))] += 1
        cycle, offset = divmod(time - CLK_FALL, TCLK)
        edge = "fall"
        if offset >= TCLK / 2:
            edge, offset = "rise", offset - TCLK / 2
        by_span[f"clk {edge} +{int(offset * 1e9 // 5) * 5} ns"] += 1
        cycles.add(int(cycle))
    return {"total": total, "blocks": by_block, "spans": by_span, "cycles": len(cycles)}


def run(folder, nanwatch):
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise WildError(f"{deck}: no such file")
    work = folder / "wild"
    work.mkdir(exist_ok=True)
    shutil.copy(deck, work / "run.sp")
    environment = {**os.environ, "LD_PRELOAD": str(Path(nanwatch).resolve()), "NANWATCH_WILD": LIMIT,
                   "NANWATCH_MAX": "1000000000"}
    with open(work / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (work / "run.log").read_text(errors="replace")
    if "NANWATCH wraps" not in text:
        raise WildError(f"{work / 'run.log'}: nanwatch did not wrap the OSDI devices")
    return count(text.splitlines()), text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--nanwatch", help="nanwatch's library: run each deck under it")
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            if args.nanwatch:
                counts, text = run(folder, args.nanwatch)
            else:
                log = Path(folder) / "run.log"
                if not log.is_file():
                    raise WildError(f"{log}: no such file")
                text = log.read_text(errors="replace")
                if "NANWATCH wraps" not in text:
                    raise WildError(f"{log}: not a run made under nanwatch")
                counts = count(text.splitlines())
        except WildError as error:
            print(f"wild_count: {error}", file=sys.stderr)
            status = 1
            continue
        stopped = "aborted" in text
        blocks = ", ".join(f"{name} {number}" for name, number in counts["blocks"].most_common(8))
        spans = ", ".join(f"{name}: {number}" for name, number in sorted(counts["spans"].items(), key=lambda item: (item[0].split()[1], int(item[0].split()[2][1:]))))
        print(f"{folder}: {counts['total']} wild iterates in {counts['cycles']} cycles{' (run stopped)' if stopped else ''}")
        print(f"  blocks: {blocks or 'none'}")
        print(f"  by time: {spans or 'none'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
