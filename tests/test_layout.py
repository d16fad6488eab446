from pathlib import Path

import klayout.db as kdb
import pytest

from kirlo import catalog
from kirlo.layout.draw import Canvas
from kirlo.tech import LAYERS
from kirlo.views.lef import lef_text, pin_shapes

LEF = Path(__file__).parent.parent / "lef"


@pytest.fixture(scope="module")
def cells():
    return {name: catalog.layout(name) for name in catalog.CELLS}


def layer(canvas, name):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))).merged()


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_origin_and_ports(cells, name):
    canvas, ports = cells[name]
    box = canvas.cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert ports == catalog.circuit(name).ports
    labelled = set()
    for label in ("li1.label", "met1.label", "met3.label", "met4.label"):
        for shape in canvas.cell.shapes(canvas.layer(label)).each():
            labelled.add(shape.text.string)
    assert labelled == set(ports)


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_committed_lef_is_the_generated_one(cells, name):
    canvas, ports = cells[name]
    assert (LEF / f"{name}.lef").read_text() == lef_text(canvas.layout, canvas.cell, ports)


def test_lef_pins_and_size(cells):
    canvas, ports = cells["pair_id"]
    text = lef_text(canvas.layout, canvas.cell, ports)
    box = canvas.cell.bbox()
    assert f"SIZE {box.width() / 1000:.3f} BY {box.height() / 1000:.3f} ;" in text
    for port in ports:
        assert f"  PIN {port}\n" in text
    assert text.count("LAYER met3 ;") >= 4


def test_label_on_no_metal_fails():
    canvas = Canvas("lonely")
    canvas.rect("met1", 0, 0, 1, 1)
    canvas.label("met1", "a", 3, 3)
    with pytest.raises(ValueError, match="label 'a' on met1 sits on no met1"):
        pin_shapes(canvas.cell, canvas.layout, ["a"])


def test_port_without_label_fails():
    canvas = Canvas("unlabelled")
    canvas.rect("met1", 0, 0, 1, 1)
    canvas.label("met1", "a", 0.5, 0.5)
    with pytest.raises(ValueError, match="ports without a labelled shape: b"):
        pin_shapes(canvas.cell, canvas.layout, ["a", "b"])


def test_stray_label_fails():
    canvas = Canvas("stray")
    canvas.rect("met1", 0, 0, 1, 1)
    canvas.label("met1", "x", 0.5, 0.5)
    with pytest.raises(ValueError, match="label 'x' on met1 is not a port"):
        pin_shapes(canvas.cell, canvas.layout, ["a"])


def test_cell_off_origin_fails():
    canvas = Canvas("moved")
    canvas.rect("met1", 1, 1, 2, 2)
    canvas.label("met1", "a", 1.5, 1.5)
    with pytest.raises(ValueError, match="lower-left corner at the origin"):
        lef_text(canvas.layout, canvas.cell, ["a"])


def test_build_repeats(cells):
    canvas, _ = cells["pair_cc"]
    again, _ = catalog.layout("pair_cc")
    for name in LAYERS:
        if name.endswith(".label"):
            continue
        assert (layer(canvas, name) ^ layer(again, name)).is_empty(), name


def test_cap_array_plane_follows_groups():
    from kirlo.layout.caps import cap_array_layout
    from kirlo.params import CapArrayParams
    from kirlo.patterns import cap_grid

    params = CapArrayParams(unit=2.0, groups=(1, 2, 4), plane=(True, True, False))
    canvas, _ = cap_array_layout("plane_test", params)
    plane = layer(canvas, "met1")
    capm = [p for p in layer(canvas, "capm").each()]
    # capm polygons sorted into the grid by position
    grid = cap_grid(params.groups, params.dummies)
    xs = sorted({p.bbox().left for p in capm})
    ys = sorted({p.bbox().bottom for p in capm})
    for polygon in capm:
        box = polygon.bbox()
        group = grid[ys.index(box.bottom)][xs.index(box.left)]
        under = plane & kdb.Region(box)
        if group == 2:
            assert under.is_empty()
        else:
            assert under.area() == box.area()
