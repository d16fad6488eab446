"""Grid router on two metals: met3 runs vertically and met4 horizontally, joined by via3 at the grid points.

Nets whose pins are mirror images of each other about x = 0 are routed on the left and mirrored, so that both see
the same wiring; a net whose pins are their own mirror image is routed on the left up to the axis and mirrored.
"""

import heapq
import math
from dataclasses import dataclass, field

import numpy

from kirlo.layout.draw import Box
from kirlo.layout.mos import cut
from kirlo.tech import RULES as R

WIDTH = 0.40            # wire width on both metals, also the via3 pad
VIA_COST = 2.0          # in um of wire
FREE, BLOCKED = -1, -2
LAYERS = ("met3", "met4")
EPSILON = 1e-4


class RouteError(ValueError):
    pass


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)      # node sets, each already connected within itself
    wires: set = field(default_factory=set)        # routed nodes
    vias: set = field(default_factory=set)         # (column, row) of each via3
    reserved: set = field(default_factory=set)     # met4 points held over the pins until the net is routed


class Grid:
    """Columns at given x, rows every pitch from y0; each node holds the net that may use it on each metal."""

    def __init__(self, columns, y0, y1, pitch):
        self.xs = sorted(columns)
        for a, b in zip(self.xs, self.xs[1:]):
            if b - a < WIDTH + R["met3.space"] - EPSILON:
                raise RouteError(f"routing columns {a:.3f} and {b:.3f} are closer than a wire and its space")
        self.xs = numpy.array(self.xs)
        self.pitch = pitch
        self.y0 = y0
        self.rows = int(math.floor((y1 - y0) / pitch + EPSILON)) + 1
        self.columns = len(self.xs)
        self.claim = numpy.full((2, self.columns, self.rows), FREE, dtype=numpy.int32)
        self.cost = numpy.zeros((2, self.columns, self.rows))
        index = {round(x, 3): c for c, x in enumerate(self.xs)}
        self.mirror = [index.get(round(-x, 3), -1) for x in self.xs]
        self.axis = index.get(0.0, -1)

    def y(self, row):
        return round(self.y0 + row * self.pitch, 3)

    def column_range(self, lo, hi):
        """Columns with x strictly inside (lo, hi)."""
        first = numpy.searchsorted(self.xs, lo + EPSILON, side="left")
        last = numpy.searchsorted(self.xs, hi - EPSILON, side="right")
        return first, last

    def row_range(self, lo, hi):
        first = max(0, int(math.floor((lo - self.y0) / self.pitch + EPSILON)) + 1)
        last = min(self.rows, int(math.ceil((hi - self.y0) / self.pitch - EPSILON)))
        return first, last

    def block(self, layer, box, margin):
        """Close every node whose wire square would come nearer to box than margin."""
        reach = margin + WIDTH / 2
        c0, c1 = self.column_range(box.x0 - reach, box.x1 + reach)
        r0, r1 = self.row_range(box.y0 - reach, box.y1 + reach)
        if c0 < c1 and r0 < r1:
            self.claim[layer, c0:c1, r0:r1] = BLOCKED

    def inside(self, box):
        """Nodes whose centre lies on box: (column, row) pairs."""
        c0, c1 = self.column_range(box.x0 - EPSILON * 2, box.x1 + EPSILON * 2)
        r0, r1 = self.row_range(box.y0 - EPSILON * 2, box.y1 + EPSILON * 2)
        return [(c, r) for c in range(c0, c1) for r in range(r0, r1)]

    def node(self, layer, column, row):
        return (layer * self.columns + column) * self.rows + row

    def split(self, node):
        layer, rest = divmod(node, self.columns * self.rows)
        column, row = divmod(rest, self.rows)
        return layer, column, row


