"""Model tests"""

import json
import math
from fractions import Fraction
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

# Parameters that decide a near-tie, from the block simulations
TIE_FIELDS = ["gain1", "injection1", "gain2", "injection2", "cin2", "csp2",
              "adder_u", "adder_x1", "adder_x2", "adder_offset", "latch_offset"]

# Case of the near-tie test, written by tools/near_tie_case.py from the tt dc runs and tt block parameters
NEAR_TIES_TT = Path(__file__).resolve().parent / "cases" / "near_ties_tt.json"
# The same case from tt dc runs with the step grid over the latch's clock (doc/notes on the step control of
# the long runs), in which the dc bench found no wrong decision; they were run before the wire loads on the
# clock generator's n1b and n2 and on the dc bench's doutb were added, so the case is a record of those runs
NEAR_TIES_TT_GRID = Path(__file__).resolve().parent / "cases" / "near_ties_tt_grid.json"
# A near-tie is a cycle whose latch input in the transistor run (sump - sumn as pc rises) is within the
# dc bench's near-tie threshold of 2 mV, or whose ideal y = u + 8 x1 + 4 x2, from the transistors' x1 and
# x2 at the end of the p2 before, is within 12 mV, which is about 2 mV at the latch input (0.17 V/V)
NEAR_TIE_SUM = 2e-3
NEAR_TIE_Y = 12e-3


def case_parameters(case, name):
    """The block parameters that a recorded near-tie case holds. The cases were written before the model
    took the share of the last step out of the held output, and their hold_slope and hold_offset come from
    the walk alone, so the step's share (hold_step) is zero for them, as in the model that they record."""
    return parameters.from_table({"hold_step": 0.0, **case["parameters"]}, name)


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


TCLK = 3.90625e-6


def write_wrdata(path, time, columns):
    """An ngspice wrdata file: a time column before every vector."""
    table = np.empty((len(time), 2 * len(columns)))
    for index, column in enumerate(columns):
        table[:, 2 * index] = time
        table[:, 2 * index + 1] = column
    np.savetxt(path, table)


def phased_run(path, names, values, held=None, gap=20e-9, early=10e-9):
    """A synthetic run of bench phases p1e, p2 and p2e, one cycle a row of values, each of which holds
    from the middle of its cycle's p2 to the middle of the next p1, where the row of held takes over if
    given; columns names, then p1e, p2, p2e."""
    held = values if held is None else held
    edges = []
    for cycle in range(len(values)):
        start = cycle * TCLK
        edges += [start + gap, start + TCLK / 4, start + TCLK / 2 - gap - early, start + TCLK / 2 + gap,
                  start + 3 * TCLK / 4, start + TCLK - gap - early, start + TCLK - gap]
    time = np.unique(np.concatenate([[0.0], np.array(edges) - 0.5e-9, np.array(edges) + 0.5e-9, [len(values) * TCLK]]))
    where = np.floor(time / TCLK).astype(int)
    phase = time - where * TCLK
    p1e = np.where((phase > gap) & (phase < TCLK / 2 - gap - early), 1.2, 0.0)
    p2 = np.where((phase > TCLK / 2 + gap) & (phase < TCLK - gap), 1.2, 0.0)
    p2e = np.where((phase > TCLK / 2 + gap) & (phase < TCLK - gap - early), 1.2, 0.0)
    last = len(values) - 1
    in_p2 = np.asarray(values, dtype=float)[np.clip(where, 0, last)]
    in_p1 = np.asarray(held, dtype=float)[np.clip(where, 0, last)]
    before = np.asarray(values, dtype=float)[np.clip(where - 1, 0, last)]
    table = np.where((phase > 3 * TCLK / 4)[:, None], in_p2, np.where((phase > TCLK / 4)[:, None], in_p1, before))
    write_wrdata(path, time, [table[:, index] for index in range(len(names))] + [p1e, p2, p2e])


def exact_loop(u, count):
    """Bits of the ideal loop in exact arithmetic from x1 = x2 = 0, ties to +1, and the cycles of ties."""
    u = Fraction(u)
    x1 = x2 = Fraction(0)
    bits, ties = [], []
    for cycle in range(count):
        y = u + 8 * x1 + 4 * x2
        ties += [cycle] if y == 0 else []
        v = 1 if y >= 0 else -1
        bits.append(v)
        x2 += x1
        x1 += Fraction(1, 4) * (u - v * Fraction(1, 2))
    return np.array(bits), ties


