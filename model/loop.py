"""Suwara loop: CIFF MOD2 with delaying integrators and a holding-CDS first integrator

Voltages are differential. With b1 = Cs1/Cf1 and b2 = Cs2/Cf2:

    x1(k+1) = x1(k) + b1 (u(k) - v(k) vref)
    x2(k+1) = x2(k) + b2 x1(k)
    y(k)    = u(k) + (2/b1) x1(k) + (1/(b1 b2)) x2(k)
    v(k)    = sign(y(k))

Each OTA leaves an input error g(out) that its DC curve gives. The phases of the first integrator
are written out below in charge terms, for the holding CDS and for a plain integrator."""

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


def simulate(parameters: Parameters, inputs, mode=HOLDING, seed=1, x1_start=0.0, x2_start=0.0, noise=True):
    """Run the loop over the differential inputs u(k), one per clock cycle."""
    if mode not in (HOLDING, PLAIN):
        raise ValueError(f"unknown mode {mode}")
    p = parameters
    b1 = p.cs1 / p.cf1
    b2 = p.cs2 / p.cf2
    weight1 = 2 / b1
    weight2 = 1 / (b1 * b2)
    vref = p.vref
    cin = p.ota_input_capacitance
    ota1 = Curve(p.ota1_out, p.ota1_in)
    ota2 = Curve(p.ota2_out, p.ota2_in)
    transfer = 1.0 - p.settling_error

    # Holding CDS: X ends p2 at c (g2 - g1), and Cf1 takes the charge of Cs1 and Ccds at X
    c = p.cds_gain
    a = (p.cs1 * c + cin) / p.cf1
    # Plain integrators: the OTA input stays at g(out) in both phases
    plain1_new = b1 + 1 + cin / p.cf1
    plain1_old = 1 + cin / p.cf1
    plain2_new = b2 + 1 + cin / p.cf2
    plain2_old = 1 + cin / p.cf2

    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    rng = np.random.default_rng(seed)
    spread = p.noise_rms if mode == HOLDING else p.noise_plain_rms
    sampled = inputs + (rng.normal(0.0, spread, count) if noise and spread > 0 else 0.0)

    bits = np.empty(count, dtype=np.int8)
    x1_trace = np.empty(count)
    held_trace = np.empty(count)
    x2_trace = np.empty(count)

    out1 = float(x1_start)
    state1 = out1
    x2 = float(x2_start)
    for k in range(count):
        u = inputs[k]

        # p1: the output is held at x1(k) and the OTA input error is stored on Ccds
        if mode == HOLDING:
            held = p.hold_slope * out1 + p.hold_offset
            stored = ota1(held)
        else:
            held = out1

        # p1 falls: the adder's sum decides v(k)
        y = u + weight1 * held + weight2 * x2
        v = 1.0 if y >= 0 else -1.0

        # p2: the second integrator dumps Cs2, which sampled x1(k) in p1
        x2 = settle(x2 + b2 * held - plain2_old * ota2(x2), plain2_new, ota2)

        # p2: Cs1 moves from u(k) to the reference and dumps into Cf1 at X
        charge = transfer * b1 * (sampled[k] - v * vref)
        if mode == HOLDING:
            out1 = settle(state1 + charge - (a + c) * stored, a + c, ota1)
            state1 = state1 + charge + a * (ota1(out1) - stored)
        else:
            out1 = settle(out1 + charge - plain1_old * ota1(out1), plain1_new, ota1)

        bits[k] = int(v)
        x1_trace[k] = out1
        held_trace[k] = held
        x2_trace[k] = x2
    return Run(bits, x1_trace, held_trace, x2_trace)


def tone(parameters: Parameters, level_dbfs, tone_bin, count, points):
    """A sine of the given level against full scale (the reference), differential, that holds
    tone_bin whole cycles in every record of points samples."""
    amplitude = parameters.vref * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / points)
