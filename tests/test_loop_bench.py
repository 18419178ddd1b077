import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from common import FIGURE, Failure  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
CYCLES = 60
PFD_ON = 0.0
STEP = 10e-12
TAIL_TAU = 0.4e-6


def clock(time, rises, high, ramp=50e-12):
    """1.8 V clock whose rising edges cross mid-swing at the given times, with linear ramps."""
    index = np.searchsorted(rises, time + ramp / 2, side="right") - 1
    last = rises[np.maximum(index, 0)]
    rising = np.clip(0.5 + (time - last) / ramp, 0, 1)
    falling = np.clip(0.5 - (time - last - high) / ramp, 0, 1)
    return np.where(index >= 0, 1.8 * np.minimum(rising, falling), 0.0)


def record(offsets, ppm=0.0):
    """A locked loop's saved signals: REF every 10 ns from 5 ns, fdiv at the given offsets, clkout at 24 x fref."""
    time = np.arange(0, CYCLES * PERIOD + 2e-9, STEP)
    references = 5e-9 + PERIOD * np.arange(CYCLES)
    output = 24 * FREF * (1 + ppm * 1e-6)
    signals = {
        "v(ref)": clock(time, references, PERIOD / 2),
        "v(fdiv)": clock(time, references + np.asarray(offsets), PERIOD / 2),
        "v(clkout)": clock(time, np.arange(0.1e-9, time[-1], 1 / output), 0.5 / output),
        "v(xgaurel.vtune)": np.full(time.size, 0.82),
        "i(vdd)": np.full(time.size, -5e-3),
    }
    return time, signals


def settled_offsets(final=-3e-12, tail=None):
    """A 500 ps start that decays every cycle to final, with the judged 20 cycles replaced by tail if given."""
    offsets = final + (500e-12 - final) * np.exp(-np.arange(CYCLES) / 2.0)
    if tail is not None:
        offsets[-loop.JUDGED_CYCLES:] = tail
    return offsets


def run(tmp_path, capsys, offsets, ppm=0.0, tail_tau=TAIL_TAU):
    corner = SimpleNamespace(name="tt", fref=FREF, vdd=1.8, folder=tmp_path)
    time, signals = record(offsets, ppm)
    settled, steady, edges, measured = loop.measure(corner, time, signals, PFD_ON, tail_tau)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    return settled, steady, measured, figures


