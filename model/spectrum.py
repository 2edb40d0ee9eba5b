"""SNDR from a coherent, Hann-windowed FFT"""

import numpy as np

POINTS = 2 ** 16
OSR = 128

# Bins on each side of the tone that its Hann main lobe covers, with one bin of margin
TONE_HALF_WIDTH = 2


class SpectrumError(Exception):
    pass


def coherent_bin(frequency, sample_rate, points=POINTS):
    """The odd bin nearest to a frequency, so that the tone holds a whole number of cycles with no
    common factor with the record length."""
    bin_ = int(round(frequency / sample_rate * points))
    if bin_ % 2 == 0:
        bin_ += 1
    return bin_


def power_spectrum(samples):
    """One-sided power of each bin of the Hann-windowed record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError(f"a record of {samples.shape} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds values that are not numbers")
    window = np.hanning(len(samples) + 1)[:-1]
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr_db(samples, tone_bin, osr=OSR):
    """In-band SNDR: the tone's main lobe against every other bin up to the band edge, except the bins
    of the DC term's own main lobe.

    The record's DC term is the modulator's offset, which the specification leaves untrimmed and which
    the architecture budgets in the dc row, not in SNDR; as in the usual definition of SINAD, it is not
    counted as noise here. dc_offset gives it, so that it is printed beside the SNDR."""
    points = len(samples)
    if points % (2 * osr):
        raise SpectrumError(f"{points} points do not split into a whole number of bins at OSR {osr}")
    band_edge = points // (2 * osr)
    if not 2 * TONE_HALF_WIDTH < tone_bin <= band_edge - TONE_HALF_WIDTH:
        raise SpectrumError(f"the tone at bin {tone_bin} is not inside the band of {band_edge} bins, clear of DC")
    power = power_spectrum(samples)[:band_edge + 1]
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = power[tone].sum()
    noise = power.sum() - signal - power[:TONE_HALF_WIDTH + 1].sum()
    if signal <= 0:
        raise SpectrumError("the tone's bins hold no power")
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the SNDR is unbounded")
    return 10 * np.log10(signal / noise)


def dc_offset(samples):
    """The record's DC term: its mean, since a coherent tone holds whole cycles and averages to zero."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not len(samples) or not np.all(np.isfinite(samples)):
        raise SpectrumError("the record is empty or holds values that are not numbers")
    return float(np.mean(samples))
