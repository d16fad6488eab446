"""Baseline-trim array: five binary bits of unit capacitors and three C-2C bits behind a bridge, all on sense, with
the gates that drive each selected bit's bottom plates with the excitation's complement."""

from kirlo.circuits.caps import cap_array
from kirlo.circuits.dummies import add_single, mos
from kirlo.netlist import Circuit, Mim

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


def trim_array(name, params):
    p = params
    circuit = Circuit(name, list(PORTS))

    # binary bits: group k is bit ladder_bits + k
    nets = {"top": "sense", "b": "vss"}
    nets.update({f"c{k}": f"b{p.ladder_bits + k}" for k in range(p.binary_bits)})
    circuit.place(cap_array("binary", p.binary), "binary", nets)

    # C-2C section
    for device, top, bottom, side in ladder(p):
        circuit.devices.append(Mim(device, top, bottom, side, side))

    # inner-node resets, held off at 0 V while the middle node steps 0.11 V past either rail
    for bit in range(p.ladder_bits):
        add_single(circuit, mos(f"MR{bit}", p.reset, f"n{bit}", "p1", "vcmo", "vss"))

    # bottom plate of bit k = trim k and not exc
    add_single(circuit, mos("MEN", p.driver_n, "excb", "exc", "vss", "vss"))
    add_single(circuit, mos("MEP", p.driver_p, "excb", "exc", "vddd", "vddd"))
    for bit in range(p.bits):
        gate, bottom, middle = f"g{bit}", f"b{bit}", f"s{bit}"
        add_single(circuit, mos(f"MNA{bit}", p.gate_n, gate, f"trim{bit}", middle, "vss"))
        add_single(circuit, mos(f"MNB{bit}", p.gate_n, middle, "excb", "vss", "vss"))
        add_single(circuit, mos(f"MPA{bit}", p.gate_p, gate, f"trim{bit}", "vddd", "vddd"))
        add_single(circuit, mos(f"MPB{bit}", p.gate_p, gate, "excb", "vddd", "vddd"))
        add_single(circuit, mos(f"MDN{bit}", p.driver_n, bottom, gate, "vss", "vss"))
        add_single(circuit, mos(f"MDP{bit}", p.driver_p, bottom, gate, "vddd", "vddd"))
    return circuit
