"""Model bench, run by signoff at each corner"""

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


def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise blocks.BlockError(f"SIGNOFF_{name.upper()} not set: run this through signoff")
    return float(value)


def block_parameters(folder, with_noise=True, with_quantizer=None):
    """Simulate the blocks at this corner and turn their data into the model's parameters.

    with_quantizer: simulate the quantizer for the terms of its decision; by default wherever the
    corner's netlist holds the quantizer and the clock generator (its deck needs their kit cells), and
    elsewhere the latch input stays as drawn, which the notes say."""
    walk1 = blocks.simulate("model/decks/integrator1_walk.sp", "integrator1_walk", outputs=["integrator1_walk.txt"])
    walk2 = blocks.simulate("model/decks/integrator2_walk.sp", "integrator2_walk", outputs=["integrator2_walk.txt"])
    charge1 = blocks.simulate("model/decks/integrator1_charge.sp", "integrator1_charge", outputs=["integrator1_charge.txt"])
    found = parameters.Parameters(corner=os.environ.get("SIGNOFF_CORNER", "unknown"))
    found.vref = corner_value("vrefp") - corner_value("vrefn")
    take(found, {**extract.integrator1(walk1 / "integrator1_walk.txt"), **extract.integrator2(walk2 / "integrator2_walk.txt")})
    take(found, extract.hold_terms(walk1 / "integrator1_walk.txt", charge1 / "integrator1_charge.txt"))
    take(found, extract.first_charge(charge1 / "integrator1_charge.txt", found))
    take(found, extract.second_charge(walk2 / "integrator2_walk.txt", found))
    if with_quantizer is None:
        cells, _ = blocks.netlist_cells(blocks.environment()[1])
        with_quantizer = {"quantizer", "clockgen"} <= cells
    if with_quantizer:
        ties = blocks.simulate("model/decks/quantizer_ties.sp", "quantizer_ties", outputs=["quantizer_ties.txt"])
        take(found, extract.quantizer(ties / "quantizer_ties.txt"))
        found.notes["latch_input_label"] = "from the quantizer's cases"
    else:
        print("model: the netlist holds no quantizer and clock generator, so the latch input stays as drawn", flush=True)
        found.notes["latch_input_label"] = "as drawn: the quantizer not simulated"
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


def take(found, values):
    """Set the parameters that one extraction gave, and add its notes."""
    for name, value in values.items():
        if name == "notes":
            found.notes.update(value)
        else:
            setattr(found, name, value)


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
        # The DC term of the tone's record, input-referred, which the SNDR leaves out
        "offset_uv": spectrum.dc_offset(run.bits[LEAD_CYCLES:]) * found.vref * 1e6,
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["model"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR"):
            raise blocks.BlockError("SIGNOFF_DIR not set: run this through signoff")
        figures = model_bench(folder)
    except (blocks.BlockError, extract.MeasureError, parameters.ParameterError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
