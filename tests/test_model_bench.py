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
    # 0.843 to 0.863 V reads 0.83 to 0.91 V, 0.5458 to 0.5658 V reads 0.53 to 0.59 V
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
    runs = 0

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
        return [{"band": 7, "icp": 11, "vtune_v": vtune, "fref_hz": fref, "beyond": [], "read": {7}}
                for fref in references]

    monkeypatch.setattr(bench, "evaluate", evaluate)
    oscillator = FakeOscillator()
    records, jumped, count = bench.settle({"vco": {}}, tables, None, "unused", [100e6], [], oscillator,
                                          [0.4, 0.8, 1.2], points_around, Clock(), lambda codes: set())
    assert count == 3 and passes == [3, 6, 7] and jumped == []
    assert oscillator.asked == [[(7, 0.83), (7, 0.85), (7, 0.91)], [(7, 0.93)]]
    assert records[0]["vtune_v"] == 0.905


def test_settle_repeats_only_the_runs_that_read_a_band_that_gained_points(monkeypatch):
    tables = {band: {0.8: 2.4e9, 0.4: 2.42e9, 1.2: 2.38e9} for band in range(16)}
    asked = []

    def evaluate(parameters, binary, folder, references):
        asked.append(list(references))
        # band 7 locks at 0.853 V, band 5 at a grid point already measured
        return [{"band": 7 if fref < 100e6 else 5, "icp": 11, "vtune_v": 0.853 if fref < 100e6 else 0.8,
                 "fref_hz": fref, "beyond": [], "read": {7 if fref < 100e6 else 5}} for fref in references]

    monkeypatch.setattr(bench, "evaluate", evaluate)
    tables[5] |= {0.77: 2.4e9, 0.83: 2.4e9}
    records, _, count = bench.settle({"vco": {}}, tables, None, "unused", [99e6, 101e6], [], FakeOscillator(),
                                     [0.4, 0.8, 1.2], points_around, Clock(), lambda codes: set())
    assert count == 2 and asked == [[99e6, 101e6], [99e6]]
    assert [record["band"] for record in records] == [7, 5]


def test_settle_measures_each_code_once_and_repeats_only_its_runs(monkeypatch):
    tables = {band: {0.8: 2.4e9, 0.4: 2.42e9, 1.2: 2.38e9, 0.77: 2.4e9, 0.83: 2.4e9} for band in range(16)}
    asked, measured = [], []
    codes = {99e6: 10, 100e6: 11, 101e6: 10}

    def evaluate(parameters, binary, folder, references):
        asked.append(list(references))
        return [{"band": 5, "icp": codes[fref], "vtune_v": 0.8, "fref_hz": fref, "beyond": [], "read": {5}}
                for fref in references]

    def measure_codes(wanted):
        new = set(wanted) - {11} - set(measured)
        measured.extend(sorted(new))
        return new

    monkeypatch.setattr(bench, "evaluate", evaluate)
    _, _, count = bench.settle({"vco": {}}, tables, None, "unused", [99e6, 100e6, 101e6], [], FakeOscillator(),
                               [0.4, 0.8, 1.2], points_around, Clock(), measure_codes)
    assert count == 2 and measured == [10] and asked == [[99e6, 100e6, 101e6], [99e6, 101e6]]


def test_settle_fails_when_the_lock_point_never_rests(monkeypatch):
    tables = {band: {0.8: 2.4e9} for band in range(16)}
    tables[7] |= {0.4: 2.42e9, 1.2: 2.38e9}
    moves = iter([0.45, 0.55, 0.65, 0.75, 0.95, 1.05, 1.15])
    monkeypatch.setattr(bench, "evaluate", lambda parameters, binary, folder, references:
                        [{"band": 7, "icp": 11, "vtune_v": next(moves), "beyond": [], "read": {7}}])
    with pytest.raises(bench.Failure, match="passes"):
        bench.settle({"vco": {}}, tables, None, "unused", [100e6], [], FakeOscillator(), [0.4, 0.8, 1.2],
                     points_around, Clock(), lambda codes: set())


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
    assert figures["where"]["bw_min_mhz"]["coldstart_s"] == 41e-6
    assert figures["where"]["bw_max_mhz"]["coldstart_s"] == 44e-6
    assert figures["where"]["pm_min_deg"]["coldstart_s"] == 44e-6


def test_summary_of_a_run_with_an_assertion_is_incomplete():
    records = [{"crossover_hz": 1.6e6, "margin_deg": 63.0, "coldstart_s": 41e-6, "problems": []},
               {"crossover_hz": 1.7e6, "margin_deg": 60.0, "coldstart_s": 40e-6,
                "problems": ["assertion vtune_out_of_range at 50.100 us"]}]
    assert not bench.summary(records)["complete"]


