"""Differential pairs: two-finger units in a common-centroid or interdigitated pattern, with dummies and a guard ring."""

from kirlo.circuits.pair import pair_nets, pair_ports
from kirlo.layout.array import ArraySpec, RowSpec, draw_array
from kirlo.patterns import pair_rows, unit_row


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
    nets = pair_nets(params)
    gate, source = nets["gate"], nets["source"]
    rows = []
    for index, letters in enumerate(pair_rows(params.pattern, params.units)):
        gates, columns = unit_row(letters, params.dummies, body, **nets)
        # this order makes the common-centroid pair symmetric under a half turn that swaps A and B
        first, second = ("B", "A") if index % 2 == 0 else ("A", "B")
        sd_order = ["d" + first.lower(), "d" + second.lower()]
        gate_order = [gate[first], gate[second]]
        # with split sources a dummy finger parts A from B inside the row, and its gate needs a track to the ring
        if params.split:
            sd_order += [source[first], source[second]]
            gate_order.append(body)
        elif params.centre_source:
            sd_order.insert(1, "s")
        rows.append(RowSpec(gates, columns, params.l, mosp.finger_w, sd_order, gate_order, bar_fingers=2))
    ports = pair_ports(params, body, guard)
    # buses nearest first on each side: the sources, the drains, then the gates
    buses = {"sa": ["left"], "sb": ["right"]} if params.split else {"s": ["left", "right"]}
    for side, letter in (("left", "a"), ("right", "b")):
        buses["d" + letter] = [side]
        if not params.cross:
            buses["g" + letter] = [side]
    spec = ArraySpec(
        name=name, device=params.device, rows=rows, body=body, ring=params.ring, polarity=mosp.polarity,
        buses=buses, ports=ports, shared=None if params.split or params.centre_source else "s",
        dummy_rows=params.dummies if params.pattern == "cc" else 0, guard_net=guard, bus_grid=bus_grid)
    return draw_array(spec), ports
