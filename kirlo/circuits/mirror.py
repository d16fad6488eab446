"""Current mirrors: simple, and low-voltage cascode with the cascode gates on vcas."""

from kirlo.circuits.dummies import dummy_devices
from kirlo.netlist import Circuit, Mos
from kirlo.patterns import mirror_rows, unit_row


def mirror(name, params, body="b", guard="guard"):
    ports = ["iin", "out", "s", body] + ([guard] if params.ring.kind == "double" else [])
    circuit = Circuit(name, ports)
    out = params.output
    circuit.devices += [
        Mos("MR", params.device, {"d": "iin", "g": "iin", "s": "s", "b": body}, params.w, params.l, params.fingers),
        Mos("MO", params.device, {"d": "out", "g": "iin", "s": "s", "b": body}, out.w, out.l, out.fingers),
    ]
    reference, output = params.units
    nets = {"gate": {"A": "iin", "B": "iin"}, "drain": {"A": "iin", "B": "out"}, "source": {"A": "s", "B": "s"}}
    rows = [unit_row(letters, params.dummies, body, **nets) + (params.l, params.mos.finger_w)
            for letters in mirror_rows(params.pattern, reference, output)]
    circuit.devices += dummy_devices(params.device, body, rows, params.dummies if params.pattern == "cc" else 0)
    return circuit


def cascode_mirror(name, params, body="b", guard="guard"):
    ports = ["iin", "out", "vcas", "s", body] + ([guard] if params.ring.kind == "double" else [])
    circuit = Circuit(name, ports)
    lower, upper, ratio = params.mos, params.cascode, params.ratio
    circuit.devices += [
        Mos("MR", params.device, {"d": "x", "g": "iin", "s": "s", "b": body}, lower.w, lower.l, lower.fingers),
        Mos("MO", params.device, {"d": "y", "g": "iin", "s": "s", "b": body},
            round(lower.w * ratio, 6), lower.l, lower.fingers * ratio),
        Mos("MRC", params.device, {"d": "iin", "g": "vcas", "s": "x", "b": body}, upper.w, upper.l, upper.fingers),
        Mos("MOC", params.device, {"d": "out", "g": "vcas", "s": "y", "b": body},
            round(upper.w * ratio, 6), upper.l, upper.fingers * ratio),
    ]
    rows = []
    nets_lower = {"gate": {"A": "iin", "B": "iin"}, "drain": {"A": "x", "B": "y"}, "source": {"A": "s", "B": "s"}}
    nets_upper = {"gate": {"A": "vcas", "B": "vcas"}, "drain": {"A": "iin", "B": "out"},
                  "source": {"A": "x", "B": "y"}}
    for device, nets in ((lower, nets_lower), (upper, nets_upper)):
        reference = device.fingers // 2
        for letters in mirror_rows(params.pattern, reference, reference * ratio):
            rows.append(unit_row(letters, params.dummies, body, **nets) + (device.l, device.finger_w))
    circuit.devices += dummy_devices(params.device, body, rows, params.dummies if params.pattern == "cc" else 0)
    return circuit
