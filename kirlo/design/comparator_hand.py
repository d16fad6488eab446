"""Hand estimates of the comparator: the input pair's offset sigma, and the decision time.

The offset is Pelgrom's law with the kit's own Vth matching constant, the only thing that the kit varies
between two devices. The decision is the tail node's fall, the integration that hands the latch (gm/Id) Vthn
times the input, and regeneration with tau = C / gm of the cross-coupled inverters at their switching point.
Sizes come from the cell's netlist, and small-signal figures from operating points of the kit's models.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kirlo import kit
from kirlo.netlist import PARAMETER, logical_lines

NETLIST = kit.ROOT / "spice" / "comparator.spice"
RUNS = kit.ROOT / "build" / "comparator_hand"
MATCHING = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"
PREFIX = "sky130_fd_pr__"

VCMO = 0.6              # both inputs sit at the OTA's output common mode
OVERDRIVE = 1e-3        # input of the decision-time figure
BALANCE = 1e-3          # V, largest difference of the latch nodes at the balanced operating point
QUANTITIES = ("gm", "vth", "cgg", "cgdo", "capbd", "cgso", "capbs")


class EstimateError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str          # without the kit's prefix, e.g. nfet_01v8_lvt
    d: str
    g: str
    s: str
    b: str
    w: float            # total width over the fingers, um
    l: float
    nf: int
    mult: float

    @property
    def area(self):
        return self.w * self.l * self.mult

    @property
    def polarity(self):
        return self.model[0]

    def probe(self, quantity, path):
        return f"@m.{path}.m{PREFIX}{self.model}[{quantity}]"


@dataclass(frozen=True)
class Offset:
    model: str
    coefficient: float  # V um
    areas: tuple        # um2 of each side
    sigma: float        # V, of the difference of the two sides' Vth


@dataclass(frozen=True)
class Side:
    capacitance: float  # F on the latch node
    gm: float           # S of the two devices that drive it


@dataclass(frozen=True)
class Regeneration:
    corner: str
    sides: tuple        # Side of each latch node
    tau: float          # s
    drain_capacitance: float
    current: float      # A in each input device as integration starts
    gm_id: float        # 1/V of the input devices then
    vthn: float
    vthp: float
    gain: float         # imbalance handed to the latch over the input
    tail_capacitance: float
    tail_resting: float     # V with latch low
    tail_working: float     # V as integration starts
    tail_fall: float        # s
    integration: float      # s, the tail's fall included
    overdrive: float
    vdd: float
    decision: float     # s


# offset

def matching_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set")
    return Path(root) / MATCHING


def mismatch_coefficient(model, path=None):
    """The kit's Vth matching constant of one device (V um): delvto's sigma is this over sqrt(W L mult)."""
    path = Path(path) if path else matching_path()
    if not path.is_file():
        raise EstimateError(f"no kit matching constants at {path}")
    pattern = re.compile(rf"^\+?\s*sw_mm_vth0_{PREFIX}{re.escape(model)}\s*=\s*(\S+)", re.M)
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise EstimateError(f"{path} has {len(found)} entries for sw_mm_vth0 of {model}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise EstimateError(f"sw_mm_vth0 of {model} in {path} is {found[0]!r}, not a number") from None
    if not 0 < value < 0.1:
        raise EstimateError(f"sw_mm_vth0 of {model} in {path} is {value} V um, outside any kit's range")
    return value


def pelgrom(coefficient, areas):
    """Sigma of the Vth difference of two sides of the given gate areas (um2)."""
    if len(areas) != 2 or min(areas) <= 0:
        raise EstimateError(f"a pair needs two positive areas, not {areas}")
    return coefficient * math.sqrt(1 / areas[0] + 1 / areas[1])


def offset_sigma(netlist=None, matching=None):
    ports, devices = read_cell(cell_text(netlist))
    sides = input_pair(ports, devices)
    model = sides[0][0].model
    coefficient = mismatch_coefficient(model, matching)
    areas = tuple(sum(device.area for device in side) for side in sides)
    return Offset(model, coefficient, areas, pelgrom(coefficient, areas))


# netlist

def cell_text(netlist=None):
    path = Path(netlist) if netlist else NETLIST
    if not path.is_file():
        raise EstimateError(f"no comparator netlist at {path}")
    return path.read_text()


def read_cell(text):
    """Ports and MOS devices of the first subcircuit of a flat SPICE netlist."""
    try:
        lines = logical_lines(text)
    except ValueError as error:
        raise EstimateError(str(error)) from None
    ports, devices = None, []
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if ports is not None:
                raise EstimateError("nested .subckt")
            ports = [port.lower() for port in line.split()[2:]]
        elif word == ".ends":
            if ports is None:
                raise EstimateError(".ends without .subckt")
            if not devices:
                raise EstimateError("the subcircuit holds no MOS device")
            return ports, devices
        elif ports is not None and word.startswith("x"):
            fields = line.split("=")[0].split()[:-1]
            model = fields[-1].lower() if fields else ""
            if "cap_mim" in model:
                continue
            if not model.startswith(PREFIX) or len(fields) != 6:
                raise EstimateError(f"cannot read device line: {line!r}")
            params = dict(PARAMETER.findall(line[len(" ".join(fields)):]))
            try:
                w, l = float(params["w"]), float(params["l"])
                nf = int(float(params.get("nf", 1)))
                mult = float(params.get("mult", 1)) * float(params.get("m", 1))
            except (KeyError, ValueError):
                raise EstimateError(f"device without plain w, l: {line!r}") from None
            d, g, s, b = (net.lower() for net in fields[1:5])
            devices.append(Device(fields[0].lower(), model[len(PREFIX):], d, g, s, b, w, l, nf, mult))
        elif ports is not None and not word.startswith("."):
            raise EstimateError(f"cannot read line: {line!r}")
    raise EstimateError("no complete .subckt")


def input_pair(ports, devices):
    """The devices whose gates are on the first two ports (inp, inn), a list for each side."""
    if len(ports) < 3:
        raise EstimateError(f"ports {ports} are not inp, inn, latch and the rest")
    sides = [[device for device in devices if device.g == port] for port in ports[:2]]
    for port, side in zip(ports, sides):
        if not side:
            raise EstimateError(f"no device has its gate on {port}")
    models = {device.model for side in sides for device in side}
    if len(models) != 1:
        raise EstimateError(f"the input pair mixes {', '.join(sorted(models))}")
    return sides


def one_net(devices, terminal, what):
    nets = {getattr(device, terminal) for device in devices}
    if len(nets) != 1:
        raise EstimateError(f"the {what} are on {sorted(nets)}, not one net")
    return nets.pop()


def cross_coupled(devices, polarity):
    """Pairs of one polarity, each drain on the other's gate: {(x, y): (device on x, device on y)}."""
    found = {}
    for first in devices:
        for second in devices:
            if (first.polarity == second.polarity == polarity and first.d == second.g
                    and second.d == first.g and first.d != second.d):
                found[(first.d, second.d)] = (first, second)
    return found


