import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "waveform.py"
spec = importlib.util.spec_from_file_location("waveform", SCRIPT)
waveform = importlib.util.module_from_spec(spec)
spec.loader.exec_module(waveform)

HIGH = 1.8
LEVEL = 0.9
RAMP = 50e-12
PERIOD = 10e-9


def uneven_times(stop, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 40e-12, size=int(stop / 2e-12) + 1)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times < stop]


def clock(rises, falls, stop, seed=1):
    """Linear-ramp clock sampled unevenly, with every ramp corner sampled.

    Each edge starts at the given time, so it crosses LEVEL half a ramp later.
    """
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise, 0.0), (rise + RAMP, HIGH)]
    for fall in falls:
        corners += [(fall, HIGH), (fall + RAMP, 0.0)]
    corners.sort()
    corner_times, corner_values = map(np.array, zip(*corners))
    inside = corner_times[corner_times <= stop]
    times = np.unique(np.concatenate((uneven_times(stop, seed), inside, [stop])))
    return times, np.interp(times, corner_times, corner_values)


def square(period, duty_ratio, delay, count, seed=1):
    rises = delay + period * np.arange(count)
    falls = rises + duty_ratio * period
    stop = delay + period * count - 0.25 * period
    return clock(rises, falls, stop, seed)


def sample_on(times, other_times, values):
    return np.interp(times, other_times, values)


def write_wrdata(path, time, vectors, header=True, single_scale=False):
    """Write a file the way ngspice wrdata lays it out."""
    names = list(vectors)
    if single_scale:
        columns = [("time", time)] + [(name, vectors[name]) for name in names]
    else:
        columns = [pair for name in names for pair in (("time", time), (name, vectors[name]))]
    lines = []
    if header:
        lines.append(" " + " ".join(f"{name:<15}" for name, _ in columns))
    for row in range(len(time)):
        lines.append("".join(f"{values[row]: .8e} " for _, values in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


# crossings

def test_rising_and_falling_crossings_are_distinct_and_exact():
    t, v = square(PERIOD, 0.3, 1e-9, 6)
    rises = 1e-9 + PERIOD * np.arange(6) + RAMP / 2
    assert waveform.crossings(t, v, LEVEL, "rise") == pytest.approx(rises, abs=1e-16)
    assert waveform.crossings(t, v, LEVEL, "fall") == pytest.approx(rises + 0.3 * PERIOD, abs=1e-16)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 2.5, 0.5])
    assert waveform.crossings(t, v, 1.0, "rise") == pytest.approx([1.5])
    assert waveform.crossings(t, v, 1.0, "fall") == pytest.approx([3.75])


def test_sample_at_level_counts_once_and_a_touch_does_not_count():
    t = np.arange(8.0)
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.9, 0.0, 0.9, 0.0])
    assert waveform.crossings(t, v, LEVEL, "rise") == pytest.approx([1.0])
    assert waveform.crossings(t, v, LEVEL, "fall") == pytest.approx([3.0])


def test_crossings_reject_bad_edge_name():
    t, v = square(PERIOD, 0.5, 1e-9, 3)
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(t, v, LEVEL, "rising")


def test_crossings_reject_unequal_lengths():
    with pytest.raises(waveform.WaveformError):
        waveform.crossings(np.arange(4.0), np.arange(3.0), 1.0, "rise")


# frequency

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_frequency_of_100_mhz_square_wave(edge):
    t, v = square(PERIOD, 0.3, 1.3e-9, 20, seed=7)
    assert waveform.frequency(t, v, LEVEL, 15, edge) == pytest.approx(100e6, rel=1e-6)


@pytest.mark.parametrize("first, last", [(90e6, 100e6), (100e6, 90e6)])
def test_frequency_uses_the_last_cycles(first, last):
    edges = np.concatenate((np.arange(8) / first, 8 / first + np.arange(8) / last)) + 1e-9
    t, v = clock(edges, edges + 0.4 / last, edges[-1] + 0.75 / last)
    assert waveform.frequency(t, v, LEVEL, 6) == pytest.approx(last, rel=1e-6)


