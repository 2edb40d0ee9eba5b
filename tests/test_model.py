"""Model tests"""

import json
import math
import tempfile
import unittest
from dataclasses import asdict
from pathlib import Path

import numpy as np

from model import extract, loop, parameters, spectrum
from model.parameters import Parameters

POINTS = spectrum.POINTS
TONE_BIN = 85
LEAD = 1024


def ideal_sndr(level_dbfs=-6.0, osr=128, mode=loop.HOLDING, found=None):
    found = found or Parameters()
    inputs = loop.tone(found, level_dbfs, TONE_BIN, LEAD + POINTS, POINTS)
    run = loop.simulate(found, inputs, mode=mode)
    return spectrum.sndr_db(run.bits[LEAD:], TONE_BIN, osr)


def mod2_theory_db(level_dbfs, osr, vref=0.5):
    """Linear theory of MOD2: quantization noise of a step of 2 vref, shaped by (1 - z^-1)^2."""
    signal = (vref * 10 ** (level_dbfs / 20)) ** 2 / 2
    noise = (2 * vref) ** 2 / 12 * math.pi ** 4 / (5 * osr ** 5)
    return 10 * math.log10(signal / noise)


def nonlinear_ota(gain):
    outputs = np.linspace(-0.6, 0.6, 121)
    return Parameters(ota1_out=outputs.tolist(), ota1_in=(-outputs / gain - 2 * outputs ** 3 / gain).tolist())


class IdealLoop(unittest.TestCase):
    def test_against_mod2_theory(self):
        print("model: ideal loop against MOD2 theory at OSR 128")
        measured = ideal_sndr()
        theory = mod2_theory_db(-6, 128)
        self.assertGreater(measured, theory - 6)
        self.assertLess(measured, theory + 1)

    def test_second_order_shaping(self):
        print("model: 15 dB of SNDR for each octave of OSR")
        found = Parameters()
        inputs = loop.tone(found, -6, TONE_BIN, LEAD + POINTS, POINTS)
        bits = loop.simulate(found, inputs).bits[LEAD:]
        low, middle, high = (spectrum.sndr_db(bits, TONE_BIN, osr) for osr in (64, 128, 256))
        for step in (middle - low, high - middle):
            self.assertAlmostEqual(step, 15.05, delta=1.5)

    def test_dc_mean(self):
        print("model: bitstream mean of a DC input")
        found = Parameters()
        run = loop.simulate(found, np.full(4096, 0.25 * found.vref))
        self.assertAlmostEqual(float(np.mean(run.bits)), 0.25, delta=0.002)
        run = loop.simulate(found, np.full(4096, -0.25 * found.vref))
        self.assertAlmostEqual(float(np.mean(run.bits)), -0.25, delta=0.002)

    def test_ideal_modes_agree(self):
        print("model: holding and plain modes agree with an ideal OTA")
        found = Parameters()
        inputs = loop.tone(found, -6, TONE_BIN, 4096, POINTS)
        holding = loop.simulate(found, inputs)
        plain = loop.simulate(found, inputs, mode=loop.PLAIN)
        np.testing.assert_array_equal(holding.bits, plain.bits)


class HoldingCds(unittest.TestCase):
    def test_benefit_sign(self):
        print("model: the holding CDS gains more over a plain integrator on a low-gain OTA")
        low = nonlinear_ota(3)
        high = nonlinear_ota(1000)
        benefit_low = ideal_sndr(found=low) - ideal_sndr(found=low, mode=loop.PLAIN)
        benefit_high = ideal_sndr(found=high) - ideal_sndr(found=high, mode=loop.PLAIN)
        self.assertGreater(benefit_low, 2)
        self.assertGreater(benefit_low, benefit_high)
        self.assertLess(benefit_high, benefit_low)

    def test_plain_loses_with_gain(self):
        print("model: a plain integrator loses SNDR as its OTA's gain falls")
        self.assertLess(ideal_sndr(found=nonlinear_ota(3), mode=loop.PLAIN),
                        ideal_sndr(found=nonlinear_ota(1000), mode=loop.PLAIN) - 6)

    def test_noise_lowers_sndr(self):
        print("model: 30 uV of in-band noise against a -6 dBFS tone")
        found = Parameters(noise_rms=30e-6 * math.sqrt(128), noise_plain_rms=15e-6 * math.sqrt(128))
        expected = 20 * math.log10(0.25 / math.sqrt(2) / 30e-6)
        self.assertAlmostEqual(ideal_sndr(found=found), expected, delta=1.5)
        self.assertAlmostEqual(ideal_sndr(found=found, mode=loop.PLAIN), expected + 6, delta=1.5)


