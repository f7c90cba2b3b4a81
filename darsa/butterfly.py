import math

import numpy as np

MIN_POINTS = 50
SPAN_TOLERANCE = 0.01


class SweepError(ValueError):
    """A transfer curve that cannot give a noise margin."""


def check_curve(vin, vout, vdd, name="curve"):
    """Return a transfer curve as two float arrays, or raise SweepError.

    The input axis must rise strictly, every value must be finite, and the
    input must run from 0 to vdd within SPAN_TOLERANCE of vdd.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not math.isfinite(vdd) or vdd <= 0:
        raise SweepError(f"{name}: supply {vdd!r} is not a positive number")
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise SweepError(f"{name}: input and output must be 1-D arrays of one length")
    if vin.size < MIN_POINTS:
        raise SweepError(f"{name}: {vin.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise SweepError(f"{name}: values that are not finite")
    if np.any(np.diff(vin) <= 0):
        raise SweepError(f"{name}: input axis does not rise monotonically")

    tolerance = SPAN_TOLERANCE * vdd
    if abs(vin[0]) > tolerance or abs(vin[-1] - vdd) > tolerance:
        raise SweepError(
            f"{name}: input runs from {vin[0]:.4g} V to {vin[-1]:.4g} V, "
            f"not 0 to {vdd:.4g} V")
    if np.any(vout < -tolerance) or np.any(vout > vdd + tolerance):
        raise SweepError(f"{name}: output leaves the supply range")
    return vin, vout


def _rotated(x, y):
    """Coordinates along (u) and across (v) the 45 degree diagonal."""
    return (x - y) / math.sqrt(2.0), (x + y) / math.sqrt(2.0)


def largest_squares(curve_a, curve_b, vdd):
    """Sides of the largest squares in the two lobes of a butterfly.

    curve_a is (q, qb) with Q forced and QB read; curve_b is (qb, q) with QB
    forced and Q read. Both are drawn in the plane x = Q, y = QB. Returns
    (side_lower, side_upper): the lower lobe holds the state Q high, the upper
    lobe the state Q low. A lobe that has collapsed gives 0.

    A square in a lobe has one diagonal corner on each curve, so its side is
    the largest gap between the curves along a 45 degree line, over sqrt(2).
    The curves are taken as piecewise linear, and the gap is evaluated at
    every breakpoint of either curve, where its maximum lies.
    """
    a_in, a_out = check_curve(*curve_a, vdd, name="curve with Q forced")
    b_in, b_out = check_curve(*curve_b, vdd, name="curve with QB forced")

    u_a, v_a = _rotated(a_in, a_out)
    u_b, v_b = _rotated(b_out, b_in)
    u_b, v_b = u_b[::-1], v_b[::-1]
    if np.any(np.diff(u_a) <= 0) or np.any(np.diff(u_b) <= 0):
        raise SweepError("a transfer curve rises steeper than unity gain")

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if high <= low:
        raise SweepError("the two curves share no diagonal")
    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]

    gap = (np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)) / math.sqrt(2.0)
    side_upper = max(float(np.max(gap)), 0.0)
    side_lower = max(float(np.max(-gap)), 0.0)
    return side_lower, side_upper


def snm(curve_a, curve_b, vdd):
    """Static noise margin: the side of the square in the smaller lobe."""
    return min(largest_squares(curve_a, curve_b, vdd))
