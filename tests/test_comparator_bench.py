import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from kirlo import kit
from kirlo.design import comparator_hand as hand

import benches

ROOT = benches.ROOT
NETLIST = ROOT / "spice" / "comparator.spice"
GARBLED = ROOT / "tests" / "cases" / "matching_garbled.spice"
SAMPLES = 40
SEARCH = 10.0           # mV, the bench's search range either side of zero


@pytest.fixture(scope="module")
def cell():
    return hand.read_cell(NETLIST.read_text())


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    return comparator("tt", folder, ["trip_from_low_mv", "trip_from_high_mv", "offset_mv", "decision_ns"])


def comparator(corner, folder, names, netlist=None, edit=None, seed=None):
    return benches.run("comparator", corner, folder, names, netlist=netlist, edit=edit, cells=("comparator",),
                       seed=seed)


def kickback(folder, names, netlist=None, edit=None):
    return benches.run("kickback", "tt", folder, names, netlist=netlist, edit=edit, cells=("comparator", "ota"))


def flat(text):
    """One line a statement: Hdl21 continues every device over several."""
    return re.sub(r"\s*\n\+", " ", text)


def edited(tmp_path, name, change):
    """The committed netlist, one line a statement, with `change` applied, written to tmp_path / name."""
    path = tmp_path / name
    path.write_text(change(flat(NETLIST.read_text())))
    return path


