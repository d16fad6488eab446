"""Behavioural first-order incremental loop of the CDC front end, in the charge domain.

Every cycle the comparator reads the differential integrator output in p1, and in p2 the sense node joins one summing
node while the reference packets follow the decision. The summing nodes share charge with the sense node, the reference
top plates and the ICMFB capacitors, so whatever the OTA and the ICMFB leave on a switched plate is cleared at the next
p1. The count is taken over the N decisions and the one the comparator makes on the final residue.
"""

import math
from dataclasses import dataclass

import numpy as np

from kirlo.params import BINARY_BITS, LADDER_BITS, ParamError

CODES = 2 ** (BINARY_BITS + LADDER_BITS)


def _number(name, value, low=-math.inf, high=math.inf, low_open=False, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ParamError(f"{name} = {value!r} is not a number")
    if math.isinf(value) and not infinite:
        raise ParamError(f"{name} = {value!r} must be finite")
    if value < low or (low_open and value == low) or value > high:
        allowed = f"above {low:g}" if low_open else f"at least {low:g}"
        if high < math.inf:
            allowed += f" and up to {high:g}"
        raise ParamError(f"{name} = {value!r} is out of range: allowed {allowed}")


@dataclass(frozen=True)
class ModulatorParams:
    nominal_pf: float = 2.0             # Cnom
    span_pf: float = 0.5                # dC from -span/2 to +span/2
    vexc: float = 1.2
    vref: float = 1.2
    cycles: int = 1024                  # N
    cint_pf: float = 3.0                # per side
    cref_pf: float = 0.15               # per side
    sense_pf: float = 5.5               # sense node in total at Cx = Cnom: sensor, trim array, pads
    icmfb_pf: float = 0.35              # per side
    vcmi: float = 0.25
    vcmo: float = 0.6
    vdda: float = 1.2                   # far-plate rails are 0 and vdda, mid level vdda / 2
    unit_pf: float = 0.1                # trim unit Cu
    trim: int = 160
    ladder_parasitic_ff: float = 0.0    # on each inner C-2C node
    ota_gain: float = math.inf          # A0
    icmfb_loop_gain: float = math.inf   # 0 for no ICMFB
    icmfb_switched: bool = True         # False is the planned form, far plates never reset
    replica_offset: float = 0.0         # V, ICMFB target above vcmi
    comparator_offset: float = 0.0      # V, referred to the differential output
    icmfb_residue: float = 0.0          # share of the far plate's step still missing at the end of p2
    icmfb_low: float = None             # far-plate swing of the ICMFB output, V; None for 0 and vdda
    icmfb_high: float = None
    ota_residue: float = 0.0            # share of the output's step still missing at the end of p2

    def __post_init__(self):
        for name in ("nominal_pf", "span_pf", "vexc", "vref", "cint_pf", "cref_pf", "sense_pf", "icmfb_pf", "vdda",
                     "unit_pf"):
            _number(name, getattr(self, name), 0.0, low_open=True)
        if isinstance(self.cycles, bool) or not isinstance(self.cycles, int) or self.cycles < 2:
            raise ParamError(f"cycles = {self.cycles!r} is out of range: allowed an integer of 2 or more")
        if isinstance(self.trim, bool) or not isinstance(self.trim, int) or not 0 <= self.trim < CODES:
            raise ParamError(f"trim = {self.trim!r} is out of range: allowed an integer 0 to {CODES - 1}")
        for name in ("vcmi", "vcmo"):
            _number(name, getattr(self, name), 0.0, self.vdda)
        _number("ladder_parasitic_ff", self.ladder_parasitic_ff, 0.0)
        _number("ota_gain", self.ota_gain, 0.0, low_open=True, infinite=True)
        _number("icmfb_loop_gain", self.icmfb_loop_gain, 0.0, infinite=True)
        _number("replica_offset", self.replica_offset, -self.vdda, self.vdda)
        _number("comparator_offset", self.comparator_offset, -self.vdda, self.vdda)
        _number("icmfb_residue", self.icmfb_residue, 0.0, 1.0)
        _number("ota_residue", self.ota_residue, 0.0, 1.0)
        low, high = self.far_range
        _number("icmfb_low", low, 0.0, self.vdda)
        _number("icmfb_high", high, low, self.vdda)
        if not isinstance(self.icmfb_switched, bool):
            raise ParamError(f"icmfb_switched = {self.icmfb_switched!r} is not a bool")
        if self.span_pf / 2 >= self.nominal_pf:
            raise ParamError(f"span_pf = {self.span_pf!r} is out of range: half of it must stay under nominal_pf "
                             f"({self.nominal_pf:g} pF)")
        if self.span_pf / 2 > self.fullscale_pf:
            raise ParamError(f"span_pf = {self.span_pf!r} is out of range: half of it must fit the full scale "
                             f"2 cref_pf vref / vexc = {self.fullscale_pf:g} pF")
        if self.sense_pf <= self.nominal_pf + self.span_pf / 2:
            raise ParamError(f"sense_pf = {self.sense_pf!r} is out of range: it includes Cx, so it must exceed "
                             f"nominal_pf plus half the span ({self.nominal_pf + self.span_pf / 2:g} pF)")

    @property
    def far_range(self):
        return (0.0 if self.icmfb_low is None else self.icmfb_low,
                self.vdda if self.icmfb_high is None else self.icmfb_high)

    @property
    def fullscale_pf(self):
        return 2 * self.cref_pf * self.vref / self.vexc

    @property
    def lsb_pf(self):
        return 2 * self.fullscale_pf / self.cycles

    @property
    def icmfb_amplifier_gain(self):
        """ICMFB amplifier gain for the loop gain, over the summing-node common-mode capacitance in p2."""
        common = 2 * (self.cint_pf + self.cref_pf + self.icmfb_pf) + self.sense_pf
        return self.icmfb_loop_gain * common / (2 * self.icmfb_pf)


@dataclass(frozen=True)
class Conversion:
    ones: np.ndarray            # among the N + 1 decisions
    charge_fc: np.ndarray       # Cint times the final differential output
    estimate_pf: np.ndarray     # dC from the count
    far_low: np.ndarray         # ICMFB far-plate range over the conversion, V
    far_high: np.ndarray


# trim array

def _ladder(unit_pf, parasitic_ff):
    """Nodal matrix of the three inner C-2C nodes, MSB node first, with the shunt and bridge values, in pF."""
    _number("unit_pf", unit_pf, 0.0, low_open=True)
    _number("parasitic_ff", parasitic_ff, 0.0)
    shunt, series, termination, bridge = unit_pf, 2 * unit_pf, unit_pf, 2 * unit_pf
    parasitic = parasitic_ff * 1e-3

    # shunt Cu per bit, 2 Cu series, Cu termination, 2 Cu bridge to the held sense node
    nodal = np.diag([shunt + bridge + series, shunt + 2 * series, shunt + series + termination]) + parasitic * np.eye(3)
    nodal[0, 1] = nodal[1, 0] = nodal[1, 2] = nodal[2, 1] = -series
    return nodal, shunt, bridge


def ladder_weights(unit_pf, parasitic_ff=0.0):
    """Charge into the sense node per volt on each C-2C bit, LSB first, in pF."""
    nodal, shunt, bridge = _ladder(unit_pf, parasitic_ff)
    voltages = np.linalg.solve(nodal, shunt * np.eye(3))
    return tuple(float(bridge * voltages[0, bit]) for bit in (2, 1, 0))


def ladder_input(unit_pf, parasitic_ff=0.0):
    """Capacitance from the sense node into the C-2C section through the bridge, every bit held, in pF."""
    nodal, _, bridge = _ladder(unit_pf, parasitic_ff)
    voltages = np.linalg.solve(nodal, np.array([bridge, 0.0, 0.0]))
    return float(bridge * (1 - voltages[0]))


def trim_capacitance(params, code=None):
    """Coff for a trim code (the params' own by default), in pF. Takes an array of codes too."""
    codes = np.asarray(params.trim if code is None else code)
    if codes.dtype.kind not in "iu" or np.any((codes < 0) | (codes >= CODES)):
        raise ParamError(f"trim code {code!r} is out of range: allowed integers 0 to {CODES - 1}")
    weights = ladder_weights(params.unit_pf, params.ladder_parasitic_ff)
    value = (codes >> LADDER_BITS) * params.unit_pf
    for bit, weight in enumerate(weights):
        value = value + ((codes >> bit) & 1) * weight
    return float(value) if np.ndim(value) == 0 else value


def trim_dnl(params):
    """Step from each code to the next against the ideal Cu / 8, in that LSB."""
    steps = np.diff(trim_capacitance(params, np.arange(CODES)))
    lsb = params.unit_pf / 2 ** LADDER_BITS
    return steps / lsb - 1


# loop

def convert(params, dc_pf):
    """One conversion at each dC (pF, scalar or array): rst, then N cycles."""
    dc = np.atleast_1d(np.asarray(dc_pf, dtype=float))
    if not np.all(np.isfinite(dc)) or np.any(params.nominal_pf + dc <= 0):
        raise ParamError(f"dc_pf = {dc_pf!r} must be finite and keep Cx above 0")
    points = dc.size

    cint, cref, cicm = params.cint_pf, params.cref_pf, params.icmfb_pf
    sense = params.sense_pf + dc
    packet = params.vexc * (params.nominal_pf + dc - trim_capacitance(params))
    reference = params.vref * cref
    target = params.vcmi + params.replica_offset
    mid = params.vdda / 2
    inverse_gain = 0.0 if math.isinf(params.ota_gain) else 1 / params.ota_gain
    low, high = params.far_range

    # ICMFB row: weight * (vic - target) + (vfar - mid) * plate = 0
    if math.isinf(params.icmfb_loop_gain):
        weight, plate = 1.0, 0.0
    else:
        weight, plate = params.icmfb_amplifier_gain, 1.0

    # rst: outputs and summing nodes shorted, far plate at mid
    output = np.zeros(points)
    common = np.full(points, params.vcmi)
    split = np.zeros(points)                    # differential at the summing nodes
    far = np.full(points, mid)
    far_low, far_high = far.copy(), far.copy()
    decisions = np.zeros(points, dtype=int)

    matrix = np.zeros((points, 4, 4))
    rhs = np.zeros((points, 4))
    for cycle in range(params.cycles + 1):

        # p1: comparator on the held output
        decision = np.where(output + params.comparator_offset >= 0, 1, -1)
        decisions += decision == 1
        if cycle == params.cycles:
            break

        # charge held on each side from the last p2
        positive, negative = common + split / 2, common - split / 2
        held_positive = cint * (positive - (params.vcmo - output / 2))
        held_negative = cint * (negative - (params.vcmo + output / 2))
        if params.icmfb_switched:
            held_positive = held_positive + cicm * (params.vcmi - mid)
            held_negative = held_negative + cicm * (params.vcmi - mid)
            start = np.full(points, mid)
        else:
            held_positive = held_positive + cicm * (positive - far)
            held_negative = held_negative + cicm * (negative - far)
            start = far

        # p2: excitation and swap alternate, reference by the decision
        even = cycle % 2 == 0
        sense_positive = sense if even else 0.0
        sense_negative = 0.0 if even else sense
        inject_positive = (packet if even else 0.0) - decision * reference
        inject_negative = (0.0 if even else -packet) + decision * reference

        # charge balance on each summing node, unknowns output, common mode, far plate and node differential
        total_positive = cint + cicm + cref + sense_positive
        total_negative = cint + cicm + cref + sense_negative
        matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 0, 2], matrix[:, 0, 3] = (cint / 2, total_positive, -cicm,
                                                                              total_positive / 2)
        matrix[:, 1, 0], matrix[:, 1, 1], matrix[:, 1, 2], matrix[:, 1, 3] = (-cint / 2, total_negative, -cicm,
                                                                              -total_negative / 2)
        matrix[:, 2, :] = (-inverse_gain, 0.0, 0.0, 1.0)
        matrix[:, 3, :] = (0.0, weight, plate, 0.0)
        rhs[:, 0] = held_positive + inject_positive + cint * params.vcmo + (cref + sense_positive) * params.vcmi
        rhs[:, 1] = held_negative + inject_negative + cint * params.vcmo + (cref + sense_negative) * params.vcmi
        rhs[:, 2] = 0.0
        rhs[:, 3] = weight * target + plate * mid
        solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]

        # the far plate short of its step by the ICMFB's residue, and held at the end of the ICMFB's swing
        reach = start + (1 - params.icmfb_residue) * (solution[:, 2] - start)
        clipped = np.clip(reach, low, high)
        if params.icmfb_residue or np.any(clipped != solution[:, 2]):
            matrix[:, 3, :] = (0.0, 0.0, 1.0, 0.0)
            rhs[:, 3] = clipped
            solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]

        # then the output short of its step by the OTA's residue
        if params.ota_residue:
            matrix[:, 2, :] = (1.0, 0.0, 0.0, 0.0)
            rhs[:, 2] = output + (1 - params.ota_residue) * (solution[:, 0] - output)
            solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]

        output, common, far, split = solution[:, 0], solution[:, 1], solution[:, 2], solution[:, 3]
        far_low, far_high = np.minimum(far_low, far), np.maximum(far_high, far)

    # the count measures Cx - Coff, the code's ideal Coff is added back
    balance = 2 * decisions - (params.cycles + 1)
    ideal = params.trim * params.unit_pf / 2 ** LADDER_BITS
    estimate = params.fullscale_pf * balance / params.cycles + ideal - params.nominal_pf
    return Conversion(decisions, cint * output * 1e3, estimate, far_low, far_high)


def error_lsb(params, dc_pf):
    """Estimate minus true dC, in LSB of the full-scale span over N."""
    return (convert(params, dc_pf).estimate_pf - np.asarray(dc_pf, dtype=float)) / params.lsb_pf


def worst_error(params, points=401):
    """Largest error magnitude in LSB over the sensor span."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise ParamError(f"points = {points!r} is out of range: allowed an integer of 2 or more")
    dc = np.linspace(-params.span_pf / 2, params.span_pf / 2, points)
    return float(np.max(np.abs(error_lsb(params, dc))))