def quantizer_run(path, inputs, decisions):
    """A synthetic run of the quantizer deck: in each cycle the latch input holds from the middle of p1,
    pc rises 5 ns after p1 falls and falls as p2 rises 15 ns later, and the store takes the decision."""
    points, rows = [], []
    store = -1.2
    for cycle, (total, decided) in enumerate(zip(inputs, decisions)):
        start = 1e-6 + cycle * TCLK
        rise, fall, end = start + TCLK / 2 + 5e-9, start + TCLK / 2 + 20e-9, start + TCLK
        for when, pc, p2, value, held in ((start + TCLK / 4, 0, 0, total, store), (rise - 0.5e-9, 0, 0, total, store),
                                          (rise + 0.5e-9, 1.2, 0, total, store), (rise + 2e-9, 1.2, 0, total, 1.2 * decided),
                                          (fall - 0.5e-9, 1.2, 0, total, 1.2 * decided), (fall + 0.5e-9, 0, 1.2, 0, 1.2 * decided),
                                          (end - 1e-9, 0, 1.2, 0, 1.2 * decided), (end, 0, 0, 0, 1.2 * decided)):
            points.append(when)
            rows.append((value, held, pc, p2))
        store = 1.2 * decided
    rows = np.array(rows)
    write_wrdata(path, np.array(points), [rows[:, index] for index in range(4)])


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

    def test_exact_ties_go_to_plus_one(self):
        print("model: the ideal loop at +0.25 FS meets 18 exact ties in 288 cycles and takes +1 at each")
        bits, ties = exact_loop(Fraction(1, 8), 288)
        self.assertEqual(len(ties), 18)
        run = loop.simulate(Parameters(), np.full(288, 0.125), noise=False)
        np.testing.assert_array_equal(run.bits, bits)

    def test_latch_and_adder_offsets_move_the_ties(self):
        print("model: a latch offset above zero sends the exact ties to -1, an adder offset above zero keeps them at +1")
        bits, ties = exact_loop(Fraction(1, 8), 32)
        latch = loop.simulate(Parameters(latch_offset=1e-6), np.full(32, 0.125), noise=False)
        self.assertEqual(latch.bits[ties[0]], -1)
        np.testing.assert_array_equal(latch.bits[:ties[0]], bits[:ties[0]])
        adder = loop.simulate(Parameters(adder_offset=1e-6), np.full(32, 0.125), noise=False)
        np.testing.assert_array_equal(adder.bits, bits)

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

    def test_hold_takes_a_share_of_the_step(self):
        print("model: the held output leaves out hold_step of the step that p2 took")
        found = Parameters(hold_slope=0.99, hold_step=-0.06, hold_offset=1e-4)
        first = loop.FirstIntegrator(found, loop.HOLDING, 0.1, before=0.02)
        self.assertAlmostEqual(first.hold(), 0.99 * 0.1 - 0.06 * 0.08 + 1e-4, places=12)
        out = first.dump(-0.5)
        self.assertAlmostEqual(first.hold(), 0.99 * out - 0.06 * (out - 0.1) + 1e-4, places=12)
        # A plain integrator has no hold
        plain = loop.FirstIntegrator(found, loop.PLAIN, 0.1, before=0.02)
        self.assertEqual(plain.hold(), 0.1)

    def test_restart_from_two_outputs(self):
        print("model: restarted from x1 and x2 and the x1 before, the holding CDS goes on as it was")
        found = nonlinear_ota(3)
        inputs = loop.tone(found, -6, TONE_BIN, 200, POINTS)
        whole = loop.simulate(found, inputs, noise=False)
        again = loop.simulate(found, inputs[100:], noise=False, x1_start=whole.x1[99], x2_start=whole.x2[99],
                              x1_before=whole.x1[98])
        np.testing.assert_array_equal(again.bits, whole.bits[100:])
        np.testing.assert_allclose(again.x1, whole.x1[100:], atol=1e-12)
        bare = loop.simulate(found, inputs[100:], noise=False, x1_start=whole.x1[99], x2_start=whole.x2[99])
        self.assertGreater(abs(bare.x1[0] - whole.x1[100]), 1e-5)

    def test_noise_lowers_sndr(self):
        print("model: 30 uV of in-band noise against a -6 dBFS tone")
        found = Parameters(noise_rms=30e-6 * math.sqrt(128), noise_plain_rms=15e-6 * math.sqrt(128))
        expected = 20 * math.log10(0.25 / math.sqrt(2) / 30e-6)
        self.assertAlmostEqual(ideal_sndr(found=found), expected, delta=1.5)
        self.assertAlmostEqual(ideal_sndr(found=found, mode=loop.PLAIN), expected + 6, delta=1.5)


