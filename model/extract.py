"""Model parameters from the block simulations' data"""

import importlib.util
import math
from pathlib import Path

import numpy as np

from model.parameters import Parameters

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# Cycles of each walk that the curves use, after the bias and CMFB have settled
WALK1 = slice(5, 31)
WALK2 = slice(7, 30)

_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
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
    """OTA1 curve, hold, CDS gain and settling from the first integrator's walk."""
    time, waves = measure.read_wrdata(path, measure.SETTLE_COLUMNS)
    ends1, ends2 = phase_ends(time, waves)
    x1 = waves["x1"]
    out2 = measure.at(time, x1, ends2)
    n2 = measure.at(time, waves["nres"], ends2)
    x2res = measure.at(time, waves["xres"], ends2)
    n1 = measure.at(time, waves["nres"], ends1)
    held = measure.at(time, x1, ends1)
    walk = np.arange(len(ends2))[WALK1]
    if len(walk) < 10:
        raise MeasureError(f"only {len(walk)} cycles of the walk in the run")

    outputs, inputs = ota_curve(out2[walk], n2[walk])

    # Held output of p1 k+1 against the output at the end of p2 k
    slope, offset = np.polyfit(out2[walk[:-1]], held[walk[:-1] + 1], 1)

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
        "hold_slope": float(slope), "hold_offset": float(offset),
        "cds_gain": cds_gain, "settling_error": error,
        "notes": {"settling_us": settle["settling_us"], "settling_tau_ns": tau * 1e9, "step_mv": settle["step_mv"],
                  "cds_residual_ratio": settle["cds_residual_ratio"]},
    }


def integrator2(path):
    """OTA2 curve from the second integrator's walk."""
    time, waves = measure.read_wrdata(path, ["x2", "nres", "p1e", "p2", "p2e"])
    _, ends2 = phase_ends(time, waves)
    walk = np.arange(len(ends2))[WALK2]
    if len(walk) < 10:
        raise MeasureError(f"only {len(walk)} cycles of the walk in the run")
    outputs, inputs = ota_curve(measure.at(time, waves["x2"], ends2[walk]), measure.at(time, waves["nres"], ends2[walk]))
    return {"ota2_out": outputs, "ota2_in": inputs}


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
