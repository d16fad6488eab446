import math
import re
from dataclasses import replace

import pytest

from kirlo import catalog, kit
from kirlo.circuits.ota import PORTS, ota
from kirlo.design import sizing as sz
from kirlo.design.modulator import worst_error
from kirlo.netlist import Mim, Mos
from kirlo.params import MosParams, PairParams, ParamError, RingParams
from kirlo.views.capreport import mim_farads

import benches

ROOT = benches.ROOT


@pytest.fixture(scope="module")
def design():
    return sz.size()


@pytest.fixture(scope="module")
def params(design):
    return sz.ota_params(design)


@pytest.fixture(scope="module")
def circuit(params):
    return ota("ota", params)


def test_ports(circuit):
    assert circuit.ports == PORTS


def test_currents_are_finger_ratios(params, design):
    # ibias of 1 uA sets everything: 8 uA of tail, 8 uA in each sink, 4 uA in each load, 9 uA a side in the
    # second stage, each at its family's current per finger
    assert params.reference.fingers == 8 and params.sinks.fingers == 64
    assert params.tail.fingers * params.tail.ratio == 32 and params.tail.fingers == 4
    assert params.second_loads.fingers == 36
    # ICMFB: 6 uA of tail at 0.25 uA a finger, sinks of 8 and 3.5 uA at 0.125 uA, the mirror 10 fingers to 1 at
    # 0.5 uA, and the replica twice one sensing device
    assert params.icm_tail.fingers == 24 and params.icm_tail.l == 4.0
    assert (params.icm_sink_out.fingers, params.icm_sink_in.fingers) == (64, 28)
    assert (params.icm_mirror_out.fingers, params.icm_mirror_in.fingers) == (10, 1)
    assert params.icm_replica.w == 2 * params.icm_sense.w and params.icm_replica.l == params.icm_sense.l
    assert params.loads.fingers == 8 and params.control.fingers == 2
    assert params.cc_units == 16 and params.cc == pytest.approx(1.6e-12, rel=1e-3)
    assert design.tail == pytest.approx(8e-6) and design.second == pytest.approx(9e-6)


def test_every_device_on_a_known_net(circuit):
    nets = set(circuit.nets())
    for device in circuit.devices:
        terminals = [device.top, device.bottom] if isinstance(device, Mim) else list(device.pins.values())
        assert set(terminals) <= nets
    # the split control node joins only outside the cell
    gates = {d.pins["g"] for d in circuit.devices if d.name in ("load_MA", "load_MB")}
    assert gates == {"cmfb_load"}


def test_native_length_outside_the_model_fails(params):
    with pytest.raises(ParamError, match="0.5 to 0.9 um"):
        replace(params, nulling=MosParams("nfet_03v3_nvt", 0.73, 1.0, 1))
    with pytest.raises(ParamError, match="0.5 to 0.9 um"):
        replace(params, sense_diode=MosParams("nfet_03v3_nvt", 0.42, 0.45, 1))


def test_lvt_length_under_the_rule_fails(params):
    with pytest.raises(ParamError, match="0.35 to 20.0 um"):
        replace(params, ncas=MosParams("nfet_01v8_lvt", 32, 0.3, 16))


def test_odd_finger_count_in_a_matched_group_fails(params):
    with pytest.raises(ParamError, match="multiple of 4"):
        replace(params, pair=PairParams("pfet_01v8_lvt", 30, 1, 6, ring=RingParams("ntap")))


def test_mirror_family_mismatch_fails(params):
    # a sink in fingers other than the reference's would not carry 8 times ibias
    with pytest.raises(ParamError, match="as the device it mirrors"):
        replace(params, sinks=replace(params.sinks, w=32, fingers=16))
    with pytest.raises(ParamError, match="as the device it mirrors"):
        replace(params, control=MosParams("pfet_01v8_lvt", 2, 1, 2))


