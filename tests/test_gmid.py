import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kirlo.design import gmid
from kirlo.design.gmid import GmidError, lookup

ROOT = gmid.kit.ROOT
NMOS = "nfet_01v8_lvt"
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19   # kT/q at 27 C


def altered(tmp_path, device, quantity, factor):
    """A copy of the committed tables with one entry of the checked row scaled by factor."""
    for path in gmid.TABLES.glob("*.txt"):
        shutil.copy(path, tmp_path / path.name)
    row = gmid.check_point(device)
    key = (gmid.CHECK_CORNER, f"{gmid.CHECK_LENGTHS[device]:g}", f"{row['vgs']:.3f}")
    path = tmp_path / f"{device}.txt"
    lines = path.read_text().splitlines()
    hits = [k for k, line in enumerate(lines) if tuple(line.split()[:3]) == key]
    assert len(hits) == 1
    fields = lines[hits[0]].split()
    column = gmid.COLUMNS.index(quantity)
    fields[column] = repr(float(fields[column]) * factor)
    lines[hits[0]] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return tmp_path


def garble(tmp_path, edit):
    path = tmp_path / f"{NMOS}.txt"
    lines = (gmid.TABLES / f"{NMOS}.txt").read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return tmp_path


def first_row(lines):
    return next(k for k, line in enumerate(lines) if line and not line.startswith("#")) + 1


# re-simulation check

