"""Guard ring check: a closed tap loop around everything in a cell, read from its GDS."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from kirlo.checks import gds

from kirlo.tech import LAYERS

CONTACT_GAP = 2.0   # longest stretch of ring centre line without a licon, and without an mcon, um
IMPLANTS = {"p": "psdm", "n": "nsdm"}
READ = ("tap", "psdm", "nsdm", "nwell", "diff", "poly", "licon", "li1", "mcon", "met1", "capm")


class ReadError(Exception):
    """The GDS or the cell in it cannot be read."""


@dataclass
class Loop:
    kind: str           # p or n, None when no implant covers the tap
    width: float        # outer size of the tap, um
    height: float
    licon: int = 0
    mcon: int = 0

    def describe(self):
        return f"{self.kind} ring, {self.width:.2f} x {self.height:.2f} um, {self.licon} licon, {self.mcon} mcon"


@dataclass
class Result:
    failures: list = field(default_factory=list)
    loops: list = field(default_factory=list)   # the guard ring first

    @property
    def passed(self):
        return not self.failures

    def line(self, cell):
        if not self.passed:
            return f"{cell}: ring FAIL: " + "; ".join(self.failures)
        text = self.loops[0].describe()
        for loop in self.loops[1:]:
            text += f"; inner {loop.describe()}"
        return f"{cell}: ring pass ({text})"


def spot(polygon):
    """A point inside the polygon; the centre of its box can fall outside it."""
    if polygon.is_box():
        return polygon.bbox().center()
    return next(kdb.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()


class Judge:
    def __init__(self, layers, unit):
        self.layers = layers
        self.unit = unit
        self.limit = round(CONTACT_GAP / unit)
        self.result = Result()

    def fail(self, text):
        self.result.failures.append(text)

    def at(self, point):
        return f"{point.x * self.unit:.3f},{point.y * self.unit:.3f}"

    def tell(self, what, polygons):
        """One reason for a list of offending polygons, naming the first."""
        if polygons:
            count = f"{len(polygons)} x " if len(polygons) > 1 else ""
            self.fail(f"{count}{what}, first at {self.at(spot(polygons[0]))}")

    # loops

    def run(self):
        tap = self.layers["tap"]
        if tap.is_empty():
            self.fail("no tap")
            return self.result

        loops, pieces, knots = [], [], []
        for polygon in tap.each():
            if polygon.holes() == 1:
                loops.append(polygon)
            elif polygon.holes() == 0:
                pieces.append(polygon)
            else:
                knots.append(polygon)
        self.tell("open tap piece (no hole)", pieces)
        self.tell("tap with more than one hole", knots)
        if not loops:
            self.fail("no closed tap ring")
            return self.result

        loops.sort(key=lambda polygon: hull(polygon).area(), reverse=True)
        guard = loops[0]
        outline = kdb.Region(hull(guard))
        strays = [polygon for polygon in loops[1:] + pieces + knots
                  if kdb.Region(polygon).inside(outline).is_empty()]
        self.tell("tap outside the guard ring", strays)
        for polygon in loops:
            self.result.loops.append(self.loop(polygon))
        self.contents(guard, self.result.loops[0].kind)
        self.wells(loops)
        return self.result

    def loop(self, polygon):
        layers = self.layers
        box = polygon.bbox()
        ring = kdb.Region(polygon)
        summary = Loop(None, box.width() * self.unit, box.height() * self.unit)

        # tap type from the implant over it
        cover = {kind: (ring & layers[name]).area() for kind, name in IMPLANTS.items()}
        if not any(cover.values()):
            self.fail(f"no psdm or nsdm over the tap ring at {self.at(spot(polygon))}")
        else:
            summary.kind = max(cover, key=cover.get)
            implant = IMPLANTS[summary.kind]
            if self.covers(implant, ring, f"{summary.kind} ring tap"):
                self.holed(implant, ring)
            other = IMPLANTS["n" if summary.kind == "p" else "p"]
            self.tell(f"{other} over the {summary.kind} ring tap", list((ring & layers[other]).each()))
            if summary.kind == "n":
                self.covers("nwell", ring, "n ring tap")

        # centre line, half the least width in from the hole
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
        width = least_width(hole, kdb.Region(hull(polygon)))
        half = width // 2
        centre = hull(next(hole.sized(half).each()))
        band = kdb.Region(centre).sized(1) - kdb.Region(centre).sized(-1)
        for name in ("li1", "met1"):
            self.closed(name, band)

        # contacts along the centre line
        points = list(centre.each_point_hull())
        bends = [a for a, b in zip(points, points[1:] + points[:1]) if a.x != b.x and a.y != b.y]
        if bends:
            self.fail(f"ring centre line is not Manhattan at {self.at(bends[0])}")
        for name in ("licon", "mcon"):
            cuts = [cut.bbox() for cut in layers[name].inside(ring).each()]
            setattr(summary, name, len(cuts))
            if not bends:
                self.spacing(name, points, cuts, width - half)
        return summary

    def covers(self, name, ring, what):
        gaps = ring - self.layers[name]
        if gaps.is_empty():
            return True
        self.fail(f"{name} leaves the {what} uncovered at {self.at(spot(next(gaps.each())))}")
        return False

    def closed(self, name, band):
        gaps = band - self.layers[name]
        if not gaps.is_empty():
            self.fail(f"{name} ring open at {self.at(spot(next(gaps.each())))}")
        else:
            self.holed(name, band)

    def holed(self, name, band):
        over = list(self.layers[name].interacting(band).each())
        if not any(polygon.holes() for polygon in over):
            self.fail(f"{name} over the ring at {self.at(spot(over[0]))} has no hole")

    def spacing(self, name, points, cuts, reach):
        """Longest stretch of the closed centre line that no cut reaches across, against the limit."""
        spans = []
        start = 0
        for a, b in zip(points, points[1:] + points[:1]):
            length = a.distance(b)
            along = 0 if a.y == b.y else 1
            line = (a.y, a.x) if along == 0 else (a.x, a.y)
            sign = 1 if (b.x - a.x) + (b.y - a.y) > 0 else -1
            for cut in cuts:
                low, high = (cut.left, cut.right) if along == 0 else (cut.bottom, cut.top)
                across = (cut.bottom, cut.top) if along == 0 else (cut.left, cut.right)
                if not across[0] - reach <= line[0] <= across[1] + reach:
                    continue
                first = max(0, min(length, (low - line[1]) * sign))
                last = max(0, min(length, (high - line[1]) * sign))
                if first > last:
                    first, last = last, first
                if last > first:
                    spans.append((start + first, start + last))
            start += length
        total = start

        # gaps between covered spans, round the loop
        spans.sort()
        merged = []
        for low, high in spans:
            if merged and low <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        if not merged:
            gap, begin = total, 0
        else:
            gap, begin = merged[0][0] + total - merged[-1][1], merged[-1][1]
            for (_, high), (low, _) in zip(merged, merged[1:]):
                if low - high > gap:
                    gap, begin = low - high, high
        if gap > self.limit:
            ends = sorted(point_along(points, (begin + step) % total) for step in (0, gap))
            self.fail(f"no {name} for {gap * self.unit:.3f} um of the ring between {self.at(ends[0])} "
                      f"and {self.at(ends[1])} (limit {CONTACT_GAP:g} um)")

    # everything else inside the hole

    def contents(self, guard, kind):
        layers = self.layers
        inside = kdb.Region(kdb.Polygon(list(guard.each_point_hole(0)))).sized(-1)
        wells = layers["nwell"]
        if kind == "n":
            wells = wells.not_overlapping(kdb.Region(guard))
        parts = {
            "diff": layers["diff"],
            "gate": layers["poly"] & layers["diff"],
            "capm": layers["capm"],
            "nwell": wells,
        }
        for name, region in parts.items():
            outside = region.not_inside(inside)
            self.tell(f"{name} not inside the guard ring", list((outside - inside).each()))

    def wells(self, loops):
        """Each gate in the innermost ring around it, which must tap its body: p for n gates, n for p gates."""
        layers = self.layers
        holes = sorted(((kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0)))), summary.kind)
                        for polygon, summary in zip(loops, self.result.loops)), key=lambda item: item[0].area())
        wrong, bare = {}, []
        for gate in (layers["poly"] & layers["diff"]).each():
            region = kdb.Region(gate)
            if not (region & layers["psdm"]).is_empty():
                kind = "p"
            elif not (region & layers["nsdm"]).is_empty():
                kind = "n"
            else:
                bare.append(gate)
                continue
            ring = next((ring for hole, ring in holes if not region.inside(hole).is_empty()), None)
            if ring != ("n" if kind == "p" else "p"):
                wrong.setdefault((kind, ring), []).append(gate)
        self.tell("gate with no psdm or nsdm", bare)
        for (kind, ring), gates in sorted(wrong.items(), key=lambda item: (item[0][0], str(item[0][1]))):
            where = f"in a {ring} ring" if ring else "in no ring"
            self.tell(f"{kind} gate {where}", gates)


def least_width(hole, outline):
    """Largest distance the hole grows by and stays within the hull, in database units."""
    low, high = 0, min(outline.bbox().width(), outline.bbox().height())
    while low < high:
        middle = (low + high + 1) // 2
        if (hole.sized(middle) - outline).is_empty():
            low = middle
        else:
            high = middle - 1
    return low


def hull(polygon):
    return kdb.Polygon(list(polygon.each_point_hull()))


def point_along(points, distance):
    for a, b in zip(points, points[1:] + points[:1]):
        length = a.distance(b)
        if distance <= length:
            fraction = distance / length
            return kdb.DPoint(a.x + (b.x - a.x) * fraction, a.y + (b.y - a.y) * fraction)
        distance -= length
    return points[0]


def judge(layers, unit):
    """Judge merged regions by layer name, in database units of unit um."""
    return Judge(layers, unit).run()


def read_layout(path, cell_name):
    return gds.read_layout(path, cell_name, ReadError)


def read_layers(path, cell_name):
    """Merged, flattened regions of the layers the check reads, and the database unit in um."""
    layout, cell = read_layout(path, cell_name)
    layers = {}
    for name in READ:
        index = layout.find_layer(*LAYERS[name])
        layers[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    return layers, layout.dbu


def check(path, cell_name):
    return judge(*read_layers(path, cell_name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirlo.checks.ring")
    parser.add_argument("paths", nargs="*", metavar="GDS_DIR CELL", help="folder of CELL.gds files, then cells")
    parser.add_argument("--catalog", metavar="GDS_DIR", help="check every catalogued cell")
    args = parser.parse_args(argv)
    if args.catalog:
        if args.paths:
            parser.error("--catalog takes no cell names")
        from kirlo.catalog import CELLS
        folder, cells = Path(args.catalog), list(CELLS)
    else:
        if len(args.paths) < 2:
            parser.error("give a GDS folder and at least one cell")
        folder, cells = Path(args.paths[0]), args.paths[1:]

    status = 0
    for cell in cells:
        try:
            result = check(folder / f"{cell}.gds", cell)
        except ReadError as error:
            print(f"{cell}: ring FAIL: {error}")
            status = 2
            continue
        print(result.line(cell))
        if not result.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