class Router:
    def __init__(self, grid):
        self.grid = grid
        self.nets = {}
        self.ids = {}

    def net(self, name):
        if name not in self.nets:
            self.ids[name] = len(self.ids)
            self.nets[name] = Net(name)
        return self.nets[name]

    def obstacle(self, layer, box, margin=None):
        """Metal that every route keeps its space from, its own net's too, because a gap under the space is an
        error whatever the nets."""
        self.grid.block(LAYERS.index(layer), box, R[f"{layer}.space"] if margin is None else margin)

    def pin(self, name, layer, boxes):
        """Metal of one net on the grid, already joined, that its route must reach at a grid point on it."""
        net = self.net(name)
        owner = self.ids[name]
        index = LAYERS.index(layer)
        nodes = set()
        for box in boxes:
            for column, row in self.grid.inside(box):
                self.grid.claim[index, column, row] = owner
                nodes.add(self.grid.node(index, column, row))
        if not nodes:
            raise RouteError(f"pin of {name} on {layer} at {boxes[0]} holds no grid point")
        net.pins.append(nodes)

        # a few via3 places on a met3 pin are kept from other nets' met4 until the net is routed
        if index == 0:
            ordered = sorted(nodes, key=lambda node: self.grid.split(node)[2])
            picks = ordered if len(ordered) <= 3 else [ordered[len(ordered) // 3], ordered[2 * len(ordered) // 3]]
            for node in picks:
                _, column, row = self.grid.split(node)
                if self.grid.claim[1, column, row] == FREE:
                    self.grid.claim[1, column, row] = owner
                    net.reserved.add(self.grid.node(1, column, row))

    def surcharge(self, box, cost):
        """Make later routes pay cost for every grid point over box."""
        c0, c1 = self.grid.column_range(box.x0, box.x1)
        r0, r1 = self.grid.row_range(box.y0, box.y1)
        self.grid.cost[:, c0:c1, r0:r1] += cost

    def keep_clear(self, name, beside, across):
        """Make later routes pay beside to run on the next track to the net's wires, half that on the track after,
        and across to cross them."""
        grid = self.grid
        for node in self.nets[name].wires:
            layer, column, row = grid.split(node)
            grid.cost[1 - layer, column, row] += across
            for step, cost in ((-2, beside / 2), (-1, beside), (1, beside), (2, beside / 2)):
                if layer == 0 and 0 <= column + step < grid.columns:
                    grid.cost[0, column + step, row] += cost
                if layer == 1 and 0 <= row + step < grid.rows:
                    grid.cost[1, column, row + step] += cost

    # search

    def route(self, name, partner=None, keep_left=False, to_axis=False):
        """Join every pin of the net. With partner, each step must also be free for the partner at its mirror
        image, which the partner then takes; keep_left keeps the route left of the axis.

        Without partner, the pins that are mirror images of each other are joined first through the axis and
        mirrored, and the others then join that wiring, so that the net runs alike past both halves of a
        symmetric block.
        """
        try:
            if partner is None:
                matched = self._matched(name, name, False, strict=False)
                # the mirrored start is a preference: where it fails, the plain route joins what it drew
                if any(own != other for _, own, other in matched):
                    try:
                        self._route(name, name, False, True, [nodes for nodes, _, _ in matched])
                    except RouteError:
                        pass
            self._route(name, partner, keep_left, to_axis)
        finally:
            for done in {name, partner or name}:
                net = self.nets[done]
                for node in net.reserved - net.wires:
                    layer, column, row = self.grid.split(node)
                    self.grid.claim[layer, column, row] = FREE
                net.reserved.clear()

    def _route(self, name, partner, keep_left, to_axis, pins=None):
        net = self.nets[name]
        grid = self.grid
        owner = self.ids[name]
        twin = None if partner is None else self.ids[partner]
        claim = grid.claim
        rows = grid.rows
        xs = grid.xs
        mirror = grid.mirror

        def allowed(layer, column, row):
            value = claim[layer, column, row]
            if value != FREE and value != owner:
                return False
            if twin is None:
                return True
            if keep_left and xs[column] > -EPSILON:
                return False
            if not keep_left and xs[column] > EPSILON:
                return False
            other = mirror[column]
            if other < 0:
                return False
            value = claim[layer, other, row]
            return value == FREE or value == twin

        if pins is None:
            pins = [set(nodes) for nodes in net.pins]
            if twin is not None:
                pins = [nodes for nodes, _, _ in self._matched(name, partner, keep_left)]
        if to_axis and grid.axis >= 0:
            axis = {grid.node(layer, grid.axis, row) for layer in (0, 1) for row in range(rows)
                    if allowed(layer, grid.axis, row)}
            if not axis:
                raise RouteError(f"no route for {name} to the axis")
            pins.append(axis)
        # wiring that the net has already grows on, with every pin it reaches
        if net.wires and twin is None:
            pins = [set(net.wires)] + pins
        tree = set(pins[0])
        left = [nodes for nodes in pins[1:] if not nodes & tree]
        for nodes in pins[1:]:
            if nodes & tree:
                tree |= nodes
        while left:
            path = self._search(tree, left, allowed)
            if path is None:
                raise RouteError(f"no route for {name} from {len(pins) - len(left)} of {len(pins)} pins")
            for a, b in zip(path, path[1:]):
                la, ca, ra = grid.split(a)
                lb, cb, rb = grid.split(b)
                if la != lb:
                    net.vias.add((ca, ra))
                    if twin is not None:
                        self.nets[partner].vias.add((mirror[ca], ra))
            for node in path:
                layer, column, row = grid.split(node)
                claim[layer, column, row] = owner
                net.wires.add(node)
                if twin is not None:
                    claim[layer, mirror[column], row] = twin
                    self.nets[partner].wires.add(grid.node(layer, mirror[column], row))
            tree.update(path)
            left = [nodes for nodes in left if not (nodes & tree)]

    def _matched(self, name, partner, keep_left, strict=True):
        """The net's pins on the left, each cut down to the grid points whose mirror images lie on a pin of the
        partner: (points, index of the pin, index of the partner's pin). A pin with no image fails, or with
        strict off is left out."""
        grid = self.grid

        def flip(node):
            layer, column, row = grid.split(node)
            other = grid.mirror[column]
            return None if other < 0 else grid.node(layer, other, row)

        theirs = self.nets[partner].pins
        matched = []
        limit = -EPSILON if keep_left else EPSILON
        for index, nodes in enumerate(self.nets[name].pins):
            # a pin across the axis is joined inside its block, so its left part stands for it
            nodes = {node for node in nodes if grid.xs[grid.split(node)[1]] < limit}
            if not nodes:
                continue
            for other, image in enumerate(theirs):
                kept = {node for node in nodes if flip(node) in image}
                if kept:
                    matched.append((kept, index, other))
                    break
            else:
                if strict:
                    raise RouteError(f"a pin of {name} has no mirror image among the pins of {partner}")
        return matched

    def _search(self, tree, targets, allowed):
        """A* from the tree to the nearest point of any target, over the points that allowed admits."""
        grid = self.grid
        rows, columns = grid.rows, grid.columns
        xs, y0, pitch = grid.xs, grid.y0, grid.pitch
        plane = columns * rows
        extra = grid.cost
        goal = set().union(*targets)
        boxes = []
        for nodes in targets:
            cs = [grid.split(n)[1] for n in nodes]
            rs = [grid.split(n)[2] for n in nodes]
            boxes.append((xs[min(cs)], xs[max(cs)], y0 + min(rs) * pitch, y0 + max(rs) * pitch))

        def guess(column, row):
            x, y = xs[column], y0 + row * pitch
            best = None
            for bx0, bx1, by0, by1 in boxes:
                d = max(bx0 - x, 0, x - bx1) + max(by0 - y, 0, y - by1)
                best = d if best is None or d < best else best
            return best

        cost = {}
        came = {}
        heap = []
        for node in tree:
            layer, rest = divmod(node, plane)
            column, row = divmod(rest, rows)
            cost[node] = 0.0
            came[node] = None
            heapq.heappush(heap, (guess(column, row), 0.0, node))
        while heap:
            _, spent, node = heapq.heappop(heap)
            if spent > cost.get(node, math.inf):
                continue
            if node in goal:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, rest = divmod(node, plane)
            column, row = divmod(rest, rows)
            steps = []
            if layer == 0:
                if row > 0:
                    steps.append((node - 1, 0, column, row - 1, pitch))
                if row + 1 < rows:
                    steps.append((node + 1, 0, column, row + 1, pitch))
                steps.append((node + plane, 1, column, row, VIA_COST))
            else:
                if column > 0:
                    steps.append((node - rows, 1, column - 1, row, xs[column] - xs[column - 1]))
                if column + 1 < columns:
                    steps.append((node + rows, 1, column + 1, row, xs[column + 1] - xs[column]))
                steps.append((node - plane, 0, column, row, VIA_COST))
            for other, layer2, column2, row2, step in steps:
                total = spent + step + extra[layer2, column2, row2]
                if total >= cost.get(other, math.inf):
                    continue
                if not allowed(layer2, column2, row2):
                    continue
                cost[other] = total
                came[other] = node
                heapq.heappush(heap, (total + guess(column2, row2), total, other))
        return None

    # drawing

    def draw(self, cv):
        """Wires, via3 and their pads of every routed net."""
        grid = self.grid
        half = WIDTH / 2
        for net in self.nets.values():
            used = {}
            for node in net.wires:
                layer, column, row = grid.split(node)
                used.setdefault(layer, set()).add((column, row))
            for layer, nodes in used.items():
                runs = {}
                for column, row in nodes:
                    key, along = (column, row) if layer == 0 else (row, column)
                    runs.setdefault(key, []).append(along)
                for key, values in runs.items():
                    for lo, hi in _runs(sorted(values)):
                        if layer == 0:
                            x = grid.xs[key]
                            box = Box(x - half, grid.y(lo) - half, x + half, grid.y(hi) + half)
                        else:
                            y = grid.y(key)
                            box = Box(grid.xs[lo] - half, y - half, grid.xs[hi] + half, y + half)
                        cv.box(LAYERS[layer], box)
            for x, y in [(grid.xs[column], grid.y(row)) for column, row in net.vias]:
                for layer in LAYERS:
                    cv.rect(layer, x - half, y - half, x + half, y + half)
                cut(cv, "via3", x, y, R["via3.size"])


def _runs(values):
    """Consecutive integers grouped into (first, last) runs."""
    out = []
    for value in values:
        if out and value == out[-1][1] + 1:
            out[-1][1] = value
        else:
            out.append([value, value])
    return [tuple(run) for run in out]
