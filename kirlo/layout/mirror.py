"""Current mirrors, simple and low-voltage cascode, in common-centroid or symmetric interdigitated rows."""

from kirlo.layout.array import ArraySpec, RowSpec, draw_array
from kirlo.patterns import mirror_rows, unit_row


def mirror_layout(name, params, body="b", guard="guard", bus_grid=None):
    reference, output = params.units
    nets = {"gate": {"A": "iin", "B": "iin"}, "drain": {"A": "iin", "B": "out"}, "source": {"A": "s", "B": "s"}}
    rows = []
    for letters in mirror_rows(params.pattern, reference, output):
        gates, columns = unit_row(letters, params.dummies, body, **nets)
        rows.append(RowSpec(gates, columns, params.l, params.mos.finger_w, bar_fingers=2))
    ports = ["iin", "out", "s", body] + ([guard] if params.ring.kind == "double" else [])
    spec = ArraySpec(
        name=name, device=params.device, rows=rows, body=body, ring=params.ring, polarity=params.mos.polarity,
        buses={"s": ["left", "right"], "iin": ["left"], "out": ["right"]}, ports=ports, shared="s",
        dummy_rows=params.dummies if params.pattern == "cc" else 0, guard_net=guard, bus_grid=bus_grid)
    return draw_array(spec), ports


def cascode_mirror_layout(name, params, body="b", guard="guard", bus_grid=None):
    """Lower devices in the bottom rows, cascodes in the rows above, with the cascode gates on vcas."""
    lower = {"gate": {"A": "iin", "B": "iin"}, "drain": {"A": "x", "B": "y"}, "source": {"A": "s", "B": "s"}}
    upper = {"gate": {"A": "vcas", "B": "vcas"}, "drain": {"A": "iin", "B": "out"}, "source": {"A": "x", "B": "y"}}
    rows = []
    for device, nets in ((params.mos, lower), (params.cascode, upper)):
        reference = device.fingers // 2
        for letters in mirror_rows(params.pattern, reference, reference * params.ratio):
            gates, columns = unit_row(letters, params.dummies, body, **nets)
            rows.append(RowSpec(gates, columns, device.l, device.finger_w, bar_fingers=2))
    ports = ["iin", "out", "vcas", "s", body] + ([guard] if params.ring.kind == "double" else [])
    spec = ArraySpec(
        name=name, device=params.device, rows=rows, body=body, ring=params.ring, polarity=params.mos.polarity,
        buses={"s": ["left", "right"], "x": ["left"], "iin": ["left"], "vcas": ["left"], "y": ["right"],
               "out": ["right"]},
        ports=ports, shared="s", dummy_rows=params.dummies if params.pattern == "cc" else 0, guard_net=guard,
        bus_grid=bus_grid)
    return draw_array(spec), ports
