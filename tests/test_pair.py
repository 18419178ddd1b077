import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pair  # noqa: E402
import waveform  # noqa: E402
from common import Failure  # noqa: E402

PERIOD = 10e-9
CYCLES = 60
STEP = 100e-12


def decay(start=STEP, cycles=CYCLES, tau=5.0):
    return start * np.exp(-np.arange(cycles) / tau)


def even(cycles=CYCLES):
    """A static offset of -4 ps with a creeping tail and some ripple, the same in both runs."""
    n = np.arange(cycles)
    return -4e-12 + 1.5e-12 * np.exp(-n / 20) + 0.8e-12 * np.sin(n)


# odd part

def test_odd_part_cancels_the_common_offset():
    odd, common = pair.odd_part(decay() + even(), -decay() + even())
    assert np.allclose(odd, decay(), rtol=0, atol=1e-18)
    assert np.allclose(common, even(), rtol=0, atol=1e-18)


def test_odd_part_of_unequal_steps_is_their_mean():
    odd, common = pair.odd_part(decay(104e-12), -decay(96e-12))
    assert odd[0] == pytest.approx(100e-12)
    assert common[0] == pytest.approx(4e-12)


def test_odd_part_takes_the_cycles_both_runs_cover():
    odd, _ = pair.odd_part(decay(cycles=CYCLES + 1), -decay())
    assert odd.size == CYCLES
    with pytest.raises(Failure):
        pair.odd_part(decay(cycles=CYCLES + 5), -decay())


def test_swapped_runs_fail():
    with pytest.raises(Failure):
        pair.odd_part(-decay() + even(), decay() + even())


def test_runs_on_one_side_fail():
    with pytest.raises(Failure):
        pair.odd_part(decay() + even(), 0.5 * decay() + even())


def test_half_and_double_steps_fail():
    for scale in (0.5, 2.0):
        with pytest.raises(Failure):
            pair.odd_part(scale * decay(), -scale * decay())


@pytest.mark.parametrize("plus, minus", [(None, -decay()), (decay(), None)])
def test_missing_run_fails(plus, minus):
    with pytest.raises(Failure):
        pair.odd_part(plus, minus)


@pytest.mark.parametrize("bad", [np.array([]), np.array([100e-12]), np.array([100e-12, np.nan] * 30)])
def test_empty_or_garbled_run_fails(bad):
    with pytest.raises((Failure, waveform.WaveformError)):
        pair.odd_part(bad, -decay())
    with pytest.raises((Failure, waveform.WaveformError)):
        pair.odd_part(decay(), -bad)


def test_short_pair_fails():
    with pytest.raises(Failure):
        pair.odd_part(decay(cycles=pair.LEAST_CYCLES - 1), -decay(cycles=pair.LEAST_CYCLES - 1))


# comparison

def test_pair_error_known_answer():
    model = decay().copy()
    model[3] += 5e-12
    assert pair.pair_error_pct(decay(), model) == pytest.approx(5.0)


def test_pair_error_sees_a_model_of_half_the_gain():
    slow = decay(tau=10.0)
    expected = np.max(np.abs(decay()[1:] - slow[1:])) / STEP * 100
    assert pair.pair_error_pct(decay(), slow) == pytest.approx(expected)
    assert pair.pair_error_pct(slow, decay()) == pytest.approx(expected)


def test_pair_error_ignores_the_first_cycle_only():
    model = decay().copy()
    model[-1] -= 2e-12
    assert pair.pair_error_pct(decay(), model) == pytest.approx(2.0)


def test_swapped_model_fails_the_match():
    with pytest.raises(Failure):
        pair.pair_error_pct(decay(), -decay())


def test_model_from_another_start_fails():
    with pytest.raises(Failure):
        pair.pair_error_pct(decay(), decay(90e-12))


def test_short_model_fails():
    with pytest.raises(waveform.WaveformError):
        pair.pair_error_pct(decay(), decay(cycles=CYCLES - 1))


# settling

def test_odd_settle_known_answer():
    edges = PERIOD * np.arange(CYCLES)
    # 100 ps e^(-n/5) first stays within 1 ps at n = 24, since 5 ln 100 = 23.03
    assert pair.odd_settle(edges, decay()) == pytest.approx(24 * PERIOD)


