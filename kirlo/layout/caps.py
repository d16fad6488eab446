"""Unit-capacitor arrays of cap_mim_m3_1: common-centroid groups, a ring of dummy units, shielded top plates.

Every unit's top plate goes up through via3 to a met4 square; the active squares are joined into one
met4 mesh (the common top plate) under a grounded met5 shield. Each bottom plate (met3) drops a tab
into the channel below its row, where one met2 track per group runs to that group's met3 bus.
"""

import math

import klayout.db as kdb

from kirlo.layout.draw import Box, Canvas
from kirlo.layout.mos import cut, spread, TRACK, TRACK_PITCH
from kirlo.layout.rings import guard
from kirlo.patterns import cap_grid
from kirlo.tech import RULES as R, snap, dbu

RIM = R["met3.capm.enclose"]
GAP_X = 1.60            # capm to capm across a column gap
CHANNEL_MARGIN = 0.30   # plate edge to the ground track
TAB = 0.40              # bottom-plate tab width
LINK = 1.00             # met4 link width in the top-plate mesh
SPINE = 0.80            # met4 spine between two columns, 0.4 from the wide squares on both sides
BUS_WIDTH = 0.40
BUS_PITCH = 0.90
BUS_OFFSET = 1.90       # first bus centre left of the array
VIA3_PITCH = 1.20
VIA4_CLEAR = 0.90       # via3 kept this far from a dummy's via4, centre to centre
POST = 1.60             # ground post size
RING_CLEARANCE = 0.60


class Grid:
    """Unit positions: capm lower-left corners in um."""

    def __init__(self, unit, rows, columns, groups):
        self.unit = unit
        self.rows, self.columns = rows, columns
        self.pitch_x = snap(unit + GAP_X)
        depth = len(groups)
        # the deepest tab must clear the capm of the row below by the unrelated-met3 rule
        self.channel = snap(CHANNEL_MARGIN + TRACK + depth * TRACK_PITCH + R["via2.size"] / 2
                            + R["met3.via2.enclose"] + R["capm.met3.space"] - RIM + 0.05)
        self.pitch_y = snap(self.channel + unit + 2 * RIM)

    def capm(self, row, column):
        x = column * self.pitch_x
        y = row * self.pitch_y + self.channel + RIM
        return Box(x, y, x + self.unit, y + self.unit)

    def ground_y(self, row):
        return snap(row * self.pitch_y + self.channel - CHANNEL_MARGIN - TRACK / 2)

    def track_y(self, row, group):
        return snap(self.ground_y(row) - (group + 1) * TRACK_PITCH)


def _unit(cv, box, active):
    """Bottom plate, capm, via3 array and the met4 square of one unit."""
    cv.box("met3", box.grow(RIM))
    cv.box("capm", box)
    inset = R["capm.via3.enclose"] + R["via3.size"] / 2
    size = R["via3.size"]
    for x in spread(box.x0 + inset - size / 2, box.x1 - inset + size / 2, size, VIA3_PITCH):
        for y in spread(box.y0 + inset - size / 2, box.y1 - inset + size / 2, size, VIA3_PITCH):
            # Magic reads a via3 on capm as a contact 0.32 wide; a via4 above may not clip it
            if not active and max(abs(x - box.cx), abs(y - box.cy)) < VIA4_CLEAR:
                continue
            cut(cv, "via3", x, y, size)
    cv.box("met4", box)
    if not active:
        cut(cv, "via4", box.cx, box.cy, R["via4.size"])


def _tab(cv, box, x, y_via):
    """Bottom-plate tab from the plate down to a via2 at y_via."""
    reach = R["via2.size"] / 2 + R["met3.via2.enclose"]
    cv.rect("met3", x - TAB / 2, y_via - reach, x + TAB / 2, box.y0 - RIM + 0.01)
    cut(cv, "via2", x, y_via, R["via2.size"])


