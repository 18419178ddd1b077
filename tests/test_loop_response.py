import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop_response import crossover, phase_margin  # noqa: E402

R, C1, C2 = 8e3, 47e-12, 3e-12
GAIN = 50e6


def test_third_order_at_its_best_crossover():
    # Hand calculation: tau_z = R C1 = 376 ns, tau_p = R C1 C2 / (C1 + C2) = 22.56 ns; the phase peaks at
    # 1 / sqrt(tau_z tau_p) = 1.08576e7 rad/s (1.72805 MHz) with 76.2364 - 13.7636 = 62.4728 degrees, and
    # |L| = 1 there needs icp gain = 24 (C1 + C2) w^2 x 0.244949 = 3.46519e4 A Hz/V.
    icp = 3.46519e4 / GAIN
    frequency, margin = phase_margin(icp, GAIN, R, C1, C2)
    assert frequency == pytest.approx(1.72805e6, rel=1e-4)
    assert margin == pytest.approx(62.4728, abs=0.01)


def test_second_order_at_45_degrees():
    # Without C2 the phase is -180 + atan(w tau_z): 45 degrees at w = 1 / tau_z = 2.65957e6 rad/s (423.28 kHz),
    # where |L| = icp gain sqrt 2 / (24 C1 w^2) = 1 needs icp gain = 5641.8 A Hz/V.
    frequency, margin = phase_margin(5641.8 / GAIN, GAIN, R, C1, 0.0)
    assert frequency == pytest.approx(423.28e3, rel=1e-4)
    assert margin == pytest.approx(45.0, abs=0.01)


def test_double_current_raises_crossover_and_delay_costs_phase():
    icp = 3.46519e4 / GAIN
    base = crossover(icp, GAIN, R, C1, C2)
    assert crossover(2 * icp, GAIN, R, C1, C2) > 1.5 * base
    _, margin = phase_margin(icp, GAIN, R, C1, C2)
    _, delayed = phase_margin(icp, GAIN, R, C1, C2, delay=1e-9)
    assert margin - delayed == pytest.approx(360 * 1.72805e6 * 1e-9, abs=0.01)


@pytest.mark.parametrize("bad", [0.0, -1e-3, float("nan"), None])
def test_bad_current_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        crossover(bad, GAIN, R, C1, C2)
