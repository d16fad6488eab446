"""Hand sizing of the CDC front end from a sensor description and the measured gm/Id tables.

The charge path (Cref, trim unit, Cint, ICMFB capacitors) follows from the sensor alone, and so do the
OTA's load in p2 and its crossing target. Cc follows the load, and the input pair's and the second
stage's currents follow from the gm/Id tables at the seven corners, so that the crossing reaches its
target at the slowest corner and the output pole stays clear of it at the fastest.
`python -m kirlo.design.sizing` prints the tables and writes the design note.
"""

import argparse
import datetime
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kirlo import kit
from kirlo.design import gmid
from kirlo.design.modulator import ModulatorParams, ladder_input, ladder_weights, trim_dnl
from kirlo.design.resolution import bits
from kirlo.params import GAP_NS, TRIM_RANGE, load_sensor

ROOT = kit.ROOT
DEFAULT_SENSOR = ROOT / "sensors" / "default.toml"
BOLTZMANN = 1.380649e-23

# supply and levels
VDD = 1.2
VEXC = VREF = 1.2                # both from vddd, so the result is ratiometric
VCMI = 0.25
VCMO = 0.6
SWING = 0.3                      # output swing on each side of vcmo

# rules of the design
UTILISATION = 0.85               # largest share of the full scale that the span may use
SWING_SHARE = 3 / 8              # share of SWING that one cycle's step may take
UNIT_STEP = 25e-15               # trim unit is a multiple of this
CINT_STEP = 100e-15
RESIDUE = 0.02                   # integrator step left at the end of p2, slowest corner
UGF_FLOOR = 5e6                  # slowest corner, against the specification's limit of 4 MHz (R6)
POLE_RATIO = 1.5                 # output pole over the crossing at the fastest corner
BENCH_LOAD = 2e-12               # per side, the load of the specification's unity-gain rows
COMPARATOR_INPUT = 50e-15        # per side, allowance for the comparator's input pair
WIRING = 100e-15                 # per side, allowance for the output wiring
CC_SHARE = 0.7                   # Cc over the load in p2
CURRENT_LIMIT = 60e-6            # OTA plus comparator, the specification's limit
LEAST_HEADROOM = 0.05
BIAS_MARGIN = 0.10               # Vds - Vdsat that the bias gives the folding sinks
LOAD_MARGIN = 0.075              # and the PMOS loads, whose foot is sized for the vbpc branch's own headroom
ICMFB_RESIDUE = 0.05             # settling residue plus 1 / (1 + loop gain) at the end of p2 (design review R14)
ICMFB_OFFSET = 3e-3              # replica offset the ICMFB capacitors must absorb (design review R11)
LADDER_PARASITIC = 8e-15         # most parasitic capacitance allowed on a C-2C inner node (design review R5)
TRIM_DNL = 0.5                   # the specification's limit, in trim LSB
FAR_PLATE_SWING = 0.15           # far-plate step for the full-span common-mode charge at cap_nom, under R19's 0.2 V
CC_STEP = 50e-15

# gate oxide (F/um2, from toxe of 4.2 nm and 11.6 nm) and gate overlap (F/um) of the kit's devices
OXIDE = {"nfet_01v8_lvt": (8.2e-15, 0.24e-15), "pfet_01v8_lvt": (8.2e-15, 0.02e-15),
         "nfet_03v3_nvt": (3.0e-15, 0.24e-15)}
DRAIN_CAPACITANCE = 1.0e-15      # F/um of drain width, junction and overlap together
FIRST_NODE = 30e-15              # first-stage output besides the second stage's gate: cascode drains, Rz, wiring
MIDBAND = 100e3                  # Hz, where the CMFB loop gain is compared with the bench
POLE_SPACING = 5.0               # each extra pole of the CMFB loop over its crossing (design review R16)

# MIM area capacitance over its nominal, at the capacitance corners (kit parameters)
CAP_FACTOR = {"high": 2.23 / 2.0, "low": 1.78 / 2.0, None: 1.0}

# current budget: branch, current in A (choices; tail and second stage are sized)
IBIAS = 1e-6                     # reference current sunk into the block
BIAS = 3e-6                      # vbp, vbnc and vbpc branches from vdda
SENSE_TAIL = 0.5e-6              # each CMFB sensing pair
SENSE_SOURCE = 3 * SENSE_TAIL    # into the vcmo-side drains: the control diode then spans +-50 percent
CMFB = SENSE_SOURCE + SENSE_TAIL + (SENSE_SOURCE - SENSE_TAIL)
ICMFB_TAIL = 6e-6                # ICMFB input: two sensing devices at a quarter each, the replica at half
ICMFB_MIRROR = 0.5e-6            # into the ICMFB's PMOS mirror
ICMFB_RATIO = 10                 # of that mirror, which multiplies the replica side onto the output
ICMFB = ICMFB_TAIL + ICMFB_MIRROR * (1 + ICMFB_RATIO)
COMPARATOR = 1e-6                # average at 1 MHz, dynamic
TAIL_STEP = 4e-6                 # keeps the loads a whole number of two-finger units on each side
SECOND_STEP = 1e-6
VDSAT = 0.15                     # largest Vdsat of a current source or cascode at any corner
PAIR_GM_ID = 15.0                # input pair at tt
SECOND_GM_ID = 16.0              # second stage at the fastest corner

# mirror families, so that every current ratio is a finger ratio: finger width (um), current per finger (A)
NMOS_FINGER = (0.5, 0.125e-6)    # L = 4 um: sinks and every NMOS source from ibias
PMOS_FINGER = (4.0, 0.25e-6)     # L = 4 um: PMOS diode, tail and second-stage loads on vbp
LOAD_FINGER = (1.0, 0.5e-6)      # L = 2 um: first-stage loads and the CMFB control diode
PAIR_FINGER = 5.0
CASCODE_FINGER = {"ncas": (2.0, 0.25e-6), "pcas": (4.0, 0.5e-6), "sense_cascode": (4.0, 0.5e-6),
                  "control_cascode": (4.0, 0.5e-6)}
SECOND_FINGER = 2.0
NATIVE_FINGER = 0.42
ICMFB_FINGER = 2.5

