#!/usr/bin/env python3
"""Reference sinc3 words for the decimator testbench."""

import argparse
import math
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import decimator, sinc3  # noqa: E402

CASES = {
    "ones": 8,
    "zeros": 8,
    "random": 64,
    "sine": 64,
}


def bitstream(name, count):
    """Input bits of one case, 0 or 1."""
    if name == "ones":
        return [1] * count
    if name == "zeros":
        return [0] * count
    if name == "random":
        generator = random.Random(1)
        return [generator.getrandbits(1) for _ in range(count)]
    if name == "sine":
        # First-order modulation of a 0.8 FS tone, for words across the whole range
        bits, state = [], 0.0
        for index in range(count):
            level = 0.8 * math.sin(2 * math.pi * index / 4096)
            bit = 1 if state >= 0 else 0
            state += level - (1 if bit else -1)
            bits.append(bit)
        return bits
    raise ValueError(f"unknown case {name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/decimator", help="folder for the vectors")
    arguments = parser.parse_args()

    # Check the filter's gain
    if sum(sinc3.taps()) != sinc3.GAIN:
        raise SystemExit("reference: the taps do not sum to 2^21")

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {name: bitstream(name, sinc3.RATIO * count) for name, count in CASES.items()}
    for name, expected in decimator.write_vectors(folder, cases).items():
        print(f"reference: {name}, {len(expected)} words, last {expected[-1]}")


if __name__ == "__main__":
    main()
