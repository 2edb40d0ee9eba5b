"""Decimator bench: the RTL in Icarus against the model's sinc3"""

import os
import re
import subprocess
import sys
from pathlib import Path

from model import loop, sinc3
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sinc3_decimator.sv"
SELF_CHECK = ROOT / "tests" / "decimator" / "sinc3_decimator_tb.sv"
RESET = ROOT / "tests" / "decimator" / "sinc3_decimator_reset_tb.sv"

TONE_DBFS = -6.0
TONE_POINTS = 2 ** 14
# Odd, so that the tone shares no factor with the record, and inside the band of 64 bins
TONE_BIN = 21
DC_LEVEL = 0.25
DC_BITS = 2 ** 13
WINDOW_BITS = 512

# Longest case that the self-check testbench holds
MAX_WORDS = 256

TIMEOUT = 600


class BenchError(Exception):
    pass


def model_cases():
    """Bits of the ideal loop for each input, and the windows of all ones and all zeros."""
    p = Parameters()
    inputs = {
        "tone": loop.tone(p, TONE_DBFS, TONE_BIN, TONE_POINTS, TONE_POINTS),
        "dc_plus": [DC_LEVEL * p.vref] * DC_BITS,
        "dc_minus": [-DC_LEVEL * p.vref] * DC_BITS,
    }
    cases = {}
    for name, values in inputs.items():
        print(f"decimator: model loop for {name}, {len(values)} bits", flush=True)
        cases[name] = sinc3.bits_of(loop.simulate(p, values, noise=False).bits.tolist())
    cases["ones"] = [1] * WINDOW_BITS
    cases["zeros"] = [0] * WINDOW_BITS
    return cases


def write_vectors(folder, cases):
    """Write each case's bits, the words of the bits as read back, and the list of cases."""
    folder = Path(folder)
    expected = {}
    manifest = []
    for name, bits in cases.items():
        if len(bits) % sinc3.RATIO:
            raise BenchError(f"{name}: {len(bits)} bits are not a whole number of words")
        bits_path = folder / f"{name}_bits.hex"
        sinc3.write_bits(bits_path, bits)
        words = sinc3.words(sinc3.read_bits(bits_path))
        if len(words) > MAX_WORDS:
            raise BenchError(f"{name}: {len(words)} words, more than the testbench's {MAX_WORDS}")
        sinc3.write_words(folder / f"{name}_words.hex", words)
        expected[name] = words
        manifest.append(f"{name} {len(words)}\n")
    (folder / "cases.txt").write_text("".join(manifest))
    return expected


def check_windows(expected):
    """The settled words of all ones and all zeros must read +2^21 and -2^21."""
    for name, value in (("ones", sinc3.GAIN), ("zeros", -sinc3.GAIN)):
        settled = expected[name][sinc3.SETTLING:]
        if not settled or any(word != value for word in settled):
            raise BenchError(f"the model's sinc3 reads {settled} for {name}, not {value}")


def run(command, log):
    """Run one tool, keep its output in log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran longer than {TIMEOUT} s")
    except OSError as error:
        raise BenchError(f"{command[0]} could not start ({error})")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def simulate(folder, testbench, name, arguments=()):
    """Compile the RTL with one testbench and run it."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(testbench)],
        folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(image), *arguments], folder / f"{name}.log")


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"the testbench printed {len(values)} lines of {name}, not one")
    return int(values[0])


def show(output):
    """Echo a testbench's lines, all but its figures and Icarus's own notes."""
    for line in output.splitlines():
        if " = " in line or "$finish called" in line:
            continue
        print(line, flush=True)


def self_check(folder, expected):
    """Words that differ from the model's, or are missing, summed over the cases."""
    output = simulate(folder, SELF_CHECK, "self_check", [f"+vectors={folder}"])
    show(output)

    # Check that every case reported and that the figure is their sum
    reported = {name: (int(words), int(failures)) for name, words, failures in
                re.findall(r"^decimator: (\w+), (\d+) words, (\d+) failures$", output, re.MULTILINE)}
    for name, words in expected.items():
        if name not in reported or reported[name][0] != len(words):
            raise BenchError(f"the self-check did not report {name} with {len(words)} words")
    failures = figure(output, "failures")
    if failures != sum(count for _, count in reported.values()):
        raise BenchError(f"the failure figure {failures} is not the sum over the cases")
    return failures


def reset_check(folder):
    output = simulate(folder, RESET, "reset")
    show(output)
    return figure(output, "unknown_outputs")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decimator: SIGNOFF_DIR is not set, run this through signoff", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Write the vectors
        expected = write_vectors(folder, model_cases())
        check_windows(expected)
        for name, words in expected.items():
            print(f"decimator: {name}, {len(words)} words, last {words[-1]}", flush=True)

        # Run both testbenches
        print("decimator: self-check in Icarus", flush=True)
        failures = self_check(folder, expected)
        print("decimator: reset test in Icarus", flush=True)
        unknown = reset_check(folder)
    except (BenchError, sinc3.Sinc3Error) as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
