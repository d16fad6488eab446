from pathlib import Path

import pytest

from kirlo import catalog
from kirlo.netlist import hdl21_available, hdl21_spice, plain_spice, read_devices, write_spice

SPICE = Path(__file__).parent.parent / "spice"


def test_hdl21_is_installed():
    assert hdl21_available(), "the venv lacks hdl21 or sky130-hdl21; run make"


NETLISTED = sorted(catalog.CELLS)


@pytest.mark.parametrize("name", NETLISTED)
def test_both_paths_agree(name):
    circuit = catalog.circuit(name)
    ports_h, devices_h = read_devices(hdl21_spice(circuit))
    ports_p, devices_p = read_devices(plain_spice(circuit))
    assert ports_h == ports_p == circuit.ports
    assert devices_h == devices_p
    assert len(devices_h) == len(circuit.devices)


@pytest.mark.parametrize("name", NETLISTED)
def test_committed_netlist_is_the_generated_one(name):
    text, route = write_spice(catalog.circuit(name))
    assert route == "hdl21"
    assert (SPICE / f"{name}.spice").read_text() == text


def test_sizes_in_plain_microns():
    circuit = catalog.circuit("pair_cc")
    _, devices = read_devices(plain_spice(circuit))
    widths = {(d[1][0], d[1][1]): (d[2], d[3], d[4]) for d in devices}
    assert widths[("da", "ga")] == (40.0, 1.0, 8)
    assert "w='40'" in hdl21_spice(circuit)


def test_reader_counts_every_device():
    text = """* two devices
.subckt cell a b
X1 a b a b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
X2 b a b a sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends
"""
    ports, devices = read_devices(text)
    assert ports == ["a", "b"]
    assert devices == sorted([
        ("sky130_fd_pr__nfet_01v8_lvt", ("a", "b", "a", "b"), 1.0, 0.5, 1),
        ("sky130_fd_pr__nfet_01v8_lvt", ("b", "a", "b", "a"), 2.0, 0.5, 1),
    ])


def test_reader_takes_mim_top_plate_first():
    text = """* one capacitor
.subckt cell t b
X1 t b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=1
.ends
"""
    assert read_devices(text)[1] == [("sky130_fd_pr__cap_mim_m3_1", ("t", "b"), 6.92, 6.92, 1)]


@pytest.mark.parametrize("text, message", [
    ("", "no complete .subckt"),
    (".subckt cell a\nX1 a a a a sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\n", "no complete .subckt"),
    (".subckt cell a\nX1 a a a sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\n.ends\n", "cannot read device line"),
    (".subckt cell a\nX1 a a a a sky130_fd_pr__nfet_01v8_lvt l=0.5\n.ends\n", "without plain w, l"),
    (".subckt cell a\nX1 a a a a sky130_fd_pr__nfet_01v8_lvt w=1u l=0.5\n.ends\n", "without plain w, l"),
    (".subckt cell a\nR1 a a 1k\n.ends\n", "cannot read line"),
    ("+ w=1\n", "continuation with nothing before it"),
])
def test_reader_refuses_what_it_cannot_read(text, message):
    with pytest.raises(ValueError, match=message):
        read_devices(text)


def test_plain_spice_when_hdl21_is_missing(monkeypatch, tmp_path):
    monkeypatch.setattr("kirlo.netlist.hdl21_available", lambda: False)
    text, route = write_spice(catalog.circuit("pair_id"), tmp_path / "pair_id.spice")
    assert route == "plain"
    assert (tmp_path / "pair_id.spice").read_text() == text
    assert read_devices(text) == read_devices(hdl21_spice(catalog.circuit("pair_id")))
