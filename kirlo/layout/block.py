"""Cells assembled from blocks about a vertical axis: the blocks drawn by the primitives' generators or as arrays of
single devices, their placement, and their routing on the grid with the mirrored pairs of nets."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from kirlo.circuits.dummies import single_rows
from kirlo.layout.array import ArraySpec, RowSpec, draw_array
from kirlo.layout.draw import Box, Canvas
from kirlo.layout.mos import cut
from kirlo.layout.rings import tap_ring
from kirlo.layout.route import WIDTH, Grid, Router
from kirlo.netlist import Mos
from kirlo.params import RingParams
from kirlo.tech import LAYERS, DBU, RULES as R, snap

P_RING, N_RING = RingParams("ptap"), RingParams("ntap")

GAP = 0.4               # between the outlines of two blocks, which end on a tap's implant or on nwell
WELL_GAP = 1.3          # between two blocks in nwell
PITCH = 0.8             # routing grid
STEP = 0.1              # placement search step
EDGE = 2.0              # routing margin between the blocks and the outer ring
OUTER = 0.6             # routing margin to the outer ring's tap
RING_LINE = 0.17        # a ring's centre line above its tap's outer edge

BESIDE_COST, ACROSS_COST = 4.0, 0.5     # um of wire, for another net on the track beside a pair's wire or across it
OVER_COST = 2.0                         # um of wire, for another net at each grid point over a mirrored array
QUIET_COST = 20.0                       # um of wire, for another net on the track beside a quiet net


# blocks

@dataclass
class Block:
    """A drawn subcell with the buses and the ring that the OTA's nets reach."""
    name: str
    canvas: object
    pins: list                  # (label, net, Box) of each met3 bus
    body: str                   # net of the ring
    tap: Box                    # outer edge of the ring's tap
    axis: float                 # centre of the diffusion or the capm
    well: bool                  # an n ring, whose well fills the outline

    @property
    def width(self):
        return self.canvas.bbox().width

    @property
    def height(self):
        return self.canvas.bbox().height


