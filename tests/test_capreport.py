import os
import re
import subprocess
from pathlib import Path

import pytest

from kirlo import catalog
from kirlo.views.capreport import mim_farads, read_extracted, summary

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "cap_array.spice"
REPORT = ROOT / "doc" / "cap_array.md"
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined/continuous"


@pytest.fixture(scope="module")
def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make capreport"
    ports, mims, caps = read_extracted(EXTRACTED.read_text())
    return ports, mims, caps, summary(ports, mims, caps)


def hand_misses(groups, counts, unit):
    """Groups whose MIM capacitance is off the hand value n x 2 fF/um2 x (w + 0.15)(l + 0.15) by over 0.5 %."""
    hand = 2e-15 * (unit + 0.15) ** 2
    return [net for net, n in counts.items()
            if net not in groups or abs(groups[net]["mim"] - n * hand) > 0.005 * n * hand]


def test_groups_match_hand_value(extracted):
    params = catalog.CELLS["cap_array"].params
    groups, _ = extracted[3]
    counts = {f"c{k}": n for k, n in enumerate(params.groups)}
    assert hand_misses(groups, counts, params.unit) == []
    assert {net: groups[net]["units"] for net in groups} == counts


def test_missing_unit_is_caught():
    ports, mims, caps = read_extracted((CASES / "capreport_missing_unit.spice").read_text())
    groups, _ = summary(ports, mims, caps)
    assert hand_misses(groups, {"c0": 1, "c1": 2}, 6.92) == ["c1"]
    assert hand_misses(groups, {"c0": 1, "c1": 1}, 6.92) == []
    # a unit of twice the area is caught too
    assert hand_misses(groups, {"c0": 1, "c1": 1}, 6.92 * 2 ** 0.5) == ["c0", "c1"]


def test_second_simulation(extracted, tmp_path):
    """ngspice AC on the extracted netlist with the kit's MIM model against the report's totals."""
    ports, _, _, (groups, top_parasitic) = extracted
    sources = "\n".join(f"v{net} {net} 0 0" for net in ports if net != "top")
    deck = f"""* capacitance of the extracted cap_array
.param mc_mm_switch=0 mc_pr_switch=0 mismatch_factor=1 corner_factor=1 process_mc_factor=1 sw_mm_cmim=4.7e-3
.include {COMBINED}/parameters_cap_nom.spice
.include {COMBINED}/models_capacitors.spice
.include {EXTRACTED}
xdut {' '.join(ports)} cap_array
vtop top 0 dc 0 ac 1
{sources}
.control
set num_threads=1
ac lin 1 1meg 1meg
let c4 = abs(imag(i(vc4)))/(2*pi*1e6)
let c0 = abs(imag(i(vc0)))/(2*pi*1e6)
let ctop = abs(imag(i(vtop)))/(2*pi*1e6)
print c0 c4 ctop
.endc
.end
"""
    path = tmp_path / "capacitance.sp"
    path.write_text(deck.replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for line in run.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("c0", "c4", "ctop"):
            values[parts[0].strip()] = float(parts[1])
    assert set(values) == {"c0", "c4", "ctop"}, run.stdout
    for net in ("c0", "c4"):
        total = groups[net]["mim"] + groups[net]["to_top"]
        assert values[net] == pytest.approx(total, rel=0.005)
    everything = sum(g["mim"] for g in groups.values()) + sum(top_parasitic.values())
    assert values["ctop"] == pytest.approx(everything, rel=0.005)


def reported(net):
    """One group's row of the committed report, by column heading."""
    lines = REPORT.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("| bottom net |"))
    headings = [cell.strip() for cell in lines[start].strip("|").split("|")]
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == net:
            return dict(zip(headings, cells))
    raise AssertionError(f"no row for {net} in {REPORT}")


