"""Suwara loop: CIFF MOD2 with delaying integrators and a holding-CDS first integrator

Voltages are differential. With b1 = Cs1/Cf1 and b2 = Cs2/Cf2:

    x1(k+1) = x1(k) + b1 (u(k) - v(k) vref)
    x2(k+1) = x2(k) + b2 x1(k)
    y(k)    = u(k) + (2/b1) x1(k) + (1/(b1 b2)) x2(k)
    v(k)    = sign(y(k))

In p1 the holding CDS holds x1(k) less a share of the step that its p2 took, which the adder and Cs2
sample:

    held(k) = hold_slope x1(k) + hold_step (x1(k) - x1(k-1)) + hold_offset

Each OTA leaves an input error g(out) that its DC curve gives. The phases of the first integrator
are written out below in charge terms, for the holding CDS and for a plain integrator.

Near a tie, the sign of y is decided by small terms that the block simulations give: each integrator's
charge gain and injection offset a cycle, OTA2's leak (its curve and the capacitances of its summing
node), and the quantizer's own terms. The adder weighs u, x1 and x2 as drawn (1 : 2/b1 : 1/(b1 b2) =
1 : 8 : 4) only before its input switches open; the latch decides on sump - sumn after they have
opened, which is

    s(k) = adder_u (u(k) + adder_x1 x1(k) + adder_x2 x2(k)) + adder_offset

and v(k) = +1 (dout high) when s(k) is at or above the latch's offset."""

from dataclasses import dataclass

import numpy as np

from model.parameters import Parameters

HOLDING = "holding"
PLAIN = "plain"

# Newton steps for an output that its own OTA error depends on
PASSES = 8


class Curve:
    """Fast scalar lookup of an OTA curve: a fine uniform table, extended along its end slopes."""

    def __init__(self, outputs, inputs, points=4097):
        self.ideal = not len(outputs)
        if self.ideal:
            return
        outputs = np.asarray(outputs, dtype=float)
        inputs = np.asarray(inputs, dtype=float)
        self.low, self.high = outputs[0], outputs[-1]
        grid = np.linspace(self.low, self.high, points)
        self.table = np.interp(grid, outputs, inputs).tolist()
        self.step = (self.high - self.low) / (points - 1)
        self.last = points - 1
        self.low_slope = (inputs[1] - inputs[0]) / (outputs[1] - outputs[0])
        self.high_slope = (inputs[-1] - inputs[-2]) / (outputs[-1] - outputs[-2])

    def slope(self, output):
        if self.ideal:
            return 0.0
        if output <= self.low:
            return self.low_slope
        if output >= self.high:
            return self.high_slope
        index = min(int((output - self.low) / self.step), self.last - 1)
        return (self.table[index + 1] - self.table[index]) / self.step

    def __call__(self, output):
        if self.ideal:
            return 0.0
        if output <= self.low:
            return self.table[0] + self.low_slope * (output - self.low)
        if output >= self.high:
            return self.table[-1] + self.high_slope * (output - self.high)
        where = (output - self.low) / self.step
        index = min(int(where), self.last - 1)
        fraction = where - index
        return self.table[index] + fraction * (self.table[index + 1] - self.table[index])


