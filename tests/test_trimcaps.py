from pathlib import Path

import pytest

from kirlo import catalog
from kirlo.design.sizing import LADDER_PARASITIC
from kirlo.design.trim import MIM_SHRINK, TERMINATION_PARASITIC, inner_parasitics
from kirlo.views import trimcaps

ROOT = Path(__file__).parent.parent

CASE = Path(__file__).parent / "cases" / "trimcaps_ladder.spice"
UNIT = 4.7e-15
fF = 1e-15


@pytest.fixture(scope="module")
def params():
    return catalog.CELLS["trim_array"].params


def plate(params, side):
    """The part of a capacitor's plates that Magic reports as wiring, scaled from the binary unit's."""
    return UNIT / (params.binary.unit + MIM_SHRINK) ** 2 * (side + MIM_SHRINK) ** 2


def wiring(*couplings, unit=("b3", "sense")):
    return [unit + (UNIT,)] + list(couplings)


# plates taken off

@pytest.mark.parametrize("first, second", [("n0", "b0"), ("b0", "n0")])
def test_shunt_plates_count_nothing(params, first, second):
    share = plate(params, params.shunt)
    assert inner_parasitics(wiring((first, second, share)), params)[0] == pytest.approx(0, abs=1e-20)
    found = inner_parasitics(wiring((first, second, share + 0.3 * fF), unit=("sense", "b3")), params)
    assert found[0] == pytest.approx(0.3 * fF)


def test_series_and_bridge_plates_count_nothing(params):
    share = plate(params, params.series)
    couplings = [("n2", "sense", plate(params, params.bridge)), ("n2", "n1", share), ("n1", "n0", share + 0.2 * fF)]
    assert inner_parasitics(wiring(*couplings), params) == pytest.approx([0.2 * fF, 0.2 * fF, 0], abs=1e-20)


def test_plates_split_over_several_lines_are_summed(params):
    half = plate(params, params.shunt) / 2
    found = inner_parasitics(wiring(("n1", "b1", half + 0.1 * fF), ("b1", "n1", half + 0.1 * fF)), params)
    assert found[1] == pytest.approx(0.2 * fF)


def test_termination_plates_to_vss_count_nothing(params):
    share = plate(params, params.termination)
    assert inner_parasitics(wiring(("n0", "vss", share + 0.4 * fF)), params)[0] == pytest.approx(0.4 * fF)


def test_other_nets_count_whole(params):
    couplings = [("n0", "vcmo", 1.1 * fF), ("vcmo", "n1", 0.7 * fF), ("n1", "vss", 2.0 * fF), ("vss", "n2", 3.0 * fF),
                 ("n2", "p1", 0.5 * fF), ("n0", "b1", 0.6 * fF), ("n0", "n0", 9.0 * fF)]
    assert inner_parasitics(wiring(*couplings), params) == pytest.approx([1.7 * fF, 2.7 * fF, 3.5 * fF])


def test_without_the_unit_coupling_fails(params):
    with pytest.raises(ValueError, match="no wiring capacitance between b3 and sense"):
        inner_parasitics([("n0", "vss", 2 * fF), ("b4", "sense", 9.4 * fF)], params)


# judging

def test_node_just_over_the_limit_fails():
    limit, assumed = LADDER_PARASITIC, LADDER_PARASITIC / 2
    assert trimcaps.judge([assumed, limit - 0.01 * fF, 0.0], limit, assumed, 1 * fF) == []
    found = trimcaps.judge([assumed, limit + 0.01 * fF, 0.0], limit, assumed, 1 * fF)
    assert len(found) == 1 and found[0].startswith("n1 carries")


@pytest.mark.parametrize("values, worst", [([9.0, 5.0, 7.0], "n0"), ([7.0, 5.0, 9.0], "n2")])
def test_worst_node_named_in_both_orders(values, worst):
    found = trimcaps.judge([value * fF for value in values], 8 * fF, values[0] * fF, 1 * fF)
    assert len(found) == 1 and found[0].startswith(f"{worst} carries 9.00 fF")


@pytest.mark.parametrize("offset, failing", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_n0_off_the_termination_parasitic(offset, failing):
    assumed = 5 * fF
    found = trimcaps.judge([assumed + offset * fF, 2 * fF, 2 * fF], 8 * fF, assumed, 1 * fF)
    assert bool(found) == failing
    assert all("termination was sized for 5.00 fF" in failure for failure in found)


# command line

def test_command_line(tmp_path):
    out = tmp_path / "trimcaps.md"
    assert trimcaps.main([str(CASE), str(out)]) == 0
    text = out.read_text()
    assert "| n0 | 7.50 | yes |" in text and "| n1 | 4.00 | yes |" in text and "| n2 | 4.30 | yes |" in text
    assert abs(7.5 * fF - TERMINATION_PARASITIC) <= trimcaps.TERMINATION_TOLERANCE
    assert trimcaps.main([str(CASE)]) == 2


def test_command_line_over_the_limit(tmp_path):
    bad = tmp_path / "over.spice"
    bad.write_text(CASE.read_text().replace("Cw6 n2 vss 2.5f", "Cw6 n2 vss 6.5f"))
    out = tmp_path / "trimcaps.md"
    assert trimcaps.main([str(bad), str(out)]) == 1
    assert "| n2 | 8.30 | NO |" in out.read_text()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Cw11 n1 vss 3f", "R11 n1 vss 3"),
    lambda text: text.replace("Cw0 b3 sense 4.7f\n", ""),
    lambda text: text.replace(".ends\n", ""),
])
def test_command_line_garbled_extraction(tmp_path, edit):
    bad = tmp_path / "garbled.spice"
    bad.write_text(edit(CASE.read_text()))
    out = tmp_path / "trimcaps.md"
    assert trimcaps.main([str(bad), str(out)]) == 1
    assert not out.exists()


def test_command_line_missing_file(tmp_path):
    assert trimcaps.main([str(tmp_path / "missing.spice"), str(tmp_path / "trimcaps.md")]) == 1


def test_committed_report_is_current():
    built = ROOT / "build" / "doc" / "trim_caps.md"
    assert built.is_file(), f"{built} is missing: run make trimcaps"
    assert (ROOT / "doc" / "trim_caps.md").read_text() == built.read_text()
