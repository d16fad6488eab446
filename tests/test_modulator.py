import math
from dataclasses import replace

import numpy as np
import pytest

from kirlo.design.modulator import (ModulatorParams, convert, error_lsb, ladder_input, ladder_weights, trim_capacitance,
                                    trim_dnl, worst_error)
from kirlo.params import ParamError

IDEAL = ModulatorParams(ota_gain=math.inf, icmfb_loop_gain=math.inf, icmfb_switched=True, replica_offset=0.0,
                        comparator_offset=0.0, ladder_parasitic_ff=0.0)
SPAN = np.linspace(-0.25, 0.25, 201)


def test_defaults_follow_sensor():
    assert IDEAL.fullscale_pf == pytest.approx(0.3)
    assert IDEAL.lsb_pf == pytest.approx(0.6 / 1024)
    assert trim_capacitance(IDEAL) == pytest.approx(2.0)


def test_ideal_loop_within_half_lsb():
    # mid-rise count, so dC = 0 sits exactly half an LSB off
    assert worst_error(IDEAL, 401) <= 0.5 + 1e-9


def test_transfer_without_icmfb():
    # R1: the packet left on sense is cleared at each p1
    ideal = convert(IDEAL, SPAN).estimate_pf
    floating = convert(replace(IDEAL, icmfb_loop_gain=0.0), SPAN).estimate_pf
    assert np.polyfit(SPAN, ideal, 1)[0] == pytest.approx(1.0, abs=2e-3)
    slope, intercept = np.polyfit(SPAN, floating, 1)
    assert 0.5 < slope < 0.75
    bow = floating - (slope * SPAN + intercept)
    assert np.ptp(bow) / IDEAL.lsb_pf > 2


def test_count_by_hand():
    # fC: packet 1.2 V x 70 fF = 84, reference 2 x 1.2 V x 150 fF = 360
    params = replace(IDEAL, cycles=8)
    state, ones = 0, 0
    for _ in range(params.cycles):
        decision = 1 if state >= 0 else -1
        ones += decision == 1
        state += 84 - decision * 360
    ones += state >= 0

    # states 0, -276, 168, -108, 336, 60, -216, 228, -48
    assert (ones, state) == (5, -48)
    result = convert(params, 0.07)
    assert result.ones[0] == ones
    assert result.charge_fc[0] == pytest.approx(state, abs=1e-9)
    assert result.estimate_pf[0] == pytest.approx(0.3 * (2 * 5 - 9) / 8)


def test_planned_icmfb_caps_walk_with_replica_offset():
    # R11 faults the planned form, whose far plates are never reset
    ends = np.array([-0.25, -0.1, 0.1, 0.25])
    planned = replace(IDEAL, icmfb_loop_gain=560.0, icmfb_switched=False, replica_offset=3e-3)
    result = convert(planned, ends)
    error = (result.estimate_pf - ends) / IDEAL.lsb_pf
    assert np.all(np.abs(error) > 20)
    assert np.all(np.sign(error) == -np.sign(ends))
    assert result.far_high.max() == pytest.approx(1.2)

    switched = replace(planned, icmfb_switched=True)
    assert worst_error(switched, 201) <= 1.0
    assert convert(switched, ends).far_high.max() < 1.2


def test_finite_ota_gain():
    assert worst_error(replace(IDEAL, ota_gain=1e3), 201) <= 1.0


def test_comparator_offset_moves_count_by_one_at_most():
    clean = convert(IDEAL, SPAN).ones
    shifted = convert(replace(IDEAL, comparator_offset=10e-3), SPAN).ones
    assert np.max(np.abs(shifted - clean)) <= 1


def test_ladder_parasitic_dnl():
    # R5: every step from 8k - 1 to 8k grows, the others barely move
    assert ladder_weights(0.1) == pytest.approx((0.0125, 0.025, 0.05))
    assert np.max(np.abs(trim_dnl(IDEAL))) < 1e-9

    dnl = trim_dnl(replace(IDEAL, ladder_parasitic_ff=12.0))
    octave = np.arange(7, dnl.size, 8)
    assert np.all(dnl[octave] > 0.35)
    assert np.max(np.abs(np.delete(dnl, octave))) < 0.15
    assert np.max(trim_dnl(replace(IDEAL, ladder_parasitic_ff=8.0))) < 0.5


