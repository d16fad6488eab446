"""Taps and closed guard rings: tap, implant, licon, li1, mcon and met1, each one loop."""

from kirlo.layout.draw import Box
from kirlo.layout.mos import spread, cut
from kirlo.tech import RULES as R, snap

WELL_MARGIN = R["nwell.ntap.enclose"]


def ring_contacts(centre, pitch, width):
    """Cut centres along the centre line of a ring: full rows on the bottom and top, then the sides."""
    size = max(R["licon.size"], R["mcon.size"])
    space = max(R["licon.space"], R["mcon.space"])
    # a cut in a corner would have less than licon.7's end enclosure on its outer side both ways
    end = min(size / 2, width / 2 - R["licon.tap.enclose.end"])
    points = []
    for y in (centre.y0, centre.y1):
        for x in spread(centre.x0 - end, centre.x1 + end, size, pitch):
            points.append((x, y))
    lo = centre.y0 + size + space - size / 2
    hi = centre.y1 - size - space + size / 2
    if hi - lo >= size:
        for x in (centre.x0, centre.x1):
            for y in spread(lo, hi, size, pitch):
                points.append((x, y))
    return points


def tap_ring(cv, inner, kind, width, pitch, well="ring"):
    """One tap ring whose tap starts at the inner box. kind is 'p' or 'n'.

    well applies to an n ring: 'fill' covers the whole inside with nwell, 'ring' draws a well loop.
    Returns the outer box of the tap.
    """
    inner = Box(snap(inner.x0), snap(inner.y0), snap(inner.x1), snap(inner.y1))
    outer = inner.grow(width)
    cv.ring("tap", outer, inner)
    implant = "psdm" if kind == "p" else "nsdm"
    cv.ring(implant, outer.grow(R["sdm.diff.enclose"]), inner.grow(-R["sdm.diff.enclose"]))
    cv.ring("li1", outer, inner)
    cv.ring("met1", outer, inner)
    centre = inner.grow(width / 2)
    for x, y in ring_contacts(centre, pitch, width):
        cut(cv, "licon", x, y, R["licon.size"])
        cut(cv, "mcon", x, y, R["mcon.size"])
    if kind == "n":
        if well == "fill":
            cv.box("nwell", outer.grow(WELL_MARGIN))
        else:
            # the loop widens outwards to the least well width
            wide = max(WELL_MARGIN, R["nwell.width"] + 0.16 - width - WELL_MARGIN)
            cv.ring("nwell", outer.grow(wide), inner.grow(-WELL_MARGIN))
    return outer


def guard(cv, inner, ring, polarity, nets):
    """The guard ring of a cell around the inner box.

    ring is a RingParams, polarity that of the devices inside, nets maps 'inner' and 'outer' to port names.
    A ring of kind 'double' is the ring of the devices' body inside a ring of the other tap.
    Returns (outer box, list of (net, met1 label point)).
    """
    labels = []
    if ring.kind in ("ptap", "ntap"):
        kind = ring.kind[0]
        outer = tap_ring(cv, inner, kind, ring.width, ring.pitch, well="fill")
        labels.append((nets["inner"], (outer.cx, outer.y0 + ring.width / 2)))
        return outer, labels

    body = "n" if polarity == "p" else "p"
    other = "p" if body == "n" else "n"
    outer = tap_ring(cv, inner, body, ring.width, ring.pitch, well="fill")
    labels.append((nets["inner"], (outer.cx, outer.y0 + ring.width / 2)))
    # nwell edge sits between the two taps either way
    gap = WELL_MARGIN + R["nwell.ptap.space"] + 0.1
    second = tap_ring(cv, outer.grow(snap(gap)), other, ring.width, ring.pitch, well="ring")
    labels.append((nets["outer"], (second.cx, second.y0 + ring.width / 2)))
    return second, labels
