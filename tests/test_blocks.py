import importlib.util
import sys
from pathlib import Path

from types import SimpleNamespace

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("blocks", BENCHES / "blocks.py")
blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(blocks)
WaveformError = blocks.waveform.WaveformError

RAMP = 20e-12
TIME = np.arange(0, 20e-9, 1e-12)


def square(rises, falls, low=0.0, high=1.8):
    """Linear-ramp square wave; each edge is centred on its given time."""
    corners = [(0.0, low if rises[0] < falls[0] else high)]
    for rise in rises:
        corners += [(rise - RAMP / 2, low), (rise + RAMP / 2, high)]
    for fall in falls:
        corners += [(fall - RAMP / 2, high), (fall + RAMP / 2, low)]
    corners.sort()
    times, values = zip(*corners)
    return np.interp(TIME, times, values)


def chain(input_delay_ps, output_delay_ps):
    """Input falling every ns, a stage falling after every other input fall, an output rising after every third."""
    falls = np.arange(1, 19) * 1e-9
    source = square(falls - 0.5e-9, falls, -0.15, 0.15)
    stage_falls = falls[1::2] + input_delay_ps * 1e-12
    stage = square(stage_falls - 0.6e-9, stage_falls, -0.2, 0.2)
    output_rises = stage_falls[2::3] + np.array(output_delay_ps) * 1e-12
    output = square(output_rises, output_rises + 1e-9)
    return [(output, 0.9, "rise"), (stage, 0.0, "fall"), (source, 0.0, "fall")]


def test_chain_delay_adds_the_stages():
    delay = blocks.chain_delay(TIME, chain(40, [300, 300, 300]), 0.0)
    assert delay == pytest.approx(340e-12, abs=0.5e-12)


def test_chain_delay_follows_the_edge_given_for_each_stage():
    stages = chain(40, [300, 300, 300])
    stages[2] = (stages[2][0], 0.0, "rise")
    assert blocks.chain_delay(TIME, stages, 0.0) == pytest.approx(840e-12, abs=0.5e-12)


@pytest.mark.parametrize("delays", [[250, 350, 300], [300, 350, 250]])
def test_chain_delay_averages_unequal_output_edges(delays):
    assert blocks.chain_delay(TIME, chain(40, delays), 0.0) == pytest.approx(340e-12, abs=0.5e-12)


def test_chain_delay_skips_output_edges_before_settling():
    stages = chain(40, [100, 500, 500])
    assert blocks.chain_delay(TIME, stages, 7e-9) == pytest.approx(540e-12, abs=0.5e-12)


def test_chain_delay_fails_without_a_cause():
    stages = chain(40, [300, 300, 300])
    stages[2] = (np.full_like(TIME, 0.15), 0.0, "fall")
    with pytest.raises(WaveformError):
        blocks.chain_delay(TIME, stages, 0.0)


def test_chain_delay_fails_without_an_output_edge():
    with pytest.raises(WaveformError):
        blocks.chain_delay(TIME, chain(40, [300, 300, 300]), 19.5e-9)


def test_chain_delay_fails_on_garbled_input():
    stages = chain(40, [300, 300, 300])
    broken = stages[1][0].copy()
    broken[5000] = np.nan
    stages[1] = (broken, 0.0, "fall")
    with pytest.raises(WaveformError):
        blocks.chain_delay(TIME, stages, 0.0)
    with pytest.raises(WaveformError):
        blocks.chain_delay(TIME[:-1], chain(40, [300, 300, 300]), 0.0)
    with pytest.raises(WaveformError):
        blocks.chain_delay(TIME, chain(40, [300, 300, 300])[:1], 0.0)


def test_first_pulse_start_and_width():
    signal = square([2e-9, 12e-9], [2.21e-9, 12.3e-9])
    start, width = blocks.first_pulse(TIME, signal, 0.9, 1e-9)
    assert start == pytest.approx(2e-9, abs=0.2e-12)
    assert width == pytest.approx(210e-12, abs=0.2e-12)