def settle(base, factor, ota):
    """The output x that satisfies x = base + factor g(x), where g is an OTA's input error.

    g falls as x rises, so x - base - factor g(x) rises with a slope of at least 1 and has one root.
    Newton's method finds it in a few steps; an OTA that clips can stall it at a kink, and bisection
    then takes over."""
    x = base
    for _ in range(PASSES):
        residual = x - base - factor * ota(x)
        if abs(residual) < 1e-12:
            return x
        x -= residual / max(1.0 - factor * ota.slope(x), 1e-3)
    low, high = base - 4.0, base + 4.0
    if (low - base - factor * ota(low)) > 0 or (high - base - factor * ota(high)) < 0:
        raise ValueError(f"no output within 4 V of {base:.3f} V satisfies the OTA curve")
    for _ in range(60):
        middle = (low + high) / 2
        if middle - base - factor * ota(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@dataclass
class Run:
    bits: np.ndarray        # v(k), +1 or -1
    x1: np.ndarray          # first integrator output at the end of each p2
    x1_held: np.ndarray     # first integrator output that the adder and Cs2 sample in p1
    x2: np.ndarray          # second integrator output at the end of each p2
    sum: np.ndarray         # latch input, sump - sumn, as the latch decides


class FirstIntegrator:
    """The first integrator from one p2 to the next: Cf1's charge, in volts on Cf1, and the output."""

    def __init__(self, p: Parameters, mode, out, before=None):
        self.p = p
        self.mode = mode
        self.ota = Curve(p.ota1_out, p.ota1_in)
        self.b1 = p.cs1 / p.cf1
        self.transfer = 1.0 - p.settling_error
        cin = p.ota_input_capacitance
        # Holding CDS: X ends p2 at c (g2 - g1), and Cf1 takes the charge of Cs1 and Ccds at X
        self.c = p.cds_gain
        self.a = (p.cs1 * self.c + cin) / p.cf1
        # Plain integrator: the OTA input stays at g(out) in both phases
        self.plain_new = self.b1 + 1 + cin / p.cf1
        self.plain_old = 1 + cin / p.cf1
        self.out = float(out)
        self.state = self.out
        self.stored = 0.0
        # The output at the p2 before, from which the held output takes the last step
        self.previous = self.out if before is None else float(before)
        # The output at the end of a p2 differs from Cf1's charge by c (g(out) - g(held)) of the held
        # output before it, which the output of the p2 before gives; the step before that one is not
        # known, so its share of the hold is left out (about 6 % of a step moves OTA1's error, and so
        # the start, by microvolts)
        if before is not None and mode == HOLDING:
            held = p.hold_slope * float(before) + p.hold_offset
            self.state = self.out - self.c * (self.ota(self.out) - self.ota(held))

    def hold(self):
        """p1: the output is held at x1(k), less a share of the step that p2 took, and the OTA input
        error is stored on Ccds."""
        if self.mode != HOLDING:
            return self.out
        p = self.p
        held = p.hold_slope * self.out + p.hold_step * (self.out - self.previous) + p.hold_offset
        self.stored = self.ota(held)
        return held

    def dump(self, step):
        """p2: Cs1 moves by step (u(k) - v(k) vref as sampled) and dumps into Cf1 at X."""
        p, ota, a, c = self.p, self.ota, self.a, self.c
        self.previous = self.out
        charge = self.transfer * p.gain1 * self.b1 * step + p.injection1
        if self.mode == HOLDING:
            self.out = settle(self.state + charge - (a + c) * self.stored, a + c, ota)
            self.state = self.state + charge + a * (ota(self.out) - self.stored)
        else:
            self.out = settle(self.out + charge - self.plain_old * ota(self.out), self.plain_new, ota)
        return self.out


class SecondIntegrator:
    """The plain second integrator: its output at the end of each p2.

    The summing node keeps its charge from one p2 to the next, with the OTA input at g(out) at the end
    of each: Cf2 (g - x2) and Cin2 g before, and Cs2 (x1 + g), Csp2 g, Cf2 (g - x2) and Cin2 g after."""

    def __init__(self, p: Parameters, out):
        self.p = p
        self.ota = Curve(p.ota2_out, p.ota2_in)
        self.b2 = p.cs2 / p.cf2
        self.plain_new = 1 + (p.gain2 * p.cs2 + p.csp2 + p.cin2) / p.cf2
        self.plain_old = 1 + p.cin2 / p.cf2
        self.out = float(out)

    def dump(self, sampled):
        """p2: Cs2, which sampled x1 in p1, dumps into Cf2; the OTA's error leaks x2."""
        p, ota = self.p, self.ota
        charge = p.gain2 * self.b2 * sampled + p.injection2
        self.out = settle(self.out + charge - self.plain_old * ota(self.out), self.plain_new, ota)
        return self.out


def simulate(parameters: Parameters, inputs, mode=HOLDING, seed=1, x1_start=0.0, x2_start=0.0, noise=True,
             x1_before=None):
    """Run the loop over the differential inputs u(k), one per clock cycle.

    x1_start and x2_start are the outputs at the end of the p2 before the first cycle, and x1_before
    the first integrator's output at the end of the p2 before that: with it, the holding CDS starts
    with the charge on Cf1 that those two outputs imply; without it, with the charge of x1_start, which
    differs by about a third of a mV for a step of the loop."""
    if mode not in (HOLDING, PLAIN):
        raise ValueError(f"unknown mode {mode}")
    p = parameters
    vref = p.vref

    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    rng = np.random.default_rng(seed)
    spread = p.noise_rms if mode == HOLDING else p.noise_plain_rms
    sampled = inputs + (rng.normal(0.0, spread, count) if noise and spread > 0 else 0.0)

    bits = np.empty(count, dtype=np.int8)
    x1_trace = np.empty(count)
    held_trace = np.empty(count)
    x2_trace = np.empty(count)
    sum_trace = np.empty(count)

    first = FirstIntegrator(p, mode, x1_start, x1_before)
    second = SecondIntegrator(p, x2_start)
    x2 = second.out
    for k in range(count):
        u = inputs[k]

        # p1: the first integrator holds x1(k); the adder samples u(k), x1(k) and x2(k)
        held = first.hold()

        # p1 falls: the latch decides on the adder's sum once the input switches have opened,
        # v(k) = +1 when sump - sumn is at or above the latch's offset
        y = u + p.adder_x1 * held + p.adder_x2 * x2
        latch = p.adder_u * y + p.adder_offset
        v = 1.0 if latch >= p.latch_offset else -1.0

        # p2: the second integrator dumps Cs2, which sampled x1(k) in p1
        x2 = second.dump(held)

        # p2: Cs1 moves from u(k) to the reference and dumps into Cf1 at X
        out1 = first.dump(sampled[k] - v * vref)

        bits[k] = int(v)
        x1_trace[k] = out1
        held_trace[k] = held
        x2_trace[k] = x2
        sum_trace[k] = latch
    return Run(bits, x1_trace, held_trace, x2_trace, sum_trace)


def tone(parameters: Parameters, level_dbfs, tone_bin, count, points):
    """A sine of the given level against full scale (the reference), differential, that holds
    tone_bin whole cycles in every record of points samples."""
    amplitude = parameters.vref * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / points)
