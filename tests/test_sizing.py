import math
import re
from pathlib import Path

import pytest

from kirlo import kit
from kirlo.design import sizing as sz
from kirlo.params import load_sensor

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def design():
    return sz.size()




def device_point(tmp_path, kind, corner, width, length, current):
    """|Vgs|, gm and |Vdsat| of one device at a drain current, by a DC sweep of Vgs at |Vds| = 0.3 V.

    The device is drawn in fingers near 5 um, the finger width of the gm/Id tables.
    """
    fingers = max(1, round(width / 5))
    model = f"sky130_fd_pr__{kind}"
    inner = f"@m.xm.m{model}"
    if kind.startswith("n"):
        bias = "vs s 0 0\nvg g s 0\nvd d 0 0.3\n"
    else:
        bias = "vs s 0 1.2\nvg s g 0\nvd d 0 0.9\n"
    deck = f"""* one {kind}
{kit.header(kit.corner(corner))}
{bias}xm d g s s {model} w={width:g} l={length:g} nf={fingers}
.control
set num_threads=1
save {inner}[gm] {inner}[id] {inner}[vdsat] v(g) v(s)
dc vg 0 1.2 0.001
let current = abs({inner}[id])
let transconductance = abs({inner}[gm])
let saturation = abs({inner}[vdsat])
let drive = abs(v(g) - v(s))
meas dc vgs find drive when current={current}
meas dc gm find transconductance when current={current}
meas dc vdsat find saturation when current={current}
.endc
.end
"""
    found = kit.measures(kit.run(deck, tmp_path / f"{kind}_{corner}_{width}"), ["vgs", "gm", "vdsat"])
    return found


def test_current_budget(design):
    total = sum(current for _, current in design.budget)
    assert total == pytest.approx(sz.BIAS + design.tail + 2 * design.fold + 2 * design.second + sz.CMFB + sz.ICMFB
                                  + sz.COMPARATOR)
    assert design.fold == pytest.approx(design.tail / 2)
    assert total < 60e-6


def test_charge_path_by_hand(design):
    # Cref: 0.25 pF x 1.2 V / (2 x 1.2 V x 0.85) = 147 fF, up to the 12.5 fF step
    assert design.cref == pytest.approx(150e-15)
    assert design.unit == pytest.approx(100e-15)
    assert design.full_scale == pytest.approx(0.3e-12)
    assert design.lsb == pytest.approx(0.6e-12 / 1024)
    # step: (1.2 V x (0.25 pF + 6.25 fF) + 2 x 1.2 V x 150 fF) / 3 pF / 2
    assert design.cint == pytest.approx(3e-12)
    assert design.step == pytest.approx((1.2 * 0.25625e-12 + 0.36e-12) / 3e-12 / 2)
    # sense: 2 pF sensor, 31 binary units of 100 fF, the 200 fF bridge in series with the ladder's 200 fF, 1.5 pF pin
    assert design.sense == pytest.approx((2.0 + 3.1 + 0.1 + 1.5) * 1e-12)
    # Cicm: the full span's 1.2 V x 0.25 pF over two plates moves them by 0.15 V, under the 0.2 V of R19
    assert design.icmfb_cap == pytest.approx(1.2 * 0.25e-12 / (2 * 0.15))
    assert design.feedback == pytest.approx(3 / (3 + 6.7 + 0.15 + 1.0))


def test_load_by_hand(design):
    # 3 pF Cint in series with 6.7 + 0.15 + 1.0 pF, plus 50 fF of comparator and 100 fF of wiring
    assert design.load == pytest.approx((3 * 7.85 / 10.85 + 0.05 + 0.1) * 1e-12, rel=1e-6)
    assert design.load == pytest.approx(2.32e-12, abs=0.01e-12)


def test_crossing_target_by_hand(design):
    # 2 percent left after 450 ns at a feedback factor of 0.2765 asks ln(50) / (2 pi 0.2765 450 ns) = 5.004 MHz,
    # just over the 5 MHz floor
    assert design.settling_target == pytest.approx(math.log(50) / (2 * math.pi * design.feedback * 450e-9))
    assert design.settling_target == pytest.approx(5.004e6, rel=0.002)
    assert design.target == pytest.approx(design.settling_target)