@pytest.mark.parametrize("error", [50, -50])
def test_frequency_error_in_ppm_has_the_right_sign(error):
    period = PERIOD / (1 + error * 1e-6)
    t, v = square(period, 0.5, 1e-9, 40, seed=3)
    measured = waveform.frequency(t, v, LEVEL, 30)
    assert waveform.freq_error_ppm(measured, 100e6) == pytest.approx(error, abs=1e-3)


def test_freq_error_ppm_values():
    assert waveform.freq_error_ppm(2.4e9 + 2.4e3, 2.4e9) == pytest.approx(1.0)
    assert waveform.freq_error_ppm(2.4e9 - 4.8e3, 2.4e9) == pytest.approx(-2.0)
    with pytest.raises(waveform.WaveformError):
        waveform.freq_error_ppm(1e6, 0)


def test_frequency_needs_enough_crossings():
    t, v = square(PERIOD, 0.5, 1e-9, 5)
    assert waveform.frequency(t, v, LEVEL, 4) == pytest.approx(100e6, rel=1e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(t, v, LEVEL, 5)


@pytest.mark.parametrize("cycles", [0, -1, 2.0])
def test_frequency_rejects_bad_cycle_counts(cycles):
    t, v = square(PERIOD, 0.5, 1e-9, 5)
    with pytest.raises(waveform.WaveformError):
        waveform.frequency(t, v, LEVEL, cycles)


# duty

@pytest.mark.parametrize("ratio", [0.3, 0.7])
def test_duty_of_square_wave(ratio):
    t, v = square(PERIOD, ratio, 0.7e-9, 12, seed=5)
    assert waveform.duty(t, v, LEVEL, 10) == pytest.approx(ratio, abs=1e-3)


@pytest.mark.parametrize("first, last", [(0.5, 0.3), (0.3, 0.5)])
def test_duty_uses_the_last_cycles(first, last):
    rises = 1e-9 + PERIOD * np.arange(12)
    falls = rises + PERIOD * np.where(np.arange(12) < 6, first, last)
    t, v = clock(rises, falls, rises[-1] + 0.9 * PERIOD)
    assert waveform.duty(t, v, LEVEL, 5) == pytest.approx(last, abs=1e-3)


def test_duty_needs_whole_cycles():
    t, v = square(PERIOD, 0.5, 1e-9, 3)
    with pytest.raises(waveform.WaveformError):
        waveform.duty(t, v, LEVEL, 3)


# edge offsets

@pytest.mark.parametrize("delay", [37e-12, -37e-12])
def test_edge_offsets_sign_follows_feedback_delay(delay):
    rises = 1e-9 + PERIOD * np.arange(10)
    stop = rises[-1] + 0.6 * PERIOD
    t_ref, ref = clock(rises, rises + 0.5 * PERIOD, stop, seed=11)
    t_fb, fb = clock(rises + delay, rises + delay + 0.5 * PERIOD, stop, seed=12)
    t = np.unique(np.concatenate((t_ref, t_fb)))
    offsets = waveform.edge_offsets(
        t, sample_on(t, t_ref, ref), sample_on(t, t_fb, fb), LEVEL, 8)
    assert offsets == pytest.approx(np.full(8, delay), abs=1e-15)
    assert waveform.peak_to_peak(offsets) == pytest.approx(0.0, abs=1e-15)


def test_edge_offsets_follow_each_cycle():
    delays = np.array([10e-12, -20e-12, 5e-12, 0.0, 15e-12])
    rises = 1e-9 + PERIOD * np.arange(5)
    stop = rises[-1] + 0.6 * PERIOD
    t_ref, ref = clock(rises, rises + 0.5 * PERIOD, stop, seed=13)
    t_fb, fb = clock(rises + delays, rises + delays + 0.5 * PERIOD, stop, seed=14)
    t = np.unique(np.concatenate((t_ref, t_fb)))
    offsets = waveform.edge_offsets(
        t, sample_on(t, t_ref, ref), sample_on(t, t_fb, fb), LEVEL, 4)
    assert offsets == pytest.approx(delays[1:], abs=1e-15)
    assert waveform.peak_to_peak(offsets) == pytest.approx(35e-12, abs=1e-15)


def test_edge_offsets_refuse_a_feedback_edge_past_the_record():
    rises = 1e-9 + PERIOD * np.arange(5)
    stop = rises[-1] + RAMP / 2 + 10e-12
    t, ref = clock(rises, rises + 0.5 * PERIOD, stop)
    fb = sample_on(t, *clock(rises + 37e-12, rises + 37e-12 + 0.5 * PERIOD, stop))
    with pytest.raises(waveform.WaveformError):
        waveform.edge_offsets(t, ref, fb, LEVEL, 2)


def test_edge_offsets_need_edges():
    t, ref = square(PERIOD, 0.5, 1e-9, 3)
    with pytest.raises(waveform.WaveformError):
        waveform.edge_offsets(t, ref, ref, LEVEL, 4)
    with pytest.raises(waveform.WaveformError):
        waveform.edge_offsets(t, ref, np.zeros_like(ref), LEVEL, 2)


@pytest.mark.parametrize("values, expected", [
    ([1e-12, 5e-12], 4e-12),
    ([5e-12, 1e-12], 4e-12),
    ([-2e-12, 5e-12, 1e-12], 7e-12),
    ([5e-12, 1e-12, -2e-12], 7e-12),
])
def test_peak_to_peak(values, expected):
    assert waveform.peak_to_peak(values) == pytest.approx(expected)


def test_peak_to_peak_of_nothing_raises():
    with pytest.raises(waveform.WaveformError):
        waveform.peak_to_peak([])


# offsets from the start, static offset and settling

def clocks_with_offsets(offsets, delay=1e-9, seed=21):
    """Reference at 100 MHz, and feedback whose rising edge sits offsets[k] after reference edge k."""
    offsets = np.asarray(offsets, dtype=float)
    rises = delay + PERIOD * np.arange(offsets.size)
    stop = rises[-1] + 0.6 * PERIOD
    t_ref, ref = clock(rises, rises + 0.5 * PERIOD, stop, seed=seed)
    t_fb, fb = clock(rises + offsets, rises + offsets + 0.5 * PERIOD, stop, seed=seed + 1)
    t = np.unique(np.concatenate((t_ref, t_fb)))
    return t, sample_on(t, t_ref, ref), sample_on(t, t_fb, fb), rises + RAMP / 2


def open_loop_offsets(count, offset):
    # a preset on frequency with a dead detector: the start stays, with a few ps of wander
    wander = 3.45e-12 * np.sin(2 * np.pi * np.arange(count) / 7)
    return offset + wander


@pytest.mark.parametrize("offset", [279e-12, -279e-12])
def test_open_loop_keeps_its_offset(offset):
    t, ref, fb, edges = clocks_with_offsets(open_loop_offsets(60, offset))
    times, offsets = waveform.offsets_from(t, ref, fb, LEVEL, edges[10] - 1e-12)
    assert times == pytest.approx(edges[10:], abs=1e-15)
    assert waveform.static_offset(offsets[-20:]) == pytest.approx(279e-12, abs=0.5e-12)
    assert waveform.static_offset(offsets[-20:]) > 20e-12  # the lock_offset row's limit
    assert waveform.peak_to_peak(offsets[-20:]) < 7e-12
    assert waveform.settling_time(times, offsets, offsets[-20:].mean(), 5e-12) == 0.0


def settling_offsets(excursion):
    """500 ps start, undershoot, then within 3 ps of 6 ps from edge 12 on, after an excursion at edge 11."""
    start = [500e-12, 320e-12, 150e-12, 20e-12, -74e-12, -60e-12, -35e-12, -10e-12, 2e-12, 30e-12, -15e-12]
    tail = 6e-12 + 3e-12 * np.array([1, -1] * 15)
    return np.concatenate((start, [6e-12 + excursion], tail))


@pytest.mark.parametrize("excursion", [20e-12, -20e-12])
def test_settling_time_of_a_closed_loop_start(excursion):
    t, ref, fb, edges = clocks_with_offsets(settling_offsets(excursion))
    times, offsets = waveform.offsets_from(t, ref, fb, LEVEL, edges[0] - 1e-12)
    assert offsets[0] == pytest.approx(500e-12, abs=1e-15)
    final = offsets[-20:].mean()
    assert final == pytest.approx(6e-12, abs=1e-15)
    assert waveform.static_offset(offsets[-20:]) == pytest.approx(6e-12, abs=1e-15)
    assert waveform.settling_time(times, offsets, final, 5e-12) == pytest.approx(12 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("late", [4, 20])
def test_settling_time_takes_the_last_excursion(late):
    offsets = np.full(30, 6e-12)
    offsets[0] = 500e-12
    offsets[late] = 12e-12
    times = PERIOD * np.arange(30)
    assert waveform.settling_time(times, offsets, 6e-12, 5e-12) == pytest.approx((late + 1) * PERIOD)
    assert waveform.settling_time(times, offsets, 6e-12, 7e-12) == pytest.approx(PERIOD)


@pytest.mark.parametrize("values, expected", [
    ([270e-12, 288e-12], 279e-12),
    ([288e-12, 270e-12], 279e-12),
    ([-4e-12, 10e-12, 0.0], 2e-12),
    ([4e-12, -10e-12, 0.0], 2e-12),
])
def test_static_offset_is_the_magnitude_of_the_mean(values, expected):
    assert waveform.static_offset(values) == pytest.approx(expected)


def test_unsettled_offset_raises():
    offsets = np.concatenate((np.full(20, 6e-12), [30e-12]))
    with pytest.raises(waveform.WaveformError):
        waveform.settling_time(PERIOD * np.arange(21), offsets, 6e-12, 5e-12)


@pytest.mark.parametrize("times, offsets", [
    ([0.0, 1e-8], [1e-12]),
    ([0.0, 1e-8, 1e-8], [1e-12, 2e-12, 3e-12]),
    ([0.0, 1e-8, 2e-8], [1e-12, float("nan"), 3e-12]),
    ([0.0], [1e-12]),
])
def test_settling_time_refuses_garbled_input(times, offsets):
    with pytest.raises(waveform.WaveformError):
        waveform.settling_time(times, offsets, 1e-12, 5e-12)


@pytest.mark.parametrize("values", [[], [1e-12, float("nan")], [[1e-12, 2e-12]]])
def test_static_offset_refuses_garbled_input(values):
    with pytest.raises(waveform.WaveformError):
        waveform.static_offset(values)


def test_offsets_from_need_a_live_feedback_and_edges_after_the_start():
    t, ref, fb, edges = clocks_with_offsets(np.full(10, 50e-12))
    with pytest.raises(waveform.WaveformError):
        waveform.offsets_from(t, ref, np.zeros_like(ref), LEVEL, edges[0] - 1e-12)
    with pytest.raises(waveform.WaveformError):
        waveform.offsets_from(t, ref, fb, LEVEL, edges[-1] + 1e-12)


# step response against the model

def ringing_step(count=60, initial=500e-12):
    cycles = np.arange(count)
    return initial * np.exp(-cycles / 12) * np.cos(2 * np.pi * cycles / 40)


def test_identical_trajectories_agree():
    measured = ringing_step()
    assert waveform.step_error_pct(measured, measured.copy()) == 0.0


@pytest.mark.parametrize("early, late, expected", [(60e-12, 30e-12, 12.0), (30e-12, 60e-12, 12.0),
                                                   (-60e-12, 30e-12, 12.0), (30e-12, -60e-12, 12.0)])
def test_step_error_is_the_largest_difference(early, late, expected):
    measured = ringing_step()
    model = measured.copy()
    model[1] += early
    model[50] += late
    assert waveform.step_error_pct(measured, model) == pytest.approx(expected)


def test_step_error_catches_scale_sign_and_shift():
    measured = ringing_step()
    doubled = waveform.step_error_pct(measured, 2 * measured)
    assert doubled == pytest.approx(np.abs(measured[1:]).max() / measured[0] * 100)
    assert doubled > 90
    assert waveform.step_error_pct(measured, -measured) > 180
    shifted = np.concatenate(([measured[0]], measured[:-1]))
    assert waveform.step_error_pct(measured, shifted) > 5


def test_step_error_uses_the_magnitude_of_the_start_and_ignores_extra_model_cycles():
    measured = -ringing_step()
    model = np.concatenate((measured + 10e-12, np.full(20, 1e-9)))
    assert waveform.step_error_pct(measured, model) == pytest.approx(2.0)


@pytest.mark.parametrize("model", [ringing_step(30), np.where(np.arange(60) == 7, np.nan, ringing_step()), []])
def test_step_error_refuses_short_or_garbled_model(model):
    with pytest.raises(waveform.WaveformError):
        waveform.step_error_pct(ringing_step(), model)


def test_step_error_refuses_a_zero_start():
    measured = ringing_step()
    measured[0] = 0.0
    with pytest.raises(waveform.WaveformError):
        waveform.step_error_pct(measured, ringing_step())


# power

def test_average_power_of_a_ramp_with_window_between_samples():
    t = np.concatenate(([0.0], np.sort(np.random.default_rng(2).uniform(0, 1e-6, 300)), [1e-6]))
    current = -(1e-3 + 2e-3 * t / 1e-6)
    power = waveform.average_power(t, current, 1.8, 0.2e-6, 0.7e-6)
    assert power == pytest.approx(1.8 * (1e-3 + 2e-3 * 0.45), rel=1e-9)


def test_average_power_sign_and_step():
    t = np.array([0.0, 13e-9, 50e-9, 50e-9, 81e-9, 100e-9])
    current = np.array([-2e-3, -2e-3, -2e-3, -1e-3, -1e-3, -1e-3])
    assert waveform.average_power(t, current, 1.8, 0.0, 100e-9) == pytest.approx(2.7e-3)
    assert waveform.average_power(t, current, 1.8, 0.0, 50e-9) == pytest.approx(3.6e-3)
    assert waveform.average_power(t, current, 1.8, 50e-9, 100e-9) == pytest.approx(1.8e-3)
    assert waveform.average_power(t, -current, 1.8, 0.0, 100e-9) == pytest.approx(-2.7e-3)


@pytest.mark.parametrize("start, stop", [
    (50e-9, 50e-9), (60e-9, 40e-9), (-1e-9, 50e-9), (50e-9, 101e-9)])
def test_average_power_rejects_empty_or_outside_window(start, stop):
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.average_power(t, np.full(11, -1e-3), 1.8, start, stop)


def test_time_average_of_a_ramp_with_window_between_samples():
    t = np.concatenate(([0.0], np.sort(np.random.default_rng(3).uniform(0, 10e-9, 400)), [10e-9]))
    vtune = 0.8 + 0.02 * t / 10e-9
    assert waveform.time_average(t, vtune, 3e-9, 6.5e-9) == pytest.approx(0.8 + 0.02 * 0.475, rel=1e-12)


def test_time_average_weighs_by_time_not_by_sample():
    t = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 4e-9])
    v = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0]) * [1, 1, 2, 2, 2, 2]
    assert waveform.time_average(t, v, 0.0, 4e-9) == pytest.approx((1.05e-9 + 2 * 2.95e-9) / 4e-9)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (-1e-9, 3e-9), (2e-9, 11e-9)])
