"""Centroid and dummy check of a matched pair, read from its GDS."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from kirlo.checks import gds

from kirlo.tech import LAYERS, GRID

TOLERANCE = GRID / 2
DUMMY = "D"
GROUPS = ("A", "B")

# gate net connectivity, bottom up: (conductor, cut above it)
STACK = [("poly", "licon"), ("li1", "mcon"), ("met1", "via"), ("met2", "via2"), ("met3", None)]
LABELS = {"li1": "li1.label", "met1": "met1.label", "met3": "met3.label"}


class CheckError(Exception):
    """The layout cannot be judged: a gate on an unknown net, or no gates."""


class ReadError(CheckError):
    """The GDS or the cell in it cannot be read."""


@dataclass
class Result:
    failures: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)   # group: (x, y)
    centre: tuple = None
    dummies: int = 0

    @property
    def passed(self):
        return not self.failures

    def line(self, cell):
        if not self.passed:
            return f"{cell}: centroid FAIL: " + "; ".join(self.failures)
        a, b = (self.centroids[g] for g in GROUPS)
        return (f"{cell}: centroid pass (A at {a[0]:.4f},{a[1]:.4f}; B at {b[0]:.4f},{b[1]:.4f}; "
                f"centre {self.centre[0]:.4f},{self.centre[1]:.4f}; {self.dummies} dummies)")


def area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


def centre_of(box):
    x0, y0, x1, y1 = box
    return (x0 + x1) / 2, (y0 + y1) / 2


def extent(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def row_key(box):
    # half-grid steps, so float noise does not split a row
    return round(centre_of(box)[1] / TOLERANCE)


def judge(gates, rows=False):
    """Judge a list of (group, box), group A, B or D and box (x0, y0, x1, y1) in um."""
    result = Result()
    fail = result.failures.append

    unknown = sorted({g for g, _ in gates if g not in GROUPS + (DUMMY,)})
    if unknown:
        fail("gates of unknown group " + ", ".join(map(str, unknown)))
    by_group = {g: [box for group, box in gates if group == g] for g in GROUPS + (DUMMY,)}
    result.dummies = len(by_group[DUMMY])
    for g in GROUPS:
        if not by_group[g]:
            fail(f"no {g} gates")
    if result.failures:
        return result

    # equal gate area
    areas = {g: sum(area(b) for b in by_group[g]) for g in GROUPS}
    a, b = (areas[g] for g in GROUPS)
    if not math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-6):
        fail(f"gate area A {a:.4f} um2, B {b:.4f} um2")

    # centroids against the centre of the active gates
    active = by_group[GROUPS[0]] + by_group[GROUPS[1]]
    box = extent(active)
    result.centre = centre_of(box)
    for g in GROUPS:
        total = areas[g]
        x = sum(area(b) * centre_of(b)[0] for b in by_group[g]) / total
        y = sum(area(b) * centre_of(b)[1] for b in by_group[g]) / total
        result.centroids[g] = (x, y)
        dx, dy = x - result.centre[0], y - result.centre[1]
        if abs(dx) > TOLERANCE + 1e-9 or abs(dy) > TOLERANCE + 1e-9:
            fail(f"{g} centroid {x:.4f},{y:.4f} off centre {result.centre[0]:.4f},{result.centre[1]:.4f} "
                 f"by {dx:+.4f},{dy:+.4f}")

    # dummies at both ends of every active row
    table = {}
    for group, b in gates:
        table.setdefault(row_key(b), []).append((group, b))
    active_rows = []
    for key in sorted(table):
        members = sorted(table[key], key=lambda item: centre_of(item[1])[0])
        if all(group == DUMMY for group, _ in members):
            continue
        active_rows.append(key)
        y = centre_of(members[0][1])[1]
        if members[0][0] != DUMMY:
            fail(f"row at y {y:.4f} starts with an active gate")
        if members[-1][0] != DUMMY:
            fail(f"row at y {y:.4f} ends with an active gate")

    # dummy rows below and above
    if rows:
        below = [k for k in table if k < active_rows[0]]
        above = [k for k in table if k > active_rows[-1]]
        for side, keys, pick in (("below", below, max), ("above", above, min)):
            if not keys:
                fail(f"no dummy row {side} the active rows")
                continue
            span = extent([b for _, b in table[pick(keys)]])
            if span[0] > box[0] + 1e-9 or span[2] < box[2] - 1e-9:
                fail(f"dummy row {side} spans x {span[0]:.4f} to {span[2]:.4f}, "
                     f"short of {box[0]:.4f} to {box[2]:.4f}")
    return result


def read_layout(path, cell_name):
    return gds.read_layout(path, cell_name, ReadError)


def gate_nets(path, cell_name):
    """Every gate of the cell as (net name, box in um); the name is None on an unlabelled net."""
    layout, cell = read_layout(path, cell_name)
    unit = layout.dbu

    def shapes(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    gates = (shapes("poly") & shapes("diff")).merged()
    if gates.is_empty():
        raise CheckError(f"no gates (poly over diff) in {cell_name}")

    # flat extraction, labels name the nets
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    conductors = {}
    cuts = {}
    for name, via in STACK:
        conductors[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
        l2n.connect(conductors[name])
        if via:
            cuts[name] = l2n.make_layer(layout.layer(*LAYERS[via]), via)
            l2n.connect(cuts[name])
    for (name, via), (upper, _) in zip(STACK, STACK[1:]):
        l2n.connect(conductors[name], cuts[name])
        l2n.connect(cuts[name], conductors[upper])
    for name, label in LABELS.items():
        text = l2n.make_text_layer(layout.layer(*LAYERS[label]), label)
        l2n.connect(conductors[name], text)
    l2n.extract_netlist()

    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        if polygon.is_box():
            point = box.center()
        else:
            # the centre of an odd-shaped gate can fall outside it
            point = next(kdb.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()
        net = l2n.probe_net(conductors["poly"], point)
        name = net.name if net is not None and net.name else None
        found.append((name, (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)))
    return found


def read_gates(path, cell_name, groups=("ga", "gb"), dummy="b"):
    """Gates of the cell as (group, box): group A or B by the two gate nets, D on the dummy net."""
    group_of = {groups[0]: GROUPS[0], groups[1]: GROUPS[1], dummy: DUMMY}
    gates = []
    strays = {}
    for net, box in gate_nets(path, cell_name):
        if net in group_of:
            gates.append((group_of[net], box))
        else:
            strays.setdefault(net, []).append(centre_of(box))
    if strays:
        lines = []
        for net, points in strays.items():
            where = "no labelled net" if net is None else f"net {net}"
            x, y = points[0]
            count = f"{len(points)} gates" if len(points) > 1 else "1 gate"
            lines.append(f"{count} on {where}, first at {x:.4f},{y:.4f}")
        raise CheckError("; ".join(lines))
    return gates


def check(path, cell_name, rows=False, groups=("ga", "gb"), dummy="b"):
    return judge(read_gates(path, cell_name, groups, dummy), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirlo.checks.centroid")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--rows", action="store_true", help="require dummy rows below and above")
    parser.add_argument("--groups", default="ga,gb", help="gate nets of the two devices")
    parser.add_argument("--dummy", default="b", help="gate net of the dummies")
    args = parser.parse_args(argv)
    groups = tuple(args.groups.split(","))
    if len(groups) != 2 or not all(groups) or len({*groups, args.dummy}) != 3:
        parser.error(f"--groups takes two net names other than the dummy net, not {args.groups}")

    try:
        result = check(args.gds, args.cell, args.rows, groups, args.dummy)
    except ReadError as error:
        print(f"{args.cell}: centroid FAIL: {error}")
        return 2
    except CheckError as error:
        print(f"{args.cell}: centroid FAIL: {error}")
        return 1
    print(result.line(args.cell))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
