"""Centroid and dummy check of matched devices and unit capacitors, and an array's plane and shield, from the GDS."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from kirlo.checks import gds
from kirlo.params import (CapArrayParams, CascodeMirrorParams, ChopperParams, ComparatorParams, MirrorParams,
                          OtaParams, TrimArrayParams, PairParams, RingParams)
from kirlo.tech import LAYERS, GRID

TOLERANCE = GRID / 2
DUMMY = "D"
EPSILON = 1e-9

# connectivity, bottom up: (conductor, cut above it)
# It stops at met3 because via3 lands on capm and would join the MIM top plates to their bottom plates.
STACK = [("li1", "mcon"), ("met1", "via"), ("met2", "via2"), ("met3", None)]
LABELS = {"li1": "li1.label", "met1": "met1.label", "met3": "met3.label"}

# active groups of each kind of matched cell
GROUP_COUNTS = {PairParams: 2, MirrorParams: 2, CascodeMirrorParams: 4, ChopperParams: 4}


class CheckError(Exception):
    """The layout cannot be judged: a gate on an unlabelled net, a floating plate, or no devices."""


class ReadError(CheckError):
    """The GDS or the cell in it cannot be read."""


@dataclass
class Result:
    failures: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)   # group: (x, y)
    centres: list = field(default_factory=list)     # (x, y) of each matched set
    actives: int = 0
    dummies: int = 0
    kind: str = "devices"
    notes: list = field(default_factory=list)   # further properties that passed, for the pass line

    @property
    def passed(self):
        return not self.failures

    def line(self, cell):
        if not self.passed:
            return f"{cell}: centroid FAIL: " + "; ".join(self.failures)
        where = " and ".join(f"{x:.4f},{y:.4f}" for x, y in self.centres)
        notes = "".join(f"; {note}" for note in self.notes)
        return (f"{cell}: centroid pass ({len(self.centroids)} groups of {self.actives} {self.kind} "
                f"on centre {where}; {self.dummies} dummies{notes})")


@dataclass
class Plate:
    """One unit capacitor as drawn; areas in um2."""
    group: str
    box: tuple          # capm, um
    area: float         # capm
    bare: float = 0.0   # bottom plate not over the grounded met1 plane
    over: float = 0.0   # bottom plate over met1 of any net
    open: float = 0.0   # capm not under met5


def area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


def centre_of(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) / 2, (y0 + y1) / 2


def extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def key_of(value):
    # half-grid steps, so float noise does not split a row
    return round(value / TOLERANCE)


def lines(items, axis):
    """Items in rows (axis 1) or columns (axis 0), bottom or left first, each sorted along the line.

    An item joins the line when its centre lies within half its own size of the line's first centre,
    so a box a little off its row still counts in that row.
    """
    found = []
    for item in sorted(items, key=lambda item: centre_of(item[1])[axis]):
        place = centre_of(item[1])[axis]
        size = item[1][axis + 2] - item[1][axis]
        if found and place - found[-1][0] < size / 2:
            found[-1][1].append(item)
        else:
            found.append((place, [item]))
    return [sorted(members, key=lambda item: centre_of(item[1])[1 - axis]) for _, members in found]


def split(items, result):
    """Boxes by active group, counting the dummies into the result."""
    by_group = {}
    for group, box in items:
        by_group.setdefault(group, []).append(box)
    result.dummies = len(by_group.pop(DUMMY, []))
    result.actives = sum(len(boxes) for boxes in by_group.values())
    return by_group


def gate_of(group):
    return group.split(":")[0]


def centroids(by_group, result, matched=None):
    """Area-weighted centroid of every group against the centre of the active boxes it is matched with.

    matched maps a group to the key of its matched set; by default every group is matched with every other.
    """
    sets = {}
    for group in by_group:
        sets.setdefault(matched(group) if matched else None, []).append(group)
    for members in sorted(sets.values()):
        centre = centre_of(extent([b for group in members for b in by_group[group]]))
        result.centres.append(centre)
        for group in sorted(members):
            boxes = by_group[group]
            total = sum(area(b) for b in boxes)
            x = sum(area(b) * centre_of(b)[0] for b in boxes) / total
            y = sum(area(b) * centre_of(b)[1] for b in boxes) / total
            result.centroids[group] = (x, y)
            dx, dy = x - centre[0], y - centre[1]
            if abs(dx) > TOLERANCE + EPSILON or abs(dy) > TOLERANCE + EPSILON:
                result.failures.append(f"{group} centroid {x:.4f},{y:.4f} off centre "
                                       f"{centre[0]:.4f},{centre[1]:.4f} by {dx:+.4f},{dy:+.4f}")


def judge(devices, rows=False, equal=False, groups=None, by_gate=False):
    """Judge MOS gates, a list of (group, box) with box (x0, y0, x1, y1) in um and group DUMMY for dummies.

    equal asks for the same gate area in every group and groups for that many active groups. With
    by_gate, a group is centred among the groups on its own gate net (a mirror's lower devices apart
    from its cascodes); the gate net is the group's name up to its colon.
    """
    result = Result()
    fail = result.failures.append
    by_group = split(devices, result)
    if not by_group:
        fail("no active devices")
        return result

    if groups is not None and len(by_group) != groups:
        fail(f"{len(by_group)} groups of devices ({'; '.join(sorted(by_group))}), expected {groups}")

    # equal gate area
    areas = {group: sum(area(b) for b in boxes) for group, boxes in by_group.items()}
    first = next(iter(areas.values()))
    if equal and not all(math.isclose(a, first, rel_tol=1e-9, abs_tol=1e-6) for a in areas.values()):
        fail("gate area " + ", ".join(f"{group} {areas[group]:.4f} um2" for group in sorted(areas)))

    centroids(by_group, result, gate_of if by_gate else None)

    # dummies at both ends of every active row
    table = lines(devices, 1)
    active_rows = []
    for index, members in enumerate(table):
        if all(group == DUMMY for group, _ in members):
            continue
        active_rows.append(index)
        y = centre_of(members[0][1])[1]
        if members[0][0] != DUMMY:
            fail(f"row at y {y:.4f} starts with an active gate")
        if members[-1][0] != DUMMY:
            fail(f"row at y {y:.4f} ends with an active gate")

    # dummy rows below and above, each as wide as the active row next to it
    if rows:
        below = range(active_rows[0])
        above = range(active_rows[-1] + 1, len(table))
        for side, keys, pick, edge in (("below", below, max, active_rows[0]),
                                       ("above", above, min, active_rows[-1])):
            if not keys:
                fail(f"no dummy row {side} the active rows")
                continue
            span = extent([b for _, b in table[pick(keys)]])
            need = extent([b for _, b in table[edge]])
            if span[0] > need[0] + EPSILON or span[2] < need[2] - EPSILON:
                fail(f"dummy row {side} spans x {span[0]:.4f} to {span[2]:.4f}, "
                     f"short of {need[0]:.4f} to {need[2]:.4f}")

        # every dummy row holds a finger over each finger of the active row on its side
        full = 0
        for index in (*below, *above):
            edge = active_rows[0] if index < active_rows[0] else active_rows[-1]
            have = [centre_of(b)[0] for _, b in table[index]]
            gaps = [x for x in (centre_of(b)[0] for _, b in table[edge])
                    if not any(abs(x - place) <= TOLERANCE + EPSILON for place in have)]
            if gaps:
                y = centre_of(table[index][0][1])[1]
                fail(f"dummy row at y {y:.4f} has no finger at x " + ", ".join(f"{x:.4f}" for x in gaps))
            else:
                full += 1
        if full:
            result.notes.append(f"{full} dummy rows without gaps")
    return result


def judge_units(units, counts=None):
    """Judge unit capacitors, a list of (group, box) with group DUMMY for dummies.

    counts maps group to its expected number of units.
    """
    result = Result(kind="units")
    fail = result.failures.append
    by_group = split(units, result)
    if not by_group:
        fail("no active units")
        return result

    if counts is not None:
        for group in sorted(set(counts) | set(by_group)):
            found, expected = len(by_group.get(group, [])), counts.get(group, 0)
            if found != expected:
                fail(f"{group} has {found} units, expected {expected}")

    centroids(by_group, result)

    # a dummy beyond the active units on both sides of every row and column
    for across, name, sides in ((1, "row at y", ("left of", "right of")), (0, "column at x", ("below", "above"))):
        along = 1 - across
        for members in lines(units, across):
            active = [centre_of(box)[along] for group, box in members if group != DUMMY]
            if not active:
                continue
            dummies = [centre_of(box)[along] for group, box in members if group == DUMMY]
            where = centre_of(members[0][1])[across]
            if not any(place < min(active) - EPSILON for place in dummies):
                fail(f"{name} {where:.4f} has no dummy {sides[0]} its active units")
            if not any(place > max(active) + EPSILON for place in dummies):
                fail(f"{name} {where:.4f} has no dummy {sides[1]} its active units")
    return result


def judge_plates(plates, planes=None, shield=False):
    """Judge the drawn units of a capacitor array, a list of Plate with group DUMMY for dummies.

    Every unit must hold the same capm area. planes maps each active group to whether the grounded met1
    plane lies under its bottom plates; with shield, met5 must cover the capm of every active unit.
    """
    result = Result(kind="units")
    fail = result.failures.append
    if not plates:
        fail("no units")
        return result

    def at(plate):
        x, y = centre_of(plate.box)
        return f"{x:.4f},{y:.4f}"

    def tell(what, found):
        if found:
            count = f"{len(found)} x " if len(found) > 1 else ""
            fail(f"{count}{what}, first at {at(found[0])}")

    # equal capm area
    least = min(plates, key=lambda plate: plate.area)
    most = max(plates, key=lambda plate: plate.area)
    if most.area - least.area > EPSILON:
        fail(f"capm area from {least.area:.6f} um2 at {at(least)} to {most.area:.6f} um2 at {at(most)}")
    else:
        result.notes.append(f"{len(plates)} capm of {least.area:.4f} um2")

    actives = [plate for plate in plates if plate.group != DUMMY]

    # plane under the flagged groups only
    if planes is not None:
        before = len(result.failures)
        unknown = sorted({plate.group for plate in actives} - set(planes))
        if unknown:
            fail("no plane flag for " + ", ".join(unknown))
        for group in sorted(planes):
            members = [plate for plate in actives if plate.group == group]
            if planes[group]:
                tell(f"{group} bottom plate off the grounded met1 plane",
                     [plate for plate in members if plate.bare > EPSILON])
            else:
                tell(f"met1 under a {group} bottom plate, which has no plane",
                     [plate for plate in members if plate.over > EPSILON])
        if len(result.failures) == before:
            flagged = [group for group in sorted(planes) if planes[group]]
            result.notes.append("plane under " + (" ".join(flagged) if flagged else "no group"))

    # shield over the top plates
    if shield:
        bare = [plate for plate in actives if plate.open > EPSILON]
        tell("active capm not under met5", bare)
        if not bare:
            result.notes.append(f"met5 over {len(actives)} units")
    return result


def read_layout(path, cell_name):
    """The layout and the cell, from a GDS file or from a layout already read."""
    if isinstance(path, kdb.Layout):
        cell = path.cell(cell_name)
        if cell is None:
            raise ReadError(f"no cell {cell_name} in the layout")
        return path, cell
    return gds.read_layout(path, cell_name, ReadError)


def to_um(box, unit):
    return (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)


def spot(polygon):
    """A point inside the polygon; the centre of its box can fall outside it."""
    if polygon.is_box():
        return polygon.bbox().center()
    return next(kdb.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()


def connect(l2n, layout, stack, below=()):
    """Connect the metal stack and its labels; `below` are layers that licon joins to li1."""
    conductors, cuts = {}, {}
    for name, via in stack:
        conductors[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
        l2n.connect(conductors[name])
        if via:
            cuts[name] = l2n.make_layer(layout.layer(*LAYERS[via]), via)
            l2n.connect(cuts[name])
    for (name, _), (upper, _) in zip(stack, stack[1:]):
        l2n.connect(conductors[name], cuts[name])
        l2n.connect(cuts[name], conductors[upper])
    if below:
        licon = l2n.make_layer(layout.layer(*LAYERS["licon"]), "licon")
        l2n.connect(licon)
        l2n.connect(licon, conductors["li1"])
        for layer in below:
            l2n.connect(layer)
            l2n.connect(layer, licon)
    for name, label in LABELS.items():
        text = l2n.make_text_layer(layout.layer(*LAYERS[label]), label)
        l2n.connect(conductors[name], text)
    return conductors


def mos_devices(path, cell_name):
    """Every MOS gate of the cell as ({S, G, D: net name}, box in um).

    Labels name the nets; unlabelled nets are named $1, $2, ... in the order that the gates, bottom row
    first and left to right, reach them.
    """
    layout, cell = read_layout(path, cell_name)
    unit = layout.dbu

    # flat extraction, one device per gate
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    diff = l2n.make_layer(layout.layer(*LAYERS["diff"]), "diff")
    poly = l2n.make_layer(layout.layer(*LAYERS["poly"]), "poly")
    gate = diff & poly
    source_drain = diff - gate
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    gates = gate.merged().count()
    if not gates:
        raise CheckError(f"no gates (poly over diff) in {cell_name}")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": source_drain, "G": gate, "P": poly})
    connect(l2n, layout, STACK, below=(poly, source_drain))
    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == kdb.Severity.Error]
    if errors:
        raise CheckError(f"device extraction in {cell_name}: " + "; ".join(errors[:3]))

    top = l2n.netlist().circuit_by_name(cell_name)
    devices = list(top.each_device()) if top is not None else []
    if len(devices) != gates:
        raise CheckError(f"{gates} gates but {len(devices)} MOS devices read in {cell_name}")

    # the gate terminal comes back on the poly net, so keep its part over diff
    found = []
    channels = kdb.Region(list(gate.each()))
    for device in devices:
        terminals = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        shapes = kdb.Region()
        for region in l2n.shapes_of_terminal(device.terminal_ref(terminals["G"])).values():
            shapes += region
        box = to_um((shapes & channels).bbox(), unit)
        found.append(({name: device.net_for_terminal(index) for name, index in terminals.items()}, box))

    # stable names for unlabelled nets
    names = {}
    named = []
    for nets, box in sorted(found, key=lambda item: (key_of(centre_of(item[1])[1]), centre_of(item[1])[0])):
        terminals = {}
        for terminal in ("S", "G", "D"):
            net = nets[terminal]
            if net.name:
                terminals[terminal] = net.name
            else:
                terminals[terminal] = names.setdefault(net.cluster_id, f"${len(names) + 1}")
        named.append((terminals, box))
    return named


def read_devices(path, cell_name, dummy="b"):
    """MOS gates of the cell as (group, box): DUMMY for a gate on the dummy net, else its nets as "g:d,s"."""
    devices = []
    strays = []
    for nets, box in mos_devices(path, cell_name):
        if nets["G"].startswith("$"):
            strays.append(centre_of(box))
        elif nets["G"] == dummy:
            devices.append((DUMMY, box))
        else:
            devices.append((nets["G"] + ":" + ",".join(sorted({nets["S"], nets["D"]})), box))
    if strays:
        x, y = strays[0]
        count = f"{len(strays)} gates" if len(strays) > 1 else "1 gate"
        raise CheckError(f"{count} on no labelled net, first at {x:.4f},{y:.4f}")
    return devices


def read_plates(path, cell_name, dummy="b"):
    """Unit capacitors as Plate: the group is the net of the met3 bottom plate under each capm, DUMMY on the dummy net.

    The plane is the met1 on the dummy net.
    """
    layout, cell = read_layout(path, cell_name)
    unit = layout.dbu
    square = unit * unit

    def merged(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    capm = merged("capm")
    if capm.is_empty():
        raise CheckError(f"no capm units in {cell_name}")

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    conductors = connect(l2n, layout, STACK)
    l2n.extract_netlist()

    metal1, metal3, metal5 = merged("met1"), merged("met3"), merged("met5")
    circuit = l2n.netlist().circuit_by_name(cell_name)
    ground = circuit.net_by_name(dummy) if circuit is not None else None
    plane = kdb.Region() if ground is None else l2n.shapes_of_net(ground, conductors["met1"], True).merged()

    units = []
    strays = []
    for polygon in capm.each():
        box = to_um(polygon.bbox(), unit)
        net = l2n.probe_net(conductors["met3"], spot(polygon))
        if net is None or not net.name:
            strays.append(centre_of(box))
            continue
        footprint = kdb.Region(polygon)
        bottom = metal3.interacting(footprint)
        units.append(Plate(DUMMY if net.name == dummy else net.name, box, polygon.area() * square,
                           bare=(bottom - plane).area() * square,
                           over=(bottom & metal1).area() * square,
                           open=(footprint - metal5).area() * square))
    if strays:
        x, y = strays[0]
        count = f"{len(strays)} units" if len(strays) > 1 else "1 unit"
        raise CheckError(f"{count} on no labelled bottom plate, first at {x:.4f},{y:.4f}")
    return units


def read_units(path, cell_name, dummy="b"):
    """Unit capacitors as (group, box), as read_plates finds them."""
    return [(plate.group, plate.box) for plate in read_plates(path, cell_name, dummy)]


def check(path, cell_name, rows=False, equal=False, groups=None, by_gate=False, dummy="b"):
    return judge(read_devices(path, cell_name, dummy), rows, equal, groups, by_gate)


def check_units(path, cell_name, counts=None, planes=None, shield=False, dummy="b"):
    plates = read_plates(path, cell_name, dummy)
    result = judge_units([(plate.group, plate.box) for plate in plates], counts)
    drawn = judge_plates(plates, planes, shield)
    result.failures += drawn.failures
    result.notes += drawn.notes
    return result


def rules(params):
    """How a catalogued cell is checked: ("mos", options), ("caps", options), ("block", {}) for a block whose
    matched subcells are judged one by one, or None for a ring cell."""
    if isinstance(params, (OtaParams, ComparatorParams, TrimArrayParams)):
        return "block", {}
    if isinstance(params, CapArrayParams):
        return "caps", {"counts": {f"c{k}": n for k, n in enumerate(params.groups)},
                        "planes": {f"c{k}": flag for k, flag in enumerate(params.planes)},
                        "shield": True}
    if type(params) in GROUP_COUNTS:
        return "mos", {"rows": params.pattern == "cc",
                       "equal": isinstance(params, (PairParams, ChopperParams)),
                       "groups": GROUP_COUNTS[type(params)],
                       "by_gate": isinstance(params, (MirrorParams, CascodeMirrorParams))}
    if isinstance(params, RingParams):
        return None
    raise CheckError(f"no centroid rule for {type(params).__name__}")


@dataclass
class BlockResult:
    """The results of a block's matched subcells, each under its cell name."""
    parts: list = field(default_factory=list)      # (subcell, Result)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures and all(result.passed for _, result in self.parts)

    def line(self, cell):
        if not self.passed:
            reasons = self.failures + [f"{name}: {reason}" for name, result in self.parts
                                       for reason in result.failures]
            return f"{cell}: centroid FAIL: " + "; ".join(reasons)
        parts = "; ".join(f"{name} {len(result.centroids)} groups of {result.actives} {result.kind}"
                          for name, result in self.parts)
        return f"{cell}: centroid pass ({len(self.parts)} matched subcells: {parts})"


