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
    # a block also labels its inner nets, by their names in the schematic
    assert labelled - canvas.internal == set(ports)
    assert canvas.internal <= set(catalog.circuit(name).nets()) - set(ports)


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_committed_lef_is_the_generated_one(cells, name):
    canvas, ports = cells[name]
    assert (LEF / f"{name}.lef").read_text() == lef_text(canvas.layout, canvas.cell, ports, internal=canvas.internal)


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


def test_inner_net_label_stays_out_of_the_pins():
    canvas = Canvas("inner")
    canvas.rect("met1", 0, 0, 1, 1)
    canvas.rect("met1", 2, 0, 3, 1)
    canvas.label("met1", "a", 0.5, 0.5)
    canvas.label("met1", "x", 2.5, 0.5)
    text = lef_text(canvas.layout, canvas.cell, ["a"], internal={"x"})
    assert "PIN x" not in text
    assert "OBS\n    LAYER met1 ;\n      RECT 2.000 0.000 3.000 1.000 ;" in text


@pytest.mark.parametrize("cell, one, other", [
    ("ota", "inp", "inn"), ("ota", "pp", "pn"), ("ota", "fp", "fn"), ("ota", "o1p", "o1n"), ("ota", "outp", "outn"),
    ("comparator", "inp", "inn"), ("comparator", "dp", "dn"), ("comparator", "op", "on"),
    ("comparator", "bp", "bn"), ("comparator", "cp", "cn")])
def test_halves_see_the_same_wiring(cells, cell, one, other):
    # the top cell's own met3, via3 and met4 of each net, named by its labels, mirrored about the cell's centre
    canvas, _ = cells[cell]
    shapes = kdb.RecursiveShapeIterator(canvas.layout, canvas.cell, [])
    shapes.max_depth = 0
    l2n = kdb.LayoutToNetlist(shapes)
    names = ("met3", "via3", "met4")
    metals = [l2n.make_layer(canvas.layer(name), name) for name in names]
    for layer in metals:
        l2n.connect(layer)
    l2n.connect(metals[0], metals[1])
    l2n.connect(metals[1], metals[2])
    for name, layer in (("met3.label", metals[0]), ("met4.label", metals[2])):
        l2n.connect(layer, l2n.make_text_layer(canvas.layer(name), name))
    l2n.extract_netlist()
    top = l2n.netlist().circuit_by_name(cell)
    centre = canvas.cell.bbox().center().x
    flip = kdb.Trans(kdb.Trans.M90, 2 * centre, 0)
    for name, layer in zip(names, metals):
        first = l2n.shapes_of_net(top.net_by_name(one), layer, True)
        second = l2n.shapes_of_net(top.net_by_name(other), layer, True)
        assert not first.is_empty()
        assert (first.transformed(flip) ^ second).is_empty(), name


def test_split_array_groups_and_ports():
    from kirlo.layout.caps import split_array_layout
    from kirlo.params import CapArrayParams

    canvas, ports = split_array_layout("split_test", CapArrayParams(unit=2.0, groups=(4, 4)))
    assert ports == ["ta", "tb", "ba", "bb", "b"]
    # two active rows of four units and a ring of dummies: 4 rows of 6
    assert layer(canvas, "capm").count() == 24
    labelled = {shape.text.string for shape in canvas.cell.shapes(canvas.layer("met3.label")).each()}
    assert labelled == {"ta", "tb", "ba", "bb"}


def test_split_array_needs_two_equal_groups():
    from kirlo.layout.caps import split_array_layout
    from kirlo.params import CapArrayParams

    with pytest.raises(ValueError, match="two groups of the same unit count"):
        split_array_layout("split_bad", CapArrayParams(unit=2.0, groups=(4, 2)))
