from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from kirlo import catalog
from kirlo.checks.centroid import (DUMMY, CheckError, ReadError, block_cells, check, check_cell, check_units, gate_of,
                                   isolated, judge, judge_plates, judge_units, main, read_devices, read_plates,
                                   read_units, rules)
from kirlo.layout.caps import cap_array_layout
from kirlo.layout.pair import pair_layout, placement
from kirlo.params import PairParams, RingParams
from kirlo.tech import GRID, LAYERS

CASES = Path(__file__).parent / "cases"
PAIRS = sorted(name for name, entry in catalog.CELLS.items() if isinstance(entry.params, PairParams))
MATCHED = sorted(name for name, entry in catalog.CELLS.items() if rules(entry.params) is not None)
RINGS = sorted(name for name, entry in catalog.CELLS.items() if rules(entry.params) is None)
ROWED = sorted(name for name in MATCHED if rules(catalog.CELLS[name].params)[1].get("rows"))
CAPS = catalog.CELLS["cap_array"].params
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


def narrowed(items, victim, step):
    """The items with the victim's left edge moved right by step."""
    return [(item[0], (item[1][0] + step, *item[1][1:])) if item is victim else item for item in items]


def in_dbu(box):
    return kdb.Box(*(round(value / 0.001) for value in box))


def edited(source, name, folder, layer, change):
    """Copy of a built cell with one layer's merged shapes passed through change."""
    layout = kdb.Layout()
    layout.read(str(source))
    shapes = layout.cell(name).shapes(layout.layer(*LAYERS[layer]))
    region = change(kdb.Region(shapes).merged())
    shapes.clear()
    shapes.insert(region)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def cap_failures(path, params=CAPS):
    return "; ".join(check_cell(path, "cap_array", params).failures)


def gap_line(box):
    return f"dummy row at y {centre_y(box):.4f} has no finger at x {centre_x(box):.4f}"


def place(box):
    return f"{centre_x(box):.4f},{centre_y(box):.4f}"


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


def test_pass_line_names_the_drawn_properties(folder, capsys):
    assert main(["--catalog", str(folder)]) == 0
    out = capsys.readouterr().out
    assert ("cap_array: centroid pass (5 groups of 31 units on centre 46.4050,46.6450; 32 dummies; "
            "63 capm of 47.8864 um2; plane under c0 c1 c2 c3 c4; met5 over 31 units)") in out
    for name in ROWED:
        line = next(line for line in out.splitlines() if line.startswith(f"{name}: "))
        assert line.startswith(f"{name}: centroid pass (") and line.endswith("; 2 dummy rows without gaps)")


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


# the OTA's matched subcells, each with its own parameters and the OTA's nets

OTA_GROUPS = {"ref": 4, "tail": 2, "chin": 4, "pair": 2, "sink": 2, "chfold": 4, "chload": 4, "load": 2,
              "second": 2, "sload": 2, "icms": 2, "fold": 2, "cc": 2}


def block_failures(path, cell):
    return "; ".join(check_cell(path, cell, catalog.CELLS[cell].params).line(cell).split(": ", 2)[2:])


def test_ota_subcells_judged(built):
    result = check_cell(built["ota"], "ota", catalog.CELLS["ota"].params)
    assert result.passed, result.line("ota")
    assert {name: len(part.centroids) for name, part in result.parts} == \
        {f"ota_{key}": count for key, count in OTA_GROUPS.items()}
    groups = {name: set(part.centroids) for name, part in result.parts}
    assert groups["ota_pair"] == {"gp:pp,tail", "gn:pn,tail"}
    assert groups["ota_cc"] == {"outp", "outn"}


# the comparator's latch pairs and input pair, with the comparator's nets

def test_comparator_subcells_judged(built):
    result = check_cell(built["comparator"], "comparator", catalog.CELLS["comparator"].params)
    assert result.passed, result.line("comparator")
    groups = {name: set(part.centroids) for name, part in result.parts}
    assert groups == {"comparator_pair": {"inp:dp,tail", "inn:dn,tail"},
                      "comparator_ncross": {"on:dp,op", "op:dn,on"},
                      "comparator_pcross": {"on:op,vdda", "op:on,vdda"}}
    # the NMOS latch pair is common centroid, with its dummy rows
    ncross = dict(result.parts)["comparator_ncross"]
    assert ncross.notes == ["2 dummy rows without gaps"]