def test_check_passes_for_committed_tables():
    result = subprocess.run([sys.executable, "-m", "kirlo.design.gmid", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(gmid.LENGTHS)
    assert all(line.endswith(": pass") for line in lines)


def test_entry_off_by_two_percent_fails(tmp_path):
    folder = altered(tmp_path, "pfet_01v8_lvt", "id_w", 1.02)
    failures = {device: failures for device, _, failures in gmid.check(folder)}
    assert failures[NMOS] == [] and failures["nfet_03v3_nvt"] == []
    assert len(failures["pfet_01v8_lvt"]) == 1 and failures["pfet_01v8_lvt"][0].startswith("id_w ")
    assert gmid.main(["--check", "--tables", str(folder)]) == 1


@pytest.mark.parametrize("quantity", ["id_w", "gm_id", "gds_id", "gm_gds", "vdsat", "vth", "gds_id_450"])
def test_tolerance_edges(tmp_path, quantity):
    for name, factor, count in (("inside", 1.009, 0), ("past", 1.011, 1), ("low_inside", 0.991, 0),
                                ("low_past", 0.989, 1)):
        folder = tmp_path / name
        folder.mkdir()
        altered(folder, NMOS, quantity, factor)
        assert len(gmid.compare((NMOS, folder))[2]) == count


def test_simulate_point_matches_table_row():
    curve = gmid.load(NMOS).curves[("ss_hot", 2.0)]
    index = len(curve["vgs"]) // 2
    fresh = gmid.simulate_point(NMOS, "ss_hot", 2.0, float(curve["vgs"][index]))
    for name in gmid.QUANTITIES:
        assert fresh[name] == pytest.approx(curve[name][index], rel=1e-3)


# lookup

def test_table_point_returned_exactly():
    curve = gmid.load(NMOS).curves[("tt", 1.0)]
    index = len(curve["vgs"]) // 2
    for by in gmid.ABSCISSAS:
        for quantity in gmid.QUANTITIES:
            assert lookup(NMOS, "tt", 1, quantity, at=curve[by][index], by=by) == curve[quantity][index]


@pytest.mark.parametrize("quantity, by", [("id_w", "vgs"), ("gm_id", "id_w"), ("vgs", "gm_id"), ("gds_id", "id_w")])
def test_interpolation_between_neighbours(quantity, by):
    curve = gmid.load("pfet_01v8_lvt").curves[("ff_cold", 0.5)]
    for index in range(int(np.argmax(curve["gm_id"])), len(curve["vgs"]) - 1):
        left, right = curve[by][index], curve[by][index + 1]
        middle = math.sqrt(left * right) if by == "id_w" else (left + right) / 2
        value = lookup("pfet_01v8_lvt", "ff_cold", 0.5, quantity, at=middle, by=by)
        ends = curve[quantity][index], curve[quantity][index + 1]
        assert min(ends) <= value <= max(ends)


def test_unknown_names():
    with pytest.raises(GmidError, match="unknown device 'nfet_nokit'"):
        lookup("nfet_nokit", "tt", 1, "gm_id", at=1e-7)
    with pytest.raises(GmidError, match="unknown device 'nfet_nokit'"):
        gmid.simulate_point("nfet_nokit", "tt", 1, 0.5)
    with pytest.raises(GmidError, match="unknown corner 'tt_warm'"):
        lookup(NMOS, "tt_warm", 1, "gm_id", at=1e-7)
    with pytest.raises(GmidError, match="unknown corner 'sf'"):
        gmid.simulate_point(NMOS, "sf", 1, 0.5)
    with pytest.raises(GmidError, match="L = 0.75 um"):
        lookup(NMOS, "tt", 0.75, "gm_id", at=1e-7)
    with pytest.raises(GmidError, match="L = 1 um"):
        lookup("nfet_03v3_nvt", "tt", 1, "gm_id", at=1e-6)
    with pytest.raises(GmidError, match="unknown quantity 'ft'"):
        lookup(NMOS, "tt", 1, "ft", at=1e-7)
    with pytest.raises(GmidError, match="cannot look up by 'vdsat'"):
        lookup(NMOS, "tt", 1, "gm_id", at=0.1, by="vdsat")


@pytest.mark.parametrize("by", gmid.ABSCISSAS)
def test_range_ends(by):
    curve = gmid.branch(gmid.load(NMOS).curves[("tt_hot", 4.0)], by)
    low, high = min(curve[by][0], curve[by][-1]), max(curve[by][0], curve[by][-1])
    lookup(NMOS, "tt_hot", 4, "vgs", at=low, by=by)
    lookup(NMOS, "tt_hot", 4, "vgs", at=high, by=by)
    with pytest.raises(GmidError, match="outside the nfet_01v8_lvt table"):
        lookup(NMOS, "tt_hot", 4, "vgs", at=low * 0.999, by=by)
    with pytest.raises(GmidError, match="outside the nfet_01v8_lvt table"):
        lookup(NMOS, "tt_hot", 4, "vgs", at=high * 1.001, by=by)


# table files

def test_missing_table(tmp_path):
    with pytest.raises(GmidError, match="no gm/Id table for nfet_01v8_lvt"):
        lookup(NMOS, "tt", 1, "gm_id", at=1e-7, folder=tmp_path)
    assert gmid.main(["--check", "--tables", str(tmp_path)]) == 1


def test_wrong_device_in_file(tmp_path):
    shutil.copy(gmid.TABLES / "pfet_01v8_lvt.txt", tmp_path / f"{NMOS}.txt")
    with pytest.raises(GmidError, match="not a table of nfet_01v8_lvt"):
        gmid.load(NMOS, tmp_path)


def _short_row(lines):
    start = first_row(lines)
    return lines[:start] + [" ".join(lines[start].split()[:-1])] + lines[start + 1:]


def _text_field(lines):
    start = first_row(lines)
    fields = lines[start].split()
    fields[4] = "abc"
    return lines[:start] + [" ".join(fields)] + lines[start + 1:]


def _negative_wide_gds(lines):
    start = first_row(lines)
    fields = lines[start].split()
    fields[-1] = "-" + fields[-1]
    return lines[:start] + [" ".join(fields)] + lines[start + 1:]


def _no_curve(lines):
    return [line for line in lines if not line.startswith("ff_hot 2 ")]


def _reversed_rows(lines):
    start = first_row(lines)
    return lines[:start] + [lines[start + 1], lines[start]] + lines[start + 2:]


def _odd_corner(lines):
    start = first_row(lines)
    return lines[:start] + [lines[start].replace("tt ", "fs ", 1)] + lines[start + 1:]


def _odd_length(lines):
    start = first_row(lines)
    return lines[:start] + [lines[start].replace("tt 0.35 ", "tt 0.3 ", 1)] + lines[start + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "not a generated gm/Id table"),
    (lambda lines: [line.replace("gm_gds ", "gm_over_gds ") for line in lines], "columns are"),
    (_short_row, "9 fields, not 10"),
    (_text_field, "not a number"),
    (_negative_wide_gds, "gds_id_450 must be positive"),
    (_no_curve, "no curve for ff_hot L = 2"),
    (_reversed_rows, "does not rise"),
    (_odd_corner, "unknown corner 'fs'"),
    (_odd_length, "no nfet_01v8_lvt table at L = 0.3 um"),
    (lambda lines: lines[:first_row(lines) - 1], "no column line"),
])
def test_garbled_table(tmp_path, edit, message):
    folder = garble(tmp_path, edit)
    with pytest.raises(GmidError, match=message):
        gmid.load(NMOS, folder)
    with pytest.raises(GmidError, match=message):
        lookup(NMOS, "tt", 1, "gm_id", at=1e-7, folder=folder)


# hand calculation

@pytest.mark.parametrize("length", gmid.LENGTHS[NMOS])
def test_weak_inversion_slope(length):
    curve = gmid.load(NMOS).curves[("tt", length)]
    assert curve["id_w"][0] < 1e-8
    assert 1 / (1.6 * THERMAL) < curve["gm_id"][0] < 1 / (1.2 * THERMAL)


@pytest.mark.parametrize("length", gmid.LENGTHS[NMOS])
def test_strong_inversion_square_law(length):
    curve = gmid.load(NMOS).curves[("tt", length)]
    overdrive = curve["vgs"] - curve["vth"]
    index = int(np.argmin(np.abs(overdrive - 0.25)))
    assert curve["gm_id"][index] == pytest.approx(2 / overdrive[index], rel=0.3)
