"""Model bench and agreement bench, run by signoff at each corner"""

import argparse
import math
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from model import blocks, extract, loop, parameters, spectrum

SAMPLE_RATE = 256e3
TONE_HZ = 1e3 / 3
LEVEL_DBFS = -6.0
# Cycles before the record, so that the loop has left its start
LEAD_CYCLES = 1024
SEED = 1
SKIP_CYCLES = 32
MEAN_CYCLES = 256


def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise blocks.BlockError(f"SIGNOFF_{name.upper()} not set: run this through signoff")
    return float(value)


def block_parameters(folder, with_noise=True):
    """Simulate the blocks at this corner and turn their data into the model's parameters."""
    walk1 = blocks.simulate("model/decks/integrator1_walk.sp", "integrator1_walk", outputs=["integrator1_walk.txt"])
    walk2 = blocks.simulate("model/decks/integrator2_walk.sp", "integrator2_walk", outputs=["integrator2_walk.txt"])
    found = parameters.Parameters(corner=os.environ.get("SIGNOFF_CORNER", "unknown"))
    found.vref = corner_value("vrefp") - corner_value("vrefn")
    for name, value in {**extract.integrator1(walk1 / "integrator1_walk.txt"),
                        **extract.integrator2(walk2 / "integrator2_walk.txt")}.items():
        if name == "notes":
            found.notes.update(value)
        else:
            setattr(found, name, value)
    if with_noise:
        noise = blocks.simulate("benches/ota1.sp", "ota1_noise", params={"noise": 1},
                                outputs=["noise_p1_cs1.txt", "noise_p1_ccds.txt", "noise_p2_cs1.txt", "noise_p2_x.txt"])
        found.noise_rms, found.noise_plain_rms, notes = extract.noise(noise, found)
        found.notes.update(notes)
        found.notes["noise_label"] = "estimate from .noise of the held phases"
    else:
        found.notes["noise_label"] = "not simulated"
    found.notes["kt_over_cs1_uv"] = extract.kt_over_c(found.cs1, corner_value("temp")) * 1e6
    parameters.save(found, Path(folder) / "parameters.json")
    return parameters.load(Path(folder) / "parameters.json")


def sndr(found, mode, level_dbfs=LEVEL_DBFS, seed=SEED):
    """SNDR of the model for a coherent tone in the band."""
    points = spectrum.POINTS
    tone_bin = spectrum.coherent_bin(TONE_HZ, SAMPLE_RATE, points)
    inputs = loop.tone(found, level_dbfs, tone_bin, LEAD_CYCLES + points, points)
    run = loop.simulate(found, inputs, mode=mode, seed=seed)
    return spectrum.sndr_db(run.bits[LEAD_CYCLES:], tone_bin), run


def model_bench(folder):
    found = block_parameters(folder)
    holding, run = sndr(found, loop.HOLDING)
    plain, _ = sndr(found, loop.PLAIN)
    print(f"model: parameters of {found.corner} in {Path(folder) / 'parameters.json'}")
    figures = {
        "sndr_db": holding,
        "sndr_plain_db": plain,
        "cds_benefit_db": holding - plain,
        "noise_estimate_uv": found.noise_rms / math.sqrt(spectrum.OSR) * 1e6,
        "ota1_gain_db": 20 * math.log10(slope_gain(found.ota1_out, found.ota1_in)),
        "x1_peak_mv": float(np.max(np.abs(run.x1))) * 1e3,
        "x2_peak_mv": float(np.max(np.abs(run.x2))) * 1e3,
    }
    return figures


def slope_gain(outputs, inputs):
    """OTA gain about zero output from its curve."""
    slope = np.polyfit(outputs, inputs, 1)[0] if len(outputs) else 0.0
    return math.inf if slope == 0 else abs(1 / slope)


def agreement_bench(folder):
    """RMS x1 of the model against the transistors' over the dc run's 256 cycles, from the same start."""
    dcin = corner_value("dcin")

    # Run the model without noise, as the transistors run: ngspice's devices are silent in transient, and
    # noise of 0.2 mV a sample changes about a fifth of the bits of 256 cycles and the RMS x1 by 1 to 2%.
    found = block_parameters(folder, with_noise=False)
    header, netlist, base = blocks.environment()
    deck = blocks.simulate("benches/dc.sp", "dc", params={"dcin": dcin}, outputs=["x1.txt"])
    time, waves = extract.measure.read_wrdata(deck / "x1.txt", ["x1", "x2", "p2"])
    level = extract.measure.logic_level([waves["p2"]])
    ends = extract.measure.crossings(time, waves["p2"], level, False) - 2e-9
    if len(ends) < SKIP_CYCLES + MEAN_CYCLES:
        raise extract.MeasureError(f"only {len(ends)} cycles in the dc run, {SKIP_CYCLES + MEAN_CYCLES} needed")
    x1 = extract.measure.at(time, waves["x1"], ends)
    x2 = extract.measure.at(time, waves["x2"], ends)
    window = slice(SKIP_CYCLES, SKIP_CYCLES + MEAN_CYCLES)
    transistors = float(np.sqrt(np.mean(x1[window] ** 2)))

    inputs = np.full(MEAN_CYCLES, dcin * found.vref)
    run = loop.simulate(found, inputs, seed=SEED, x1_start=x1[SKIP_CYCLES - 1], x2_start=x2[SKIP_CYCLES - 1])
    model = float(np.sqrt(np.mean(run.x1 ** 2)))
    if transistors <= 0:
        raise extract.MeasureError("the transistors' x1 is zero")

    # Floor of the dc row: the ideal loop's mean error over the same window from the same start
    ideal = parameters.Parameters(vref=found.vref)
    floor = loop.simulate(ideal, inputs, x1_start=x1[SKIP_CYCLES - 1], x2_start=x2[SKIP_CYCLES - 1])
    return {
        "rms_error_pct": abs(model - transistors) / transistors * 100,
        "rms_x1_model_mv": model * 1e3,
        "rms_x1_transistors_mv": transistors * 1e3,
        "model_error_fs": abs(float(np.mean(run.bits)) - dcin),
        "ideal_error_fs": abs(float(np.mean(floor.bits)) - dcin),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["model", "agreement"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR"):
            raise blocks.BlockError("SIGNOFF_DIR not set: run this through signoff")
        figures = model_bench(folder) if args.what == "model" else agreement_bench(folder)
    except (blocks.BlockError, extract.MeasureError, parameters.ParameterError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
