import pytest

from kirlo.patterns import MOST_UNITS, device_rows, folds, mirror_rows, pair_rows


def centre_of(rows, letter):
    places = [(r, c) for r, row in enumerate(rows) for c, value in enumerate(row) if value == letter]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


@pytest.mark.parametrize("units, count", [(MOST_UNITS, 1), (MOST_UNITS + 2, 2), (32, 2), (4, 1)])
def test_folds(units, count):
    assert folds(units) == count


@pytest.mark.parametrize("units", [4, 18, 32, 36])
def test_folded_pair_shares_its_centroid(units):
    rows = pair_rows("cc", units)
    assert len(rows) == 2 * folds(units)
    assert all(len(row) == len(rows[0]) <= MOST_UNITS for row in rows)
    assert "".join(rows).count("A") == "".join(rows).count("B") == units
    assert centre_of(rows, "A") == pytest.approx(centre_of(rows, "B"))


def test_long_interdigitated_mirror_splits_in_two_rows():
    assert mirror_rows("id", 4, 16) == ["BBABBBBABB"] * 2
    assert mirror_rows("id", 2, 16) == ["BBBBABBBBBBBBABBBB"]


@pytest.mark.parametrize("fingers, most, sizes", [(1, 10, [1]), (8, 10, [8]), (24, 10, [8, 8, 8]),
                                                  (21, 10, [8, 6, 7]), (64, 10, [10, 10, 10, 10, 8, 8, 8])])
def test_device_rows(fingers, most, sizes):
    rows = device_rows(fingers, "g", "d", "s", "b", most=most)
    assert [gates.count("g") for gates, _ in rows] == sizes
    for gates, columns in rows:
        assert gates[0] == gates[-1] == "b"
        assert columns[0] == columns[1] == "s"
        assert columns[-1] == columns[-2]


def test_device_rows_refuse_an_empty_device():
    with pytest.raises(ValueError):
        device_rows(0, "g", "d", "s", "b")
