"""Runs a bench deck of benches/ on committed netlists at one corner, as signoff does on the schematic."""

import re
from pathlib import Path

from kirlo import kit

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
NOMINAL = ".param MC_MM_SWITCH=0"


def header(entry, seed=None):
    """The corner's models; with a seed, mismatch sample `seed` as signoff numbers its samples."""
    text = kit.header(entry)
    if seed is None:
        return text
    if text.count(NOMINAL) != 1:
        raise kit.KitError(f"the header of {entry['name']} has no single {NOMINAL}")
    return text.replace(NOMINAL, ".param MC_MM_SWITCH=1") + f"\n.option seed={seed}"


def deck(bench, corner, netlist=None, edit=None, cells=("ota",), seed=None):
    """`netlist` stands in for the first of `cells`."""
    entry = kit.corner(corner)
    lines = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    body = "\n".join(lines[1:])
    if edit:
        body = edit(body)
    paths = [ROOT / "spice" / f"{cell}.spice" for cell in cells]
    if netlist:
        paths[0] = Path(netlist)
    netlists = [path.read_text() for path in paths]
    return "\n".join([lines[0], header(entry, seed), f".param vdd={entry['vdd']}", *netlists, body]) + "\n"


def run(bench, corner, folder, names, netlist=None, edit=None, cells=("ota",), seed=None):
    """The figures `names` that the bench prints; a missing one raises kit.KitError."""
    label = f"{bench}_{corner}" if seed is None else f"{bench}_{corner}_sample_{seed}"
    output = kit.run(deck(bench, corner, netlist, edit, cells, seed), Path(folder) / label)
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise kit.KitError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}
