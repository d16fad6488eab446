"""Differential pairs: two-finger units in a common-centroid or interdigitated pattern, with dummies and a guard ring."""

from kirlo.layout.draw import Box, Canvas
from kirlo.layout import mos
from kirlo.layout.mos import Row, draw_row, strap, gate_bar, gate_pad, implants, cut, TRACK, TRACK_PITCH
from kirlo.layout.rings import guard
from kirlo.tech import RULES as R, snap

ROW_SPACE = 0.25       # end cap to the next row's bar
TRACK_MARGIN = 0.30    # diffusion edge to the first source/drain track
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
BUS_LEAST = 0.70       # met3 area
BUS_OFFSET = 0.80      # diffusion end to the first bus
RING_CLEARANCE = 0.40


def unit_rows(pattern, units):
    """Letters of the two-finger units in each active row, bottom row first."""
    if pattern == "cc":
        first = ("ABBA" * units)[:units]
        second = first.translate(str.maketrans("AB", "BA"))
        return [first, second]
    return [("ABBA" * units)[:2 * units]]


def placement(params):
    """Every gate finger as (group, row, column): group A, B or D (dummy), row and column in finger pitches."""
    d = params.dummies
    rows = unit_rows(params.pattern, params.units)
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


def _dummy_row(cv, device, y_bar, params, n, side):
    """A row of dummy fingers with every terminal on li1, its bar on the given side. Returns (row, bar li1)."""
    wf, l = params.mos.finger_w, params.l
    if side == "bottom":
        y0 = y_bar + mos.BAR_HEIGHT + mos.BAR_GAP
    else:
        y0 = y_bar - mos.BAR_HEIGHT - mos.BAR_GAP - wf
    row = Row(device, 0.0, y0, l, wf, n)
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


