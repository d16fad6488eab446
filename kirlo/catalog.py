"""The catalogued cells: each a name, a generator and its parameters."""

from dataclasses import dataclass

from kirlo.params import (CapArrayParams, CascodeMirrorParams, ChopperParams, MirrorParams, PairParams,
                          RingParams)
from kirlo.circuits.caps import cap_array
from kirlo.circuits.chopper import chopper
from kirlo.circuits.comparator import comparator
from kirlo.circuits.mirror import cascode_mirror, mirror
from kirlo.circuits.ota import ota
from kirlo.circuits.pair import pair
from kirlo.circuits.ring import ring
from kirlo.circuits.trim import trim_array
from kirlo.layout.caps import cap_array_layout
from kirlo.layout.chopper import chopper_layout
from kirlo.layout.comparator import comparator_layout
from kirlo.layout.mirror import cascode_mirror_layout, mirror_layout
from kirlo.layout.ota import ota_layout
from kirlo.layout.pair import pair_layout
from kirlo.layout.ringcell import ring_layout
from kirlo.layout.trim import trim_array_layout


@dataclass(frozen=True)
class Entry:
    name: str
    params: object
    circuit: object
    layout: object


def _entries(*entries):
    return {entry.name: entry for entry in entries}


P_RING, N_RING = RingParams("ptap"), RingParams("ntap")

CELLS = _entries(
    # OTA input pair: pfet_01v8_lvt 40/1 um, four units of 2 x 5 um per device
    Entry("pair_cc", PairParams("pfet_01v8_lvt", w=40, l=1, fingers=8, ring=N_RING, pattern="cc"),
          pair, pair_layout),
    # interdigitated pair on its own: nfet_01v8_lvt 8/0.5 um
    Entry("pair_id", PairParams("nfet_01v8_lvt", w=8, l=0.5, fingers=4, ring=P_RING, pattern="id"),
          pair, pair_layout),
    # output common-mode sensing pair: native nfet_03v3_nvt 4/0.9 um
    Entry("pair_nvt", PairParams("nfet_03v3_nvt", w=4, l=0.9, fingers=4, ring=P_RING, pattern="id"),
          pair, pair_layout),
    # bias mirror 1:4, nfet_01v8_lvt 2/2 um reference
    Entry("mirror", MirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, ratio=4, ring=P_RING, pattern="cc"),
          mirror, mirror_layout),
    # folding sink with its cascode, 1:2, 2/2 um under 2/0.5 um
    Entry("mirror_cascode",
          CascodeMirrorParams("nfet_01v8_lvt", w=2, l=2, fingers=4, w_cascode=2, l_cascode=0.5,
                              fingers_cascode=4, ratio=2, ring=P_RING, pattern="cc"),
          cascode_mirror, cascode_mirror_layout),
    # input and folding-node chopper, nfet_01v8_lvt 2/0.35 um per switch
    Entry("chopper", ChopperParams("nfet_01v8_lvt", w=2, l=0.35, fingers=4, ring=P_RING, pattern="cc"),
          chopper, chopper_layout),
    Entry("chopper_nvt", ChopperParams("nfet_03v3_nvt", w=4, l=0.5, fingers=4, ring=P_RING, pattern="cc"),
          chopper, chopper_layout),
    # load chopper between PMOS sources and cascodes (design review R12)
    Entry("chopper_p", ChopperParams("pfet_01v8_lvt", w=4, l=0.35, fingers=4, ring=N_RING, pattern="cc"),
          chopper, chopper_layout),
    # five binary bits of 100 fF units
    Entry("cap_array", CapArrayParams(unit=6.92, groups=(1, 2, 4, 8, 16)), cap_array, cap_array_layout),
    Entry("guard_ring_p", RingParams("ptap"), ring, ring_layout),
    Entry("guard_ring_n", RingParams("ntap"), ring, ring_layout),
    Entry("guard_ring_double", RingParams("double"), ring, ring_layout),
)


def block_params(name, sensor=None):
    """Parameters of a block that the sizing derives from a sensor description, the default one without it."""
    from kirlo.design import sizing
    from kirlo.design.comparator import comparator_params

    if name == "ota":
        return sizing.ota_params(sizing.size(sensor))
    if name == "comparator":
        return comparator_params()
    if name == "trim_array":
        from kirlo.design.trim import trim_params
        return trim_params(sizing.size(sensor))
    raise KeyError(name)


# the OTA and the trim array from the sizing of the default sensor, and the comparator, which no sensor changes
CELLS["ota"] = Entry("ota", block_params("ota"), ota, ota_layout)
CELLS["comparator"] = Entry("comparator", block_params("comparator"), comparator, comparator_layout)
CELLS["trim_array"] = Entry("trim_array", block_params("trim_array"), trim_array, trim_array_layout)


def circuit(name):
    entry = CELLS[name]
    return entry.circuit(name, entry.params)


def layout(name):
    entry = CELLS[name]
    return entry.layout(name, entry.params)