class NearTies(unittest.TestCase):
    """The model, started from the transistors' x1 and x2 at the end of cycle 31 (and x1 at the end of
    cycle 30, which sets the holding CDS's charge) with the tt block parameters, breaks the near-ties of
    the 64 cycles after it as the transistors do, at +0.25 and -0.25 FS. A near-tie counts only where the
    model is still on the transistors' bitstream, so a model that has left it before misses the near-ties
    after. The case is written by tools/near_tie_case.py."""

    @classmethod
    def setUpClass(cls):
        cls.case = json.loads(NEAR_TIES_TT.read_text())
        cls.found = case_parameters(cls.case, NEAR_TIES_TT.name)

    def near_ties(self, dcin):
        run = next(run for run in self.case["runs"] if abs(run["dcin"] - dcin) < 1e-3)
        u, bits = run["u"], np.array(run["bit"])
        model = loop.simulate(self.found, np.full(len(bits), u), noise=False, x1_start=run["x1_start"],
                              x2_start=run["x2_start"], x1_before=run["x1_before"])
        # x1 and x2 at the end of the p2 before each cycle, which the adder samples in its p1
        x1_last = np.concatenate([[run["x1_start"]], run["x1"][:-1]])
        x2_last = np.concatenate([[run["x2_start"]], run["x2"][:-1]])
        ideal = u + 8 * x1_last + 4 * x2_last
        ties = (np.abs(run["sum"]) <= NEAR_TIE_SUM) | (np.abs(ideal) <= NEAR_TIE_Y)
        model_x2_last = np.concatenate([[run["x2_start"]], model.x2[:-1]])
        f = self.found
        latch = f.adder_u * (u + f.adder_x1 * model.x1_held + f.adder_x2 * model_x2_last) + f.adder_offset - f.latch_offset
        differ = np.nonzero(model.bits != bits)[0]
        first = int(differ[0]) if len(differ) else len(bits)
        lines = [f"cycle {run['cycle'][k]}: transistors {bits[k]:+d} (latch input {run['sum'][k] * 1e3:+.3f} mV, "
                 f"ideal y {ideal[k] * 1e3:+.1f} mV), model {model.bits[k]:+d} (latch input {latch[k] * 1e3:+.3f} mV)"
                 for k in np.nonzero(ties)[0]]
        left = f"the model leaves the transistors' bitstream in cycle {run['cycle'][first]}" if first < len(bits) else \
            "the model keeps the transistors' bitstream throughout"
        print(f"model: near-ties at {dcin:+g} FS, {left}\n  " + "\n  ".join(lines))
        rows = np.nonzero(ties)[0]
        return [run["cycle"][k] for k in rows], [run["cycle"][k] for k in rows if k >= first], left

    def check(self, dcin):
        ties, missed, left = self.near_ties(dcin)
        self.assertTrue(ties, f"no near-tie in the case at {dcin:+g} FS")
        self.assertEqual(missed, [], f"near-ties not broken as the transistors break them at {dcin:+g} FS ({left})")

    # Listed miss: the case's runs are the tt dc runs with the dc deck's options (reltol 1e-3, 40 ns maximum
    # step), in which the dc bench's hold check finds 24 and 38 wrong decisions in 288 cycles, so their bits
    # are not all the circuit's. At +0.25 FS, in cycle 38, the transistors' latch input is +6.1 mV and they
    # decide +1, while from their own x1 and x2 the ideal y is -4.5 mV; the model has -0.80 mV there, decides
    # -1 and leaves their bitstream.
    @unittest.expectedFailure
    def test_plus_quarter(self):
        self.check(0.25)

    # Listed miss: at -0.25 FS the model leaves the transistors' bitstream in cycle 33, one of the cycles in
    # which the transistors' store lost the latch's decision (a hold failure of the dc bench's check), and
    # no cycle of the case comes within the test's near-tie bounds.
    @unittest.expectedFailure
    def test_minus_quarter(self):
        self.check(-0.25)


