"""Dynamic latched comparator: a StrongArm latch, precharged while latch is low, and an SR latch of NAND gates that
holds the decision."""

from kirlo.circuits.dummies import add_single, mos
from kirlo.circuits.pair import pair
from kirlo.netlist import Circuit

PORTS = ["inp", "inn", "latch", "dout", "doutb", "vdda", "vss"]


def comparator(name, params):
    p = params
    circuit = Circuit(name, list(PORTS))

    def add(device):
        add_single(circuit, device)

    # StrongArm latch: op falls when inp is above inn
    add(mos("MT", p.tail, "tail", "latch", "vss", "vss"))
    circuit.place(pair("pair", p.pair), "pair",
                  {"da": "dp", "db": "dn", "ga": "inp", "gb": "inn", "s": "tail", "b": "vss"})
    circuit.place(pair("ncross", p.ncross), "ncross", {"da": "op", "db": "on", "sa": "dp", "sb": "dn", "b": "vss"})
    circuit.place(pair("pcross", p.pcross), "pcross", {"da": "op", "db": "on", "s": "vdda", "b": "vdda"})

    # every inner node back at vdda while latch is low, so that no decision leaves charge for the next
    for node in ("op", "on", "dp", "dn"):
        add(mos("MR" + node.upper(), p.reset, node, "latch", "vdda", "vdda"))

    # Two inverters follow each latch node. The NAND gates load their inputs differently in each of their two
    # states, and on op and on that gave 1 mV of hysteresis.
    for side in ("p", "n"):
        upper = side.upper()
        for stage, before, after in (("B", "o" + side, "b" + side), ("C", "b" + side, "c" + side)):
            add(mos(f"M{stage}N{upper}", p.buffer_n, after, before, "vss", "vss"))
            add(mos(f"M{stage}P{upper}", p.buffer_p, after, before, "vdda", "vdda"))

    # SR latch: dout = NAND(cp, doutb) and doutb = NAND(cn, dout), holding while both inputs are high
    for side, out, other in (("p", "dout", "doutb"), ("n", "doutb", "dout")):
        upper = side.upper()
        add(mos("MGN" + upper, p.gate_n, out, "c" + side, "s" + side, "vss"))
        add(mos("MHN" + upper, p.gate_n, "s" + side, other, "vss", "vss"))
        add(mos("MGP" + upper, p.gate_p, out, "c" + side, "vdda", "vdda"))
        add(mos("MHP" + upper, p.gate_p, out, other, "vdda", "vdda"))
    return circuit
