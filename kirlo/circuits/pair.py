"""Differential pair: devices A and B on a shared source, with their dummies."""

from kirlo.netlist import Circuit, Mos


def pair(name, params, body="b", guard="guard"):
    wf = params.mos.finger_w
    ports = ["da", "db", "ga", "gb", "s", body]
    if params.ring.kind == "double":
        ports.append(guard)
    circuit = Circuit(name, ports)
    for side in ("a", "b"):
        pins = {"d": "d" + side, "g": "g" + side, "s": "s", "b": body}
        circuit.devices.append(Mos("M" + side.upper(), params.device, pins, params.w, params.l, params.fingers))

    # end dummies share the source diffusion; dummy rows have every terminal on the body
    active_rows = 2 if params.pattern == "cc" else 1
    per_row = 2 * params.units // active_rows + 2 * params.dummies
    ends = active_rows * 2 * params.dummies
    rows = 2 * params.dummies * per_row if params.pattern == "cc" else 0
    if ends:
        pins = {"d": "s", "g": body, "s": "s", "b": body}
        circuit.devices.append(Mos("MDS", params.device, pins, round(wf * ends, 6), params.l, ends))
    if rows:
        pins = {"d": body, "g": body, "s": body, "b": body}
        circuit.devices.append(Mos("MDB", params.device, pins, round(wf * rows, 6), params.l, rows))
    return circuit
