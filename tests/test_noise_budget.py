import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import noise_budget as nb  # noqa: E402

F0 = 2.4e9
LOOP = {"icp_a": 600e-6, "gain_hz_per_v": 55e6, "r_ohm": 8e3, "c1_f": 47e-12, "c2_f": 3.5e-12, "delay_s": 0.3e-9,
        "divide": 24}


def inputs(white_floor=1e-24):
    """A complete input set: four bias points, one flicker generator, flat supply, pump and PFD spectra."""
    frequency = [1e3, 1e9]
    return {
        "f0_hz": F0, "temperature_k": 300.0, "loop": dict(LOOP),
        "oscillator": {"sensitivity_p": [1e12, -1e12, 1e12, -1e12], "sensitivity_n": [-1e12, 1e12, -1e12, 1e12],
                       "white": [[white_floor, white_floor, 0.0]] * 4, "flicker_hz": frequency,
                       "flicker": {"m.xvco.xm1.1overf": [[[1e-13, 0.0], [1e-16, 0.0]]] * 4}},
        "supply": {"frequency_hz": frequency, "psd_v2_per_hz": [1e-16, 1e-16], "pushing_hz_per_v": 10e6},
        "pump": {"frequency_hz": frequency, "psd_a2_per_hz": [1e-24, 1e-24]},
        "pfd": {"frequency_hz": frequency, "psd_rad2_per_hz": [1e-16, 1e-16]},
    }


# integration against closed forms

def test_white_floor_integrates_to_its_closed_form():
    grid = nb.offsets()
    floor = 1e-13
    expected = math.sqrt(2 * floor * (50e6 - 10e3)) / (2 * math.pi * F0)
    assert nb.jitter(grid, np.full(grid.size, floor), F0) == pytest.approx(expected, rel=1e-9)


def test_slope_of_minus_20_db_per_decade_integrates_to_its_closed_form():
    grid = nb.offsets()
    level = 1e-11 * 1e12
    integral = level * (1 / 10e3 - 1 / 50e6)
    assert nb.integrate(grid, level / grid ** 2) == pytest.approx(integral, rel=1e-9)
    expected = math.sqrt(2 * integral) / (2 * math.pi * F0)
    assert nb.jitter(grid, level / grid ** 2, F0) == pytest.approx(expected, rel=1e-9)


def test_minus_10_db_per_decade_takes_the_logarithm():
    grid = nb.offsets()
    assert nb.integrate(grid, 1e-8 / grid) == pytest.approx(1e-8 * math.log(50e6 / 10e3), rel=1e-9)


# oscillator equations

def test_white_noise_of_a_constant_sensitivity():
    # (Gamma / q_max)^2 S / (2 (2 pi f)^2) with Gamma / q_max = 2e11 rad/C and S = 1e-22 A^2/Hz at 1 MHz
    h = [2e11] * 4
    value = nb.oscillator_white([1e6], h, [0.0] * 4, [[1e-22, 0.0, 0.0]] * 4)
    assert value[0] == pytest.approx(4e22 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-12)


def test_correlated_nodes_add_with_their_signs():
    h_p, h_n = [1e11] * 4, [-1e11] * 4
    # a current that enters tank_p and leaves tank_n doubles the rate; S_pn = -S for that case
    both = nb.oscillator_white([1e6], h_p, h_n, [[1e-22, 1e-22, -1e-22]] * 4)
    one = nb.oscillator_white([1e6], h_p, h_n, [[1e-22, 0.0, 0.0]] * 4)
    assert both[0] == pytest.approx(4 * one[0], rel=1e-12)


def test_flicker_is_up_converted_only_by_the_dc_term():
    phases = 2 * math.pi * np.arange(16) / 16
    odd = 1e11 * np.sin(phases)
    flat = [[[1e-12, 0.0]]] * 16
    assert nb.oscillator_flicker([1e6], odd, np.zeros(16), [flat])[0] == pytest.approx(0.0, abs=1e-30)
    shifted = odd + 0.25e11
    value = nb.oscillator_flicker([1e6], shifted, np.zeros(16), [flat])[0]
    assert value == pytest.approx((0.25e11 * 1e-12) ** 2 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)