# devices: name, kit device, length
OTA_DEVICES = [
    ("tail", "pfet_01v8_lvt", 4.0),
    ("pair", "pfet_01v8_lvt", 1.0),
    ("sink", "nfet_01v8_lvt", 4.0),
    ("ncas", "nfet_01v8_lvt", 2.0),
    ("pcas", "pfet_01v8_lvt", 2.0),
    ("load", "pfet_01v8_lvt", 2.0),
    ("second", "nfet_01v8_lvt", 0.5),
    ("second_load", "pfet_01v8_lvt", 4.0),
    ("sense", "nfet_03v3_nvt", 0.9),
    ("sense_diode", "nfet_03v3_nvt", 0.7),
    ("sense_tail", "nfet_01v8_lvt", 4.0),
    ("control", "pfet_01v8_lvt", 2.0),
    ("sense_source", "pfet_01v8_lvt", 4.0),
    ("sense_cascode", "pfet_01v8_lvt", 2.0),
    ("sense_mirror", "nfet_01v8_lvt", 4.0),
    ("control_cascode", "pfet_01v8_lvt", 2.0),
    ("icm_tail", "pfet_01v8_lvt", 4.0),
    ("icm_sense", "pfet_01v8_lvt", 1.0),
    ("icm_replica", "pfet_01v8_lvt", 1.0),
    ("icm_sink_out", "nfet_01v8_lvt", 4.0),
    ("icm_sink_in", "nfet_01v8_lvt", 4.0),
    ("icm_cascode_out", "nfet_01v8_lvt", 2.0),
    ("icm_cascode_in", "nfet_01v8_lvt", 2.0),
    ("icm_mirror_out", "pfet_01v8_lvt", 2.0),
    ("icm_mirror_in", "pfet_01v8_lvt", 2.0),
]


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def density_for_vdsat(kind, length, corners, target=VDSAT):
    """Largest Id/W at which Vdsat stays at or under target at every corner, read off the tables."""
    table = gmid.load(kind)
    length = gmid.table_length(kind, length)
    best = None
    for entry in corners:
        curve = table.curves[(entry["name"], length)]
        vdsat, id_w = curve["vdsat"], curve["id_w"]
        rising = np.maximum.accumulate(vdsat)
        if target < rising[0] or target > rising[-1]:
            raise ValueError(f"{kind} L = {length:g} um at {entry['name']}: Vdsat {target} V is off the table "
                             f"({rising[0]:.3f} to {rising[-1]:.3f} V)")
        density = float(np.exp(np.interp(target, rising, np.log(id_w))))
        best = density if best is None else min(best, density)
    return best


@dataclass
class Device:
    name: str
    kind: str
    length: float
    current: float               # A, per device
    width: float = 0.0           # um
    finger: float = 0.0          # um

    @property
    def fingers(self):
        return round(self.width / self.finger)

    @property
    def density(self):
        return self.current / self.width

    def at(self, corner, quantity):
        return gmid.lookup(self.kind, corner, self.length, quantity, at=self.density, by="id_w")


@dataclass
class Sizing:
    sensor: object
    corners: list
    resolution: float = 0.0
    lsb: float = 0.0             # F of dC
    full_scale: float = 0.0
    cref: float = 0.0
    unit: float = 0.0
    trim_lsb: float = 0.0
    trim_range: float = 0.0
    sense: float = 0.0
    trim_top: float = 0.0        # every trim unit's top plate, selected or not
    cint: float = 0.0
    icmfb_cap: float = 0.0
    summing: float = 0.0
    feedback: float = 0.0
    load: float = 0.0            # per side in p2: Cint in series with the summing node, comparator, wiring
    far_swing: float = 0.0       # far-plate step for the full-span common-mode charge, cap_nom
    target: float = 0.0          # crossing at the slowest corner
    settling_target: float = 0.0 # crossing that RESIDUE alone asks
    step: float = 0.0            # per side, V
    devices: dict = field(default_factory=dict)
    cc: float = 0.0
    nulling: float = 0.0
    tail: float = 0.0            # A
    fold: float = 0.0            # A through each cascode
    second: float = 0.0          # A per side
    gm1: dict = field(default_factory=dict)
    gm2: dict = field(default_factory=dict)
    ugf: dict = field(default_factory=dict)
    pole_ratio: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)     # corner: [(device, Vds - Vdsat)]
    settling: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)
    budget: list = field(default_factory=list)
    common: dict = field(default_factory=dict)       # corner: CMFB crossing, mid-band gain and its extra poles
    margin: dict = field(default_factory=dict)       # corner: (phase margin, with Cc halved), three-pole model
    input_noise: dict = field(default_factory=dict)  # corner: thermal input-referred density, V/sqrt(Hz)
    icmfb: dict = field(default_factory=dict)        # corner: ICMFB transconductance, gain, settling and residue
    rest: float = 0.0            # summing-node common-mode capacitance in p2 besides Cicm, F
    ladder: dict = field(default_factory=dict)
    weights: list = field(default_factory=list)          # C-2C bits, LSB first, F
    weights_loaded: list = field(default_factory=list)
    trim_dnl: float = 0.0

    def corner(self, name):
        return next(c for c in self.corners if c["name"] == name)


def charge_path(sizing):
    s = sizing.sensor
    pf = 1e-12
    sizing.resolution = bits(1, s.cycles)
    half_span = s.span_pf * pf / 2

    # reference: the span uses at most UTILISATION of the full scale 2 Cref Vref / Vexc
    sizing.unit = round_up(TRIM_RANGE * s.nominal_pf * pf / (255 / 8), UNIT_STEP)
    sizing.trim_lsb = sizing.unit / 8
    sizing.trim_range = 255 * sizing.trim_lsb
    sizing.cref = round_up(half_span * VEXC / (2 * VREF * UTILISATION), sizing.trim_lsb)
    sizing.full_scale = 2 * sizing.cref * VREF / VEXC
    sizing.lsb = 2 * sizing.full_scale / s.cycles

    # integrator: one cycle's largest step on each side within SWING_SHARE of the swing
    packet = VEXC * (half_span + sizing.trim_lsb / 2) + 2 * VREF * sizing.cref
    sizing.cint = round_up(packet / (2 * SWING * SWING_SHARE), CINT_STEP)
    sizing.step = packet / sizing.cint / 2

    # sense carries the sensor, the pad and the top plate of every trim unit, selected or not
    unit_pf = sizing.unit * 1e12
    sizing.trim_top = (31 * unit_pf + ladder_input(unit_pf)) * pf
    sizing.sense = s.nominal_pf * pf + sizing.trim_top + s.parasitic_pf * pf

    # ICMFB capacitors, switched: the full-span common-mode charge moves the far plates by FAR_PLATE_SWING
    sizing.icmfb_cap = round_up(VEXC * half_span / (2 * FAR_PLATE_SWING), UNIT_STEP)
    sizing.far_swing = VEXC * half_span / (2 * sizing.icmfb_cap)
    sizing.summing = sizing.sense + sizing.cref + sizing.icmfb_cap
    sizing.feedback = sizing.cint / (sizing.cint + sizing.summing)

    # OTA load in p2, and the crossing that leaves RESIDUE of the step at the end of p2
    sizing.load = sizing.cint * sizing.summing / (sizing.cint + sizing.summing) + COMPARATOR_INPUT + WIRING
    phase = s.phase_ns * 1e-9
    sizing.settling_target = math.log(1 / RESIDUE) / (2 * math.pi * sizing.feedback * phase)
    sizing.target = max(sizing.settling_target, UGF_FLOOR)

    # C-2C section: weights with clean inner nodes and with the parasitic allowance on each
    sizing.ladder = {"bridge": 2 * sizing.unit, "shunt": sizing.unit, "series": 2 * sizing.unit,
                     "termination": sizing.unit}
    sizing.weights = [w * 1e-12 for w in ladder_weights(unit_pf)]
    sizing.weights_loaded = [w * 1e-12 for w in ladder_weights(unit_pf, LADDER_PARASITIC * 1e15)]
    loaded = modulator_params(sizing, ladder_parasitic_ff=LADDER_PARASITIC * 1e15)
    sizing.trim_dnl = float(np.max(np.abs(trim_dnl(loaded))))


