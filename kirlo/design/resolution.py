"""Resolution of an incremental converter against its cycle count."""

import math
from numbers import Integral, Real


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def bits(order, n, coefficients=None):
    """Equation 2.37 of Data Converters for Sensor Interfaces and Space Applications, section 2.2.2.2."""
    order = _whole(order, "order")
    n = _whole(n, "n")
    if order < 1:
        raise ValueError(f"order must be at least 1, got {order}")
    if n < order + 1:
        raise ValueError(f"n must be at least order + 1 = {order + 1}, got {n}")

    # accumulation gains
    if coefficients is None:
        coefficients = (1.0,) * order
    if isinstance(coefficients, (str, bytes)) or not hasattr(coefficients, "__len__"):
        raise ValueError(f"coefficients must be a sequence of {order} numbers, got {coefficients!r}")
    if len(coefficients) != order:
        raise ValueError(f"coefficients must hold {order} numbers, got {len(coefficients)}")
    gains = [_real(c, "coefficient") for c in coefficients]
    if any(c <= 0 for c in gains):
        raise ValueError(f"coefficients must be positive, got {list(coefficients)}")

    # (N-1)(N-2)...(N-L) / L! is C(N-1, L), kept exact for large N
    return math.log2(math.comb(n - 1, order)) + sum(math.log2(c) for c in gains)


def required_cycles(order, target_bits, coefficients=None):
    """Least N for which bits(order, N) reaches target_bits."""
    order = _whole(order, "order")
    target = _real(target_bits, "target_bits")
    low = order + 1
    if bits(order, low, coefficients) >= target:
        return low

    # bracket, then bisect on the monotonic bits()
    high = 2 * low
    while bits(order, high, coefficients) < target:
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if bits(order, middle, coefficients) >= target:
            high = middle
        else:
            low = middle
    return high


# Equation 2.37 is the decimation gain and holds only while the last integrator ends within
# +/-Vref. A 1-bit second-order loop leaves up to about 2.7 Vref at half scale and overloads
# near full scale, so its error-bound resolution is 1.4 bits or more below SECOND_ORDER_BITS.
FIRST_ORDER_BITS = bits(1, 1024)
SECOND_ORDER_BITS = bits(2, 1024)

assert round(FIRST_ORDER_BITS) == 10, FIRST_ORDER_BITS
assert round(SECOND_ORDER_BITS) == 19, SECOND_ORDER_BITS
