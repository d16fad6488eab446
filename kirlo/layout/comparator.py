"""Layout of the comparator: the StrongArm latch's pairs stacked on a vertical axis, the precharge switches and the
logic in mirrored arrays beside them, routed with mirrored halves."""

from kirlo.circuits.comparator import PORTS, comparator
from kirlo.layout.block import PITCH, Floor, assemble, devices_of, gap, on_row, primitive, singles, twin_nets
from kirlo.layout.pair import pair_layout

# single devices: pairs of arrays that are each other's mirror image, the n side's devices second
MIRRORED = {"reset": (("MROP", "MRDP"), ("MRON", "MRDN")),
            "logic_n": (("MBNP", "MCNP", "MGNP", "MHNP"), ("MBNN", "MCNN", "MGNN", "MHNN")),
            "logic_p": (("MBPP", "MCPP", "MGPP", "MHPP"), ("MBPN", "MCPN", "MGPN", "MHPN"))}

# matched subcells: the ComparatorParams field of each, the net of its dummies and its nets
MATCHED = (("pair", "vss", {"da": "dp", "db": "dn", "ga": "inp", "gb": "inn", "s": "tail", "b": "vss"}),
           ("ncross", "vss", {"da": "op", "db": "on", "sa": "dp", "sb": "dn", "b": "vss"}),
           ("pcross", "vdda", {"da": "op", "db": "on", "s": "vdda", "b": "vdda"}))

# floorplan: the stack on the axis from the bottom up, then the mirrored arrays from the bottom of the block named up
CENTRE = ("tail", "pair", "ncross", "pcross")
TWINS = (("reset", "ncross"), ("logic_n", "ncross"), ("logic_p", "pcross"))

# nets whose wiring is mirrored; dout and doutb cross the axis in the SR latch, so they are routed plainly
PAIRS = (("inp", "inn"), ("dp", "dn"), ("op", "on"), ("bp", "bn"), ("cp", "cn"), ("sp", "sn"))

# port pads on the bottom edge, in PAD_STEP columns from the axis, all met4 but vss, which is the outer ring
BOTTOM_PORTS = (("latch", 0), ("inp", -1), ("inn", 1), ("vdda", -2), ("dout", -3), ("doutb", 3))
PAD_STEP = 4


def blocks(prefix, circuit, params):
    """Every block by its short name, and the n side's nets of the mirrored arrays."""
    found = {key: primitive(f"{prefix}_{key}", pair_layout, getattr(params, key), nets) for key, _, nets in MATCHED}
    found["tail"] = singles(f"{prefix}_tail", devices_of(circuit, ["MT"]), "left")

    # each array's buses face the axis
    twins = {}
    for key, (left, right) in MIRRORED.items():
        devices = devices_of(circuit, left)
        found[key] = singles(f"{prefix}_{key}", devices, "right")
        twins[key] = twin_nets(devices, devices_of(circuit, right))
    return found, twins


def matched(name, params):
    """The matched subcells drawn as name: (cell, parameters, dummy net, block net of each group by index)."""
    return [(f"{name}_{key}", getattr(params, key), body, {}) for key, body, _ in MATCHED]


def floorplan(found, twins):
    """Every block's place by its short name, the mirrored arrays' n side under KEY_n."""
    # wide enough for the widest array beside the block that it starts from
    beside = max(found[key].width / 2 + gap(found[key], found[twin]) + found[twin].width + PITCH
                 for twin, key in TWINS)
    floor = Floor(max([found[key].width / 2 for key in CENTRE] + [beside]))
    at = {}
    below = None
    for key in CENTRE:
        y = 0.0 if below is None else below.box.y1 + gap(below.block, found[key])
        at[key] = below = floor.centre(found[key], y)
    for key, beside in TWINS:
        at[key], at[key + "_n"] = floor.twins(found[key], at[beside].y, twins[key])
    return at


def pads(at, y0, edge):
    """Each port's pad centre."""
    return {port: (round(step * PAD_STEP * PITCH, 3), on_row(y0)) for port, step in BOTTOM_PORTS}


def comparator_layout(name, params):
    """Draw the comparator. Returns the canvas and the port names."""
    circuit = comparator(name, params)
    found, twins = blocks(name, circuit, params)
    at = floorplan(found, twins)
    cv = assemble(name, at, PAIRS, [key for key, _ in TWINS], pads, PORTS)
    return cv, list(PORTS)