def modulator_params(sizing, **changes):
    """The behavioural loop's parameters for this sizing."""
    s = sizing.sensor
    values = dict(nominal_pf=s.nominal_pf, span_pf=s.span_pf, vexc=VEXC, vref=VREF, cycles=s.cycles,
                  cint_pf=sizing.cint * 1e12, cref_pf=sizing.cref * 1e12, sense_pf=sizing.sense * 1e12,
                  icmfb_pf=sizing.icmfb_cap * 1e12, vcmi=VCMI, vcmo=VCMO, vdda=VDD, unit_pf=sizing.unit * 1e12)
    values.update(changes)
    return ModulatorParams(**values)


def _finger_count(current, per_finger, multiple=1):
    return round_up(current / per_finger, multiple)


def size_devices(sizing):
    devices = {name: Device(name, kind, length, 0.0) for name, kind, length in OTA_DEVICES}
    pair = devices["pair"]

    # Cc follows the load; the least tail in TAIL_STEP gives gm1 = 2 pi target Cc at the slowest corner,
    # with the pair near PAIR_GM_ID at tt in whole groups of four fingers
    cc_goal = max(round(CC_SHARE * sizing.load / CC_STEP), 1) * CC_STEP
    density = gmid.lookup(pair.kind, "tt", pair.length, "id_w", at=PAIR_GM_ID, by="gm_id")
    tail = TAIL_STEP
    while True:
        pair.current = tail / 2
        pair.width = round_up(pair.current / density, 4 * PAIR_FINGER)
        if all(pair.at(c["name"], "gm_id") * pair.current / CAP_FACTOR[c.get("cap")]
               >= 2 * math.pi * sizing.target * cc_goal * (1 - 1e-9) for c in sizing.corners):
            break
        tail += TAIL_STEP
    sizing.tail = tail
    sizing.fold = tail / 2
    pair.finger = PAIR_FINGER

    # mirror families: widths are whole fingers at the family's current per finger
    nmos_w, nmos_i = NMOS_FINGER
    pmos_w, pmos_i = PMOS_FINGER
    currents = {"tail": tail, "sink": tail / 2 + sizing.fold, "ncas": sizing.fold, "pcas": sizing.fold,
                "load": sizing.fold, "sense": SENSE_TAIL / 2, "sense_diode": SENSE_TAIL / 2, "sense_tail": SENSE_TAIL,
                "sense_source": SENSE_SOURCE, "sense_cascode": SENSE_SOURCE - SENSE_TAIL,
                "sense_mirror": SENSE_SOURCE - SENSE_TAIL, "control": SENSE_SOURCE - SENSE_TAIL,
                "control_cascode": SENSE_SOURCE - SENSE_TAIL,
                "icm_tail": ICMFB_TAIL, "icm_sense": ICMFB_TAIL / 4, "icm_replica": ICMFB_TAIL / 2,
                "icm_sink_out": ICMFB_TAIL / 2 + ICMFB_RATIO * ICMFB_MIRROR,
                "icm_sink_in": ICMFB_TAIL / 2 + ICMFB_MIRROR,
                "icm_cascode_out": ICMFB_RATIO * ICMFB_MIRROR, "icm_cascode_in": ICMFB_MIRROR,
                "icm_mirror_out": ICMFB_RATIO * ICMFB_MIRROR, "icm_mirror_in": ICMFB_MIRROR}
    for name, current in currents.items():
        device = devices[name]
        device.current = current
        if name in ("sink", "sense_tail", "sense_mirror", "icm_sink_out", "icm_sink_in"):
            device.finger, per = nmos_w, nmos_i
        elif name in ("tail", "sense_source", "icm_tail"):
            device.finger, per = pmos_w, pmos_i
        elif name in ("load", "control", "icm_mirror_out", "icm_mirror_in"):
            device.finger, per = LOAD_FINGER
        elif name in ("icm_sense", "icm_replica"):
            # at the input pair's current density, so that they share its tail headroom (design review R15)
            device.finger, per = ICMFB_FINGER, ICMFB_FINGER * pair.current / pair.width
        elif name in ("icm_cascode_out", "icm_cascode_in"):
            device.finger, per = CASCODE_FINGER["ncas"]
        elif name in ("sense", "sense_diode"):
            device.finger, per = NATIVE_FINGER, current
        else:
            device.finger, per = CASCODE_FINGER[name]
        multiple = 4 if name in ("sink", "load", "sense_mirror", "icm_sense") else 1
        device.width = _finger_count(current, per, multiple) * device.finger
    # the replica is exactly two sensing devices, so that the ICMFB has no offset by density
    devices["icm_replica"].width = 2 * devices["icm_sense"].width
    sizing.devices = devices

    # Cc sets the crossing at the slowest corner, with the corner's MIM factor
    sizing.gm1 = {c["name"]: pair.at(c["name"], "gm_id") * pair.current for c in sizing.corners}
    slow = min(sizing.corners, key=lambda c: sizing.gm1[c["name"]] / CAP_FACTOR[c.get("cap")])
    cc = sizing.gm1[slow["name"]] / (2 * math.pi * sizing.target * CAP_FACTOR[slow.get("cap")])
    sizing.cc = math.floor(cc / CC_STEP + 1e-9) * CC_STEP
    sizing.ugf = {c["name"]: sizing.gm1[c["name"]] / (2 * math.pi * sizing.cc * CAP_FACTOR[c.get("cap")])
                  for c in sizing.corners}

    # second stage at the density that gives SECOND_GM_ID at the fastest corner, with the least current that puts
    # the output pole POLE_RATIO above the crossing at every corner, into the converter's load or the bench's,
    # whichever is larger
    fast = max(sizing.corners, key=lambda c: sizing.ugf[c["name"]])
    heaviest = max(sizing.load, BENCH_LOAD)
    density = gmid.lookup("nfet_01v8_lvt", fast["name"], 0.5, "id_w", at=SECOND_GM_ID, by="gm_id")
    need = max(POLE_RATIO * sizing.ugf[c["name"]] * 2 * math.pi * heaviest
               / gmid.lookup("nfet_01v8_lvt", c["name"], 0.5, "gm_id", at=density, by="id_w") for c in sizing.corners)
    second = devices["second"]
    second.finger = SECOND_FINGER
    second.width = round_up(round_up(need, SECOND_STEP) / density, 4 * SECOND_FINGER)

    # the width rounds up, so the least current that still meets POLE_RATIO at every corner is found again
    current = round_up(need, SECOND_STEP)
    while current > SECOND_STEP:
        lower = current - SECOND_STEP
        second.current = lower
        if all(second.at(c["name"], "gm_id") * lower / (2 * math.pi * heaviest) / sizing.ugf[c["name"]]
               >= POLE_RATIO for c in sizing.corners):
            current = lower
        else:
            break
    sizing.second = current
    second.current = current
    load = devices["second_load"]
    load.current = sizing.second
    load.finger = pmos_w
    load.width = _finger_count(sizing.second, pmos_i, 4) * pmos_w
    sizing.gm2 = {c["name"]: second.at(c["name"], "gm_id") * sizing.second for c in sizing.corners}
    sizing.pole_ratio = {c["name"]: sizing.gm2[c["name"]] / (2 * math.pi * heaviest) / sizing.ugf[c["name"]]
                         for c in sizing.corners}

    # nulling resistor puts the zero on the output pole in the converter
    sizing.nulling = (1 + sizing.load / sizing.cc) / sizing.gm2["tt"]


