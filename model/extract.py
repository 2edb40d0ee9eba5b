"""Model parameters from the block simulations' data"""

import math
from pathlib import Path

import numpy as np

from benches import measure
from model import loop
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# Cycles of each walk that the curves use, after the bias and CMFB have settled
WALK1 = slice(5, 31)
WALK2 = slice(7, 30)

# What the charge decks drive, as model/decks/integrator1_charge.sp and integrator2_walk.sp set it: the
# first integrator's decisions, by cycle, at u = 0, and the x1 that the second walk's Cs2 samples, by cycle (V)
CHARGE1_BITS = [1, -1] * 16
WALK2_X1 = [0.1] * 6 + [-0.05] * 24 + [0.15] * 4
# Cycles that the charge gain and offset are fitted over: from a start at which the bias and CMFB have
# settled to the run's end, with steps of both signs
CHARGE1 = slice(16, 32)
CHARGE2 = slice(7, 34)

# Cases of model/decks/quantizer_ties.sp, one a cycle: (u, x1, x2), differential (V)
QUANTIZER_CASES = [(-0.05, 0, 0), (0, 0, 0), (0.05, 0, 0), (0, 0, 0),
                   (0, 6.25e-3, 0), (0, -0.15e-3, 0), (0, -6.25e-3, 0), (0, 0.15e-3, 0),
                   (0, 0, 12.5e-3), (0, 0, 0.3e-3), (0, 0, -12.5e-3), (0, 0, -0.3e-3)]
# Latch inputs beyond which a decision against the input's sign is an error of the run, not an offset (V)
LATCH_CLEAR = 1e-3

MeasureError = measure.MeasureError


def phase_ends(time, waves):
    """End of each p2 (its p2e fall) and of the p1 before it (its p1e fall), 1 ns early."""
    level = measure.logic_level([waves["p2"], waves["p2e"], waves["p1e"]])
    p2_rise = measure.crossings(time, waves["p2"], level, True)
    p2e_fall = measure.crossings(time, waves["p2e"], level, False)
    p1e_fall = measure.crossings(time, waves["p1e"], level, False)
    ends2, ends1 = [], []
    for rise in p2_rise:
        after = p2e_fall[p2e_fall > rise]
        before = p1e_fall[p1e_fall < rise]
        if len(after) and len(before):
            ends2.append(after[0] - 1e-9)
            ends1.append(before[-1] - 1e-9)
    if len(ends2) < 3:
        raise MeasureError(f"only {len(ends2)} whole cycles in the run")
    return np.array(ends1), np.array(ends2)


def ota_curve(outputs, inputs):
    """OTA input error against output, sorted, with points closer than 1 mV merged."""
    order = np.argsort(outputs)
    outputs, inputs = np.asarray(outputs)[order], np.asarray(inputs)[order]
    keep = np.concatenate([[True], np.diff(outputs) > 1e-3])
    outputs, inputs = outputs[keep], inputs[keep]
    if len(outputs) < 5 or np.ptp(outputs) < 0.2:
        raise MeasureError(f"the walk spans {np.ptp(outputs) * 1e3:.0f} mV in {len(outputs)} points, too little for a curve")
    return outputs.tolist(), inputs.tolist()


def settling_error(time, x1, start, end, step, band=1e-3):
    """Share of the step left at the end of p2, from the time constant of the last decade of settling."""
    window = (time >= start) & (time <= end)
    times, values = time[window], x1[window]
    error = np.abs(values - values[-1]) / abs(step)
    above_wide = np.nonzero(error > 10 * band)[0]
    above = np.nonzero(error > band)[0]
    if not len(above_wide) or not len(above):
        raise MeasureError("the last step never leaves the 1% band, so it has no settling to read")
    wide, narrow = times[above_wide[-1]], times[above[-1]]
    if narrow <= wide:
        raise MeasureError("the output is inside 0.1% before it is inside 1%")
    tau = (narrow - wide) / math.log(10)
    return band * math.exp(-(times[-1] - narrow) / tau), tau


