"""Layout of the baseline-trim array: the binary bits in the shielded unit array, the C-2C section in one row with
nothing under it, a reset switch over each inner node and the bits' gates in one column, all routed on the grid."""

import math

from kirlo.circuits.trim import PORTS, binary_nets, gate_rows, ladder, trim_array
from kirlo.layout.block import PITCH, Floor, Placed, assemble, block, devices_of, on_row, rows_block, singles
from kirlo.layout.caps import GAP_X, RIM, RING_CLEARANCE, TAB, _unit, cap_array_layout
from kirlo.layout.draw import Box, Canvas
from kirlo.layout.mos import cut
from kirlo.layout.rings import guard
from kirlo.params import RingParams
from kirlo.tech import RULES as R, snap

LINK = 1.0              # met4 between two top plates of one node
BUS = 0.4               # met3 bus width
TAB_DEPTH = 4.5         # bottom-plate buses reach this far under the row
JOG_Y = -1.0            # via3 at a bottom plate's tab, and the met4 from a series capacitor's to the next top plate
BRIDGE_Y = -2.2         # via3 down to a bottom plate's bus
TOP_CLEAR = R["capm.met3.space"] + 0.2      # capm to the inner nodes' met3 buses over the row
SIDE_CLEAR = 2.0        # end plates to the ring, beyond RING_CLEARANCE


def _column(axis, x):
    """The routing column nearest x, for a block whose axis lands on the grid."""
    return snap(axis + round((x - axis) / PITCH) * PITCH)


def ladder_layout(name, params):
    """The C-2C capacitors in a row from the bridge to the termination, without a plane or shield. Returns the
    canvas; its met3 labels name the bottom-plate buses under the row and the inner nodes' buses over it."""
    cv = Canvas(name)
    units = ladder(params)
    boxes = []
    x = 0.0
    for _, _, _, side in units:
        boxes.append(Box(x, 0.0, snap(x + side), side))
        x = snap(x + side + GAP_X)
    axis = (boxes[0].x0 + boxes[-1].x1) / 2
    high = max(box.y1 for box in boxes)
    for box in boxes:
        _unit(cv, box, True)

    # top plates of one node joined across the gaps
    for (_, top, _, _), (_, other, _, _), one, two in zip(units, units[1:], boxes, boxes[1:]):
        if top == other:
            cv.rect("met4", one.x1, 2.0, two.x0, 2.0 + LINK)

    # bottom plates: a tab under the row, as a bus, or a jog on met4 into the next unit's top plate
    reach = R["via3.size"] / 2 + R["met3.via3.enclose.end"]
    buses = []
    for k, ((_, top, bottom, _), box) in enumerate(zip(units, boxes)):
        # a unit whose left neighbour jogs into its top plate keeps its tab to the right
        joined = k and units[k - 1][2].startswith("n")
        x = _column(axis, box.x1 - 1.5 if joined and not bottom.startswith("n") else box.cx)
        cv.rect("met3", x - TAB / 2, JOG_Y - reach, x + TAB / 2, box.y0 - RIM + 0.01)
        cut(cv, "via3", x, JOG_Y, R["via3.size"])
        if bottom.startswith("n"):
            riser = boxes[k + 1].x0 + 1.0
            cv.rect("met4", x - 0.25, JOG_Y - 0.25, riser + 0.5, JOG_Y + 0.25)
            cv.rect("met4", riser - 0.5, JOG_Y - 0.25, riser + 0.5, boxes[k + 1].y0 + 1.0)
            continue
        # the bus is a met3 piece of its own under a met4 bridge, so that it does not merge with the plate
        cv.rect("met4", x - 0.25, BRIDGE_Y - 0.25, x + 0.25, JOG_Y + 0.25)
        cut(cv, "via3", x, BRIDGE_Y, R["via3.size"])
        buses.append((bottom, cv.rect("met3", x - BUS / 2, -TAB_DEPTH, x + BUS / 2, BRIDGE_Y + reach)))

    # each inner node up to a met3 bus over the row
    seen = set()
    for (_, top, _, _), box in zip(units, boxes):
        if top in seen:
            continue
        seen.add(top)
        x = _column(axis, box.cx)
        y = snap(high + TOP_CLEAR + reach)
        cv.rect("met4", x - 0.25, box.y1 - 1.0, x + 0.25, y + 0.25)
        cut(cv, "via3", x, y, R["via3.size"])
        buses.append((top, cv.rect("met3", x - BUS / 2, y - reach, x + BUS / 2, y + 2.0)))

    # p tap ring, kept back from the end plates, whose top plates are inner nodes
    inner = cv.bbox().grow(RING_CLEARANCE + SIDE_CLEAR, RING_CLEARANCE)
    _, labels = guard(cv, inner, RingParams("ptap"), "n", {"inner": "b", "outer": "guard"})
    for net, bus in buses:
        cv.label("met3", net, bus.cx, bus.cy)
    for net, (x, y) in labels:
        cv.label("met1", net, x, y)
    cv.finish()
    return cv


