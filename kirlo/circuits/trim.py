"""Baseline-trim array: five binary bits of unit capacitors and three C-2C bits behind a bridge, all on sense, with
the gates that drive each selected bit's bottom plates with the excitation's complement."""

from dataclasses import replace

from kirlo.circuits.caps import cap_array
from kirlo.circuits.dummies import add_single, dummy_devices, mos
from kirlo.netlist import Circuit, Mim, Mos
from kirlo.patterns import fingers_by_device

PORTS = ["sense", "exc", "p1", "vcmo"] + [f"trim{k}" for k in range(8)] + ["vddd", "vss"]


def ladder(params):
    """The C-2C capacitors from the bridge to the termination: (name, top, bottom, side).

    Inner node nK carries bit K's shunt. Each series capacitor's bottom plate is on its LSB end, the bridge's on
    sense.
    """
    p = params
    top = p.ladder_bits - 1
    found = [("CB", f"n{top}", "sense", p.bridge)]
    for bit in range(top, -1, -1):
        found.append((f"CS{bit}", f"n{bit}", f"b{bit}", p.shunt))
        if bit:
            found.append((f"CR{bit}", f"n{bit}", f"n{bit - 1}", p.series))
    found.append(("CT", "n0", "vss", p.termination))
    return found


def binary_nets(params):
    """The binary array's group k on bit ladder_bits + k's bottom net."""
    return {f"c{k}": f"b{params.ladder_bits + k}" for k in range(params.binary_bits)}


def trim_array(name, params):
    p = params
    circuit = Circuit(name, list(PORTS))

    # binary bits under one top plate on sense
    circuit.place(cap_array("binary", p.binary), "binary", {"top": "sense", "b": "vss", **binary_nets(p)})

    # C-2C section
    for device, top, bottom, side in ladder(p):
        circuit.devices.append(Mim(device, top, bottom, side, side))

    # inner-node resets, held off at 0 V while the middle node steps 0.11 V past either rail
    for bit in range(p.ladder_bits):
        add_single(circuit, mos(f"MR{bit}", p.reset, f"n{bit}", "p1", "vcmo", "vss"))

    # bottom plate of bit k = trim k and not exc, a NAND gate and an inverter sharing each row's diffusion
    for key, row in gate_rows(p).items():
        add_row(circuit, key, row)
    return circuit


def gate_rows(params):
    """(gates, columns, l, finger width) of every gate row by name: the excitation's inverter ("EN", "EP") and bit
    k's NMOS ("Nk") and PMOS ("Pk"), each row ended by a dummy finger on both sides.

    NMOS: the inverter's device from bK to vss, then the NAND's two in series from vss through sK to gK. PMOS: the
    inverter's two fingers from vddd to bK and back, then the NAND's two from vddd to gK and back.
    """
    p = params
    n, pp = p.driver_n, p.driver_p
    rows = {"EN": (["vss", "exc", "vss"], ["vss", "vss", "excb", "excb"], n.l, n.finger_w),
            "EP": (["vddd", "exc", "vddd"], ["vddd", "vddd", "excb", "excb"], pp.l, pp.finger_w)}
    for bit in range(p.bits):
        g, b, s, t = f"g{bit}", f"b{bit}", f"s{bit}", f"trim{bit}"
        rows[f"N{bit}"] = (["vss", g, "excb", t, "vss"], [b, b, "vss", s, g, g], n.l, n.finger_w)
        rows[f"P{bit}"] = (["vddd", g, g, t, "excb", "vddd"], ["vddd", "vddd", b, "vddd", g, "vddd", "vddd"],
                           pp.l, pp.finger_w)
    return rows


# device names by row kind and gate net without its bit
ROLES = {"N": {"g": "MDN", "excb": "MNB", "trim": "MNA", "exc": "MEN"},
         "P": {"g": "MDP", "excb": "MPB", "trim": "MPA", "exc": "MEP"}}


def add_row(circuit, key, row):
    """The devices of one gate row and its dummies, drain first in alphabetical order of the two nets."""
    gates, columns, l, wf = row
    kind = "N" if key[0] == "N" or key == "EN" else "P"
    device = "nfet_01v8_lvt" if kind == "N" else "pfet_01v8_lvt"
    body = "vss" if kind == "N" else "vddd"
    suffix = key[1:] if key[0] in "NP" else ""
    for (gate, one, other), count in fingers_by_device(gates, columns).items():
        if gate == body:
            continue
        role = ROLES[kind][gate.rstrip("0123456789")]
        pins = {"d": one, "g": gate, "s": other, "b": body}
        circuit.devices.append(Mos(role + suffix, device, pins, round(wf * count, 6), l, count))
    for dummy in dummy_devices(device, body, [row]):
        circuit.devices.append(replace(dummy, name=f"M{key}_{dummy.name}"))