def headroom(sizing):
    """Vds - Vdsat of every saturated device at every corner, from the tables and the bias rules."""
    d = sizing.devices
    table = {}
    for c in sizing.corners:
        name = c["name"]
        vgs = {key: device.at(name, "vgs") for key, device in d.items()}
        vdsat = {key: device.at(name, "vdsat") for key, device in d.items()}
        source = VCMI + vgs["pair"]
        fold = vdsat["sink"] + BIAS_MARGIN
        first_out = vgs["second"]
        load_drain = VDD - vdsat["load"] - LOAD_MARGIN
        # a PMOS source and cascode hold the vcmo-side native drains at the loads' drain level (R10)
        sense_drain = load_drain
        sense_tail = VCMO - vgs["sense"] - vgs["sense_diode"]
        control = VDD - vgs["control"]
        rows = [
            ("tail", VDD - source - vdsat["tail"]),
            ("pair", source - fold - vdsat["pair"]),
            ("sink", fold - vdsat["sink"]),
            ("ncas", first_out - fold - vdsat["ncas"]),
            ("pcas", load_drain - first_out - vdsat["pcas"]),
            ("load", VDD - load_drain - vdsat["load"]),
            ("second", VCMO - SWING - vdsat["second"]),
            ("second_load", VDD - VCMO - SWING - vdsat["second_load"]),
            ("sense", sense_drain - sense_tail - vgs["sense_diode"] - vdsat["sense"]),
            ("sense_tail", sense_tail - vdsat["sense_tail"]),
            ("sense_source", VDD - sense_drain - vdsat["sense_source"]),
            ("sense_cascode", sense_drain - vgs["sense_mirror"] - vdsat["sense_cascode"]),
            ("sense_mirror", control - vdsat["sense_mirror"]),
        ]
        table[name] = rows
    sizing.headroom = table


def settling_and_noise(sizing):
    s = sizing.sensor
    phase = s.phase_ns * 1e-9
    for c in sizing.corners:
        name = c["name"]
        tau = 1 / (2 * math.pi * sizing.feedback * sizing.ugf[name])
        # the step starts at step / tau; the tail into Cc and the second stage into the load must keep up
        rate = min(sizing.tail / (sizing.cc * CAP_FACTOR[c.get("cap")]), sizing.second / sizing.load)
        sizing.settling[name] = {"tau": tau, "residue": math.exp(-phase / tau),
                                 "slope": sizing.step / tau / rate}
        kelvin = c["temp"] + 273.15
        # two resets a cycle on the switched capacitance, averaged over N cycles, referred to dC
        switched = sizing.sense + 2 * sizing.cref + sizing.icmfb_cap
        charge = math.sqrt(2 * BOLTZMANN * kelvin * switched * s.cycles)
        sizing.noise[name] = charge / (VEXC * s.cycles)


def gate_capacitance(device):
    """Gate capacitance in saturation, two thirds of the channel plus both overlaps, F."""
    oxide, overlap = OXIDE[device.kind]
    return 2 / 3 * oxide * device.width * device.length + 2 * overlap * device.width


def common_mode(sizing):
    """The output CMFB loop: crossing, gain at MIDBAND and the extra poles, against the differential loop.

    Both sensing pairs give gm_n between them from the vcmo-side drains, each device in series with its diode,
    and the control diode mirrors that onto each load at the ratio of fold to control current. The Miller
    capacitors integrate it as they do gm1.
    """
    d = sizing.devices
    ratio = d["load"].current / d["control"].current
    for c in sizing.corners:
        name = c["name"]
        cc = sizing.cc * CAP_FACTOR[c.get("cap")]
        # each sensing device sits over a diode of its own current, which halves gm_n
        sense = 1 / sum(1 / (d[key].at(name, "gm_id") * d[key].current) for key in ("sense", "sense_diode"))
        transconductance = ratio * sense
        crossing = transconductance / (2 * math.pi * cc)
        gm = {key: d[key].at(name, "gm_id") * d[key].current for key in ("control", "sense_mirror", "sense_cascode")}
        control = 2 * gate_capacitance(d["load"]) + gate_capacitance(d["control"])
        mirror = 2 * gate_capacitance(d["sense_mirror"])
        drains = gate_capacitance(d["sense_cascode"]) + DRAIN_CAPACITANCE * (d["sense_source"].width
                                                                            + 2 * d["sense"].width)
        poles = {"control": gm["control"] / (2 * math.pi * control),
                 "mirror": gm["sense_mirror"] / (2 * math.pi * mirror),
                 "drains": gm["sense_cascode"] / (2 * math.pi * drains)}
        sizing.common[name] = {"crossing": crossing, "midband_db": 20 * math.log10(crossing / MIDBAND),
                               "ratios": {key: pole / crossing for key, pole in poles.items()}}