# the gate rows by block, all in one column left of the binary array, where its buses are: the binary bits', and
# the C-2C bits' with the excitation's inverter
RESETS = ("MR0", "MR1", "MR2")
GATES = {"binary_n": ("nfet_01v8_lvt", "vss", ["N3", "N4", "N5", "N6", "N7"]),
         "binary_p": ("pfet_01v8_lvt", "vddd", ["P3", "P4", "P5", "P6", "P7"]),
         "ladder_n": ("nfet_01v8_lvt", "vss", ["EN", "N0", "N1", "N2"]),
         "ladder_p": ("pfet_01v8_lvt", "vddd", ["EP", "P0", "P1", "P2"])}
LADDER_GAP = 4.0        # binary array to the ladder's row, room for the C-2C bits' wiring
RESET_GAP = 1.0
CHANNEL = 8             # routing columns between the gate column and the binary array
GATE_GAP = 3            # routing rows between two gate arrays
BINARY_PORTS = tuple(f"trim{k}" for k in range(3, 8))
LADDER_PORTS = ("exc", "trim0", "trim1", "trim2", "vddd")
RESET_PORTS = ("p1", "vcmo")


def blocks(prefix, circuit, params):
    found = {}
    canvas, _ = cap_array_layout(f"{prefix}_binary", params.binary, bus_grid=PITCH)
    found["binary"] = block(f"{prefix}_binary", canvas, {"top": "sense", "b": "vss", **binary_nets(params)})
    names = ["sense", "vss"] + [f"b{k}" for k in range(params.bits)] + [f"n{k}" for k in range(params.ladder_bits)]
    nets = {net: net for net in names}
    nets["b"] = "vss"
    found["ladder"] = block(f"{prefix}_ladder", ladder_layout(f"{prefix}_ladder", params), nets)
    for k, name in enumerate(RESETS):
        found[f"reset{k}"] = singles(f"{prefix}_reset{k}", devices_of(circuit, [name]), "left")
    rows = gate_rows(params)
    internal = [f"s{bit}" for bit in range(params.bits)]
    for key, (device, body, names) in GATES.items():
        found[key] = rows_block(f"{prefix}_{key}", device, [rows[name] for name in names], body, "right", internal)
    return found


def floorplan(found):
    binary, row = found["binary"], found["ladder"]
    widest = max(found[key].width for key in GATES)
    reach = max(binary.axis, binary.width - binary.axis, row.width / 2)
    floor = Floor(reach + widest + (CHANNEL + 4) * PITCH)
    at = {"binary": floor.centre(binary, 0.0)}
    at["ladder"] = floor.centre(row, at["binary"].box.y1 + LADDER_GAP)
    # each reset straight over its inner node's bus, so that no other net runs beside the node
    for k in range(len(RESETS)):
        net, reset = f"n{k}", found[f"reset{k}"]
        target = next(box for _, name, box in at["ladder"].pins if name == net)
        local = next(box for _, name, box in reset.pins if name == net)
        place = Placed(reset, round(target.cx - local.cx, 3), round(at["ladder"].box.y1 + RESET_GAP, 3))
        floor.placed.append(place)
        at[f"reset{k}"] = place
    # the gate column stands a routing channel away from the binary array's buses, with room between its arrays
    y = 0.0
    for key in GATES:
        place = floor.side(found[key], -1, y)
        place.x = round(place.x - CHANNEL * PITCH, 3)
        at[key] = place
        y = place.box.y1 + GATE_GAP * PITCH
    return at


def pads(at, y0, edges):
    """Each port's pad centre: the trim bits, the excitation and vddd along the bottom edge under the routing channel
    and the gate column, sense at the right edge level with the gap under the ladder, away from the gates, and p1
    and vcmo at the right edge level with the resets."""
    found = {}
    column = at["binary"].box.x0
    for k, port in enumerate(BINARY_PORTS + LADDER_PORTS):
        found[port] = (round(math.floor(column / PITCH) * PITCH - (k + 1) * 2 * PITCH, 3), y0)
    # p1 and vcmo come in from the right over the resets, clear of the inner nodes' wires under them
    level = on_row(at["reset0"].box.y0)
    for k, port in enumerate(RESET_PORTS):
        found[port] = (edges[1], round(level + 2 * k * PITCH, 3))
    found["sense"] = (edges[1], on_row(at["ladder"].box.y0 - LADDER_GAP / 2))
    return found


def trim_array_layout(name, params):
    """Draw the trim array. Returns the canvas and the port names."""
    circuit = trim_array(name, params)
    found = blocks(name, circuit, params)
    at = floorplan(found)
    # any drive beside sense or an inner node would add to its bit's weight
    quiet = ["sense"] + [f"n{bit}" for bit in range(params.ladder_bits)]
    cv = assemble(name, at, (), [], pads, PORTS, symmetric=False, quiet=quiet)
    return cv, list(PORTS)


def matched(name, params):
    """The matched subcells of the trim array drawn as name: (cell, parameters, dummy net, block net of each group
    that the centroid check names by index)."""
    return [(f"{name}_binary", params.binary, "vss", binary_nets(params))]