# a block without one of its matched subcells, and a subcell's row that starts on an active gate
@pytest.mark.parametrize("cell, victim", [("ota", "ota_second"), ("comparator", "comparator_ncross")])
def test_block_without_a_subcell_fails(built, tmp_path, cell, victim):
    layout = kdb.Layout()
    layout.read(str(built[cell]))
    index = layout.cell(victim).cell_index()
    for instance in list(layout.cell(cell).each_inst()):
        if instance.cell_index == index:
            instance.delete()
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    assert block_failures(path, cell) == f"no instance of {victim}"


# the first finger of an active row loses its poly over the diffusion, which leaves the row starting on an
# active gate; both of that dummy's columns are on vss, so nothing else changes
@pytest.mark.parametrize("cell, victim", [("ota", "ota_sink"), ("comparator", "comparator_pair")])
def test_block_end_dummy_cut_fails(built, tmp_path, cell, victim):
    layout = kdb.Layout()
    layout.read(str(built[cell]))
    instance = next(i for i in layout.cell(cell).each_inst() if i.cell.name == victim)
    devices = read_devices(isolated(layout, layout.cell(cell), instance), victim, dummy="vss")
    row = next(r for r in rows_of(devices) if any(group != DUMMY for group, _ in r))
    assert row[0][0] == DUMMY and row[1][0] != DUMMY
    shapes = layout.cell(victim).shapes(layout.layer(*LAYERS["poly"]))
    poly = kdb.Region(shapes) - kdb.Region(in_dbu(row[0][1]))
    shapes.clear()
    shapes.insert(poly)
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    assert block_failures(path, cell) == f"{victim}: row at y {centre_y(row[0][1]):.4f} starts with an active gate"


def test_block_without_known_subcells_fails():
    with pytest.raises(CheckError, match="no matched subcells known for PairParams"):
        block_cells("pair_id", catalog.CELLS["pair_id"].params)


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
    # A moves by 2 shift and the centre of the active gates by shift, so A ends up shift off centre.
    # A's fingers also leave the places of the dummy rows' fingers, which the gap check reports apart.
    moved = [(g, (b[0] + 2 * shift, b[1], b[2] + 2 * shift, b[3])) if g == "A" else (g, b)
             for g, b in gates["pair_cc"]]
    result = judge(moved, rows=True, equal=True)
    off = [line for line in result.failures if "centroid" in line]
    assert (not off) == passes, result.failures


@pytest.mark.parametrize("group", ["A", "B"])
def test_unequal_groups_fail(gates, group):
    victim = next(item for item in gates["pair_id"] if item[0] == group)
    result = judge(without(gates["pair_id"], victim), equal=True)
    assert any("gate area" in line for line in result.failures)


@pytest.mark.parametrize("group", ["A", "B"])
@pytest.mark.parametrize("step, passes", [(0.0, True), (GRID, False), (-GRID, False)])
def test_gate_area_off_by_one_grid_step(gates, group, step, passes):
    # a finger of pair_id is 2 x 0.5 um, so one grid step in length is 0.25 % of a group's gate area
    victim = next(item for item in gates["pair_id"] if item[0] == group)
    result = judge(narrowed(gates["pair_id"], victim, step), equal=True)
    assert any("gate area" in line for line in result.failures) != passes, result.failures


def test_extra_group_fails(gates):
    unit = rows_of(gates["pair_id"])[0][-3:-1]
    assert [group for group, _ in unit] == ["A", "A"]
    assert judge(gates["pair_id"], groups=2).passed
    renamed = [("C", item[1]) if any(item is member for member in unit) else item for item in gates["pair_id"]]
    result = judge(renamed, groups=2)
    assert any(line.startswith("3 groups of devices (A; B; C), expected 2") for line in result.failures)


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


@pytest.fixture(scope="module")
def deep(tmp_path_factory):
    """Gates of pair_cc drawn with two dummy fingers at each row end and two dummy rows below and above."""
    params = replace(catalog.CELLS["pair_cc"].params, dummies=2)
    path = tmp_path_factory.mktemp("deep") / "pair_deep.gds"
    canvas, _ = pair_layout("pair_deep", params)
    canvas.write(path)
    return [(LETTERS.get(gate_of(group), group), box) for group, box in read_devices(path, "pair_deep")]


