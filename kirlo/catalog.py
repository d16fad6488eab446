"""The catalogued cells: each a name, a generator and its parameters."""

from dataclasses import dataclass

from kirlo.params import PairParams, RingParams
from kirlo.circuits.pair import pair
from kirlo.layout.pair import pair_layout


@dataclass(frozen=True)
class Entry:
    name: str
    params: object
    circuit: object
    layout: object


CELLS = {
    # OTA input pair: pfet_01v8_lvt 40/1 um, four units of 2 x 5 um per device
    "pair_cc": Entry("pair_cc",
                     PairParams("pfet_01v8_lvt", w=40, l=1, fingers=8, dummies=1,
                                ring=RingParams("ntap"), pattern="cc"),
                     pair, pair_layout),
    # comparator input pair: nfet_01v8_lvt 8/0.5 um
    "pair_id": Entry("pair_id",
                     PairParams("nfet_01v8_lvt", w=8, l=0.5, fingers=4, dummies=1,
                                ring=RingParams("ptap"), pattern="id"),
                     pair, pair_layout),
    # output common-mode sensing pair: native nfet_03v3_nvt 4/0.9 um
    "pair_nvt": Entry("pair_nvt",
                      PairParams("nfet_03v3_nvt", w=4, l=0.9, fingers=4, dummies=1,
                                 ring=RingParams("ptap"), pattern="id"),
                      pair, pair_layout),
}


def circuit(name):
    entry = CELLS[name]
    return entry.circuit(name, entry.params)


def layout(name):
    entry = CELLS[name]
    return entry.layout(name, entry.params)