def test_summary_of_a_run_that_never_settled_gives_no_cold_start():
    records = [{"crossover_hz": 1.6e6, "margin_deg": 63.0, "coldstart_s": 41e-6, "problems": []},
               {"coldstart_s": None, "problems": ["no lock"]}]
    figures = bench.summary(records)
    assert figures["coldstart_us"] is None and not figures["complete"]


def offset_pump():
    """Held currents of 34.5 uA a unit, flat over vtune, and tables at codes 10 and 12 whose zero-width charge is
    -q0 at 0.4 V and +q0 at 1.2 V (q0 = 10 fC at code 10, 20 fC at code 12)."""
    def table(code, q0):
        return {"code": code, "vtune_v": [0.4, 1.2],
                "rows": [[[-1e-10, sign * q0 + 5e-14], [1e-10, sign * q0 - 5e-14]] for sign in (-1, 1)]}
    return {"up_a": [34.5e-6 * (16 + code) for code in range(16)],
            "down_a": [34.5e-6 * (16 + code) for code in range(16)],
            "vtune_v": [0.1, 0.8, 1.7], "up_scale": [1.0, 1.0, 1.0], "down_scale": [1.0, 1.0, 1.0],
            "charge": [table(10, 10e-15), table(12, 20e-15)]}


def test_detector_offset_known_answers():
    pump = offset_pump()
    assert bench.detector_offset(pump, 10, 1.2) == pytest.approx(10e-15 / (34.5e-6 * 26))
    assert bench.detector_offset(pump, 12, 0.4) == pytest.approx(-20e-15 / (34.5e-6 * 28))
    assert bench.detector_offset(pump, 10, 0.8) == pytest.approx(0.0, abs=1e-18)
    assert bench.detector_offset(pump, 12, 1.0) == pytest.approx(10e-15 / (34.5e-6 * 28))
    # another code's table or a vtune beyond the rows will not do
    with pytest.raises(bench.Failure, match="code 11"):
        bench.detector_offset(pump, 11, 0.8)
    with pytest.raises(bench.Failure, match="beyond"):
        bench.detector_offset(pump, 10, 1.3)


def test_spur_start_is_the_zero_charge_width_moved_to_the_sources():
    pump = offset_pump() | {"charge_setup": {"pin_delays_s": [350e-12, 60e-12]}}
    offset, gain = bench.spur_start(pump, 10, 1.2)
    assert offset == pytest.approx(20e-12 + 290e-12) and gain == pytest.approx(0.5e-3)
    assert bench.spur_start(pump, 10, 0.6)[0] == pytest.approx(-10e-12 + 290e-12)
    with pytest.raises(bench.Failure, match="code 11"):
        bench.spur_start(pump, 11, 0.8)
    with pytest.raises(bench.Failure, match="cross zero"):
        bench.zero_width([[-1e-10, 5e-14], [1e-10, 1e-14]])


@pytest.mark.parametrize("order", [1, -1])
def test_offsets_take_the_largest_magnitude_in_either_order(order):
    records = [{"icp": 10, "vtune_v": 0.5, "offset_s": 4e-12}, {"icp": 12, "vtune_v": 0.45, "offset_s": -9e-12},
               {"icp": 10, "vtune_v": 1.1, "offset_s": 8e-12}, {"problems": ["no lock"]}][::order]
    settled, detector = bench.offsets(offset_pump(), records)
    assert settled[0] == pytest.approx(9e-12) and settled[1]["icp"] == 12
    assert detector[0] == pytest.approx(17.5e-15 / (34.5e-6 * 28)) and detector[1]["vtune_v"] == 0.45
    assert bench.offsets(offset_pump(), [{"problems": ["no lock"]}]) == (None, None)


def test_settled_offset_is_the_mean_of_the_last_comparisons():
    result = {"phase_error_s": [500e-12] * 10 + [3e-12, 5e-12] * 25}
    assert bench.settled_offset(result) == pytest.approx(4e-12)
    with pytest.raises(bench.Failure):
        bench.settled_offset({"phase_error_s": [3e-12] * 49})
    with pytest.raises(bench.Failure):
        bench.settled_offset({"phase_error_s": [3e-12] * 49 + [float("nan")]})


def test_missing_producer_fails():
    with pytest.raises(bench.Failure, match="nothing_here"):
        bench.producer("common", "nothing_here")
    with pytest.raises(bench.Failure, match="missing"):
        bench.producer("no_such_bench", "tables")


