"""Layout of the baseline-trim array: the binary bits in the shielded unit array, the C-2C section in one row with
nothing under it, and the inner-node resets and bit drivers in arrays of single devices, all routed on the grid."""

import math

from kirlo.circuits.trim import PORTS, ladder, trim_array
from kirlo.layout.block import PITCH, Floor, Placed, assemble, block, devices_of, on_row, singles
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
        if bottom.startswith("n"):
            x = _column(axis, box.cx)
            cv.rect("met3", x - TAB / 2, JOG_Y - reach, x + TAB / 2, box.y0 - RIM + 0.01)
            cut(cv, "via3", x, JOG_Y, R["via3.size"])
            riser = boxes[k + 1].x0 + 1.0
            cv.rect("met4", x - 0.25, JOG_Y - 0.25, riser + 0.5, JOG_Y + 0.25)
            cv.rect("met4", riser - 0.5, JOG_Y - 0.25, riser + 0.5, boxes[k + 1].y0 + 1.0)
            continue
        # the bus is a met3 piece of its own under a met4 bridge, so that it does not merge with the plate
        x = _column(axis, box.x1 - 1.5 if k and units[k - 1][2].startswith("n") else box.cx)
        cv.rect("met3", x - TAB / 2, JOG_Y - reach, x + TAB / 2, box.y0 - RIM + 0.01)
        cut(cv, "via3", x, JOG_Y, R["via3.size"])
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


# single devices by block: the resets, and the gates of the binary bits on the left, where the array's buses are,
# and of the C-2C bits with the excitation's inverter on the right
RESETS = ("MR0", "MR1", "MR2")
GATES = {"left_n": ("N", range(3, 8), -1), "left_p": ("P", range(3, 8), -1),
         "right_n": ("N", range(0, 3), 1), "right_p": ("P", range(0, 3), 1)}
LADDER_GAP = 4.0        # binary array to the ladder's row, room for the C-2C bits' wiring
RESET_GAP = 1.0
SIDE_CLEAR = 2.0
LEFT_PORTS = tuple(f"trim{k}" for k in range(3, 8))
RIGHT_PORTS = ("exc", "trim0", "trim1", "trim2", "vddd")
TOP_PORTS = ("p1", "vcmo")


def _gates(letter, bits):
    names = [f"M{kind}{bit}" for bit in bits for kind in (letter + "A", letter + "B", "D" + letter)]
    return (["ME" + letter] if 0 in bits else []) + names


def blocks(prefix, circuit, params):
    found = {}
    canvas, _ = cap_array_layout(f"{prefix}_binary", params.binary, bus_grid=PITCH)
    nets = {"top": "sense", "b": "vss"}
    nets.update({f"c{k}": f"b{params.ladder_bits + k}" for k in range(params.binary_bits)})
    found["binary"] = block(f"{prefix}_binary", canvas, nets)
    names = ["sense", "vss"] + [f"b{k}" for k in range(params.bits)] + [f"n{k}" for k in range(params.ladder_bits)]
    nets = {net: net for net in names}
    nets["b"] = "vss"
    found["ladder"] = block(f"{prefix}_ladder", ladder_layout(f"{prefix}_ladder", params), nets)
    for k, name in enumerate(RESETS):
        found[f"reset{k}"] = singles(f"{prefix}_reset{k}", devices_of(circuit, [name]), "left")
    for key, (letter, bits, side) in GATES.items():
        found[key] = singles(f"{prefix}_{key}", devices_of(circuit, _gates(letter, bits)),
                             "right" if side < 0 else "left")
    return found


def floorplan(found):
    binary, row = found["binary"], found["ladder"]
    widest = max(found[key].width for key in GATES)
    reach = max(binary.axis, binary.width - binary.axis, row.width / 2)
    floor = Floor(reach + widest + 4 * PITCH)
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
    for side in (-1, 1):
        y = 0.0
        for key, (_, _, where) in GATES.items():
            if where == side:
                at[key] = floor.side(found[key], side, y)
                y = at[key].box.y1
    return at


def pads(at, y0, edge):
    """Each port's pad centre: the trim bits and the excitation at the side edges beside their gates, sense at the
    left edge level with the gap under the ladder, p1 and vcmo at the right edge over the resets."""
    found = {}
    for side, ports, key in ((-1, LEFT_PORTS, "left_n"), (1, RIGHT_PORTS, "right_n")):
        y = on_row(at[key].box.y0 + 2.0)
        for port in ports:
            found[port] = (side * edge, round(y, 3))
            y += 4 * PITCH
    # p1 and vcmo come in from the right over the resets, clear of the inner nodes' wires under them
    level = on_row(at["reset0"].box.y0)
    for k, port in enumerate(TOP_PORTS):
        found[port] = (edge, round(level + 2 * k * PITCH, 3))
    found["sense"] = (-edge, on_row(at["ladder"].box.y0 - LADDER_GAP / 2))
    return found


def trim_array_layout(name, params):
    """Draw the trim array. Returns the canvas and the port names."""
    circuit = trim_array(name, params)
    found = blocks(name, circuit, params)
    at = floorplan(found)
    cv = assemble(name, at, (), [], pads, PORTS)
    return cv, list(PORTS)


def matched(name, params):
    """The matched subcells of the trim array drawn as name: (cell, parameters, dummy net, block net of each group
    that the centroid check names by index)."""
    return [(f"{name}_binary", params.binary, "vss",
             {f"c{k}": f"b{params.ladder_bits + k}" for k in range(params.binary_bits)})]
