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


def bitstream_waves(bits, vin, vref=0.5, early_value=None, decision=0.0):
    """dout changes decision after p1 falls and holds through p2; the first cycles may differ."""
    time = np.arange(0, len(bits) * PERIOD, 20 * STEP)
    p2 = square(time, PERIOD / 2 + GAP, PERIOD - GAP)
    dout = np.zeros_like(time)
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD + PERIOD / 2 + decision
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

    def test_late_decision_is_read_on_the_falling_edge(self):
        # The latch decides 1 ns before p2 rises, as at a slow corner, so only a read near the end
        # of p2 sees this cycle's bit. A read before p2 rises would see the previous cycle's.
        bits = [0] * 32 + [1] * 256
        time, columns = bitstream_waves(bits, vin=0.25, vref=0.5, decision=GAP - 1e-9)
        figures = self.run_bitstream(time, columns)
        self.assertAlmostEqual(figures["bit_mean"], 1.0, places=9)

        # Check that the case tells the edges apart
        p2_rise = measure.crossings(time, columns[1], VDD / 2, True)[32:288]
        early = measure.at(time, columns[0], p2_rise - 2e-9) > VDD / 2
        self.assertAlmostEqual(np.mean(np.where(early, 1.0, -1.0)), 254 / 256, places=9)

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

    def test_repeated_time_dropped(self):
        print("measure: a time written two or three times is read once; a time that goes back fails")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dc.txt"
            times = [k * 1e-9 for k in range(20)]
            rows = times[:10] + [times[9], times[9]] + times[10:]
            np.savetxt(path, [[t, k, t, 2 * k] for k, t in enumerate(rows)])
            time, waves = measure.read_wrdata(path, ["a", "b"])
            self.assertEqual(len(time), 20)
            self.assertEqual(waves["a"][9], 9.0)
            self.assertEqual(waves["a"][10], 12.0)
            rows = times[:10] + [times[5]] + times[10:]
            np.savetxt(path, [[t, k, t, 2 * k] for k, t in enumerate(rows)])
            with self.assertRaisesRegex(measure.MeasureError, "goes back"):
                measure.read_wrdata(path, ["a", "b"])

    def test_wrong_column_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "dc.txt"
            np.savetxt(path, np.ones((20, 6)))
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, measure.BITSTREAM_COLUMNS)


if __name__ == "__main__":
    unittest.main()


def loop_runs(frequency, gm, ro, co, cl, beta, pole, cm_gain=200.0, cm_pole=2e6):
    """The four injection runs of a loop with known parts.

    The driver has transconductance gm, output resistance ro and capacitance co, and senses the load
    side through beta / (1 + s / pole); the load side is cl. The common-mode loop is a single pole."""
    s = 2j * np.pi * frequency
    yo = 1 / ro + s * co
    yl = s * cl
    h = beta / (1 + s / (2 * np.pi * pole))
    total = yo + gm * h + yl

    # Voltage run: 2 V across the break, differential
    vy = 2 * yo / total
    vx = vy - 2
    error = -h * vy
    voltage = {"outp": vx / 2, "outn": -vx / 2, "ivinjp": 0 * s, "ivinjn": 0 * s,
               "inp": error / 2, "inn": -error / 2}

    # Current run: 2 A into the driver's side, differential
    v = 2 / total
    iy = yl * v
    current = {"outp": v / 2, "outn": -v / 2, "ivinjp": -iy / 2, "ivinjn": iy / 2,
               "inp": -h * v / 2, "inn": h * v / 2}

    # Common-mode loop with an ideal voltage driver: T = cm_gain / (1 + s / cm_pole)
    cm_loop = cm_gain / (1 + s / (2 * np.pi * cm_pole))
    cm_voltage = {"cmc": -cm_loop / (1 + cm_loop)}
    cm_current = {"ivinjc": 0 * s + 1e-30}

    runs = []
    for extra in (voltage, current, cm_voltage, cm_current):
        wave = {name: np.zeros_like(s) for name in measure.STABILITY_COLUMNS}
        wave.update(extra)
        runs.append(wave)
    return runs