def test_time_average_rejects_empty_or_outside_window(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(waveform.WaveformError):
        waveform.time_average(t, np.full(11, 0.8), start, stop)


# drift of a series

@pytest.mark.parametrize("slope", [13e-6, -13e-6, 0.5e-6])
def test_slope_of_a_ramp_on_uneven_times(slope):
    times = 1e-6 + np.sort(np.random.default_rng(4).uniform(0, 200e-9, 20))
    values = -3e-12 + slope * (times - 1e-6)
    assert waveform.least_squares_slope(times, values) == pytest.approx(slope, rel=1e-9)


def test_slope_of_a_ramp_with_alternating_ripple():
    times = np.arange(20) * 10e-9
    values = 2e-12 * times / 200e-9 + np.where(np.arange(20) % 2, 0.3e-12, -0.3e-12)
    # the ripple's own fit over an even count of samples is 6 / (count^2 - 1) of its amplitude a sample
    ripple = 0.3e-12 * 6 / (20 ** 2 - 1) / 10e-9
    assert waveform.least_squares_slope(times, values) == pytest.approx(2e-12 / 200e-9 + ripple, rel=1e-9)


def test_slope_of_a_constant_is_zero():
    assert waveform.least_squares_slope(np.arange(20) * 10e-9, np.full(20, -4.35e-12)) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-8], [1e-12, 2e-12]),
    ([0.0, 1e-8, 2e-8], [1e-12, float("nan"), 2e-12]),
    ([0.0, 1e-8, float("inf")], [1e-12, 2e-12, 3e-12]),
    ([0.0, 1e-8, 2e-8], [1e-12, 2e-12]),
    ([0.0, 2e-8, 1e-8], [1e-12, 2e-12, 3e-12]),
    ([0.0, 1e-8, 1e-8], [1e-12, 2e-12, 3e-12]),
    ([], []),
])
def test_slope_refuses_too_few_or_garbled_points(times, values):
    with pytest.raises(waveform.WaveformError):
        waveform.least_squares_slope(times, values)


