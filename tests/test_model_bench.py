import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
from model import simulate  # noqa: E402
from test_model import formula_parameters  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from vco import points_around  # noqa: E402


def admittance(frequency, r, c1, c2):
    w = 2 * math.pi * frequency
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def test_filter_values_come_back_from_their_admittance():
    r, c1, c2 = 9.2e3, 52e-12, 0.28e-12
    found = bench.filter_from_admittance((1e3, admittance(1e3, r, c1, c2)), (2e6, admittance(2e6, r, c1, c2)))
    assert found == pytest.approx((r, c1, c2), rel=1e-4)


def test_filter_with_a_swapped_sign_fails():
    low, middle = admittance(1e3, 8e3, 47e-12, 0.25e-12), admittance(2e6, 8e3, 47e-12, 0.25e-12)
    with pytest.raises(bench.Failure):
        bench.filter_from_admittance((1e3, low), (2e6, middle.conjugate()))


def test_local_gain_reads_each_segment():
    points = [(0.4, 2.44e9), (0.8, 2.42e9), (1.2, 2.39e9)]
    assert bench.local_gain(points, 0.6) == pytest.approx(50e6)
    assert bench.local_gain(points, 1.0) == pytest.approx(75e6)
    assert bench.local_gain(points, 0.8) == pytest.approx(62.5e6)
    assert bench.local_gain(points, 1.3) == pytest.approx(75e6)
    with pytest.raises(bench.Failure):
        bench.local_gain([(0.8, 2.4e9)], 0.8)


def test_pump_current_is_the_mean_of_up_and_down_at_vtune():
    pump = {"up_a": [100e-6 * (k + 1) for k in range(16)], "down_a": [80e-6 * (k + 1) for k in range(16)],
            "vtune_v": [0.3, 0.8, 1.3], "up_scale": [1.1, 1.0, 0.9], "down_scale": [0.9, 1.0, 1.2]}
    assert bench.pump_current(pump, 0, 0.8) == pytest.approx(90e-6)
    assert bench.pump_current(pump, 3, 1.3) == pytest.approx((400e-6 * 0.9 + 320e-6 * 1.2) / 2)


def test_midpoint_references_between_adjacent_bands():
    middle = {3: 2.46e9, 4: 2.42e9, 5: 2.38e9, 6: 2.34e9}
    assert bench.midpoint_references(middle) == pytest.approx([2.44e9 / 24, 2.40e9 / 24, 2.36e9 / 24])
    # a band without its 0.8 V point breaks the pairs on either side of it
    del middle[5]
    assert bench.midpoint_references(middle) == pytest.approx([2.44e9 / 24])


def run_result(samples, bands_at=((0.0, 8),), vreg=1e-6):
    # a model result with vtune sampled at the given (time, vtune) reference edges
    events = [("band", time, float(band)) for time, band in bands_at] + [("vreg_valid", vreg, vreg)]
    return {"events": sorted(events, key=lambda event: event[1]), "cycle_time_s": [t for t, v in samples],
            "vtune_v": [v for t, v in samples]}


REACH_BANDS = [[[0.8, 2.4e9]] if band != 8 else [[0.396, 2.42e9], [0.8, 2.4e9], [1.188, 2.38e9]]
               for band in range(16)]


@pytest.mark.parametrize("order", [1, -1])
def test_table_reach_takes_the_farthest_reading_in_either_order(order):
    readings = [(8, 0.390), (8, 0.8), (8, 1.200), (3, 0.805)][::order]
    assert bench.table_reach(REACH_BANDS, readings) == pytest.approx((0.012, 8, 1.2))
    readings = [(8, 0.380), (8, 1.190)][::order]
    assert bench.table_reach(REACH_BANDS, readings) == pytest.approx((0.016, 8, 0.38))
    assert bench.table_reach(REACH_BANDS, []) == (0.0, None, None)


def test_readings_beyond_follow_the_band_and_ignore_edges_before_vreg():
    # band 3 holds one point, so any other vtune on it is a reading beyond what was measured
    samples = [(0.5e-6, 0.1), (2e-6, 0.792), (3e-6, 0.85), (4e-6, 0.39)]
    result = run_result(samples, bands_at=((0.0, 8), (1.5e-6, 3), (2.5e-6, 8)))
    assert bench.readings_beyond(REACH_BANDS, result) == [(3, 0.792), (8, 0.39)]
    assert bench.readings_beyond(REACH_BANDS, run_result([(2e-6, 0.6), (3e-6, 1.0)])) == []


def test_readings_of_a_run_without_vreg_or_cycles_fail():
    result = run_result([(2e-6, 0.8)])
    result["events"] = [event for event in result["events"] if event[0] != "vreg_valid"]
    with pytest.raises(bench.Failure):
        bench.readings_beyond(REACH_BANDS, result)
    with pytest.raises(bench.Failure):
        bench.readings_beyond(REACH_BANDS, run_result([]))


def test_missing_points_are_the_calibration_levels_and_the_grid_around_each_lock():
    tables = {band: {0.8: 2.4e9} for band in range(16)}
    tables[7] |= {0.4: 2.42e9, 1.2: 2.38e9, 0.83: 2.4e9}
    records = [{"band": 7, "vtune_v": 0.853, "beyond": []}, {"band": 9, "beyond": []},
               {"band": 7, "vtune_v": 0.5558, "beyond": []}]
    missing = bench.missing_points(records, tables, [0.4, 0.8, 1.2], points_around)
    assert missing == [(7, 0.53), (7, 0.59), (7, 0.85), (7, 0.91), (9, 0.4), (9, 1.2)]