def _post(cv, x, y):
    """Ground post from met1 up to met5."""
    half = POST / 2
    for layer in ("met1", "met2", "met3", "met4", "met5"):
        cv.rect(layer, x - half, y - half, x + half, y + half)
    for layer, size in (("via", R["via.size"]), ("via2", R["via2.size"]), ("via3", R["via3.size"])):
        for dx in (-0.35, 0.35):
            for dy in (-0.35, 0.35):
                cut(cv, layer, x + dx, y + dy, size)
    cut(cv, "via4", x, y, R["via4.size"])


def cap_array_layout(name, params, body="b", top="top", bus_grid=None):
    """Draw the array. Returns the canvas and the port names: top, then c0, c1, ... by group, then the ring.

    With bus_grid the group buses lie on multiples of it from the array's centre, and the top plate's exit ends
    in a met3 bus on that grid too.
    """
    grid = cap_grid(params.groups, params.dummies)
    rows, columns = len(grid), len(grid[0])
    groups = len(params.groups)
    g = Grid(params.unit, rows, columns, params.groups)
    cv = Canvas(name)
    nets = [f"c{k}" for k in range(groups)]
    tab_x = snap(0.25 * params.unit)
    link_x = snap(0.75 * params.unit)

    # units and their tabs
    tracks = {}                          # (row, group): (x0, x1)
    holes = []
    for r in range(rows):
        for c in range(columns):
            box = g.capm(r, c)
            group = grid[r][c]
            _unit(cv, box, group is not None)
            if group is None:
                _tab(cv, box, box.x0 + tab_x, g.ground_y(r))
                continue
            _tab(cv, box, box.x0 + tab_x, g.track_y(r, group))
            x0, x1 = tracks.get((r, group), (box.x0 + tab_x, box.x0 + tab_x))
            tracks[(r, group)] = (min(x0, box.x0 + tab_x), max(x1, box.x0 + tab_x))
            if not params.planes[group]:
                holes.append(box.grow(RIM + 0.5))
                holes.append(Box(box.x0 + tab_x - 0.5, g.track_y(r, group) - 0.5, box.x0 + tab_x + 0.5, box.y0))

    # top-plate mesh on met4
    half = LINK / 2
    for r in range(rows):
        for c in range(columns):
            if grid[r][c] is None:
                continue
            box = g.capm(r, c)
            if c + 1 < columns and grid[r][c + 1] is not None:
                cv.rect("met4", box.x1, box.cy - half, g.capm(r, c + 1).x0, box.cy + half)
            if r + 1 < rows and grid[r + 1][c] is not None:
                cv.rect("met4", box.x0 + link_x - half, box.y1, box.x0 + link_x + half, g.capm(r + 1, c).y0)

    # top-plate exit: from the top active row's middle unit up through the gap on its right
    active_rows = [r for r in range(rows) if any(v is not None for v in grid[r])]
    r_top = active_rows[-1]
    c_mid = max(c for c in range(columns) if grid[r_top][c] is not None and c <= columns // 2)
    box = g.capm(r_top, c_mid)
    x_exit = snap(box.x1 + GAP_X / 2)
    cv.rect("met4", box.x1, box.cy - half, x_exit + 0.25, box.cy + half)
    array = Box(0, 0, (columns - 1) * g.pitch_x + params.unit, rows * g.pitch_y)
    y_exit = snap(array.y1 + 2.0)
    cv.rect("met4", x_exit - 0.25, box.cy - half, x_exit + 0.25, y_exit)

    # group tracks and buses on the left, ground tracks to the plane at both ends
    bus_x = [snap(-BUS_OFFSET - k * BUS_PITCH) for k in range(groups)]
    if bus_grid:
        step = math.ceil(BUS_PITCH / bus_grid - 1e-9) * bus_grid
        first = array.cx - math.ceil((array.cx + BUS_OFFSET) / bus_grid - 1e-9) * bus_grid
        bus_x = [snap(first - k * step) for k in range(groups)]
    via2_reach = R["via2.size"] / 2 + R["met2.via2.enclose.end"]
    via_reach = R["via.size"] / 2 + R["met2.via.enclose.end"]
    ground_x = (-0.8, array.x1 + 0.8)
    for r in range(rows):
        y = g.ground_y(r)
        cv.rect("met2", ground_x[0] - via_reach, y - TRACK / 2, ground_x[1] + via_reach, y + TRACK / 2)
        for x in ground_x:
            cut(cv, "via", x, y, R["via.size"])
    bus_span = {}
    for (r, group), (x0, x1) in tracks.items():
        y = g.track_y(r, group)
        cv.rect("met2", bus_x[group] - via2_reach, y - TRACK / 2, x1 + via2_reach, y + TRACK / 2)
        cut(cv, "via2", bus_x[group], y, R["via2.size"])
        lo, hi = bus_span.get(group, (y, y))
        bus_span[group] = (min(lo, y), max(hi, y))
    reach = R["via2.size"] / 2 + R["met3.via2.enclose"]
    bus_boxes = {}
    for group, (lo, hi) in bus_span.items():
        x = bus_x[group]
        lo, hi = lo - reach, hi + reach
        if hi - lo < 0.7:
            lo, hi = (lo + hi) / 2 - 0.35, (lo + hi) / 2 + 0.35
        bus_boxes[nets[group]] = cv.rect("met3", x - BUS_WIDTH / 2, snap(lo), x + BUS_WIDTH / 2, snap(hi))

    # ground posts at the corners, shield above, plane below
    corner = 2.4
    posts = [(array.x0 - corner, array.y0 - corner), (array.x1 + corner, array.y0 - corner),
             (array.x0 - corner, array.y1 + corner), (array.x1 + corner, array.y1 + corner)]
    posts[0] = (min(posts[0][0], bus_x[-1] - 1.5), posts[0][1])
    posts[2] = (min(posts[2][0], bus_x[-1] - 1.5), posts[2][1])
    for x, y in posts:
        _post(cv, snap(x), snap(y))
    shield = Box(posts[0][0] - POST / 2, posts[0][1] - POST / 2, posts[3][0] + POST / 2, posts[3][1] + POST / 2)
    # a window over the end of the top-plate exit leaves its pin open from above
    metal5 = kdb.Region(kdb.Box(dbu(shield.x0), dbu(shield.y0), dbu(shield.x1), dbu(shield.y1)))
    metal5 -= kdb.Region(kdb.Box(dbu(x_exit - 1.8), dbu(array.y1 + 1.0), dbu(x_exit + 1.8), dbu(shield.y1)))
    cv.cell.shapes(cv.layer("met5")).insert(metal5)

    plane = kdb.Region(kdb.Box(dbu(shield.x0), dbu(shield.y0), dbu(shield.x1), dbu(shield.y1)))
    for hole in holes:
        plane -= kdb.Region(kdb.Box(dbu(hole.x0), dbu(hole.y0), dbu(hole.x1), dbu(hole.y1)))
    cv.cell.shapes(cv.layer("met1")).insert(plane)

    # the exit's end on a met3 bus on the grid, for a cell that routes to it
    if bus_grid:
        column = snap(array.cx + round((x_exit - array.cx) / bus_grid) * bus_grid)
        cv.rect("met4", min(x_exit - 0.25, column - 0.25), y_exit - 0.5, max(x_exit + 0.25, column + 0.25), y_exit)
        cut(cv, "via3", column, y_exit - 0.25, R["via3.size"])
        bus = cv.rect("met3", column - BUS_WIDTH / 2, y_exit - 0.6, column + BUS_WIDTH / 2, y_exit + 1.2)
        cv.label("met3", top, bus.cx, bus.cy)

    # guard ring, joined to the plane by met1 bridges on every side
    inner = cv.bbox().grow(RING_CLEARANCE)
    _, ring_labels = guard(cv, inner, params.ring, "n", {"inner": body, "outer": "guard"})
    width = 2.0
    for x0, y0, x1, y1 in ((inner.x0, shield.cy - width, shield.x0, shield.cy + width),
                           (shield.x1, shield.cy - width, inner.x1, shield.cy + width),
                           (shield.cx - width, inner.y0, shield.cx + width, shield.y0)):
        cv.rect("met1", x0, y0, x1, y1)

    # labels
    cv.label("met4", top, x_exit, y_exit - 0.3)
    for net, box in bus_boxes.items():
        cv.label("met3", net, box.cx, box.cy)
    for net, (x, y) in ring_labels:
        cv.label("met1", net, x, y)
    cv.finish()
    ports = [top] + nets + [body] + (["guard"] if params.ring.kind == "double" else [])
    return cv, ports


def split_array_layout(name, params, tops=("ta", "tb"), bottoms=("ba", "bb"), body="b", bus_grid=None):
    """Two capacitors of equal unit count in one array, each with its own top and bottom plate.

    params is a CapArrayParams with two equal groups. Two active rows hold the units as ABBA over BAAB, so both
    groups share a centroid, inside a ring of dummy units. Group A's bottom plates reach their bus on the left
    and group B's on the right. The top plates drop met4 stubs into the channels: A into the channels below and
    above the active rows, joined by a spine on the left, and B into the middle channel, which runs out on the
    right. With bus_grid the buses lie on multiples of it from the array's centre. Returns the canvas and the
    port names: the top plates, the bottom plates and the ring.
    """
    count = params.groups[0]
    if len(params.groups) != 2 or params.groups[1] != count:
        raise ValueError(f"{name}: two groups of the same unit count, not {params.groups}")
    d = params.dummies
    columns = count + 2 * d
    rows = 2 + 2 * d
    first = ("ABBA" * count)[:count]
    grid = [[None] * columns for _ in range(rows)]
    for r, letters in ((d, first), (d + 1, first.translate(str.maketrans("AB", "BA")))):
        for c, letter in enumerate(letters):
            grid[r][d + c] = "AB".index(letter)
    g = Grid(params.unit, rows, columns, params.groups)
    cv = Canvas(name)
    tab_x = snap(0.25 * params.unit)
    array = Box(0, 0, (columns - 1) * g.pitch_x + params.unit, rows * g.pitch_y)
    half = LINK / 2

    # the groups swap tracks from one channel to the next, so that each runs beside the ground track once
    def lane(row, group):
        return group if (row - d) % 2 == 0 else 1 - group

    # units and their tabs
    spans = {}
    for r in range(rows):
        for c in range(columns):
            box = g.capm(r, c)
            group = grid[r][c]
            _unit(cv, box, group is not None)
            _tab(cv, box, box.x0 + tab_x, g.ground_y(r) if group is None else g.track_y(r, lane(r, group)))
            if group is not None:
                x0, x1 = spans.get((r, group), (box.x0 + tab_x, box.x0 + tab_x))
                spans[(r, group)] = (min(x0, box.x0 + tab_x), max(x1, box.x0 + tab_x))

    # top plates: a stub from every active unit into the channel that holds its group's met4 bus
    def channel(r):
        return snap((g.capm(r - 1, 0).y1 + g.capm(r, 0).y0) / 2)

    low, middle, high = channel(d), channel(d + 1), channel(d + 2)
    reach = {}
    for r in (d, d + 1):
        for c in range(d, columns - d):
            box = g.capm(r, c)
            group = grid[r][c]
            y = middle if group == 1 else (low if r == d else high)
            cv.rect("met4", box.cx - half, min(y, box.cy), box.cx + half, max(y, box.cy))
            x0, x1 = reach.get(y, (box.cx, box.cx))
            reach[y] = (min(x0, box.cx), max(x1, box.cx))
    spine = snap(g.capm(d, d).x0 - GAP_X / 2)
    cv.rect("met4", spine - SPINE / 2, low - half, spine + SPINE / 2, high + half)
    step = BUS_PITCH
    offset = array.width / 2 + BUS_OFFSET
    if bus_grid:
        step = math.ceil(BUS_PITCH / bus_grid - 1e-9) * bus_grid
        offset = math.ceil(offset / bus_grid - 1e-9) * bus_grid
    plate = {bottoms[0]: snap(array.cx - offset), bottoms[1]: snap(array.cx + offset)}
    exits = {tops[0]: snap(plate[bottoms[0]] - step), tops[1]: snap(plate[bottoms[1]] + step)}
    for y in (low, high):
        cv.rect("met4", spine, y - half, reach[y][1] + half, y + half)
    cv.rect("met4", exits[tops[0]] - half, middle - half, spine, middle + half)
    cv.rect("met4", reach[middle][0] - half, middle - half, exits[tops[1]] + half, middle + half)

    # ground tracks to the plane at both ends, group tracks to their buses
    via2_reach = R["via2.size"] / 2 + R["met2.via2.enclose.end"]
    via_reach = R["via.size"] / 2 + R["met2.via.enclose.end"]
    ground_x = (-0.8, array.x1 + 0.8)
    for r in range(rows):
        y = g.ground_y(r)
        cv.rect("met2", ground_x[0] - via_reach, y - TRACK / 2, ground_x[1] + via_reach, y + TRACK / 2)
        for x in ground_x:
            cut(cv, "via", x, y, R["via.size"])
    bus_span = {}
    for (r, group), (x0, x1) in spans.items():
        net = bottoms[group]
        y = g.track_y(r, lane(r, group))
        x = plate[net]
        cv.rect("met2", min(x, x0) - via2_reach, y - TRACK / 2, max(x, x1) + via2_reach, y + TRACK / 2)
        cut(cv, "via2", x, y, R["via2.size"])
        lo, hi = bus_span.get(net, (y, y))
        bus_span[net] = (min(lo, y), max(hi, y))
    via2_cover = R["via2.size"] / 2 + R["met3.via2.enclose"]
    via3_cover = R["via3.size"] / 2 + R["met3.via3.enclose.end"]
    buses = {}
    for net, (lo, hi) in bus_span.items():
        buses[net] = cv.rect("met3", plate[net] - BUS_WIDTH / 2, snap(lo - via2_cover),
                             plate[net] + BUS_WIDTH / 2, snap(hi + via2_cover))
    for net, x in exits.items():
        cut(cv, "via3", x, middle, R["via3.size"])
        buses[net] = cv.rect("met3", x - BUS_WIDTH / 2, snap(min(low, middle - via3_cover)),
                             x + BUS_WIDTH / 2, snap(max(high, middle + via3_cover)))

    # ground posts at the corners, shield above, plane below
    corner = 2.4
    left = min(array.x0 - corner, min(exits.values()) - 1.5)
    right = max(array.x1 + corner, max(exits.values()) + 1.5)
    posts = [(left, array.y0 - corner), (right, array.y0 - corner), (left, array.y1 + corner),
             (right, array.y1 + corner)]
    for x, y in posts:
        _post(cv, snap(x), snap(y))
    shield = Box(posts[0][0] - POST / 2, posts[0][1] - POST / 2, posts[3][0] + POST / 2, posts[3][1] + POST / 2)
    cv.box("met5", shield)
    cv.box("met1", shield)

    # guard ring, joined to the plane by met1 bridges on every side
    inner = cv.bbox().grow(RING_CLEARANCE)
    _, ring_labels = guard(cv, inner, params.ring, "n", {"inner": body, "outer": "guard"})
    width = 2.0
    for x0, y0, x1, y1 in ((inner.x0, shield.cy - width, shield.x0, shield.cy + width),
                           (shield.x1, shield.cy - width, inner.x1, shield.cy + width),
                           (shield.cx - width, inner.y0, shield.cx + width, shield.y0),
                           (shield.cx - width, shield.y1, shield.cx + width, inner.y1)):
        cv.rect("met1", x0, y0, x1, y1)

    for net, box in buses.items():
        cv.label("met3", net, box.cx, box.cy)
    for net, (x, y) in ring_labels:
        cv.label("met1", net, x, y)
    cv.finish()
    return cv, list(tops) + list(bottoms) + [body]
