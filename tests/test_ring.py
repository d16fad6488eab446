import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kirlo import catalog
from kirlo.checks.ring import CONTACT_GAP, ReadError, check, main
from kirlo.layout.draw import Box, Canvas
from kirlo.layout.rings import guard, tap_ring
from kirlo.params import RingParams
from kirlo.tech import LAYERS

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# test ring: tap from 0,0 to 8,3 um inside, 0.34 um wide, so its centre line runs at -0.17
INNER = Box(0, 0, 8, 3)
WIDTH = 0.34


@pytest.fixture(scope="module")
def built(catalog_gds):
    return catalog_gds


def ring(name="ring", kind="p"):
    canvas = Canvas(name)
    canvas.rect("diff", 1, 1, 7, 2)
    tap_ring(canvas, INNER, kind, WIDTH, 0.5, well="fill")
    canvas.merge()
    return canvas


def region(canvas, layer):
    return kdb.Region(canvas.cell.shapes(canvas.layer(layer)))


def replace(canvas, layer, shapes):
    target = canvas.cell.shapes(canvas.layer(layer))
    target.clear()
    target.insert(shapes)


def slit(canvas, layer, box):
    replace(canvas, layer, region(canvas, layer) - kdb.Region(box))


def judged(canvas, folder):
    path = folder / f"{canvas.name}.gds"
    canvas.write(path)
    return check(path, canvas.name)


def failures(canvas, folder):
    result = judged(canvas, folder)
    assert not result.passed
    return "; ".join(result.failures)


# catalogued cells and good rings

@pytest.mark.parametrize("name", list(catalog.CELLS))
def test_every_catalogued_cell_passes(built, name):
    result = check(built / f"{name}.gds", name)
    assert result.passed, result.failures


