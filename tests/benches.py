"""Runs a bench deck of benches/ on the committed OTA netlist at one corner, as signoff does on the schematic."""

import re
from pathlib import Path

from kirlo import kit

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def deck(bench, corner, netlist=None, edit=None):
    entry = kit.corner(corner)
    lines = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    body = "\n".join(lines[1:])
    if edit:
        body = edit(body)
    netlist = Path(netlist or ROOT / "spice" / "ota.spice").read_text()
    return "\n".join([lines[0], kit.header(entry), f".param vdd={entry['vdd']}", netlist, body]) + "\n"


def run(bench, corner, folder, names, netlist=None, edit=None):
    """The figures `names` that the bench prints; a missing one raises kit.KitError."""
    output = kit.run(deck(bench, corner, netlist, edit), Path(folder) / f"{bench}_{corner}")
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise kit.KitError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}
