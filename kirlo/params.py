"""Typed parameters of kirlo's primitives. Every class checks its values against the kit and the project's rules."""

from dataclasses import dataclass, field

from kirlo.tech import DEVICES, RULES, GRID, snap


class ParamError(ValueError):
    pass


def _require(ok, name, value, allowed):
    if not ok:
        raise ParamError(f"{name} = {value!r} is out of range: allowed {allowed}")


def _on_grid(name, value):
    steps = value / GRID
    _require(abs(steps - round(steps)) < 1e-6, name, value, f"a multiple of the {GRID} um grid")


RING_KINDS = ("ptap", "ntap", "double")
PAIR_PATTERNS = ("cc", "id")
MIRROR_PATTERNS = ("cc", "id")


def _ring_suits(device, ring):
    _require(device in DEVICES, "device", device, ", ".join(sorted(DEVICES)))
    if DEVICES[device]["polarity"] == "n":
        _require(ring.kind in ("ptap", "double"), "ring kind", ring.kind, f"ptap or double around {device}")
    else:
        _require(ring.kind in ("ntap", "double"), "ring kind", ring.kind, f"ntap or double around {device}")


def _common(params, patterns):
    """Checks that every matched primitive shares: pattern, dummies and ring."""
    _require(params.pattern in patterns, "pattern", params.pattern, ", ".join(patterns))
    _require(isinstance(params.dummies, int) and 1 <= params.dummies <= 4, "dummies", params.dummies, "1 to 4")
    _ring_suits(params.device, params.ring)


def _ratio(ratio):
    _require(isinstance(ratio, int) and 1 <= ratio <= 16, "ratio", ratio, "an integer 1 to 16")


@dataclass(frozen=True)
class MosParams:
    device: str
    w: float            # total width over all fingers, um
    l: float            # um
    fingers: int = 1

    def __post_init__(self):
        _require(self.device in DEVICES, "device", self.device, ", ".join(sorted(DEVICES)))
        spec = DEVICES[self.device]
        _require(isinstance(self.fingers, int) and self.fingers >= 1, "fingers", self.fingers,
                 "an integer of 1 or more")
        _require(spec["l_min"] - 1e-9 <= self.l <= spec["l_max"] + 1e-9, "l", self.l,
                 f"{spec['l_min']} to {spec['l_max']} um for {self.device}")
        _on_grid("l", self.l)
        _require(self.finger_w >= spec["w_min"] - 1e-9, "w", self.w,
                 f"at least {spec['w_min']} um per finger for {self.device} "
                 f"({spec['w_min'] * self.fingers:g} um over {self.fingers} fingers)")
        _on_grid("w / fingers", self.finger_w)

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    @property
    def model(self):
        return DEVICES[self.device]["model"]


@dataclass(frozen=True)
class RingParams:
    kind: str = "ptap"
    width: float = 0.34     # tap width, um
    pitch: float = 0.5      # contact pitch along the ring, um

    def __post_init__(self):
        _require(self.kind in RING_KINDS, "ring kind", self.kind, ", ".join(RING_KINDS))
        least_width = snap(RULES["licon.size"] + 2 * RULES["licon.diff.enclose.end"])
        _require(least_width <= self.width <= 5.0, "ring width", self.width, f"{least_width:.2f} to 5 um")
        _on_grid("ring width", self.width)
        least_pitch = snap(RULES["mcon.size"] + RULES["mcon.space"])
        _require(least_pitch <= self.pitch <= 5.0, "ring contact pitch", self.pitch,
                 f"{least_pitch:.2f} to 5 um")
        _on_grid("ring contact pitch", self.pitch)


@dataclass(frozen=True)
class PairParams:
    device: str
    w: float                # total width of each device, um
    l: float
    fingers: int            # fingers of each device
    dummies: int = 1        # dummy fingers at each row end, and dummy rows above and below (cc)
    ring: RingParams = field(default_factory=RingParams)
    pattern: str = "cc"
    cross: bool = False     # each device's gate on the other's drain
    split: bool = False     # each device on its own source, sa and sb
    centre_source: bool = False     # one row: the shared source's track between the two drains' tracks

    def __post_init__(self):
        _common(self, PAIR_PATTERNS)
        _require(isinstance(self.fingers, int) and self.fingers >= 4 and self.fingers % 4 == 0,
                 "fingers", self.fingers,
                 f"a multiple of 4 for a {'common-centroid' if self.pattern == 'cc' else 'interdigitated'} "
                 "pair (two-finger units, mirrored)")
        for name in ("cross", "split", "centre_source"):
            _require(isinstance(getattr(self, name), bool), name, getattr(self, name), "True or False")
        _require(not self.centre_source or (self.pattern == "id" and not self.split), "centre_source",
                 self.centre_source, "False, or True for an interdigitated pair on a shared source")
        self.mos

    @property
    def mos(self):
        return MosParams(self.device, self.w, self.l, self.fingers)

    @property
    def units(self):
        """Two-finger units of each device."""
        return self.fingers // 2


