import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import simulate  # noqa: E402

FREF = 100e6
STEP_HZ = 20e6
GAIN = 50e6


def band_frequency(band, vtune):
    return 2.56e9 - STEP_HZ * band - GAIN * (vtune - 0.8)


def formula_parameters(c2=0.25e-12, cvtune=3e-12, up_scale=1.0):
    """Straight-line bands 20 MHz apart at 50 MHz/V (band 8 gives 2.4 GHz at 0.8 V) and a flat pump."""
    grid = [0.2 + 0.05 * step for step in range(25)]
    return {
        "corner": "formula",
        "fref_hz": FREF,
        "vco": {"bands": [[[v, band_frequency(band, v)] for v in grid] for band in range(16)]},
        "pump": {"step_a": 34.5e-6, "up_a": [34.5e-6 * up_scale * (16 + code) for code in range(16)],
                 "down_a": [34.5e-6 * (16 + code) for code in range(16)],
                 "vtune_v": [0.2, 0.8, 1.4], "up_scale": [1.0, 1.0, 1.0], "down_scale": [1.0, 1.0, 1.0]},
        "filter": {"r_ohm": 8e3, "c1_f": 47e-12, "c2_f": c2, "cvtune_f": cvtune},
        "pfd": {"reset_s": 200e-12, "delay_s": 500e-12},
        "divider": {"delay_s": 150e-12},
        "startup": {"vreg_s": 6e-6},
        "cal_levels_v": [0.4, 0.8, 1.2],
    }


@pytest.fixture
def binary(manual_binary):
    return manual_binary


def manual_case(**changes):
    case = {"fref_hz": FREF, "mode": "manual", "band": 8, "icp": 8, "vtune0_v": 0.8, "phase_error_s": 0.5e-9,
            "duration_s": 3e-6}
    case.update(changes)
    return case


def second_order_error(time, theta, icp, c_total, r=8e3, c1=47e-12):
    """Phase step response of L = K (1 + s R C1) / s^2 with K = icp gain / (24 C), overdamped."""
    k = icp * GAIN / (24 * c_total)
    natural = math.sqrt(k)
    damping = k * r * c1 / (2 * natural)
    spread = natural * math.sqrt(damping ** 2 - 1)
    return theta * math.exp(-damping * natural * time) * (
        math.cosh(spread * time) - damping * natural / spread * math.sinh(spread * time))


def test_phase_step_follows_the_linear_loop(binary, tmp_path):
    # C2 small, so the loop is close to second order: zeta 1.1, zero crossing near 160 ns
    result = simulate.run(formula_parameters(c2=0.25e-12, cvtune=0.0), manual_case(), tmp_path, binary)
    errors = result["phase_error_s"]
    times = [time - result["phase_time_s"][0] for time in result["phase_time_s"]]
    # the first down pulse already speeds the tank before its divider edge
    assert errors[0] == pytest.approx(0.5e-9, abs=10e-12)
    icp = 34.5e-6 * 24
    worst = max(abs(error - second_order_error(time, 0.5e-9, icp, 47.25e-12))
                for time, error in zip(times[:80], errors[:80]))
    assert worst < 0.05 * 0.5e-9
    crossing = next(time for time, error in zip(times, errors) if error < 0)
    assert 120e-9 < crossing < 200e-9
    assert abs(errors[-1]) < 1e-12
    assert result["assertions"] == [] or all(a["name"] == "vtune_out_of_range" for a in result["assertions"])


def test_open_tank_runs_at_its_table_frequency(binary, tmp_path):
    case = manual_case(vtune0_v=0.85, duration_s=1e-6)
    case.pop("phase_error_s")
    parameters = formula_parameters()
    parameters["startup"]["vreg_s"] = 5.5e-6
    result = simulate.run(parameters, case, tmp_path, binary)
    valid = next(value for name, _, value in result["events"] if name == "vreg_valid")
    bias = next(time for name, time, _ in result["events"] if name == "bias_en")
    closed = next(time for name, time, _ in result["events"] if name == "pfd_en")
    assert valid == pytest.approx(bias + 5.5e-6, abs=1e-12)
    running = [(time, f) for time, f in zip(result["cycle_time_s"], result["frequency_hz"])
               if valid + 11e-9 < time < closed]
    assert len(running) > 50 and all(f == pytest.approx(band_frequency(8, 0.85), rel=1e-9) for _, f in running)
    assert all(f == 0 for time, f in zip(result["cycle_time_s"], result["frequency_hz"]) if time < valid)


