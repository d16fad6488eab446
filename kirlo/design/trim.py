"""Sizing of the baseline-trim array: plates from the kit's MIM model, the termination from the extracted inner-node
capacitance, and the C-2C weights from a nodal solve of any set of capacitors."""

import math

import numpy as np

from kirlo.tech import snap

# the kit's cap_mim_m3_1 at nominal: camimc (F/um2), cpmimc (F/um) and m3_dw (um)
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15
MIM_SHRINK = -0.025

# Parasitic capacitance on n0, the termination's node, in the extraction of trim_array: plates, wiring and the
# reset switch's drain. The termination gives it back, so that n0 sees two units.
TERMINATION_PARASITIC = 7.5e-15

# (W, L, fingers) of the switches and gates. A bit's NAND gate and inverter share one row of each polarity, so
# their fingers are alike, and the PMOS inverter takes two to drive the 1.6 pF of the largest bit.
RESET = (0.42, 0.35, 1)
GATE_N = (1.0, 0.35, 1)
GATE_P = (1.0, 0.5, 1)
DRIVER_N = (1.0, 0.35, 1)
DRIVER_P = (2.0, 0.5, 2)


def mim_farads(w, l=None):
    """Capacitance of a cap_mim_m3_1 of capm w by l (um, square without l), at nominal."""
    w, l = w + MIM_SHRINK, (w if l is None else l) + MIM_SHRINK
    return MIM_AREA * w * l + 2 * MIM_PERIMETER * (w + l)


def mim_side(farads):
    """capm side (um, on the grid) of the square cap_mim_m3_1 nearest this capacitance."""
    if not farads > 0:
        raise ValueError(f"capacitance {farads!r} must be above 0")
    c = (-4 * MIM_PERIMETER + math.sqrt(16 * MIM_PERIMETER ** 2 + 4 * MIM_AREA * farads)) / (2 * MIM_AREA)
    return snap(c - MIM_SHRINK)


def ladder_sides(unit, parasitic=TERMINATION_PARASITIC):
    """capm sides of the shunt, series, bridge and termination for a binary unit of `unit` farads."""
    shunt = mim_side(unit)
    double = mim_side(2 * mim_farads(shunt))
    termination = mim_side(mim_farads(shunt) - parasitic)
    return {"shunt": shunt, "series": double, "bridge": double, "termination": termination}


def trim_params(sizing):
    """The trim array's generator parameters for a sizing."""
    from kirlo.params import CapArrayParams, MosParams, RingParams, TrimArrayParams

    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    sides = ladder_sides(sizing.unit)
    binary = CapArrayParams(unit=sides["shunt"], groups=(1, 2, 4, 8, 16), ring=RingParams("ptap"))
    return TrimArrayParams(binary=binary, reset=MosParams(n, *RESET), gate_n=MosParams(n, *GATE_N),
                           gate_p=MosParams(p, *GATE_P), driver_n=MosParams(n, *DRIVER_N),
                           driver_p=MosParams(p, *DRIVER_P), **sides)


# weights

def ladder_weights(capacitors, bits=3, sense="sense"):
    """Charge into sense per volt on each C-2C bit's bottom plate, LSB first, in the capacitors' unit.

    capacitors: (net, net, value) of every capacitor; the inner nodes are n0 to n{bits-1} and bit K drives bK.
    Every other net is held. Raises ValueError where an inner node has nothing to ground or is missing.
    """
    inner = [f"n{k}" for k in range(bits)]
    index = {net: k for k, net in enumerate(inner)}
    drives = {f"b{k}": k for k in range(bits)}
    nodal = np.zeros((bits, bits))
    drive = np.zeros((bits, bits))
    into_sense = np.zeros(bits)
    direct = np.zeros(bits)
    seen = set()
    for a, b, value in capacitors:
        if not value >= 0:
            raise ValueError(f"capacitor {a} {b} {value!r} is not a capacitance")
        for one, other in ((a, b), (b, a)):
            if one == sense and other in drives:
                direct[drives[other]] += value
            if one not in index:
                continue
            seen.add(one)
            k = index[one]
            nodal[k, k] += value
            if other in index:
                nodal[k, index[other]] -= value
            elif other in drives:
                drive[k, drives[other]] += value
            if other == sense:
                into_sense[k] += value
    missing = [net for net in inner if net not in seen]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}")
    voltages = np.linalg.solve(nodal, drive)
    return tuple(float(into_sense @ voltages[:, k] + direct[k]) for k in range(bits))


def ideal_ladder(unit, parasitics=(0.0, 0.0, 0.0), termination=None):
    """The sizing's ladder: shunt `unit`, series and bridge twice it, termination `unit` unless given, and each
    inner node's parasitic to ground, n0 first. Returns its capacitors for ladder_weights."""
    found = [("n2", "sense", 2 * unit), ("n2", "n1", 2 * unit), ("n1", "n0", 2 * unit),
             ("n0", "vss", unit if termination is None else termination)]
    found += [(f"n{k}", f"b{k}", unit) for k in range(3)]
    found += [(f"n{k}", "vss", value) for k, value in enumerate(parasitics)]
    return found


def inner_parasitics(wiring, params):
    """Parasitic capacitance on each inner node, n0 first, from an extraction's wiring capacitors (net, net, farads).

    Magic adds a wiring capacitor between the plates of every MIM, about in proportion to its area, which only
    scales that capacitor. Its size per um2 is read from the binary array's single unit (bit ladder_bits to sense)
    and taken off the capacitance between each node and the other plate of its own capacitors. What is left there,
    and everything to other nets, is the node's parasitic.
    """
    from kirlo.circuits.trim import ladder

    lsb = f"b{params.ladder_bits}"
    unit = sum(value for a, b, value in wiring if {a, b} == {lsb, "sense"})
    if not unit > 0:
        raise ValueError(f"no wiring capacitance between {lsb} and sense to scale the plates' own")
    per_area = unit / (params.binary.unit + MIM_SHRINK) ** 2

    plates = {}
    for _, top, bottom, side in ladder(params):
        for node, other in ((top, bottom), (bottom, top)):
            plates[(node, other)] = plates.get((node, other), 0.0) + per_area * (side + MIM_SHRINK) ** 2
    found = []
    for bit in range(params.ladder_bits):
        node = f"n{bit}"
        by_net = {}
        for a, b, value in wiring:
            if node in (a, b) and a != b:
                other = b if a == node else a
                by_net[other] = by_net.get(other, 0.0) + value
        found.append(sum(max(0.0, value - plates.get((node, other), 0.0)) for other, value in by_net.items()))
    return found
