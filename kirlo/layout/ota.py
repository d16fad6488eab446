"""Layout of the chopper-stabilised OTA: the primitives' generators for its matched groups, arrays of single devices,
Cc in one array of MIM units, all placed and routed about a vertical axis."""

import math

from kirlo.circuits.ota import PORTS, ota
from kirlo.layout.block import (P_RING, PITCH, Floor, assemble, block, devices_of, gap, on_row, primitive, singles,
                                twin_nets)
from kirlo.layout.caps import split_array_layout
from kirlo.layout.chopper import chopper_layout
from kirlo.layout.mirror import cascode_mirror_layout, mirror_layout
from kirlo.layout.pair import pair_layout
from kirlo.params import CapArrayParams

# single devices: pairs of arrays that are each other's mirror image, the n side's devices second
MIRRORED = {"nside": (("MNCP", "MSTP"), ("MNCN", "MSTN")),
            "pside": (("MPCP",), ("MPCN",)),
            "sense": (("MZP", "MSOP", "MSRP", "MDOP", "MDRP"), ("MZN", "MSON", "MSRN", "MDON", "MDRN"))}
SINGLES = {"isink": ("MISA", "MICA"),
           "ibranch": ("MISB", "MICB"),
           "ptail": ("MIT",),
           "pmir": ("MIMA", "MIMB"),
           "replica": ("MIR",),
           "pfeed": ("MBNS",),
           "pcmfb": ("MSS", "MSC", "MCDC", "MCD"),
           "nbias": ("MBP", "MBNC", "MSU", "MBNF"),
           "pbias": ("MBPC", "MBPF")}

# matched subcells: the OtaParams field of each, and the net of its dummies
MATCHED = (("ref", "reference", "vss"), ("tail", "tail", "vdda"), ("chin", "chop_input", "vss"),
           ("pair", "pair", "tail"), ("sink", "sinks", "vss"), ("chfold", "chop_fold", "vss"),
           ("chload", "chop_load", "vdda"), ("load", "loads", "vdda"), ("second", "second", "vss"),
           ("sload", "second_loads", "vdda"), ("icms", "icm_sense", "it"), ("fold", "sense_mirror", "vss"))

# floorplan: the stack on the axis from the bottom up, the mirrored arrays beside the centre block named (at the
# outer edge where marked), then the other blocks on each side, each from the bottom of the centre block named up
CENTRE = ("sink", "chfold", "second", "chin", "pair", "icms", "load", "chload", "tail", "sload", "cc")
TWINS = (("nside", "chfold", False), ("pside", "chfold", False), ("sense", "chfold", True))
LEFT = (("ref", "chfold"), ("nbias", "chfold"), ("fold", "chfold"), ("pcmfb", "chfold"), ("pbias", "chfold"))
RIGHT = (("ptail", "icms"), ("replica", "icms"), ("pmir", "icms"), ("ibranch", "chfold"), ("isink", "chfold"),
         ("pfeed", "icms"))

# nets whose wiring is mirrored, the required ones first
PAIRS = (("inp", "inn"), ("pp", "pn"), ("fp", "fn"), ("o1p", "o1n"), ("outp", "outn"), ("gp", "gn"),
         ("cp", "cn"), ("lp", "ln"), ("zp", "zn"), ("tp", "tn"))
PARTNER = dict(PAIRS)

# port pads, all met4 but vss, which is the outer ring
AXIS_PORTS = ("chop", "chopb", "vcmo")              # on the axis at the bottom edge, one every two rows
BOTTOM_PORTS = (("inp", 1), ("vdda", -2), ("ibias", 2))     # bottom edge, in PAD_STEP columns from the axis
EDGE_PORTS = (("outp", "second"),)                  # side edge, level with the centre block named
NEAR_PORTS = ("icm", "vcmi")                        # side edge, level with their buses
PAD_STEP = 4


def _cc_params(params):
    return CapArrayParams(unit=params.cc_unit, groups=(params.cc_units, params.cc_units), ring=P_RING)