def model_result(vtune=0.8, band=8, icp=10, assertions=()):
    """A run of the model that locks at vtune, as simulate.run returns it."""
    times = [1e-6 * number for number in range(1, 61)]
    return {"locked": True, "failed": False, "failure_code": 0, "coldstart_s": 42e-6, "gain_count": 105,
            "band": band, "icp": icp, "events": [("band", 0.0, float(band)), ("vreg_valid", 0.5e-6, 1.0)],
            "cycle_time_s": times, "vtune_v": [vtune] * len(times), "phase_error_s": [2e-12] * 60,
            "assertions": [{"name": name, "time_s": time, "value": 0.0} for name, time in assertions]}


def test_lock_point_of_the_formula_loop(monkeypatch):
    monkeypatch.setattr(bench, "run_case", lambda parameters, binary, folder, fref: model_result())
    record, = bench.evaluate(formula_parameters(), None, "unused", [100e6])
    assert record["problems"] == [] and record["read"] == set()
    assert record["band"] == 8 and record["vtune_v"] == pytest.approx(0.8)
    assert record["gain_hz_per_v"] == pytest.approx(50e6)
    assert record["icp_a"] == pytest.approx(34.5e-6 * 26)
    assert record["offset_s"] == pytest.approx(2e-12)
    assert 1.5e6 < record["crossover_hz"] < 2.5e6


def test_sweep_references_cover_the_range_in_equal_steps():
    references = bench.sweep_references(98e6, 102e6, 50e3)
    assert len(references) == 81 and references[0] == 98e6 and references[-1] == 102e6
    assert all(b - a == pytest.approx(50e3) for a, b in zip(references, references[1:]))
    # a step that does not divide the range is shortened, never lengthened
    uneven = bench.sweep_references(98e6, 102e6, 70e3)
    assert len(uneven) == 59 and all(b - a <= 70e3 for a, b in zip(uneven, uneven[1:]))
    for low, high, step in ((102e6, 98e6, 50e3), (98e6, 102e6, 0.0)):
        with pytest.raises(bench.Failure):
            bench.sweep_references(low, high, step)


def test_rail_grid_reaches_where_the_pump_stops():
    grid = bench.rail_grid([0.4, 0.43, 0.8, 1.17, 1.2], 1.71)
    assert grid == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.43, 0.8, 1.17, 1.2, 1.3, 1.4, 1.5, 1.61])
    assert bench.rail_grid([0.4, 0.8, 1.2], 1.89)[-3:] == pytest.approx([1.6, 1.7, 1.79])
    with pytest.raises(bench.Failure):
        bench.rail_grid([0.05, 0.8], 1.8)


def test_bands_read_leave_out_the_search_level():
    # band 8 sits at the search level before the loop closes, band 3 is trimmed and locked
    samples = [(0.5e-6, 0.8), (2e-6, 0.792), (3e-6, 0.792), (4e-6, 0.4), (5e-6, 0.61)]
    result = run_result(samples, bands_at=((0.0, 8), (1.5e-6, 5), (2.5e-6, 3)), vreg=1e-6)
    assert bench.bands_read(result, 0.792) == {3}
    assert bench.bands_read(result, 0.8) == {3, 5}


def jump_result(lost_events=(80e-6,), lost=True, assertions=(), lock_events=((58e-6, 1), (80e-6, 0))):
    return {"lost_events": list(lost_events), "lost": lost, "lock_events": list(lock_events),
            "assertions": [{"name": name, "time_s": time, "value": 0.0} for name, time in assertions]}


def test_jump_must_end_lost():
    found, delay = bench.judge_jump(jump_result(assertions=[("vtune_out_of_range", 76e-6)]), 75e-6)
    assert found == [] and delay == pytest.approx(5e-6)
    found, delay = bench.judge_jump(jump_result(lost_events=(), lost=False, lock_events=((58e-6, 1),)), 75e-6)
    assert found == ["lost never set"] and delay is None
    # lost before the step does not count
    assert bench.judge_jump(jump_result(lost_events=(60e-6,)), 75e-6)[0] == ["lost never set"]
    assert "no lock before the step" in bench.judge_jump(jump_result(lock_events=((90e-6, 1),)), 75e-6)[0]


@pytest.mark.parametrize("name, time", [("vtune_out_of_range", 70e-6), ("band_change_while_closed", 80e-6),
                                        ("lock_with_phase_error", 90e-6)])
def test_jump_with_any_other_assertion_fails(name, time):
    found, _ = bench.judge_jump(jump_result(assertions=[(name, time)]), 75e-6)
    assert len(found) == 1 and name in found[0]