def test_ratio_error_from_the_netlist():
    # Every unit is extracted at the same w and l, so the MIM parts cancel and the ratio error of c4 is its
    # wiring to top less 16 times that of c0, the one-unit group: 73.80 - 16 x 4.744 = -2.097 fF.
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make capreport"
    text = EXTRACTED.read_text()
    units = re.findall(r"^X\S+ top (c\d) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)$", text, re.M)
    assert {(l, w) for _, l, w in units} == {("6.92", "6.92")}
    assert [net for net, _, _ in units].count("c0") == 1
    assert [net for net, _, _ in units].count("c4") == 16
    wiring = {}
    for a, b, value in re.findall(r"^C\S+ (\S+) (\S+) (\S+)$", text, re.M):
        wiring[frozenset((a, b))] = wiring.get(frozenset((a, b)), 0.0) + float(value)
    error = wiring[frozenset(("top", "c4"))] - 16 * wiring[frozenset(("top", "c0"))]
    assert float(reported("c4")["ratio error (fF)"]) == pytest.approx(error * 1e15, abs=6e-4)


def test_bottom_net_to_ground_from_the_drawing():
    """c0's wiring to ground from the drawn geometry and the kit's capacitance to met1 in sky130A.tech.

    The met3 of c0 is the 7.20 um square plate (6.92 um capm and a 0.14 um rim), its 0.40 x 1.065 um tab down
    to the track and its 0.40 x 0.70 um bus: 51.84 + 0.43 + 0.28 = 52.55 um2 and 28.8 + 2.13 + 2.2 = 33.13 um
    of edge. Its met2 track runs from the bus at x -1.90 to the tab at 4 x 8.52 + 0.25 x 6.92 = 35.81 um and
    0.185 um past each via2, 38.08 x 0.28 um: 10.66 um2 and 76.72 um of edge. All of it lies over the grounded
    met1 plane, at 34.54 aF/um2 and 54.81 aF/um for met3 and 133.86 aF/um2 and 67.05 aF/um for met2:
    52.55 x 34.54 + 33.13 x 54.81 + 10.66 x 133.86 + 76.72 x 67.05 = 1815 + 1816 + 1427 + 5144 aF = 10.20 fF.
    The hand value leaves out the track's coupling to the ground track beside it and the fringe that the
    neighbouring plates screen, so it is held to 25 %, which still catches a factor of 2.
    """
    metal3_area = 7.20 ** 2 + 0.40 * 1.065 + 0.40 * 0.70
    metal3_edge = 4 * 7.20 + 2 * 1.065 + 2 * (0.40 + 0.70)
    track = 4 * 8.52 + 0.25 * 6.92 + 1.90 + 2 * 0.185
    metal2_area, metal2_edge = track * 0.28, 2 * (track + 0.28)
    hand = (metal3_area * 34.54 + metal3_edge * 54.81 + metal2_area * 133.86 + metal2_edge * 67.05) * 1e-3
    assert hand == pytest.approx(10.20, abs=0.01)
    found = float(reported("c0")["bottom net to ground (fF)"])
    assert abs(found - hand) <= 0.25 * hand, (found, hand)


def test_unit_formula():
    assert mim_farads(6.92, 6.92) == pytest.approx(99.97e-15, rel=1e-4)


def test_committed_report_is_current():
    built = ROOT / "build" / "doc" / "cap_array.md"
    assert built.is_file(), f"{built} is missing: run make capreport"
    def undated(text):
        return re.sub(r"run on \d{4}-\d{2}-\d{2}", "run on DATE", text)
    assert undated((ROOT / "doc" / "cap_array.md").read_text()) == undated(built.read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no complete .subckt"),
    (".subckt a top b\nX0 top b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n", "no complete .subckt"),
    (".subckt a top b\nX0 top b sky130_fd_pr__cap_mim_m3_1 l=6.92\n.ends\n", "without plain w and l"),
    (".subckt a top b\nCw0 top b 1.2x\nX0 top b sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends\n", "value not read"),
    (".subckt a top b\nR0 top b 10\n.ends\n", "not a line of an extracted capacitor array"),
    (".subckt a top b\nCw0 top b 1f\n.ends\n", "no MIM capacitor"),
])
def test_unreadable_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        read_extracted(text)


def test_top_plate_on_another_net_fails():
    ports, mims, caps = read_extracted(
        ".subckt a top c0 b\nX0 c0 top sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92\n.ends\n")
    with pytest.raises(ValueError, match="top plate is not on top"):
        summary(ports, mims, caps)