def test_ladder_input_by_hand():
    # the 2 Cu bridge in series with the ladder, which shows 2 Cu at its first node: Cu
    assert ladder_input(0.1) == pytest.approx(0.1)
    # 8 fF on each inner node, from the LSB end: 0.208 pF, 0.2 in series plus 0.108 is 0.20996, then 0.21043,
    # and the bridge in series with that is 0.10254 pF
    def series(a, b):
        return a * b / (a + b)
    node = 0.1 + 0.1 + 0.008
    for _ in range(2):
        node = 0.1 + 0.008 + series(0.2, node)
    assert ladder_input(0.1, 8.0) == pytest.approx(series(0.2, node), rel=1e-9)
    assert ladder_input(0.1, 8.0) == pytest.approx(0.10254, abs=1e-5)


@pytest.mark.parametrize("field, value", [
    ("cint_pf", -3.0), ("cref_pf", 0.0), ("sense_pf", 2.1), ("icmfb_pf", -0.35), ("nominal_pf", float("nan")),
    ("span_pf", 0.8), ("cycles", 1), ("cycles", 1024.0), ("trim", 256), ("trim", -1), ("trim", 160.5),
    ("trim", True), ("ota_gain", 0.0), ("icmfb_loop_gain", -1.0), ("ladder_parasitic_ff", -1.0),
    ("vcmi", 1.5), ("replica_offset", math.inf), ("icmfb_switched", 1),
    ("icmfb_residue", -0.01), ("icmfb_residue", 1.01), ("ota_residue", float("nan")), ("ota_residue", -1e-3),
    ("icmfb_low", -0.1), ("icmfb_high", 1.3), ("icmfb_high", "0.9"),
])
def test_garbled_params(field, value):
    with pytest.raises(ParamError):
        ModulatorParams(**{field: value})


def test_far_range_the_wrong_way_round():
    with pytest.raises(ParamError):
        ModulatorParams(icmfb_low=0.7, icmfb_high=0.6)
    assert ModulatorParams(icmfb_low=0.6, icmfb_high=0.6).far_range == (0.6, 0.6)


def test_garbled_calls():
    with pytest.raises(ParamError):
        trim_capacitance(IDEAL, 300)
    with pytest.raises(ParamError):
        convert(IDEAL, -2.5)
    with pytest.raises(ParamError):
        error_lsb(IDEAL, float("nan"))
    with pytest.raises(ParamError):
        worst_error(IDEAL, 1)
    with pytest.raises(ParamError):
        ladder_weights(-0.1)


@pytest.mark.parametrize("offset, ones, state", [(0.0, 5, -48), (0.08, 6, -48), (-0.08, 5, 672)])
def test_comparator_offset_by_hand(offset, ones, state):
    # the N = 8 count of test_count_by_hand with 0.08 V x 3 pF = 240 fC added before each decision:
    # +240 fC turns the decision on -108 fC to a one, -240 fC turns the decisions on 168 and 228 fC to zeros
    params = replace(IDEAL, cycles=8, comparator_offset=offset)
    hand, count = 0, 0
    for _ in range(params.cycles):
        decision = 1 if hand + offset * 3000 >= 0 else -1
        count += decision == 1
        hand += 84 - decision * 360
    count += hand + offset * 3000 >= 0
    assert (count, hand) == (ones, state)

    result = convert(params, 0.07)
    assert result.ones[0] == ones
    assert result.charge_fc[0] == pytest.approx(state, abs=1e-9)