def latch(ports, devices):
    """The NMOS and PMOS cross-coupled pairs on the same two nodes whose NMOS sources are the input
    pair's drains, ordered with the inp side first: (nodes, nmos, pmos, drains)."""
    sides = input_pair(ports, devices)
    drains = tuple(one_net(side, "d", f"{port} side's drains") for side, port in zip(sides, ports))
    nmos, pmos = cross_coupled(devices, "n"), cross_coupled(devices, "p")
    found = [(nodes, pair, pmos[nodes], drains) for nodes, pair in nmos.items()
             if (pair[0].s, pair[1].s) == drains and nodes in pmos]
    if len(found) != 1:
        raise EstimateError(f"{len(found)} cross-coupled latches on the input pair's drains, not one")
    return found[0]


def tail(ports, devices):
    sides = input_pair(ports, devices)
    source = one_net(sides[0] + sides[1], "s", "input pair's sources")
    found = [device for device in devices if device.d == source and device.g == ports[2]]
    if not found:
        raise EstimateError(f"no device on {ports[2]} feeds the input pair's source {source}")
    return found


# regeneration

def slowest(sides):
    """The larger tau of the two latch nodes."""
    if not sides or any(side.gm <= 0 or side.capacitance <= 0 for side in sides):
        raise EstimateError(f"a latch node without positive gm and capacitance: {sides}")
    return max(side.capacitance / side.gm for side in sides)


