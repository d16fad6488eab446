"""Chopper-stabilised two-stage OTA: folded-cascode first stage, Miller-compensated second stage, one output CMFB
through both stages, and its bias from ibias."""

from kirlo.circuits.chopper import chopper
from kirlo.circuits.dummies import add_single, mos
from kirlo.circuits.mirror import cascode_mirror, mirror
from kirlo.circuits.pair import pair
from kirlo.netlist import Circuit, Mim, Mos

PORTS = ["inp", "inn", "outp", "outn", "vcmi", "vcmo", "icm", "ibias", "chop", "chopb", "cmfb", "cmfb_load", "vdda",
         "vss"]


def _pair(circuit, prefix, params, da, db, ga, gb, s, b):
    circuit.place(pair(prefix, params), prefix, {"da": da, "db": db, "ga": ga, "gb": gb, "s": s, "b": b})


def _chopper(circuit, prefix, params, ip, in_, op, on, ck, ckb, b):
    circuit.place(chopper(prefix, params), prefix,
                  {"ip": ip, "in": in_, "op": op, "on": on, "ck": ck, "ckb": ckb, "b": b})


def ota(name, params):
    p = params
    circuit = Circuit(name, list(PORTS))

    # a single device is drawn in rows of its own, each ended by a dummy finger on both sides
    def add(device):
        if isinstance(device, Mos):
            add_single(circuit, device)
        else:
            circuit.devices.append(device)

    # bias: ibias under its cascode, a cascoded copy that feeds the PMOS diode, and a plain one for vbpc
    circuit.place(cascode_mirror("ref", p.reference), "ref",
                  {"iin": "ibias", "out": "vbp", "vcas": "vbnc", "s": "vss", "b": "vss"})
    add(mos("MBP", p.bias_sink, "vbpc", "ibias", "vss", "vss"))
    circuit.place(mirror("tail", p.tail), "tail", {"iin": "vbp", "out": "tail", "s": "vdda", "b": "vdda"})
    add(mos("MBPF", p.pcas_foot, "yp", "vbpc", "vdda", "vdda"))
    add(mos("MBPC", p.pcas_bias, "vbpc", "vbpc", "yp", "vdda"))
    add(mos("MBNS", p.pmos_source, "vbnc", "vbp", "vdda", "vdda"))
    add(mos("MBNC", p.ncas_bias, "vbnc", "vbnc", "yn", "vss"))
    add(mos("MBNF", p.ncas_foot, "yn", "vbnc", "vss", "vss"))
    # start-up: while ibias floats up with no current, this lifts vbnc; in operation its gate is below its source
    add(mos("MSU", p.startup, "vdda", "ibias", "vbnc", "vss"))

    # first stage
    _chopper(circuit, "chin", p.chop_input, "inp", "inn", "gp", "gn", "chop", "chopb", "vss")
    _pair(circuit, "pair", p.pair, "pp", "pn", "gp", "gn", "tail", "tail")
    _pair(circuit, "sink", p.sinks, "pp", "pn", "ibias", "ibias", "vss", "vss")
    _chopper(circuit, "chfold", p.chop_fold, "pp", "pn", "fp", "fn", "chop", "chopb", "vss")
    for side in ("p", "n"):
        add(mos("MNC" + side.upper(), p.ncas, "o1" + side, "vbnc", "f" + side, "vss"))
        add(mos("MPC" + side.upper(), p.pcas, "o1" + side, "vbpc", "c" + side, "vdda"))
    # the load chopper's PMOS switches conduct with their gates low, so chopb drives the straight pair
    _chopper(circuit, "chload", p.chop_load, "lp", "ln", "cp", "cn", "chopb", "chop", "vdda")
    _pair(circuit, "load", p.loads, "lp", "ln", "cmfb_load", "cmfb_load", "vdda", "vdda")

    # second stage and Miller compensation through a native nulling resistor
    _pair(circuit, "second", p.second, "outp", "outn", "o1p", "o1n", "vss", "vss")
    _pair(circuit, "sload", p.second_loads, "outp", "outn", "vbp", "vbp", "vdda", "vdda")
    for side in ("p", "n"):
        add(mos("MZ" + side.upper(), p.nulling, "z" + side, "vdda", "o1" + side, "vss"))
        for k in range(p.cc_units):
            add(Mim(f"CC{side.upper()}{k}", "z" + side, "out" + side, p.cc_unit, p.cc_unit))

    # output CMFB: native pairs against vcmo, each device over a native diode that halves its gm/Id and doubles
    # its linear range; the vcmo-side drains sit near vdda on a PMOS source and cascode, and what the pairs
    # leave of that source is mirrored onto the control diode
    for side in ("p", "n"):
        tail, upper = "t" + side, side.upper()
        for name, drain, gate in (("O", "vdda", "out" + side), ("R", "x", "vcmo")):
            middle = f"s{side}{name.lower()}"
            add(mos(f"MS{name}{upper}", p.sense, drain, gate, middle, "vss"))
            add(mos(f"MD{name}{upper}", p.sense_diode, middle, middle, tail, "vss"))
        add(mos("MST" + upper, p.sense_tail, tail, "ibias", "vss", "vss"))
    add(mos("MSS", p.sense_source, "x", "vbp", "vdda", "vdda"))
    add(mos("MSC", p.sense_cascode, "y", "vbpc", "x", "vdda"))
    circuit.place(mirror("fold", p.sense_mirror), "fold", {"iin": "y", "out": "cmfb", "s": "vss", "b": "vss"})
    # the control diode's drain sits on a cascode like the loads', so that its Vsd follows theirs; at ff and
    # 125 C its Vsg is too small to keep the cascode saturated, and the pair then acts as a plain diode
    add(mos("MCD", p.control, "xd", "cmfb", "vdda", "vdda"))
    add(mos("MCDC", p.control_cascode, "cmfb", "vbpc", "xd", "vdda"))

    # ICMFB: PMOS devices on the summing nodes against a replica at vcmi, folded into NMOS sinks, and a PMOS
    # mirror that multiplies the replica side onto the output icm
    add(mos("MIT", p.icm_tail, "it", "vbp", "vdda", "vdda"))
    _pair(circuit, "icms", p.icm_sense, "ia", "ia", "inp", "inn", "it", "it")
    add(mos("MIR", p.icm_replica, "ib", "vcmi", "it", "it"))
    add(mos("MISA", p.icm_sink_out, "ia", "ibias", "vss", "vss"))
    add(mos("MISB", p.icm_sink_in, "ib", "ibias", "vss", "vss"))
    add(mos("MICA", p.icm_cascode_out, "icm", "vbnc", "ia", "vss"))
    add(mos("MICB", p.icm_cascode_in, "ig", "vbnc", "ib", "vss"))
    add(mos("MIMB", p.icm_mirror_in, "ig", "ig", "vdda", "vdda"))
    add(mos("MIMA", p.icm_mirror_out, "icm", "ig", "vdda", "vdda"))
    return circuit
