"""Tests of the bench measurements on waves with known answers"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

PERIOD = 3.90625e-6
GAP = 20e-9
EARLY = 10e-9
STEP = 1e-9
VDD = 1.2


def square(time, start, stop):
    """A phase that is high from start to stop in each period, with 1 ns edges."""
    phase = np.mod(time, PERIOD)
    rise = np.clip((phase - start) / 1e-9, 0, 1)
    fall = np.clip((stop - phase) / 1e-9, 0, 1)
    return VDD * np.minimum(rise, fall)


def write(path, time, columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table)


def integrator_waves(targets, tau, slope=1.0, offset=0.0, xres=1e-5, nres=1e-4):
    """x1 settles exponentially in each p2 and is held as slope * x1 + offset in p1."""
    time = np.arange(0, len(targets) * PERIOD, STEP)
    p1e = square(time, GAP, PERIOD / 2 - GAP - EARLY)
    p2 = square(time, PERIOD / 2 + GAP, PERIOD - GAP)
    p2e = square(time, PERIOD / 2 + GAP, PERIOD - GAP - EARLY)
    x1 = np.zeros_like(time)
    value = 0.0
    for cycle, target in enumerate(targets):
        start = cycle * PERIOD
        held = slope * value + offset
        first = (time >= start) & (time < start + PERIOD / 2 + GAP)
        x1[first] = held
        second = (time >= start + PERIOD / 2 + GAP) & (time < start + PERIOD)
        elapsed = time[second] - (start + PERIOD / 2 + GAP)
        x1[second] = target + (held - target) * np.exp(-elapsed / tau)
        value = target
    residual = np.full_like(time, xres)
    error = np.full_like(time, nres)
    return time, [x1, residual, error, p1e, p2, p2e]


def bitstream_waves(bits, vin, vref=0.5, early_value=None):
    """dout changes just after p1 falls and holds through p2; the first cycles may differ."""
    time = np.arange(0, len(bits) * PERIOD, 20 * STEP)
    p2 = square(time, PERIOD / 2 + GAP, PERIOD - GAP)
    dout = np.zeros_like(time)
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD + PERIOD / 2
        dout[(time >= start) & (time < start + PERIOD)] = VDD * bit
    return time, [dout, p2, np.full_like(time, vin), np.full_like(time, vref)]


class SettleTest(unittest.TestCase):
    def run_settle(self, time, columns):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "settle.txt"
            write(path, time, columns)
            return measure.settle(*measure.read_wrdata(path, measure.SETTLE_COLUMNS))

    def test_settling_of_an_exponential(self):
        walk = [0.2 - 0.04 * k for k in range(6)] + [0.1]
        window = PERIOD / 2 - 2 * GAP - EARLY - 1e-9
        for tau in (100e-9, 200e-9):
            figures = self.run_settle(*integrator_waves(walk, tau))
            # The band is taken about the value at the end of p2, its own final value.
            expected = -tau * np.log(measure.SETTLE_BAND + np.exp(-window / tau)) * 1e6
            self.assertAlmostEqual(figures["settling_us"], expected, delta=0.003)

    def test_negative_step(self):
        walk = [-0.2 + 0.04 * k for k in range(6)] + [-0.1]
        figures = self.run_settle(*integrator_waves(walk, 150e-9))
        self.assertLess(figures["step_mv"], 0)
        self.assertAlmostEqual(figures["settling_us"], 150e-9 * np.log(1000) * 1e6, delta=0.005)

    def test_hold_slope(self):
        walk = [0.2 - 0.06 * k for k in range(6)] + [0.1]
        for slope in (0.98, 1.005):
            figures = self.run_settle(*integrator_waves(walk, 50e-9, slope=slope, offset=0.003))
            self.assertAlmostEqual(figures["hold_slope_error_pct"], abs(slope - 1) * 100, delta=0.02)

    def test_residual_ratio_in_both_orders(self):
        walk = [0.2 - 0.06 * k for k in range(6)] + [0.1]
        small = self.run_settle(*integrator_waves(walk, 50e-9, xres=2e-5, nres=1e-4))
        large = self.run_settle(*integrator_waves(walk, 50e-9, xres=1e-4, nres=2e-5))
        self.assertAlmostEqual(small["cds_residual_ratio"], 0.2, places=6)
        self.assertAlmostEqual(large["cds_residual_ratio"], 5.0, places=6)

    def test_swapped_phase_is_refused_or_differs(self):
        walk = [0.2 - 0.04 * k for k in range(6)] + [0.1]
        time, columns = integrator_waves(walk, 100e-9)
        columns[4] = VDD - columns[4]
        try:
            figures = self.run_settle(time, columns)
        except measure.MeasureError:
            return
        self.assertGreater(abs(figures["settling_us"] - 0.69), 0.1)


class BitstreamTest(unittest.TestCase):
    def run_bitstream(self, time, columns):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dc.txt"
            write(path, time, columns)
            return measure.bitstream(*measure.read_wrdata(path, measure.BITSTREAM_COLUMNS))

    def test_known_mean(self):
        # Five ones in eight give a mean of +0.25; the first 32 cycles are all zeros and must be skipped.
        bits = [0] * 32 + [1, 1, 0, 1, 0, 1, 1, 0] * 32
        figures = self.run_bitstream(*bitstream_waves(bits, vin=0.125, vref=0.5))
        self.assertAlmostEqual(figures["bit_mean"], 0.25, places=9)
        self.assertAlmostEqual(figures["input_fs"], 0.25, places=9)
        self.assertAlmostEqual(figures["error_fs"], 0.0, places=9)

    def test_sign_of_the_input(self):
        bits = [1] * 32 + [1, 1, 0, 1, 0, 1, 1, 0] * 32
        figures = self.run_bitstream(*bitstream_waves(bits, vin=-0.125, vref=0.5))
        self.assertAlmostEqual(figures["error_fs"], 0.5, places=9)

    def test_reference_scales_the_input(self):
        bits = [0] * 32 + [1, 0] * 128
        figures = self.run_bitstream(*bitstream_waves(bits, vin=0.125, vref=0.25))
        self.assertAlmostEqual(figures["input_fs"], 0.5, places=9)
        self.assertAlmostEqual(figures["error_fs"], 0.5, places=9)

    def test_short_run_fails(self):
        bits = [1, 0] * 100
        with self.assertRaises(measure.MeasureError):
            self.run_bitstream(*bitstream_waves(bits, vin=0.0))


class InputTest(unittest.TestCase):
    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, ROOT / "benches/measure.py", "settle", "--data", "/nonexistent/settle.txt"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such file", done.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dc.txt"
            path.write_text("0 1 0 1\n" * 5 + "garbled line\n")
            done = subprocess.run([sys.executable, ROOT / "benches/measure.py", "bitstream", "--data", path],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)

    def test_wrong_column_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dc.txt"
            np.savetxt(path, np.ones((20, 6)))
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, measure.BITSTREAM_COLUMNS)


if __name__ == "__main__":
    unittest.main()
