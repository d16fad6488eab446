"""A guard ring on its own, around an empty square."""

from kirlo.layout.draw import Box, Canvas
from kirlo.layout.rings import guard


def ring_layout(name, params, size=4.0, body="b", guard_net="guard"):
    cv = Canvas(name)
    polarity = "p" if params.kind == "ntap" else "n"
    nets = {"inner": body, "outer": guard_net}
    _, labels = guard(cv, Box(0, 0, size, size), params, polarity, nets)
    for net, (x, y) in labels:
        cv.label("met1", net, x, y)
    cv.finish()
    ports = [body] + ([guard_net] if params.kind == "double" else [])
    return cv, ports