def isolated(layout, top, instance):
    """A layout holding the instance's cell alone, with the top cell's labels that fall on it.

    The labels name the subcell's nets as the block does, so it is judged with the block's nets.
    """
    inner = layout.cell(instance.cell_index)
    copy = kdb.Layout()
    copy.dbu = layout.dbu
    cell = copy.create_cell(inner.name)
    cell.copy_tree(inner)
    back = instance.trans.inverted()
    area = instance.bbox()
    for name in LABELS.values():
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        target = cell.shapes(copy.layer(*LAYERS[name]))
        for shape in top.shapes(index).each():
            if shape.is_text() and area.contains(kdb.Point(shape.text.x, shape.text.y)):
                target.insert(shape.text.transformed(back))
    return copy


def check_block(path, cell_name, cells):
    """Judge each matched subcell of a block in every place where the block holds it.

    cells lists (subcell name, its parameters, net of its dummies, block net of each group that rules() names).
    """
    layout, top = read_layout(path, cell_name)
    result = BlockResult()
    for name, params, dummy, nets in cells:
        kind, options = rules(params)
        options = {key: {nets.get(group, group): value for group, value in rule.items()} if isinstance(rule, dict)
                   else rule for key, rule in options.items()}
        cell = layout.cell(name)
        places = [] if cell is None else [i for i in top.each_inst() if i.cell_index == cell.cell_index()]
        if not places:
            result.failures.append(f"no instance of {name}")
            continue
        for instance in places:
            copy = isolated(layout, top, instance)
            if kind == "caps":
                part = check_units(copy, name, dummy=dummy, **options)
            else:
                part = check(copy, name, dummy=dummy, **options)
            result.parts.append((name, part))
    return result