def integrator1(path):
    """OTA1 curve, CDS gain and settling from the first integrator's walk."""
    time, waves = measure.read_wrdata(path, measure.SETTLE_COLUMNS)
    ends1, ends2 = phase_ends(time, waves)
    x1 = waves["x1"]
    out2 = measure.at(time, x1, ends2)
    n2 = measure.at(time, waves["nres"], ends2)
    x2res = measure.at(time, waves["xres"], ends2)
    n1 = measure.at(time, waves["nres"], ends1)
    walk = np.arange(len(ends2))[WALK1]
    if len(walk) < 10:
        raise MeasureError(f"only {len(walk)} cycles of the walk in the run")

    outputs, inputs = ota_curve(out2[walk], n2[walk])

    # X at the end of p2 against the change of N since p1
    change = n2[walk] - n1[walk]
    if np.max(np.abs(change)) <= 0:
        raise MeasureError("N does not change between the phases")
    cds_gain = float(np.dot(change, x2res[walk]) / np.dot(change, change))

    settle = measure.settle(time, waves, walk=WALK1)
    start = measure.crossings(time, waves["p2"], measure.logic_level([waves["p2"]]), True)[-1]
    error, tau = settling_error(time, x1, start, ends2[-1], settle["step_mv"] * 1e-3)
    return {
        "ota1_out": outputs, "ota1_in": inputs,
        "cds_gain": cds_gain, "settling_error": error,
        "notes": {"settling_us": settle["settling_us"], "settling_tau_ns": tau * 1e9, "step_mv": settle["step_mv"],
                  "cds_residual_ratio": settle["cds_residual_ratio"]},
    }


def hold_terms(walk_path, charge_path):
    """Held p1 output against the output at the end of the p2 before and the step that p2 took, from the
    first integrator's walk and its run back and forth about one level together.

    Each held output of p1 k+1 is fitted as hold_slope x1(k) + hold_step (x1(k) - x1(k-1)) + hold_offset,
    over the cycles that the walk's curve and the charge fit use. The walk's steps are all alike, so alone
    it can't tell the step's share from an offset; the charge run's steps alternate in sign, but its x1
    keeps to two levels, so alone it can't tell the step's share from the slope."""
    rows = []
    for path, names, cycles_of in ((walk_path, measure.SETTLE_COLUMNS, WALK1), (charge_path, ["x1", "p1e", "p2", "p2e"], CHARGE1)):
        time, waves = measure.read_wrdata(path, names)
        ends1, ends2 = phase_ends(time, waves)
        out2, held = measure.at(time, waves["x1"], ends2), measure.at(time, waves["x1"], ends1)
        cycles = np.arange(len(ends2))[cycles_of]
        cycles = cycles[(cycles >= 1) & (cycles + 1 < len(ends2))]
        if len(cycles) < 5:
            raise MeasureError(f"{path}: only {len(cycles)} held samples")
        rows.append(np.column_stack([out2[cycles], out2[cycles] - out2[cycles - 1], np.ones(len(cycles)), held[cycles + 1]]))
    rows = np.vstack(rows)
    design, held = rows[:, :3], rows[:, 3]
    if np.linalg.matrix_rank(design / np.maximum(np.max(np.abs(design), axis=0), 1e-12), tol=1e-3) < 3:
        raise MeasureError("the held samples can't tell the hold's slope, step and offset apart")
    (slope, step, offset), *_ = np.linalg.lstsq(design, held, rcond=None)
    spread = float(np.std(held - design @ np.array([slope, step, offset])))
    return {"hold_slope": float(slope), "hold_step": float(step), "hold_offset": float(offset),
            "notes": {"hold_fit_residual_uv": spread * 1e6}}


def integrator2(path):
    """OTA2 curve from the second integrator's walk."""
    time, waves = measure.read_wrdata(path, ["x2", "nres", "p1e", "p2", "p2e"])
    _, ends2 = phase_ends(time, waves)
    walk = np.arange(len(ends2))[WALK2]
    if len(walk) < 10:
        raise MeasureError(f"only {len(walk)} cycles of the walk in the run")
    outputs, inputs = ota_curve(measure.at(time, waves["x2"], ends2[walk]), measure.at(time, waves["nres"], ends2[walk]))
    return {"ota2_out": outputs, "ota2_in": inputs}


