import importlib.util
import subprocess
import sys

import pytest

from kirlo.design.sizing import DRAIN_CAPACITANCE
from kirlo.design.trim import MIM_AREA, MIM_PERIMETER, MIM_SHRINK, ideal_ladder, ladder_weights

import benches

ROOT = benches.ROOT
SCRIPT = ROOT / "benches" / "trimsweep_dnl.py"

spec = importlib.util.spec_from_file_location("trimsweep_dnl", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VEXC = 1.2
LSB = 12.5                  # fF, a 100 fF unit over 8
SIDE = 6.91                 # um, the unit's capm side
UNIT = MIM_AREA * (SIDE + MIM_SHRINK) ** 2 + 4 * MIM_PERIMETER * (SIDE + MIM_SHRINK)
PARASITIC = 2e-15
NAMES = ["dnl_lsb", "dnl_code", "inl_lsb", "lsb_ff", "polarity_lsb", "ladder_error_pct", "ladder_w0", "ladder_w1",
         "ladder_w2"]


# cases

def ideal():
    return [LSB * code for code in range(post.CODES)]


def charges(walk, repeated=None):
    """Charges (fC) of the walk's capacitances (fF), then the repeated codes, each on its own step."""
    repeated = {**{code: walk[code] for code, _ in post.REPEATS}, **(repeated or {})}
    rows = [(1 if code % 2 == 0 else -1) * value * VEXC for code, value in enumerate(walk)]
    return rows + [sign * repeated[code] * VEXC for code, sign in post.REPEATS]


def figures(walk, repeated=None):
    walk, repeated = post.capacitances(charges(walk, repeated), VEXC)
    found = post.linearity(walk)
    found["polarity_lsb"] = post.polarity(walk, repeated, found["lsb_ff"])
    return found


def stepped(errors):
    """Ideal walk with step k -> k + 1 made errors[k] LSB too large."""
    walk = ideal()
    for k, error in errors.items():
        for code in range(k + 1, post.CODES):
            walk[code] += error * LSB
    return walk


def ladder_capacitors(extra=None):
    """The sized ladder with PARASITIC on every inner node, a b3-sense unit and the other binary groups."""
    parasitics = [PARASITIC] * 3
    for bit, farads in (extra or {}).items():
        parasitics[bit] += farads
    found = ideal_ladder(UNIT, tuple(parasitics), termination=UNIT - PARASITIC)
    return found + [("sense", f"b{3 + k}", UNIT * 2 ** k) for k in range(5)]


def plate(value):
    """A designed capacitor, drawn as a MIM; the parasitics are a few fF."""
    return value > UNIT / 2


def ladder_walk(capacitors):
    """Capacitance of each code, in fF."""
    weights = ladder_weights(capacitors)
    unit = sum(value for a, b, value in capacitors if {a, b} == {"b3", "sense"})
    return [1e15 * (sum(weights[k] for k in range(3) if code >> k & 1)
                    + sum(unit * 2 ** (k - 3) for k in range(3, 8) if code >> k & 1)) for code in range(post.CODES)]


def netlist(capacitors):
    lines = [f"X{n} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={SIDE} l={SIDE} m={value / UNIT:.12g}" if plate(value)
             else f"C{n} {a} {b} {value:.6e}" for n, (a, b, value) in enumerate(capacitors)]
    return "\n".join(["* trim_array, extracted by Magic", ".subckt trim_array sense exc p1 vcmo vddd vss", *lines,
                      ".ends", ""])


def write_run(folder, rows, cells):
    (folder / "trimsweep.dat").write_text("".join(f" {q:.10e}  {q:.10e} \n" for q in rows))
    (folder / "cells.spice").write_text(cells)


def run(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VEXC))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return post.main()


@pytest.fixture
def good_run(tmp_path):
    capacitors = ladder_capacitors()
    write_run(tmp_path, charges(ladder_walk(capacitors)), netlist(capacitors))
    return tmp_path


# linearity

