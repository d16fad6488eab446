import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from kirlo import catalog, kit
from kirlo.circuits.comparator import PORTS, comparator
from kirlo.design import comparator as design
from kirlo.design import gmid
from kirlo.design.gmid import GmidError
from kirlo.netlist import Mos
from kirlo.params import ComparatorParams, MosParams, PairParams, ParamError, RingParams

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def params():
    return catalog.CELLS["comparator"].params


@pytest.fixture(scope="module")
def circuit(params):
    return comparator("comparator", params)


# circuit

def test_ports(circuit):
    assert circuit.ports == PORTS == ["inp", "inn", "latch", "dout", "doutb", "vdda", "vss"]


def test_latch_nodes_and_drains_reset_on_latch(circuit):
    resets = {d.pins["d"] for d in circuit.devices
              if isinstance(d, Mos) and d.pins["g"] == "latch" and d.device == "pfet_01v8_lvt"}
    assert resets == {"op", "on", "dp", "dn"}
    tail, = [d for d in circuit.devices if d.pins["g"] == "latch" and d.device == "nfet_01v8_lvt"]
    assert (tail.pins["d"], tail.pins["s"]) == ("tail", "vss")


def test_latch_pairs_are_cross_coupled(circuit):
    found = {d.name: (d.pins["d"], d.pins["g"], d.pins["s"]) for d in circuit.devices}
    assert found["ncross_MA"] == ("op", "on", "dp") and found["ncross_MB"] == ("on", "op", "dn")
    assert found["pcross_MA"] == ("op", "on", "vdda") and found["pcross_MB"] == ("on", "op", "vdda")
    assert found["pair_MA"] == ("dp", "inp", "tail") and found["pair_MB"] == ("dn", "inn", "tail")


def test_sr_latch_of_nand_gates(circuit):
    # each output has two PMOS in parallel from vdda and two NMOS in series to vss
    for out, other, side in (("dout", "doutb", "p"), ("doutb", "dout", "n")):
        pull_up = {d.pins["g"] for d in circuit.devices if d.pins["d"] == out and d.device.startswith("pfet")
                   and d.pins["g"] != "vdda"}
        assert pull_up == {"c" + side, other}
        upper = next(d for d in circuit.devices if d.pins["d"] == out and d.device.startswith("nfet")
                     and d.pins["g"] != "vss")
        lower = next(d for d in circuit.devices if d.pins["d"] == upper.pins["s"] and d.pins["g"] != "vss")
        assert (upper.pins["g"], lower.pins["g"], lower.pins["s"]) == ("c" + side, other, "vss")


# parameters

def test_odd_fingers_of_the_interdigitated_pair_fail(params):
    with pytest.raises(ParamError, match=r"fingers = 7 .*multiple of 4 for an? interdigitated pair"):
        replace(params, pair=replace(params.pair, w=43.75, fingers=7))


def test_lvt_length_under_the_rule_fails(params):
    with pytest.raises(ParamError, match=r"l = 0\.3 .*0\.35 to 20"):
        replace(params, tail=MosParams("nfet_01v8_lvt", 2.0, 0.3, 2))
    with pytest.raises(ParamError, match=r"l = 0\.345"):
        replace(params, ncross=replace(params.ncross, l=0.345))


def test_width_under_the_kit_minimum_fails(params):
    with pytest.raises(ParamError, match=r"w = 0\.415 .*at least 0\.42 um per finger"):
        replace(params, reset=MosParams("pfet_01v8_lvt", 0.415, 1.0, 1))
    with pytest.raises(ParamError, match=r"w = 1\.6 .*at least 0\.42 um per finger"):
        replace(params, pcross=replace(params.pcross, w=1.6))


def test_unknown_device_fails(params):
    with pytest.raises(ParamError, match=r"device = 'nfet_01v8' "):
        replace(params, gate_n=MosParams("nfet_01v8", 0.42, 0.35, 1))


@pytest.mark.parametrize("name, value", [
    ("pair", PairParams("pfet_01v8_lvt", 50, 1, 8, ring=RingParams("ntap"), pattern="id")),
    ("pcross", PairParams("nfet_01v8_lvt", 1.68, 1, 4, pattern="id", cross=True)),
    ("reset", MosParams("nfet_01v8_lvt", 0.42, 1, 1)),
    ("buffer_p", MosParams("nfet_01v8_lvt", 0.42, 1, 1)),
    ("gate_n", MosParams("pfet_01v8_lvt", 0.42, 0.35, 1)),
])
def test_wrong_device_kind_fails(params, name, value):
    with pytest.raises(ParamError, match=f"{name} device"):
        replace(params, **{name: value})


def test_pair_must_be_interdigitated(params):
    with pytest.raises(ParamError, match=r"pair pattern = 'cc'"):
        replace(params, pair=replace(params.pair, pattern="cc", centre_source=False))