class Spectrum(unittest.TestCase):
    def test_known_snr(self):
        print("spectrum: a tone in white noise of known SNR")
        rng = np.random.default_rng(3)
        amplitude, sigma = 0.25, 1e-3
        samples = amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(POINTS) / POINTS) + rng.normal(0, sigma, POINTS)
        expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 / 128))
        self.assertAlmostEqual(spectrum.sndr_db(samples, TONE_BIN), expected, delta=0.5)

    def test_window_leaks_little(self):
        print("spectrum: a tone 0.3 bin off its bin, which a rectangular window spreads over the band")
        samples = 0.25 * np.sin(2 * np.pi * (TONE_BIN + 0.3) * np.arange(POINTS) / POINTS)
        self.assertGreater(spectrum.sndr_db(samples, TONE_BIN), 30)

    def test_tone_outside_band(self):
        samples = np.sin(2 * np.pi * 300 * np.arange(POINTS) / POINTS)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(samples, 300)

    def test_garbled_record(self):
        samples = np.sin(2 * np.pi * TONE_BIN * np.arange(POINTS) / POINTS)
        samples[10] = np.nan
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(samples, TONE_BIN)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(samples[:1000], TONE_BIN)

    def test_coherent_bin(self):
        self.assertEqual(spectrum.coherent_bin(1e3 / 3, 256e3), 85)
        self.assertEqual(spectrum.coherent_bin(250, 256e3) % 2, 1)


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, data):
        path = self.folder / "parameters.json"
        path.write_text(data if isinstance(data, str) else json.dumps(data))
        return path

    def test_round_trip(self):
        found = nonlinear_ota(10)
        parameters.save(found, self.folder / "parameters.json")
        self.assertEqual(asdict(parameters.load(self.folder / "parameters.json")), asdict(found))

    def test_missing_file(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.load(self.folder / "none.json")

    def test_garbled_file(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.load(self.write("{\"cs1\": 1e-12,"))
        data = asdict(Parameters())
        del data["cds_gain"]
        with self.assertRaises(parameters.ParameterError):
            parameters.load(self.write(data))
        data = asdict(Parameters())
        data["noise_rms"] = "NaN"
        with self.assertRaises(parameters.ParameterError):
            parameters.load(self.write(data))
        data = asdict(nonlinear_ota(10))
        data["ota1_out"] = data["ota1_out"][::-1]
        with self.assertRaises(parameters.ParameterError):
            parameters.load(self.write(data))

    def test_curve_extends_along_end_slopes(self):
        curve = loop.Curve([-0.1, 0.0, 0.1], [0.002, 0.0, -0.001])
        self.assertAlmostEqual(curve(-0.3), 0.006, places=9)
        self.assertAlmostEqual(curve(0.3), -0.003, places=9)
        self.assertAlmostEqual(curve(0.05), -0.0005, places=6)
        self.assertAlmostEqual(float(parameters.curve([-0.1, 0.0, 0.1], [0.002, 0.0, -0.001], -0.3)), 0.006, places=9)


class Extraction(unittest.TestCase):
    def test_one_pole_noise_is_kt_over_c(self):
        print("extract: a resistor's noise on a capacitor integrates to kT/C")
        resistance, capacitance, kelvin = 10e3, 1e-12, 300.0
        frequency = np.logspace(0, 13, 261)
        corner = 1 / (2 * math.pi * resistance * capacitance)
        density = np.sqrt(4 * extract.BOLTZMANN * kelvin * resistance / (1 + (frequency / corner) ** 2))
        expected = extract.BOLTZMANN * kelvin / capacitance
        self.assertAlmostEqual(extract.integrate_noise(frequency, density) / expected, 1.0, delta=0.01)

    def test_flat_and_flicker_noise(self):
        frequency = np.array([1e3, 1e4, 1e5])
        self.assertAlmostEqual(extract.integrate_noise(frequency, np.full(3, 1e-8)), 1e-16 * (1e5 - 1e3), delta=1e-15)
        flicker = 1e-6 / np.sqrt(frequency)
        self.assertAlmostEqual(extract.integrate_noise(frequency, flicker) / (1e-12 * math.log(100)), 1.0, places=6)

    def test_garbled_spectrum(self):
        with self.assertRaises(extract.MeasureError):
            extract.integrate_noise([1e3, 1e3, 1e4], [1e-8, 1e-8, 1e-8])
        with self.assertRaises(extract.MeasureError):
            extract.integrate_noise([1e3, 1e4], [1e-8, float("nan")])

    def test_noise_parts(self):
        print("extract: the noise of the held phases summed for each mode")
        folder = Path(tempfile.mkdtemp())
        frequency = np.logspace(6, 8, 21)
        for name, density in (("p1_cs1", 1e-8), ("p1_ccds", 2e-8), ("p2_cs1", 3e-8), ("p2_x", 4e-8)):
            np.savetxt(folder / f"noise_{name}.txt", np.column_stack([frequency, np.full(len(frequency), density)]))
        holding, plain, _ = extract.noise(folder, Parameters())
        band = frequency[-1] - frequency[0]
        self.assertAlmostEqual(holding, math.sqrt((1 + 4 + 16) * 1e-16 * band), delta=1e-9)
        self.assertAlmostEqual(plain, math.sqrt((1 + 9) * 1e-16 * band), delta=1e-9)
        (folder / "noise_p2_x.txt").unlink()
        with self.assertRaises(extract.MeasureError):
            extract.noise(folder, Parameters())

    def test_settling_time_constant(self):
        print("extract: time constant and residue of an exponential step")
        tau, step, length = 100e-9, 0.2, 1.9e-6
        time = np.linspace(0, length, 20001)
        wave = step * (1 - np.exp(-time / tau))
        error, found_tau = extract.settling_error(time, wave, 0.0, length, step)
        self.assertAlmostEqual(found_tau / tau, 1.0, delta=0.02)
        self.assertAlmostEqual(math.log(error), -length / tau, delta=0.3)
        falling, _ = extract.settling_error(time, -wave, 0.0, length, -step)
        self.assertAlmostEqual(falling / error, 1.0, delta=1e-6)

    def test_settling_that_never_moves(self):
        time = np.linspace(0, 1e-6, 100)
        with self.assertRaises(extract.MeasureError):
            extract.settling_error(time, np.zeros(100), 0.0, 1e-6, 0.2)

    def test_short_curve(self):
        with self.assertRaises(extract.MeasureError):
            extract.ota_curve([0.0, 0.01, 0.02], [0.0, -1e-4, -2e-4])


if __name__ == "__main__":
    unittest.main()