def charge_terms(residual, steps):
    """Charge gain and offset a cycle from a walk's residual against the model, whose own steps (V) are
    given: the residual is fitted as r0 + (gain - 1) cumsum(steps) + offset n, for n cycles from the start."""
    residual = np.asarray(residual, dtype=float)
    cumulative = np.cumsum(steps)
    cycles = np.arange(1, len(residual) + 1)
    if len(residual) < 5 or np.ptp(np.sign(steps)) == 0:
        raise MeasureError("the walk has no steps of both signs, so its charge gain and offset can't be told apart")
    design = np.column_stack([np.ones(len(residual)), cumulative, cycles])
    terms, *_ = np.linalg.lstsq(design, residual, rcond=None)
    spread = float(np.std(residual - design @ terms))
    return 1.0 + float(terms[1]), float(terms[2]), spread


def first_charge(path, found: Parameters):
    """Charge gain and injection offset a cycle of the first integrator, from its run back and forth about
    one level against the model's first integrator with the curve, hold and CDS gain of the walk."""
    time, waves = measure.read_wrdata(path, ["x1", "p1e", "p2", "p2e"])
    _, ends2 = phase_ends(time, waves)
    out2 = measure.at(time, waves["x1"], ends2)
    cycles = np.arange(len(ends2))[CHARGE1]
    if len(cycles) < CHARGE1.stop - CHARGE1.start:
        raise MeasureError(f"{len(ends2)} cycles in the first integrator's charge run, {CHARGE1.stop} needed")
    start, steps_at = cycles[0], cycles[1:]
    first = loop.FirstIntegrator(found, loop.HOLDING, out2[start], out2[start - 1])
    steps = [-CHARGE1_BITS[k] * found.vref for k in steps_at]
    model = []
    for step in steps:
        first.hold()
        model.append(first.dump(step))
    charge = first.transfer * found.gain1 * first.b1 * np.array(steps)
    gain, offset, spread = charge_terms(out2[steps_at] - np.array(model), charge)
    return {"gain1": found.gain1 * gain, "injection1": found.injection1 + offset,
            "notes": {"charge1_fit_residual_uv": spread * 1e6}}