def blocks(prefix, circuit, p):
    """Every block of the OTA by its short name, and the n side's nets of the mirrored arrays."""
    found = {}

    def add(key, generator, params, nets):
        found[key] = primitive(f"{prefix}_{key}", generator, params, nets)

    add("ref", cascode_mirror_layout, p.reference,
        {"iin": "ibias", "out": "vbp", "vcas": "vbnc", "s": "vss", "b": "vss"})
    add("tail", mirror_layout, p.tail, {"iin": "vbp", "out": "tail", "s": "vdda", "b": "vdda"})
    add("chin", chopper_layout, p.chop_input,
        {"ip": "inp", "in": "inn", "op": "gp", "on": "gn", "ck": "chop", "ckb": "chopb", "b": "vss"})
    add("pair", pair_layout, p.pair, {"da": "pp", "db": "pn", "ga": "gp", "gb": "gn", "s": "tail", "b": "tail"})
    add("sink", pair_layout, p.sinks, {"da": "pp", "db": "pn", "ga": "ibias", "gb": "ibias", "s": "vss", "b": "vss"})
    add("chfold", chopper_layout, p.chop_fold,
        {"ip": "pp", "in": "pn", "op": "fp", "on": "fn", "ck": "chop", "ckb": "chopb", "b": "vss"})
    add("chload", chopper_layout, p.chop_load,
        {"ip": "lp", "in": "ln", "op": "cp", "on": "cn", "ck": "chopb", "ckb": "chop", "b": "vdda"})
    add("load", pair_layout, p.loads,
        {"da": "lp", "db": "ln", "ga": "cmfb_load", "gb": "cmfb_load", "s": "vdda", "b": "vdda"})
    add("second", pair_layout, p.second, {"da": "outp", "db": "outn", "ga": "o1p", "gb": "o1n", "s": "vss", "b": "vss"})
    add("sload", pair_layout, p.second_loads,
        {"da": "outp", "db": "outn", "ga": "vbp", "gb": "vbp", "s": "vdda", "b": "vdda"})
    add("icms", pair_layout, p.icm_sense, {"da": "ia", "db": "ia", "ga": "inp", "gb": "inn", "s": "it", "b": "it"})
    add("fold", mirror_layout, p.sense_mirror, {"iin": "y", "out": "cmfb", "s": "vss", "b": "vss"})
    canvas, _ = split_array_layout(f"{prefix}_cc", _cc_params(p), ("zp", "zn"), ("outp", "outn"), bus_grid=PITCH)
    found["cc"] = block(f"{prefix}_cc", canvas, {"zp": "zp", "zn": "zn", "outp": "outp", "outn": "outn", "b": "vss"})

    # each array's buses face the axis
    twins = {}
    for key, (left, right) in MIRRORED.items():
        devices = devices_of(circuit, left)
        found[key] = singles(f"{prefix}_{key}", devices, "right")
        twins[key] = twin_nets(devices, devices_of(circuit, right))
    for key, names in SINGLES.items():
        found[key] = singles(f"{prefix}_{key}", devices_of(circuit, names), "right" if key in dict(LEFT) else "left")
    return found, twins


def matched(name, params):
    """The matched subcells of the OTA drawn as name: (cell, parameters, dummy net, block net of each group that the
    centroid check names by index)."""
    found = [(f"{name}_{key}", getattr(params, field), body, {}) for key, field, body in MATCHED]
    found.append((f"{name}_cc", _cc_params(params), "vss", {"c0": "outp", "c1": "outn"}))
    return found


def floorplan(found, twins):
    """Every block's place by its short name, the mirrored arrays' n side under KEY_n."""
    floor = Floor(max(found[key].width for key in CENTRE) / 2)
    at = {}
    below = None
    for key in CENTRE:
        y = 0.0 if below is None else below.box.y1 + gap(below.block, found[key])
        at[key] = below = floor.centre(found[key], y)
    for key, beside, far in TWINS:
        at[key], at[key + "_n"] = floor.twins(found[key], at[beside].y, twins[key], far)
    for side, keys in ((-1, LEFT), (1, RIGHT)):
        for key, beside in keys:
            at[key] = floor.side(found[key], side, at[beside].y)
    return at


# port pads

def _pads(at, y0, edge):
    """Each port's pad centre."""
    pads = {port: (0.0, round(y0 + 2 * row * PITCH, 3)) for row, port in enumerate(AXIS_PORTS)}
    for port, steps in BOTTOM_PORTS:
        pads[port] = (round(steps * PAD_STEP * PITCH, 3), y0)
        if port in PARTNER:
            pads[port] = (-pads[port][0], y0)
            pads[PARTNER[port]] = (-pads[port][0], y0)
    for port, beside in EDGE_PORTS:
        y = on_row(at[beside].box.cy)
        pads[port], pads[PARTNER[port]] = (-edge, y), (edge, y)
    # the CMFB node and the loads' gates side by side over the loads, where the bench or the front end joins them
    y = on_row(at["load"].box.cy)
    pads["cmfb_load"], pads["cmfb"] = (0.0, y), (-3 * PITCH, y)
    for port in NEAR_PORTS:
        buses = [box for place in at.values() for _, net, box in place.pins if net == port]
        y = on_row(sum(box.cy for box in buses) / len(buses))
        while any(abs(y - other) < 2 * PITCH for _, other in pads.values()):
            y = round(y + PITCH, 3)
        pads[port] = (math.copysign(edge, sum(box.cx for box in buses)), y)
    return pads


def ota_layout(name, params):
    """Draw the OTA. Returns the canvas and the port names."""
    circuit = ota(name, params)
    found, twins = blocks(name, circuit, params)
    at = floorplan(found, twins)
    cv = assemble(name, at, PAIRS, [key for key, _, _ in TWINS], _pads, PORTS)
    return cv, list(PORTS)