@pytest.mark.parametrize("name, changes, text", [
    ("ncross", dict(cross=False), "ncross wiring"),
    ("ncross", dict(split=False), "ncross wiring"),
    ("pcross", dict(cross=False), "pcross wiring"),
    ("pair", dict(cross=True), "pair wiring"),
])
def test_latch_wiring_is_checked(params, name, changes, text):
    with pytest.raises(ParamError, match=text):
        replace(params, **{name: replace(getattr(params, name), **changes)})


def test_pair_flags_are_checked():
    with pytest.raises(ParamError, match=r"cross = 1 "):
        PairParams("nfet_01v8_lvt", 4, 0.5, 4, cross=1)
    with pytest.raises(ParamError, match=r"centre_source = True "):
        PairParams("nfet_01v8_lvt", 4, 0.5, 4, pattern="cc", centre_source=True)
    with pytest.raises(ParamError, match=r"centre_source = True "):
        PairParams("nfet_01v8_lvt", 4, 0.5, 4, pattern="id", split=True, centre_source=True)


# sizing

def test_pelgrom_coefficient_is_the_kits():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([-+0-9.eE]+)", path.read_text())
    assert found, f"no nfet_01v8_lvt threshold mismatch in {path}"
    assert float(found.group(1)) == design.PELGROM


def test_pair_width_meets_the_sigma_in_whole_steps():
    # 2 (5.456 / 1.1)^2 = 49.2 um2 at L = 1 um gives 50 um, in steps of four 6.25 um fingers
    assert design.pair_width() == 50.0
    assert design.pair_sigma(50.0, 1.0) <= design.PAIR_SIGMA
    assert design.pair_sigma(50.0 - 4 * design.PAIR_FINGER, 1.0) > design.PAIR_SIGMA
    # the sigma of exactly one step's area, and a hair under it
    assert design.pair_width(sigma=design.PELGROM * (2 / 25) ** 0.5) == 25.0
    assert design.pair_width(sigma=design.PELGROM * (2 / 25) ** 0.5 * 0.999) == 50.0


def test_sized_pair_in_the_params(params):
    assert (params.pair.w, params.pair.l, params.pair.fingers) == (50.0, 1.0, 8)
    assert design.pair_sigma(params.pair.w, params.pair.l) == pytest.approx(1.091e-3, rel=1e-3)


def test_discharge_at_the_weak_corner():
    vth, gm_id, current, time = design.discharge(60.0, 1.0)
    assert 0.5 < vth < 0.6 and gm_id > 20
    assert time == pytest.approx(1e-15 * 60 * vth / current)
    # the same pair at 0.35 um sits in weak inversion, under its 0.62 V threshold
    assert design.discharge(60.0, 0.35)[0] == pytest.approx(0.62, abs=0.005)


def test_discharge_without_a_readable_table_fails(tmp_path):
    with pytest.raises(GmidError, match="no gm/Id table for nfet_01v8_lvt"):
        design.discharge(50.0, 1.0, folder=tmp_path)
    lines = (gmid.TABLES / "nfet_01v8_lvt.txt").read_text().splitlines()
    (tmp_path / "nfet_01v8_lvt.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(GmidError, match="not a generated gm/Id table"):
        design.discharge(50.0, 1.0, folder=tmp_path)


def test_discharge_just_past_its_share_is_refused(monkeypatch):
    *_, time = design.discharge(design.pair_width(), design.PAIR_L)
    assert time < design.DISCHARGE_SHARE * design.DECISION
    monkeypatch.setattr(design, "DISCHARGE_SHARE", time / design.DECISION * 1.001)
    design.comparator_params()
    monkeypatch.setattr(design, "DISCHARGE_SHARE", time / design.DECISION * 0.999)
    with pytest.raises(ParamError, match="to pull its drains one threshold down"):
        design.comparator_params()


def test_catalogued_from_the_sizing(params):
    assert params == design.comparator_params() == catalog.block_params("comparator")
    assert isinstance(params, ComparatorParams)


# schematic at tt

def run_tt(tmp_path):
    entry = kit.corner("tt")
    lines = (CASES / "comparator_tt.spice").read_text().splitlines()
    netlist = (ROOT / "spice" / "comparator.spice").read_text()
    deck = "\n".join([lines[0], kit.header(entry), f".param vdd={entry['vdd']}", netlist] + lines[1:]) + "\n"
    output = kit.run(deck, tmp_path / "comparator_tt")
    return kit.measures(output, ["plus_v", "minus_v", "low_na", "high_na"])


def test_sign_and_static_current_at_tt(tmp_path):
    found = run_tt(tmp_path)
    assert found["plus_v"] > 1.1 and found["minus_v"] < 0.1
    # leakage only: 0.07 and 0.11 nA on the schematic
    assert abs(found["low_na"]) < 3 and abs(found["high_na"]) < 3