def test_ideal_charges():
    found = figures(ideal())
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["lsb_ff"] == pytest.approx(LSB)
    assert found["polarity_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_step_just_past_half_lsb():
    found = figures(stepped({100: 0.51}))
    # the endpoint fit takes 0.51 / 255 of an LSB back
    assert 0.5 < found["dnl_lsb"] < 0.51
    assert found["dnl_code"] == 101


@pytest.mark.parametrize("errors, code", [
    ({40: 0.3, 200: 0.6}, 201),
    ({40: 0.6, 200: 0.3}, 41),
    ({40: -0.6, 200: 0.3}, 41),
    ({40: 0.3, 200: -0.6}, 201),
])
def test_worst_step_in_both_orders(errors, code):
    found = figures(stepped(errors))
    scale = 1 + sum(errors.values()) / 255
    assert found["dnl_code"] == code
    assert found["dnl_lsb"] == pytest.approx(max(abs((1 + error) / scale - 1) for error in errors.values()))


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_inl_in_both_orders(first, second):
    walk = ideal()
    walk[60] += first * LSB
    walk[180] += second * LSB
    assert figures(walk)["inl_lsb"] == pytest.approx(0.7)


def test_repeated_code_just_past_a_tenth():
    found = figures(ideal(), {7: 7 * LSB + 0.11 * LSB})
    assert 0.1 < found["polarity_lsb"] == pytest.approx(0.11)


@pytest.mark.parametrize("offsets", [{6: 0.05, 255: -0.2}, {6: -0.2, 255: 0.05}, {8: 0.2, 7: 0.05}])
def test_worst_polarity_in_both_orders(offsets):
    repeated = {code: code * LSB + offset * LSB for code, offset in offsets.items()}
    assert figures(ideal(), repeated)["polarity_lsb"] == pytest.approx(0.2)


# netlist

def test_netlist_capacitors():
    text = """* trim_array, extracted by Magic
.subckt other a b
R1 a b 1k
.ends
.subckt trim_array sense exc p1 vcmo vss
.param unused=1
.option scale=1e-6
X0 n2 sense sky130_fd_pr__cap_mim_m3_1 l=9.84 w=9.84
xCS0
+ n0 b0
+ sky130_fd_pr__cap_mim_m3_1
+ w='6.91' l='6.91' mf='1'
Cw0 n1 vss 1.5f
Cw1 n0 b3 2.5e-15
Cw2 b3 sense 0.1p
X7 n0 p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 as=0.29 w=1 l=0.35
xMR1_MD0 n1 vss n1 vss sky130_fd_pr__nfet_01v8_lvt w='2' l='0.35' ad='int((nf+1)/2) * w/nf * 0.29' m='1'
X9 b3 p1 vss vss sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends
"""
    def mim(w, l):
        w, l = w + MIM_SHRINK, l + MIM_SHRINK
        return MIM_AREA * w * l + 2 * MIM_PERIMETER * (w + l)

    expected = [("n2", "sense", mim(9.84, 9.84), "mim"), ("n0", "b0", mim(6.91, 6.91), "mim"),
                ("n1", "vss", 1.5e-15, "wiring"), ("n0", "b3", 2.5e-15, "wiring"), ("b3", "sense", 1e-13, "wiring"),
                ("n0", "vss", DRAIN_CAPACITANCE, "drain"), ("n1", "vss", 2 * DRAIN_CAPACITANCE, "drain")]
    found = post.read_capacitors(text)
    assert [(a, b, kind) for a, b, _, kind in found] == [(a, b, kind) for a, b, _, kind in expected]
    assert [value for _, _, value, _ in found] == pytest.approx([value for _, _, value, _ in expected])


# ladder

def test_ladder_matches_its_netlist():
    capacitors = ladder_capacitors()
    found = post.ladder_check(ladder_walk(capacitors), post.read_capacitors(netlist(capacitors)))
    assert found["ladder_error_pct"] == pytest.approx(0, abs=1e-4)
    # the parasitics on n1 and n2 leave the weights about 1 percent low
    assert [found[f"ladder_w{k}"] for k in range(3)] == pytest.approx([1, 2, 4], rel=0.02)


@pytest.mark.parametrize("bit, extra, below", [
    (0, PARASITIC, 1.0),
    (1, PARASITIC, 1.0),
    (2, PARASITIC, 1.0),
    (2, 0.65e-15, 0.2),
])
def test_inner_parasitic_in_the_netlist_only(bit, extra, below):
    walk = ladder_walk(ladder_capacitors())
    found = post.ladder_check(walk, post.read_capacitors(netlist(ladder_capacitors({bit: extra}))))
    assert 0.15 < found["ladder_error_pct"] < below


# end to end

def test_main_prints_figures(good_run, monkeypatch, capsys):
    assert run(good_run, monkeypatch) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert found["lsb_ff"] == pytest.approx(LSB, rel=0.02)
    assert found["ladder_error_pct"] < 1e-3


def rows(folder):
    return (folder / "trimsweep.dat").read_text().splitlines(keepends=True)


def write_rows(folder, lines):
    (folder / "trimsweep.dat").write_text("".join(lines))


def remove_data(folder):
    (folder / "trimsweep.dat").unlink()


def short_data(folder):
    write_rows(folder, rows(folder)[:-1])


def garbled_number(folder):
    lines = rows(folder)
    lines[17] = lines[17].replace("e", "x", 1)
    write_rows(folder, lines)


def nan_row(folder):
    lines = rows(folder)
    lines[30] = " nan  nan \n"
    write_rows(folder, lines)


def unequal_columns(folder):
    lines = rows(folder)
    lines[5] = lines[5].rstrip() + "1\n"
    write_rows(folder, lines)


def sign_error(folder):
    write_rows(folder, [f" {-float(line.split()[0]):.10e}  {-float(line.split()[0]):.10e} \n"
                        for line in rows(folder)])


def netlist_edit(old, new):
    def edit(folder):
        path = folder / "cells.spice"
        path.write_text(path.read_text().replace(old, new))
    return edit


no_subcircuit = netlist_edit(".subckt trim_array", ".subckt trim_other")
unreadable_device = netlist_edit(".ends", "X9 n0 b0 sky130_fd_pr__cap_mim_m3_1 w=6.91\n.ends")
unknown_device = netlist_edit(".ends", "R1 n0 vss 1k\n.ends")
garbled_capacitor = netlist_edit(".ends", "Cw9 n0 vss 1.2x\n.ends")


def remove_netlist(folder):
    (folder / "cells.spice").unlink()


@pytest.mark.parametrize("edit, message", [
    (remove_data, "no .*trimsweep.dat"),
    (short_data, "259 rows, not 260"),
    (garbled_number, "line 18 is not numeric"),
    (nan_row, "line 31 is not finite"),
    (unequal_columns, "line 6 has unequal columns"),
    (sign_error, "lsb .* is not positive"),
    (no_subcircuit, "no subcircuit trim_array"),
    (unreadable_device, "cannot read MIM line"),
    (unknown_device, "cannot read line"),
    (garbled_capacitor, "value '1.2x' not read"),
    (remove_netlist, "no .*cells.spice"),
])
def test_missing_or_garbled_input_fails(good_run, monkeypatch, edit, message):
    edit(good_run)
    with pytest.raises(SystemExit, match=message):
        run(good_run, monkeypatch)


def test_missing_environment_fails(good_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="must be set"):
        post.main()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(SystemExit, match="not a number"):
        post.main()


def test_command_exits_non_zero(good_run):
    short_data(good_run)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(good_run), "SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0
    assert "trimsweep_dnl: " in result.stderr and not result.stdout


# the reset on the schematic, over the first twelve cycles of the walk

def first_cycles(body):
    return (body.replace("261u", "13u").replace("let count = 260", "let count = 12")
            .replace("from=1u to=13u", "from=1u to=12.9u"))


def reset_left(corner, folder):
    return benches.run("trimsweep", corner, folder, ["reset_left_mv"], edit=first_cycles,
                       cells=("trim_array",))["reset_left_mv"]


def test_reset_settles_at_ff_hot(tmp_path):
    assert reset_left("ff_hot", tmp_path) < 10


@pytest.mark.xfail(strict=True, reason="miss:trim:reset_from_above: the lone reset has 0.6 V of gate drive less "
                                       "its body effect above vcmo")
def test_reset_settles_at_ss_cold(tmp_path):
    assert reset_left("ss_cold", tmp_path) < 10