def test_pump_mismatch_leaves_a_static_offset_of_the_right_sign(binary, tmp_path):
    # 10% more up than down: the net charge is zero when the down pulse is longer, so REF leads (positive error)
    result = simulate.run(formula_parameters(up_scale=1.1), manual_case(duration_s=5e-6), tmp_path, binary)
    final = result["phase_error_s"][-1]
    assert final == pytest.approx(0.1 * 200e-12, rel=0.1)


def test_garbled_parameter_file_fails(binary, tmp_path):
    text = simulate.parameter_text(formula_parameters(), manual_case())
    for number_, garbled in enumerate([text.replace("r_ohm 1 8000", "r_ohm 1 eight"),
                                       text.replace("end 0\n", ""),
                                       text.replace("c1_f 1", "c1_farad 1"),
                                       "\n".join(line for line in text.splitlines() if not line.startswith("up_a"))]):
        folder = tmp_path / f"garbled{number_}"
        folder.mkdir()
        (folder / "parameters.txt").write_text(garbled)
        done = subprocess.run([str(binary), f"+parameters={folder / 'parameters.txt'}",
                               f"+results={folder / 'results.txt'}"], capture_output=True)
        assert done.returncode != 0, garbled[:80]


def test_missing_parameter_fails_before_the_run(tmp_path):
    parameters = formula_parameters()
    del parameters["filter"]["cvtune_f"]
    with pytest.raises(simulate.ModelError, match="cvtune"):
        simulate.parameter_text(parameters, manual_case())
    parameters = formula_parameters()
    parameters["vco"]["bands"][3] = parameters["vco"]["bands"][3][::-1]
    with pytest.raises(simulate.ModelError, match="sorted"):
        simulate.parameter_text(parameters, manual_case())


def test_coldstart_takes_the_last_entry_and_needs_a_hold():
    target = 2.4e9
    times = [1e-6 * k for k in range(10)]
    inside, outside = target * (1 + 50e-6), target * (1 + 150e-6)
    late = [outside, inside, outside, outside, inside, inside, inside, inside, inside, inside]
    assert simulate.coldstart(times, late, target, 0.0, 2e-6) == pytest.approx(4e-6)
    low = [target * (1 - 150e-6)] * 3 + [inside] * 7
    assert simulate.coldstart(times, low, target, 0.5e-6, 2e-6) == pytest.approx(2.5e-6)
    assert simulate.coldstart(times, [inside] * 8 + [outside, inside], target, 0.0, 2e-6) is None
    assert simulate.coldstart([], [], target, 0.0, 2e-6) is None


def test_vtune_leaving_the_pump_range_is_flagged(binary, tmp_path):
    # band 2 sits 120 MHz above 2.4 GHz, so the loop drives vtune far past 1.33 V
    result = simulate.run(formula_parameters(), manual_case(band=2, duration_s=2e-6), tmp_path, binary)
    names = [assertion["name"] for assertion in result["assertions"]]
    assert "vtune_out_of_range" in names
    flagged = next(a for a in result["assertions"] if a["name"] == "vtune_out_of_range")
    assert flagged["value"] > 1.33


def test_pump_capacitance_adds_to_c2(binary, tmp_path):
    plain = simulate.run(formula_parameters(c2=0.25e-12), manual_case(duration_s=0.4e-6), tmp_path / "plain", binary)
    parameters = formula_parameters(c2=0.15e-12)
    parameters["filter"]["pump_c_f"] = 0.1e-12
    split = simulate.run(parameters, manual_case(duration_s=0.4e-6), tmp_path / "split", binary)
    assert split["phase_error_s"] == pytest.approx(plain["phase_error_s"], abs=0.01e-12)


def test_small_varactor_resistance_gives_the_plain_filter(binary, tmp_path):
    plain = simulate.run(formula_parameters(), manual_case(duration_s=0.4e-6), tmp_path / "plain", binary)
    parameters = formula_parameters()
    parameters["filter"]["varactor_r_ohm"] = 1.0
    close = simulate.run(parameters, manual_case(duration_s=0.4e-6), tmp_path / "close", binary)
    assert close["phase_error_s"] == pytest.approx(plain["phase_error_s"], abs=0.05e-12)