def phase_margin(gm1, gm2, cc, load, first, nulling):
    """Phase margin of the Miller loop at unity feedback: dominant pole, output pole, nulling zero and the pole of
    the nulling resistor with the first-stage node, found at the frequency where the loop gain is one."""
    output = gm2 * cc / (2 * math.pi * (first * cc + first * load + cc * load))
    zero = 1 / (2 * math.pi * cc * (nulling - 1 / gm2))
    third = 1 / (2 * math.pi * nulling * first)

    def gain(f):
        return gm1 / (2 * math.pi * f * cc) * math.hypot(1, f / zero) / (math.hypot(1, f / output)
                                                                      * math.hypot(1, f / third))
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    f = math.sqrt(low * high)
    return 90 - math.degrees(math.atan(f / output)) + math.degrees(math.atan(f / zero)) \
        - math.degrees(math.atan(f / third))


def margins(sizing):
    """Phase margin into the bench's 2 pF with Cc as sized and halved (design review R17)."""
    second = sizing.devices["second"]
    first = gate_capacitance(second) + FIRST_NODE
    for c in sizing.corners:
        name = c["name"]
        cc = sizing.cc * CAP_FACTOR[c.get("cap")]
        args = (sizing.gm1[name], sizing.gm2[name])
        sizing.margin[name] = (phase_margin(*args, cc, BENCH_LOAD, first, sizing.nulling),
                               phase_margin(*args, cc / 2, BENCH_LOAD, first, sizing.nulling))


def thermal_noise(sizing):
    """Input-referred thermal density of the first stage, both sides: the pair, the sinks and the loads.

    The kit's channel noise follows 4 k T gm^2 Vdsat / Id for each device, which is about 1.2 to 1.6 times the
    long-channel 4 k T (2/3) gm at these densities.
    """
    d = sizing.devices
    for c in sizing.corners:
        name = c["name"]
        kelvin = c["temp"] + 273.15
        total = 0.0
        for key in ("pair", "sink", "load"):
            device = d[key]
            gm = device.at(name, "gm_id") * device.current
            total += gm ** 2 * device.at(name, "vdsat") / device.current
        gm1 = sizing.gm1[name]
        sizing.input_noise[name] = math.sqrt(2 * 4 * BOLTZMANN * kelvin * total) / gm1


def input_common_mode(sizing):
    """The ICMFB in p2 (design review R14): it settles on everything else on the summing nodes, C_rest / G,
    and holds them to 1 / (1 + T) with the feedback factor 2 Cicm / (2 Cicm + C_rest).

    G is the sensing pair's gm against the replica, times 1 + the mirror's ratio. The gain's output resistance is
    the mirror's output device, the NMOS side being cascoded, taken at the top of the far plates' swing
    (vcmo + FAR_PLATE_SWING, so |Vds| = 0.45 V, the tables' gds_id_450), where the packet leaves least gain.
    """
    if abs(VDD - VCMO - FAR_PLATE_SWING - gmid.VDS_WIDE) > 1e-9:
        raise ValueError("the tables' second drain voltage is not the mirror's at the top of the far-plate swing")
    d = sizing.devices
    phase = sizing.sensor.phase_ns * 1e-9
    inputs = 2 * (gate_capacitance(d["pair"]) + gate_capacitance(d["icm_sense"]))
    sizing.rest = sizing.sense + 2 * sizing.cref + 2 * sizing.cint + inputs
    feedback = 2 * sizing.icmfb_cap / (2 * sizing.icmfb_cap + sizing.rest)
    for c in sizing.corners:
        name = c["name"]

        def gm(key):
            return d[key].at(name, "gm_id") * d[key].current

        def gds(key):
            return d[key].at(name, "gds_id") * d[key].current

        sense, replica = 2 * gm("icm_sense"), gm("icm_replica")
        transconductance = (1 + ICMFB_RATIO) * sense * replica / (sense + replica)
        lower = gm("icm_cascode_out") / gds("icm_cascode_out") / (gds("icm_sink_out") + 2 * gds("icm_sense"))
        upper = 1 / (d["icm_mirror_out"].at(name, "gds_id_450") * d["icm_mirror_out"].current)
        gain = transconductance * lower * upper / (lower + upper)
        tau = sizing.rest / transconductance
        loop = feedback * gain
        sizing.icmfb[name] = {"gm": transconductance, "gain": gain, "tau": tau, "loop": loop,
                              "residue": math.exp(-phase / tau) + 1 / (1 + loop)}


def current_budget(sizing):
    sizing.budget = [
        ("reference and bias mirrors", BIAS),
        ("first-stage tail", sizing.tail),
        ("folding branches", 2 * sizing.fold),
        ("second stage, both sides", 2 * sizing.second),
        ("output CMFB", CMFB),
        ("ICMFB", ICMFB),
        ("comparator, average at 1 MHz", COMPARATOR),
    ]


def size(sensor=None, corners=None):
    sensor = sensor or load_sensor(DEFAULT_SENSOR)
    sizing = Sizing(sensor, corners or kit.corners())
    charge_path(sizing)
    size_devices(sizing)
    headroom(sizing)
    settling_and_noise(sizing)
    common_mode(sizing)
    margins(sizing)
    thermal_noise(sizing)
    input_common_mode(sizing)
    current_budget(sizing)
    return sizing


def far_plate_step(sizing, factor=1.0, offset=0.0):
    """Far-plate step for the full-span packet at a MIM factor, plus the charge that an ICMFB offset asks
    of the plates that join the summing nodes at vcmi in p2 (sense, Cref and both Cicm near plates)."""
    joined = sizing.sense + 2 * sizing.cref + 2 * sizing.icmfb_cap * factor
    return (sizing.far_swing * sizing.icmfb_cap + joined * abs(offset) / 2) / (sizing.icmfb_cap * factor)


def least(rows):
    return min(rows, key=lambda row: row[1])