# reading wrdata

def two_clocks():
    t, ref = square(PERIOD, 0.5, 1e-9, 4)
    return t, {"v(fref)": ref, "v(fdiv)": HIGH - ref, "i(vdd)": -1e-3 - 1e-6 * ref}


@pytest.mark.parametrize("single_scale", [False, True])
def test_read_with_header_picks_any_names_in_any_order(tmp_path, single_scale):
    t, vectors = two_clocks()
    path = write_wrdata(tmp_path / "clocks.txt", t, vectors, single_scale=single_scale)
    time, read = waveform.read_wrdata(path, ["I(VDD)", "v(fref)"])
    assert time == pytest.approx(t, rel=1e-8)
    assert list(read) == ["I(VDD)", "v(fref)"]
    assert read["I(VDD)"] == pytest.approx(vectors["i(vdd)"], rel=1e-8)
    assert read["v(fref)"] == pytest.approx(vectors["v(fref)"], rel=1e-8, abs=1e-12)


@pytest.mark.parametrize("single_scale", [False, True])
def test_read_without_header_takes_names_in_file_order(tmp_path, single_scale):
    t, vectors = two_clocks()
    path = write_wrdata(tmp_path / "clocks.txt", t, vectors,
                        header=False, single_scale=single_scale)
    time, read = waveform.read_wrdata(path, ["v(fref)", "v(fdiv)", "i(vdd)"])
    assert time == pytest.approx(t, rel=1e-8)
    for name, values in vectors.items():
        assert read[name] == pytest.approx(values, rel=1e-8, abs=1e-12)


