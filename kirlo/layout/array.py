"""Arrays of MOS rows with source/drain and gate tracks on met2, buses on met3, dummies and a guard ring.

Even rows have their gates below the diffusion and odd rows above, so rows 2k and 2k + 1 face each
other across their source/drain tracks. Each row reaches only its own tracks, except the shared net,
whose one track lies in the middle of the pair's track band.
"""

import math
from dataclasses import dataclass, field

from kirlo.layout.draw import Canvas
from kirlo.layout import mos
from kirlo.layout.mos import Row, draw_row, strap, gate_bar, gate_pad, implants, cut, TRACK, TRACK_PITCH
from kirlo.layout.rings import guard
from kirlo.tech import RULES as R, snap

ROW_SPACE = 0.25       # end cap to the next row's bar
TRACK_MARGIN = 0.30    # diffusion edge to the first source/drain track
GATE_MARGIN = 0.20     # bar edge to the first gate track
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
BUS_LEAST = 0.70       # met3 area
BUS_OFFSET = 0.80      # diffusion end to the first bus
RING_CLEARANCE = 0.40


@dataclass
class RowSpec:
    gates: list                    # gate net of each finger
    columns: list                  # net of each source/drain column, one more than gates
    l: float
    wf: float
    sd_order: list = None          # source/drain nets from this row outwards, shared net left out
    gate_order: list = None        # gate nets from this row outwards
    bar_fingers: int = 0           # most fingers under one gate bar, 0 for no limit

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError(f"{len(self.gates)} fingers need {len(self.gates) + 1} columns, not {len(self.columns)}")


@dataclass
class ArraySpec:
    name: str
    device: str
    rows: list                     # active RowSpecs, bottom first
    body: str                      # net of the inner ring, every dummy gate and the dummy rows
    ring: object                   # RingParams
    polarity: str
    buses: dict                    # net: sides, "left", "right" or both, nearest bus first on each side
    ports: list
    shared: str = None
    dummy_rows: int = 0            # full dummy rows below and above
    guard_net: str = "guard"       # outer ring of a double ring
    labels: dict = field(default_factory=dict)   # net: label text, where it differs
    bus_grid: float = None         # buses on multiples of this pitch from the diffusion's centre


def _first_seen(items, leave_out=()):
    seen = []
    for item in items:
        if item not in seen and item not in leave_out:
            seen.append(item)
    return seen


def _dummy_row(cv, device, spec, x0, y_edge, side):
    """Row of dummy fingers with every terminal on li1; y_edge is its bar's outer edge. Returns (row, bar li1)."""
    n = len(spec.gates)
    if side == "bottom":
        y0 = y_edge + mos.BAR_HEIGHT + mos.BAR_GAP
    else:
        y0 = y_edge - mos.BAR_HEIGHT - mos.BAR_GAP - spec.wf
    row = Row(device, x0, snap(y0), spec.l, spec.wf, n)
    draw_row(cv, row)
    bar = gate_bar(cv, row, 0, n - 1, side)
    half = R["li1.width"] / 2
    for j in range(n + 1):
        x = row.column(j)
        if side == "bottom":
            cv.rect("li1", x - half, bar.y0, x + half, row.li_span[0] + 0.01)
        else:
            cv.rect("li1", x - half, row.li_span[1] - 0.01, x + half, bar.y1)
    return row, bar


def _bars(gates, most=0):
    """Runs of consecutive fingers on one gate net, at most `most` fingers each: (first, last, net)."""
    runs = []
    for i, net in enumerate(gates):
        last = runs[-1] if runs else None
        if last and last[2] == net and last[1] == i - 1 and (not most or last[1] - last[0] + 1 < most):
            runs[-1] = (last[0], i, net)
        else:
            runs.append((i, i, net))
    return runs


