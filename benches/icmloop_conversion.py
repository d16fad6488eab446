"""icmloop post: the behavioural conversion at N with this corner's ICMFB residue and regulated level.

Reads residue, level1_mv and level2_mv from the bench's run.log in $SIGNOFF_DIR, and prints the worst
conversion error over the sensor's span (dC from -span/2 to +span/2) with the residue alone, with the level
of each offset sign alone, and with the residue, the level and the OTA's settling residue together.
"""
import os
import re
import sys
from pathlib import Path

from kirlo.design import sizing as sz
from kirlo.design.modulator import worst_error

NEEDED = ("residue", "level1_mv", "level2_mv")
POINTS = 101
LOW, HIGH = 0.3, 0.9        # the ICMFB output's swing


def figures(text):
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in NEEDED:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SystemExit(f"icmloop_conversion: {m.group(1)} = {m.group(2)!r} is not a number")
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise SystemExit(f"icmloop_conversion: run.log has no {', '.join(missing)}")
    return found


def main():
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise SystemExit("icmloop_conversion: SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SystemExit(f"icmloop_conversion: no {log}")
    found = figures(log.read_text())
    sizing = sz.size()
    if corner not in sizing.settling:
        raise SystemExit(f"icmloop_conversion: corner {corner!r} is not in the sizing")
    ota = sizing.settling[corner]["residue"]
    base = dict(icmfb_low=LOW, icmfb_high=HIGH)
    runs = {
        "ideal_error_lsb": dict(base),
        "residue_error_lsb": dict(base, icmfb_residue=found["residue"]),
        "level_plus_error_lsb": dict(base, replica_offset=found["level1_mv"] * 1e-3),
        "level_minus_error_lsb": dict(base, replica_offset=found["level2_mv"] * 1e-3),
    }
    worst = 0.0
    for level in ("level1_mv", "level2_mv"):
        worst = max(worst, worst_error(sz.modulator_params(
            sizing, icmfb_residue=found["residue"], replica_offset=found[level] * 1e-3, ota_residue=ota, **base),
            POINTS))
    for name, changes in runs.items():
        print(f"{name} = {worst_error(sz.modulator_params(sizing, **changes), POINTS):.4g}")
    print(f"conversion_error_lsb = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
