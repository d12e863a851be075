# ----------------------------------------------------------------------
# loop_equations.py    Open and closed loop of the linear phase loop
# ----------------------------------------------------------------------
"""Phase margin and bandwidth of the PLL from its linear equations.

The phase detector gives Icp/2pi amperes a radian, the filter turns the
pump current into vctrl through its transimpedance Z(s), the ring gives
2pi Kvco/s radians a volt-second, the divider divides by N, and the
detector samples once a reference period, which is taken as a pure delay
of half a period:

    G(s) = Icp Kvco Z(s) / (N s) * exp(-s T/2)

The closed loop of output phase over reference phase is N G / (1 + G).
"""

import math

import numpy as np

NOMINAL_GAIN = 20e-6 * 16e3 * 360e6


def filter_impedance(s, r1, c1, c2, r2, c3):
    """vctrl over the pump current into cp: R1 in series with C1, C2 across, then R2 into C3."""
    s = np.asarray(s, dtype=complex)
    series = r1 + 1 / (s * c1)
    branch = r2 + 1 / (s * c3)
    node = 1 / (s * c2 + 1 / series + 1 / branch)
    return node / (1 + s * r2 * c3)


def series_rc(r, c):
    """Impedance of R in series with C, for the second-order loop."""
    return lambda s: r + 1 / (np.asarray(s, dtype=complex) * c)


def open_loop(f_hz, icp, kvco, impedance, divide, delay):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return icp * kvco * impedance(s) / (divide * s) * np.exp(-s * delay)


def _check(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _bisect(function, low, high, count=100):
    """Root of a function that changes sign once between low and high, on a log scale."""
    f_low = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_response(icp, kvco, impedance, divide, delay, low=1e3, high=1e9):
    """Unity-gain frequency, phase margin and closed-loop -3 dB bandwidth of the loop.

    The search runs from `low` to `high` Hz. The magnitude of a type-2
    loop falls through 1 once, and the bandwidth is the first frequency
    above it where |G/(1+G)| falls below 1/sqrt(2).
    """
    icp, kvco, divide = _check("icp", icp), _check("kvco", kvco), _check("divide", divide)
    delay = float(delay)
    if not math.isfinite(delay) or delay < 0:
        raise ValueError(f"delay must be finite and not negative, got {delay}")

    def gain(f):
        return open_loop(f, icp, kvco, impedance, divide, delay)

    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    magnitude = np.abs(gain(grid))
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ValueError(f"the loop gain does not fall through 1 between {low:g} and {high:g} Hz")
    k = int(np.flatnonzero(above[:-1] & ~above[1:])[0])
    if np.any(above[k + 1:]):
        raise ValueError("the loop gain crosses 1 more than once")
    unity = _bisect(lambda f: abs(gain(f)) - 1, grid[k], grid[k + 1])

    # The delay's phase is taken apart so that the angle never wraps
    undelayed = open_loop(unity, icp, kvco, impedance, divide, 0.0)
    margin = math.degrees(float(np.angle(-undelayed))) - math.degrees(2 * math.pi * unity * delay)

    closed = np.abs(gain(grid) / (1 + gain(grid))) - 1 / math.sqrt(2)
    start = int(np.searchsorted(grid, unity / 100))
    below = np.flatnonzero(closed[start:] < 0)
    if not below.size:
        raise ValueError(f"the closed loop does not fall 3 dB below {high:g} Hz")
    j = start + int(below[0])
    bandwidth = _bisect(lambda f: abs(gain(f) / (1 + gain(f))) - 1 / math.sqrt(2), grid[j - 1], grid[j])
    return {"unity_hz": unity, "pm_deg": margin, "bw_hz": bandwidth}


def figures(icp, kvco, r1, c1, c2, r2, c3, divide, delay):
    """loop_response of the third-order filter."""
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("r2", r2), ("c3", c3)):
        _check(name, value)
    return loop_response(icp, kvco, lambda s: filter_impedance(s, r1, c1, c2, r2, c3), divide, delay)


def gain_product(icp, r1, kvco):
    """Icp R1 Kvco in hertz, the product that sets the loop's gain."""
    return _check("icp", icp) * _check("r1", r1) * _check("kvco", kvco)