def with_terminal(text, device, index, net):
    """Moves terminal `index` (0 d, 1 g, 2 s, 3 b) of one device to `net`."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
    assert len(found) == 1, device
    words = lines[found[0]].split()
    words[1 + index] = net
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def before_ends(text, extra):
    ends = re.findall(r"^\.ends\b", text, re.M | re.I)
    assert len(ends) == 1
    return re.sub(r"^(\.ends\b)", extra + "\n\\1", text, flags=re.M | re.I)


# matching constant and Pelgrom

def test_matching_constants_from_the_kit():
    assert hand.mismatch_coefficient("nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert hand.mismatch_coefficient("pfet_01v8_lvt") == pytest.approx(1.089e-2)


@pytest.mark.parametrize("model, message", [
    ("nfet_01v8_lvt", "not a number"),
    ("pfet_01v8_lvt", "2 entries"),
    ("nfet_03v3_nvt", "0 entries"),
])
def test_garbled_matching_constants_fail(model, message):
    with pytest.raises(hand.EstimateError, match=message):
        hand.mismatch_coefficient(model, GARBLED)


def test_missing_matching_constants_fail(tmp_path, monkeypatch):
    with pytest.raises(hand.EstimateError, match="no kit matching constants"):
        hand.mismatch_coefficient("nfet_01v8_lvt", tmp_path / "models_global.spice")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(hand.EstimateError, match="PDK_ROOT"):
        hand.mismatch_coefficient("nfet_01v8_lvt")


def test_pelgrom_by_hand():
    # 5.456 mV um over sqrt(40 um2) is 0.863 mV a device, and the difference of two is sqrt(2) times that
    assert hand.pelgrom(5.456e-3, (40.0, 40.0)) == pytest.approx(1.220e-3, rel=1e-3)
    assert hand.pelgrom(5.456e-3, (10.0, 40.0)) == hand.pelgrom(5.456e-3, (40.0, 10.0))
    assert hand.pelgrom(5.456e-3, (10.0, 40.0)) == pytest.approx(5.456e-3 * math.sqrt(0.125))
    for areas in ((0.0, 40.0), (40.0, -1.0), (40.0,)):
        with pytest.raises(hand.EstimateError, match="positive areas"):
            hand.pelgrom(5.456e-3, areas)


def test_input_pair_of_the_cell(cell):
    ports, devices = cell
    offset = hand.offset_sigma(NETLIST)
    assert offset.model == "nfet_01v8_lvt"
    assert offset.areas[0] == pytest.approx(offset.areas[1])
    sides = hand.input_pair(ports, devices)
    assert offset.areas[0] == pytest.approx(sum(device.w * device.l * device.mult for device in sides[0]))


def test_offset_sigma_against_the_samples(tmp_path):
    """The input pair's Pelgrom sigma against the 40 mismatch samples of the bench at tt.

    Forty samples know their own sigma to 11 percent (one sigma), and the latch's pairs add their share to
    the input pair's, so the band reaches further up than down; a factor of 2 either way falls outside it.
    """
    def sample(seed):
        return comparator("tt", tmp_path, ["offset_mv"], seed=seed)["offset_mv"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = list(pool.map(sample, range(1, SAMPLES + 1)))
    simulated = statistics.stdev(offsets) * 1e-3
    estimate = hand.offset_sigma(NETLIST).sigma
    assert 0.6 < simulated / estimate < 1.6


# netlist reading

@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^\.ends.*$", "", text, flags=re.M | re.I), "no complete .subckt"),
    (lambda text: re.sub(r" w='?", " w=x", text, count=1), "without plain w"),
    (lambda text: before_ends(text, "rstray a b 1k"), "cannot read line"),
    (lambda text: "", "no complete .subckt"),
    (lambda text: "+ w=1\n" + text, "continuation with nothing before it"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    with pytest.raises(hand.EstimateError, match=message):
        hand.offset_sigma(edited(tmp_path, "garbled.spice", change))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hand.EstimateError, match="no comparator netlist"):
        hand.offset_sigma(tmp_path / "comparator.spice")


def test_cell_without_an_input_on_inn_fails(tmp_path, cell):
    ports, devices = cell
    sides = hand.input_pair(ports, devices)

    def change(text):
        for device in sides[1]:
            text = with_terminal(text, device.name, 1, ports[0])
        return text

    with pytest.raises(hand.EstimateError, match=f"no device has its gate on {ports[1]}"):
        hand.offset_sigma(edited(tmp_path, "one_sided.spice", change))


def test_latch_of_the_cell(cell):
    ports, devices = cell
    nodes, nmos, pmos, drains = hand.latch(ports, devices)
    assert nodes[0] != nodes[1]
    for index in (0, 1):
        assert nmos[index].d == pmos[index].d == nodes[index]
        assert nmos[index].g == pmos[index].g == nodes[1 - index]
        assert nmos[index].s == drains[index]


def test_cell_without_a_latch_fails(tmp_path, cell):
    ports, devices = cell
    nodes, nmos, pmos, drains = hand.latch(ports, devices)
    path = edited(tmp_path, "open_latch.spice", lambda text: with_terminal(text, nmos[0].name, 1, ports[-1]))
    with pytest.raises(hand.EstimateError, match="0 cross-coupled latches"):
        hand.latch(*hand.read_cell(path.read_text()))


# regeneration and decision time

def test_slowest_node_in_both_orders():
    fast, slow = hand.Side(10e-15, 100e-6), hand.Side(20e-15, 100e-6)
    assert hand.slowest((fast, slow)) == hand.slowest((slow, fast)) == pytest.approx(0.2e-9)
    with pytest.raises(hand.EstimateError, match="positive gm"):
        hand.slowest((fast, hand.Side(20e-15, 0.0)))


def test_decision_time_by_hand():
    # 0.1 ns of tau from 10 mV to 0.6 V is ln 60 = 4.09 of them
    assert hand.decision_time(1e-9, 0.1e-9, 10, 1e-3, 1.2) == pytest.approx(1e-9 + 0.1e-9 * math.log(60))
    assert hand.decision_time(1e-9, 0.1e-9, 599, 1e-3, 1.2) > 1e-9
    with pytest.raises(hand.EstimateError, match="latch starts"):
        hand.decision_time(1e-9, 0.1e-9, 601, 1e-3, 1.2)
    with pytest.raises(hand.EstimateError, match="latch starts"):
        hand.decision_time(1e-9, 0.1e-9, 0, 1e-3, 1.2)


def test_tail_discharge_by_hand():
    # 100 fF through 0.4 V / 400 uA = 1 kOhm from 0.4 V down to 0.04 V is ln 10 time constants
    assert hand.tail_discharge(100e-15, 0.4, 0.04, 400e-6) == pytest.approx(1e-10 * math.log(10))
    assert hand.tail_discharge(100e-15, 0.04, 0.04, 400e-6) == 0.0
    with pytest.raises(hand.EstimateError, match="tail carries"):
        hand.tail_discharge(100e-15, 0.4, 0.04, 0.0)


def test_decision_against_the_bench(nominal, tmp_path):
    found = hand.regeneration("tt", NETLIST, folder=tmp_path)
    assert 0.5 < nominal["decision_ns"] * 1e-9 / found.decision < 2


def test_asymmetric_cell_is_refused(tmp_path, cell):
    """A device that pulls one latch node down tips the balanced point over, and no tau is read from it."""
    ports, devices = cell
    nodes = hand.latch(ports, devices)[0]
    leak = f"xleak {nodes[0]} {ports[5]} {ports[6]} {ports[6]} sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1"
    path = edited(tmp_path, "leaky.spice", lambda text: before_ends(text, leak))
    with pytest.raises(hand.EstimateError, match="not symmetric enough"):
        hand.regeneration("tt", path, folder=tmp_path)


# comparator bench

def test_search_finds_an_added_offset(tmp_path, cell, nominal):
    ports, devices = cell
    sides = hand.input_pair(ports, devices)

    def change(text):
        for device in sides[0]:
            text = with_terminal(text, device.name, 1, "shifted")
        return before_ends(text, f"vshift shifted {ports[0]} -3m")

    found = comparator("tt", tmp_path, ["offset_mv"], netlist=edited(tmp_path, "shifted.spice", change))
    assert found["offset_mv"] == pytest.approx(nominal["offset_mv"] + 3.0, abs=0.1)


@pytest.mark.parametrize("margin, inside", [(-0.5, True), (0.5, False)])
def test_search_range(tmp_path, cell, nominal, margin, inside):
    """A trip point 0.5 mV inside the search is found, and one 0.5 mV past it voids the run."""
    ports, devices = cell
    sides = hand.input_pair(ports, devices)
    shift = SEARCH + margin - nominal["trip_from_low_mv"]

    def change(text):
        for device in sides[0]:
            text = with_terminal(text, device.name, 1, "shifted")
        return before_ends(text, f"vshift shifted {ports[0]} {-shift}m")

    path = edited(tmp_path, "shifted.spice", change)
    if inside:
        found = comparator("tt", tmp_path, ["trip_from_low_mv", "offset_mv"], netlist=path)
        assert found["trip_from_low_mv"] == pytest.approx(SEARCH + margin, abs=0.3)
    else:
        with pytest.raises(kit.KitError):
            comparator("tt", tmp_path, ["offset_mv"], netlist=path)


def swapped(body):
    """The two decisions' and the two periods' figures change places."""
    pairs = [("1e9 * (rising - latch1)", "1e9 * (falling - latch2)"),
             ("(charge1 - charge0) * supply", "(charge2 - charge1) * supply")]
    for first, second in pairs:
        assert body.count(first) == body.count(second) == 1
        body = body.replace(first, "\0").replace(second, first).replace("\0", second)
    return body


def drain_after_two(body):
    """0.1 uA more from vdda in the falling decision's period, 120 fJ that the rising one has not."""
    return body.replace("vgnd vss 0 0", "vgnd vss 0 0\niextra vdda 0 pwl(0 0 2.1u 0 2.101u 0.1u)")


