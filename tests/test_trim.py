from dataclasses import replace

import klayout.db as kdb
import numpy as np
import pytest

from kirlo import catalog
from kirlo.circuits.trim import PORTS, trim_array
from kirlo.design import modulator
from kirlo.design import trim as design
from kirlo.netlist import Mim, Mos
from kirlo.params import MosParams, ParamError
from kirlo.tech import LAYERS


@pytest.fixture(scope="module")
def params():
    return catalog.CELLS["trim_array"].params


@pytest.fixture(scope="module")
def circuit(params):
    return trim_array("trim_array", params)


@pytest.fixture(scope="module")
def layout():
    canvas, _ = catalog.layout("trim_array")
    return canvas


# parameters

@pytest.mark.parametrize("binary_bits, ladder_bits", [(6, 2), (5, 4), (4, 3)])
def test_trim_bits_other_than_five_and_three_fail(params, binary_bits, ladder_bits):
    with pytest.raises(ParamError, match=r"5 \+ 3"):
        replace(params, binary_bits=binary_bits, ladder_bits=ladder_bits)


@pytest.mark.parametrize("reset, text", [
    (MosParams("pfet_01v8_lvt", 0.42, 0.35, 1), "reset device"),
    (MosParams("nfet_03v3_nvt", 0.42, 0.5, 1), "reset device"),
    (MosParams("nfet_01v8_lvt", 0.84, 0.35, 2), "reset fingers = 2"),
])
def test_reset_must_be_a_lone_lvt_nmos(params, reset, text):
    with pytest.raises(ParamError, match=text):
        replace(params, reset=reset)


@pytest.mark.parametrize("groups", [(1, 2, 4, 8), (1, 2, 4, 8, 32), (2, 1, 4, 8, 16), (1, 2, 4, 8, 16, 32)])
def test_binary_groups_must_be_one_per_bit(params, groups):
    with pytest.raises(ParamError, match="binary groups"):
        replace(params, binary=replace(params.binary, groups=groups))


@pytest.mark.parametrize("name", ["bridge", "shunt", "series", "termination"])
def test_side_on_the_grid_within_1_to_30_um(params, name):
    replace(params, **{name: 1.0})
    replace(params, **{name: 30.0})
    for side in (0.995, 30.005, 6.912, None, "6.91"):
        with pytest.raises(ParamError, match=name):
            replace(params, **{name: side})


def test_boolean_side_fails(params):
    with pytest.raises(ParamError, match="shunt"):
        replace(params, shunt=True)


# circuit

def ladder_caps(circuit):
    return {d.name: (d.top, d.bottom) for d in circuit.devices if isinstance(d, Mim) and "_" not in d.name}


def channels(circuit, net):
    """Every active MOS whose channel reaches net, with its other terminal."""
    found = []
    for d in circuit.devices:
        if not isinstance(d, Mos) or d.pins["d"] == d.pins["s"]:
            continue
        if net in (d.pins["d"], d.pins["s"]):
            other = d.pins["s"] if d.pins["d"] == net else d.pins["d"]
            found.append((d, other))
    return found


def test_ladder_plates(circuit, params):
    caps = ladder_caps(circuit)
    top = params.ladder_bits - 1
    assert caps["CB"] == (f"n{top}", "sense")
    assert caps["CT"] == ("n0", "vss")
    for bit in range(params.ladder_bits):
        assert caps[f"CS{bit}"] == (f"n{bit}", f"b{bit}")
    for bit in range(1, params.ladder_bits):
        assert caps[f"CR{bit}"] == (f"n{bit}", f"n{bit - 1}")
    assert len(caps) == 2 * params.ladder_bits + 1


def test_each_inner_node_has_one_reset_to_vcmo(circuit, params):
    for bit in range(params.ladder_bits):
        (device, other), = channels(circuit, f"n{bit}")
        assert (device.device, device.pins["g"], other) == ("nfet_01v8_lvt", "p1", "vcmo")


def test_bottom_plates_driven_from_the_gate_output(circuit, params):
    for bit in range(params.bits):
        found = {(d.device, d.pins["g"], other, d.pins["b"]) for d, other in channels(circuit, f"b{bit}")}
        assert len(channels(circuit, f"b{bit}")) == 2
        assert found == {("nfet_01v8_lvt", f"g{bit}", "vss", "vss"), ("pfet_01v8_lvt", f"g{bit}", "vddd", "vddd")}


# sizing

