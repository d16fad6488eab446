"""Unit-capacitor array: each group's units between the common top plate and the group's bottom net."""

from kirlo.netlist import Circuit, Mim
from kirlo.patterns import cap_grid


def cap_array(name, params, body="b", top="top"):
    nets = [f"c{k}" for k in range(len(params.groups))]
    ports = [top] + nets + [body] + (["guard"] if params.ring.kind == "double" else [])
    circuit = Circuit(name, ports)
    for r, row in enumerate(cap_grid(params.groups, params.dummies)):
        for c, group in enumerate(row):
            if group is None:
                circuit.devices.append(Mim(f"CD{r}_{c}", body, body, params.unit, params.unit))
            else:
                circuit.devices.append(Mim(f"C{r}_{c}", top, nets[group], params.unit, params.unit))
    return circuit