def pair_layout(name, params, nets=None):
    """Draw the pair. Returns the canvas and the port names."""
    nets = nets or {"inner": "b", "outer": "guard"}
    body = nets["inner"]
    device = params.device
    mosp = params.mos
    wf, l, d = mosp.finger_w, params.l, params.dummies
    rows = unit_rows(params.pattern, params.units)
    n = 2 * len(rows[0]) + 2 * d
    cv = Canvas(name)

    def column_net(letters, j):
        k = j - d
        if k < 0 or k >= 2 * len(letters) or k % 2 == 0:
            return "s"
        return "d" + letters[k // 2].lower()

    li_stubs = []      # (li1 box, side) to run into the ring
    tracks = {}        # (name, y): net
    diffs = []
    y = 0.0

    # dummy rows below
    if params.pattern == "cc":
        for _ in range(d):
            row, bar = _dummy_row(cv, device, y, params, n, "bottom")
            li_stubs.append(bar)
            diffs.append(row.diff)
            y = row.diff.y1 + R["poly.endcap"] + ROW_SPACE

    # active rows; the second row of a common-centroid pair is mirrored about the shared tracks
    active = []
    for index, letters in enumerate(rows):
        gate_side = "bottom" if index == 0 else "top"
        if index == 0:
            y0 = y + mos.BAR_HEIGHT + mos.BAR_GAP
        else:
            y0 = sd_tracks[-1] + TRACK_MARGIN
        row = Row(device, 0.0, snap(y0), l, wf, n)
        draw_row(cv, row)
        diffs.append(row.diff)
        # the track order makes the common-centroid layout symmetric under a half turn that swaps A and B
        if index == 0:
            if params.pattern == "cc":
                order = ["db", "da", "s", "db", "da"]
            else:
                order = ["db", "da", "s"]
            sd_tracks = [snap(row.diff.y1 + TRACK_MARGIN + TRACK / 2 + k * TRACK_PITCH) for k in range(len(order))]
            for net, ty in zip(order, sd_tracks):
                tracks[(net, ty)] = net
            near = {"db": sd_tracks[0], "da": sd_tracks[1], "s": sd_tracks[2]}
        else:
            near = {"da": sd_tracks[-1], "db": sd_tracks[-2], "s": sd_tracks[2]}

        for j in range(n + 1):
            strap(cv, row, j, near[column_net(letters, j)])

        bar_lo, bar_hi = row.bar_y(gate_side)
        step = -TRACK_PITCH if gate_side == "bottom" else TRACK_PITCH
        first = bar_lo - 0.2 - TRACK / 2 if gate_side == "bottom" else bar_hi + 0.2 + TRACK / 2
        near_gate, far_gate = ("gb", "ga") if index == 0 else ("ga", "gb")
        gate_track = {near_gate: snap(first), far_gate: snap(first + step)}
        for net, ty in gate_track.items():
            tracks[(net, ty)] = net
        y_contact = row.bar_contact_y(gate_side)
        for k, letter in enumerate(letters):
            gate_bar(cv, row, d + 2 * k, d + 2 * k + 1, gate_side)
            gate_pad(cv, row.column(d + 2 * k + 1), y_contact, gate_track["g" + letter.lower()])
        li_stubs.append(gate_bar(cv, row, 0, d - 1, gate_side))
        li_stubs.append(gate_bar(cv, row, n - d, n - 1, gate_side))
        active.append(row)

    # dummy rows above
    if params.pattern == "cc":
        y = active[-1].bar_y("top")[1] + ROW_SPACE + R["poly.endcap"]
        for _ in range(d):
            y_bar = y + wf + mos.BAR_GAP + mos.BAR_HEIGHT
            row, bar = _dummy_row(cv, device, y_bar, params, n, "top")
            li_stubs.append(bar)
            diffs.append(row.diff)
            y = row.bar_y("top")[1] + R["poly.endcap"] + ROW_SPACE

    region = diffs[0]
    for box in diffs[1:]:
        region = region.union(box)
    implants(cv, device, region)

    # source, drain and gate buses on met3 at both sides, A on the left and B on the right
    x_left, x_right = region.x0 - BUS_OFFSET, region.x1 + BUS_OFFSET
    buses = {
        "s": [x_left, x_right],
        "da": [x_left - BUS_PITCH],
        "ga": [x_left - 2 * BUS_PITCH],
        "db": [x_right + BUS_PITCH],
        "gb": [x_right + 2 * BUS_PITCH],
    }
    via2_reach = R["via2.size"] / 2 + R["met2.via2.enclose.end"]
    for (net, ty), _ in tracks.items():
        xs = buses[net]
        x0 = min(xs + [region.x0]) - via2_reach
        x1 = max(xs + [region.x1]) + via2_reach
        cv.rect("met2", snap(x0), ty - TRACK / 2, snap(x1), ty + TRACK / 2)
        for x in xs:
            cut(cv, "via2", snap(x), ty, R["via2.size"])
    reach = R["via2.size"] / 2 + R["met3.via2.enclose"]
    bus_boxes = {}
    for net, xs in buses.items():
        ys = [ty for (name, ty) in tracks if name == net]
        lo, hi = min(ys) - reach, max(ys) + reach
        if hi - lo < BUS_LEAST:
            lo, hi = snap((lo + hi - BUS_LEAST) / 2), snap((lo + hi + BUS_LEAST) / 2)
        for x in xs:
            box = cv.rect("met3", snap(x - BUS_WIDTH / 2), lo, snap(x + BUS_WIDTH / 2), hi)
            bus_boxes.setdefault(net, []).append(box)

    # guard ring, then the dummies' li1 runs into it
    inner = cv.bbox().grow(RING_CLEARANCE)
    outer, ring_labels = guard(cv, inner, params.ring, mosp.polarity, nets)
    ring_li = inner.grow(params.ring.width / 2)
    for stub in li_stubs:
        if stub.x0 < region.cx:
            cv.rect("li1", ring_li.x0, stub.y0, stub.x1, stub.y1)
        if stub.x1 > region.cx:
            cv.rect("li1", stub.x0, stub.y0, ring_li.x1, stub.y1)

    # port labels in the top cell
    for net, boxes in bus_boxes.items():
        for box in boxes:
            cv.label("met3", net, box.cx, box.cy)
    for net, (x, y) in ring_labels:
        cv.label("met1", net, x, y)

    cv.finish()
    ports = ["da", "db", "ga", "gb", "s", body]
    if params.ring.kind == "double":
        ports.append(nets["outer"])
    return cv, ports
