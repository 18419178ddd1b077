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


def test_estimate_adds_magnitudes():
    assert push.estimate(0.05, -60e6, 0.2e6) == pytest.approx(3.2e6)
    assert push.estimate(0.05, 60e6, -0.2e6) == pytest.approx(3.2e6)
    assert push.estimate(0.1, 60e6, 0.0) == pytest.approx(6e6)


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

def bank(band):
    """Tank frequency of a 2 nH coil on 1.55 pF plus 35 fF a band step."""
    return 1 / (2 * math.pi * math.sqrt(2e-9 * (1.55e-12 + band * 35e-15)))


class Oscillator:
    """Stands in for the oscillator runs; records every session's points and settings."""

    def __init__(self, frequency=bank):
        self.sessions, self.frequency = [], frequency

    def __call__(self, corner, points, step, stop, cycles, ic, tail, name):
        self.sessions.append({"points": list(points), "step": step, "stop": stop, "cycles": cycles, "ic": ic,
                              "name": name})
        return [{"frequency": self.frequency(band), "amplitude": 0.8} for band, _ in points]


class Place:
    def __init__(self, fref, folder):
        self.fref, self.folder, self.name, self.vdd = fref, folder, "tt", 1.8


@pytest.mark.parametrize("band", [0, 3, 7, 12, 15])
def test_preset_measures_only_the_bands_it_needs(monkeypatch, tmp_path, capsys, band):
    oscillator = Oscillator()
    monkeypatch.setattr(push.vco, "oscillator_runs", oscillator)
    assert push.preset(Place(bank(band) / 24 * 1.0005, tmp_path), None) == (band, push.VTUNE)
    measured = [b for session in oscillator.sessions for b, _ in session["points"]]
    assert len(measured) <= 6
    assert len({session["name"] for session in oscillator.sessions}) == len(oscillator.sessions)
    for session in oscillator.sessions:
        assert (session["step"], session["stop"], session["cycles"], session["ic"]) == (
            push.vco.STEP, push.vco.STOP, push.vco.CYCLES, push.vco.INITIAL)
        assert {v for _, v in session["points"]} == {push.VTUNE}
    # every printed band keeps its own frequency, so halves merged in the wrong order show
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {int(name[6:8]) for name in printed} == set(measured)
    for name, value in printed.items():
        corrected = push.vco.trapezoid_correction(bank(int(name[6:8])), push.vco.STEP)
        assert float(value) == pytest.approx(corrected / 1e9, abs=1e-5)


def test_preset_takes_a_given_band(monkeypatch, tmp_path):
    oscillator = Oscillator()
    monkeypatch.setattr(push.vco, "oscillator_runs", oscillator)
    assert push.preset(Place(100e6, tmp_path), 9) == (9, push.VTUNE)
    assert oscillator.sessions == []


def test_preset_fails_on_a_dead_oscillator(monkeypatch, tmp_path):
    monkeypatch.setattr(push.vco, "oscillator_runs", Oscillator(lambda band: float("nan")))
    with pytest.raises(push.Failure):
        push.preset(Place(100e6, tmp_path), None)


# sign-off figures from the stages

def stand_in_stages(monkeypatch, direct_step, around):
    ripples = {None: 1.1e6, push.VREG_NOMINAL: around}
    monkeypatch.setattr(push, "ripple", lambda corner, band, vtune, frequency, vreg_source=None: ripples[vreg_source])
    monkeypatch.setattr(push, "forced_vreg", lambda *_: {"kvreg": -26e6, "g_osc": 13e-3, "i_osc": 4.5e-3})
    monkeypatch.setattr(push, "direct_dc", lambda *_: direct_step)
    monkeypatch.setattr(push, "rail_dc", lambda *_: 0.49e6)
    monkeypatch.setattr(push, "idle_supply", lambda *_: {"g_dc": 1e-3, "i_dc": 2e-3})
    transfer = {"dc": 0.006, "100k": 0.0086, "1m": 0.02, "10m": 0.032}
    monkeypatch.setattr(push, "transfer", lambda corner, band, vtune, load: (1.349, transfer))
    monkeypatch.setattr(push, "loop_gain", lambda corner: {"0m5": (71.9, 5.6e6), "6m": (68.0, 22.6e6)})


def printed_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if not line.startswith("note:"))}