def test_noise_by_hand(design):
    # sqrt(2 k T C N) / (Vexc N) at 27 C with C = 6.7 + 0.3 + 1.0 pF
    charge = math.sqrt(2 * 1.380649e-23 * 300.15 * 8.0e-12 * 1024)
    assert design.noise["tt"] == pytest.approx(charge / (1.2 * 1024), rel=1e-3)
    assert design.noise["tt"] < design.lsb / 10


def test_settling_by_hand(design):
    tau = 1 / (2 * math.pi * design.feedback * design.ugf["ss_hot"])
    assert design.settling["ss_hot"]["tau"] == pytest.approx(tau)
    assert design.settling["ss_hot"]["residue"] == pytest.approx(math.exp(-450e-9 / tau))


def test_crossing_against_one_device(design, tmp_path):
    """R6: the slowest crossing from an ngspice run of the input device, not from the table."""
    pair = design.devices["pair"]
    found = device_point(tmp_path, pair.kind, "ss_hot", pair.width, pair.length, pair.current)
    crossing = found["gm"] / (2 * math.pi * design.cc * sz.CAP_FACTOR["high"])
    assert design.ugf["ss_hot"] == pytest.approx(crossing, rel=0.02)
    assert min(design.ugf.values()) >= design.target * 0.999


def test_output_pole_against_one_device(design, tmp_path):
    second = design.devices["second"]
    found = device_point(tmp_path, second.kind, "ff_cold", second.width, second.length, second.current)
    ratio = found["gm"] / (2 * math.pi * max(design.load, sz.BENCH_LOAD)) / design.ugf["ff_cold"]
    assert design.pole_ratio["ff_cold"] == pytest.approx(ratio, rel=0.03)
    assert min(design.pole_ratio.values()) >= sz.POLE_RATIO * 0.999


def test_tail_headroom_against_one_device(design, tmp_path):
    """R2, R3: the tail at ss and -40 C, where the input pair's Vsg is largest."""
    pair, tail = design.devices["pair"], design.devices["tail"]
    found_pair = device_point(tmp_path, pair.kind, "ss_cold", pair.width, pair.length, pair.current)
    found_tail = device_point(tmp_path, tail.kind, "ss_cold", tail.width, tail.length, tail.current)
    expected = 1.2 - 0.25 - found_pair["vgs"] - found_tail["vdsat"]
    rows = dict(design.headroom["ss_cold"])
    assert rows["tail"] == pytest.approx(expected, abs=0.02)


def test_headroom_at_every_corner(design):
    """R3: the folded cascode keeps every saturated device 50 mV or more above Vdsat."""
    for corner, rows in design.headroom.items():
        device, value = sz.least(rows)
        assert value >= sz.LEAST_HEADROOM, (corner, device, value)


def test_pair_headroom_sign(design):
    # a lower vcmi would raise the pair's Vsd and lower the tail's: the signs must follow
    pair_rows = dict(design.headroom["ff_hot"])
    assert pair_rows["pair"] > 0 and pair_rows["tail"] > 0


def test_note_is_current(design):
    committed = ROOT / "doc" / "sizing.md"
    fresh = sz.report(design)
    def undated(text):
        return re.sub(r"run on \d{4}-\d{2}-\d{2}", "run on DATE", text)
    assert undated(committed.read_text()) == undated(fresh)


def test_no_budget_misses_for_the_default_sensor(design):
    assert sz.misses_of(design) == []


def scaled_sensor(capacitance=1.0, clock=1.0):
    sensor = load_sensor(ROOT / "sensors" / "default.toml")
    return type(sensor)(sensor.nominal_pf * capacitance, sensor.span_pf * capacitance, sensor.clock_mhz * clock,
                        sensor.cycles, sensor.parasitic_pf)


def test_larger_sensor_costs_current(design):
    # four times the capacitance: Cint 12 pF in series with 25.9 pF of summing node is 8.2 pF, 3.6 times the load
    large = sz.size(scaled_sensor(capacitance=4.0))
    assert large.load / design.load == pytest.approx((12 * 25.9 / 37.9 + 0.15) / 2.30, rel=0.01)
    assert 3 < large.load / design.load < 4.5
    assert large.cc > design.cc and large.tail > design.tail and large.second > design.second
    found = sz.misses_of(large)
    assert any(miss.startswith("current budget") and "over 60 uA" in miss for miss in found), found