def test_catalog_command_line(built):
    run = subprocess.run([sys.executable, "-m", "kirlo.checks.ring", "--catalog", str(built)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == list(catalog.CELLS)
    assert all(": ring pass (" in line for line in lines)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_single_ring_passes(tmp_path, kind):
    result = judged(ring(kind=kind), tmp_path)
    assert result.passed, result.failures
    assert result.line("ring").startswith(f"ring: ring pass ({kind} ring, 8.68 x 3.68 um, ")


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_double_ring_passes(tmp_path, polarity):
    canvas = Canvas("double")
    canvas.rect("diff", 1, 1, 7, 2)
    guard(canvas, INNER, RingParams("double"), polarity, {"inner": "b", "outer": "guard"})
    result = judged(canvas, tmp_path)
    assert result.passed, result.failures
    assert [loop.kind for loop in result.loops] == (["n", "p"] if polarity == "n" else ["p", "n"])


# breaks in the loop

@pytest.mark.parametrize("layer", ["tap", "li1", "met1", "psdm"])
def test_one_unit_gap_fails(tmp_path, layer):
    canvas = ring()
    slit(canvas, layer, kdb.Box(4000, -1000, 4001, 0))
    text = failures(canvas, tmp_path)
    if layer == "tap":
        assert "open tap piece" in text and "no closed tap ring" in text
    else:
        assert f"{layer} " in text and "4.000," in text


@pytest.mark.parametrize("top, passes", [(-340, True), (-339, False), (0, False)])
def test_nwell_notch_under_n_ring(tmp_path, top, passes):
    # the tap's outer edge is at -0.34 um, so a notch up to -0.339 reaches one database unit into it
    canvas = ring(kind="n")
    slit(canvas, "nwell", kdb.Box(4000, -1000, 4001, top))
    result = judged(canvas, tmp_path)
    assert result.passed == passes, result.failures
    if not passes:
        assert "nwell leaves the n ring tap uncovered at 4.000," in "; ".join(result.failures)


def test_n_ring_without_nwell_fails(tmp_path):
    canvas = ring(kind="n")
    replace(canvas, "nwell", kdb.Region())
    assert failures(canvas, tmp_path) == "nwell leaves the n ring tap uncovered at 4.000,-0.170"


def test_gap_in_inner_ring_fails(tmp_path):
    canvas = Canvas("double")
    guard(canvas, INNER, RingParams("double"), "n", {"inner": "b", "outer": "guard"})
    canvas.merge()
    slit(canvas, "met1", kdb.Box(4000, -1000, 4001, 0))
    assert "met1 ring open at 4.000,-0.170" in failures(canvas, tmp_path)


def test_no_ring_fails(tmp_path):
    canvas = Canvas("bare")
    canvas.rect("diff", 1, 1, 7, 2)
    assert failures(canvas, tmp_path) == "no tap"


def test_open_ring_fails(tmp_path):
    canvas = ring()
    slit(canvas, "tap", kdb.Box(-1000, 1000, 0, 2000))
    assert "open tap piece" in failures(canvas, tmp_path)


def test_stray_tap_fails(tmp_path):
    canvas = ring()
    canvas.rect("tap", 3, 2.5, 5, 2.8)
    text = failures(canvas, tmp_path)
    assert text.startswith("open tap piece (no hole), first at 4.000,2.650")


# contacts

@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_contacts_missing_on_one_side_fail(tmp_path, layer):
    canvas = ring()
    left_side = kdb.Region(kdb.Box(-1000, 500, 0, 2500))
    replace(canvas, layer, region(canvas, layer).not_inside(left_side))
    assert f"no {layer} for " in failures(canvas, tmp_path)


@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("extra, passes", [(0, True), (1, False)])
def test_contact_gap_limit(tmp_path, layer, extra, passes):
    # clear the bottom row from 1 to 4 um, then set one cut the limit (plus extra) past the last left of it
    canvas = ring()
    cuts = region(canvas, layer)
    cleared = kdb.Region(kdb.Box(1000, -1000, 4000, 0))
    cuts = cuts.not_interacting(cleared)
    left = max(cut.bbox().right for cut in cuts.each() if cut.bbox().top < 0 and cut.bbox().right < 1000)
    start = left + round(CONTACT_GAP / 0.001) + extra
    cuts.insert(kdb.Box(start, -255, start + 170, -85))
    replace(canvas, layer, cuts)
    result = judged(canvas, tmp_path)
    assert result.passed == passes, result.failures
    if not passes:
        assert result.failures == [f"no {layer} for 2.001 um of the ring between {left / 1000:.3f},-0.170 "
                                   f"and {start / 1000:.3f},-0.170 (limit 2 um)"]


# everything inside the hole

@pytest.mark.parametrize("box, where", [
    ((8.5, 1, 9, 2), "just outside"),
    ((6, 1, 9, 2), "crossing"),
    ((7.5, 1, 8, 2), "touching"),
])
def test_diff_not_inside_fails(tmp_path, box, where):
    canvas = ring()
    canvas.rect("diff", *box)
    assert "diff not inside the guard ring" in failures(canvas, tmp_path), where


def test_nwell_crossing_p_ring_fails(tmp_path):
    canvas = ring()
    canvas.rect("nwell", 2, -1, 3, 1)
    assert "nwell not inside the guard ring, first at 2.500,-0.500" in failures(canvas, tmp_path)


def test_capm_crossing_ring_fails(tmp_path):
    canvas = ring()
    canvas.rect("capm", 2, 2, 3, 4)
    assert "capm not inside the guard ring" in failures(canvas, tmp_path)


# command line

@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_command_line_names_the_failing_cell(tmp_path, capsys, order):
    ring("good").write(tmp_path / "good.gds")
    bad = ring("bad")
    slit(bad, "met1", kdb.Box(4000, -1000, 4001, 0))
    bad.write(tmp_path / "bad.gds")
    assert main([str(tmp_path), *order]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == list(order)
    assert lines[order.index("bad")].startswith("bad: ring FAIL: met1 ring open at 4.000,-0.170")
    assert lines[order.index("good")].startswith("good: ring pass (p ring")


def test_missing_gds_fails(tmp_path, capsys):
    ring("good").write(tmp_path / "good.gds")
    assert main([str(tmp_path), "absent", "good"]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("absent: ring FAIL: no file")
    assert lines[1].startswith("good: ring pass")


def test_garbled_gds_fails(capsys):
    with pytest.raises(ReadError):
        check(CASES / "garbled.gds", "garbled")
    assert main([str(CASES), "garbled"]) == 2
    assert capsys.readouterr().out.startswith("garbled: ring FAIL: cannot read")


def test_missing_cell_fails(tmp_path):
    ring("other").write(tmp_path / "ring.gds")
    with pytest.raises(ReadError):
        check(tmp_path / "ring.gds", "ring")
    assert main([str(tmp_path), "ring"]) == 2


def test_reported_size_and_contacts_by_hand(built):
    """guard_ring_p: a 4 um square inside a 0.34 um tap, contacts at a 0.5 um pitch on the centre line.

    Outer size 4 + 2 x 0.34 = 4.68 um. The centre line is 4.34 um a side; the bottom and top rows take
    floor((4.34 + 0.17 - 0.17) / 0.5) + 1 = 9 cuts each, and each side between them, from 0.36 um past
    the corner rows, floor((4.34 - 0.72 + 0.17 - 0.17) / 0.5) + 1 = 8, so 2 x 9 + 2 x 8 = 34 of each kind.
    """
    result = check(built / "guard_ring_p.gds", "guard_ring_p")
    assert result.passed, result.failures
    loop = result.loops[0]
    assert (loop.kind, round(loop.width, 3), round(loop.height, 3)) == ("p", 4.68, 4.68)
    assert (loop.licon, loop.mcon) == (34, 34)


def test_comparator_ring_is_closed(built, tmp_path):
    """The outer p ring holds every block's ring; cut across its bottom side, it fails."""
    result = check(built / "comparator.gds", "comparator")
    assert result.passed, result.failures
    kinds = [loop.kind for loop in result.loops]
    assert kinds[0] == "p" and kinds.count("p") == 6 and kinds.count("n") == 5

    layout = kdb.Layout()
    layout.read(str(built / "comparator.gds"))
    top = layout.cell("comparator")
    shapes = top.shapes(layout.layer(*LAYERS["tap"]))
    outer = kdb.Region(shapes).merged()
    box = outer.bbox()
    slot = kdb.Box(box.center().x, box.bottom - 10, box.center().x + 1, box.bottom + 400)
    shapes.clear()
    shapes.insert(outer - kdb.Region(slot))
    layout.write(str(tmp_path / "comparator.gds"))
    text = "; ".join(check(tmp_path / "comparator.gds", "comparator").failures)
    assert "open tap piece" in text


# each gate in a ring that taps its body

def gated(implant, kind):
    """The test ring of this kind around one gate under the given implant."""
    canvas = ring(kind=kind)
    canvas.rect("poly", 3.5, 0.8, 3.85, 2.2)
    canvas.rect(implant, 0.8, 0.8, 7.2, 2.2)
    return canvas


@pytest.mark.parametrize("implant, kind", [("nsdm", "p"), ("psdm", "n")])
def test_gate_in_its_body_ring_passes(tmp_path, implant, kind):
    result = judged(gated(implant, kind), tmp_path)
    assert result.passed, result.failures


@pytest.mark.parametrize("implant, kind, text", [("nsdm", "n", "n gate in a n ring"),
                                                 ("psdm", "p", "p gate in a p ring")])
def test_gate_in_the_other_ring_fails(tmp_path, implant, kind, text):
    assert failures(gated(implant, kind), tmp_path) == f"{text}, first at 3.675,1.500"


def test_gate_without_implant_fails(tmp_path):
    canvas = ring()
    canvas.rect("poly", 3.5, 0.8, 3.85, 2.2)
    assert failures(canvas, tmp_path) == "gate with no psdm or nsdm, first at 3.675,1.500"


def test_innermost_ring_decides(tmp_path):
    # an n gate in an n ring fails even inside a p ring that taps the substrate
    canvas = gated("nsdm", "n")
    tap_ring(canvas, Box(-2, -2, 10, 5), "p", WIDTH, 0.5)
    assert failures(canvas, tmp_path) == "n gate in a n ring, first at 3.675,1.500"
