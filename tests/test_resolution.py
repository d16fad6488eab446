import math

import numpy as np
import pytest

from kirlo.design.resolution import FIRST_ORDER_BITS, SECOND_ORDER_BITS, bits, required_cycles

REFERENCE = 1.0
TOLERANCE = 0.1

# Comparator weights on the input and then on each integrator, every c = 1 and one DAC.
# First order: the comparator also sees the input sample, which keeps the residue within
# +/-Vref as the thesis assumes. A plain delayed integrator makes its first decision on the
# reset value and ends up to 2 Vref off at the ends of the range.
# Second order: the feed-forward loop of Data Converters for Sensor Interfaces and Space
# Applications, section 2.2.2.2, with weights 2 and 1 on the integrators so that the linear
# NTF is (1 - z^-1)^2. It is stable with c1 = c2 = 1, so Boser-Wooley is not needed.
LOOPS = {1: (1.0, 1.0), 2: (1.0, 2.0, 1.0)}

FULL_RANGE = np.linspace(-REFERENCE, REFERENCE, 200_001)[1:-1]


def modulate(vin, n, weights):
    """Residue of the last integrator and the bitstream after n - 1 cycles from reset."""
    order = len(weights) - 1
    states = [np.zeros_like(vin) for _ in range(order)]
    stream = np.empty((n - 1,) + vin.shape, dtype=np.int8)
    for k in range(n - 1):
        sense = weights[0] * vin + sum(weight * state for weight, state in zip(weights[1:], states))
        decision = np.where(sense >= 0, 1, -1).astype(np.int8)
        stream[k] = decision

        # delayed integrators, last first
        for stage in range(order - 1, 0, -1):
            states[stage] = states[stage] + states[stage - 1]
        states[0] = states[0] + vin - REFERENCE * decision
    return states[-1], stream


def decimate(stream, order):
    """Counter for first order, cascade of integrators above, clocked like the loop."""
    sums = [np.zeros(stream.shape[1:]) for _ in range(order)]
    for decision in stream:
        for stage in range(order - 1, 0, -1):
            sums[stage] = sums[stage] + sums[stage - 1]
        sums[0] = sums[0] + decision
    return sums[-1]


def convert(order, vin, n):
    """Residue, output code and quantisation error of an ideal converter."""
    residue, stream = modulate(vin, n, LOOPS[order])
    code = decimate(stream, order)
    full_scale = decimate(np.ones((n - 1,)), order)
    error = vin - REFERENCE * code / full_scale
    return residue, code, error


def ratio_bits(residue, error):
    # equation 2.29, residue over the largest error
    return math.log2(np.abs(residue).max() / np.abs(error).max())


def level_bits(code):
    # V_FS / V_LSB as steps between distinct codes
    return math.log2(np.unique(code).size - 1)


def bound_bits(error):
    # equation 2.28, |eps| < V_LSB / 2 with V_FS = 2 Vref
    return math.log2(REFERENCE / np.abs(error).max())


# closed forms

@pytest.mark.parametrize("n", [2, 3, 17, 1024, 10**6])
def test_first_order_closed_form(n):
    assert bits(1, n) == pytest.approx(math.log2(n - 1))


@pytest.mark.parametrize("n", [3, 4, 17, 1024, 10**6])
def test_second_order_closed_form(n):
    assert bits(2, n) == pytest.approx(math.log2((n - 1) * (n - 2) / 2))


def test_coefficients_scale_the_gain():
    assert bits(2, 1024, (0.5, 0.5)) == pytest.approx(SECOND_ORDER_BITS - 2)
    assert bits(3, 100, [2, 1, 1]) == pytest.approx(math.log2(2 * 99 * 98 * 97 / 6))


def test_thesis_figures():
    assert FIRST_ORDER_BITS == bits(1, 1024)
    assert SECOND_ORDER_BITS == bits(2, 1024)
    assert round(FIRST_ORDER_BITS) == 10
    assert round(SECOND_ORDER_BITS) == 19