def test_faster_clock_raises_the_crossing_target(design):
    # p2 falls from 450 to 200 ns at 2 MHz, so the target grows 2.25 times and the residue stays at 2 percent
    fast = sz.size(scaled_sensor(clock=2.0))
    assert fast.target >= 2 * design.target
    assert fast.target == pytest.approx(math.log(50) / (2 * math.pi * fast.feedback * 200e-9))
    assert max(st["residue"] for st in fast.settling.values()) <= sz.RESIDUE * 1.001
    assert fast.tail > design.tail and fast.second > design.second
    assert any(miss.startswith("current budget") for miss in sz.misses_of(fast))


def test_command_line_refuses_a_sensor_that_does_not_close(tmp_path, capsys):
    sensor = tmp_path / "large.toml"
    sensor.write_text("nominal_pf = 8.0\nspan_pf = 2.0\nclock_mhz = 1.0\ncycles = 1024\nparasitic_pf = 1.5\n")
    note = tmp_path / "note.md"
    assert sz.main(["--sensor", str(sensor), "--doc", str(note)]) == 1
    error = capsys.readouterr().err
    assert "does not close" in error and "current budget" in error and "uA over 60 uA" in error
    assert not note.exists()


def test_sized_loop_with_switched_icmfb(design):
    """R1 and R11 at the sizing level: the sized ICMFB capacitors, switched, absorb a 3 mV replica offset."""
    from kirlo.design.modulator import worst_error

    ideal = sz.modulator_params(design)
    assert worst_error(ideal, points=101) <= 0.5 + 1e-6
    offset = sz.modulator_params(design, icmfb_loop_gain=560.0, icmfb_switched=True, replica_offset=3e-3)
    assert worst_error(offset, points=101) <= 1.0


def test_nulling_resistor_against_one_device(design, tmp_path):
    """The zero sits on the output pole: Rz = (1 + CL / Cc) / gm2, here (1 + 2.32 pF / 1.6 pF) / 175 uS = 14 kOhm."""
    second = design.devices["second"]
    found = device_point(tmp_path, second.kind, "tt", second.width, second.length, second.current)
    assert design.nulling == pytest.approx((1 + 2.32e-12 / design.cc) / found["gm"], rel=0.03)


def test_slope_over_slew_rate_by_hand(design):
    # ss_hot: the second stage's 9 uA into 2.32 pF, 3.88 V/us, is slower than the tail's 8 uA into Cc at the
    # cap-high corner, 8 uA / (1.6 pF x 2.23 / 2) = 4.48 V/us; the step's initial slope is step / tau
    second_rate = 9e-6 / 2.32e-12
    assert second_rate < 8e-6 / (1.6e-12 * 2.23 / 2)
    st = design.settling["ss_hot"]
    assert st["slope"] == pytest.approx(design.step / st["tau"] / second_rate, rel=2e-3)
    assert st["slope"] == pytest.approx(0.25, abs=0.005)


@pytest.mark.parametrize("rows", [[("pair", 0.097), ("tail", 0.607)], [("tail", 0.607), ("pair", 0.097)]])
def test_least_in_both_orders(rows):
    assert sz.least(rows) == ("pair", 0.097)


def test_pair_headroom_against_one_device(design, tmp_path):
    """The least headroom of the note, the pair at ff_hot: source at vcmi + Vsg, drain at the folding node."""
    pair, sink = design.devices["pair"], design.devices["sink"]
    found_pair = device_point(tmp_path, pair.kind, "ff_hot", pair.width, pair.length, pair.current)
    found_sink = device_point(tmp_path, sink.kind, "ff_hot", sink.width, sink.length, sink.current)
    source = 0.25 + found_pair["vgs"]
    fold = found_sink["vdsat"] + sz.BIAS_MARGIN
    rows = dict(design.headroom["ff_hot"])
    # the run and the tables agree within a few mV; a sign error on Vdsat moves the figure by 200 mV
    assert rows["pair"] == pytest.approx(source - fold - found_pair["vdsat"], abs=0.02)


def edited(design, **changes):
    import copy
    changed = copy.deepcopy(design)
    for name, value in changes.items():
        setattr(changed, name, value)
    return changed


def budget_at(design, total):
    rows = list(design.budget)
    rows[0] = (rows[0][0], rows[0][1] + total - sum(current for _, current in rows))
    return rows