def block_cells(name, params):
    """The matched subcells of a block, as check_block takes them."""
    if isinstance(params, OtaParams):
        from kirlo.layout.ota import matched
    elif isinstance(params, ComparatorParams):
        from kirlo.layout.comparator import matched
    elif isinstance(params, TrimArrayParams):
        from kirlo.layout.trim import matched
    else:
        raise CheckError(f"no matched subcells known for {type(params).__name__}")
    return matched(name, params)


def check_cell(path, cell_name, params):
    """Check a catalogued cell by its parameters; None for a ring cell that holds no devices."""
    mode = rules(params)
    if mode is None:
        layout, cell = read_layout(path, cell_name)
        for layers in (("poly", "diff"), ("capm",)):
            region = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layers[0]])))
            for other in layers[1:]:
                region &= kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[other])))
            if not region.is_empty():
                raise CheckError(f"ring cell {cell_name} holds {' over '.join(layers)} shapes")
        return None
    kind, options = mode
    if kind == "block":
        return check_block(path, cell_name, block_cells(cell_name, params))
    if kind == "caps":
        return check_units(path, cell_name, **options)
    return check(path, cell_name, **options)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirlo.checks.centroid")
    parser.add_argument("paths", nargs="*", metavar="GDS CELL", help="a GDS file and its cell")
    parser.add_argument("--catalog", metavar="GDS_DIR", help="check every catalogued cell in GDS_DIR/CELL.gds")
    parser.add_argument("--rows", action="store_true", help="require dummy rows below and above")
    parser.add_argument("--equal", action="store_true", help="require equal gate area in every group")
    parser.add_argument("--by-gate", action="store_true", help="centre each group among those on its gate net")
    parser.add_argument("--caps", action="store_true", help="unit capacitors instead of MOS devices")
    parser.add_argument("--dummy", default="b", help="net of the dummies")
    args = parser.parse_args(argv)

    if args.catalog:
        if args.paths:
            parser.error("--catalog takes no GDS file or cell")
        from kirlo.catalog import CELLS
        jobs = [(Path(args.catalog) / f"{name}.gds", name, entry.params) for name, entry in CELLS.items()]
    else:
        if len(args.paths) != 2:
            parser.error("give a GDS file and a cell, or --catalog")
        jobs = [(Path(args.paths[0]), args.paths[1], None)]

    status = 0
    for path, cell, params in jobs:
        try:
            if params is not None:
                result = check_cell(path, cell, params)
            elif args.caps:
                result = check_units(path, cell, dummy=args.dummy)
            else:
                result = check(path, cell, args.rows, args.equal, by_gate=args.by_gate, dummy=args.dummy)
        except ReadError as error:
            print(f"{cell}: centroid FAIL: {error}")
            status = 2
            continue
        except CheckError as error:
            print(f"{cell}: centroid FAIL: {error}")
            status = max(status, 1)
            continue
        if result is None:
            print(f"{cell}: centroid skipped, ring cell holds no devices")
            continue
        print(result.line(cell))
        if not result.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
