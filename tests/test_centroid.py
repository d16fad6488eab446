from pathlib import Path

import klayout.db as kdb
import pytest

from kirlo import catalog
from kirlo.checks.centroid import (DUMMY, CheckError, ReadError, check, check_cell, check_units, gate_of, judge,
                                   judge_units, main, read_devices, read_units, rules)
from kirlo.layout.pair import placement
from kirlo.params import PairParams, RingParams
from kirlo.tech import LAYERS

CASES = Path(__file__).parent / "cases"
PAIRS = sorted(name for name, entry in catalog.CELLS.items() if isinstance(entry.params, PairParams))
MATCHED = sorted(name for name, entry in catalog.CELLS.items() if rules(entry.params) is not None)
RINGS = sorted(name for name, entry in catalog.CELLS.items() if rules(entry.params) is None)
LETTERS = {"ga": "A", "gb": "B"}


@pytest.fixture(scope="module")
def folder(catalog_gds):
    return catalog_gds


@pytest.fixture(scope="module")
def built(folder):
    return {name: folder / f"{name}.gds" for name in catalog.CELLS}


@pytest.fixture(scope="module")
def gates(built):
    """Pair gates with their groups renamed A and B by gate net."""
    return {name: [(LETTERS.get(gate_of(group), group), box) for group, box in read_devices(built[name], name)]
            for name in PAIRS}


@pytest.fixture(scope="module")
def units(built):
    return read_units(built["cap_array"], "cap_array")


def centre_x(box):
    return (box[0] + box[2]) / 2


def centre_y(box):
    return (box[1] + box[3]) / 2


def rows_of(items, axis=centre_y, along=centre_x):
    table = {}
    for item in items:
        table.setdefault(round(axis(item[1]), 3), []).append(item)
    return [sorted(table[key], key=lambda item: along(item[1])) for key in sorted(table)]


def without(items, *victims):
    return [item for item in items if all(item is not victim for victim in victims)]