def every_corner(values, corner, value):
    return {**values, corner: value}


@pytest.mark.parametrize("name, inside, past, text", [
    ("current", 59.99e-6, 60.01e-6, "current budget"),
    ("crossing", 1.0, 0.998, "crossing"),
    ("pole", 1.0, 0.998, "output pole"),
    ("headroom", 0.0501, 0.0499, "headroom"),
    ("dnl", 0.499, 0.501, "trim DNL"),
    ("slope", 0.99, 1.0, "slews"),
    ("spacing", 5.01, 4.99, "CMFB control pole"),
    ("icmfb", 0.0499, 0.0501, "ICMFB residue"),
])
def test_budgets_just_past_their_limits(design, name, inside, past, text):
    def apply(value):
        if name == "current":
            return edited(design, budget=budget_at(design, value))
        if name == "crossing":
            return edited(design, ugf=every_corner(design.ugf, "ss_hot", design.target * value))
        if name == "pole":
            return edited(design, pole_ratio=every_corner(design.pole_ratio, "ff_cold", sz.POLE_RATIO * value))
        if name == "headroom":
            rows = [(device, value if device == "pair" else headroom) for device, headroom in design.headroom["ff_hot"]]
            return edited(design, headroom=every_corner(design.headroom, "ff_hot", rows))
        if name == "dnl":
            return edited(design, trim_dnl=value)
        if name == "spacing":
            common = {**design.common["ff_cold"]}
            common["ratios"] = {**common["ratios"], "control": value}
            return edited(design, common=every_corner(design.common, "ff_cold", common))
        if name == "icmfb":
            icmfb = {**design.icmfb["ff_hot"], "residue": value}
            return edited(design, icmfb=every_corner(design.icmfb, "ff_hot", icmfb))
        settling = {**design.settling["ss_hot"], "slope": value}
        return edited(design, settling=every_corner(design.settling, "ss_hot", settling))

    assert sz.misses_of(apply(inside)) == []
    found = sz.misses_of(apply(past))
    assert len(found) == 1 and text in found[0], found


@pytest.mark.parametrize("sensor, text", [("tests/cases/no_such_sensor.toml", "no sensor description"),
                                          ("tests/cases/sensor_garbled.toml", "cannot read")])
def test_command_line_refuses_a_bad_sensor(sensor, text, capsys):
    assert sz.main(["--sensor", str(ROOT / sensor)]) == 1
    assert text in capsys.readouterr().err

    import subprocess
    import sys
    result = subprocess.run([sys.executable, "-m", "kirlo.design.sizing", "--sensor", sensor], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and text in result.stderr and result.stdout == ""


def test_phase_margin_model_by_hand():
    # crossing of 1 MHz on Cc = 1 pF and the output pole at 1 MHz into 1 pF, the zero and the third pole far off:
    # |T| = 1 where (1 MHz / f) / sqrt(1 + (f / 1 MHz)^2) = 1, f = 0.786 MHz, so the margin is 90 - 38.2 degrees
    gm1 = gm2 = 2 * math.pi * 1e6 * 1e-12
    margin = sz.phase_margin(gm1, gm2, 1e-12, 1e-12, 1e-21, 1 / gm2 * (1 + 1e-9))
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.78615)), abs=0.05)
    # a zero on the output pole cancels it, and the margin returns to 90 degrees less the far third pole
    cancelled = sz.phase_margin(gm1, gm2, 1e-12, 1e-12, 1e-21, 2 / gm2)
    assert cancelled == pytest.approx(90, abs=0.5)


def test_common_mode_crossing_by_hand(design):
    # tt: each native and its diode at 0.25 uA in series give gm_n / 2 per device, 4 times onto each load,
    # integrated on Cc: (4 gm_n / 2) / (2 pi 1.6 pF)
    sense, diode = design.devices["sense"], design.devices["sense_diode"]
    gm_sense = sense.at("tt", "gm_id") * 0.25e-6
    gm_diode = diode.at("tt", "gm_id") * 0.25e-6
    transconductance = 4 / (1 / gm_sense + 1 / gm_diode)
    assert design.common["tt"]["crossing"] == pytest.approx(transconductance / (2 * math.pi * 1.6e-12), rel=1e-6)
    assert 0.5e6 < design.common["tt"]["crossing"] < 1.5e6