def known_loop(frequency, gm, ro, co, cl, beta, pole):
    s = 2j * np.pi * frequency
    return gm * beta / (1 + s / (2 * np.pi * pole)) / (1 / ro + s * (co + cl))


def exact_margin(loop_function):
    """Phase margin read off a dense grid, apart from the measurement's interpolation."""
    frequency = np.logspace(3, 9, 600001)
    loop = loop_function(frequency)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]


def write_ac(path, frequency, wave):
    columns = [frequency]
    for name in measure.STABILITY_COLUMNS:
        columns += [wave[name].real, wave[name].imag]
    np.savetxt(path, np.column_stack(columns))


class StabilityTest(unittest.TestCase):
    frequency = np.logspace(1, 9, 321)
    first = dict(gm=10e-6, ro=10e6, co=0.2e-12, cl=0.8e-12, beta=0.3, pole=3e6)
    second = dict(gm=10e-6, ro=10e6, co=0.2e-12, cl=0.3e-12, beta=0.7, pole=1.5e6)

    def write_phases(self, folder, networks):
        for phase, parts in zip((1, 2), networks):
            for run, wave in enumerate(loop_runs(self.frequency, **parts), start=1):
                write_ac(Path(folder) / f"stability_p{phase}_{run}.txt", self.frequency, wave)

    def expected_margin(self, parts):
        loop = known_loop(self.frequency, **parts)
        return measure.phase_margin(self.frequency, loop)[0]

    def test_gain_is_the_ota_own_not_the_loop(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_phases(folder, [self.first, self.second])
            figures = measure.stability(folder)
        self.assertAlmostEqual(figures["dc_gain_db"], 40.0, delta=0.2)
        self.assertAlmostEqual(figures["loop_gain_p1_db"], 40 + 20 * np.log10(0.3), delta=0.2)

    def test_margin_of_a_known_loop(self):
        # Poles at 15.9 kHz and 3 MHz, crossover near beta gm / (2 pi C) = 0.48 MHz
        margin, crossover = exact_margin(lambda frequency: known_loop(frequency, **self.first))
        self.assertGreater(margin, 80)
        self.assertLess(margin, 86)
        with tempfile.TemporaryDirectory() as folder:
            self.write_phases(folder, [self.first, self.first])
            figures = measure.stability(folder)
        self.assertAlmostEqual(figures["phase_margin_p1_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["crossover_p1_mhz"], crossover / 1e6, delta=0.05 * crossover / 1e6)
        self.assertAlmostEqual(figures["cm_phase_margin_deg"], 180 - np.degrees(np.arctan(200)), delta=1.0)

    def test_worst_phase_in_both_orders(self):
        low = min(self.expected_margin(self.first), self.expected_margin(self.second))
        high = max(self.expected_margin(self.first), self.expected_margin(self.second))
        self.assertGreater(high - low, 10)
        for networks in ([self.first, self.second], [self.second, self.first]):
            with tempfile.TemporaryDirectory() as folder:
                self.write_phases(folder, networks)
                figures = measure.stability(folder)
            self.assertAlmostEqual(figures["phase_margin_deg"], low, delta=1.0)

    def test_leak_below_the_band_leaves_the_margin(self):
        # A leak at the summing node turns the loop gain down below 1 kHz, under unity at 10 Hz
        s = 2j * np.pi * self.frequency
        leak = s / (s + 2 * np.pi * 1e3)
        loop = known_loop(self.frequency, **self.first) * leak
        self.assertLess(abs(loop[0]), 1)
        plain = measure.phase_margin(self.frequency, known_loop(self.frequency, **self.first))
        leaky = measure.phase_margin(self.frequency, loop)
        self.assertAlmostEqual(leaky[0], plain[0], delta=1.0)
        self.assertAlmostEqual(leaky[1], plain[1], delta=0.05 * plain[1])

    def test_worst_of_two_crossings_in_both_orders(self):
        # The gain falls through unity, dips, rises to 2 and falls through unity again
        frequency = self.frequency
        corners = np.log10([frequency[0], 1e5, 2e5, 4e5, 8e5, frequency[-1]])
        levels = np.log10([100, 1.5, 0.5, 2.0, 0.5, 1e-3])
        magnitude = 10 ** np.interp(np.log10(frequency), corners, levels)
        for first, second in ((-120.0, -150.0), (-150.0, -120.0)):
            phase = np.interp(np.log10(frequency), np.log10([frequency[0], 1.2e5, 6e5, frequency[-1]]),
                              [0.0, first, second, second])
            loop = magnitude * np.exp(1j * np.radians(phase))
            margin, _ = measure.phase_margin(frequency, loop)
            self.assertAlmostEqual(margin, 30.0, delta=2.0)

    def test_loop_under_unity_everywhere_fails(self):
        loop = known_loop(self.frequency, **self.first) * 1e-3
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.frequency, loop)

    def test_positive_feedback_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_phases(folder, [dict(self.first, beta=-0.3), self.second])
            with self.assertRaises(measure.MeasureError):
                measure.stability(folder)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_phases(folder, [self.first, self.second])
            (Path(folder) / "stability_p2_4.txt").unlink()
            with self.assertRaises(measure.MeasureError):
                measure.stability(folder)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_phases(folder, [self.first, self.second])
            (Path(folder) / "stability_p1_2.txt").write_text("1 2 3\nnot a number\n")
            with self.assertRaises(measure.MeasureError):
                measure.stability(folder)


class MacromodelTest(unittest.TestCase):
    """The ota1 bench's loop breaks and measurement on a linear OTA with A = 40 dB in a beta = 0.3 loop."""

    def test_gain_of_a_40_db_macromodel(self):
        deck = ROOT / "tests" / "cases" / "ota_macromodel.sp"
        with tempfile.TemporaryDirectory() as folder:
            print("running ngspice on the OTA macromodel", file=sys.stderr)
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            figures = measure.stability(folder)
        self.assertAlmostEqual(figures["dc_gain_db"], 40.0, delta=0.2)
        self.assertAlmostEqual(figures["loop_gain_p1_db"], 40 + 20 * np.log10(0.3), delta=0.3)
        # 20 uS into 5 MOhm and 1.31 pF a side (load, feedback in series, CMFB sense), second pole at 10 MHz
        margin, crossover = exact_margin(
            lambda frequency: known_loop(frequency, gm=20e-6, ro=5e6, co=0, cl=1.31e-12, beta=0.3, pole=10e6))
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["crossover_p1_mhz"], crossover / 1e6, delta=0.03 * crossover / 1e6)


PC_RISE = PERIOD / 2 - GAP + 2e-9
P2_RISE = PERIOD / 2 + GAP
DECIDE = PC_RISE + 1e-9
STORE = PC_RISE + 1.5e-9


def loop_waves(decisions, sums, stored=None, flips=(), drops=(), common=None):
    """A loop run as the dc deck writes it (LOOP_COLUMNS), on a solver's time points: 2 ns steps about
    each edge, 40 ns elsewhere. pc falls and p2 rises within one time step. The StrongARM decides 1 ns
    after pc rises (set or reset high until pc falls, neither for a decision of 0), and the store takes
    stored (default: the decisions) 0.5 ns later; dout follows the store. In a cycle of flips the store
    turns over in the step that carries pc's fall and p2's rise; in a cycle of drops it turns over for
    200 ns in the middle of p2 and comes back."""
    count = len(decisions)
    stored = decisions if stored is None else stored
    common = np.full(count, 0.6) if common is None else common
    edges = np.add.outer(np.arange(count) * PERIOD, [GAP, PERIOD / 2 - GAP, PC_RISE, P2_RISE, PERIOD - GAP]).ravel()
    fine = np.add.outer(edges, np.arange(-9e-9, 10e-9, 2e-9)).ravel()
    time = np.unique(np.round(np.concatenate([np.arange(0, count * PERIOD + 100e-9, 40e-9), fine]) * 1e12) / 1e12)
    p2 = square(time, P2_RISE, PERIOD - GAP)
    pc = square(time, PC_RISE, P2_RISE)
    setting, resetting, store, total, level = (np.zeros_like(time) for _ in range(5))
    pc_falls = measure.crossing_index(pc, VDD / 2, False)
    for cycle in range(count):
        base = cycle * PERIOD
        total[time >= base], level[time >= base] = sums[cycle], common[cycle]
        latched = (time >= base + DECIDE) & (time < base + P2_RISE)
        setting[latched] = VDD * (decisions[cycle] > 0)
        resetting[latched] = VDD * (decisions[cycle] < 0)
        store[time >= base + STORE] = VDD * stored[cycle]
        if cycle in flips:
            store[np.arange(len(time)) > pc_falls[cycle]] = -VDD * stored[cycle]
        if cycle in drops:
            middle = base + P2_RISE + 900e-9
            store[(time >= middle) & (time < middle + 200e-9)] = -VDD * stored[cycle]
    dout = np.where(store > 0, VDD, 0.0)
    states = np.zeros_like(time)
    return time, [dout, p2, pc, setting, resetting, store, total, level, states, states,
                  np.full_like(time, 0.125), np.full_like(time, 0.5)]


def loop_table(*args, **kwargs):
    time, columns = loop_waves(*args, **kwargs)
    return measure.cycle_table(time, dict(zip(measure.LOOP_COLUMNS, columns)))


# 20 cycles whose sums set the decisions, and those decisions
SUMS = 1e-3 * np.array([120, -80, 35, -156, 240, 15, -22, -300, 60, -5, 90, -44, 12, 156, -70, 33, -18, 210, -95, 48])
BITS = np.where(SUMS > 0, 1, -1)


class DecisionsTest(unittest.TestCase):
    def test_clean_stream(self):
        table = loop_table(BITS, SUMS)
        self.assertEqual(list(table["index"]), list(range(20)))
        self.assertEqual(list(table["bit"]), list(BITS))
        self.assertEqual(list(table["decision"]), list(BITS))
        np.testing.assert_allclose(table["sum"], SUMS)
        figures = measure.decisions(table, 1e-3)
        self.assertEqual(figures["wrong_decisions"], 0)
        self.assertEqual(figures["near_ties"], 0)
        self.assertEqual(figures["cycles_checked"], 20)
        self.assertAlmostEqual(figures["least_margin_mv"], 5.0, places=6)
        self.assertEqual(measure.decisions(table, 1e-3, first=12)["cycles_checked"], 8)

    def test_flip_in_the_step_of_pc_fall_and_p2_rise(self):
        time, columns = loop_waves(BITS, SUMS, flips=(6,))
        after = measure.crossing_index(columns[2], VDD / 2, False)[6] + 1
        self.assertGreater(columns[2][after - 1], VDD / 2)
        self.assertLess(columns[2][after], VDD / 2)
        self.assertLess(columns[1][after - 1], VDD / 2)
        self.assertGreater(columns[1][after], VDD / 2)
        table = measure.cycle_table(time, dict(zip(measure.LOOP_COLUMNS, columns)))
        self.assertEqual(table["decision"][6], -1)
        self.assertEqual(table["bit"][6], 1)
        figures = measure.decisions(table, 1e-3)
        self.assertEqual(figures["wrong_decisions"], 1)
        self.assertEqual(figures["hold_failures"], 1)
        self.assertEqual(measure.wrong_cycles(table, 1e-3), [6])

    def test_flip_inside_a_near_tie(self):
        sums = SUMS.copy()
        sums[9] = -0.4e-3
        table = loop_table(BITS, sums, flips=(9,))
        figures = measure.decisions(table, 1e-3)
        self.assertEqual(figures["near_ties"], 1)
        self.assertEqual(figures["wrong_decisions"], 1)
        self.assertEqual(measure.wrong_cycles(table, 1e-3), [9])

    def test_store_dropping_in_p2_and_recovering(self):
        table = loop_table(BITS, SUMS, drops=(4,))
        self.assertEqual(list(table["bit"]), list(BITS))
        self.assertEqual(measure.wrong_cycles(table, 1e-3), [4])

    def test_near_tie_decided_against_its_sum(self):
        sums, bits = SUMS.copy(), BITS.copy()
        sums[3], bits[3] = 0.4e-3, -1
        figures = measure.decisions(loop_table(bits, sums), 1e-3)
        self.assertEqual(figures["wrong_decisions"], 0)
        self.assertEqual(figures["near_ties"], 1)
        self.assertEqual(figures["near_ties_against_sum"], 1)
        self.assertEqual(figures["near_ties_with_sum"], 0)
        self.assertAlmostEqual(figures["threshold_mv"], 1.0)

        # Beyond the threshold it is a wrong decision
        figures = measure.decisions(loop_table(bits, sums), 0.2e-3)
        self.assertEqual(figures["sign_failures"], 1)
        sums[3] = 0.156
        self.assertEqual(measure.wrong_cycles(loop_table(bits, sums), 1e-3), [3])

    def test_sign_convention(self):
        table = loop_table(BITS, SUMS)
        self.assertEqual(measure.decisions(dict(table, sum=-table["sum"]), 1e-3)["sign_failures"], 20)
        # set and reset swapped: the latch's decision is then the other way from the store in every cycle
        time, columns = loop_waves(BITS, SUMS)
        columns[3], columns[4] = columns[4], columns[3]
        swapped = measure.cycle_table(time, dict(zip(measure.LOOP_COLUMNS, columns)))
        self.assertEqual(measure.decisions(swapped, 1e-3)["hold_failures"], 20)

    def test_store_that_never_takes_the_decision(self):
        stored = BITS.copy()
        stored[11] = -stored[11]
        table = loop_table(BITS, SUMS, stored=stored)
        self.assertEqual(measure.wrong_cycles(table, 1e-3), [11])

    def test_start_cycles(self):
        # The first cycles of a run, with the adder's common mode still near 0 V
        sums, bits = SUMS.copy(), BITS.copy()
        sums[1], bits[1] = 0.094, -1
        common = np.full(20, 0.45)
        common[:3] = 0.05
        common[10] = 0.39
        table = loop_table(bits, sums, common=common)
        figures = measure.decisions(table, 1e-3, sign_from=3)
        self.assertEqual(figures["wrong_decisions"], 0)
        self.assertEqual(figures["start_cycles"], 3)
        self.assertAlmostEqual(figures["least_common_v"], 0.39)
        self.assertEqual(measure.decisions(table, 1e-3)["wrong_decisions"], 1)

        # A flip is wrong in a start cycle too; a latch that never decides there is not
        table = loop_table(bits, sums, flips=(2,), common=common)
        self.assertEqual(measure.wrong_cycles(table, 1e-3, sign_from=3), [2])
        decisions = bits.copy()
        decisions[0] = decisions[12] = 0
        table = loop_table(decisions, sums, stored=bits, common=common)
        self.assertEqual(measure.wrong_cycles(table, 1e-3, sign_from=3), [12])

    def test_latch_that_never_decides(self):
        figures = measure.decisions(loop_table(np.zeros(20, dtype=int), SUMS, stored=BITS), 1e-3)
        self.assertEqual(figures["undecided"], 20)
        self.assertEqual(figures["wrong_decisions"], 20)

    def test_missing_pc_rise_in_a_cycle(self):
        time, columns = loop_waves(BITS, SUMS)
        columns[2][(time > 5 * PERIOD) & (time < 6 * PERIOD)] = 0
        table = measure.cycle_table(time, dict(zip(measure.LOOP_COLUMNS, columns)))
        self.assertNotIn(5, list(table["index"]))
        self.assertEqual(len(table["index"]), 19)

    def run_cli(self, *words):
        return subprocess.run([sys.executable, ROOT / "benches/measure.py", *map(str, words)], capture_output=True, text=True)

    def test_loop_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "loop.txt"
            time, columns = loop_waves(BITS, SUMS, flips=(7,))
            write(path, time, columns)
            done = self.run_cli("decisions", "--data", path, "--threshold-mv", 1)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("wrong_decisions = 1\n", done.stdout)
            self.assertIn("cycles_checked = 20\n", done.stdout)
            self.assertIn("wrong decisions in cycles 7\n", done.stdout)

            write(path, time, columns[:-1])
            done = self.run_cli("decisions", "--data", path, "--threshold-mv", 1)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("columns", done.stderr)

            write(path, time, columns)
            with open(path, "a") as file:
                file.write("0 1 0 1 garbled\n")
            done = self.run_cli("decisions", "--data", path, "--threshold-mv", 1)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("measure:", done.stderr)


