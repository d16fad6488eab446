"""Sizing of the comparator: the input pair from the kit's threshold mismatch, every other device small."""

import math

from kirlo.design import gmid
from kirlo.design.sizing import DRAIN_CAPACITANCE, VCMO, round_up

# Threshold mismatch of one nfet_01v8_lvt, sigma times sqrt(W L): the kit's sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt,
# which its model adds to delvto over sqrt(l w mult). A pair differs by sqrt(2) times that of one device.
PELGROM = 5.456e-3              # V um
# Pair alone. The latch pairs add a little, and the offset row allows 5 mV at 3 sigma. The pair's channel is
# most of the charge per decision, 2.6 fC a micron of each device's W at L = 1 um, so it grows as 1 / sigma^2.
PAIR_SIGMA = 1.1e-3
# Long for a small kickback. At ss_cold its threshold is 0.56 V, where 0.35 um would give 0.62 V and leave the pair
# in weak inversion at vcmo.
PAIR_L = 1.0
PAIR_FINGER = 6.25
WEAK_CORNER = "ss_cold"         # least current at vcmo
DECISION = 100e-9
DISCHARGE_SHARE = 0.1           # of DECISION, for the pair to pull its drains one threshold down at WEAK_CORNER

# the rest: (W, L, fingers)
TAIL = (2.0, 0.5, 2)
NCROSS = (1.68, 0.5, 4)         # the fewest and narrowest fingers a pair takes
# Every PMOS is 1 um long: a pfet_01v8_lvt leaks 0.68 uA a micron at 0.35 um and 19 nA at 1 um at ff_hot, and
# four to eight of them hold vdda across them in either state of latch.
PCROSS = (1.68, 1.0, 4)
RESET = (0.42, 1.0, 1)
LOGIC_N = (0.42, 0.35, 1)
LOGIC_P = (0.42, 1.0, 1)


def pair_sigma(w, l):
    """Sigma of the pair's threshold difference, V, for each device W by L in um."""
    return PELGROM * math.sqrt(2 / (w * l))


def pair_width(sigma=PAIR_SIGMA, length=PAIR_L, finger=PAIR_FINGER):
    """Width of each input device that holds the pair's sigma under `sigma`, in whole four-finger steps."""
    area = 2 * (PELGROM / sigma) ** 2
    return round_up(area / length, 4 * finger)


def discharge(w, l, corner=WEAK_CORNER, folder=gmid.TABLES):
    """How the pair pulls its drains down with its gates at vcmo and the tail on: threshold (V), gm/Id, current of
    each device (A) and the time (s) to take its drains one threshold down, at DRAIN_CAPACITANCE a micron."""
    kind = "nfet_01v8_lvt"
    vth, gm_id, density = (gmid.lookup(kind, corner, l, quantity, at=VCMO, by="vgs", folder=folder)
                           for quantity in ("vth", "gm_id", "id_w"))
    current = density * w
    return vth, gm_id, current, DRAIN_CAPACITANCE * w * vth / current


def comparator_params():
    """The comparator's generator parameters. They do not depend on the sensor."""
    from kirlo.params import ComparatorParams, MosParams, PairParams, ParamError, RingParams

    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    n_ring, p_ring = RingParams("ptap"), RingParams("ntap")
    w = pair_width(PAIR_SIGMA, PAIR_L, PAIR_FINGER)
    fingers = round(w / PAIR_FINGER)
    _, _, _, time = discharge(w, PAIR_L)
    if time > DISCHARGE_SHARE * DECISION:
        raise ParamError(f"the pair takes {time * 1e9:.1f} ns to pull its drains one threshold down at "
                         f"{WEAK_CORNER}, over {DISCHARGE_SHARE * DECISION * 1e9:g} ns")
    # In one interdigitated row the drains' tracks lie side by side, and the one next to the source's track took
    # 3 fF more from the tail on the extraction, which moved the offset by 0.6 mV. With the source's track between
    # them both drains see it alike.
    return ComparatorParams(
        pair=PairParams(n, w, PAIR_L, fingers, ring=n_ring, pattern="id", centre_source=True),
        tail=MosParams(n, *TAIL),
        # Each device of the NMOS pair sits on its own source, dp or dn. In one interdigitated row the outer
        # device brings twice the source diffusion of the inner one onto its node, which gave 0.7 mV of offset on
        # the schematic, so the pair is drawn common centroid.
        ncross=PairParams(n, *NCROSS, ring=n_ring, pattern="cc", cross=True, split=True),
        pcross=PairParams(p, *PCROSS, ring=p_ring, pattern="id", cross=True, centre_source=True),
        reset=MosParams(p, *RESET),
        buffer_n=MosParams(n, *LOGIC_N), buffer_p=MosParams(p, *LOGIC_P),
        gate_n=MosParams(n, *LOGIC_N), gate_p=MosParams(p, *LOGIC_P))