# limits and garbled inputs

def test_smallest_cycle_counts():
    assert bits(1, 2) == 0.0
    assert bits(3, 4) == 0.0


@pytest.mark.parametrize("order, n", [
    (0, 1024), (-1, 1024), (1, 1), (2, 2), (3, 3), (1, 1.5), (1.0, 1024), ("2", 1024), (2, "1024"),
    (True, 1024), (2, None),
])
def test_garbled_arguments(order, n):
    with pytest.raises(ValueError):
        bits(order, n)


@pytest.mark.parametrize("coefficients", [
    (1.0,), (1.0, 1.0, 1.0), (1.0, 0.0), (1.0, -0.5), (1.0, float("nan")), (1.0, float("inf")), "11",
    ("1", 1.0), 1.0,
])
def test_garbled_coefficients(coefficients):
    with pytest.raises(ValueError):
        bits(2, 1024, coefficients)


# required cycles

@pytest.mark.parametrize("order, target, expected", [(1, 10, 1025), (2, 19, 1026)])
def test_required_cycles(order, target, expected):
    n = required_cycles(order, target)
    assert n == expected
    assert bits(order, n) >= target
    assert bits(order, n - 1) < target


@pytest.mark.parametrize("order, target", [(1, 9.99), (2, 18.99), (3, 24.5), (2, 40)])
def test_required_cycles_is_least(order, target):
    n = required_cycles(order, target)
    assert bits(order, n) >= target
    assert bits(order, n - 1) < target


def test_required_cycles_floor():
    assert required_cycles(1, 0) == 2
    assert required_cycles(2, -3) == 3


@pytest.mark.parametrize("order, target", [(0, 10), (1, "10"), (1, float("nan")), (1.5, 10), (1, None)])
def test_required_cycles_garbled(order, target):
    with pytest.raises(ValueError):
        required_cycles(order, target)


# brute force against ideal loops

@pytest.mark.parametrize("order, n", [(1, 3), (2, 5), (2, 64), (3, 40)])
def test_decimator_gain(order, n):
    assert decimate(np.ones((n - 1,)), order) == pytest.approx(2 ** bits(order, n))


def test_first_order_loop():
    residue, code, error = convert(1, FULL_RANGE[::5], 1024)
    assert np.abs(residue).max() <= REFERENCE
    for measured in (bound_bits(error), level_bits(code), ratio_bits(residue, error)):
        assert measured == pytest.approx(FIRST_ORDER_BITS, abs=TOLERANCE)


@pytest.mark.parametrize("n", [16, 32, 64, 128])
def test_second_order_loop_dense(n):
    residue, code, error = convert(2, FULL_RANGE, n)
    assert level_bits(code) == pytest.approx(bits(2, n), abs=TOLERANCE)
    assert ratio_bits(residue, error) == pytest.approx(bits(2, n), abs=TOLERANCE)


def test_second_order_loop_random():
    vin = np.random.default_rng(2016).uniform(-REFERENCE, REFERENCE, 20_000)
    residue, _, error = convert(2, vin, 1024)
    assert ratio_bits(residue, error) == pytest.approx(SECOND_ORDER_BITS, abs=TOLERANCE)


def test_second_order_residue_exceeds_reference():
    # Equation 2.37 assumes |V_res| < Vref. The 1-bit second-order loop ends near 2.7 Vref at
    # half scale, so its error bound falls 1 to 2 bits short of SECOND_ORDER_BITS.
    vin = np.random.default_rng(2016).uniform(-REFERENCE / 2, REFERENCE / 2, 20_000)
    residue, _, error = convert(2, vin, 1024)
    assert 2 * REFERENCE < np.abs(residue).max() < 4 * REFERENCE
    assert SECOND_ORDER_BITS - 2 < bound_bits(error) < SECOND_ORDER_BITS - 1