def test_reference_jump_scales_the_tank_once_locked(monkeypatch):
    asked = {}

    def run_case(parameters, binary, folder, fref, **changes):
        asked.update(changes, fref=fref)
        result = jump_result(assertions=[("vtune_out_of_range", 80e-6)])
        return result | run_result([(1e-6, 0.8), (80e-6, 1.5)], bands_at=((0.0, 7),), vreg=0.5e-6) | {
            "band": 7, "icp": 11, "vtune_final_v": 1.5}

    monkeypatch.setattr(bench, "run_case", run_case)
    parameters = {"vco": {"bands": REACH_BANDS}, "cal_levels_v": [0.4, 0.8, 1.2]}
    record = bench.reference_jump(parameters, None, "unused", 100e6, 0.02)
    swapped = asked["swap"]["vco"]["bands"]
    assert swapped[8][0] == pytest.approx([0.396, 2.42e9 / 1.02])
    assert len(swapped[3]) == 1 and swapped[3][0] == pytest.approx([0.8, 2.4e9 / 1.02])
    assert asked["swap"]["time_s"] == bench.JUMP_AT and asked["swap"]["ramp_s"] == 0.0
    assert asked["fref"] == 100e6 and asked["duration_s"] > bench.JUMP_AT
    assert record["problems"] == [] and record["lost_after_s"] == pytest.approx(5e-6)
    assert record["read"] == {7} and record["beyond"] == [(7, 1.5)] and record["icp"] == 11


def gain_table(gains, start=0.4, step=0.02, top=2.45e9):
    # falling band whose local gain over each 20 mV segment is given
    points, frequency = [], top
    for number, gain in enumerate(gains):
        points.append([round(start + step * number, 4), frequency])
        frequency -= gain * step
    points.append([round(start + step * len(gains), 4), frequency])
    return points


def test_trim_chord_and_departure_known_answers():
    # 40 segments from 0.4 to 1.2 V: 50 MHz/V except 60 at 0.80 to 0.82 V and 35 at 0.96 to 0.98 V
    gains = [50e6] * 40
    gains[20], gains[28] = 60e6, 35e6
    points = gain_table(gains)
    chord = bench.trim_chord(points, [0.4, 1.2])
    assert chord == pytest.approx(50e6 - 15e6 * 0.02 / 0.8 + 10e6 * 0.02 / 0.8)
    bands = [points] * 16
    records = [{"band": 4, "vtune_v": 0.81}, {"band": 4, "vtune_v": 0.5}, {"band": 2}]
    worst = bench.departure(bands, records, [0.4, 1.2])
    assert worst[0] == pytest.approx(60e6 / chord - 1) and worst[2] == pytest.approx(0.81)
    assert worst[1] is records[0]
    # the 35 MHz/V segment departs further once a lock point sits on it
    records.append({"band": 4, "vtune_v": 0.97})
    worst = bench.departure(bands, records, [0.4, 1.2])
    assert worst[0] == pytest.approx(1 - 35e6 / chord) and worst[1] is records[3]


@pytest.mark.parametrize("order", [1, -1])
def test_departure_takes_the_worst_in_either_order(order):
    gains = [50e6] * 40
    gains[5], gains[30] = 55e6, 40e6
    bands = [gain_table(gains)] * 16
    records = [{"band": 1, "vtune_v": 0.51}, {"band": 1, "vtune_v": 1.01}, {"band": 1, "vtune_v": 0.75}][::order]
    assert bench.departure(bands, records, [0.4, 1.2])[2] == pytest.approx(1.01)


def test_departure_refuses_a_rising_band():
    points = [[v, f] for v, f in gain_table([50e6] * 40)]
    rising = [[v, 5e9 - f] for v, f in points]
    with pytest.raises(bench.Failure):
        bench.departure([rising] * 16, [{"band": 0, "vtune_v": 0.8}], [0.4, 1.2])
    assert bench.departure([points] * 16, [{"band": 0}], [0.4, 1.2]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_either_end_in_either_order(order):
    records = [{"crossover_hz": 1.9e6}, {"crossover_hz": 1.6e6}, {}, {"crossover_hz": 2.3e6}][::order]
    assert bench.worst(records, "crossover_hz", min)["crossover_hz"] == 1.6e6
    assert bench.worst(records, "crossover_hz", max)["crossover_hz"] == 2.3e6
    assert bench.worst([{}], "crossover_hz", min) is None


def test_a_run_with_an_assertion_fails_the_sweep(monkeypatch):
    result = model_result(assertions=[("lock_with_phase_error", 55e-6)])
    monkeypatch.setattr(bench, "run_case", lambda parameters, binary, folder, fref: result)
    record, = bench.evaluate(formula_parameters(), None, "unused", [100e6])
    assert record["problems"] == ["assertion lock_with_phase_error at 55.000 us"]
    assert record["assertions"] == 1
    assert not bench.summary([record])["complete"]
