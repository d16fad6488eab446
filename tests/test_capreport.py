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
