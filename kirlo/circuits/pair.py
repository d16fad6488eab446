"""Differential pair: devices A and B on a shared source, with their dummies."""

from kirlo.circuits.dummies import dummy_devices
from kirlo.netlist import Circuit, Mos
from kirlo.patterns import pair_rows, unit_row

NETS = {"gate": {"A": "ga", "B": "gb"}, "drain": {"A": "da", "B": "db"}, "source": {"A": "s", "B": "s"}}


def pair(name, params, body="b", guard="guard"):
    ports = ["da", "db", "ga", "gb", "s", body] + ([guard] if params.ring.kind == "double" else [])
    circuit = Circuit(name, ports)
    for side in ("a", "b"):
        pins = {"d": "d" + side, "g": "g" + side, "s": "s", "b": body}
        circuit.devices.append(Mos("M" + side.upper(), params.device, pins, params.w, params.l, params.fingers))
    wf = params.mos.finger_w
    rows = [unit_row(letters, params.dummies, body, **NETS) + (params.l, wf)
            for letters in pair_rows(params.pattern, params.units)]
    circuit.devices += dummy_devices(params.device, body, rows, params.dummies if params.pattern == "cc" else 0)
    return circuit