def test_varactor_resistance_slows_the_first_cycles_only(binary, tmp_path):
    # The kick first lands on C2 alone and reaches the varactors over R C, so the tank gains less in a cycle
    plain = simulate.run(formula_parameters(c2=0.25e-12), manual_case(), tmp_path / "plain", binary)
    parameters = formula_parameters(c2=0.25e-12)
    parameters["filter"]["varactor_r_ohm"] = 5e3
    slow = simulate.run(parameters, manual_case(), tmp_path / "slow", binary)
    drop = [errors[0] - errors[2] for errors in (plain["phase_error_s"], slow["phase_error_s"])]
    assert 0 < drop[1] < 0.9 * drop[0]
    assert abs(slow["phase_error_s"][-1]) < 1e-12


def test_negative_varactor_resistance_fails(binary, tmp_path):
    parameters = formula_parameters()
    parameters["filter"]["varactor_r_ohm"] = -1.0
    with pytest.raises(simulate.ModelError):
        simulate.run(parameters, manual_case(duration_s=0.2e-6), tmp_path, binary)


# Charge table

TABLE_WIDTHS = [-2e-9, -0.5e-9, -0.1e-9, 0.0, 0.1e-9, 0.5e-9, 2e-9]


def charge_parameters(gains=(400e-6, 800e-6), offset=-3e-15, code=8, stop=None):
    """Formula parameters with a charge table of two rows (0.4 and 1.2 V), each linear in width."""
    parameters = formula_parameters()
    parameters["pump"]["charge"] = [{
        "code": code, "vtune_v": [0.4, 1.2],
        "rows": [[[width, offset - gain * width] for width in TABLE_WIDTHS] for gain in gains]}]
    if stop is not None:
        parameters["pump"]["stop_v"] = stop
    return parameters


def first_pulse(result, folder):
    """Phase error and starting vtune of the first comparison, and the charge that the filter gained over that
    reference cycle, from the model's own record of vtune and vc1."""
    records = simulate.read_results(Path(folder) / "results.txt")
    edge, width = records["phase"][0]
    cycles = records["cycle"]
    number = next(k for k, cycle in enumerate(cycles) if abs(cycle[0] - edge) < 1e-15)
    (_, v0, c0, _), (_, v1, c1, _) = cycles[number], cycles[number + 1]
    node = 0.25e-12 + 3e-12
    return width, v0, node * (v1 - v0) + 47e-12 * (c1 - c0)


@pytest.mark.parametrize("icp, scale", [(8, 1.0), (0, 16 / 24)])
def test_each_comparison_delivers_the_table_charge(binary, tmp_path, icp, scale):
    result = simulate.run(charge_parameters(), manual_case(icp=icp, duration_s=0.3e-6), tmp_path, binary)
    width, start, charge = first_pulse(result, tmp_path)
    assert width == pytest.approx(0.5e-9, abs=5e-12)
    assert start == pytest.approx(0.8, abs=1e-6)
    # midway between the rows, and another code takes the width that holds the same charge
    wanted = -3e-15 - 600e-6 * width * scale
    assert charge == pytest.approx(wanted, rel=0.002)
    # a closed loop on a code without its own table is flagged
    missing = [assertion["value"] for assertion in result["assertions"] if assertion["name"] == "charge_table_missing"]
    assert missing == ([] if icp == 8 else [icp])


def test_a_code_with_its_own_table_reads_that_table(binary, tmp_path):
    parameters = charge_parameters()
    other = charge_parameters(gains=(200e-6, 200e-6), offset=5e-15, code=0)["pump"]["charge"][0]
    parameters["pump"]["charge"] = [other, *parameters["pump"]["charge"]]
    result = simulate.run(parameters, manual_case(icp=0, duration_s=0.3e-6), tmp_path, binary)
    _, _, charge = first_pulse(result, tmp_path)
    assert charge == pytest.approx(5e-15 - 200e-6 * 0.5e-9, rel=0.01)
    assert not [assertion for assertion in result["assertions"] if assertion["name"] == "charge_table_missing"]


