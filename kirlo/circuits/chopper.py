"""Chopper switch quad: ip to op and in to on while ck is high, crossed while ckb is high."""

from kirlo.circuits.dummies import dummy_devices
from kirlo.netlist import Circuit, Mos
from kirlo.patterns import chopper_rows

SWITCHES = [("M1", "ck", "ip", "op"), ("M2", "ck", "in", "on"), ("M3", "ckb", "ip", "on"), ("M4", "ckb", "in", "op")]


def chopper(name, params, body="b", guard="guard"):
    ports = ["ip", "in", "op", "on", "ck", "ckb", body] + ([guard] if params.ring.kind == "double" else [])
    circuit = Circuit(name, ports)
    for device, gate, left, right in SWITCHES:
        pins = {"d": right, "g": gate, "s": left, "b": body}
        circuit.devices.append(Mos(device, params.device, pins, params.w, params.l, params.fingers))
    wf = params.mos.finger_w
    rows = [row + (params.l, wf) for row in chopper_rows(params.pattern, params.fingers, body, params.dummies)]
    circuit.devices += dummy_devices(params.device, body, rows, params.dummies if params.pattern == "cc" else 0)
    return circuit