def test_mim_capacitance_by_hand():
    assert design.mim_farads(6.91) == pytest.approx(2e-15 * 6.885 ** 2 + 4 * 0.19e-15 * 6.885)


def test_mim_side_inverts_within_one_grid_step():
    for farads in np.linspace(50e-15, 400e-15, 71):
        side = design.mim_side(farads)
        assert design.mim_farads(side - 0.005) <= farads <= design.mim_farads(side + 0.005)


@pytest.mark.parametrize("farads", [0.0, -1e-15, float("nan")])
def test_mim_side_of_no_capacitance_fails(farads):
    with pytest.raises(ValueError, match="must be above 0"):
        design.mim_side(farads)


def test_sized_ladder(params):
    shunt = design.mim_farads(params.shunt)
    assert design.mim_farads(params.termination) == pytest.approx(shunt - design.TERMINATION_PARASITIC, abs=0.5e-15)
    assert design.mim_farads(params.series) == pytest.approx(2 * shunt, rel=0.005)
    assert design.mim_farads(params.bridge) == pytest.approx(2 * shunt, rel=0.005)


# weights

def test_ideal_ladder_weights():
    assert design.ladder_weights(design.ideal_ladder(100.0)) == pytest.approx((12.5, 25.0, 50.0))


@pytest.mark.parametrize("parasitic", [0.0, 4.0, 8.0])
def test_weights_agree_with_the_older_calculation(parasitic):
    found = design.ladder_weights(design.ideal_ladder(100.0, (parasitic,) * 3))
    older = [weight * 1000 for weight in modulator.ladder_weights(0.1, parasitic)]
    assert found == pytest.approx(older, rel=1e-9)


def test_ladder_without_an_inner_node_fails():
    capacitors = [cap for cap in design.ideal_ladder(100.0) if "n1" not in cap[:2]]
    with pytest.raises(ValueError, match="no capacitor on n1"):
        design.ladder_weights(capacitors)


def test_negative_capacitor_fails():
    capacitors = design.ideal_ladder(100.0) + [("n1", "vss", -1.0)]
    with pytest.raises(ValueError, match="not a capacitance"):
        design.ladder_weights(capacitors)


# layout

def region(canvas, name, cell=None):
    """Shapes of a layer, flattened, from the whole top cell or only from the instances of one subcell."""
    index = canvas.layout.layer(*LAYERS[name])
    if cell is None:
        return kdb.Region(canvas.cell.begin_shapes_rec(index)).merged()
    found = kdb.Region()
    for inst in canvas.cell.each_inst():
        if inst.cell.name == cell:
            found += kdb.Region(inst.cell.begin_shapes_rec(index)).transformed(inst.cplx_trans)
    return found


def test_nothing_under_or_over_the_ladder(layout, params):
    capm = region(layout, "capm", "trim_array_ladder")
    assert capm.count() == 2 * params.ladder_bits + 1
    near = capm.sized(int(round(1.0 / layout.layout.dbu)))
    for name in ("li1", "met1", "met2"):
        assert (region(layout, name) & near).is_empty(), f"{name} under the C-2C capacitors"
    assert (region(layout, "met5") & capm).is_empty()


def test_binary_array_is_shielded(layout, params):
    capm = region(layout, "capm", "trim_array_binary")
    met1 = region(layout, "met1")
    assert capm.count() >= sum(params.binary.groups)
    assert all(not (met1 & kdb.Region(polygon)).is_empty() for polygon in capm.each())


def test_every_port_is_labelled(layout):
    labelled = set()
    for name in ("li1.label", "met1.label", "met3.label", "met4.label"):
        labelled |= {shape.text.string for shape in layout.cell.shapes(layout.layer(name)).each()}
    assert set(PORTS) <= labelled


@pytest.mark.parametrize("change, text", [
    ({"driver_p": MosParams("pfet_01v8_lvt", 2.0, 0.5, 1)}, "driver_p fingers"),
    ({"driver_n": MosParams("nfet_01v8_lvt", 2.0, 0.35, 2)}, "driver_n fingers"),
    ({"driver_n": MosParams("nfet_01v8_lvt", 1.2, 0.35, 1)}, "share a row"),
    ({"driver_p": MosParams("pfet_01v8_lvt", 2.0, 0.35, 2)}, "share a row"),
    ({"gate_n": MosParams("nfet_01v8_lvt", 2.0, 0.35, 2)}, "gate fingers"),
])
def test_gates_and_drivers_share_their_rows(params, change, text):
    with pytest.raises(ParamError, match=text):
        replace(params, **change)
