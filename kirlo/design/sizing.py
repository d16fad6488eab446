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
BIAS_MARGIN = 0.10               # Vds - Vdsat that the bias gives the folding sinks and PMOS loads
ICMFB_OFFSET = 3e-3              # replica offset the ICMFB capacitors must absorb (design review R11)
LADDER_PARASITIC = 8e-15         # most parasitic capacitance allowed on a C-2C inner node (design review R5)
TRIM_DNL = 0.5                   # the specification's limit, in trim LSB
FAR_PLATE_SWING = 0.2            # far-plate step for the full-span common-mode charge at cap_nom (R19)
CC_STEP = 50e-15
FINGER = 5.0                     # um, finger width of the input pair

# MIM area capacitance over its nominal, at the capacitance corners (kit parameters)
CAP_FACTOR = {"high": 2.23 / 2.0, "low": 1.78 / 2.0, None: 1.0}

# current budget: branch, current in A (choices; tail and second stage are sized)
BIAS = 3e-6
CMFB = 3e-6
ICMFB = 3e-6
COMPARATOR = 1e-6                # average at 1 MHz, dynamic
CURRENT_STEP = 0.5e-6
VDSAT = 0.15                     # largest Vdsat of a current source or cascode at any corner
PAIR_GM_ID = 15.0                # input pair at tt
SECOND_GM_ID = 16.0              # second stage at the fastest corner

# devices: name, kit device, length
OTA_DEVICES = [
    ("tail", "pfet_01v8_lvt", 1.0),
    ("pair", "pfet_01v8_lvt", 1.0),
    ("sink", "nfet_01v8_lvt", 2.0),
    ("ncas", "nfet_01v8_lvt", 0.5),
    ("pcas", "pfet_01v8_lvt", 0.5),
    ("load", "pfet_01v8_lvt", 2.0),
    ("second", "nfet_01v8_lvt", 0.5),
    ("second_load", "pfet_01v8_lvt", 1.0),
    ("cmfb_pair", "nfet_03v3_nvt", 0.9),
    ("cmfb_sink", "nfet_01v8_lvt", 2.0),
    ("cmfb_load", "pfet_01v8_lvt", 1.0),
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


def size_devices(sizing):
    devices = {name: Device(name, kind, length, 0.0) for name, kind, length in OTA_DEVICES}
    pair = devices["pair"]

    # Cc follows the load; the least tail in CURRENT_STEP gives gm1 = 2 pi target Cc at the slowest corner,
    # with the pair near PAIR_GM_ID at tt in whole groups of four fingers
    cc_goal = max(round(CC_SHARE * sizing.load / CC_STEP), 1) * CC_STEP
    density = gmid.lookup(pair.kind, "tt", pair.length, "id_w", at=PAIR_GM_ID, by="gm_id")
    tail = CURRENT_STEP
    while True:
        pair.current = tail / 2
        pair.width = round_up(pair.current / density, 4 * FINGER)
        if all(pair.at(c["name"], "gm_id") * pair.current / CAP_FACTOR[c.get("cap")]
               >= 2 * math.pi * sizing.target * cc_goal * (1 - 1e-9) for c in sizing.corners):
            break
        tail += CURRENT_STEP
    sizing.tail = tail
    sizing.fold = tail / 2
    devices["tail"].current = tail
    devices["sink"].current = tail / 2 + sizing.fold
    for name in ("ncas", "pcas", "load"):
        devices[name].current = sizing.fold
    devices["cmfb_pair"].current = CMFB / 4
    devices["cmfb_sink"].current = CMFB / 2
    devices["cmfb_load"].current = CMFB / 4
    for name in ("tail", "sink", "ncas", "pcas", "load", "cmfb_pair", "cmfb_sink", "cmfb_load"):
        device = devices[name]
        device.width = round_up(device.current / density_for_vdsat(device.kind, device.length, sizing.corners), 0.5)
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
    sizing.second = round_up(need, CURRENT_STEP)
    second = devices["second"]
    second.current = sizing.second
    second.width = round_up(sizing.second / density, 0.5)
    load = devices["second_load"]
    load.current = sizing.second
    load.width = round_up(sizing.second / density_for_vdsat(load.kind, load.length, sizing.corners), 0.5)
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
        load_drain = VDD - vdsat["load"] - BIAS_MARGIN
        cmfb_tail = VCMO - vgs["cmfb_pair"]
        # PMOS cascode branches hold the native drains near vdda (design review R10)
        cmfb_drain = VDD - vdsat["cmfb_load"] - BIAS_MARGIN
        rows = [
            ("tail", VDD - source - vdsat["tail"]),
            ("pair", source - fold - vdsat["pair"]),
            ("sink", fold - vdsat["sink"]),
            ("ncas", first_out - fold - vdsat["ncas"]),
            ("pcas", load_drain - first_out - vdsat["pcas"]),
            ("load", VDD - load_drain - vdsat["load"]),
            ("second", VCMO - SWING - vdsat["second"]),
            ("second_load", VDD - VCMO - SWING - vdsat["second_load"]),
            ("cmfb_pair", cmfb_drain - cmfb_tail - vdsat["cmfb_pair"]),
            ("cmfb_sink", cmfb_tail - vdsat["cmfb_sink"]),
            ("cmfb_load", VDD - cmfb_drain - vdsat["cmfb_load"]),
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
        "The OTA's currents are choices of the current budget, and everything else is derived.",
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
              "## OTA devices", "", "| device | kit device | W/L (um) | current (uA) | Id/W (uA/um) |",
              "|---|---|---|---|---|"]
    for device in sizing.devices.values():
        lines.append(f"| {device.name} | {device.kind} | {device.width:g} / {device.length:g} | "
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
              "## Headroom", "",
              "Least Vds - Vdsat of the saturated devices, with the folding nodes and the PMOS load drains biased "
              f"{BIAS_MARGIN * 1e3:.0f} mV above Vdsat, the inputs at vcmi = {VCMI} V and the outputs at "
              f"vcmo plus and minus {SWING} V.", "",
              "| corner | least (mV) | device | tail | pair | sink | ncas | pcas | second | cmfb_pair |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for c in sizing.corners:
        n = c["name"]
        rows = dict(sizing.headroom[n])
        device, value = least(sizing.headroom[n])
        cells = " | ".join(f"{rows[k] * 1e3:.0f}" for k in ("tail", "pair", "sink", "ncas", "pcas", "second",
                                                           "cmfb_pair"))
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
