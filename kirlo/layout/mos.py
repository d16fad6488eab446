"""Rows of MOS fingers with contacted source and drain columns, gate bars and the implant stack."""

import math

from kirlo.layout.draw import Box
from kirlo.tech import RULES as R, DEVICES, snap, GRID

SD = 0.36                    # contacted source/drain width between gates
BAR_GAP = 0.18               # diffusion edge to gate bar, holds poly licon to p diffusion
BAR_HEIGHT = R["licon.size"] + 2 * R["licon.poly.enclose.end"]
STRAP = 0.26                 # met1 strap width, holds a via with 0.055 on each side
TRACK = 0.28                 # met2 track width
TRACK_PITCH = 0.46


def spread(lo, hi, size, pitch):
    """Centres of as many cuts of this size as fit in [lo, hi] at this pitch, centred in the span."""
    count = int(math.floor((hi - lo - size) / pitch + 1e-9)) + 1
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {hi - lo:.3f} um")
    used = size + (count - 1) * pitch
    first = lo + size / 2 + math.floor((hi - lo - used) / 2 / GRID + 1e-9) * GRID
    return [snap(first + k * pitch) for k in range(count)]


def cut(cv, layer, x, y, size):
    h = size / 2
    cv.rect(layer, x - h, y - h, x + h, y + h)


class Row:
    """A row of n gate fingers over one diffusion strip, lower-left diffusion corner at (x0, y0)."""

    def __init__(self, device, x0, y0, l, wf, n):
        self.device, self.x0, self.y0, self.l, self.wf, self.n = device, x0, y0, l, wf, n
        self.pitch = snap(l + SD)
        self.spec = DEVICES[device]

    @property
    def diff(self):
        return Box(self.x0, self.y0, self.x0 + SD + self.n * self.pitch, self.y0 + self.wf)

    def finger(self, i):
        left = self.x0 + SD + i * self.pitch
        return left, left + self.l

    def column(self, j):
        """Centre x of source/drain column j (0 .. n)."""
        return snap(self.x0 + SD / 2 + j * self.pitch)

    def mcon_span(self):
        # kept 0.05 inside the diffusion so that a strap clears a gate pad beside the bar
        return self.y0 + 0.05, self.y0 + self.wf - 0.05

    def bar_y(self, side):
        """Bottom and top of a gate bar on this side."""
        if side == "top":
            bottom = self.diff.y1 + BAR_GAP
            return bottom, bottom + BAR_HEIGHT
        top = self.diff.y0 - BAR_GAP
        return top - BAR_HEIGHT, top

    def bar_contact_y(self, side):
        lo, hi = self.bar_y(side)
        return snap((lo + hi) / 2)


def draw_row(cv, row, columns=True):
    """Diffusion, gate fingers with end caps on both sides, and the licon and li1 column of every source/drain."""
    cv.box("diff", row.diff)
    for i in range(row.n):
        left, right = row.finger(i)
        cv.rect("poly", left, row.diff.y0 - R["poly.endcap"], right, row.diff.y1 + R["poly.endcap"])
    if not columns:
        return
    size = R["licon.size"]
    ys = spread(row.diff.y0 + R["licon.diff.enclose.end"], row.diff.y1 - R["licon.diff.enclose.end"],
                size, size + R["licon.space"])
    for j in range(row.n + 1):
        x = row.column(j)
        for y in ys:
            cut(cv, "licon", x, y, size)
        lo = ys[0] - size / 2 - R["li1.licon.enclose.end"]
        hi = ys[-1] + size / 2 + R["li1.licon.enclose.end"]
        cv.rect("li1", x - R["li1.width"] / 2, lo, x + R["li1.width"] / 2, hi)
    row.li_span = (lo, hi)


def strap(cv, row, j, y_to):
    """met1 strap on column j, from its mcons in the diffusion out to y_to, where a via lands."""
    x = row.column(j)
    lo, hi = row.mcon_span()
    lo = max(lo, row.li_span[0])
    hi = min(hi, row.li_span[1])
    ys = spread(lo, hi, R["mcon.size"], R["mcon.size"] + R["mcon.space"])
    for y in ys:
        cut(cv, "mcon", x, y, R["mcon.size"])
    reach = R["via.size"] / 2 + R["met1.via.enclose.end"]
    end = R["mcon.size"] / 2 + R["met1.mcon.enclose.end"]
    y_lo = min(ys[0] - end, y_to - reach)
    y_hi = max(ys[-1] + end, y_to + reach)
    cv.rect("met1", x - STRAP / 2, y_lo, x + STRAP / 2, y_hi)
    cut(cv, "via", x, y_to, R["via.size"])


def gate_bar(cv, row, first, last, side):
    """Poly bar joining fingers first..last on one side, with its licons under npc and an li1 cover.

    Returns the li1 box of the bar.
    """
    lo, hi = row.bar_y(side)
    x_left = row.finger(first)[0]
    x_right = row.finger(last)[1]
    cv.rect("poly", x_left, lo, x_right, hi)
    for i in range(first, last + 1):
        left, right = row.finger(i)
        if side == "top":
            cv.rect("poly", left, row.diff.y1, right, hi)
        else:
            cv.rect("poly", left, lo, right, row.diff.y0)
    size = R["licon.size"]
    y = row.bar_contact_y(side)
    xs = spread(x_left + R["licon.poly.enclose"], x_right - R["licon.poly.enclose"], size, size + R["licon.space"])
    for x in xs:
        cut(cv, "licon", x, y, size)
    npc = Box(xs[0] - size / 2, y - size / 2, xs[-1] + size / 2, y + size / 2).grow(R["npc.licon.enclose"])
    cv.box("npc", npc)
    li = Box(xs[0] - size / 2 - R["li1.licon.enclose.end"], y - R["li1.width"] / 2,
             xs[-1] + size / 2 + R["li1.licon.enclose.end"], y + R["li1.width"] / 2)
    cv.box("li1", li)
    return li


def gate_pad(cv, x, y_bar, y_to):
    """mcon on a bar's li1 at x, met1 from there to a via at y_to."""
    cut(cv, "mcon", x, y_bar, R["mcon.size"])
    reach = R["via.size"] / 2 + R["met1.via.enclose.end"]
    m = R["mcon.size"] / 2 + R["met1.mcon.enclose.end"]
    cv.rect("met1", x - STRAP / 2, min(y_bar - m, y_to - reach), x + STRAP / 2, max(y_bar + m, y_to + reach))
    cut(cv, "via", x, y_to, R["via.size"])


def implants(cv, device, region):
    """Implant and threshold layers over a box that holds every diffusion of one device kind."""
    spec = DEVICES[device]
    for layer in spec["layers"]:
        if layer in ("nsdm", "psdm"):
            cv.box(layer, region.grow(R["sdm.diff.enclose"]))
        elif layer == "lvtn":
            cv.box(layer, region.grow(R["lvtn.gate.enclose"]))
        elif layer == "hvi":
            cv.box(layer, region.grow(R["hvi.diff.enclose"]))
        elif layer == "hvntm":
            cv.box(layer, region.grow(R["hvntm.diff.enclose"]))
        elif layer == "lvid":
            cv.box(layer, region.grow(R["hvi.diff.enclose"]))
        else:
            raise ValueError(f"no implant rule for {layer}")