def test_signoff_takes_the_larger_direct_path(monkeypatch, capsys):
    # the 10 MHz direct path larger than the DC step, then the other way round
    for direct_step, around, larger in ((-0.08e6, 0.11e6, 0.11), (0.11e6, -0.08e6, 0.11)):
        stand_in_stages(monkeypatch, direct_step, around)
        push.signoff(None, 7, 0.8)
        out = capsys.readouterr().out
        figures = printed_figures(out)
        assert figures["f100k_mhz_per_v"] == pytest.approx(0.0086 * 26 + larger, abs=1e-4)
        assert figures["f1m_mhz_per_v"] == pytest.approx(0.02 * 26 + larger, abs=1e-4)
        assert figures["f10m_mhz_per_v"] == pytest.approx(1.1, abs=1e-4)
        assert figures["dc_mhz_per_v"] == pytest.approx(0.49, abs=1e-4)
        assert figures["direct_mhz_per_v"] == pytest.approx(abs(direct_step) / 1e6, abs=1e-4)
        assert figures["direct_10m_mhz_per_v"] == pytest.approx(abs(around) / 1e6, abs=1e-4)
        assert figures["rejection_1m_db"] == pytest.approx(-33.979, abs=1e-3)
        assert figures["pm_6m_deg"] == pytest.approx(68.0)
        assert {"cpu_ripple_s", "cpu_dc_s", "cpu_ac_s"} <= set(figures)
        assert "f100k_mhz_per_v and f1m_mhz_per_v are estimates" in out


def test_signoff_fails_when_a_stage_fails(monkeypatch):
    def dead(*_):
        raise push.Failure("push_direct: ngspice failed")

    stand_in_stages(monkeypatch, 0.08e6, 0.11e6)
    monkeypatch.setattr(push, "direct_dc", dead)
    with pytest.raises(push.Failure):
        push.signoff(None, 7, 0.8)


# pushing from vreg as the noise bench reads it

def test_vreg_pushing_keeps_its_runs(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(push, "run_deck", lambda corner, name, text: decks.append(text) or {})

    def settled_tank(path, names):
        # 5% off frequency until 10 ns, so a window that starts early shows
        high = "vreg_high" in Path(path).name
        time = np.arange(0.0, 20e-9 + 0.5e-12, 1e-12)
        frequency = np.where(time < 10e-9, 1.05, 1.0) * (CARRIER + (2.6e6 if high else 0.0))
        tank = 0.5 * np.sin(2 * math.pi * np.cumsum(frequency) * 1e-12)
        current = np.full_like(time, -4.6e-3 if high else -4.0e-3)
        return time, {"v(tank_p)": tank / 2, "v(tank_n)": -tank / 2, "i(vvreg)": current}

    monkeypatch.setattr(push.waveform, "read_wrdata", settled_tank)
    monkeypatch.setattr(push, "common", lambda *_: "* cells")
    result = push.vreg_pushing(Place(100e6, tmp_path), 7, 0.8)
    assert decks[0].count("tran 1e-12 2.0000e-08 0 1e-12") == 2
    assert result["kvreg"] == pytest.approx(26e6, rel=1e-3)
    assert result["g_osc"] == pytest.approx(6e-3)
    assert result["i_osc"] == pytest.approx(4.3e-3)


def test_transients_stay_at_one_picosecond(monkeypatch, capsys, tmp_path):
    calls = []

    def transient(corner, band, vtune, frequency, vreg_source=None, step=push.STEP):
        calls.append((frequency, vreg_source, step))
        return 1.5e6

    monkeypatch.setattr(push, "Corner", lambda: Place(100e6, tmp_path))
    monkeypatch.setattr(push, "yield_to_loop", lambda: None)
    monkeypatch.setattr(push, "ripple", transient)
    monkeypatch.setattr(sys, "argv", ["push.py", "--band", "7"])
    monkeypatch.setenv("GAUREL_PUSH_TRANSIENTS", "1")
    assert push.main() == 0
    assert sorted(calls) == [(100e3, None, 1e-12), (1e6, None, 1e-12)]
    figures = printed_figures(capsys.readouterr().out)
    assert figures["f100k_transient_mhz_per_v"] == figures["f1m_transient_mhz_per_v"] == 1.5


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