def test_supply_noise_through_the_pushing():
    assert nb.frequency_noise(np.array([1e6]), np.array([4e-16]), 10e6)[0] == pytest.approx(1e14 * 4e-16 / 2e12)


# loop

def test_closed_loop_passes_inside_the_band_and_rejects_outside():
    low, high = nb.closed_loop(np.array([1e3, 2e9]), LOOP)
    assert abs(low) == pytest.approx(1.0, abs=1e-3)
    assert abs(1 - low) < 1e-3
    assert abs(high) < 1e-3
    assert abs(1 - high) == pytest.approx(1.0, abs=1e-3)


def test_pump_transfer_in_band_is_two_pi_n_over_icp():
    assert nb.pump_transfer(np.array([1e3]), LOOP)[0] == pytest.approx(2 * math.pi * 24 / 600e-6, rel=1e-3)


def test_resistor_noise_is_held_down_in_band_and_falls_outside():
    transfer = nb.resistor_transfer(np.array([1e3, 2e6, 500e6]), LOOP)
    assert transfer[1] > 10 * transfer[0]
    assert transfer[1] > 10 * transfer[2]


# sources, order and totals

def test_dominant_source_in_both_orders():
    assert nb.dominant({"vco": 0.3e-12, "pump": 0.5e-12}) == "pump"
    assert nb.dominant({"pump": 0.5e-12, "vco": 0.3e-12}) == "pump"
    assert nb.dominant({"pump": 0.3e-12, "vco": 0.5e-12}) == "vco"


def test_total_is_the_root_sum_of_the_shares_whatever_the_order():
    result = nb.budget(inputs())
    shares = result["jitter"]
    assert result["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())), rel=1e-9)
    swapped = inputs()
    swapped["oscillator"]["sensitivity_p"], swapped["oscillator"]["sensitivity_n"] = (
        swapped["oscillator"]["sensitivity_n"], swapped["oscillator"]["sensitivity_p"])
    swapped["oscillator"]["flicker"] = {"m.xvco.xm2.1overf": [[[0.0, 1e-13], [0.0, 1e-16]]] * 4}
    assert nb.budget(swapped)["total"] == pytest.approx(result["total"], rel=1e-9)


def test_more_white_noise_raises_only_the_oscillator():
    quiet, loud = nb.budget(inputs(1e-24)), nb.budget(inputs(4e-24))
    assert loud["jitter"]["vco"] > quiet["jitter"]["vco"]
    for name in ("ldo", "pump", "resistor", "pfd"):
        assert loud["jitter"][name] == pytest.approx(quiet["jitter"][name], rel=1e-12)


# inputs that must fail

def test_missing_section_fails():
    broken = inputs()
    del broken["pump"]
    with pytest.raises(nb.BudgetError, match="pump"):
        nb.budget(broken)


def test_spectrum_short_of_the_band_fails():
    broken = inputs()
    broken["supply"]["frequency_hz"] = [1e5, 1e9]
    with pytest.raises(nb.BudgetError, match="cover"):
        nb.budget(broken)


def test_garbled_values_fail():
    broken = inputs()
    broken["oscillator"]["white"][2] = [float("nan"), 0.0, 0.0]
    with pytest.raises(nb.BudgetError):
        nb.budget(broken)
    broken = inputs()
    broken["loop"]["icp_a"] = "600u"
    with pytest.raises(nb.BudgetError, match="icp_a"):
        nb.budget(broken)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(inputs())[:-20])
    with pytest.raises(nb.BudgetError, match="cannot read"):
        nb.load(path)


def test_command_prints_figures_and_fails_on_a_bad_file(tmp_path, capsys, monkeypatch):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(inputs()))
    monkeypatch.setattr(sys, "argv", ["noise_budget.py", str(good), "--table", str(tmp_path / "table.txt")])
    assert nb.main() == 0
    printed = capsys.readouterr().out
    assert "jitter_ps = " in printed and "not a periodic noise analysis" in printed
    assert (tmp_path / "table.txt").read_text().startswith("offset_hz ")
    monkeypatch.setattr(sys, "argv", ["noise_budget.py", str(tmp_path / "missing.json")])
    assert nb.main() == 1