def _units(fingers, ratio, pattern):
    """Two-finger units of the reference and the output, checked for a symmetric placement."""
    _require(isinstance(fingers, int) and fingers >= 2 and fingers % 2 == 0, "fingers", fingers,
             "an even number of 2 or more (two-finger units)")
    reference = fingers // 2
    output = ratio * reference
    if pattern == "cc":
        _require(reference % 2 == 0, "fingers", fingers,
                 "a multiple of 4 for a common-centroid mirror (units split over two rows)")
    else:
        _require(reference % 2 == 0 or output % 2 == 0, "ratio", ratio,
                 f"an even ratio with {reference} reference units, for an interdigitated row "
                 "that is symmetric about its centre")
    return reference, output


@dataclass(frozen=True)
class MirrorParams:
    device: str
    w: float                # reference device, total width
    l: float
    fingers: int            # reference device
    ratio: int = 1          # output over reference
    dummies: int = 1
    ring: RingParams = field(default_factory=RingParams)
    pattern: str = "cc"

    def __post_init__(self):
        _common(self, MIRROR_PATTERNS)
        _ratio(self.ratio)
        _units(self.fingers, self.ratio, self.pattern)
        self.mos

    @property
    def mos(self):
        return MosParams(self.device, self.w, self.l, self.fingers)

    @property
    def output(self):
        return MosParams(self.device, self.w * self.ratio, self.l, self.fingers * self.ratio)

    @property
    def units(self):
        return _units(self.fingers, self.ratio, self.pattern)


@dataclass(frozen=True)
class CascodeMirrorParams:
    device: str
    w: float                # lower reference device
    l: float
    fingers: int
    w_cascode: float        # cascode reference device
    l_cascode: float
    fingers_cascode: int
    ratio: int = 1
    dummies: int = 1
    ring: RingParams = field(default_factory=RingParams)
    pattern: str = "cc"

    def __post_init__(self):
        _common(self, MIRROR_PATTERNS)
        _ratio(self.ratio)
        _units(self.fingers, self.ratio, self.pattern)
        _units(self.fingers_cascode, self.ratio, self.pattern)
        self.mos
        self.cascode

    @property
    def mos(self):
        return MosParams(self.device, self.w, self.l, self.fingers)

    @property
    def cascode(self):
        try:
            return MosParams(self.device, self.w_cascode, self.l_cascode, self.fingers_cascode)
        except ParamError as error:
            raise ParamError(f"cascode: {error}") from None


@dataclass(frozen=True)
class ChopperParams:
    device: str
    w: float                # each switch, total width
    l: float
    fingers: int            # each switch
    dummies: int = 1
    ring: RingParams = field(default_factory=RingParams)
    pattern: str = "cc"

    def __post_init__(self):
        _common(self, MIRROR_PATTERNS)
        step = 4 if self.pattern == "cc" else 2
        _require(isinstance(self.fingers, int) and self.fingers >= step and self.fingers % step == 0,
                 "fingers", self.fingers,
                 f"a multiple of {step} per switch, so that each switch of the quad is placed symmetrically")
        self.mos

    @property
    def mos(self):
        return MosParams(self.device, self.w, self.l, self.fingers)


@dataclass(frozen=True)
class CapArrayParams:
    unit: float = 6.92              # side of the square capm of one unit, um (100 fF)
    groups: tuple = (1, 2, 4, 8, 16)
    plane: tuple = None             # grounded met1 plane under each group; None puts one under all
    dummies: int = 1                # rings of dummy units around the array
    ring: RingParams = field(default_factory=RingParams)

    def __post_init__(self):
        _require(1.0 <= self.unit <= 30.0, "unit", self.unit, "1 to 30 um (capm width)")
        _on_grid("unit", self.unit)
        _require(isinstance(self.groups, tuple) and self.groups
                 and all(isinstance(n, int) and n >= 1 for n in self.groups),
                 "groups", self.groups, "a tuple of unit counts of 1 or more")
        odd = [n for n in self.groups if n % 2]
        _require(len(odd) <= 1, "groups", self.groups,
                 "at most one group with an odd count, which takes the centre unit")
        _require(self.plane is None or (isinstance(self.plane, tuple) and len(self.plane) == len(self.groups)
                                        and all(isinstance(flag, bool) for flag in self.plane)),
                 "plane", self.plane, f"None or a tuple of {len(self.groups)} booleans")
        _require(isinstance(self.dummies, int) and 1 <= self.dummies <= 2, "dummies", self.dummies, "1 or 2")
        _require(self.ring.kind in ("ptap", "double"), "ring kind", self.ring.kind, "ptap or double around capacitors")

    @property
    def planes(self):
        return self.plane if self.plane is not None else (True,) * len(self.groups)

    @property
    def unit_farads(self):
        """Nominal unit capacitance from the kit's MIM model, 2 fF/um2 over (w + 0.15)(l + 0.15)."""
        return 2e-15 * (self.unit + 0.15) ** 2