@pytest.mark.parametrize("name, changed", [
    ("icm_sink_out", dict(w=64, fingers=64)),       # 1 um fingers against the reference's 0.5 um
    ("icm_sink_in", dict(l=2.0)),
    ("icm_tail", dict(w=48, fingers=24)),           # 2 um fingers against the tail's 4 um
    ("icm_mirror_out", dict(l=4.0)),
    ("icm_mirror_in", dict(w=2, fingers=1)),
    ("icm_replica", dict(w=40, fingers=8)),         # 5 um fingers against the sensing devices' 2.5 um
])
def test_icmfb_family_mismatch_fails(params, name, changed):
    with pytest.raises(ParamError, match="as the device it mirrors"):
        replace(params, **{name: replace(getattr(params, name), **changed)})


def test_icmfb_wrong_device_kind_fails(params):
    with pytest.raises(ParamError):
        replace(params, icm_replica=MosParams("nfet_01v8_lvt", 40, 1, 16))
    with pytest.raises(ParamError):
        replace(params, icm_sink_out=MosParams("pfet_01v8_lvt", 32, 4, 64))


def test_wrong_device_kind_fails(params):
    with pytest.raises(ParamError, match="pair device"):
        replace(params, pair=PairParams("nfet_01v8_lvt", 40, 1, 8, ring=RingParams("ptap")))


def test_sensor_that_does_not_close_is_refused():
    sensor = kit.ROOT / "sensors" / "default.toml"
    from kirlo.params import load_sensor
    base = load_sensor(sensor)
    large = type(base)(base.nominal_pf * 4, base.span_pf * 4, base.clock_mhz, base.cycles, base.parasitic_pf)
    with pytest.raises(ParamError, match="does not close"):
        catalog.block_params("ota", large)


def test_headroom_bench_lists_every_saturated_device(circuit):
    """Every device but switches, diodes, nulling resistors, bias feet, start-up, dummies and the control cascode."""
    text = (ROOT / "benches" / "headroom.spice").read_text()
    listed = set()
    for kind in ("nmos", "pmos", "native"):
        listed |= set(re.search(rf"^set {kind} = \( (.*) \)$", text, re.M).group(1).split())
    skipped = ("chin_", "chfold_", "chload_", "MZ", "MBPF", "MBNF", "MSU", "MCDC", "MD")
    expected = {d.name.lower() for d in circuit.devices
                if isinstance(d, Mos) and d.pins["g"] != d.pins["d"] and "_MD" not in d.name
                and not d.name.startswith(skipped)}
    assert listed == expected


# the note against the benches, each at one corner

def test_crossing_against_loopgain(design, tmp_path):
    found = benches.run("loopgain", "ss_hot", tmp_path, ["gain_1meg_db", "ugf_mhz"])
    # gm1 / (2 pi Cc) is 5.01 MHz in the note, so the integrator's gain at 1 MHz is 14.0 dB; the schematic gives
    # 13.5 dB there. It crosses higher, at 6.0 MHz with 97 degrees of margin: the nulling zero's lead outweighs
    # the output pole there and lifts the loop near the crossing.
    assert found["gain_1meg_db"] == pytest.approx(20 * math.log10(design.ugf["ss_hot"] / 1e6), abs=1.0)
    assert found["ugf_mhz"] * 1e6 >= design.ugf["ss_hot"]


def test_common_mode_loop_against_cmloop(design, tmp_path):
    found = benches.run("cmloop", "ff_cold", tmp_path, ["cm_gain_100k_db", "cm_ugf_mhz"])
    cm = design.common["ff_cold"]
    assert found["cm_gain_100k_db"] == pytest.approx(cm["midband_db"], abs=1.5)
    # the bench crosses lower than the integrator alone, because of a notch from the Miller path above it
    assert 0.6 < found["cm_ugf_mhz"] * 1e6 / cm["crossing"] < 1.1


