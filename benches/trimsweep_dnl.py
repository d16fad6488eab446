"""trimsweep post: the trim array's DNL, INL and polarity from its charges, and its C-2C weights against the netlist."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kirlo.design.modulator import CODES
from kirlo.design.sizing import DRAIN_CAPACITANCE
from kirlo.design.trim import ladder_weights, mim_farads
from kirlo.netlist import logical_lines
from kirlo.params import LADDER_BITS

CELL = "trim_array"
# codes repeated after the walk, each with the step (+1 up, -1 down) it did not see there
REPEATS = ((7, 1), (6, -1), (255, 1), (8, -1))
ROWS = CODES + len(REPEATS)
INNER = tuple(f"n{bit}" for bit in range(LADDER_BITS))
PASSED = (".param", ".option", ".options")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.IGNORECASE)
PARAMETER = r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|[^\s'\"]+)"
PARAMETERS = re.compile(rf"(?:{PARAMETER}(?:\s+{PARAMETER})*)?\s*")


def fail(message):
    raise SystemExit(f"trimsweep_dnl: {message}")


# charges

def read_charges(path):
    """The 260 charges (fC) of trimsweep.dat, one a cycle."""
    path = Path(path)
    if not path.is_file():
        fail(f"no {path}")
    rows = path.read_text().splitlines()
    while rows and not rows[-1].strip():
        rows.pop()
    if len(rows) != ROWS:
        fail(f"{path.name} has {len(rows)} rows, not {ROWS}")
    charges = []
    for number, row in enumerate(rows, 1):
        try:
            values = [float(field) for field in row.split()]
        except ValueError:
            fail(f"{path.name} line {number} is not numeric: {row!r}")
        if len(values) != 2:
            fail(f"{path.name} line {number} has {len(values)} columns, not 2: {row!r}")
        if not all(math.isfinite(value) for value in values):
            fail(f"{path.name} line {number} is not finite: {row!r}")
        if values[0] != values[1]:
            fail(f"{path.name} line {number} has unequal columns: {row!r}")
        charges.append(values[0])
    return charges


def capacitances(charges, vexc):
    """Capacitance (fF) of every code in the walk, and of each repeated code, from charges in fC."""
    walk = [(charge if code % 2 == 0 else -charge) / vexc for code, charge in enumerate(charges[:CODES])]
    repeated = {code: sign * charge / vexc for (code, sign), charge in zip(REPEATS, charges[CODES:])}
    return walk, repeated


def linearity(walk):
    """Endpoint-fit lsb (fF), the worst DNL with the code its step lands on, and the worst INL."""
    lsb = (walk[-1] - walk[0]) / (len(walk) - 1)
    if not lsb > 0:
        fail(f"lsb {lsb:.4g} fF is not positive, so the charges have a sign or a polarity wrong")
    dnl = [(walk[k + 1] - walk[k]) / lsb - 1 for k in range(len(walk) - 1)]
    inl = [(walk[k] - walk[0]) / lsb - k for k in range(len(walk))]
    worst = max(range(len(dnl)), key=lambda k: abs(dnl[k]))
    return {"dnl_lsb": abs(dnl[worst]), "dnl_code": worst + 1, "inl_lsb": max(map(abs, inl)), "lsb_ff": lsb}


def polarity(walk, repeated, lsb):
    """Largest difference (LSB) between a code's capacitance on the two excitation steps."""
    return max(abs(walk[code] - value) for code, value in repeated.items()) / lsb


# netlist

def plain(text, line):
    try:
        value = float(text)
    except ValueError:
        fail(f"cells.spice: {text!r} is not a plain number in {line!r}")
    if not math.isfinite(value):
        fail(f"cells.spice: {text!r} is not finite in {line!r}")
    return value


def capacitance(text, line):
    match = VALUE.fullmatch(text)
    if not match:
        fail(f"cells.spice: capacitor value {text!r} not read in {line!r}")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not (math.isfinite(value) and value >= 0):
        fail(f"cells.spice: capacitor value {text!r} is not a capacitance in {line!r}")
    return value


def instance(line):
    """Nodes, model (lower case) and parameters of an X line."""
    start = re.search(r"\w+\s*=", line)
    head, tail = (line[:start.start()], line[start.start():]) if start else (line, "")
    if not PARAMETERS.fullmatch(tail):
        fail(f"cells.spice: parameters not read in {line!r}")
    fields = head.split()
    if len(fields) < 3:
        fail(f"cells.spice: cannot read device line {line!r}")
    params = {key.lower(): value.strip("'\"") for key, value in re.findall(PARAMETER, tail)}
    return [node.lower() for node in fields[1:-1]], fields[-1].lower(), params