def second_charge(path, found: Parameters):
    """Charge gain, injection offset a cycle and summing-node capacitances of the second integrator, from
    its walk, with the OTA input N read at the end of each phase.

    The summing node keeps its charge from the end of a p2 to the end of the next p1, while N moves with
    the OTA's load, so x2 moves by (1 + Cin2/Cf2) of N's change. Each step of x2 from one p2 to the next
    is then fitted as

        x2(k+1) - x2(k) - (1 + Cin2/Cf2) (N(k+1) - N(k)) = gain2 b2 x1(k) + (gain2 Cs2 + Csp2)/Cf2 N(k+1) + injection2"""
    time, waves = measure.read_wrdata(path, ["x2", "nres", "p1e", "p2", "p2e"])
    ends1, ends2 = phase_ends(time, waves)
    out2, error2 = measure.at(time, waves["x2"], ends2), measure.at(time, waves["nres"], ends2)
    out1, error1 = measure.at(time, waves["x2"], ends1), measure.at(time, waves["nres"], ends1)
    cycles = np.arange(len(ends2))[CHARGE2]
    if len(cycles) < CHARGE2.stop - CHARGE2.start:
        raise MeasureError(f"{len(ends2)} cycles in the second walk, {CHARGE2.stop} needed")
    steps_at = cycles[1:]
    sampled = np.array([WALK2_X1[k] for k in steps_at])
    if np.ptp(np.sign(sampled)) == 0:
        raise MeasureError("the second walk has no steps of both signs, so its charge gain and offset can't be told apart")

    # p2 to p1: x2 follows N through the summing node's charge; N moves by microvolts, so the fit
    # needs a few of them
    moves = error1[steps_at] - error2[steps_at - 1]
    if np.ptp(moves) < 5e-6:
        raise MeasureError(f"N moves by {np.ptp(moves) * 1e6:.1f} uV between the phases, too little to read the summing node")
    design = np.column_stack([moves, np.ones(len(steps_at))])
    (held, _), *_ = np.linalg.lstsq(design, out1[steps_at] - out2[steps_at - 1], rcond=None)

    # p2 to p2: the step of x2
    design = np.column_stack([sampled, error2[steps_at], np.ones(len(steps_at))])
    step = out2[steps_at] - out2[steps_at - 1] - held * (error2[steps_at] - error2[steps_at - 1])
    terms, *_ = np.linalg.lstsq(design, step, rcond=None)
    spread = float(np.std(step - design @ terms))
    gain, joined, offset = (float(value) for value in terms)
    b2 = found.cs2 / found.cf2
    cin2 = (held - 1) * found.cf2
    csp2 = (joined - gain) * found.cf2
    if cin2 < 0 or csp2 < -0.05 * found.cs2:
        raise MeasureError(f"the second walk gives summing-node capacitances of {cin2 * 1e15:.1f} fF and {csp2 * 1e15:.1f} fF")
    return {"gain2": gain / b2, "injection2": offset, "cin2": float(cin2), "csp2": float(max(csp2, 0.0)),
            "notes": {"walk2_fit_residual_uv": spread * 1e6}}


def quantizer(path):
    """The latch input's weights and offset as pc rises, and the latch's offset, from the quantizer's cases.

    The latch input is sump - sumn as pc rises, read SUM_LEAD before pc's crossing as the dc bench reads
    it: the adder's input switches have opened, and the latch has not yet kicked back. It is fitted over
    all cases as adder_u (u + adder_x1 x1 + adder_x2 x2) + adder_offset. Each case's decision is the
    store at pc's fall. Wherever the input is beyond LATCH_CLEAR, the decision must have its sign. The
    latch's offset is bracketed, after each previous decision, between the largest input that gave -1
    and the smallest that gave +1; it is the mean of the two midpoints, and half their difference is
    the latch's memory of its last decision."""
    time, waves = measure.read_wrdata(path, ["sum", "store", "pc", "p2"])
    level = measure.logic_level([waves["p2"], waves["pc"]])
    rise = measure.crossings(time, waves["pc"], level, True)
    clocked = waves["pc"] > level
    fall_index = np.nonzero(clocked[:-1] & ~clocked[1:])[0]
    count = len(QUANTIZER_CASES)
    # The last rises are the cases'; a rise as the supply comes up, if any, comes before them
    if len(rise) < count:
        raise MeasureError(f"{len(rise)} latch decisions in the quantizer run, {count} needed")
    rise = rise[-count:]
    if np.any(np.abs(np.diff(rise) / np.median(np.diff(rise)) - 1) > 0.05):
        raise MeasureError("the quantizer's latch clock does not rise once a cycle")
    inputs = measure.at(time, waves["sum"], rise - measure.SUM_LEAD)
    decided = []
    for when in rise:
        after = fall_index[time[fall_index] > when]
        if not len(after):
            raise MeasureError("the latch clock does not fall after its last rise")
        decided.append(np.sign(waves["store"][after[0]]))
    decided = np.array(decided)
    cases = np.array(QUANTIZER_CASES)

    design = np.column_stack([cases, np.ones(count)])
    (weight_u, weight_x1, weight_x2, offset), *_ = np.linalg.lstsq(design, inputs, rcond=None)
    if weight_u <= 0 or weight_x1 <= 0 or weight_x2 <= 0:
        raise MeasureError("a latch input that falls as its adder input rises")
    clear = np.abs(inputs) > LATCH_CLEAR
    if np.any(decided[clear] != np.sign(inputs[clear])) or np.any(decided == 0):
        raise MeasureError("the latch decided against a latch input beyond its resolution")

    middles, brackets = {}, {}
    for previous in (1, -1):
        group = np.nonzero(decided[:-1] == previous)[0] + 1
        low = np.max(inputs[group][decided[group] < 0], initial=-np.inf)
        high = np.min(inputs[group][decided[group] > 0], initial=np.inf)
        if not (np.isfinite(low) and np.isfinite(high) and low < high):
            raise MeasureError(f"after v = {previous:+d} the latch offset is not bracketed ({low * 1e3:.3f} to {high * 1e3:.3f} mV)")
        middles[previous], brackets[previous] = (low + high) / 2, (low, high)
    return {
        "adder_u": float(weight_u), "adder_x1": float(weight_x1 / weight_u), "adder_x2": float(weight_x2 / weight_u),
        "adder_offset": float(offset), "latch_offset": float((middles[1] + middles[-1]) / 2),
        "notes": {"latch_offset_after_plus_mv": [float(value) * 1e3 for value in brackets[1]],
                  "latch_offset_after_minus_mv": [float(value) * 1e3 for value in brackets[-1]],
                  "latch_memory_mv": float((middles[-1] - middles[1]) / 2) * 1e3,
                  "latch_input_fit_residual_uv": float(np.std(inputs - design @ np.array([weight_u, weight_x1, weight_x2, offset]))) * 1e6},
    }