# sensor description
TRIM_RANGE = 1.5        # trim array range over the nominal capacitance
GAP_NS = 50.0           # non-overlap on each side of p2
LEAST_PHASE_NS = 100.0
SENSOR_KEYS = {"nominal_pf", "span_pf", "clock_mhz", "cycles", "parasitic_pf"}


@dataclass(frozen=True)
class SensorParams:
    nominal_pf: float
    span_pf: float
    clock_mhz: float
    cycles: int
    parasitic_pf: float = 0.0

    def __post_init__(self):
        for name in ("nominal_pf", "span_pf", "clock_mhz", "parasitic_pf"):
            value = getattr(self, name)
            _require(isinstance(value, (int, float)) and not isinstance(value, bool), name, value, "a number")
        _require(0.1 <= self.nominal_pf <= 50, "nominal_pf", self.nominal_pf, "0.1 to 50 pF")
        limit = (TRIM_RANGE - 1) * self.nominal_pf * 2
        _require(0 < self.span_pf <= limit + 1e-12, "span_pf", self.span_pf,
                 f"above 0 and up to {limit:g} pF, so that nominal_pf plus half the span stays inside the trim "
                 f"range of {TRIM_RANGE:g} x nominal_pf")
        fastest = 1e3 / (2 * LEAST_PHASE_NS + 2 * GAP_NS)
        _require(0 < self.clock_mhz <= fastest, "clock_mhz", self.clock_mhz,
                 f"above 0 and up to {fastest:.3g} MHz, which leaves {LEAST_PHASE_NS:g} ns for p1 and p2 "
                 f"beside the {GAP_NS:g} ns gaps")
        _require(isinstance(self.cycles, int) and not isinstance(self.cycles, bool) and self.cycles >= 2,
                 "cycles", self.cycles, "an integer of 2 or more")
        _require(0 <= self.parasitic_pf <= 50, "parasitic_pf", self.parasitic_pf, "0 to 50 pF")

    @property
    def phase_ns(self):
        """Length of p1 and of p2."""
        return (1e3 / self.clock_mhz - 2 * GAP_NS) / 2


