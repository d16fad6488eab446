"""Chopper switch quad: ip to op and in to on on ck, crossed on ckb."""

from kirlo.layout.array import ArraySpec, RowSpec, draw_array
from kirlo.patterns import chopper_rows


def chopper_layout(name, params, body="b", guard="guard", bus_grid=None):
    """Common centroid: the bottom row ends on op and the top row on on, so both outputs see the same diffusion."""
    mosp = params.mos
    orders = (["ip", "in", "op", "on"], ["in", "ip", "on", "op"])
    rows = []
    for (gates, columns), order in zip(chopper_rows(params.pattern, params.fingers, body, params.dummies), orders):
        rows.append(RowSpec(gates, columns, params.l, mosp.finger_w, sd_order=order, gate_order=["ck", "ckb"]))
    ports = ["ip", "in", "op", "on", "ck", "ckb", body] + ([guard] if params.ring.kind == "double" else [])
    spec = ArraySpec(
        name=name, device=params.device, rows=rows, body=body, ring=params.ring, polarity=mosp.polarity,
        buses={"ip": ["left"], "in": ["right"], "op": ["left"], "on": ["right"],
               "ck": ["left", "right"], "ckb": ["left", "right"]},
        ports=ports, dummy_rows=params.dummies if params.pattern == "cc" else 0, guard_net=guard,
        bus_grid=bus_grid)
    return draw_array(spec), ports
