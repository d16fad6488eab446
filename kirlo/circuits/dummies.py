"""Dummy devices of a drawn array, from the same row nets that the layout draws."""

from kirlo.netlist import Mos
from kirlo.patterns import fingers_by_device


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