def test_a_table_of_the_held_rectangle_gives_the_plain_pump(binary, tmp_path):
    plain = simulate.run(formula_parameters(), manual_case(duration_s=1e-6), tmp_path / "plain", binary)
    held = 34.5e-6 * 24
    table = simulate.run(charge_parameters(gains=(held, held), offset=0.0), manual_case(duration_s=1e-6),
                         tmp_path / "table", binary)
    assert table["phase_error_s"] == pytest.approx(plain["phase_error_s"], abs=0.5e-12)


def test_half_the_charge_halves_the_first_correction(binary, tmp_path):
    held = 34.5e-6 * 24
    full = simulate.run(charge_parameters(gains=(held, held), offset=0.0), manual_case(duration_s=0.1e-6),
                        tmp_path / "full", binary)
    half = simulate.run(charge_parameters(gains=(held / 2, held / 2), offset=0.0), manual_case(duration_s=0.1e-6),
                        tmp_path / "half", binary)
    _, _, full_charge = first_pulse(full, tmp_path / "full")
    _, _, half_charge = first_pulse(half, tmp_path / "half")
    assert half_charge == pytest.approx(full_charge / 2, rel=0.01)
    assert full_charge < 0


def test_vtune_stops_where_the_pump_stops(binary, tmp_path):
    # band 2 drives vtune far past 1.33 V, and the pump stops at 1.5 V
    result = simulate.run(charge_parameters(stop=[0.2, 1.5]), manual_case(band=2, duration_s=2e-6), tmp_path,
                          binary)
    assert max(result["vtune_v"]) <= 1.5 + 1e-9
    assert max(result["vtune_v"]) > 1.45
    assert "vtune_out_of_range" in [assertion["name"] for assertion in result["assertions"]]


def test_a_garbled_charge_table_fails(binary, tmp_path):
    parameters = charge_parameters()
    parameters["pump"]["charge"][0]["rows"][1] = parameters["pump"]["charge"][0]["rows"][1][::-1]
    with pytest.raises(simulate.ModelError, match="sorted"):
        simulate.parameter_text(parameters, manual_case())
    parameters = charge_parameters()
    del parameters["pump"]["charge"][0]["code"]
    with pytest.raises(simulate.ModelError, match="code"):
        simulate.parameter_text(parameters, manual_case())
    parameters = charge_parameters()
    parameters["pump"]["charge"] *= 2
    with pytest.raises(simulate.ModelError, match="twice"):
        simulate.parameter_text(parameters, manual_case())
    with pytest.raises(simulate.ModelError):
        simulate.parameter_text(charge_parameters(stop=[1.5, 0.2]), manual_case())
    text = simulate.parameter_text(charge_parameters(), manual_case())
    for number_, garbled in enumerate([text.replace("charge_code 1 8\n", ""),
                                       text.replace("charge_row 15 0.4", "charge_row 14 0.4", 1)]):
        folder = tmp_path / f"garbled{number_}"
        folder.mkdir()
        (folder / "parameters.txt").write_text(garbled)
        done = subprocess.run([str(binary), f"+parameters={folder / 'parameters.txt'}",
                               f"+results={folder / 'results.txt'}"], capture_output=True)
        assert done.returncode != 0


def model_bench():
    import importlib.util
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("model_bench_gain", root / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_gain_is_the_table_slope_across_the_reset_pulse():
    bench = model_bench()
    pump = charge_parameters(gains=(400e-6, 800e-6))["pump"]
    # midway between the rows, at the table's code and at a code with 16 of its 24 units
    assert bench.pump_current(pump, 8, 0.8) == pytest.approx(600e-6, rel=1e-9)
    assert bench.pump_current(pump, 0, 0.8) == pytest.approx(400e-6, rel=1e-9)
    assert bench.pump_current(pump, 8, 0.5) == pytest.approx(450e-6, rel=1e-9)
    # a table whose charge rises with width gives no gain and fails
    upside = charge_parameters(gains=(-400e-6, -800e-6))["pump"]
    with pytest.raises(bench.Failure):
        bench.pump_current(upside, 8, 0.8)
    del pump["charge"]
    assert bench.pump_current(pump, 8, 0.8) == pytest.approx(34.5e-6 * 24)