def node_capacitance(node, devices, values):
    """Gates on the node count with cgg, drains and sources with their overlap and junction."""
    total = 0.0
    for device in devices:
        found = values[device.name]
        if device.g == node:
            total += found["cgg"]
        if device.d == node:
            total += found["cgdo"] + found["capbd"]
        if device.s == node:
            total += found["cgso"] + found["capbs"]
    return total


def tail_discharge(capacitance, resting, working, current):
    """The tail device in triode, a resistor of resting / current, takes its node from rest to the working
    level."""
    if resting <= working:
        return 0.0
    if current <= 0 or working <= 0:
        raise EstimateError(f"the tail carries {current:g} A from {resting:g} V down to {working:g} V")
    return capacitance * resting / current * math.log(resting / working)


def decision_time(integration, tau, gain, overdrive, vdd):
    """Integration, then regeneration from gain x overdrive to half the supply."""
    start = gain * overdrive
    if not 0 < start < vdd / 2:
        raise EstimateError(f"the latch starts from {start:g} V, outside 0 to {vdd / 2:g} V")
    return integration + tau * math.log(vdd / 2 / start)


def run(deck, folder, names):
    try:
        return kit.measures(kit.run(deck, folder), names)
    except kit.KitError as error:
        raise EstimateError(str(error)) from None


def balanced_point(entry, text, nodes, devices, folder):
    """latch high with both inputs at vcmo, where a symmetric cell rests with its latch nodes equal."""
    lines = [f"* balanced comparator at {entry['name']}", kit.header(entry), f".param vdd={entry['vdd']}", text,
             "vdd vdda 0 {vdd}", "vlatch latch 0 {vdd}", f"vp inp 0 {VCMO}", f"vn inn 0 {VCMO}",
             "xdut inp inn latch dout doutb vdda 0 comparator", ".control", "set num_threads=1", "op"]
    names = []
    for index, node in enumerate(nodes):
        names.append(f"node{index}")
        lines += [f"let node{index} = v(xdut.{node})", f"echo node{index} = $&node{index}"]
    for index, device in enumerate(devices):
        for quantity in QUANTITIES:
            key = f"d{index}_{quantity}"
            names.append(key)
            lines += [f"let {key} = {device.probe(quantity, 'xdut.' + device.name)}", f"echo {key} = $&{key}"]
    found = run("\n".join(lines + [".endc", ".end"]) + "\n", folder, names)
    voltages = [found[f"node{index}"] for index in range(len(nodes))]
    values = {device.name: {quantity: abs(found[f"d{index}_{quantity}"]) for quantity in QUANTITIES}
              for index, device in enumerate(devices)}
    return voltages, values


def integration_point(entry, sides, tails, folder):
    """The input pair and the tail alone with the drains at vdd: the current as integration starts, and the
    tail node's voltage then and at rest with latch low."""
    lines = [f"* integration start at {entry['name']}", kit.header(entry), f".param vdd={entry['vdd']}",
             "vdd vdda 0 {vdd}", "vlatch latch 0 {vdd}", f"vin gate 0 {VCMO}"]
    for device in sides[0] + sides[1]:
        lines.append(f"x{device.name} vdda gate tail 0 {PREFIX}{device.model} w={device.w} l={device.l} "
                     f"nf={device.nf} mult={device.mult}")
    for device in tails:
        for drain, name in (("tail", device.name), ("copy", "copy_" + device.name)):
            lines.append(f"x{name} {drain} latch 0 0 {PREFIX}{device.model} w={device.w} l={device.l} "
                         f"nf={device.nf} mult={device.mult}")
    lines.append("vcopy copy 0 0")
    lines += [".control", "set num_threads=1", "op", "let current = 0", "let gm = 0", "let tail_cap = 0"]
    for device in sides[0]:
        lines += [f"let current = current + {device.probe('id', 'x' + device.name)}",
                  f"let gm = gm + {device.probe('gm', 'x' + device.name)}"]
    for device in sides[0] + sides[1]:
        lines.append("let tail_cap = tail_cap + " + " + ".join(
            f"abs({device.probe(quantity, 'x' + device.name)})" for quantity in ("cgs", "cgso", "capbs")))
    for device in tails:
        lines.append("let tail_cap = tail_cap + " + " + ".join(
            f"abs({device.probe(quantity, 'x' + device.name)})" for quantity in ("cgdo", "capbd")))
    lines += ["let working = v(tail)", "echo current = $&current", "echo gm = $&gm", "echo tail_cap = $&tail_cap",
              "echo working = $&working", "alter @vlatch[dc] = 0", "op", "let resting = v(tail)",
              "echo resting = $&resting", f"alter @vlatch[dc] = {entry['vdd']}", "alter @vcopy[dc] = resting", "op",
              "let tail_current = -i(vcopy)", "echo tail_current = $&tail_current", ".endc", ".end"]
    found = run("\n".join(lines) + "\n", folder, ["current", "gm", "tail_cap", "working", "resting", "tail_current"])
    if found["current"] <= 0 or found["gm"] <= 0:
        raise EstimateError(f"the input pair carries no current as integration starts: {found}")
    return found


