"""Open-loop gain of the linear Gaurel loop: crossover frequency and phase margin."""

import cmath
import math

DIVIDE = 24


def open_loop(frequency, icp, gain, r, c1, c2, divide=DIVIDE, delay=0.0):
    """L(j 2 pi f) for pump current icp (A), oscillator gain (Hz/V) and the filter R, C1, C2 (C2 with cvtune).

    The pump gives icp / 2 pi per radian and the oscillator 2 pi gain per volt, so the two 2 pi cancel.
    A pure delay (divider, PFD reset) only adds phase."""
    s = 2j * math.pi * frequency
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * gain * impedance / (divide * s) * cmath.exp(-s * delay)


def crossover(icp, gain, r, c1, c2, divide=DIVIDE, delay=0.0):
    """Frequency (Hz) where |L| = 1, by bisection on a log scale; |L| falls monotonically with frequency."""
    for name, value in (("icp", icp), ("gain", gain), ("r", r), ("c1", c1)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if not (math.isfinite(c2) and c2 >= 0):
        raise ValueError(f"c2 must be zero or positive, not {c2!r}")
    low, high = 1.0, 1e12
    if abs(open_loop(low, icp, gain, r, c1, c2, divide)) < 1 or abs(open_loop(high, icp, gain, r, c1, c2, divide)) > 1:
        raise ValueError("no crossover between 1 Hz and 1 THz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, gain, r, c1, c2, divide)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(icp, gain, r, c1, c2, divide=DIVIDE, delay=0.0):
    """(crossover in Hz, phase margin in degrees)."""
    frequency = crossover(icp, gain, r, c1, c2, divide, delay)
    angle = math.degrees(cmath.phase(open_loop(frequency, icp, gain, r, c1, c2, divide, delay)))
    if angle > 0:
        angle -= 360
    return frequency, 180 + angle
