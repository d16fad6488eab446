import pytest

from kirlo.layout.draw import Box, Canvas
from kirlo.layout.route import Grid, RouteError, Router

PITCH = 0.8


def router():
    return Router(Grid([round(k * PITCH, 3) for k in range(-10, 11)], 0.0, 8.0, PITCH))


def pad(x, y):
    return Box(x - 0.2, y - 0.35, x + 0.2, y + 0.35)


def points(router, name):
    grid = router.grid
    return {(grid.split(node)[0], round(grid.xs[grid.split(node)[1]], 3), grid.y(grid.split(node)[2]))
            for node in router.nets[name].wires}


def test_pair_routes_are_mirror_images():
    r = router()
    for name, sign in (("a", -1), ("b", 1)):
        r.pin(name, "met3", [pad(sign * 4.0, 1.6)])
        r.pin(name, "met3", [pad(sign * 1.6, 6.4)])
    r.route("a", partner="b", keep_left=True)
    left, right = points(r, "a"), points(r, "b")
    assert left and all(x < 0 for _, x, _ in left)
    assert {(layer, -x, y) for layer, x, y in left} == right


def test_own_mirror_image_meets_on_the_axis():
    r = router()
    for sign in (-1, 1):
        r.pin("c", "met3", [pad(sign * 4.0, 3.2)])
    r.route("c", partner="c", to_axis=True)
    wires = points(r, "c")
    assert any(x == 0 for _, x, _ in wires)
    assert {(layer, -x, y) for layer, x, y in wires} == wires


def test_walled_pin_fails():
    r = router()
    r.pin("d", "met3", [pad(-4.0, 3.2)])
    r.pin("d", "met3", [pad(4.0, 3.2)])
    for layer in ("met3", "met4"):
        r.obstacle(layer, Box(-1.0, -1.0, 1.0, 9.0))
    with pytest.raises(RouteError, match="no route for d from 1 of 2 pins"):
        r.route("d")


def test_pin_off_the_grid_fails():
    r = router()
    with pytest.raises(RouteError, match="holds no grid point"):
        r.pin("e", "met3", [Box(0.25, 1.0, 0.55, 1.5)])


def test_unmatched_pair_fails():
    r = router()
    r.pin("f", "met3", [pad(-4.0, 1.6)])
    r.pin("f", "met3", [pad(-1.6, 6.4)])
    r.pin("g", "met3", [pad(3.2, 1.6)])
    with pytest.raises(RouteError, match="no mirror image among the pins of g"):
        r.route("f", partner="g", keep_left=True)


def test_drawn_wires_and_vias():
    r = router()
    r.pin("h", "met3", [pad(-4.0, 1.6)])
    r.pin("h", "met3", [pad(4.0, 1.6)])
    r.route("h")
    canvas = Canvas("routed")
    r.draw(canvas)
    assert not canvas.cell.shapes(canvas.layer("via3")).is_empty()
    assert not canvas.cell.shapes(canvas.layer("met4")).is_empty()