def test_finite_ota_gain_by_hand():
    # Two cycles at A0 = 10 and dC = 0.2 pF, ICMFB ideal. Each summing node sits at +-vo / (2 A0) from vcmi, so
    # the differential charge balance divides by cint + (total+ + total-) / (2 A0), and the p1 reset of sense, Cref
    # and Cicm throws away what they held; Cint keeps cint vo (1 + 1 / A0).
    gain, dc = 10.0, 0.2
    params = replace(IDEAL, cycles=2, ota_gain=gain)
    half = 0.5 / gain
    packet, reference = 1.2 * dc, 1.2 * 0.15
    rest = 3.0 + 0.35 + 0.15
    sense = 5.5 + dc

    first = (packet - 2 * reference) / (3.0 + (rest + sense + rest) * half)
    decision = 1 if first >= 0 else -1
    second = (3.0 * first * (1 + 2 * half) + packet - 2 * decision * reference) / (3.0 + (rest + rest + sense) * half)
    # -0.0330 V and 0.1351 V, against -0.040 V and 0.160 V with infinite gain
    assert first == pytest.approx(-0.0330, abs=1e-4) and second == pytest.approx(0.1351, abs=1e-4)

    result = convert(params, dc)
    assert result.charge_fc[0] == pytest.approx(3.0 * second * 1e3, rel=1e-9)
    assert result.ones[0] == 1 + (first >= 0) + (second >= 0)


# the ICMFB's residue and swing and the OTA's residue

def test_far_plate_step_by_hand():
    # The first p2 puts the packet's whole common-mode charge on the two Cicm: the far plates step by
    # -packet / (2 Cicm) from mid, 0.15 V for 0.3 pC on 1 pF, and a residue r leaves (1 - r) of that step.
    dc = 0.25
    for residue, low in ((0.0, 0.45), (0.1, 0.465)):
        params = replace(IDEAL, icmfb_pf=1.0, cycles=2, icmfb_residue=residue)
        packet = 1.2 * (params.nominal_pf + dc - trim_capacitance(params))
        assert packet == pytest.approx(0.3)
        assert convert(params, dc).far_low[0] == pytest.approx(0.6 - (1 - residue) * packet / 2) == low


def test_far_plate_held_at_the_end_of_the_swing():
    params = replace(IDEAL, icmfb_pf=1.0, cycles=2, icmfb_low=0.5, icmfb_high=0.7)
    result = convert(params, 0.25)
    assert result.far_low[0] == 0.5 and result.far_high[0] == 0.7
    inside = convert(replace(params, icmfb_low=0.44, icmfb_high=0.76), 0.25)
    assert inside.far_low[0] == pytest.approx(0.45) and inside.far_high[0] == pytest.approx(0.75)


def test_icmfb_residue_gain_by_hand():
    # The residue leaves r packet of common-mode charge on the summing nodes, r packet / C_T on each of them;
    # sense carries sense r packet / C_T of it into the next reset, on the node that took the packet, so the
    # gain falls by r sense / C_T, with C_T = 2 (Cint + Cicm + Cref) + sense. 0.0439 for r = 0.1.
    residue = 0.1
    params = replace(IDEAL, icmfb_pf=1.0, sense_pf=6.7, icmfb_residue=residue)
    total = 2 * (3.0 + 1.0 + 0.15) + 6.7
    result = convert(params, [-0.25, 0.25])
    gain = (result.estimate_pf[1] - result.estimate_pf[0]) / 0.5
    assert gain - 1 == pytest.approx(-residue * 6.7 / total, rel=0.05)


def test_ota_residue_leaves_no_gain_error():
    # The OTA's residue follows the step, and the steps of a conversion add up to its bounded final state.
    params = replace(IDEAL, icmfb_pf=1.0, sense_pf=6.7, ota_residue=0.1)
    assert worst_error(params, 21) <= 1.0
    # and it adds nothing to the ICMFB's residue, however small it is
    icmfb = replace(params, ota_residue=0.0, icmfb_residue=0.1)
    for small in (1e-6, 1e-3):
        both = replace(icmfb, ota_residue=small)
        assert error_lsb(both, [-0.25, 0.25]) == pytest.approx(error_lsb(icmfb, [-0.25, 0.25]), abs=0.5)


def test_switched_icmfb_cancels_a_constant_level():
    # A regulated level off vcmi is reset into sense at alternating sign under the swap.
    for level in (-6e-3, 6e-3):
        assert worst_error(replace(IDEAL, icmfb_pf=1.0, sense_pf=6.7, replica_offset=level), 21) <= 0.5 + 1e-9