def test_odd_settle_of_a_negative_tail():
    edges = PERIOD * np.arange(CYCLES)
    odd = decay() - 2e-12 * np.exp(-np.arange(CYCLES) / 15)
    settled = pair.odd_settle(edges, odd)
    assert np.all(np.abs(odd[int(round(settled / PERIOD)):]) <= pair.SETTLE_BAND)
    assert abs(odd[int(round(settled / PERIOD)) - 1]) > pair.SETTLE_BAND


def test_unsettled_odd_part_fails():
    edges = PERIOD * np.arange(CYCLES)
    with pytest.raises(waveform.WaveformError):
        pair.odd_settle(edges, decay(tau=30.0))


# model odd part

BLOCKS = {"timing": {}, "pump": {}, "binary": None}

def test_model_odd_cancels_the_model_offset(monkeypatch):
    calls = []

    def trajectory(corner, band, code, vtune, measured, curve, initial, cycles, timing, pump, binary, loads):
        calls.append((corner, initial, vtune))
        return list(initial * np.exp(-np.arange(cycles + 2) / 5.0) - 6e-12)

    monkeypatch.setattr(pair.loop, "model_trajectory", trajectory)
    sides = [("plus corner", 1), ("minus corner", -1)]
    runs = [(None, decay(103e-12), 0.53), (None, -decay(97e-12), 0.54)]
    setup = dict(band=7, code=11, measured={}, curve=[], loads=(4e-12, 800.0, 0.3e-12))
    odd = pair.model_odd(sides, runs, setup, BLOCKS, CYCLES)
    assert np.allclose(odd, decay(), rtol=0, atol=1e-18)
    assert calls == [("plus corner", 103e-12, 0.53), ("minus corner", -97e-12, 0.54)]


def test_short_model_run_fails(monkeypatch):
    monkeypatch.setattr(pair.loop, "model_trajectory", lambda *arguments: [1e-10, 5e-11])
    runs = [(None, decay(), 0.53), (None, -decay(), 0.53)]
    setup = dict(band=7, code=11, measured={}, curve=[], loads=(4e-12, 800.0, 0.3e-12))
    with pytest.raises(Failure):
        pair.model_odd([("plus", 1), ("minus", -1)], runs, setup, BLOCKS, CYCLES)


# pump scale

def test_fit_gain_finds_the_minimum():
    assert pair.fit_gain(lambda scale: (scale - 0.83) ** 2) == pytest.approx(0.83, abs=pair.GAIN_TOLERANCE)
    assert pair.fit_gain(lambda scale: abs(scale - 1.21)) == pytest.approx(1.21, abs=pair.GAIN_TOLERANCE)


def test_fit_gain_at_the_range_edge_fails():
    with pytest.raises(Failure):
        pair.fit_gain(lambda scale: (scale - 0.3) ** 2)
    with pytest.raises(Failure):
        pair.fit_gain(lambda scale: -scale)


def test_scaled_pump_scales_both_branches_and_keeps_the_rest():
    blocks = {"pump": {"up_a": [1e-3, 2e-3], "down_a": [3e-3, 4e-3], "vtune_v": [0.2, 1.4]}, "pfd_reset": 1e-10}
    scaled = pair.scaled_pump(blocks, 0.5)
    assert scaled["pump"]["up_a"] == pytest.approx([0.5e-3, 1e-3])
    assert scaled["pump"]["down_a"] == pytest.approx([1.5e-3, 2e-3])
    assert scaled["pump"]["vtune_v"] == [0.2, 1.4]
    assert scaled["pfd_reset"] == 1e-10
    assert blocks["pump"]["up_a"] == [1e-3, 2e-3]


def test_scaled_pump_scales_every_charge_table():
    charge = [{"code": 8, "vtune_v": [0.8], "rows": [[[-1e-10, 6e-14], [1e-10, -4e-14]]]},
              {"code": 11, "vtune_v": [0.8], "rows": [[[-1e-10, 1e-13], [1e-10, -1e-13]]]}]
    blocks = {"pump": {"up_a": [1e-3], "down_a": [1e-3], "charge": charge}}
    scaled = pair.scaled_pump(blocks, 0.8)
    assert scaled["pump"]["charge"][0]["rows"] == [[[-1e-10, pytest.approx(4.8e-14)], [1e-10, pytest.approx(-3.2e-14)]]]
    assert scaled["pump"]["charge"][1]["rows"][0][1][1] == pytest.approx(-8e-14)
    assert [table["code"] for table in scaled["pump"]["charge"]] == [8, 11]
    assert charge[0]["rows"][0][0][1] == 6e-14