def report(sizing, source="sensors/default.toml", date=None):
    s = sizing.sensor
    date = date or datetime.date.today().isoformat()
    fF, pF, uA, MHz = 1e15, 1e12, 1e6, 1e-6
    slow = min(sizing.ugf, key=sizing.ugf.get)
    fast = max(sizing.ugf, key=sizing.ugf.get)
    total = sum(current for _, current in sizing.budget)
    low_cap = far_plate_step(sizing, CAP_FACTOR["low"], ICMFB_OFFSET)
    lines = [
        f"<!-- Generated by python -m kirlo.design.sizing from {source}; make sizing writes it anew. -->",
        "# Front-end sizing for the default sensor",
        "",
        f"These figures come from `python -m kirlo.design.sizing` with `{source}`, run on {date}, "
        "using the gm/Id tables of kirlo/design/tables at the seven corners of the locked specification. "
        "The bias, CMFB, ICMFB and comparator currents are choices of the current budget. The tail and the "
        "second stage are sized from the load and the crossing target, and everything else is derived.",
        "",
        "## Charge path",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| sensor | {s.nominal_pf:g} pF nominal, {s.span_pf:g} pF span, {s.clock_mhz:g} MHz, N = {s.cycles}, "
        f"{s.parasitic_pf:g} pF on the sense pin |",
        f"| resolution, first order | {sizing.resolution:.3f} bits |",
        f"| Cref | {sizing.cref * fF:.1f} fF per side |",
        f"| full scale | plus and minus {sizing.full_scale * pF:.3f} pF, the span uses "
        f"{s.span_pf / 2 / (sizing.full_scale * pF) * 100:.0f} percent |",
        f"| LSB at N = {s.cycles} | {sizing.lsb * fF:.3f} fF |",
        f"| trim unit Cu | {sizing.unit * fF:.0f} fF, C-2C step Cu/8 = {sizing.trim_lsb * fF:.1f} fF |",
        f"| trim range | {sizing.trim_range * pF:.3f} pF |",
        f"| sense node | {sizing.sense * pF:.2f} pF: sensor {s.nominal_pf:g} pF, every trim unit's top plate "
        f"{sizing.trim_top * pF:.2f} pF, pin {s.parasitic_pf:g} pF |",
        f"| Cint | {sizing.cint * pF:.2f} pF per side |",
        f"| C-2C section | bridge {sizing.ladder['bridge'] * fF:.0f} fF, shunt {sizing.ladder['shunt'] * fF:.0f} fF "
        f"a bit, series {sizing.ladder['series'] * fF:.0f} fF, termination {sizing.ladder['termination'] * fF:.0f} fF |",
        "| C-2C weights, LSB first | " + ", ".join(f"{w * fF:.2f}" for w in sizing.weights) + " fF; with "
        f"{LADDER_PARASITIC * fF:.0f} fF on each inner node " + ", ".join(f"{w * fF:.2f}" for w in sizing.weights_loaded)
        + " fF |",
        f"| trim DNL with {LADDER_PARASITIC * fF:.0f} fF on each inner node | {sizing.trim_dnl:.2f} LSB, "
        f"the specification's limit is {TRIM_DNL} |",
        f"| ICMFB capacitors, switched | {sizing.icmfb_cap * fF:.0f} fF per side |",
        f"| far-plate step for the full span | {sizing.far_swing * 1e3:.0f} mV at cap_nom, "
        f"{low_cap * 1e3:.0f} mV at cap_low with {ICMFB_OFFSET * 1e3:.0f} mV of ICMFB offset |",
        f"| summing node in p2 | {sizing.summing * pF:.2f} pF, feedback factor {sizing.feedback:.3f} |",
        f"| OTA load in p2 | {sizing.load * pF:.2f} pF per side: Cint in series with the summing node, "
        f"{(sizing.load - COMPARATOR_INPUT - WIRING) * pF:.2f} pF, the comparator's {COMPARATOR_INPUT * fF:.0f} fF "
        f"and {WIRING * fF:.0f} fF of wiring |",
        f"| crossing target | {sizing.target * MHz:.2f} MHz at the slowest corner: {RESIDUE:g} of the step left "
        f"after {s.phase_ns:g} ns of p2 asks {sizing.settling_target * MHz:.2f} MHz, and the floor is "
        f"{UGF_FLOOR * MHz:g} MHz |",
        f"| largest step on each side | {sizing.step * 1e3:.0f} mV in one cycle, {SWING * 1e3:.0f} mV of swing |",
        "",
        "## Current budget at typical",
        "",
        "| branch | current (uA) |",
        "|---|---|",
    ]
    lines += [f"| {branch} | {current * uA:.1f} |" for branch, current in sizing.budget]
    lines += [f"| total, against the specification's limit of {CURRENT_LIMIT * uA:g} uA | {total * uA:.1f} |", "",
              "## OTA devices", "", "| device | kit device | W/L (um) in fingers | current (uA) | Id/W (uA/um) |",
              "|---|---|---|---|---|"]
    for device in sizing.devices.values():
        lines.append(f"| {device.name} | {device.kind} | {device.width:g} / {device.length:g} in {device.fingers} | "
                     f"{device.current * uA:.2f} | {device.density * uA:.3f} |")
    lines += ["", f"Cc is {sizing.cc * pF:.2f} pF at cap_nom and the nulling resistor {sizing.nulling / 1e3:.1f} kOhm. "
              f"The output pole is sized into {max(sizing.load, BENCH_LOAD) * pF:.2f} pF, the larger of the load in p2 "
              f"and the {BENCH_LOAD * pF:g} pF of the specification's unity-gain rows.",
              "", "## Crossing, output pole and settling", "",
              "| corner | gm1 (uS) | crossing (MHz) | gm2 (uS) | output pole over crossing | "
              "tau in p2 (ns) | residue after p2 | slope over slew rate | kT/C noise (fF of dC) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for c in sizing.corners:
        n = c["name"]
        st = sizing.settling[n]
        lines.append(f"| {n} | {sizing.gm1[n] * uA:.1f} | {sizing.ugf[n] * MHz:.2f} | {sizing.gm2[n] * uA:.1f} | "
                     f"{sizing.pole_ratio[n]:.2f} | {st['tau'] * 1e9:.1f} | {st['residue']:.2e} | "
                     f"{st['slope']:.2f} | {sizing.noise[n] * fF:.4f} |")
    lines += ["",
              f"The slowest crossing is {sizing.ugf[slow] * MHz:.2f} MHz at {slow} (target {sizing.target * MHz:.2f} MHz), "
              f"and the output pole sits {sizing.pole_ratio[fast]:.2f} times above the crossing at {fast} "
              f"(target {POLE_RATIO:g}). The integrator settles linearly in p2 when the step's initial slope stays "
              "under the slew rates of the tail into Cc and of the second stage into the load. What is left "
              "unsettled at the end of p2 is lost with the sense-node reset, in proportion to the packet, so it is "
              "a gain error that the signal and reference packets share and the count does not see. "
              f"The kT/C noise is referred to dC over one conversion, against an LSB of {sizing.lsb * fF:.3f} fF.",
              "",
              "## Output common-mode loop", "",
              "The CMFB's sensing pairs give gm_n between them from their vcmo-side drains, each native in series "
              "with a native diode of its own current that halves its gm/Id and doubles its linear range, and the "
              "control diode "
              f"mirrors that onto each first-stage load at {sizing.devices['load'].current / sizing.devices['control'].current:g} times. "
              "The Miller capacitors integrate it as they do gm1, so the common-mode crossing is that "
              "transconductance over 2 pi Cc. Its extra poles are the control node, loaded by the gates of both "
              "loads, the fold mirror's input and the sensing drains; design review R16 asks each to sit five "
              f"times above the crossing. The loop gain at {MIDBAND / 1e3:g} kHz is the figure that the cmloop "
              "bench is held to, because the bench's crossing also carries a notch from the Miller path just "
              "above it.", "",
              f"| corner | crossing (MHz) | gain at {MIDBAND / 1e3:g} kHz (dB) | control node over crossing | "
              "fold mirror over crossing | sensing drains over crossing |", "|---|---|---|---|---|---|"]
    for c in sizing.corners:
        n = c["name"]
        cm = sizing.common[n]
        ratios = cm["ratios"]
        lines.append(f"| {n} | {cm['crossing'] * MHz:.2f} | {cm['midband_db']:.1f} | {ratios['control']:.1f} | "
                     f"{ratios['mirror']:.1f} | {ratios['drains']:.1f} |")
    d = sizing.devices
    lines += ["", "## Input common-mode loop", "",
              "The ICMFB compares the mean of the summing nodes, through two PMOS devices at the input pair's "
              "current density, with a replica of both at vcmi, and folds the difference into NMOS sinks. A PMOS "
              f"mirror of {ICMFB_RATIO:g} to 1 multiplies the replica side onto the output, so G is "
              f"{1 + ICMFB_RATIO:g} times the pair's gm against the replica. The output resistance is the mirror's "
              "output device, the NMOS side being cascoded, at the top of the far plates' swing "
              f"({VCMO + FAR_PLATE_SWING:.2f} V), where the packet leaves least gain. In p2 the loop settles on "
              f"everything else on the summing nodes, C_rest = {sizing.rest * pF:.2f} pF (`sense`, both Cref, both "
              "Cint and the gates on the summing nodes), with tau = C_rest / G, and holds them to 1 / (1 + T) with "
              f"the feedback factor 2 Cicm / (2 Cicm + C_rest) = "
              f"{2 * sizing.icmfb_cap / (2 * sizing.icmfb_cap + sizing.rest):.3f}. The residue is "
              f"exp(-t / tau) after {s.phase_ns:g} ns plus 1 / (1 + T); design review R14 allows "
              f"{ICMFB_RESIDUE:g}. The ICMFB draws {ICMFB * uA:.1f} uA: {ICMFB_TAIL * uA:g} uA of tail, "
              f"{ICMFB_MIRROR * uA:g} uA into the mirror and {ICMFB_RATIO * ICMFB_MIRROR * uA:g} uA out of it.", "",
              "| corner | G (uS) | amplifier gain | loop gain T | tau (ns) | residue |", "|---|---|---|---|---|---|"]
    for c in sizing.corners:
        n = c["name"]
        icm = sizing.icmfb[n]
        lines.append(f"| {n} | {icm['gm'] * uA:.0f} | {icm['gain']:.0f} | {icm['loop']:.1f} | {icm['tau'] * 1e9:.1f} | "
                     f"{icm['residue']:.4f} |")
    lines += ["", "## Phase margin and noise", "",
              "The differential loop's phase margin comes from a three-pole model into the benches' "
              f"{BENCH_LOAD * pF:g} pF: the dominant pole, the output pole, the nulling zero with Rz = "
              f"{sizing.nulling / 1e3:.1f} kOhm, and the pole of Rz with the first-stage node. With Cc halved, as in "
              "the planted fault, the zero moves up with the crossing and keeps most of its lead (design review "
              "R17). The input-referred thermal density counts the pair, the folding sinks and the loads on both "
              "sides, each as 4 k T gm^2 Vdsat / Id, the kit's channel noise at these densities.", "",
              "| corner | phase margin (deg) | with Cc halved (deg) | thermal noise (nV/sqrt(Hz)) |",
              "|---|---|---|---|"]
    for c in sizing.corners:
        n = c["name"]
        kept, halved = sizing.margin[n]
        lines.append(f"| {n} | {kept:.1f} | {halved:.1f} | {sizing.input_noise[n] * 1e9:.1f} |")
    lines += ["",
              "## Headroom", "",
              "Least Vds - Vdsat of the saturated devices, with the folding nodes biased "
              f"{BIAS_MARGIN * 1e3:.0f} mV and the PMOS load drains {LOAD_MARGIN * 1e3:.0f} mV above Vdsat, the "
              f"inputs at vcmi = {VCMI} V and the outputs at vcmo plus and minus {SWING} V.", "",
              "| corner | least (mV) | device | tail | pair | sink | ncas | pcas | second | sense | sense_cascode |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in sizing.corners:
        n = c["name"]
        rows = dict(sizing.headroom[n])
        device, value = least(sizing.headroom[n])
        cells = " | ".join(f"{rows[k] * 1e3:.0f}" for k in ("tail", "pair", "sink", "ncas", "pcas", "second",
                                                           "sense", "sense_cascode"))
        lines.append(f"| {n} | {value * 1e3:.0f} | {device} | {cells} |")
    lines += ["", "## Budgets that do not close", ""]
    misses = misses_of(sizing)
    lines += [f"- {miss}" for miss in misses] if misses else ["Every budget above closes."]
    lines.append("")
    return "\n".join(lines)


def misses_of(sizing):
    found = []
    total = sum(current for _, current in sizing.budget)
    if total > CURRENT_LIMIT:
        found.append(f"current budget {total * 1e6:.1f} uA over {CURRENT_LIMIT * 1e6:g} uA")
    slow = min(sizing.ugf, key=sizing.ugf.get)
    if sizing.ugf[slow] < sizing.target * 0.999:
        found.append(f"crossing {sizing.ugf[slow] / 1e6:.2f} MHz at {slow}, under {sizing.target / 1e6:.2f} MHz")
    for name, ratio in sizing.pole_ratio.items():
        if ratio < POLE_RATIO * 0.999:
            found.append(f"output pole {ratio:.2f} times the crossing at {name}, under {POLE_RATIO:g}")
    for name, rows in sizing.headroom.items():
        device, value = least(rows)
        if value < LEAST_HEADROOM:
            found.append(f"headroom {value * 1e3:.0f} mV on {device} at {name}, under {LEAST_HEADROOM * 1e3:.0f} mV")
    if sizing.trim_dnl > TRIM_DNL:
        found.append(f"trim DNL {sizing.trim_dnl:.2f} LSB with {LADDER_PARASITIC * 1e15:.0f} fF on each C-2C "
                     f"inner node, over {TRIM_DNL}")
    for name, cm in sizing.common.items():
        for pole, ratio in cm["ratios"].items():
            if ratio < POLE_SPACING:
                found.append(f"CMFB {pole} pole {ratio:.1f} times the common-mode crossing at {name}, "
                             f"under {POLE_SPACING:g}")
    for name, icm in sizing.icmfb.items():
        if icm["residue"] > ICMFB_RESIDUE:
            found.append(f"ICMFB residue {icm['residue']:.3f} at {name}, over {ICMFB_RESIDUE:g}")
    for name, st in sizing.settling.items():
        if st["slope"] >= 1:
            found.append(f"the step slews at {name}: its initial slope is {st['slope']:.2f} times the slew rate")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirlo.design.sizing")
    parser.add_argument("--sensor", default=str(DEFAULT_SENSOR))
    parser.add_argument("--doc", help="write the design note here")
    parser.add_argument("--date")
    args = parser.parse_args(argv)
    try:
        sensor = load_sensor(args.sensor)
        sizing = size(sensor)
    except (ValueError, gmid.GmidError, kit.KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    source = Path(args.sensor)
    try:
        source = source.resolve().relative_to(ROOT)
    except ValueError:
        pass
    text = report(sizing, str(source), args.date)
    print(text)
    misses = misses_of(sizing)
    if misses:
        print(f"sizing: {source} does not close: " + "; ".join(misses), file=sys.stderr)
        return 1
    if args.doc:
        Path(args.doc).parent.mkdir(parents=True, exist_ok=True)
        Path(args.doc).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())


# the OTA's typed parameters

# bias diodes and their feet: (W, L, fingers), chosen on the schematic at the seven corners
NCAS_BIAS = (8.0, 2.0, 4)
NCAS_FOOT = (0.5, 3.0, 1)
PCAS_BIAS = (8.0, 2.0, 2)
PCAS_FOOT = (0.5, 2.0, 1)
STARTUP = (0.42, 4.0, 1)
NULLING_L = 0.9
NULLING_SHEET = 8.9e3            # ohm a square, native in triode with its gate on vdda and 0.6 V across, tt
CHOPPER = {"chop_input": ("nfet_01v8_lvt", 2.0, 0.35, 4), "chop_fold": ("nfet_01v8_lvt", 2.0, 0.35, 4),
           "chop_load": ("pfet_01v8_lvt", 4.0, 0.35, 4)}


def ota_params(sizing):
    """The OTA's generator parameters for this sizing; a sizing whose budgets do not close is refused."""
    from kirlo.params import (CascodeMirrorParams, ChopperParams, MirrorParams, MosParams, OtaParams,
                              PairParams, ParamError, RingParams)

    misses = misses_of(sizing)
    if misses:
        raise ParamError("the sizing does not close: " + "; ".join(misses))
    d = sizing.devices
    n_ring, p_ring = RingParams("ptap"), RingParams("ntap")

    def mos(name):
        device = d[name]
        return MosParams(device.kind, round(device.width, 6), device.length, device.fingers)

    def pair(name, ring):
        device = d[name]
        return PairParams(device.kind, round(device.width, 6), device.length, device.fingers, ring=ring,
                          pattern="cc" if device.fingers >= 8 else "id")

    def plain(kind, size):
        return MosParams(kind, *size)

    nmos_w, nmos_i = NMOS_FINGER
    pmos_w, pmos_i = PMOS_FINGER
    unit = round(IBIAS / nmos_i)
    diode = round(IBIAS / pmos_i)
    ncas = d["ncas"]
    reference = CascodeMirrorParams("nfet_01v8_lvt", w=unit * nmos_w, l=d["sink"].length, fingers=unit,
                                    w_cascode=unit * nmos_w, l_cascode=ncas.length, fingers_cascode=unit,
                                    ratio=1, ring=n_ring, pattern="cc")
    tail = d["tail"]
    mirror = MirrorParams("pfet_01v8_lvt", w=diode * pmos_w, l=tail.length, fingers=diode,
                          ratio=tail.fingers // diode, ring=p_ring, pattern="id")
    second = d["second"]
    nulling_w = max(round_up(NULLING_L * NULLING_SHEET / sizing.nulling, 0.01), 0.42)
    chopper = {name: ChopperParams(kind, w, l, fingers, ring=n_ring if kind.startswith("n") else p_ring)
               for name, (kind, w, l, fingers) in CHOPPER.items()}
    return OtaParams(
        pair=pair("pair", p_ring), tail=mirror, reference=reference,
        sinks=pair("sink", n_ring), ncas=mos("ncas"), pcas=mos("pcas"), loads=pair("load", p_ring),
        second=PairParams("nfet_01v8_lvt", round(second.width, 6), second.length, second.fingers, ring=n_ring,
                          pattern="cc" if second.fingers >= 8 else "id"),
        second_loads=pair("second_load", p_ring),
        nulling=MosParams("nfet_03v3_nvt", nulling_w, NULLING_L, 1),
        cc_units=round(sizing.cc / 100e-15), cc_unit=6.92,
        sense=mos("sense"), sense_diode=mos("sense_diode"),
        sense_tail=mos("sense_tail"), sense_source=mos("sense_source"), sense_cascode=mos("sense_cascode"),
        sense_mirror=MirrorParams("nfet_01v8_lvt", round(d["sense_mirror"].width, 6), d["sense_mirror"].length,
                                  d["sense_mirror"].fingers, ratio=1, ring=n_ring, pattern="cc"),
        control=mos("control"), control_cascode=mos("control_cascode"),
        bias_sink=MosParams("nfet_01v8_lvt", unit * nmos_w, d["sink"].length, unit),
        ncas_bias=plain("nfet_01v8_lvt", NCAS_BIAS), ncas_foot=plain("nfet_01v8_lvt", NCAS_FOOT),
        pcas_bias=plain("pfet_01v8_lvt", PCAS_BIAS), pcas_foot=plain("pfet_01v8_lvt", PCAS_FOOT),
        pmos_source=MosParams("pfet_01v8_lvt", diode * pmos_w, tail.length, diode),
        startup=plain("nfet_01v8_lvt", STARTUP),
        icm_tail=mos("icm_tail"),
        icm_sense=PairParams("pfet_01v8_lvt", round(d["icm_sense"].width, 6), d["icm_sense"].length,
                             d["icm_sense"].fingers, ring=p_ring, pattern="cc"),
        icm_replica=mos("icm_replica"), icm_sink_out=mos("icm_sink_out"), icm_sink_in=mos("icm_sink_in"),
        icm_cascode_out=mos("icm_cascode_out"), icm_cascode_in=mos("icm_cascode_in"),
        icm_mirror_out=mos("icm_mirror_out"), icm_mirror_in=mos("icm_mirror_in"),
        **chopper)
