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
    bands = [[(0.4, f + 20e6), (1.2, f - 20e6)] for f in (2.46e9, 2.42e9, 2.38e9, 2.34e9)]
    assert bench.midpoint_references(bands) == pytest.approx([2.44e9 / 24, 2.40e9 / 24, 2.36e9 / 24])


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