def test_missing_points_at_levels_off_the_grid_and_beyond_the_points():
    # levels of a corner whose VBG is 1.188 V: the search level is measured itself, the trim's are read from the
    # grid as on the full table
    tables = {band: {0.792: 2.4e9} for band in range(16)}
    tables[7] |= {0.4: 2.42e9, 0.8: 2.4e9, 1.2: 2.38e9}
    records = [{"band": 7, "beyond": [(7, 0.31), (7, 0.33), (8, 0.8)]}]
    missing = bench.missing_points(records, tables, [0.396, 0.792, 1.188], points_around)
    assert missing == [(7, 0.43), (7, 1.17), (8, 0.8)]


class FakeOscillator:
    def __init__(self):
        self.asked = []

    def __call__(self, points):
        self.asked.append(list(points))
        return [2.4e9 - 50e6 * (v - 0.8) for band, v in points]


class Clock:
    def mark(self, name):
        pass


def test_settle_measures_until_the_runs_read_only_measured_points(monkeypatch):
    tables = {band: {0.8: 2.4e9} for band in range(16)}
    tables[7] |= {0.4: 2.42e9, 1.2: 2.38e9}
    passes = []

    def evaluate(parameters, binary, folder, references):
        # the lock point moves once the grid around the first estimate is in the table
        passes.append(len(parameters["vco"]["bands"][7]))
        vtune = 0.853 if 0.85 not in tables[7] else 0.905
        return [{"band": 7, "vtune_v": vtune, "fref_hz": fref, "beyond": []} for fref in references]

    monkeypatch.setattr(bench, "evaluate", evaluate)
    oscillator = FakeOscillator()
    records, count = bench.settle({"vco": {}}, tables, None, "unused", [100e6], oscillator, [0.4, 0.8, 1.2],
                                  Clock())
    assert count == 3 and passes == [3, 6, 7]
    assert oscillator.asked == [[(7, 0.83), (7, 0.85), (7, 0.91)], [(7, 0.93)]]
    assert records[0]["vtune_v"] == 0.905


def test_settle_fails_when_the_lock_point_never_rests(monkeypatch):
    tables = {band: {0.8: 2.4e9} for band in range(16)}
    tables[7] |= {0.4: 2.42e9, 1.2: 2.38e9}
    moves = iter([0.45, 0.55, 0.65, 0.75, 0.95, 1.05, 1.15])
    monkeypatch.setattr(bench, "evaluate", lambda parameters, binary, folder, references:
                        [{"band": 7, "vtune_v": next(moves), "beyond": []}])
    with pytest.raises(bench.Failure, match="passes"):
        bench.settle({"vco": {}}, tables, None, "unused", [100e6], FakeOscillator(), [0.4, 0.8, 1.2], Clock())


def test_oscillator_refuses_a_short_answer(monkeypatch):
    oscillator = bench.Oscillator(None)
    oscillator.run_split = lambda corner, points, tail, name, sessions: [{"frequency": 2.4e9}] * (len(points) - 1)
    with pytest.raises(bench.Failure):
        oscillator([(7, 0.8), (8, 0.8)])
    oscillator.run_split = lambda corner, points, tail, name, sessions: [{"frequency": 2.4e9}] * len(points)
    assert oscillator([(7, 0.8), (8, 0.8)]) == [2.4e9, 2.4e9] and oscillator.runs == 2


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    records = [{"crossover_hz": 1.6e6, "margin_deg": 63.0, "coldstart_s": 41e-6, "problems": []},
               {"crossover_hz": 2.3e6, "margin_deg": 55.0, "coldstart_s": 44e-6, "problems": []},
               {"crossover_hz": 1.9e6, "margin_deg": 58.0, "coldstart_s": 39e-6, "problems": []}][::order]
    figures = bench.summary(records)
    assert figures["bw_min_mhz"] == pytest.approx(1.6)
    assert figures["bw_max_mhz"] == pytest.approx(2.3)
    assert figures["pm_min_deg"] == pytest.approx(55.0)
    assert figures["coldstart_us"] == pytest.approx(44.0)
    assert figures["complete"]


def test_summary_of_a_run_that_never_settled_gives_no_cold_start():
    records = [{"crossover_hz": 1.6e6, "margin_deg": 63.0, "coldstart_s": 41e-6, "problems": []},
               {"coldstart_s": None, "problems": ["no lock"]}]
    figures = bench.summary(records)
    assert figures["coldstart_us"] is None and not figures["complete"]


def test_missing_producer_fails():
    with pytest.raises(bench.Failure, match="nothing_here"):
        bench.producer("common", "nothing_here")
    with pytest.raises(bench.Failure, match="missing"):
        bench.producer("no_such_bench", "tables")


@pytest.mark.skipif(not (ROOT / "rtl/gaurel_ctrl.sv").is_file(), reason="rtl/gaurel_ctrl.sv is not in this tree")
def test_lock_point_of_the_formula_loop(tmp_path):
    parameters = formula_parameters()
    binary = simulate.build(tmp_path / "build")
    record, = bench.evaluate(parameters, binary, tmp_path, [100e6])
    assert record["problems"] == []
    assert record["band"] == 8 and record["vtune_v"] == pytest.approx(0.8, abs=1e-3)
    assert record["gain_hz_per_v"] == pytest.approx(50e6)
    assert record["icp_a"] == pytest.approx(34.5e-6 * (16 + record["icp"]))
    assert 1.5e6 < record["crossover_hz"] < 2.5e6