def regeneration(corner="tt", netlist=None, overdrive=OVERDRIVE, folder=RUNS):
    entry = kit.corner(corner)
    text = cell_text(netlist)
    ports, devices = read_cell(text)
    sides = input_pair(ports, devices)
    nodes, nmos, pmos, drains = latch(ports, devices)
    watched = set(nodes) | set(drains)
    touching = [device for device in devices if {device.d, device.g, device.s} & watched]

    voltages, values = balanced_point(entry, text, nodes, touching, Path(folder) / f"balanced_{corner}")
    if abs(voltages[0] - voltages[1]) > BALANCE:
        raise EstimateError(f"the latch nodes rest at {voltages[0]:.4f} and {voltages[1]:.4f} V with equal "
                            f"inputs, so the cell is not symmetric enough for a balanced operating point")
    latch_sides = tuple(Side(node_capacitance(node, touching, values),
                             values[nmos[index].name]["gm"] + values[pmos[index].name]["gm"])
                        for index, node in enumerate(nodes))
    tau = slowest(latch_sides)
    drain_capacitance = max(node_capacitance(drain, touching, values) for drain in drains)
    vthn = values[nmos[0].name]["vth"]
    vthp = values[pmos[0].name]["vth"]

    start = integration_point(entry, sides, tail(ports, devices), Path(folder) / f"integration_{corner}")
    current, gm = start["current"], start["gm"]
    gain = gm / current * vthn
    node = max(side.capacitance for side in latch_sides)
    tail_fall = tail_discharge(start["tail_cap"], start["resting"], start["working"], start["tail_current"])
    integration = tail_fall + (drain_capacitance * vthn + (drain_capacitance + node) * vthp) / current
    decision = decision_time(integration, tau, gain, overdrive, entry["vdd"])
    return Regeneration(corner, latch_sides, tau, drain_capacitance, current, gm / current, vthn, vthp, gain,
                        start["tail_cap"], start["resting"], start["working"], tail_fall, integration, overdrive,
                        entry["vdd"], decision)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        offset = offset_sigma(args.netlist)
        found = regeneration(args.corner, args.netlist)
    except (EstimateError, kit.KitError) as error:
        print(f"comparator_hand: {error}", file=sys.stderr)
        return 1
    print(f"matching constant sw_mm_vth0 of {offset.model}: {offset.coefficient * 1e3:.3f} mV um")
    print(f"input pair: {offset.areas[0]:.2f} and {offset.areas[1]:.2f} um2 a side")
    print(f"offset sigma of the pair: {offset.sigma * 1e3:.3f} mV")
    for node, side in zip(("first", "second"), found.sides):
        print(f"{node} latch node: {side.capacitance * 1e15:.2f} fF, gm {side.gm * 1e6:.1f} uS")
    print(f"tau: {found.tau * 1e9:.3f} ns at {found.corner}")
    print(f"input device as integration starts: {found.current * 1e6:.2f} uA, gm/Id {found.gm_id:.2f} /V")
    print(f"Vthn {found.vthn:.3f} V, Vthp {found.vthp:.3f} V, drain node {found.drain_capacitance * 1e15:.2f} fF")
    print(f"tail node: {found.tail_capacitance * 1e15:.1f} fF, from {found.tail_resting:.3f} V at rest to "
          f"{found.tail_working:.3f} V in {found.tail_fall * 1e9:.3f} ns")
    print(f"gain into the latch: {found.gain:.2f}")
    print(f"integration: {found.integration * 1e9:.3f} ns")
    print(f"decision with {found.overdrive * 1e3:g} mV: {found.decision * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