def layer_region(canvas, layer):
    index = canvas.layout.find_layer(*LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(canvas.cell.shapes(index)).merged()


def to_box(box):
    return Box(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def block(name, canvas, nets):
    """A Block from a finished canvas whose met3 labels sit on its buses and whose met1 label sits on its ring.

    nets maps each label to the OTA's net.
    """
    metal = layer_region(canvas, "met3")
    pins, body = [], None
    for layer in ("met3", "met1"):
        index = canvas.layout.find_layer(*LAYERS[layer + ".label"])
        if index is None:
            continue
        for shape in canvas.cell.shapes(index).each():
            text = shape.text
            net = nets[text.string]
            if layer == "met1":
                body = net
                continue
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            for polygon in metal.interacting(spot).each():
                pins.append((text.string, net, to_box(polygon.bbox())))
    tap = to_box(layer_region(canvas, "tap").bbox())
    devices = layer_region(canvas, "diff") + layer_region(canvas, "capm")
    return Block(name, canvas, pins, body, tap, to_box(devices.bbox()).cx, not layer_region(canvas, "nwell").is_empty())


def primitive(name, generator, params, nets):
    canvas, _ = generator(name, params, bus_grid=PITCH)
    return block(name, canvas, nets)


def singles(name, devices, side):
    """Single devices in rows of their own inside one ring, with every bus on one side."""
    first = devices[0]
    body = first.pins["b"]
    rows = []
    for device in devices:
        if device.device != first.device or device.pins["b"] != body:
            raise ValueError(f"{name}: {device.name} is not a {first.device} on {body}")
        rows += single_rows(device)
    return rows_block(name, first.device, rows, body, side)


def rows_block(name, device, rows, body, side, internal=()):
    """Rows (gates, columns, l, finger width) of one device type inside one ring, with every bus on one side.
    The internal nets get buses but no labels, so they are no pins of the block."""
    polarity = "n" if device.startswith("nfet") else "p"
    specs = [RowSpec(gates, columns, l, wf) for gates, columns, l, wf in rows]
    nets = sorted({net for row in specs for net in row.columns + row.gates} - {body})
    ports = [net for net in nets if net not in internal]
    spec = ArraySpec(name=name, device=device, rows=specs, body=body,
                     ring=P_RING if polarity == "n" else N_RING, polarity=polarity,
                     buses={net: [side] for net in nets}, ports=ports, shared=body, bus_grid=PITCH)
    return block(name, draw_array(spec), {net: net for net in ports + [body]})


def devices_of(circuit, names):
    found = {device.name: device for device in circuit.devices if isinstance(device, Mos)}
    return [found[name] for name in names]


def twin_nets(left, right):
    """The net of each terminal of the left devices on the right devices, their mirror image."""
    nets = {}
    for one, other in zip(left, right):
        for terminal in ("d", "g", "s", "b"):
            a, b = one.pins[terminal], other.pins[terminal]
            if nets.setdefault(a, b) != b:
                raise ValueError(f"{one.name} and {other.name}: {a} is both {nets[a]} and {b}")
    return nets

# placement

@dataclass
class Placed:
    block: Block
    x: float                # left edge
    y: float                # bottom edge
    mirror: bool = False
    nets: dict = None       # net of the block's pins here, where it differs from the block's own

    @property
    def box(self):
        return Box(self.x, self.y, self.x + self.block.width, self.y + self.block.height)

    def point(self, x, y):
        return (self.x + self.block.width - x if self.mirror else self.x + x), self.y + y

    def map(self, box):
        x0, y0 = self.point(box.x0, box.y0)
        x1, y1 = self.point(box.x1, box.y1)
        return Box(x0, y0, x1, y1)

    @property
    def pins(self):
        nets = self.nets or {}
        return [(label, nets.get(net, net), self.map(box)) for label, net, box in self.block.pins]

    @property
    def tap(self):
        return self.map(self.block.tap)

    def trans(self):
        if self.mirror:
            return kdb.Trans(kdb.Trans.M90, round((self.x + self.block.width) / DBU), round(self.y / DBU))
        return kdb.Trans(round(self.x / DBU), round(self.y / DBU))


def on_row(y):
    """The lowest y at or above y on the routing grid."""
    return round(-(-round(y / DBU) // round(PITCH / DBU)) * PITCH, 3)


def gap(one, other):
    return WELL_GAP if one.well and other.well else GAP


class Floor:
    """Blocks placed so far, inside plus and minus limit, and the search for a free place beside them."""

    def __init__(self, limit):
        self.limit = limit
        self.placed = []

    def free(self, block, box):
        if box.x0 < -self.limit - 1e-6 or box.x1 > self.limit + 1e-6:
            return False
        for other in self.placed:
            o = other.box.grow(gap(block, other.block) - 1e-6)
            if box.x0 < o.x1 and box.x1 > o.x0 and box.y0 < o.y1 and box.y1 > o.y0:
                return False
        return True

    def centre(self, block, y):
        place = Placed(block, round(-block.axis, 3), round(y, 3))
        self.placed.append(place)
        return place

    def spot(self, block, side, y, twin=False, far=False):
        """Left edge of the free place nearest the axis at this height on one side (-1 left, 1 right), the one
        furthest from it with far, or None.

        With twin, the place's mirror image must be free too. The diffusion's centre goes on a multiple of the
        routing pitch, so that the buses fall on routing columns.
        """
        width = block.width
        least = gap(block, block) / 2 if twin else 0.0
        edges = [least, self.limit - width]
        for other in self.placed:
            o = other.box.grow(gap(block, other.block))
            if o.y0 < y + block.height and o.y1 > y:
                edges.append(-o.x0 if side < 0 else o.x1)
        for edge in sorted((e for e in edges if e >= least), reverse=far):
            start = -edge - width if side < 0 else edge
            centre = start + block.axis
            for rounding in (math.ceil, math.floor) if (side > 0) != far else (math.floor, math.ceil):
                x0 = start + rounding(centre / PITCH) * PITCH - centre
                box = Box(x0, y, x0 + width, y + block.height)
                if self.free(block, box) and (not twin or self.free(block, Box(-box.x1, box.y0, -box.x0, box.y1))):
                    return round(x0, 3)
        return None

    def side(self, block, side, y, twin=False, far=False):
        """The block at the lowest free place from y up on one side."""
        for k in range(4000):
            y_try = round(y + k * STEP, 3)
            x0 = self.spot(block, side, y_try, twin, far)
            if x0 is not None:
                place = Placed(block, x0, y_try)
                self.placed.append(place)
                return place
        raise ValueError(f"no room for {block.name}")

    def twins(self, block, y, nets, far=False):
        """The block on the left and its mirror image on the right, whose pins carry the nets that nets maps."""
        left = self.side(block, -1, y, twin=True, far=far)
        right = Placed(block, round(-left.x - block.width, 3), left.y, True, nets)
        self.placed.append(right)
        return left, right


# routing

def copy_block(top, block):
    """The block as a subcell of the top layout, without its labels."""
    cell = top.layout.create_cell(block.name)
    cell.copy_tree(block.canvas.cell)
    for name in LAYERS:
        index = top.layout.find_layer(*LAYERS[name]) if name.endswith(".label") else None
        if index is not None:
            cell.shapes(index).clear()
    return cell


def rectangles(region):
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            yield to_box(part.bbox())


def ring_stack(cv, x, y):
    """via, via2 and their pads from a ring's met1 up to met3 at x, y. Returns the met3 pad."""
    cv.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cut(cv, "via", x, y, R["via.size"])
    cut(cv, "via2", x, y, R["via2.size"])
    pad = cv.rect("met3", x - WIDTH / 2, y - 0.35, x + WIDTH / 2, y + 0.35)
    # the pad reaches up into the block to the next routing row, where no met3 lies but the buses at its sides
    row = on_row(y)
    if row + WIDTH / 2 > pad.y1:
        pad = cv.rect("met3", pad.x0, pad.y0, pad.x1, row + WIDTH / 2)
    return pad


def mirror_key(boxes, flip):
    """Layer and horizontal extent of each pin, mirrored about the axis with flip."""
    sign = -1 if flip else 1
    return sorted((layer, round(min(sign * box.x0, sign * box.x1), 2), round(max(sign * box.x0, sign * box.x1), 2))
                  for layer, box in boxes)



def lengthen_buses(cv, at, y0):
    """Every block's buses as (place, label, net, box), drawn again in the top cell where they are lengthened.

    A bus and its mirror image get the same length, and one too short to hold a row's via3 reaches the nearest
    row.
    """
    reach = R["via3.size"] / 2 + R["met3.via3.enclose.end"]
    found = [(place, label, net, box) for place in at.values() for label, net, box in place.pins]

    def mirrored(box, other):
        return abs(box.cx + other.cx) < 0.01 and abs(box.y0 - other.y0) < 1.5 and abs(box.y1 - other.y1) < 1.5

    buses = []
    for place, label, net, box in found:
        for _, _, _, other in found:
            if mirrored(box, other):
                box = Box(box.x0, min(box.y0, other.y0), box.x1, max(box.y1, other.y1))
        below = math.floor((box.y1 - reach - y0) / PITCH + 1e-6) * PITCH + y0
        if below < box.y0 + reach - 1e-6:
            above = below + PITCH
            y = below if box.y0 - (below - reach) < (above + reach) - box.y1 else above
            box = Box(box.x0, min(box.y0, y - reach), box.x1, max(box.y1, y + reach))
        buses.append((place, label, net, cv.box("met3", box)))
    return buses


def assemble(name, at, pairs, mirrored, pad_places, ports, symmetric=True, quiet=()):
    """Draw the placed blocks as subcells, route them and ring the whole. Returns the canvas.

    at holds every Placed block by its short name, pairs the nets routed on the left and mirrored, the required ones
    first, and mirrored the keys of the arrays whose mirror images sit under KEY_n. pad_places(at, y0, edge) gives the
    centre of each port's pad from the bottom routing row and the outermost routing column. Without symmetric the
    routing grid and the outer ring end a margin outside the blocks on each side, and pad_places gets the leftmost
    and the rightmost column as a pair. The quiet nets are routed after the pairs, and every later route pays
    QUIET_COST to run on a track beside them.
    """
    cv = Canvas(name)

    # subcells
    cells = {}
    for place in at.values():
        if place.block.name not in cells:
            cells[place.block.name] = copy_block(cv, place.block)
        cv.cell.insert(kdb.CellInstArray(cells[place.block.name].cell_index(), place.trans()))

    # routing grid inside the outer ring
    places = list(at.values())
    extent = places[0].box
    for place in places[1:]:
        extent = extent.union(place.box)
    steps = int(snap(max(-extent.x0, extent.x1) + EDGE) / PITCH)
    left, right = -steps, steps
    if not symmetric:
        left, right = -int(snap(-extent.x0 + EDGE) / PITCH), int(snap(extent.x1 + EDGE) / PITCH)
    y0, y1 = on_row(extent.y0 - EDGE - PITCH), on_row(extent.y1 + EDGE)
    router = Router(Grid([round(k * PITCH, 3) for k in range(left, right + 1)], y0, y1, PITCH))

    # obstacles: the blocks' met3 and met4, and the space of unrelated met3 from capm
    buses = lengthen_buses(cv, at, y0)
    for _, _, _, box in buses:
        router.obstacle("met3", box)
    for place in at.values():
        trans = place.trans()
        for layer in ("met3", "met4"):
            for box in rectangles(layer_region(place.block.canvas, layer).transformed(trans)):
                router.obstacle(layer, box)
        for box in rectangles(layer_region(place.block.canvas, "capm").transformed(trans)):
            router.obstacle("met3", box, R["capm.met3.space"])
            router.obstacle("met4", box, R["met4.space"])

    # pins: each block's buses of one label, each ring at the middle of its bottom side, each port's pad
    pins = {}
    grouped = {}
    for place, label, net, box in buses:
        grouped.setdefault((id(place), label, net), []).append(box)
    for (_, _, net), boxes in grouped.items():
        router.pin(net, "met3", boxes)
        pins.setdefault(net, []).extend(("met3", box) for box in boxes)
    rings = [(place.block.body, round(round(place.point(place.block.axis, 0)[0] / PITCH) * PITCH, 3),
              round(place.tap.y0 + RING_LINE, 3)) for place in at.values()]
    for net, x, y in rings:
        pad = ring_stack(cv, x, y)
        router.obstacle("met3", pad)
        router.pin(net, "met3", [pad])
        pins.setdefault(net, []).append(("met3", pad))
    # a port's pad is reached along its row on met4, so that it never stands alone under the least met4 area
    pads = pad_places(at, y0, steps * PITCH if symmetric else (round(left * PITCH, 3), round(right * PITCH, 3)))
    for port, (x, y) in pads.items():
        pad = cv.rect("met4", x - WIDTH / 2, y - WIDTH / 2, x + WIDTH / 2, y + WIDTH / 2)
        router.obstacle("met3", pad, 0.0)
        router.pin(port, "met4", [pad])
        pins.setdefault(port, []).append(("met4", pad))

    # pairs first, each routed on the left and mirrored
    done = set()
    for one, other in pairs:
        if mirror_key(pins[one], True) != mirror_key(pins[other], False):
            raise ValueError(f"pins of {one} and {other} are not mirror images")
        router.route(one, partner=other, keep_left=True)
        done |= {one, other}
    # a net on one side only would load one net of a pair more than its twin, beside its wires or over the
    # tracks of a mirrored array
    for net in done:
        router.keep_clear(net, BESIDE_COST, ACROSS_COST)
    for key in mirrored:
        for place in (at[key], at[key + "_n"]):
            router.surcharge(place.box, OVER_COST)
    for net in quiet:
        router.route(net)
        router.keep_clear(net, QUIET_COST, ACROSS_COST)
        done.add(net)
    # then the nets that are their own mirror image, through the axis, and the rest
    for net, boxes in pins.items():
        if net not in done and mirror_key(boxes, True) == mirror_key(boxes, False):
            router.route(net, partner=net, to_axis=True)
            done.add(net)
    for net in sorted((net for net in pins if net not in done), key=lambda net: -len(router.nets[net].pins)):
        router.route(net)
    router.draw(cv)

    # outer ring
    inner = Box(left * PITCH - OUTER, y0 - OUTER, right * PITCH + OUTER, y1 + OUTER)
    outer = tap_ring(cv, inner, "p", P_RING.width, P_RING.pitch, well="fill")

    # labels: ports on their pads, every net by its schematic name on its buses and rings
    for port, (x, y) in pads.items():
        cv.label("met4", port, x, y)
    cv.label("met1", "vss", outer.cx, outer.y0 + P_RING.width / 2)
    for place in at.values():
        for _, net, box in place.pins:
            cv.label("met3", net, box.cx, box.cy)
    for net, x, y in rings:
        cv.label("met1", net, x, y)
    cv.internal = {net for net in pins if net not in ports}
    cv.finish()
    return cv
