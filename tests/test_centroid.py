from pathlib import Path

import klayout.db as kdb
import pytest

from kirlo import catalog
from kirlo.checks.centroid import CheckError, ReadError, check, judge, main, read_gates
from kirlo.layout.pair import placement
from kirlo.params import PairParams
from kirlo.tech import LAYERS

CASES = Path(__file__).parent / "cases"
PAIRS = sorted(name for name, entry in catalog.CELLS.items() if isinstance(entry.params, PairParams))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name in PAIRS:
        canvas, _ = catalog.layout(name)
        paths[name] = folder / f"{name}.gds"
        canvas.write(paths[name])
    return paths


@pytest.fixture(scope="module")
def gates(built):
    return {name: read_gates(path, name) for name, path in built.items()}


def centre_x(box):
    return (box[0] + box[2]) / 2


def centre_y(box):
    return (box[1] + box[3]) / 2


def rows_of(gate_list):
    table = {}
    for item in gate_list:
        table.setdefault(round(centre_y(item[1]), 3), []).append(item)
    return [sorted(table[y], key=lambda item: centre_x(item[1])) for y in sorted(table)]


def without(gate_list, victim):
    return [item for item in gate_list if item is not victim]


# catalogued cells

def test_pair_cc_passes(built, capsys):
    result = check(built["pair_cc"], "pair_cc", rows=True)
    assert result.passed, result.failures
    assert main([str(built["pair_cc"]), "pair_cc", "--rows"]) == 0
    assert "pair_cc: centroid pass" in capsys.readouterr().out


def test_pair_id_passes(built):
    result = check(built["pair_id"], "pair_id", rows=False)
    assert result.passed, result.failures


@pytest.mark.parametrize("name", PAIRS)
def test_every_catalogued_pair_passes(built, name):
    rows = catalog.CELLS[name].params.pattern == "cc"
    result = check(built[name], name, rows=rows)
    assert result.passed, result.failures


def test_gates_match_placement(gates):
    for name, gate_list in gates.items():
        expected = placement(catalog.CELLS[name].params)
        found = [group for row in rows_of(gate_list) for group, _ in row]
        assert found == [group for group, _, _ in sorted(expected, key=lambda f: (f[1], f[2]))]


# synthetic faults on real gates

def test_shifted_unit_fails(gates):
    row = next(r for r in rows_of(gates["pair_cc"]) if any(g == "A" for g, _ in r))
    pitch = centre_x(row[1][1]) - centre_x(row[0][1])
    first = next(i for i, (g, _) in enumerate(row) if g == "A")
    unit = {id(row[first][1]), id(row[first + 1][1])}
    moved = [(g, (b[0] + pitch, b[1], b[2] + pitch, b[3])) if id(b) in unit else (g, b)
             for g, b in gates["pair_cc"]]
    result = judge(moved, rows=True)
    assert not result.passed
    assert any("A centroid" in line for line in result.failures)


@pytest.mark.parametrize("shift, passes", [(0.002, True), (0.003, False), (-0.003, False)])
def test_centroid_tolerance(gates, shift, passes):
    # A moves by 2 shift and the centre of the active gates by shift, so A ends up shift off centre
    moved = [(g, (b[0] + 2 * shift, b[1], b[2] + 2 * shift, b[3])) if g == "A" else (g, b)
             for g, b in gates["pair_cc"]]
    assert judge(moved, rows=True).passed == passes


@pytest.mark.parametrize("group", ["A", "B"])
def test_unequal_groups_fail(gates, group):
    victim = next(item for item in gates["pair_id"] if item[0] == group)
    result = judge(without(gates["pair_id"], victim))
    assert any("gate area" in line for line in result.failures)


def test_missing_end_dummy_fails(gates):
    end = rows_of(gates["pair_id"])[0][-1]
    assert end[0] == "D"
    result = judge(without(gates["pair_id"], end))
    assert any("ends with an active gate" in line for line in result.failures)


def test_missing_dummy_row_fails(gates):
    top = rows_of(gates["pair_cc"])[-1]
    trimmed = [item for item in gates["pair_cc"] if all(item is not t for t in top)]
    assert judge(trimmed, rows=False).passed
    result = judge(trimmed, rows=True)
    assert any("no dummy row above" in line for line in result.failures)


def test_empty_group_fails():
    assert not judge([("D", (0, 0, 1, 1))]).passed


# inputs that cannot be judged

def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(ReadError):
        check(tmp_path / "absent.gds", "pair_id")
    assert main([str(tmp_path / "absent.gds"), "pair_id"]) == 2
    assert "centroid FAIL" in capsys.readouterr().out


def test_garbled_file_fails():
    with pytest.raises(ReadError):
        check(CASES / "centroid_garbled.gds", "pair_id")
    assert main([str(CASES / "centroid_garbled.gds"), "pair_id"]) == 2


def test_wrong_cell_fails(built):
    with pytest.raises(ReadError):
        check(built["pair_id"], "pair_cc")


def test_unlabelled_gate_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lone")
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(kdb.Box(0, 0, 1000, 420))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(kdb.Box(400, -130, 550, 550))
    path = tmp_path / "lone.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no labelled net"):
        check(path, "lone")
    assert main([str(path), "lone"]) == 1
    assert "lone: centroid FAIL" in capsys.readouterr().out


def test_cell_without_gates_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(kdb.Box(0, 0, 1000, 420))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no gates"):
        check(path, "bare")