def integrate_noise(frequency, density):
    """Noise power (V^2) of a density (V/sqrt(Hz)) given at rising frequencies, each interval taken
    as a power law, which is exact for the white, one-pole and flicker shapes."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("the noise spectrum's frequencies do not rise")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasureError("the noise spectrum holds a density that is zero or not a number")
    f0, f1, s0, s1 = frequency[:-1], frequency[1:], power[:-1], power[1:]
    exponent = np.log(s1 / s0) / np.log(f1 / f0)
    flat = np.abs(exponent + 1) < 1e-9
    rising = np.where(flat, 1.0, exponent + 1)
    pieces = np.where(flat, s0 * f0 * np.log(f1 / f0), s0 * f0 / rising * ((f1 / f0) ** rising - 1))
    return float(np.sum(pieces))


def read_noise(path):
    """Integrated noise power of a spectrum that the ota1 deck wrote (frequency, density)."""
    table = measure.read_table(path, 2)
    return integrate_noise(table[:, 0], table[:, 1])


def noise(folder, parameters: Parameters):
    """Input-referred noise a sample from .noise of the held phases, an estimate.

    Each capacitor keeps the noise of its own voltage when its switches open. In p1, Cs1 keeps the
    input's sample and Ccds the OTA's error and noise, which the holding CDS subtracts at X in p2, so both
    enter as they are. In p2, X and Cf1 keep the charge of Cs1 and Ccds together, which the deck reads
    in volts on Cs1 (Ccds equals Cs1). A plain integrator has no Ccds, so Cs1 alone in both phases."""
    folder = Path(folder)
    cs1_p1 = read_noise(folder / "noise_p1_cs1.txt")
    ccds_p1 = read_noise(folder / "noise_p1_ccds.txt") * (parameters.ccds / parameters.cs1) ** 2
    cs1_p2 = read_noise(folder / "noise_p2_cs1.txt")
    x_p2 = read_noise(folder / "noise_p2_x.txt")
    holding = math.sqrt(cs1_p1 + ccds_p1 + x_p2)
    plain = math.sqrt(cs1_p1 + cs1_p2)
    return holding, plain, {"noise_cs1_p1_uv": math.sqrt(cs1_p1) * 1e6, "noise_ccds_p1_uv": math.sqrt(ccds_p1) * 1e6,
                            "noise_cs1_p2_uv": math.sqrt(cs1_p2) * 1e6, "noise_x_p2_uv": math.sqrt(x_p2) * 1e6}


def kt_over_c(capacitance, temperature_c):
    """Differential kT/C of one capacitor a side, for comparison with the .noise estimate."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance)
