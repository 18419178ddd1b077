import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("spur", BENCHES / "spur.py")
spur = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spur)
WaveformError = spur.waveform.WaveformError

FREF = 100e6
PERIOD = 1 / FREF


def uneven_times(cycles, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 60e-12, size=int(cycles * PERIOD / 2e-12))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= cycles * PERIOD]


def test_pure_sine_amplitude():
    t = uneven_times(12)
    v = 0.8 + 1e-3 * np.sin(2 * np.pi * FREF * t + 0.4)
    first, second = spur.harmonic_amplitudes(t, v, FREF, 10)
    assert first == pytest.approx(1e-3, rel=0.01)
    assert second < 2e-5


def test_second_harmonic_lands_in_its_own_bin():
    t = uneven_times(12)
    v = 0.5e-3 * np.cos(2 * np.pi * 2 * FREF * t)
    first, second = spur.harmonic_amplitudes(t, v, FREF, 10)
    assert second == pytest.approx(0.5e-3, rel=0.01)
    assert first < 1e-5


def test_drift_is_removed():
    t = uneven_times(12)
    ramp = 0.8 + 2e-3 * t / PERIOD
    v = ramp + 0.3e-3 * np.sin(2 * np.pi * FREF * t) + 0.2e-3 * np.sin(4 * np.pi * FREF * t + 1.0)
    first, second = spur.harmonic_amplitudes(t, v, FREF, 10)
    assert first == pytest.approx(0.3e-3, rel=0.01)
    assert second == pytest.approx(0.2e-3, rel=0.01)


def test_pulse_train_components():
    # a 1 ns pulse of 10 mV each cycle, 1 ps edges: components 2 a sin(pi k d / T) / (pi k)
    starts = np.arange(13) * PERIOD
    corner_times = np.concatenate((starts, starts + 1e-12, starts + 1e-9, starts + 1.001e-9))
    corner_values = np.concatenate((np.zeros(13), np.full(26, 10e-3), np.zeros(13)))
    order = np.argsort(corner_times)
    t = np.unique(np.concatenate((uneven_times(12), corner_times)))
    t = t[t <= 12 * PERIOD]
    v = np.interp(t, corner_times[order], corner_values[order])
    first, second = spur.harmonic_amplitudes(t, v, FREF, 10, points=20000)
    assert first == pytest.approx(2 * 10e-3 * math.sin(math.pi * 0.1) / math.pi, rel=0.02)
    assert second == pytest.approx(2 * 10e-3 * math.sin(2 * math.pi * 0.1) / (2 * math.pi), rel=0.02)


def test_sideband_arithmetic():
    # 50 MHz/V and 1 mV at 100 MHz: index 0.5e-3, sideband 2.5e-4
    assert spur.sideband_dbc(50e6, 1e-3, 100e6) == pytest.approx(20 * math.log10(2.5e-4), abs=1e-9)
    assert spur.sideband_dbc(50e6, 2e-3, 100e6) - spur.sideband_dbc(50e6, 1e-3, 100e6) == pytest.approx(6.0206, abs=1e-3)
    assert spur.sideband_dbc(50e6, 1e-3, 200e6) == pytest.approx(20 * math.log10(1.25e-4), abs=1e-9)
    assert spur.sideband_dbc(50e6, 0.0, 100e6) == -math.inf


def test_larger_sideband_taken_either_way():
    t = uneven_times(12)
    low_first = 1e-3 * np.sin(2 * np.pi * FREF * t) + 0.1e-3 * np.sin(4 * np.pi * FREF * t)
    worst, components, sidebands = spur.reference_spur(t, low_first, FREF, 50e6)
    assert worst == sidebands[0] == pytest.approx(20 * math.log10(50e6 * 1e-3 / 2e8), abs=0.1)
    high_second = 0.1e-3 * np.sin(2 * np.pi * FREF * t) + 4e-3 * np.sin(4 * np.pi * FREF * t)
    worst, components, sidebands = spur.reference_spur(t, high_second, FREF, 50e6)
    assert worst == sidebands[1] == pytest.approx(20 * math.log10(50e6 * 4e-3 / 4e8), abs=0.1)


@pytest.mark.parametrize("time, values, cycles", [
    (np.array([]), np.array([]), 10),
    (np.linspace(0, 5 * PERIOD, 500), np.zeros(500), 10),
    (np.linspace(0, 12 * PERIOD, 500), np.full(500, np.nan), 10),
    (np.linspace(12 * PERIOD, 0, 500), np.zeros(500), 10),
    (np.linspace(0, 12 * PERIOD, 500), np.zeros(499), 10),
    (np.linspace(0, 12 * PERIOD, 500), np.zeros(500), 1),
])
def test_bad_input_fails(time, values, cycles):
    with pytest.raises(WaveformError):
        spur.harmonic_amplitudes(time, values, FREF, cycles)


def test_bad_sideband_input_fails():
    with pytest.raises(ValueError):
        spur.sideband_dbc(0, 1e-3, 100e6)
    with pytest.raises(ValueError):
        spur.sideband_dbc(50e6, 1e-3, -1)


def test_spur_refuses_a_code_outside_the_pump():
    with pytest.raises(spur.Failure):
        spur.spur_figures(None, 55e6, 0.8, 16)


def test_next_offset_steps_then_takes_the_secant():
    # net charge falls 0.55 fC a ps and crosses zero at 266 ps
    def charge(offset):
        return -0.55e-15 * (offset - 266e-12) / 1e-12
    first = [(250e-12, charge(250e-12))]
    assert spur.next_offset(first) == pytest.approx(280e-12)
    second = first + [(280e-12, charge(280e-12))]
    assert spur.next_offset(second) == pytest.approx(266e-12)
    # either order of the last two gives the same zero
    assert spur.next_offset(second[::-1]) == pytest.approx(266e-12)
    # a run within tolerance stays where it is
    assert spur.next_offset(second + [(266.5e-12, 0.3e-15)]) == pytest.approx(266.5e-12)


def test_next_offset_steps_by_the_pump_gain_where_given():
    # 0.55 mA moves the net charge 0.55 fC a ps
    assert spur.next_offset([(250e-12, 8.8e-15)], 0.55e-3) == pytest.approx(266e-12)
    # a final run repeated at the same offset steps again rather than taking a secant of zero width
    tried = [(266.5e-12, 1.65e-15), (266.5e-12, -1.1e-15)]
    assert spur.next_offset(tried, 0.55e-3) == pytest.approx(264.5e-12)
    assert spur.next_offset(tried) == pytest.approx(266.5e-12 + spur.OFFSET_TRY)


def test_next_offset_refuses_a_flat_or_missing_search():
    with pytest.raises(spur.Failure):
        spur.next_offset([(250e-12, 5e-15), (280e-12, 5e-15)])
    with pytest.raises(spur.Failure):
        spur.next_offset([])
