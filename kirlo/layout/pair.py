"""Differential pairs: two-finger units in a common-centroid or interdigitated pattern, with dummies and a guard ring."""

from kirlo.layout.array import ArraySpec, RowSpec, draw_array
from kirlo.patterns import pair_rows, unit_row

PAIR_NETS = {"gate": {"A": "ga", "B": "gb"}, "drain": {"A": "da", "B": "db"}, "source": {"A": "s", "B": "s"}}


def placement(params):
    """Every gate finger as (group, row, column): group A, B or D (dummy), row and column in finger pitches."""
    d = params.dummies
    rows = pair_rows(params.pattern, params.units)
    width = 2 * len(rows[0]) + 2 * d
    fingers = []
    row_index = 0
    if params.pattern == "cc":
        for _ in range(d):
            fingers += [("D", row_index, c) for c in range(width)]
            row_index += 1
    for letters in rows:
        fingers += [("D", row_index, c) for c in range(d)]
        for k, letter in enumerate(letters):
            fingers += [(letter, row_index, d + 2 * k), (letter, row_index, d + 2 * k + 1)]
        fingers += [("D", row_index, c) for c in range(width - d, width)]
        row_index += 1
    if params.pattern == "cc":
        for _ in range(d):
            fingers += [("D", row_index, c) for c in range(width)]
            row_index += 1
    return fingers


def pair_layout(name, params, body="b", guard="guard", bus_grid=None):
    """Draw the pair. Returns the canvas and the port names."""
    mosp = params.mos
    rows = []
    for index, letters in enumerate(pair_rows(params.pattern, params.units)):
        gates, columns = unit_row(letters, params.dummies, body, **PAIR_NETS)
        # this order makes the common-centroid pair symmetric under a half turn that swaps A and B
        if index % 2 == 0:
            sd_order, gate_order = ["db", "da"], ["gb", "ga"]
        else:
            sd_order, gate_order = ["da", "db"], ["ga", "gb"]
        rows.append(RowSpec(gates, columns, params.l, mosp.finger_w, sd_order, gate_order, bar_fingers=2))
    ports = ["da", "db", "ga", "gb", "s", body]
    if params.ring.kind == "double":
        ports.append(guard)
    spec = ArraySpec(
        name=name, device=params.device, rows=rows, body=body, ring=params.ring, polarity=mosp.polarity,
        buses={"s": ["left", "right"], "da": ["left"], "ga": ["left"], "db": ["right"], "gb": ["right"]},
        ports=ports, shared="s", dummy_rows=params.dummies if params.pattern == "cc" else 0, guard_net=guard,
        bus_grid=bus_grid)
    return draw_array(spec), ports
