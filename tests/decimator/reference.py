#!/usr/bin/env python3
"""Reference sinc3 words for the decimator testbench."""

import argparse
import math
import random
from pathlib import Path

RATIO = 128
WIDTH = 23

# Word m ends at bit 128 m + 124, because the integrators' registers delay the stream by three bits.
LATENCY = 3

CASES = {
    "ones": 8,
    "zeros": 8,
    "random": 64,
    "sine": 64,
}


def taps():
    """Impulse response of three boxcars of RATIO taps in cascade."""
    response = [1]
    for _ in range(3):
        longer = [0] * (len(response) + RATIO - 1)
        for index, value in enumerate(response):
            for offset in range(RATIO):
                longer[index + offset] += value
        response = longer
    return response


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


def words(bits, count):
    """Sinc3 words, with the bits before the first one taken as zero."""
    response = taps()
    signs = [1 if bit else -1 for bit in bits]
    result = []
    for word in range(count):
        newest = RATIO * word + RATIO - 1 - LATENCY
        total = 0
        for index, tap in enumerate(response):
            if 0 <= newest - index < len(signs):
                total += tap * signs[newest - index]
        result.append(total)
    return result


def write_case(folder, name, count):
    bits = bitstream(name, RATIO * count)
    expected = words(bits, count)
    limit = 1 << (WIDTH - 1)
    if any(not -limit <= value < limit for value in expected):
        raise ValueError(f"case {name} has a word outside {WIDTH} bits")
    (folder / f"{name}_bits.hex").write_text("".join(f"{bit}\n" for bit in bits))
    mask = (1 << WIDTH) - 1
    (folder / f"{name}_words.hex").write_text("".join(f"{value & mask:06x}\n" for value in expected))
    return expected


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/decimator", help="folder for the vectors")
    arguments = parser.parse_args()

    # Check the filter's gain
    if sum(taps()) != 1 << 21:
        raise SystemExit("reference: the taps do not sum to 2^21")

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, count in CASES.items():
        expected = write_case(folder, name, count)
        print(f"reference: {name}, {count} words, last {expected[-1]}")


if __name__ == "__main__":
    main()