@pytest.mark.parametrize("widths", [(210e-12, 300e-12), (300e-12, 210e-12)])
def test_first_pulse_takes_the_first_after_the_start(widths):
    signal = square([2e-9, 12e-9], [2e-9 + widths[0], 12e-9 + widths[1]])
    assert blocks.first_pulse(TIME, signal, 0.9, 1e-9)[1] == pytest.approx(widths[0], abs=0.2e-12)
    assert blocks.first_pulse(TIME, signal, 0.9, 5e-9)[1] == pytest.approx(widths[1], abs=0.2e-12)


def test_first_pulse_fails_on_a_pulse_that_never_ends():
    signal = square([2e-9], [1e-9])
    with pytest.raises(WaveformError):
        blocks.first_pulse(TIME, signal, 0.9, 1.5e-9)


def test_first_pulse_fails_without_a_pulse():
    with pytest.raises(WaveformError):
        blocks.first_pulse(TIME, np.zeros_like(TIME), 0.9, 0.0)
    signal = square([2e-9], [2.2e-9])
    signal[100] = np.inf
    with pytest.raises(WaveformError):
        blocks.first_pulse(TIME, signal, 0.9, 0.0)


def test_first_edge_takes_the_first_rise_after_the_start():
    signal = square([2e-9, 3e-9], [2.5e-9, 3.5e-9])
    assert blocks.first_edge(TIME, signal, 0.9, 1e-9) == pytest.approx(2e-9, abs=0.2e-12)
    assert blocks.first_edge(TIME, signal, 0.9, 2.2e-9) == pytest.approx(3e-9, abs=0.2e-12)


def test_first_edge_ignores_falling_edges_and_fails_without_a_rise():
    signal = square([2e-9], [5e-9])
    with pytest.raises(WaveformError):
        blocks.first_edge(TIME, signal, 0.9, 3e-9)


class PfdRuns:
    """The two PFD runs of pfd_timing: REF and fdiv at the pins, and the two pulses after them."""

    def __init__(self, starts, widths, skew=0.0):
        self.starts, self.widths, self.skew = starts, widths, skew
        self.calls = []

    def __call__(self, corner, name, text, names):
        self.calls.append(name)
        edge = 1.5e-9 if name == "pfd_align" else 1.5e-9 + 1 / corner.fref
        signals = {"v(ref)": square([1.5e-9, 1.5e-9 + 1 / corner.fref], [6e-9]),
                   "v(fdiv)": square([1.5e-9 + self.skew, 1.5e-9 + 1 / corner.fref + self.skew], [5e-9])}
        for net, start, width in zip(("v(late)", "v(early)"), self.starts, self.widths):
            signals[net] = square([edge + start], [edge + start + width])
        return TIME, signals


@pytest.mark.parametrize("order", [1, -1])
def test_pfd_timing_gives_the_mean_width_and_delay(monkeypatch, order):
    runs = PfdRuns([0.60e-9, 0.62e-9][::order], [0.20e-9, 0.22e-9][::order])
    monkeypatch.setattr(blocks, "simulate", runs)
    corner = SimpleNamespace(fref=100e6, vdd=1.8, vbg=1.2, name="tt", includes=lambda: "")
    reset, delay = blocks.pfd_timing(corner)
    assert reset == pytest.approx(0.21e-9, abs=1e-12)
    assert delay == pytest.approx(0.61e-9, abs=1e-12)
    assert runs.calls == ["pfd_align", "pfd_reset"]


def test_pfd_timing_fails_when_the_pins_are_not_aligned(monkeypatch):
    monkeypatch.setattr(blocks, "simulate", PfdRuns([0.6e-9, 0.6e-9], [0.2e-9, 0.2e-9], skew=10e-12))
    corner = SimpleNamespace(fref=100e6, vdd=1.8, vbg=1.2, name="tt", includes=lambda: "")
    with pytest.raises(blocks.Failure, match="apart"):
        blocks.pfd_timing(corner)