def draw_array(spec):
    """Draw the array. Returns the canvas."""
    if spec.dummy_rows and len(spec.rows) % 2:
        raise ValueError("dummy rows need an even number of active rows")
    cv = Canvas(spec.name)
    widths = [snap(mos.SD + len(r.gates) * snap(r.l + mos.SD)) for r in spec.rows]
    widest = max(widths)
    x0s = [snap((widest - w) / 2) for w in widths]

    tracks = []        # (net, y)
    li_stubs = []      # li1 boxes that run into the ring
    diffs = []
    rows = []
    y = 0.0

    # dummy rows below
    for _ in range(spec.dummy_rows):
        row, bar = _dummy_row(cv, spec.device, spec.rows[0], x0s[0], y, "bottom")
        li_stubs.append(bar)
        diffs.append(row.diff)
        y = row.diff.y1 + R["poly.endcap"] + ROW_SPACE

    sd_band = None
    for index, row_spec in enumerate(spec.rows):
        gate_side = "bottom" if index % 2 == 0 else "top"
        runs = _bars(row_spec.gates, row_spec.bar_fingers)
        inner = [net for net in (run[2] for run in runs[1:-1])]
        gate_nets = _first_seen(row_spec.gate_order or row_spec.gates)
        gate_nets = [net for net in gate_nets if net in row_spec.gates and (net != spec.body or net in inner)]
        sd_nets = _first_seen(row_spec.sd_order or row_spec.columns, (spec.shared,))
        sd_nets = [net for net in sd_nets if net in row_spec.columns]

        if gate_side == "bottom":
            if index > 0:
                # gate tracks of the row below, then this row's
                y = y + GATE_MARGIN + len(gate_nets) * TRACK_PITCH + GATE_MARGIN
            y0 = y + mos.BAR_HEIGHT + mos.BAR_GAP
            row = Row(spec.device, x0s[index], snap(y0), row_spec.l, row_spec.wf, len(row_spec.gates))

            # source/drain band above: this row's tracks, the shared one, then the next row's
            above = spec.rows[index + 1] if index + 1 < len(spec.rows) else None
            band = list(sd_nets)
            has_shared = spec.shared in row_spec.columns or (above and spec.shared in above.columns)
            if has_shared:
                band.append(spec.shared)
            if above:
                upper = _first_seen(above.sd_order or above.columns, (spec.shared,))
                upper = [net for net in upper if net in above.columns]
                band += list(reversed(upper))
            first = row.diff.y1 + TRACK_MARGIN + TRACK / 2
            ys = [snap(first + k * TRACK_PITCH) for k in range(len(band))]
            sd_band = list(zip(band, ys))
            tracks += sd_band
            near = {net: ty for net, ty in sd_band[:len(sd_nets) + (1 if has_shared else 0)]}
        else:
            y0 = sd_band[-1][1] + TRACK / 2 + TRACK_MARGIN
            row = Row(spec.device, x0s[index], snap(y0), row_spec.l, row_spec.wf, len(row_spec.gates))
            count = len(sd_nets)
            near = {net: ty for net, ty in reversed(sd_band[len(sd_band) - count:])}
            if spec.shared in row_spec.columns:
                near[spec.shared] = dict(sd_band)[spec.shared]

        draw_row(cv, row)
        diffs.append(row.diff)
        rows.append(row)
        for j, net in enumerate(row_spec.columns):
            strap(cv, row, j, near[net])

        # gate bars, pads and tracks
        bar_lo, bar_hi = row.bar_y(gate_side)
        step = -TRACK_PITCH if gate_side == "bottom" else TRACK_PITCH
        start = bar_lo - GATE_MARGIN - TRACK / 2 if gate_side == "bottom" else bar_hi + GATE_MARGIN + TRACK / 2
        gate_track = {net: snap(start + k * step) for k, net in enumerate(gate_nets)}
        tracks += list(gate_track.items())
        y_contact = row.bar_contact_y(gate_side)
        for k, (first, last, net) in enumerate(runs):
            li = gate_bar(cv, row, first, last, gate_side)
            if net == spec.body and k in (0, len(runs) - 1):
                li_stubs.append(li)
                continue
            left, _ = row.finger(first)
            _, right = row.finger(last)
            gate_pad(cv, snap((left + right) / 2), y_contact, gate_track[net])

        if gate_side == "bottom":
            y = bar_hi
        else:
            y = max([bar_hi] + [ty + TRACK / 2 for ty in gate_track.values()])

    # dummy rows above
    if spec.dummy_rows:
        y = rows[-1].bar_y("top")[1] + ROW_SPACE + R["poly.endcap"]
        for _ in range(spec.dummy_rows):
            top_spec = spec.rows[-1]
            edge = y + top_spec.wf + mos.BAR_GAP + mos.BAR_HEIGHT
            row, bar = _dummy_row(cv, spec.device, top_spec, x0s[-1], edge, "top")
            li_stubs.append(bar)
            diffs.append(row.diff)
            y = row.bar_y("top")[1] + R["poly.endcap"] + ROW_SPACE

    region = diffs[0]
    for box in diffs[1:]:
        region = region.union(box)
    implants(cv, spec.device, region)

    # buses on met3, nearest first on each side
    x_left, x_right = region.x0 - BUS_OFFSET, region.x1 + BUS_OFFSET
    if spec.bus_grid:
        half = math.ceil((region.width / 2 + BUS_OFFSET) / spec.bus_grid - 1e-9) * spec.bus_grid
        x_left, x_right = region.cx - half, region.cx + half
    bus_x = {}
    count = {"left": 0, "right": 0}
    for net, sides in spec.buses.items():
        for side in sides:
            if side == "left":
                bus_x.setdefault(net, []).append(snap(x_left - count["left"] * BUS_PITCH))
            else:
                bus_x.setdefault(net, []).append(snap(x_right + count["right"] * BUS_PITCH))
            count[side] += 1
    missing = sorted({net for net, _ in tracks} - set(bus_x) - {spec.body})
    if missing:
        raise ValueError(f"{spec.name}: no bus for {', '.join(missing)}")
    body_tracks = [ty for net, ty in tracks if net == spec.body]
    tracks = [(net, ty) for net, ty in tracks if net != spec.body]

    via2_reach = R["via2.size"] / 2 + R["met2.via2.enclose.end"]
    for net, ty in tracks:
        xs = bus_x[net]
        x0 = min(xs + [region.x0]) - via2_reach
        x1 = max(xs + [region.x1]) + via2_reach
        cv.rect("met2", snap(x0), ty - TRACK / 2, snap(x1), ty + TRACK / 2)
        for x in xs:
            cut(cv, "via2", x, ty, R["via2.size"])
    reach = R["via2.size"] / 2 + R["met3.via2.enclose"]
    bus_boxes = {}
    for net, xs in bus_x.items():
        ys = [ty for name, ty in tracks if name == net]
        lo, hi = min(ys) - reach, max(ys) + reach
        if hi - lo < BUS_LEAST:
            lo, hi = snap((lo + hi - BUS_LEAST) / 2), snap((lo + hi + BUS_LEAST) / 2)
        for x in xs:
            bus_boxes.setdefault(net, []).append(cv.rect("met3", x - BUS_WIDTH / 2, lo, x + BUS_WIDTH / 2, hi))

    # guard ring, then the dummies' li1 runs into it
    inner = cv.bbox().grow(RING_CLEARANCE)
    nets = {"inner": spec.body, "outer": spec.guard_net}
    _, ring_labels = guard(cv, inner, spec.ring, spec.polarity, nets)
    ring_li = inner.grow(spec.ring.width / 2)

    # inner dummy gates reach the ring's met1 through a met2 track
    via_reach = R["via.size"] / 2 + R["met2.via.enclose.end"]
    for ty in body_tracks:
        cv.rect("met2", ring_li.x0 - via_reach, ty - TRACK / 2, ring_li.x1 + via_reach, ty + TRACK / 2)
        for x in (ring_li.x0, ring_li.x1):
            cut(cv, "via", x, ty, R["via.size"])
    centre = region.cx
    for stub in li_stubs:
        if stub.x0 < centre:
            cv.rect("li1", ring_li.x0, stub.y0, stub.x1, stub.y1)
        if stub.x1 > centre:
            cv.rect("li1", stub.x0, stub.y0, ring_li.x1, stub.y1)

    # port labels in the top cell
    for net, boxes in bus_boxes.items():
        if net in spec.ports:
            for box in boxes:
                cv.label("met3", spec.labels.get(net, net), box.cx, box.cy)
    for net, (x, y) in ring_labels:
        cv.label("met1", net, x, y)

    cv.finish()
    return cv