def test_noise_against_hand_figure(design, tmp_path):
    found = benches.run("noise", "tt", tmp_path, ["noise_100k_nv"])
    assert found["noise_100k_nv"] * 1e-9 == pytest.approx(design.input_noise["tt"], rel=0.2)


def test_pair_headroom_against_the_note(design, tmp_path):
    found = benches.run("headroom", "ff_hot", tmp_path, ["hr0_pair_ma"])
    assert found["hr0_pair_ma"] * 1e-3 == pytest.approx(dict(design.headroom["ff_hot"])["pair"], abs=0.02)


@pytest.mark.parametrize("corner", ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
def test_headroom_rows_on_the_schematic(tmp_path, corner):
    """Stands in for the headroom rows on the extraction, whose devices signoff renumbers; the extraction adds
    no wiring resistance, so its operating point is the schematic's."""
    found = benches.run("headroom", corner, tmp_path, ["least_mv", "state_least_mv"])
    assert found["least_mv"] >= 50 and found["state_least_mv"] >= 50


def test_icmfb_against_the_note(design, tmp_path):
    found = benches.run("icmloop", "ss_hot", tmp_path, ["residue", "icm_ugf_mhz"])
    icm = design.icmfb["ss_hot"]
    # 0.021 in the note, with the gain at the top of the far plates' swing; 0.026 on the schematic
    assert 0.5 < found["residue"] / icm["residue"] < 2
    # 2.8 MHz in the note, 4.4 MHz on the schematic: near the crossing the outputs' common mode follows Cint,
    # which takes part of Cint out of C_rest
    assert 0.5 < found["icm_ugf_mhz"] * 1e6 * 2 * math.pi * icm["tau"] < 2


def test_icmloop_carries_the_sized_cicm(design):
    text = (ROOT / "benches" / "icmloop.spice").read_text()
    found = re.findall(r"^xcicm[pn] \S+ far sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+) m=1$", text, re.M)
    assert len(found) == 2
    for w, l in found:
        assert mim_farads(float(w), float(l)) == pytest.approx(design.icmfb_cap, rel=0.002)


def test_icmloop_charge_path_is_the_sized_one(design):
    """Cint, Cref and sense as sized, and a full-span packet of 0.3 pC: the span's 0.25 pF driven by vdd."""
    text = (ROOT / "benches" / "icmloop.spice").read_text()

    def farads(pattern):
        values = re.findall(pattern, text, re.M)
        assert values, pattern
        return [float(value) * 1e-12 for value in values]

    assert farads(r"^ci[pn] out[np] in[pn] (\S+)p$") == pytest.approx([design.cint] * 2)
    assert farads(r"^cr[pn] in[pn] 0 (\S+)p$") == pytest.approx([design.cref] * 2)
    drive, = farads(r"^csx exc sense (\S+)p$")
    rest, = farads(r"^css sense 0 (\S+)p$")
    assert drive + rest == pytest.approx(design.sense)
    assert drive * 1.2 == pytest.approx(0.3e-12)


@pytest.mark.xfail(strict=True, reason="miss:ota:full_swing")
@pytest.mark.parametrize("corner", ["tt_cold", "ss_cold", "ff_cold"])
def test_full_swing_headroom(tmp_path, corner):
    """The plan's swing, 0.3 V from vcmo on each side, with every saturated device 50 mV clear."""
    found = benches.run("headroom", corner, tmp_path, ["swing_least_mv"])
    assert found["swing_least_mv"] >= 50


@pytest.mark.xfail(strict=True, reason="miss:icmfb:gain_error")
def test_icmfb_residue_within_the_conversion_row(design):
    """The note's ICMFB residue at ss_hot in the behavioural loop, against the stretch conversion row's 1 LSB."""
    params = sz.modulator_params(design, icmfb_residue=design.icmfb["ss_hot"]["residue"], icmfb_low=0.3,
                                 icmfb_high=0.9)
    assert worst_error(params, 101) <= 1
