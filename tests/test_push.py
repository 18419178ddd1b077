import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(MODEL))
spec = importlib.util.spec_from_file_location("push", MODEL / "push.py")
push = importlib.util.module_from_spec(spec)
spec.loader.exec_module(push)

CARRIER = 2.4e9
STEP = 1e-12


def pushed_tank(ripple_frequency, deviation, stop, phase=0.0, drift=0.0):
    """Differential tank voltage whose frequency moves by deviation at the ripple frequency."""
    time = np.arange(0.0, stop, STEP)
    instantaneous = CARRIER + drift * time + deviation * np.sin(2 * math.pi * ripple_frequency * time + phase)
    cycles = np.cumsum(instantaneous) * STEP
    return time, 0.5 * np.sin(2 * math.pi * cycles + 0.3)


# sine fit and per-cycle frequency

def test_fit_recovers_amplitude_from_tank_cycles():
    time, tank = pushed_tank(10e6, 0.9e6, 220e-9, phase=0.7)
    middles, frequencies = push.cycle_frequencies(time, tank)
    kept = middles >= 20e-9
    amplitude, _ = push.fit_sine(middles[kept], frequencies[kept], 10e6)
    assert amplitude == pytest.approx(0.9e6, rel=0.02)


def test_fit_ignores_slow_drift():
    time, tank = pushed_tank(10e6, 0.3e6, 220e-9, drift=5e6 / 200e-9)
    middles, frequencies = push.cycle_frequencies(time, tank)
    amplitude, _ = push.fit_sine(middles, frequencies, 10e6)
    assert amplitude == pytest.approx(0.3e6, rel=0.05)


def test_fit_of_plain_sine():
    t = np.linspace(0, 300e-9, 400)
    amplitude, phase = push.fit_sine(t, 2.4e9 + 4e5 * np.sin(2 * math.pi * 10e6 * t + 1.0), 10e6)
    assert amplitude == pytest.approx(4e5, rel=1e-6)
    assert phase == pytest.approx(1.0, abs=1e-6)


def test_fit_needs_the_periods():
    t = np.linspace(0, 150e-9, 400)
    with pytest.raises(push.waveform.WaveformError):
        push.fit_sine(t, np.sin(2 * math.pi * 10e6 * t), 10e6, periods_needed=2)


def test_fit_refuses_garbled_samples():
    t = np.linspace(0, 300e-9, 400)
    y = np.sin(2 * math.pi * 10e6 * t)
    y[17] = np.nan
    with pytest.raises(push.waveform.WaveformError):
        push.fit_sine(t, y, 10e6)
    with pytest.raises(push.waveform.WaveformError):
        push.fit_sine(t, y[:-1], 10e6)


def test_window_frequency_of_a_steady_tank():
    time, tank = pushed_tank(10e6, 0.0, 30e-9)
    assert push.window_frequency(time, tank, 10e-9) == pytest.approx(CARRIER, rel=1e-5)


def test_flat_tank_fails():
    time = np.arange(0.0, 30e-9, STEP)
    with pytest.raises(push.waveform.WaveformError):
        push.window_frequency(time, np.full_like(time, 0.01), 10e-9)
    with pytest.raises(push.waveform.WaveformError):
        push.cycle_frequencies(time, np.full_like(time, 0.01))


# pushing arithmetic

def test_pushing_sign_and_scale():
    assert push.pushing(2.4000e9, 2.4003e9, 1.75, 1.85) == pytest.approx(3e6)
    assert push.pushing(2.4003e9, 2.4000e9, 1.75, 1.85) == pytest.approx(-3e6)
    with pytest.raises(ValueError):
        push.pushing(2.4e9, 2.4e9, 1.8, 1.8)


def test_bound_adds_magnitudes():
    assert push.bound(0.05, -60e6, 0.2e6) == pytest.approx(3.2e6)
    assert push.bound(0.05, 60e6, -0.2e6) == pytest.approx(3.2e6)
    assert push.bound(0.1, 60e6, 0.0) == pytest.approx(6e6)


def test_rejection():
    assert push.rejection_db(0.02) == pytest.approx(-33.979, abs=1e-3)
    assert push.rejection_db(0.5) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        push.rejection_db(0.0)


# phase margin

def single_pole_loop(gain, pole, second):
    frequency = np.logspace(3, 9, 241)
    loop = gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))
    return frequency, np.abs(loop), np.degrees(np.angle(loop))


def test_phase_margin_of_two_poles():
    gain, pole, second = 1000.0, 1e3, 1e6
    frequency, magnitude, phase = single_pole_loop(gain, pole, second)
    margin, crossing = push.phase_margin(frequency, magnitude, phase)
    # exact crossover of the two-pole loop
    w = np.sqrt((-(pole**2 + second**2) + np.sqrt((pole**2 + second**2) ** 2 + 4 * (gain**2 - 1) * pole**2 * second**2)) / 2)
    expected = 180 - np.degrees(np.arctan(w / pole) + np.arctan(w / second))
    assert crossing == pytest.approx(w, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 55


def test_phase_margin_across_the_wrap():
    frequency, magnitude, phase = single_pole_loop(1e4, 1e3, 1e5)
    wrapped = (phase + 180) % 360 - 180
    assert push.phase_margin(frequency, magnitude, wrapped)[0] == pytest.approx(
        push.phase_margin(frequency, magnitude, phase)[0], abs=1e-9)


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(push.waveform.WaveformError):
        push.phase_margin(frequency, np.full(10, 5.0), np.zeros(10))
    with pytest.raises(push.waveform.WaveformError):
        push.phase_margin(frequency, np.full(10, 0.5), np.zeros(10))
    with pytest.raises(push.waveform.WaveformError):
        push.phase_margin(frequency, np.full(9, 5.0), np.zeros(10))


# preset band

def test_nearest_band_both_orders():
    assert push.nearest_band({7: 2.41e9, 8: 2.39e9}, 2.392e9) == 8
    assert push.nearest_band({8: 2.39e9, 7: 2.41e9}, 2.392e9) == 8
    assert push.nearest_band({7: 2.41e9, 8: 2.39e9}, 2.408e9) == 7
    assert push.nearest_band({8: 2.39e9, 7: 2.41e9}, 2.408e9) == 7
    with pytest.raises(ValueError):
        push.nearest_band({}, 2.4e9)


# inputs from ngspice

def test_missing_figure_fails():
    with pytest.raises(push.Failure):
        push.figure({"h_dc": 0.01}, "h_1m", "push_transfer")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        push.waveform.read_wrdata(tmp_path / "absent.dat", ["magnitude", "phase"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency magnitude frequency phase\n1e3 10 1e3 -5\n1e4 x1 1e4 -20\n")
    with pytest.raises(push.waveform.WaveformError):
        push.waveform.read_wrdata(garbled, ["magnitude", "phase"])


def test_bench_without_corner_fails(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VBG", "FREF", "TEMP"):
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    monkeypatch.setattr(sys, "argv", ["push.py"])
    assert push.main() == 1
    assert "SIGNOFF_" in capsys.readouterr().err