def load_sensor(path):
    """Read a sensor description from a TOML file."""
    import tomllib
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise ParamError(f"no sensor description at {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"cannot read {path}: {error}") from None
    unknown = sorted(set(data) - SENSOR_KEYS)
    missing = sorted(SENSOR_KEYS - {"parasitic_pf"} - set(data))
    if unknown or missing:
        parts = ([f"unknown keys {', '.join(unknown)}"] if unknown else []) + \
                ([f"missing keys {', '.join(missing)}"] if missing else [])
        raise ParamError(f"{path}: " + "; ".join(parts))
    return SensorParams(**data)


# OTA

def _kind(name, params, device):
    _require(params.device == device, f"{name} device", params.device, device)


def _family(name, params, reference):
    """Same length and finger width as the device it mirrors, so the current ratio is the finger ratio."""
    same = (abs(params.l - reference.l) < 1e-9 and abs(params.finger_w - reference.finger_w) < 1e-9
            and params.device == reference.device)
    _require(same, name, f"{params.device} {params.w:g}/{params.l:g} in {params.fingers} fingers", 
             f"{reference.device} at L = {reference.l:g} um in {reference.finger_w:g} um fingers, "
             "as the device it mirrors")


@dataclass(frozen=True)
class OtaParams:
    pair: PairParams                    # input pair, its well on the tail
    tail: MirrorParams                  # PMOS bias diode (reference) and the tail (output), gates on vbp
    reference: CascodeMirrorParams      # ibias diode under its cascode, and the cascoded sink that feeds the PMOS diode
    sinks: PairParams                   # folding sinks on the NMOS reference
    ncas: MosParams                     # NMOS cascode, each side
    pcas: MosParams                     # PMOS cascode, each side
    loads: PairParams                   # first-stage PMOS loads on the CMFB control
    second: PairParams                  # second-stage NMOS
    second_loads: PairParams            # second-stage PMOS loads on vbp
    chop_input: ChopperParams
    chop_fold: ChopperParams
    chop_load: ChopperParams
    nulling: MosParams                  # native in triode, gate on vdda
    cc_units: int                       # MIM units of Cc on each side
    cc_unit: float                      # capm side of one unit, um
    sense: MosParams                    # CMFB sensing device, native, two against each output
    sense_diode: MosParams              # native diode under each sensing device, halving its gm/Id
    sense_tail: MosParams               # NMOS tail of each sensing pair
    sense_source: MosParams             # PMOS source into the vcmo-side drains, on vbp
    sense_cascode: MosParams            # PMOS cascode that holds those drains near vdda
    sense_mirror: MirrorParams          # NMOS 1:1 from the cascode onto the control diode
    control: MosParams                  # CMFB control diode, mirrored onto the loads
    control_cascode: MosParams          # its cascode, a copy of the loads' cascode
    bias_sink: MosParams                # NMOS sink under the vbpc stack
    ncas_bias: MosParams                # diode that sets vbnc, a copy of the NMOS cascode
    ncas_foot: MosParams                # under it, gate on vbnc, sets the folding nodes' level
    pcas_bias: MosParams                # diode that sets vbpc, a copy of the PMOS cascode
    pcas_foot: MosParams                # above it, gate on vbpc, sets the loads' drain level
    pmos_source: MosParams              # PMOS source that feeds the vbnc diode
    startup: MosParams                  # lifts vbnc while the bias has no current
    icm_tail: MosParams                 # ICMFB: PMOS tail on vbp
    icm_sense: PairParams               # PMOS devices on the two summing nodes, drains and sources together
    icm_replica: MosParams              # PMOS at vcmi, as wide as both sensing devices
    icm_sink_out: MosParams             # NMOS sink under the sensing drains, on the output side
    icm_sink_in: MosParams              # NMOS sink under the replica, on the mirror's side
    icm_cascode_out: MosParams          # NMOS cascodes on vbnc
    icm_cascode_in: MosParams
    icm_mirror_in: MosParams            # PMOS mirror onto the output, uncascoded so that it swings to 0.9 V,
                                        # in the loads' fingers so that its gates load the mirror node lightly
    icm_mirror_out: MosParams

    def __post_init__(self):
        n, p, native = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
        for name, device in (("pair", p), ("tail", p), ("reference", n), ("sinks", n), ("ncas", n), ("pcas", p),
                             ("loads", p), ("second", n), ("second_loads", p), ("chop_input", n),
                             ("chop_fold", n), ("chop_load", p), ("nulling", native), ("sense", native), ("sense_diode", native),
                             ("sense_tail", n), ("sense_source", p), ("sense_cascode", p), ("sense_mirror", n),
                             ("control", p), ("control_cascode", p),
                             ("bias_sink", n), ("ncas_bias", n), ("ncas_foot", n), ("pcas_bias", p),
                             ("pcas_foot", p), ("pmos_source", p), ("startup", n), ("icm_tail", p), ("icm_sense", p),
                             ("icm_replica", p), ("icm_sink_out", n), ("icm_sink_in", n), ("icm_cascode_out", n),
                             ("icm_cascode_in", n), ("icm_mirror_in", p), ("icm_mirror_out", p)):
            _kind(name, getattr(self, name), device)
        _require(isinstance(self.cc_units, int) and not isinstance(self.cc_units, bool) and 1 <= self.cc_units <= 64,
                 "cc_units", self.cc_units, "an integer 1 to 64")
        _require(1.0 <= self.cc_unit <= 30.0, "cc_unit", self.cc_unit, "1 to 30 um (capm width)")
        _on_grid("cc_unit", self.cc_unit)

        # current ratios are finger ratios inside each mirror family
        nmos = self.reference.mos
        for name in ("sinks", "sense_tail", "sense_mirror", "bias_sink", "icm_sink_out", "icm_sink_in"):
            value = getattr(self, name)
            _family(name, value if isinstance(value, MosParams) else value.mos, nmos)
        pmos = self.tail.mos
        for name in ("second_loads", "pmos_source", "sense_source", "icm_tail"):
            value = getattr(self, name)
            _family(name, value if isinstance(value, MosParams) else value.mos, pmos)
        _family("control", self.control, self.loads.mos)
        _family("icm_mirror_in", self.icm_mirror_in, self.loads.mos)
        _family("icm_mirror_out", self.icm_mirror_out, self.loads.mos)
        _family("icm_replica", self.icm_replica, self.icm_sense.mos)

    @property
    def cc(self):
        """Cc of one side at cap_nom, F."""
        return self.cc_units * 2e-15 * (self.cc_unit + 0.15) ** 2


# comparator

@dataclass(frozen=True)
class ComparatorParams:
    pair: PairParams            # input pair on the tail, interdigitated
    tail: MosParams             # NMOS tail, gate on latch
    ncross: PairParams          # cross-coupled NMOS, each on its input device's drain
    pcross: PairParams          # cross-coupled PMOS on vdda
    reset: MosParams            # PMOS precharge switch on each latch node and each input drain
    buffer_n: MosParams         # NMOS of the two inverters that follow each latch node
    buffer_p: MosParams
    gate_n: MosParams           # NMOS of the SR latch's NAND gates, two in series
    gate_p: MosParams           # PMOS of the NAND gates, two in parallel

    def __post_init__(self):
        n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
        for name, device in (("pair", n), ("tail", n), ("ncross", n), ("pcross", p), ("reset", p),
                             ("buffer_n", n), ("buffer_p", p), ("gate_n", n), ("gate_p", p)):
            _kind(name, getattr(self, name), device)
        _require(self.pair.pattern == "id", "pair pattern", self.pair.pattern, "id (interdigitated)")
        for name, cross, split in (("pair", False, False), ("ncross", True, True), ("pcross", True, False)):
            value = getattr(self, name)
            _require((value.cross, value.split) == (cross, split), f"{name} wiring",
                     f"cross={value.cross}, split={value.split}", f"cross={cross}, split={split}")


# trim array

BINARY_BITS, LADDER_BITS = 5, 3


@dataclass(frozen=True)
class TrimArrayParams:
    binary: CapArrayParams      # one group per binary bit, LSB first, under the common top plate on sense
    bridge: float               # capm sides of the C-2C section, um
    shunt: float
    series: float
    termination: float
    reset: MosParams            # inner-node reset to vcmo, a lone NMOS (design review R20)
    gate_n: MosParams           # NAND of the bit and the excitation's complement, two NMOS in series
    gate_p: MosParams
    driver_n: MosParams         # inverters that drive the bottom plates from vddd
    driver_p: MosParams
    binary_bits: int = BINARY_BITS
    ladder_bits: int = LADDER_BITS

    def __post_init__(self):
        bits = (self.binary_bits, self.ladder_bits)
        _require(bits == (BINARY_BITS, LADDER_BITS), "trim bits (binary, C-2C)", bits,
                 f"{BINARY_BITS} + {LADDER_BITS}, the 8-bit trim of the front end")
        groups = tuple(2 ** k for k in range(self.binary_bits))
        _require(self.binary.groups == groups, "binary groups", self.binary.groups, f"{groups}, one per bit")
        for name in ("bridge", "shunt", "series", "termination"):
            side = getattr(self, name)
            _require(isinstance(side, (int, float)) and not isinstance(side, bool) and 1.0 <= side <= 30.0, name, side,
                     "1 to 30 um (capm width)")
            _on_grid(name, side)
        _kind("reset", self.reset, "nfet_01v8_lvt")
        _require(self.reset.fingers == 1, "reset fingers", self.reset.fingers, "1, a lone switch on each inner node")
        for name, device in (("gate_n", "nfet_01v8_lvt"), ("gate_p", "pfet_01v8_lvt"),
                             ("driver_n", "nfet_01v8_lvt"), ("driver_p", "pfet_01v8_lvt")):
            _kind(name, getattr(self, name), device)
        # each polarity's gate and driver share a row: one finger each, two for the PMOS driver
        for gate, driver, fingers in ((self.gate_n, "driver_n", 1), (self.gate_p, "driver_p", 2)):
            value = getattr(self, driver)
            _require(gate.fingers == 1, "gate fingers", gate.fingers, "1")
            _require(value.fingers == fingers, f"{driver} fingers", value.fingers, f"{fingers}")
            _require(abs(value.l - gate.l) < 1e-9 and abs(value.finger_w - gate.finger_w) < 1e-9, driver,
                     f"{value.finger_w:g}/{value.l:g} a finger", f"the gate's {gate.finger_w:g}/{gate.l:g}, "
                     "because they share a row")

    @property
    def bits(self):
        return self.binary_bits + self.ladder_bits
