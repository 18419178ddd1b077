import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from common import Failure  # noqa: E402


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.8, 0.0)


def test_divide_ratios_count_24_output_cycles_a_divider_cycle():
    time = np.arange(0, 60e-9, 1e-12)
    output = square(time, 1 / 2.4e9, 0.1e-9)
    fdiv = square(time, 24 / 2.4e9, 0.05e-9)
    ratios = loop.divide_ratios(time, fdiv, output, 0.9, 1e-9)
    assert ratios and set(ratios) == {24}


def test_divide_ratios_see_a_wrong_divider():
    time = np.arange(0, 60e-9, 1e-12)
    output = square(time, 1 / 2.4e9, 0.1e-9)
    fdiv = square(time, 23 / 2.4e9, 0.05e-9)
    assert set(loop.divide_ratios(time, fdiv, output, 0.9, 1e-9)) == {23}


def test_divide_ratios_need_two_divider_edges():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(Failure):
        loop.divide_ratios(time, np.zeros_like(time), square(time, 1 / 2.4e9), 0.9, 0.0)


def test_correction_fraction_in_both_signs():
    assert loop.correction_fraction([500e-12, 300e-12, 100e-12]) == pytest.approx(0.2)
    assert loop.correction_fraction([-500e-12, -300e-12, -100e-12]) == pytest.approx(0.2)


def test_correction_fraction_shows_a_wrong_sign_and_an_overshoot():
    assert loop.correction_fraction([500e-12, 600e-12]) == pytest.approx(1.2)
    assert loop.correction_fraction([500e-12, -100e-12]) == pytest.approx(-0.2)


def test_correction_fraction_refuses_garbled_input():
    for offsets in ([], [1e-12], [0.0, 1e-12], [1e-12, float("nan")]):
        with pytest.raises(Failure):
            loop.correction_fraction(offsets)


def test_stand_in_carries_the_curve_and_the_delay():
    text = loop.stand_in([(0.5, 2.41e9), (0.8, 2.4e9)], 300e-12, 1.8, (4.2e-12, 850.0))
    assert "cntl_array=[0.50000 0.80000]" in text
    assert "freq_array=[2.410000e+09 2.400000e+09]" in text
    assert "rise_delay=3.0000e-10" in text
    assert "rvaractor vtune varactor 850" in text
    assert "cvaractor varactor VSS 4.2000e-12" in text
