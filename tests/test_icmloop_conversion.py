import importlib.util

import pytest

from kirlo.design import sizing as sz
from kirlo.design.modulator import worst_error

import benches

ROOT = benches.ROOT
CASE = ROOT / "tests" / "cases" / "icmloop_run.log"

spec = importlib.util.spec_from_file_location("icmloop_conversion", ROOT / "benches" / "icmloop_conversion.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def run(tmp_path, monkeypatch, capsys, text=None, corner="ss_hot"):
    (tmp_path / "run.log").write_text(CASE.read_text() if text is None else text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    assert post.main() == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_residue_error_by_hand(tmp_path, monkeypatch, capsys):
    # residue 0.1 lowers the gain by r sense / C_T (see the modulator's test); over +-0.25 pF that is
    # 0.25 pF r sense / C_T in LSB of 2 * full scale / N
    found = run(tmp_path, monkeypatch, capsys)
    sizing = sz.size()
    sense = sizing.sense * 1e12
    total = 2 * (sizing.cint + sizing.icmfb_cap + sizing.cref) * 1e12 + sense
    lsb = 2 * (2 * sizing.cref * 1e12) / sizing.sensor.cycles
    hand = 0.25 * 0.1 * sense / total / lsb
    assert found["residue_error_lsb"] == pytest.approx(hand, abs=1.0)
    assert found["ideal_error_lsb"] <= 0.5 + 1e-9
    # the constant level cancels under the swap
    assert found["level_plus_error_lsb"] <= 0.5 + 1e-9 and found["level_minus_error_lsb"] <= 0.5 + 1e-9
    assert found["conversion_error_lsb"] >= found["residue_error_lsb"] - 1


def test_worst_level_in_both_orders(tmp_path, monkeypatch, capsys):
    text = CASE.read_text()
    big, small = "level1_mv = 40.0", "level2_mv = 1.0"
    one = run(tmp_path, monkeypatch, capsys, text.replace("level1_mv = 3.0", big).replace("level2_mv = -3.0", small))
    two = run(tmp_path, monkeypatch, capsys, text.replace("level1_mv = 3.0", "level1_mv = 1.0")
              .replace("level2_mv = -3.0", "level2_mv = 40.0"))
    assert one["conversion_error_lsb"] == two["conversion_error_lsb"]
    sizing = sz.size()

    def single(level):
        return worst_error(sz.modulator_params(sizing, icmfb_residue=0.1, replica_offset=level,
                                               ota_residue=sizing.settling["ss_hot"]["residue"],
                                               icmfb_low=post.LOW, icmfb_high=post.HIGH), post.POINTS)
    # the two levels give worst errors a whole LSB apart
    assert single(40e-3) > single(1e-3) + 0.5
    assert one["conversion_error_lsb"] == pytest.approx(single(40e-3), abs=0.01)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("residue = 0.1\n", ""), "no residue"),
    (lambda text: text.replace("level2_mv = -3.0", "level2_mv = 3.O"), "not a number"),
    (lambda text: "", "no residue, level1_mv, level2_mv"),
])
def test_garbled_log_fails(tmp_path, monkeypatch, edit, message):
    (tmp_path / "run.log").write_text(edit(CASE.read_text()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit, match=message):
        post.main()


def test_missing_log_or_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit, match="no .*run.log"):
        post.main()
    (tmp_path / "run.log").write_text(CASE.read_text())
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(SystemExit, match="not in the sizing"):
        post.main()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SystemExit, match="must be set"):
        post.main()
