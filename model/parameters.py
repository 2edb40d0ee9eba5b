"""Model parameters from the block simulations of one corner"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    corner: str = "ideal"

    # Capacitors of the two integrators (F), as drawn
    cs1: float = 1e-12
    cf1: float = 4e-12
    ccds: float = 1e-12
    cs2: float = 0.25e-12
    cf2: float = 0.25e-12

    # Differential reference and full scale (V)
    vref: float = 0.5

    # OTA input voltage against output voltage, differential, in each integrator's own network
    ota1_out: list = field(default_factory=list)
    ota1_in: list = field(default_factory=list)
    ota2_out: list = field(default_factory=list)
    ota2_in: list = field(default_factory=list)

    # Held p1 output against the p2 output before it and the step that p2 took:
    # held = hold_slope * x1(k) + hold_step * (x1(k) - x1(k-1)) + hold_offset
    hold_slope: float = 1.0
    hold_step: float = 0.0
    hold_offset: float = 0.0

    # Residual at X at the end of p2 over the change of the OTA input error since p1
    cds_gain: float = 1.0

    # Share of each step left unsettled at the end of p2
    settling_error: float = 0.0

    # Terms that decide a near-tie, from the block simulations
    # First integrator: charge of each p2 against b1 (u - v vref) once settling is counted, and the
    # offset that each cycle adds to x1 (V), charge injection above all, from its run back and forth
    # about one level
    gain1: float = 1.0
    injection1: float = 0.0
    # Second integrator, from the second walk: charge of each p2 against b2 x1, the offset that each cycle
    # adds to x2 (V), and the capacitances on the summing node besides Cf2 that set how OTA2's error
    # leaks x2 (F): the OTA input and wiring, in both phases, and Cs2's top plate, in p2
    gain2: float = 1.0
    injection2: float = 0.0
    cin2: float = 0.0
    csp2: float = 0.0
    # Latch input, sump - sumn as pc rises once the adder's input switches have opened (V), against
    # u + adder_x1 x1 + adder_x2 x2, and with all three at zero; drawn 1/13, 8, 4 and 0, from the
    # quantizer's cases (the switches' charge raises it to about 2.3 times the drawn sum)
    adder_u: float = 1 / 13
    adder_x1: float = 8.0
    adder_x2: float = 4.0
    adder_offset: float = 0.0
    # Latch input at which the decision turns to v = +1 (dout high) (V)
    latch_offset: float = 0.0

    # Input-referred noise a sample, differential (V RMS), an estimate from .noise: with the holding
    # CDS, and in a plain integrator, which has no sample of N stored on Ccds
    noise_rms: float = 0.0
    noise_plain_rms: float = 0.0

    # What the block simulations gave, for the record
    notes: dict = field(default_factory=dict)

    def ota1(self, output):
        return curve(self.ota1_out, self.ota1_in, output)

    def ota2(self, output):
        return curve(self.ota2_out, self.ota2_in, output)

    @property
    def ota_input_capacitance(self):
        """OTA input capacitance that the CDS gain implies: X moves by (1 + Cin/Ccds) of N.

        The fitted gain also carries the switches' charge and can come out under 1, which implies no
        capacitance."""
        return self.ccds * max(self.cds_gain - 1.0, 0.0)


def curve(outputs, inputs, output):
    """Piecewise-linear curve, extended along its end slopes; no curve means an ideal OTA."""
    if not len(outputs):
        return 0.0 * output
    x = np.asarray(outputs)
    y = np.asarray(inputs)
    value = np.interp(output, x, y)
    low = (y[1] - y[0]) / (x[1] - x[0])
    high = (y[-1] - y[-2]) / (x[-1] - x[-2])
    value = np.where(output < x[0], y[0] + low * (output - x[0]), value)
    return np.where(output > x[-1], y[-1] + high * (output - x[-1]), value)


def check(parameters):
    for item in fields(Parameters):
        value = getattr(parameters, item.name)
        if item.type is float and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ParameterError(f"{item.name} is {value!r}, not a number")
    for name in ("ota1", "ota2"):
        outputs, inputs = getattr(parameters, f"{name}_out"), getattr(parameters, f"{name}_in")
        if len(outputs) != len(inputs):
            raise ParameterError(f"{name}: {len(outputs)} outputs and {len(inputs)} inputs")
        if len(outputs) == 1:
            raise ParameterError(f"{name}: a curve of one point")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in outputs + inputs):
            raise ParameterError(f"{name}: a point that is not a number")
        if len(outputs) and np.any(np.diff(outputs) <= 0):
            raise ParameterError(f"{name}: the outputs do not increase")
    for name in ("cs1", "cf1", "ccds", "cs2", "cf2", "vref"):
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"{name} must be positive")
    if abs(parameters.hold_slope - 1) > 0.5 or abs(parameters.hold_step) > 0.5:
        raise ParameterError(f"a hold slope of {parameters.hold_slope} or a hold step of {parameters.hold_step} is out of range")
    if not 0 <= parameters.settling_error < 0.5:
        raise ParameterError(f"settling_error of {parameters.settling_error} is out of range")
    if parameters.cds_gain <= 0 or parameters.noise_rms < 0 or parameters.noise_plain_rms < 0:
        raise ParameterError("a CDS gain that is not positive, or a negative noise")
    if parameters.cin2 < 0 or parameters.csp2 < 0 or parameters.cin2 + parameters.csp2 > 10 * parameters.cf2:
        raise ParameterError("a summing-node capacitance of the second integrator out of range")
    for name in ("gain1", "gain2"):
        if not 0.5 < getattr(parameters, name) < 2:
            raise ParameterError(f"{name} of {getattr(parameters, name)} is out of range")
    if parameters.adder_u <= 0 or parameters.adder_x1 <= 0 or parameters.adder_x2 <= 0:
        raise ParameterError("an adder weight that is not positive")
    for name in ("injection1", "injection2", "adder_offset", "latch_offset"):
        if abs(getattr(parameters, name)) > 0.1:
            raise ParameterError(f"{name} of {getattr(parameters, name)} V is out of range")
    return parameters


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: unreadable ({error})")
    return from_table(data, path)


def from_table(data, source="parameters"):
    """Parameters from a table that names every one of them but the notes, as a parameter file holds it."""
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: not a table of parameters")
    known = {item.name for item in fields(Parameters)}
    unknown = set(data) - known
    if unknown:
        raise ParameterError(f"{source}: unknown parameters {sorted(unknown)}")
    missing = known - set(data) - {"notes"}
    if missing:
        raise ParameterError(f"{source}: missing parameters {sorted(missing)}")
    return check(Parameters(**data))


def save(parameters, path):
    check(parameters)
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")