def test_a_still_window_passes_with_its_figures(tmp_path, capsys):
    settled, steady, measured, figures = run(tmp_path, capsys, settled_offsets(), ppm=10.0)
    assert settled and steady
    assert figures["static_offset_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["phase_offset_ps"] == pytest.approx(-3.0, abs=0.01)
    assert figures["phase_wander_ps"] < 0.05
    assert abs(figures["offset_drift_ps"]) < 0.05
    assert figures["freq_error_ppm"] == pytest.approx(10.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(9.0)
    assert figures["initial_error_ps"] == pytest.approx(500.0, abs=0.1)
    assert measured[0] == pytest.approx(500e-12, abs=0.1e-12)
    assert (tmp_path / "loop_offsets.csv").read_text().count("\n") == CYCLES + 1


@pytest.mark.parametrize("across", [2.6e-12, -2.6e-12, 1.6e-12, -1.6e-12])
def test_a_drift_that_is_no_tail_fails_in_either_direction(tmp_path, capsys, across):
    cycles = loop.JUDGED_CYCLES
    tail = -3e-12 + across * (np.arange(cycles) - (cycles - 1) / 2) / cycles
    settled, steady, _, figures = run(tmp_path, capsys, settled_offsets(tail=tail))
    assert settled and not steady
    assert figures["offset_drift_ps"] == pytest.approx(across * 1e12, rel=0.02)
    assert figures["offset_drift_ps_per_us"] == pytest.approx(across * 1e12 / (cycles * PERIOD * 1e6), rel=0.02)
    assert abs(figures["offset_residual_drift_ps"]) > 1.0


@pytest.mark.parametrize("sign", [1, -1])
def test_a_tail_at_the_filter_zero_holds_and_is_judged_where_it_ends(tmp_path, capsys, sign):
    # 6 ps still to go at the last edge, decaying over 0.4 us: the judged cycles drift by nearly 2 ps
    edges = PERIOD * np.arange(CYCLES)
    offsets = sign * (2e-12 - 6e-12 * np.exp(-(edges - edges[-1]) / TAIL_TAU))
    offsets[:5] = 500e-12 * np.exp(-np.arange(5) / 2.0)
    settled, steady, _, figures = run(tmp_path, capsys, offsets)
    assert settled and steady
    assert abs(figures["offset_drift_ps"]) > 1.5
    assert figures["offset_tail_end_ps"] == pytest.approx(sign * 2.0, abs=0.02)
    assert abs(figures["offset_residual_drift_ps"]) < 0.05
    # the mean lies 6 to 7.8 ps from zero, so it bounds the judged offset
    assert figures["static_offset_ps"] == pytest.approx(abs(figures["phase_offset_ps"]), abs=0.001)


def test_a_small_drift_holds(tmp_path, capsys):
    cycles = loop.JUDGED_CYCLES
    tail = -3e-12 + 0.6e-12 * (np.arange(cycles) - (cycles - 1) / 2) / cycles
    settled, steady, _, figures = run(tmp_path, capsys, settled_offsets(tail=tail))
    assert settled and steady
    assert figures["offset_drift_ps"] == pytest.approx(0.6, rel=0.02)
    # 3 ps/us over the 0.4 us tail leaves 1.2 ps to come, up from -3 ps, and the fitted tail ends lower
    assert figures["offset_trend_ps"] == pytest.approx(1.2, rel=0.02)
    assert figures["offset_trend_end_ps"] == pytest.approx(-1.8, abs=0.02)
    assert figures["static_offset_ps"] == pytest.approx(max(3.0, abs(figures["offset_tail_end_ps"])), abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_judged_offset_bounds_where_the_trend_ends(tmp_path, capsys, sign):
    # a mean of 3 ps moving away from zero by 0.6 ps across the window: 1.2 ps still to come over 0.4 us, and
    # 0.6 ps over a 0.2 us tail
    cycles = loop.JUDGED_CYCLES
    tail = sign * (3e-12 + 0.6e-12 * (np.arange(cycles) - (cycles - 1) / 2) / cycles)
    for tau, bound in ((TAIL_TAU, 4.2), (0.2e-6, 3.6)):
        settled, steady, _, figures = run(tmp_path, capsys, settled_offsets(final=sign * 3e-12, tail=tail),
                                          tail_tau=tau)
        assert settled and steady
        assert figures["static_offset_ps"] >= bound - 0.02
        assert figures["static_offset_ps"] == pytest.approx(
            max(bound, abs(figures["offset_tail_end_ps"])), abs=0.02)
        assert figures["phase_offset_ps"] == pytest.approx(sign * 3.0, abs=0.02)


def test_an_offset_still_settling_fails(tmp_path, capsys):
    # a slow return from 500 ps, still 4 to 8 ps above its judged mean in the window's first cycles
    offsets = -3e-12 + 503e-12 * np.exp(-np.arange(CYCLES) / 10.0)
    settled, steady, _, _ = run(tmp_path, capsys, offsets)
    assert not settled
    assert not steady


def test_model_bands_fill_the_unmeasured_bands_between_measured_ones():
    def bank(band):
        return 1 / (2 * math.pi * math.sqrt(2e-9 * (1.55e-12 + band * 35e-15)))

    measured = {band: bank(band) for band in (0, 5, 6, 7, 15)}
    curve = [(0.35, 2.45e9), (0.8, bank(6)), (1.3, 2.35e9)]
    bands = loop.model_bands(6, curve, measured)
    assert len(bands) == 16
    assert bands[6] == [list(point) for point in curve]
    for band in (0, 3, 5, 7, 11, 15):
        assert bands[band] == [[0.8, pytest.approx(bank(band), rel=1e-9)]]


def test_model_bands_need_both_ends_and_the_preset_band():
    curve = [(0.8, 2.4e9)]
    with pytest.raises(Failure):
        loop.model_bands(6, curve, {0: 2.6e9, 6: 2.4e9})
    with pytest.raises(Failure):
        loop.model_bands(6, curve, {0: 2.6e9, 7: 2.38e9, 15: 2.2e9})


def test_model_comparison_takes_the_model_bench_blocks(tmp_path, monkeypatch, capsys):
    captured = {}

    class Bench:
        class simulate:
            ModelError = RuntimeError

            @staticmethod
            def run(parameters, case, folder, binary):
                captured.update(parameters=parameters, case=case, binary=binary)
                return {"phase_error_s": [0.5e-9, 0.4e-9], "assertions": []}

        @staticmethod
        def cal_levels(corner):
            return [0.41, 0.82, 1.23]

    monkeypatch.setattr(loop, "model_bench", lambda: Bench)
    corner = SimpleNamespace(name="tt", fref=FREF, vdd=1.8, vbg=1.2, folder=tmp_path)
    timing = {"filter": (8e3, 47e-12, 0.25e-12), "divider_delay": 150e-12, "pfd_reset": 200e-12,
              "startup_us": (6.0, 2.0), "vreg_v": 1.35}
    pump = {"up_a": [1e-3] * 16, "charge": [{"code": 11}]}
    measured = {0: 2.5e9, 6: 2.4e9, 15: 2.3e9}
    trajectory = loop.model_trajectory(corner, 6, 11, 0.8, measured, [(0.8, 2.4e9)], 0.5e-9, 2, timing, pump,
                                       "binary", (4e-12, 800.0, 0.3e-12))
    assert trajectory == [0.5e-9, 0.4e-9]
    parameters = captured["parameters"]
    assert parameters["cal_levels_v"] == [0.41, 0.82, 1.23]
    assert parameters["pump"] is pump
    assert parameters["pfd"]["reset_s"] == 200e-12 and parameters["divider"]["delay_s"] == 150e-12
    assert parameters["startup"] == {"vreg_s": pytest.approx(6e-6), "ldo_s": pytest.approx(2e-6)}
    assert parameters["filter"]["varactor_r_ohm"] == 800.0
    assert captured["binary"] == "binary" and captured["case"]["vtune0_v"] == 0.8
    assert captured["case"]["icp"] == 11 and captured["case"]["band"] == 6


class PickBench:
    """The model bench's pieces that logic_pick uses, with a logic that searches on the search level alone and
    trims on the two other levels: band 9 wins, and the code follows the chord that it reads."""
    SETTLED_CYCLES = 2

    class simulate:
        BANDS = 16

    def __init__(self, status=0x05):
        self.status = status
        self.asked, self.cases = [], []

    def cal_levels(self, corner):
        return [0.4, 0.8, 1.2]

    def rail_grid(self, grid, vdd):
        return grid

    def producer(self, module, name):
        grid = [0.4, 0.7, 0.72, 0.74, 0.76, 0.8, 1.2]
        return {"table_grid": lambda: grid, "points_around": points_around}[name]

    missing_points = staticmethod(loop.model_bench().missing_points)

    def table_lists(self, tables):
        return [[[v, tables[band][v]] for v in sorted(tables[band])] for band in range(16)]

    def Oscillator(self, corner):
        def measure(points):
            self.asked.append(list(points))
            return [2.6e9 - 20e6 * band - 50e6 * (v - 0.8) for band, v in points]
        return measure

    def run_case(self, parameters, binary, folder, fref):
        bands = parameters["vco"]["bands"]
        self.cases.append([len(points) for points in bands])
        band = 9
        chord = (bands[band][0][1] - bands[band][-1][1]) / 0.8 if len(bands[band]) > 1 else 0.0
        # a band of one point gives the trim no gain, so that pass ends with a failure code
        status = self.status if chord else 0x3c
        return {"done": bool(status & 4), "failed": bool(status & 8), "status": status,
                "band": band, "icp": 15 if chord == 0.0 else 11, "locked": True, "vtune_v": [0.9, 0.7, 0.75]}


PICK_PUMP = {"charge_setup": {"varactor_c_f": [4.1e-12, 4.2e-12, 4.3e-12, 4.4e-12, 4.5e-12]}}
PICK_TIMING = {"filter": (8e3, 47e-12, 0.25e-12), "divider_delay": 150e-12, "pfd_reset": 200e-12,
               "startup_us": (6.0, 2.0)}


def points_around(vtune, half_span, grid):
    """The grid points within half_span of vtune, and the pair around each end that lies between points."""
    low, high = vtune - half_span, vtune + half_span
    found = {v for v in grid if low - 1e-9 <= v <= high + 1e-9}
    for edge in (low, high):
        if not any(abs(edge - v) <= 1e-9 for v in grid):
            below = max(v for v in grid if v < edge)
            found |= {below, min(v for v in grid if v > below)}
    return sorted(found)


def test_logic_pick_measures_the_trim_levels_then_the_lock_point(tmp_path, monkeypatch):
    bench = PickBench()
    monkeypatch.setattr(loop, "model_bench", lambda: bench)
    corner = SimpleNamespace(name="tt", fref=FREF, vdd=1.8, vbg=1.2, folder=tmp_path)
    pick = loop.logic_pick(corner, PICK_PUMP, PICK_TIMING, "binary")
    assert pick["band"] == 9 and pick["code"] == 11 and pick["vtune"] == pytest.approx(0.725)
    # the first pass locks at 0.725 V too, so the points around it come with the trim levels
    assert bench.asked == [[(band, 0.8) for band in range(16)], [(9, 0.4), (9, 0.7), (9, 0.72), (9, 0.74), (9, 1.2)]]
    assert bench.cases == [[1] * 16, [1] * 9 + [6] + [1] * 6]
    assert pick["search"][0] == pytest.approx(2.6e9) and len(pick["search"]) == 16


@pytest.mark.parametrize("status", [0x01, 0x0d])
def test_logic_pick_fails_when_calibration_does_not_end_well(tmp_path, monkeypatch, status):
    monkeypatch.setattr(loop, "model_bench", lambda: PickBench(status))
    corner = SimpleNamespace(name="tt", fref=FREF, vdd=1.8, vbg=1.2, folder=tmp_path)
    with pytest.raises(Failure, match="did not calibrate"):
        loop.logic_pick(corner, PICK_PUMP, PICK_TIMING, "binary")


def test_pick_parameters_take_the_varactors_at_0_8_volt():
    parameters = loop.pick_parameters(SimpleNamespace(name="tt", fref=FREF), PICK_PUMP, PICK_TIMING, [0.4, 0.8, 1.2])
    assert parameters["filter"]["cvtune_f"] == 4.3e-12
    assert parameters["startup"] == {"vreg_s": pytest.approx(6e-6), "ldo_s": pytest.approx(2e-6)}


def test_preset_needs_points_around_the_lock_point(monkeypatch):
    monkeypatch.setattr(loop, "oscillator_points", lambda corner, points, step:
                        [2.41e9 - 50e6 * (v - 0.8) for band, v in points])
    points = loop.preset(SimpleNamespace(fref=FREF), 6, 0.9)
    assert [v for v, _ in points] == list(loop.VTUNE_POINTS)
    with pytest.raises(Failure, match="beyond"):
        loop.preset(SimpleNamespace(fref=FREF), 6, 1.32)


def test_run_reference_puts_the_curve_on_24_fref_at_the_lock_point():
    curve = [(0.35, 2.43e9), (0.8, 2.4e9), (1.3, 2.37e9)]
    corner = SimpleNamespace(fref=100.1e6)
    assert loop.run_reference(corner, 0.8, curve) == pytest.approx(100e6)
    assert loop.run_reference(corner, 0.65, curve[::-1]) == pytest.approx(2.41e9 / 24)
    # a curve that misses 24 x fref by more than the allowed shift, or a lock point off the curve, fails
    with pytest.raises(Failure, match="more than"):
        loop.run_reference(SimpleNamespace(fref=99e6), 0.8, curve)
    with pytest.raises(Failure, match="beyond"):
        loop.run_reference(corner, 1.4, curve)


def test_the_run_keeps_the_corner_apart_from_its_reference():
    corner = SimpleNamespace(name="tt", fref=FREF, vdd=1.8)
    run = loop.at_reference(corner, 100.2e6)
    assert run.fref == 100.2e6 and run.name == "tt" and corner.fref == FREF