def test_two_dummy_rows_pass(deep):
    rows = rows_of(deep)
    assert len(rows) == 6 and all(group == DUMMY for row in rows[:2] + rows[-2:] for group, _ in row)
    result = judge(deep, rows=True, equal=True, groups=2)
    assert result.passed, result.failures
    assert result.notes == ["4 dummy rows without gaps"]


@pytest.mark.parametrize("row, side", [(1, "below"), (-2, "above")])
@pytest.mark.parametrize("end", [0, -1])
def test_short_dummy_row_next_to_active_rows_fails(deep, row, side, end):
    victim = rows_of(deep)[row][end]
    result = judge(without(deep, victim), rows=True)
    assert any(line.startswith(f"dummy row {side} spans") for line in result.failures), result.failures


@pytest.mark.parametrize("row", [0, 1, -2, -1])
def test_gap_in_any_dummy_row_fails(deep, row):
    line = rows_of(deep)[row]
    victim = line[len(line) // 2]
    assert judge(without(deep, victim), rows=True).failures == [gap_line(victim[1])]


@pytest.mark.parametrize("name", ROWED)
@pytest.mark.parametrize("row", [0, -1])
def test_gap_in_catalogued_dummy_row_fails(built, name, row):
    devices = read_devices(built[name], name)
    line = rows_of(devices)[row]
    assert all(group == DUMMY for group, _ in line)
    victim = line[len(line) // 2]
    result = judge(without(devices, victim), **rules(catalog.CELLS[name].params)[1])
    assert result.failures == [gap_line(victim[1])]


@pytest.mark.parametrize("shift, passes", [(0.0025, True), (0.003, False), (-0.003, False)])
def test_dummy_finger_place_tolerance(gates, shift, passes):
    line = rows_of(gates["pair_cc"])[0]
    victim = line[len(line) // 2]
    result = judge(shifted(gates["pair_cc"], [victim], shift), rows=True, equal=True, groups=2)
    assert result.passed == passes, result.failures


def test_dummy_finger_left_out_of_chopper_nvt_fails(built, tmp_path):
    # the poly of one middle finger of the bottom dummy row is cut away over its diffusion
    params = catalog.CELLS["chopper_nvt"].params
    line = rows_of(read_devices(built["chopper_nvt"], "chopper_nvt"))[0]
    victim = line[len(line) // 2][1]
    path = edited(built["chopper_nvt"], "chopper_nvt", tmp_path, "poly",
                  lambda poly: poly - kdb.Region(in_dbu(victim)))
    assert check_cell(path, "chopper_nvt", params).failures == [gap_line(victim)]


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


# drawn units of the capacitor array

@pytest.fixture(scope="module")
def plates(built):
    return read_plates(built["cap_array"], "cap_array")


def first_unit(plates, group):
    return next(plate for plate in plates if plate.group == group)


def bottom_plate(path, plate):
    """Box of the met3 bottom plate under a unit's capm, its tab included, in database units."""
    layout = kdb.Layout()
    layout.read(str(path))
    metal3 = kdb.Region(layout.top_cell().shapes(layout.layer(*LAYERS["met3"]))).merged()
    return metal3.interacting(kdb.Region(in_dbu(plate.box))).bbox()


@pytest.fixture(scope="module")
def unflagged(tmp_path_factory):
    """cap_array drawn again with no plane under c1."""
    params = replace(CAPS, plane=(True, False, True, True, True))
    path = tmp_path_factory.mktemp("unflagged") / "cap_array.gds"
    canvas, _ = cap_array_layout("cap_array", params)
    canvas.write(path)
    return path, params


def test_plates_as_drawn(plates):
    assert len(plates) == 63
    assert {round(plate.area, 6) for plate in plates} == {47.8864}
    assert all(plate.bare == 0 for plate in plates)
    assert all(plate.open == 0 for plate in plates if plate.group != DUMMY)


@pytest.mark.parametrize("group", ["c4", DUMMY])
@pytest.mark.parametrize("side", [0, 2])
def test_unit_one_grid_step_small_fails(built, plates, tmp_path, group, side):
    victim = first_unit(plates, group)
    box = list(victim.box)
    box[side] += GRID if side == 0 else -GRID
    path = edited(built["cap_array"], "cap_array", tmp_path, "capm",
                  lambda capm: capm - kdb.Region(in_dbu(victim.box)) + kdb.Region(in_dbu(box)))
    assert f"capm area from 47.851800 um2 at {place(box)} to 47.886400 um2" in cap_failures(path)


def test_unit_notched_by_one_unit_fails(built, plates, tmp_path):
    # the least change that can be drawn: one database unit square off a corner
    capm = in_dbu(first_unit(plates, "c0").box)
    corner = kdb.Box(capm.left, capm.bottom, capm.left + 1, capm.bottom + 1)
    path = edited(built["cap_array"], "cap_array", tmp_path, "capm", lambda capm: capm - kdb.Region(corner))
    assert "capm area from 47.886399 um2 at" in cap_failures(path)


def test_unit_shrunk_on_every_side_fails(built, plates, tmp_path):
    victim = first_unit(plates, "c4")
    smaller = in_dbu(victim.box).enlarged(-200, -200)
    path = edited(built["cap_array"], "cap_array", tmp_path, "capm",
                  lambda capm: capm - kdb.Region(in_dbu(victim.box)) + kdb.Region(smaller))
    assert "capm area from 42.510400 um2" in cap_failures(path)


@pytest.mark.parametrize("index", [0, -1])
@pytest.mark.parametrize("change", [-1e-6, 1e-6])
def test_unequal_unit_in_either_place_fails(plates, index, change):
    victim = plates[index]
    changed = [replace(plate, area=plate.area + change) if plate is victim else plate for plate in plates]
    (line,) = judge_plates(changed).failures
    if change < 0:
        assert line.startswith(f"capm area from 47.886399 um2 at {place(victim.box)} to 47.886400 um2 at ")
    else:
        assert line.startswith("capm area from 47.886400 um2 at ")
        assert line.endswith(f"to 47.886401 um2 at {place(victim.box)}")


@pytest.mark.parametrize("reach, passes", [(0, True), (1, False)])
def test_plane_cut_at_a_bottom_plate(built, plates, tmp_path, reach, passes):
    # a slot in the plane along the left edge of a c4 bottom plate, ending at the edge or one unit under it
    victim = first_unit(plates, "c4")
    plate = bottom_plate(built["cap_array"], victim)
    slot = kdb.Box(plate.left - 300, plate.bottom, plate.left + reach, plate.top)
    path = edited(built["cap_array"], "cap_array", tmp_path, "met1", lambda metal: metal - kdb.Region(slot))
    text = cap_failures(path)
    assert (text == "") == passes, text
    if not passes:
        assert text == f"c4 bottom plate off the grounded met1 plane, first at {place(victim.box)}"


def test_plane_removed_under_one_unit_fails(built, plates, tmp_path):
    victim = first_unit(plates, "c2")
    hole = bottom_plate(built["cap_array"], victim).enlarged(300, 300)
    path = edited(built["cap_array"], "cap_array", tmp_path, "met1", lambda metal: metal - kdb.Region(hole))
    assert cap_failures(path) == f"c2 bottom plate off the grounded met1 plane, first at {place(victim.box)}"


def test_floating_plane_under_one_unit_fails(built, plates, tmp_path):
    # a moat around the bottom plate leaves the met1 under it whole but cut off from the ground
    victim = first_unit(plates, "c0")
    plate = bottom_plate(built["cap_array"], victim)
    moat = kdb.Region(plate.enlarged(600, 600)) - kdb.Region(plate.enlarged(300, 300))
    path = edited(built["cap_array"], "cap_array", tmp_path, "met1", lambda metal: metal - moat)
    assert cap_failures(path) == f"c0 bottom plate off the grounded met1 plane, first at {place(victim.box)}"


def test_plane_removed_under_every_active_unit_fails(built, plates, tmp_path):
    holes = kdb.Region([bottom_plate(built["cap_array"], plate).enlarged(300, 300)
                        for plate in plates if plate.group != DUMMY])
    path = edited(built["cap_array"], "cap_array", tmp_path, "met1", lambda metal: metal - holes)
    text = cap_failures(path)
    for group, count in COUNTS.items():
        many = f"{count} x " if count > 1 else ""
        assert f"{many}{group} bottom plate off the grounded met1 plane" in text


def test_no_met1_fails(built, tmp_path):
    # without met1 the dummies' bottom plates reach no labelled net, so the array cannot be judged
    path = edited(built["cap_array"], "cap_array", tmp_path, "met1", lambda metal: metal & kdb.Region())
    with pytest.raises(CheckError, match="32 units on no labelled bottom plate"):
        check_cell(path, "cap_array", CAPS)


def test_group_without_plane_passes(unflagged):
    path, params = unflagged
    result = check_cell(path, "cap_array", params)
    assert result.passed, result.failures
    assert "plane under c0 c2 c3 c4" in result.notes


@pytest.mark.parametrize("drawn", ["unflagged", "catalogued"])
def test_plane_against_the_other_flags_fails(built, unflagged, drawn):
    if drawn == "unflagged":
        path, params, expected = unflagged[0], CAPS, "c1 bottom plate off the grounded met1 plane"
    else:
        path, params, expected = built["cap_array"], unflagged[1], "met1 under a c1 bottom plate, which has no plane"
    assert cap_failures(path, params).startswith(f"2 x {expected}, first at ")


@pytest.mark.parametrize("reach, passes", [(0, True), (1, False)])
def test_met1_drawn_under_an_unflagged_unit(unflagged, tmp_path, reach, passes):
    path, params = unflagged
    victim = first_unit(read_plates(path, "cap_array"), "c1")
    plate = bottom_plate(path, victim)
    patch = kdb.Box(plate.left - 200, plate.bottom, plate.left + reach, plate.top)
    copy = edited(path, "cap_array", tmp_path, "met1", lambda metal: metal + kdb.Region(patch))
    text = cap_failures(copy, params)
    assert (text == "") == passes, text
    if not passes:
        assert text == f"met1 under a c1 bottom plate, which has no plane, first at {place(victim.box)}"


def test_group_without_plane_flag_fails(plates):
    planes = {f"c{k}": True for k in range(4)}
    assert "no plane flag for c4" in judge_plates(plates, planes).failures


@pytest.mark.parametrize("reach, passes", [(0, True), (1, False)])
def test_shield_cut_at_a_unit(built, plates, tmp_path, reach, passes):
    # a slot in met5 along the left edge of a c4 unit, ending at the capm edge or one unit over it
    victim = first_unit(plates, "c4")
    capm = in_dbu(victim.box)
    slot = kdb.Box(capm.left - 1000, capm.bottom - 500, capm.left + reach, capm.top + 500)
    path = edited(built["cap_array"], "cap_array", tmp_path, "met5", lambda metal: metal - kdb.Region(slot))
    text = cap_failures(path)
    assert (text == "") == passes, text
    if not passes:
        assert text == f"active capm not under met5, first at {place(victim.box)}"


def test_shield_opened_over_a_dummy_passes(built, plates, tmp_path):
    victim = first_unit(plates, DUMMY)
    path = edited(built["cap_array"], "cap_array", tmp_path, "met5",
                  lambda metal: metal - kdb.Region(in_dbu(victim.box)))
    assert cap_failures(path) == ""


def test_no_shield_fails(built, tmp_path):
    path = edited(built["cap_array"], "cap_array", tmp_path, "met5", lambda metal: metal & kdb.Region())
    path = edited(path, "cap_array", tmp_path, "via4", lambda cuts: cuts & kdb.Region())
    assert cap_failures(path).startswith("31 x active capm not under met5, first at ")


def test_empty_plate_list_fails():
    assert judge_plates([]).failures == ["no units"]


@pytest.mark.parametrize("name", ["cap_array", "chopper_nvt", "ota", "comparator"])
def test_unreadable_array_fails(tmp_path, name):
    for path in (tmp_path / "absent.gds", CASES / "garbled.gds"):
        with pytest.raises(ReadError):
            check_cell(path, name, catalog.CELLS[name].params)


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
