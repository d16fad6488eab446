"""Dummy devices of a drawn array, from the same row nets that the layout draws."""

from dataclasses import replace

from kirlo.netlist import Mos
from kirlo.patterns import device_rows, fingers_by_device


def dummy_devices(device, body, rows, dummy_rows=0):
    """rows: (gates, columns, l, finger width) of each active row, bottom first.

    Returns Mos entries for the dummy fingers inside the rows, grouped by their source and drain,
    and for the full dummy rows below and above, with every terminal on the body.
    """
    found = {}
    for gates, columns, l, wf in rows:
        for (gate, one, other), count in fingers_by_device(gates, columns).items():
            if gate != body:
                continue
            key = (one, other, l, wf)
            found[key] = found.get(key, 0) + count
    for gates, _, l, wf in (rows[0], rows[-1]) if dummy_rows else ():
        key = (body, body, l, wf)
        found[key] = found.get(key, 0) + dummy_rows * len(gates)
    devices = []
    for k, ((one, other, l, wf), count) in enumerate(sorted(found.items())):
        pins = {"d": one, "g": body, "s": other, "b": body}
        devices.append(Mos(f"MD{k}", device, pins, round(wf * count, 6), l, count))
    return devices


def single_rows(mos):
    """(gates, columns, l, finger width) of each row of a device drawn on its own, a netlist Mos."""
    pins = mos.pins
    wf = round(mos.w / mos.nf, 6)
    return [row + (mos.l, wf) for row in device_rows(mos.nf, pins["g"], pins["d"], pins["s"], pins["b"])]


def single_dummies(mos):
    """The end dummies of a single device's rows, named after it."""
    return [replace(dummy, name=f"{mos.name}_{dummy.name}")
            for dummy in dummy_devices(mos.device, mos.pins["b"], single_rows(mos))]


def mos(name, params, d, g, s, b):
    """A single device from its MosParams."""
    return Mos(name, params.device, {"d": d, "g": g, "s": s, "b": b}, params.w, params.l, params.fingers)


def add_single(circuit, device):
    """A single device and the end dummies of its rows. Its rows are drawn on their own."""
    circuit.devices.append(device)
    circuit.devices.extend(single_dummies(device))
