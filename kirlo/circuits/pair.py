"""Differential pair: devices A and B on a shared source or each on its own, gates apart or cross-coupled, with
their dummies."""

from kirlo.circuits.dummies import dummy_devices
from kirlo.netlist import Circuit, Mos
from kirlo.patterns import pair_rows, unit_row


def pair_nets(params):
    """Gate, drain and source net of each device, as unit_row takes them."""
    gate = {"A": "db", "B": "da"} if params.cross else {"A": "ga", "B": "gb"}
    source = {"A": "sa", "B": "sb"} if params.split else {"A": "s", "B": "s"}
    return {"gate": gate, "drain": {"A": "da", "B": "db"}, "source": source}


def pair_ports(params, body="b", guard="guard"):
    ports = ["da", "db"] + ([] if params.cross else ["ga", "gb"]) + (["sa", "sb"] if params.split else ["s"])
    return ports + [body] + ([guard] if params.ring.kind == "double" else [])


def pair(name, params, body="b", guard="guard"):
    circuit = Circuit(name, pair_ports(params, body, guard))
    nets = pair_nets(params)
    for letter in ("A", "B"):
        pins = {"d": nets["drain"][letter], "g": nets["gate"][letter], "s": nets["source"][letter], "b": body}
        circuit.devices.append(Mos("M" + letter, params.device, pins, params.w, params.l, params.fingers))
    wf = params.mos.finger_w
    rows = [unit_row(letters, params.dummies, body, **nets) + (params.l, wf)
            for letters in pair_rows(params.pattern, params.units)]
    circuit.devices += dummy_devices(params.device, body, rows, params.dummies if params.pattern == "cc" else 0)
    return circuit