def test_read_matches_branch_current_names(tmp_path):
    t, vectors = two_clocks()
    path = write_wrdata(tmp_path / "clocks.txt", t, {"vdd#branch": vectors["i(vdd)"]})
    _, read = waveform.read_wrdata(path, ["i(vdd)"])
    assert read["i(vdd)"] == pytest.approx(vectors["i(vdd)"], rel=1e-8)


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        waveform.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text", ["", "\n  \n", " time            v(a)\n"])
def test_read_file_without_data_raises(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(a)"])


GOOD = """ time            v(a)            time            v(b)
 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.80000000e+00
 1.00000000e-12  9.00000000e-01  1.00000000e-12  9.00000000e-01
 2.00000000e-12  1.80000000e+00  2.00000000e-12  0.00000000e+00
"""


@pytest.mark.parametrize("old, new", [
    (" 2.00000000e-12  0.00000000e+00\n", "\n"),
    ("9.00000000e-01  1.00000000e-12", "9.0000000x-01  1.00000000e-12"),
    ("9.00000000e-01  1.00000000e-12", "nan  1.00000000e-12"),
    (" 2.00000000e-12  1.80000000e+00  2.00000000e-12",
     " 5.00000000e-13  1.80000000e+00  5.00000000e-13"),
    ("1.00000000e-12  9.00000000e-01\n", "1.10000000e-12  9.00000000e-01\n"),
    ("time            v(b)", "v(b)"),
])
def test_read_garbled_file_raises(tmp_path, old, new):
    assert old in GOOD
    path = tmp_path / "garbled.txt"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_good_sample(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    time, read = waveform.read_wrdata(path, ["v(b)", "v(a)"])
    assert time == pytest.approx([0.0, 1e-12, 2e-12])
    assert read["v(a)"] == pytest.approx([0.0, 0.9, 1.8])
    assert read["v(b)"] == pytest.approx([1.8, 0.9, 0.0])


def test_read_absent_name_raises(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(a)", "v(c)"])


def test_read_without_header_needs_every_name(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text(GOOD.split("\n", 1)[1])
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, ["v(a)"])
    _, read = waveform.read_wrdata(path, ["v(a)", "v(b)"])
    assert read["v(b)"] == pytest.approx([1.8, 0.9, 0.0])


# command line

def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values


@pytest.fixture
def clocks_file(tmp_path):
    rises = 1e-9 + PERIOD / (1 + 50e-6) * np.arange(12)
    stop = rises[-1] + 0.6 * PERIOD
    t_ref, ref = clock(rises, rises + 0.3 * PERIOD, stop, seed=21)
    t_fb, fb = clock(rises - 37e-12, rises - 37e-12 + 0.5 * PERIOD, stop, seed=22)
    t = np.unique(np.concatenate((t_ref, t_fb)))
    current = np.where(t < 50e-9, -2e-3, -1e-3)
    vectors = {
        "v(fref)": sample_on(t, t_ref, ref),
        "v(fdiv)": sample_on(t, t_fb, fb),
        "i(vdd)": current,
    }
    return write_wrdata(tmp_path / "clocks.txt", t, vectors)


def test_command_frequency_and_error(clocks_file):
    code, values = run(clocks_file, "--measure", "frequency", "--signal", "v(fref)",
                       "--level", LEVEL, "--cycles", 10, "--target", 100e6)
    assert code == 0
    assert values["frequency"] == pytest.approx(100e6 * (1 + 50e-6), rel=1e-7)
    assert values["freq_error_ppm"] == pytest.approx(50, abs=0.05)


def test_command_duty_offsets_and_power(clocks_file):
    code, values = run(clocks_file, "--measure", "duty", "--signal", "v(fref)",
                       "--level", LEVEL, "--cycles", 10)
    assert code == 0
    assert values["duty"] == pytest.approx(0.3, abs=1e-3)

    code, values = run(clocks_file, "--measure", "offsets", "--ref", "v(fref)", "--fb", "v(fdiv)",
                       "--level", LEVEL, "--cycles", 10)
    assert code == 0
    assert values["offset_mean"] == pytest.approx(-37e-12, abs=1e-14)
    assert values["offset_peak_to_peak"] == pytest.approx(0.0, abs=1e-14)

    code, values = run(clocks_file, "--measure", "power", "--signal", "i(vdd)",
                       "--vdd", 1.8, "--start", 20e-9, "--stop", 80e-9)
    assert code == 0
    assert values["power"] == pytest.approx(1.8 * 1.5e-3, rel=1e-3)


def test_command_reads_a_file_without_header(tmp_path):
    t, ref = square(PERIOD, 0.5, 1e-9, 8)
    path = write_wrdata(tmp_path / "plain.txt", t, {"v(a)": HIGH - ref, "v(fdiv)": ref},
                        header=False)
    code, values = run(path, "--vectors", "v(a)", "v(fdiv)", "--measure", "frequency",
                       "--signal", "v(fdiv)", "--level", LEVEL, "--cycles", 5)
    assert code == 0
    assert values["frequency"] == pytest.approx(100e6, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    ["--measure", "frequency", "--signal", "v(fref)", "--level", LEVEL, "--cycles", 40],
    ["--measure", "frequency", "--signal", "v(nothing)", "--level", LEVEL, "--cycles", 2],
    ["--measure", "power", "--signal", "i(vdd)", "--vdd", 1.8, "--start", 80e-9, "--stop", 20e-9],
    ["--measure", "duty", "--signal", "v(fref)", "--level", LEVEL],
    ["--measure", "jitter", "--signal", "v(fref)"],
])
def test_command_fails_on_bad_requests(clocks_file, arguments):
    code, values = run(clocks_file, *arguments)
    assert code != 0
    assert values == {}


def test_command_fails_on_missing_file(tmp_path):
    code, values = run(tmp_path / "absent.txt", "--measure", "frequency", "--signal", "v(a)",
                       "--level", LEVEL, "--cycles", 2)
    assert code != 0
    assert values == {}