def shifted(items, victims, dx, dy=0.0):
    moved = []
    for item in items:
        group, b = item
        if any(item is victim for victim in victims):
            b = (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
        moved.append((group, b))
    return moved


def pitch_of(row):
    return centre_x(row[1][1]) - centre_x(row[0][1])


COUNTS = rules(catalog.CELLS["cap_array"].params)[1]["counts"]


# catalogued cells

@pytest.mark.parametrize("name", MATCHED)
def test_every_catalogued_cell_passes(built, name):
    result = check_cell(built[name], name, catalog.CELLS[name].params)
    assert result.passed, result.failures


@pytest.mark.parametrize("name", RINGS)
def test_ring_cells_are_skipped(built, name):
    assert check_cell(built[name], name, catalog.CELLS[name].params) is None


def test_catalog_command(folder, capsys):
    assert main(["--catalog", str(folder)]) == 0
    out = capsys.readouterr().out
    for name in MATCHED:
        assert f"{name}: centroid pass" in out
    for name in RINGS:
        assert f"{name}: centroid skipped" in out


def test_pair_cc_command(built, capsys):
    assert main([str(built["pair_cc"]), "pair_cc", "--rows", "--equal"]) == 0
    assert "pair_cc: centroid pass (2 groups of 16 devices" in capsys.readouterr().out


def test_cap_array_command(built, capsys):
    assert main([str(built["cap_array"]), "cap_array", "--caps"]) == 0
    assert "cap_array: centroid pass (5 groups of 31 units" in capsys.readouterr().out


def test_gates_match_placement(gates):
    for name, gate_list in gates.items():
        expected = placement(catalog.CELLS[name].params)
        found = [group for row in rows_of(gate_list) for group, _ in row]
        assert found == [group for group, _, _ in sorted(expected, key=lambda f: (f[1], f[2]))]


def test_cascode_internal_nets_split_groups(built):
    found = {group for group, _ in read_devices(built["mirror_cascode"], "mirror_cascode")}
    assert found == {DUMMY, "iin:$1,s", "iin:$2,s", "vcas:$1,out", "vcas:$2,iin"}


def test_cascode_needs_centres_by_gate(built):
    devices = read_devices(built["mirror_cascode"], "mirror_cascode")
    assert judge(devices, rows=True, groups=4, by_gate=True).passed
    assert not judge(devices, rows=True, groups=4).passed


def test_cap_units_by_bottom_plate(units):
    found = {}
    for group, _ in units:
        found[group] = found.get(group, 0) + 1
    assert found == {**COUNTS, DUMMY: 32}


# synthetic faults on real gates

def test_shifted_unit_fails(gates):
    row = next(r for r in rows_of(gates["pair_cc"]) if any(g == "A" for g, _ in r))
    first = next(i for i, (g, _) in enumerate(row) if g == "A")
    result = judge(shifted(gates["pair_cc"], row[first:first + 2], pitch_of(row)), rows=True, equal=True)
    assert any("A centroid" in line for line in result.failures)


def test_mirror_output_unit_moved_fails(built):
    devices = read_devices(built["mirror"], "mirror")
    assert judge(devices, rows=True, groups=2, by_gate=True).passed
    row = next(r for r in rows_of(devices) if any(g == "iin:out,s" for g, _ in r))
    first = next(i for i, (g, _) in enumerate(row) if g == "iin:out,s")
    result = judge(shifted(devices, row[first:first + 2], 2 * pitch_of(row)), rows=True, groups=2, by_gate=True)
    assert any("iin:out,s centroid" in line for line in result.failures)


@pytest.mark.parametrize("shift, passes", [(0.002, True), (0.003, False), (-0.003, False)])
def test_centroid_tolerance(gates, shift, passes):
    # A moves by 2 shift and the centre of the active gates by shift, so A ends up shift off centre
    moved = [(g, (b[0] + 2 * shift, b[1], b[2] + 2 * shift, b[3])) if g == "A" else (g, b)
             for g, b in gates["pair_cc"]]
    assert judge(moved, rows=True, equal=True).passed == passes


@pytest.mark.parametrize("group", ["A", "B"])
def test_unequal_groups_fail(gates, group):
    victim = next(item for item in gates["pair_id"] if item[0] == group)
    result = judge(without(gates["pair_id"], victim), equal=True)
    assert any("gate area" in line for line in result.failures)


def test_missing_group_fails(gates):
    trimmed = [item for item in gates["pair_id"] if item[0] != "B"]
    result = judge(trimmed, groups=2)
    assert any("1 groups of devices" in line for line in result.failures)


@pytest.mark.parametrize("end, text", [(0, "starts with an active gate"), (-1, "ends with an active gate")])
def test_missing_end_dummy_fails(gates, end, text):
    victim = rows_of(gates["pair_id"])[0][end]
    assert victim[0] == DUMMY
    result = judge(without(gates["pair_id"], victim))
    assert any(text in line for line in result.failures)


@pytest.mark.parametrize("row, text", [(0, "no dummy row below"), (-1, "no dummy row above")])
def test_missing_dummy_row_fails(gates, row, text):
    trimmed = without(gates["pair_cc"], *rows_of(gates["pair_cc"])[row])
    assert judge(trimmed, rows=False).passed
    result = judge(trimmed, rows=True)
    assert any(text in line for line in result.failures)


@pytest.mark.parametrize("end", [0, -1])
def test_short_dummy_row_fails(gates, end):
    top = rows_of(gates["pair_cc"])[-1]
    result = judge(without(gates["pair_cc"], top[end]), rows=True)
    assert any("dummy row above spans" in line for line in result.failures)


def test_empty_group_fails():
    assert not judge([(DUMMY, (0, 0, 1, 1))]).passed
    assert not judge_units([(DUMMY, (0, 0, 1, 1))]).passed


# synthetic faults on real capacitor units

@pytest.mark.parametrize("group", ["c0", "c4"])
def test_cap_unit_moved_fails(units, group):
    columns = sorted({round(centre_x(box), 3) for _, box in units})
    victim = next(item for item in units if item[0] == group)
    result = judge_units(shifted(units, [victim], columns[1] - columns[0]), COUNTS)
    assert any(f"{group} centroid" in line for line in result.failures)


@pytest.mark.parametrize("group", ["c0", "c4"])
def test_cap_missing_unit_fails(units, group):
    victim = next(item for item in units if item[0] == group)
    assert judge_units(units, COUNTS).passed
    result = judge_units(without(units, victim), COUNTS)
    expected = COUNTS[group]
    assert f"{group} has {expected - 1} units, expected {expected}" in result.failures


def test_cap_extra_group_fails(units):
    victim = next(item for item in units if item[0] == DUMMY)
    renamed = [("c5", item[1]) if item is victim else item for item in units]
    assert "c5 has 1 units, expected 0" in judge_units(renamed, COUNTS).failures


@pytest.mark.parametrize("shift, passes", [(0.002, True), (0.003, False), (-0.003, False)])
def test_cap_centroid_tolerance(units, shift, passes):
    # c0 holds the centre unit alone, inside the active units, so only c0 moves
    victim = next(item for item in units if item[0] == "c0")
    assert judge_units(shifted(units, [victim], 0.0, shift), COUNTS).passed == passes


def test_cap_array_without_dummy_ring_fails(units):
    rows = rows_of(units)
    columns = rows_of(units, centre_x, centre_y)
    ring = rows[0] + rows[-1] + columns[0] + columns[-1]
    result = judge_units(without(units, *ring), COUNTS)
    assert any("no dummy" in line for line in result.failures)


@pytest.mark.parametrize("side, text", [("left", "no dummy left of"), ("right", "no dummy right of"),
                                        ("bottom", "no dummy below"), ("top", "no dummy above")])
def test_cap_missing_side_dummy_fails(units, side, text):
    rows = rows_of(units)
    columns = rows_of(units, centre_x, centre_y)
    middle_row, middle_column = rows[len(rows) // 2], columns[len(columns) // 2]
    victim = {"left": middle_row[0], "right": middle_row[-1],
              "bottom": middle_column[0], "top": middle_column[-1]}[side]
    assert victim[0] == DUMMY
    result = judge_units(without(units, victim), COUNTS)
    assert any(text in line for line in result.failures)


def test_cap_missing_corner_dummy_passes(units):
    corner = rows_of(units)[0][0]
    assert judge_units(without(units, corner), COUNTS).passed


# inputs that cannot be judged

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(ReadError):
        check(tmp_path / "absent.gds", "pair_id")
    with pytest.raises(ReadError):
        check_units(tmp_path / "absent.gds", "cap_array")
    assert main([str(tmp_path / "absent.gds"), "pair_id"]) == 2
    assert "centroid FAIL" in capsys.readouterr().out


def test_catalog_without_files_fails(tmp_path, capsys):
    assert main(["--catalog", str(tmp_path)]) == 2
    out = capsys.readouterr().out
    for name in catalog.CELLS:
        assert f"{name}: centroid FAIL: no file" in out


def test_garbled_file_fails(capsys):
    garbled = CASES / "garbled.gds"
    with pytest.raises(ReadError):
        check(garbled, "pair_id")
    with pytest.raises(ReadError):
        check_units(garbled, "cap_array")
    with pytest.raises(ReadError):
        check_cell(garbled, "guard_ring_p", catalog.CELLS["guard_ring_p"].params)
    assert main([str(garbled), "pair_id"]) == 2
    assert main([str(garbled), "cap_array", "--caps"]) == 2


def test_wrong_cell_fails(built):
    with pytest.raises(ReadError):
        check(built["pair_id"], "pair_cc")


def test_unknown_params_fail():
    with pytest.raises(CheckError, match="no centroid rule"):
        rules(object())


def write(tmp_path, name, shapes, labels=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Box(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Text(text, x, y))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_unlabelled_gate_fails(tmp_path, capsys):
    path = write(tmp_path, "lone", [("diff", (0, 0, 1000, 420)), ("poly", (400, -130, 550, 550))])
    with pytest.raises(CheckError, match="no labelled net"):
        check(path, "lone")
    assert main([str(path), "lone"]) == 1
    assert "lone: centroid FAIL" in capsys.readouterr().out


def test_cell_without_gates_fails(tmp_path):
    path = write(tmp_path, "bare", [("diff", (0, 0, 1000, 420))])
    with pytest.raises(CheckError, match="no gates"):
        check(path, "bare")
    with pytest.raises(CheckError, match="no capm"):
        check_units(path, "bare")


def test_unlabelled_plate_fails(tmp_path):
    path = write(tmp_path, "plate", [("met3", (0, 0, 3000, 3000)), ("capm", (500, 500, 2500, 2500))])
    with pytest.raises(CheckError, match="no labelled bottom plate"):
        check_units(path, "plate")


def test_ring_cell_with_gates_fails(tmp_path):
    path = write(tmp_path, "ringed", [("diff", (0, 0, 1000, 420)), ("poly", (400, -130, 550, 550))])
    with pytest.raises(CheckError, match="holds poly over diff"):
        check_cell(path, "ringed", RingParams("ptap"))
