"""Sinc3 decimator by 128"""

from pathlib import Path

RATIO = 128
ORDER = 3
WIDTH = 23
GAIN = RATIO ** ORDER

# The RTL's integrator registers delay the stream by three bits, so word m ends at bit 128 m + 124
LATENCY = 3

# The first three words hold bits from before the stream, which count as zero as after reset
SETTLING = 3


class Sinc3Error(Exception):
    pass


def taps():
    """Impulse response of three boxcars of RATIO taps in cascade."""
    response = [1]
    for _ in range(ORDER):
        longer = [0] * (len(response) + RATIO - 1)
        for index, value in enumerate(response):
            for offset in range(RATIO):
                longer[index + offset] += value
        response = longer
    return response


def signs(bits):
    """Signs of the bits as the decimator reads them: 1 is +1 and 0 is -1."""
    result = []
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise Sinc3Error(f"bit {index} is {bit!r}, not 0 or 1")
        result.append(1 if bit else -1)
    return result


def bits_of(samples):
    """Bits of a +1/-1 bitstream such as the loop's run.bits."""
    result = []
    for index, sample in enumerate(samples):
        if sample not in (1, -1):
            raise Sinc3Error(f"sample {index} is {sample!r}, not +1 or -1")
        result.append(1 if sample == 1 else 0)
    return result


def words(bits, count=None):
    """Output words of a stream of 0/1 bits that starts right after reset. Only the words whose
    last bit is in the stream are given, unless count asks for fewer."""
    values = signs(bits)
    available = (len(values) + LATENCY) // RATIO
    if count is None:
        count = available
    if not 0 <= count <= available:
        raise Sinc3Error(f"{count} words asked of a stream that holds {available}")

    response = taps()
    result = []
    for word in range(count):
        newest = RATIO * word + RATIO - 1 - LATENCY
        total = 0
        for index, tap in enumerate(response[:newest + 1]):
            total += tap * values[newest - index]
        result.append(total)
    return result


def check_width(values):
    limit = 1 << (WIDTH - 1)
    for index, value in enumerate(values):
        if not -limit <= value < limit:
            raise Sinc3Error(f"word {index} of {value} does not fit {WIDTH} bits")


def write_bits(path, bits):
    Path(path).write_text("".join(f"{bit}\n" for bit in bits))


def read_bits(path):
    """Bits of a file with one 0 or 1 a line."""
    path = Path(path)
    if not path.is_file():
        raise Sinc3Error(f"{path}: no such file")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text not in ("0", "1"):
            raise Sinc3Error(f"{path}:{number}: {text!r} is not a bit")
        bits.append(int(text))
    if not bits:
        raise Sinc3Error(f"{path}: no bits")
    return bits


def write_words(path, values):
    """Words as two's complement hex, one a line, for $readmemh."""
    check_width(values)
    mask = (1 << WIDTH) - 1
    Path(path).write_text("".join(f"{value & mask:06x}\n" for value in values))