def device_capacitors(line):
    """(net, net, farads, kind) of one device line: a MIM, a wiring capacitor, or the drains of a MOS on the
    ladder."""
    fields = line.split()
    letter = fields[0][0].lower()
    if letter == "c":
        if len(fields) != 4:
            fail(f"cells.spice: cannot read capacitor line {line!r}")
        return [(fields[1].lower(), fields[2].lower(), capacitance(fields[3], line), "wiring")]
    if letter != "x":
        fail(f"cells.spice: cannot read line {line!r}")

    nodes, model, params = instance(line)
    copies = 1.0
    for key in ("m", "mf", "mult"):
        if key in params:
            copies *= plain(params[key], line)
    if "cap_mim_m3_1" in model:
        if len(nodes) != 2 or "w" not in params or "l" not in params:
            fail(f"cells.spice: cannot read MIM line {line!r}")
        return [(nodes[0], nodes[1], copies * mim_farads(plain(params["w"], line), plain(params["l"], line)), "mim")]
    if "nfet" in model or "pfet" in model:
        if len(nodes) != 4 or "w" not in params:
            fail(f"cells.spice: cannot read MOS line {line!r}")
        width = plain(params["w"], line)
        # a device with drain and source on one inner node counts once
        on_ladder = [node for node in dict.fromkeys((nodes[0], nodes[2])) if node in INNER]
        return [(node, "vss", copies * DRAIN_CAPACITANCE * width, "drain") for node in on_ladder]
    fail(f"cells.spice: device model {model!r} is neither a MIM nor a MOS in {line!r}")


def read_capacitors(text, cell=CELL):
    """Every capacitor (net, net, farads, kind) of subcircuit `cell` in a SPICE text; kind is mim, wiring or
    drain."""
    try:
        lines = logical_lines(text)
    except ValueError as error:
        fail(f"cells.spice: {error}")
    capacitors, current, found, closed = [], None, False, False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                fail(f"cells.spice: .subckt inside {current}")
            current = line.split()[1].lower() if len(line.split()) > 1 else ""
            if current == cell and found:
                fail(f"cells.spice: {cell} is defined twice")
            found = found or current == cell
        elif word == ".ends":
            closed = closed or current == cell
            current = None
        elif current != cell or word in PASSED:
            continue
        else:
            capacitors += device_capacitors(line)
    if not found:
        fail(f"cells.spice has no subcircuit {cell}")
    if not closed:
        fail(f"cells.spice: {cell} has no .ends")
    return capacitors


# ladder

def ladder_check(walk, capacitors):
    """Measured C-2C weights against the nodal solve of the netlist's capacitors, each over its own unit.

    The netlist's MIMs hold the kit's nominal capacitance, so the two agree at tt only. At a cap corner the model
    moves plates of different sizes by different shares.
    """
    unit = walk[8] - walk[0]
    measured = [walk[1 << bit] - walk[0] for bit in range(LADDER_BITS)]
    if not unit > 0:
        fail(f"the measured unit C(8) - C(0) = {unit:.4g} fF is not positive")
    plain = [(a, b, value) for a, b, value, _ in capacitors]
    try:
        calculated = ladder_weights(plain, bits=LADDER_BITS)
    except (ValueError, np.linalg.LinAlgError) as error:
        fail(f"no ladder weights from cells.spice: {error}")
    calculated_unit = sum(value for a, b, value in plain if {a, b} == {"b3", "sense"})
    if not calculated_unit > 0:
        fail("cells.spice has no capacitor between b3 and sense")
    if not all(weight > 0 for weight in calculated):
        fail(f"calculated ladder weights {calculated} are not all positive")
    error = max(abs((m / unit) / (c / calculated_unit) - 1) for m, c in zip(measured, calculated))
    found = {"ladder_error_pct": 100 * error}
    found.update({f"ladder_w{bit}": 8 * weight / unit for bit, weight in enumerate(measured)})
    return found


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        fail("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vexc = float(vdd)
    except ValueError:
        fail(f"SIGNOFF_VDD = {vdd!r} is not a number")
    if not (math.isfinite(vexc) and vexc > 0):
        fail(f"SIGNOFF_VDD = {vdd!r} is not a positive voltage")
    folder = Path(folder)

    walk, repeated = capacitances(read_charges(folder / "trimsweep.dat"), vexc)
    found = linearity(walk)
    found["polarity_lsb"] = polarity(walk, repeated, found["lsb_ff"])

    netlist = folder / "cells.spice"
    if not netlist.is_file():
        fail(f"no {netlist}")
    found.update(ladder_check(walk, read_capacitors(netlist.read_text())))

    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