class NearTiesGrid(NearTies):
    """The near-tie test on the case of the tt dc runs with the step grid, both inputs listed misses as
    in the parent class, whose test methods it takes.

    At +0.25 FS the model leaves the transistors' bitstream in cycle 41, before any near-tie, and misses
    the near-tie of cycle 45, where the transistors' latch input is -0.96 mV although the ideal y of their
    own x1 and x2 is +60 mV (about +10 mV at the latch input). The deck's adder sums are several mV off a
    fine-step reference (doc/notes on the step control of the long runs), which the model does not carry.
    At -0.25 FS the model leaves the transistors' bitstream in cycle 46 and misses the near-ties of cycles
    67 and 69 after it."""

    @classmethod
    def setUpClass(cls):
        cls.case = json.loads(NEAR_TIES_TT_GRID.read_text())
        cls.found = case_parameters(cls.case, NEAR_TIES_TT_GRID.name)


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

    def test_offset_is_not_noise(self):
        print("spectrum: a DC offset of -74 dB against the tone leaves the SNDR alone and is read as the offset")
        rng = np.random.default_rng(3)
        amplitude, sigma, offset = 0.25, 1e-3, 70e-6
        tone = amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(POINTS) / POINTS) + rng.normal(0, sigma, POINTS)
        alone = spectrum.sndr_db(tone, TONE_BIN)
        self.assertAlmostEqual(spectrum.sndr_db(tone + offset, TONE_BIN), alone, delta=0.01)
        self.assertAlmostEqual(spectrum.dc_offset(tone + offset) - spectrum.dc_offset(tone), offset, delta=1e-9)
        self.assertAlmostEqual(spectrum.dc_offset(tone - offset) - spectrum.dc_offset(tone), -offset, delta=1e-9)
        # Noise just above the DC window still counts: a second tone at bin 4, 60 dB under the first
        second = 0.25e-3 * np.sin(2 * np.pi * 4 * np.arange(POINTS) / POINTS)
        self.assertLess(spectrum.sndr_db(tone + second, TONE_BIN), alone - 3)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr_db(tone, 2)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.dc_offset([])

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

    def test_tie_fields_missing_or_garbled(self):
        print("model: every near-tie parameter, missing, not a number or out of range, fails to load")
        for name in TIE_FIELDS:
            for garble in (None, "1e-3", float("nan"), float("inf")):
                data = asdict(Parameters())
                if garble is None:
                    del data[name]
                else:
                    data[name] = garble
                with self.subTest(name=name, garble=garble), self.assertRaises(parameters.ParameterError):
                    parameters.load(self.write(json.dumps(data)))
        for name, value in (("gain1", 0.0), ("gain2", 3.0), ("cin2", -1e-15), ("csp2", 1e-9), ("adder_u", 0.0),
                            ("adder_x1", -8.0), ("adder_x2", 0.0), ("injection1", 0.5), ("injection2", -0.5),
                            ("adder_offset", 0.2), ("latch_offset", -0.2)):
            data = asdict(Parameters())
            data[name] = value
            with self.subTest(name=name, value=value), self.assertRaises(parameters.ParameterError):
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

    def test_charge_terms(self):
        print("extract: charge gain and offset a cycle apart from the start's error")
        steps = np.tile([-0.125, 0.125], 6)
        residual = 3e-4 + 0.002 * np.cumsum(steps) - 2e-6 * np.arange(1, 13)
        gain, offset, spread = extract.charge_terms(residual, steps)
        self.assertAlmostEqual(gain, 1.002, places=9)
        self.assertAlmostEqual(offset, -2e-6, places=12)
        self.assertLess(spread, 1e-12)
        with self.assertRaises(extract.MeasureError):
            extract.charge_terms(residual, np.full(12, -0.125))

    def test_first_charge(self):
        print("extract: the first integrator's charge gain and injection from its run about one level")
        truth = Parameters(gain1=0.998, injection1=-3e-6)
        first = loop.FirstIntegrator(truth, loop.HOLDING, 0.0)
        outputs = [first.out]
        for bit in extract.CHARGE1_BITS[1:]:
            first.hold()
            outputs.append(first.dump(-bit * truth.vref))
        path = Path(tempfile.mkdtemp()) / "charge.txt"
        phased_run(path, ["x1"], [[value] for value in outputs])
        found = extract.first_charge(path, Parameters())
        self.assertAlmostEqual(found["gain1"], 0.998, places=6)
        self.assertAlmostEqual(found["injection1"], -3e-6, places=9)

    def test_hold_terms(self):
        print("extract: the hold's slope, share of the last step and offset from the walk and the charge run")
        slope, step, offset = 0.996, -0.06, 0.2e-3

        def held(outputs):
            outputs = np.asarray(outputs)
            last = np.concatenate([[outputs[0]], outputs[:-1]])
            values = slope * outputs + step * (outputs - last) + offset
            # the held output of p1 k is that of the output at the end of p2 k - 1
            return np.concatenate([[values[0]], values[:-1]])

        folder = Path(tempfile.mkdtemp())
        walk = 0.3 - 0.025 * np.arange(34)
        phased_run(folder / "walk.txt", ["x1", "xres", "nres"], [[x, 0, 0] for x in walk], [[x, 0, 0] for x in held(walk)])
        charge = 0.05 + 0.0625 * np.array(extract.CHARGE1_BITS + [1])
        phased_run(folder / "charge.txt", ["x1"], [[x] for x in charge], [[x] for x in held(charge)])
        found = extract.hold_terms(folder / "walk.txt", folder / "charge.txt")
        self.assertAlmostEqual(found["hold_slope"], slope, places=6)
        self.assertAlmostEqual(found["hold_step"], step, places=6)
        self.assertAlmostEqual(found["hold_offset"], offset, places=9)
        # The walk alone, in the place of both, can't tell the step's share from the offset
        with self.assertRaises(extract.MeasureError):
            extract.hold_terms(folder / "walk.txt", folder / "walk.txt")
        with self.assertRaises(extract.MeasureError):
            extract.hold_terms(folder / "walk.txt", folder / "none.txt")

    def test_second_charge(self):
        print("extract: the second integrator's charge gain, injection and summing-node capacitances from its walk")
        cf2, cs2, cin2, csp2, gain2, injection2 = 0.25e-12, 0.25e-12, 0.12e-12, 0.012e-12, 0.999, 2e-6
        new, old = 1 + (gain2 * cs2 + csp2 + cin2) / cf2, 1 + cin2 / cf2
        # The OTA's gain is 300 at the end of p2 and 330 at the end of p1, so N moves between the phases
        x2, error, x2_p1, error_p1 = [0.3], [-0.3 / 300], [0.3], [-0.3 / 330]
        for sampled in extract.WALK2_X1[1:]:
            x2_p1.append((x2[-1] - old * error[-1]) / (1 + old / 330))
            error_p1.append(-x2_p1[-1] / 330)
            x2.append((x2[-1] + gain2 * sampled + injection2 - old * error[-1]) / (1 + new / 300))
            error.append(-x2[-1] / 300)
        path = Path(tempfile.mkdtemp()) / "walk2.txt"
        phased_run(path, ["x2", "nres"], list(zip(x2, error)), list(zip(x2_p1, error_p1)))
        found = extract.second_charge(path, Parameters())
        self.assertAlmostEqual(found["gain2"], gain2, places=6)
        self.assertAlmostEqual(found["injection2"], injection2, places=9)
        self.assertAlmostEqual(found["cin2"], cin2, delta=1e-16)
        self.assertAlmostEqual(found["csp2"], csp2, delta=1e-16)

    def test_quantizer_terms(self):
        print("extract: the latch input's weights and offset, and the latch's offset, from the quantizer's cases")
        cases = np.array(extract.QUANTIZER_CASES)
        inputs = 0.17 * (cases[:, 0] + 8.3 * cases[:, 1] + 4.1 * cases[:, 2]) + 2e-6
        folder = Path(tempfile.mkdtemp())
        # A latch that turns to +1 at 0.05 mV: sump above sumn by that much gives v = +1
        quantizer_run(folder / "q.txt", np.concatenate([[0.01], inputs]), np.concatenate([[1], np.where(inputs >= 5e-5, 1, -1)]))
        found = extract.quantizer(folder / "q.txt")
        self.assertAlmostEqual(found["adder_u"], 0.17, places=6)
        self.assertAlmostEqual(found["adder_x1"], 8.3, places=4)
        self.assertAlmostEqual(found["adder_x2"], 4.1, places=4)
        self.assertAlmostEqual(found["adder_offset"], 2e-6, places=9)
        self.assertGreater(found["latch_offset"], 2e-6)
        self.assertLess(found["latch_offset"], 0.17 * 8.3 * 0.15e-3)
        # A decision against a latch input of 8 mV is an error of the run
        decisions = np.where(inputs >= 5e-5, 1, -1)
        decisions[2] = -decisions[2]
        quantizer_run(folder / "q.txt", inputs, decisions)
        with self.assertRaises(extract.MeasureError):
            extract.quantizer(folder / "q.txt")

    def test_short_curve(self):
        with self.assertRaises(extract.MeasureError):
            extract.ota_curve([0.0, 0.01, 0.02], [0.0, -1e-4, -2e-4])


if __name__ == "__main__":
    unittest.main()