def test_slower_decision_and_larger_energy_in_both_orders(tmp_path):
    names = ["decision_rise_ns", "decision_fall_ns", "decision_ns", "energy_rise_fj", "energy_fall_fj", "energy_fj"]
    straight = comparator("tt", tmp_path, names, edit=drain_after_two)
    crossed = comparator("tt", tmp_path / "swapped", names, edit=lambda body: swapped(drain_after_two(body)))
    for found in (straight, crossed):
        assert found["decision_ns"] == max(found["decision_rise_ns"], found["decision_fall_ns"])
        assert found["energy_fj"] == max(found["energy_rise_fj"], found["energy_fall_fj"])
    assert straight["decision_rise_ns"] != straight["decision_fall_ns"]
    assert straight["energy_fall_fj"] == pytest.approx(straight["energy_rise_fj"] + 120, abs=1)
    assert (crossed["decision_rise_ns"], crossed["decision_fall_ns"]) == \
        (straight["decision_fall_ns"], straight["decision_rise_ns"])
    assert (crossed["energy_rise_fj"], crossed["energy_fall_fj"]) == \
        (straight["energy_fall_fj"], straight["energy_rise_fj"])
    assert crossed["decision_ns"] == straight["decision_ns"] and crossed["energy_fj"] == straight["energy_fj"]


def test_comparator_that_never_decides_fails(tmp_path, cell):
    ports, devices = cell

    def change(text):
        for device in devices:
            if device.g == ports[2]:
                text = with_terminal(text, device.name, 1, ports[-1])
        return text

    path = edited(tmp_path, "dead.spice", change)
    with pytest.raises(kit.KitError):
        comparator("tt", tmp_path, ["decision_ns"], netlist=path)
    with pytest.raises(kit.KitError):
        kickback(tmp_path, ["kickback_left_uv"], netlist=path)


# kickback bench

def test_kickback_takes_the_larger_output_in_both_orders(tmp_path):
    """With the held state's sign turned, the two outputs' excursions change order, and the peak follows."""
    names = ["kickback_p_mv", "kickback_n_mv", "kickback_peak_mv", "kickback_left_uv", "decided_v", "state_mv"]
    straight = kickback(tmp_path, names)
    turned = kickback(tmp_path / "turned", names, edit=lambda body: body.replace("vheld held 0 4m", "vheld held 0 -4m"))
    for found in (straight, turned):
        assert found["kickback_peak_mv"] == max(found["kickback_p_mv"], found["kickback_n_mv"])
        assert found["decided_v"] * found["state_mv"] > 0
    assert (straight["kickback_p_mv"] > straight["kickback_n_mv"]) != (turned["kickback_p_mv"] > turned["kickback_n_mv"])
    assert straight["state_mv"] == pytest.approx(4, abs=0.1) and turned["state_mv"] == pytest.approx(-4, abs=0.1)
