import pytest

from kirlo.views import netcaps

import benches

CASE = benches.ROOT / "tests" / "cases" / "netcaps_ota.spice"


def caps(text=None):
    return netcaps.read_wiring(CASE.read_text() if text is None else text)[1]


def test_totals_by_hand():
    found = netcaps.totals(caps())
    # inp: 10 fF to vss and 1 fF to inn; pn 20.3 fF against pp's 20, 1.49 percent of the mean
    assert found["inp"] == pytest.approx(11e-15) and found["inn"] == pytest.approx(11e-15)
    rows = {row[0]: row for row in netcaps.match(caps())}
    assert rows["pp"][4] == pytest.approx(0.3 / 20.15) and rows["pp"][5]
    assert "vss" not in [row[0] for row in rows.values()]


@pytest.mark.parametrize("first, second", [("20.41f", "20f"), ("20f", "20.41f")])
def test_pair_just_past_the_tolerance_fails_in_both_orders(first, second):
    text = CASE.read_text().replace("Cw3 pp vss 20f", f"Cw3 pp vss {first}").replace(
        "Cw4 pn vss 20.3f", f"Cw4 pn vss {second}")
    rows = {row[0]: row for row in netcaps.match(caps(text))}
    assert rows["pp"][4] == pytest.approx(0.41 / 20.205) and not rows["pp"][5]


def test_pair_just_inside_the_tolerance_passes():
    text = CASE.read_text().replace("Cw4 pn vss 20.3f", "Cw4 pn vss 20.39f")
    assert all(row[5] for row in netcaps.match(caps(text)))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".ends\n", ""), "no complete .subckt"),
    (lambda text: text.replace("Cw5 fp vss 5f", "Cw5 fp vss fivef"), "capacitor value not read"),
    (lambda text: text.replace("Cw5 fp vss 5f", "R5 fp vss 5"), "not a line of an extracted netlist"),
    (lambda text: text.replace("Cw5 fp vss 5f", "Cw5 fp vss -5f"), "negative"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")), "no wiring capacitor"),
])
def test_garbled_extraction_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        netcaps.read_wiring(edit(CASE.read_text()))


def test_unnamed_net_fails():
    text = CASE.read_text().replace("Cw6 fn vss 5f", "Cw6 a_12_34# vss 5f")
    with pytest.raises(ValueError, match="no wiring capacitance on fn"):
        netcaps.match(caps(text))


def test_command_line(tmp_path):
    out = tmp_path / "nets.md"
    assert netcaps.main([str(CASE), str(out)]) == 0
    assert "| pp / pn | 20.00 | 20.30 | 1.49% | yes |" in out.read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("Cw9 outp vss 30f", "Cw9 outp vss 31f"))
    assert netcaps.main([str(bad), str(out)]) == 1
    assert netcaps.main([str(tmp_path / "missing.spice"), str(out)]) == 1
    assert netcaps.main([str(CASE)]) == 2
