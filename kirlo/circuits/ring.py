"""A guard ring on its own: ports only."""

from kirlo.netlist import Circuit


def ring(name, params, body="b", guard="guard"):
    return Circuit(name, [body] + ([guard] if params.kind == "double" else []))
