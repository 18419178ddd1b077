import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("pump", BENCHES / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)

VTUNE = np.array(pump.sweep_points())
TOP_TEXT = """* top
.subckt top VDD VSS
xbias VDD VSS VBG bias_en ib_ldo ib_cp
+ ib_rep v04 v08 bias
xcharge_pump VDD VSS VBG ib_cp ib_rep v04 v08 early earlyb late lateb icp0 icp1 icp2 icp3
+ cal_en cal_level0 cal_level1 vtune charge_pump
.ends top
"""
CORNER = SimpleNamespace(fref=100e6, vdd=1.8)
PERIOD = 1 / CORNER.fref


def figures(up_step=34.5e-6, down_step=34.6e-6):
    values = {f"up_c{code:02d}_a": up_step * (16 + code) for code in range(16)}
    values |= {f"down_c{code:02d}_a": down_step * (16 + code) for code in range(16)}
    return values


# Held currents

def test_known_currents_and_scales():
    up = 1e-3 * (1 + 0.05 * (VTUNE - 0.8))
    down = -1.1e-3 * (1 - 0.1 * (VTUNE - 0.8))
    result = pump.assemble(figures(), VTUNE, up, down)
    assert result["up_a"][0] == pytest.approx(552e-6)
    assert result["down_a"][15] == pytest.approx(31 * 34.6e-6)
    middle = list(np.round(VTUNE, 4)).index(0.8)
    assert result["up_scale"][middle] == pytest.approx(1.0)
    assert result["down_scale"][middle] == pytest.approx(1.0)
    assert result["up_scale"][0] == pytest.approx(1 - 0.05 * 0.7, rel=1e-9)
    assert result["down_scale"][-1] == pytest.approx(1 - 0.1 * 0.9, rel=1e-9)
    assert result["vtune_v"][0] == 0.1 and result["vtune_v"][-1] == 1.7
    assert result["stop_v"] == [0.1, 1.7]


def test_stop_points_where_each_branch_falls_below_a_tenth():
    up = np.where(VTUNE > 1.6, 0.05e-3, 1e-3)
    down = np.where(VTUNE < 0.15, -0.02e-3, -1e-3)
    low, high = pump.stop_points(VTUNE, up, down)
    assert low == pytest.approx(0.14)
    assert high == pytest.approx(1.62)
    # swapped branches stop nowhere, since the up branch falls only at the bottom
    assert pump.stop_points(VTUNE, down, up) == (pytest.approx(0.1), pytest.approx(1.7))


def test_missing_code_fails():
    values = figures()
    del values["down_c07_a"]
    with pytest.raises(pump.Failure):
        pump.assemble(values, VTUNE, np.ones_like(VTUNE), np.ones_like(VTUNE))


@pytest.mark.parametrize("name", ["up_c05_a", "down_c09_a"])
def test_falling_code_fails(name):
    values = figures()
    values[name] = 0.0
    with pytest.raises(pump.Failure):
        pump.assemble(values, VTUNE, np.ones_like(VTUNE), np.ones_like(VTUNE))


def test_short_or_garbled_sweep_fails():
    with pytest.raises(pump.Failure):
        pump.assemble(figures(), VTUNE[:-3], np.ones(len(VTUNE) - 3), np.ones(len(VTUNE) - 3))
    garbled = np.ones_like(VTUNE)
    garbled[4] = np.nan
    with pytest.raises(pump.Failure):
        pump.assemble(figures(), VTUNE, garbled, np.ones_like(VTUNE))
    with pytest.raises(pump.Failure):
        pump.assemble(figures(), VTUNE, np.ones_like(VTUNE), np.zeros_like(VTUNE))


def test_held_currents_read_the_end_of_each_state():
    hold = 1e-6
    time = np.linspace(0, 4 * hold, 4001)
    state = np.minimum((time / hold).astype(int), 3)
    levels = np.array([1e-3, -2e-3, 3e-3, -4e-3])
    # each state starts with a kick that settles long before its end
    current = levels[state] + 5e-4 * np.exp(-(time - state * hold) / 50e-9)
    found = pump.held_currents(time, current, hold, 4)
    assert found == pytest.approx(levels, abs=1e-9)


def test_held_currents_fail_on_a_short_or_garbled_run():
    hold = 1e-6
    time = np.linspace(0, 3 * hold, 301)
    with pytest.raises(pump.Failure):
        pump.held_currents(time, np.ones_like(time), hold, 4)
    current = np.ones(401)
    current[7] = np.nan
    with pytest.raises(pump.Failure):
        pump.held_currents(np.linspace(0, 4 * hold, 401), current, hold, 4)


def test_staircase_holds_every_level():
    text = pump.staircase([0.1, 0.2], 1e-6, ramp=10e-9)
    assert text == "pwl(0.000000e+00 0.1000 1.000000e-06 0.1000 1.010000e-06 0.2000 2.000000e-06 0.2000)"


def test_held_states_cover_codes_then_both_sweeps():
    states = pump.held_states()
    assert len(states) == 32 + 2 * len(VTUNE)
    assert states[0] == (0, "up", 0.8) and states[31] == (15, "down", 0.8)
    assert states[32] == (8, "up", 0.1) and states[-1] == (8, "down", 1.7)


def test_top_instances_join_continuations():
    found = pump.top_instances(["xbias", "xcharge_pump"], TOP_TEXT)
    assert found["xbias"] == "xbias VDD VSS VBG bias_en ib_ldo ib_cp ib_rep v04 v08 bias"
    assert found["xcharge_pump"].split()[-2:] == ["vtune", "charge_pump"]
    with pytest.raises(pump.Failure):
        pump.top_instances(["xpfd"], TOP_TEXT)


# Charge per cycle

def pulses(slots, current_of, step=1e-12):
    """REF and fdiv at the slots' pin times with 20 ps ramps, and the pump current from current_of(time)."""
    stop = slots[-1][4]
    time = np.arange(0, stop + step / 2, step)
    ref = np.zeros_like(time)
    fdiv = np.zeros_like(time)
    for release, ref_at, fdiv_at, hold, _ in slots:
        for signal, at in ((ref, ref_at), (fdiv, fdiv_at)):
            rising = np.clip((time - at) / 20e-12 + 0.5, 0, 1)
            falling = np.clip((time - hold - 1e-9) / 20e-12 + 0.5, 0, 1)
            window = (time > release) & (time < hold + 2e-9)
            signal[window] = 1.8 * np.minimum(rising, 1 - falling)[window]
    return time, ref, fdiv, current_of(time)


def rectangle(slots, up, down):
    """An ideal pump: up from the fdiv edge and down from the REF edge, both until 200 ps after the later one."""
    def current(time):
        values = np.zeros_like(time)
        for _, ref_at, fdiv_at, _, _ in slots:
            end = max(ref_at, fdiv_at) + 200e-12
            values += np.where((time >= fdiv_at) & (time < end), up, 0.0)
            values -= np.where((time >= ref_at) & (time < end), down, 0.0)
        return values
    return current


def test_charge_per_cycle_of_an_ideal_pump():
    widths = (0.0, 0.1e-9, -0.1e-9, 0.5e-9, -0.5e-9)
    slots = pump.charge_slots(CORNER, widths)
    time, ref, fdiv, current = pulses(slots, rectangle(slots, 1e-3, 0.8e-3))
    found = pump.cycle_charges(time, ref, fdiv, current, 0.9, slots, PERIOD)
    for (width, charge), wanted in zip(found, widths):
        assert width == pytest.approx(wanted, abs=0.5e-12)
        # up for 200 ps plus its lead, down for 200 ps plus its lead
        up_time = 200e-12 + max(-wanted, 0.0)
        down_time = 200e-12 + max(wanted, 0.0)
        assert charge == pytest.approx(1e-3 * up_time - 0.8e-3 * down_time, abs=0.5e-15)
    # REF first takes charge off vtune, fdiv first puts it on
    assert found[3][1] < 0 < found[4][1]


def test_charge_counts_the_whole_cycle_and_no_more():
    slots = pump.charge_slots(CORNER, (0.2e-9,))
    release = slots[0][0]

    def current(time):
        # 1 uA through the cycle, and a pulse just after the cycle that must not count
        inside = (time >= release) & (time < release + PERIOD)
        return np.where(inside, 1e-6, 0.0) + np.where((time > release + PERIOD + 1e-9)
                                                      & (time < release + PERIOD + 2e-9), 1e-3, 0.0)
    time, ref, fdiv, values = pulses(slots, current)
    (_, charge), = pump.cycle_charges(time, ref, fdiv, values, 0.9, slots, PERIOD)
    assert charge == pytest.approx(1e-6 * PERIOD, rel=1e-3)


def test_charge_fails_on_missing_edges_or_garbled_records():
    slots = pump.charge_slots(CORNER, (0.0, 0.1e-9))
    time, ref, fdiv, current = pulses(slots, rectangle(slots, 1e-3, 1e-3))
    no_edge = fdiv.copy()
    no_edge[time > slots[1][0]] = 0.0
    with pytest.raises(pump.Failure):
        pump.cycle_charges(time, ref, no_edge, current, 0.9, slots, PERIOD)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(pump.Failure):
        pump.cycle_charges(time, ref, fdiv, garbled, 0.9, slots, PERIOD)
    short = time < slots[-1][0] + PERIOD / 2
    with pytest.raises(pump.Failure):
        pump.cycle_charges(time[short], ref[short], fdiv[short], current[short], 0.9, slots, PERIOD)
    with pytest.raises(pump.Failure):
        pump.cycle_charges(time, ref, fdiv[:-5], current, 0.9, slots, PERIOD)


def ideal_rows(vtunes, widths, gain=1e-3, offset=-5e-15):
    return [[(width, offset - gain * width) for width in widths] for _ in vtunes]


def test_charge_table_sorts_each_row_by_width():
    widths = pump.CHARGE_WIDTHS
    table = pump.charge_table(ideal_rows(pump.CHARGE_VTUNES, widths))
    assert table["vtune_v"] == list(pump.CHARGE_VTUNES)
    assert table["code"] == pump.SWEEP_CODE
    for row in table["rows"]:
        assert [width for width, _ in row] == sorted(widths)
        assert row[0][1] == pytest.approx(-5e-15 + 1e-3 * 1e-9)


def test_charge_table_fails_on_a_wrong_width_a_rising_charge_or_a_missing_row():
    widths = pump.CHARGE_WIDTHS
    rows = ideal_rows(pump.CHARGE_VTUNES, widths)
    shifted = [list(row) for row in rows]
    shifted[2][3] = (widths[3] + 10e-12, shifted[2][3][1])
    with pytest.raises(pump.Failure, match="reached the PFD"):
        pump.charge_table(shifted)
    # a pump wired the wrong way round puts charge on vtune when REF leads
    with pytest.raises(pump.Failure, match="does not fall"):
        pump.charge_table(ideal_rows(pump.CHARGE_VTUNES, widths, gain=-1e-3))
    with pytest.raises(pump.Failure):
        pump.charge_table(rows[:-1])
    short = [row[:-1] for row in rows]
    with pytest.raises(pump.Failure):
        pump.charge_table(short)
    garbled = [list(row) for row in rows]
    garbled[0][0] = (widths[0], float("nan"))
    with pytest.raises(pump.Failure):
        pump.charge_table(garbled)


def test_tables_are_kept_one_a_code_in_code_order():
    rows = ideal_rows(pump.CHARGE_VTUNES, pump.CHARGE_WIDTHS)
    parameters = pump.add_tables({"up_a": [1e-3] * 16}, [pump.charge_table(rows, 12), pump.charge_table(rows, 10)])
    assert [table["code"] for table in parameters["charge"]] == [10, 12]
    parameters = pump.add_tables(parameters, [pump.charge_table(rows, 11)])
    assert [table["code"] for table in parameters["charge"]] == [10, 11, 12]
    assert pump.table_at(parameters, 11)["code"] == 11 and pump.table_at(parameters, 9) is None
    with pytest.raises(pump.Failure, match="second"):
        pump.add_tables(parameters, [pump.charge_table(rows, 10)])
    with pytest.raises(pump.Failure, match="2 charge tables"):
        pump.table_at({"charge": parameters["charge"] * 2}, 10)


def test_charge_tables_refuse_a_code_outside_the_pump():
    setup = {"varactor_r_ohm": [800.0] * 5, "varactor_c_f": [4e-12] * 5, "pin_delays_s": [3e-10, 4e-11]}
    for codes in ([16], [-1], [8.5]):
        with pytest.raises(pump.Failure, match="no charge table"):
            pump.charge_tables(CORNER, setup, codes)
    with pytest.raises(pump.Failure, match="two pin delays"):
        pump.charge_tables(CORNER, dict(setup, pin_delays_s=[3e-10]), [8])
    assert pump.charge_tables(CORNER, setup, []) == []


def test_row_waves_place_the_edges_at_the_pins():
    slots = pump.charge_slots(CORNER, (0.25e-9, -0.25e-9))
    ref, fdiv, gate = pump.row_waves(CORNER, slots, (0.35e-9, 0.06e-9))
    ref_points = [float(word) for word in ref[4:-1].split()]
    fdiv_points = [float(word) for word in fdiv[4:-1].split()]
    # first REF rise starts 0.35 ns before its pin time, fdiv's source falls 60 ps before its pin time
    assert ref_points[2] == pytest.approx(slots[0][1] - 0.35e-9)
    assert fdiv_points[2] == pytest.approx(slots[0][2] - 0.06e-9)
    assert slots[0][2] - slots[0][1] == pytest.approx(0.25e-9)
    assert slots[1][2] - slots[1][1] == pytest.approx(-0.25e-9)
    assert gate.startswith("pwl(0 1 ")


def test_row_offsets_are_the_zero_width_charge_over_the_held_current():
    rows = [[(-1e-10, q0 + 8e-14), (1e-10, q0 - 8e-14)] for q0 in (-2e-15, -1e-15, 0.0, 3e-15, 9e-15)]
    held = {"up_a": [34.5e-6 * (16 + code) for code in range(16)], "down_a": [34.5e-6 * (16 + code) for code in range(16)],
            "vtune_v": [0.1, 0.8, 1.7], "up_scale": [1.0, 1.0, 1.0], "down_scale": [1.2, 1.0, 0.8]}
    parameters = pump.add_tables(held, [pump.charge_table(ideal_rows(pump.CHARGE_VTUNES, pump.CHARGE_WIDTHS), 12),
                                        {"code": 10, "vtune_v": list(pump.CHARGE_VTUNES), "rows": rows}])
    offsets = {(code, vtune): value for code, vtune, value in pump.row_offsets(parameters)}
    # the rows at 0.27 and 1.33 V lie outside the lock window
    assert sorted(offsets) == [(10, 0.42), (10, 0.8), (10, 1.18), (12, 0.42), (12, 0.8), (12, 1.18)]
    down_scale = 1 - 0.2 * 0.38 / 0.9
    assert offsets[(10, 1.18)] == pytest.approx(3e-15 / (34.5e-6 * 26 * (1 + down_scale) / 2))
    assert offsets[(10, 0.8)] == 0.0
    assert offsets[(12, 0.42)] == pytest.approx(-5e-15 / (34.5e-6 * 28 * (1 + 1 + 0.2 * 0.38 / 0.7) / 2))


def test_row_offsets_fail_without_rows_or_on_a_row_beside_zero():
    held = {"up_a": [1e-3] * 16, "down_a": [1e-3] * 16, "vtune_v": [0.1, 1.7], "up_scale": [1.0, 1.0],
            "down_scale": [1.0, 1.0]}
    with pytest.raises(pump.Failure, match="no charge row"):
        pump.row_offsets(held)
    one_sided = {"code": 8, "vtune_v": [0.8], "rows": [[(1e-11, 1e-15), (1e-10, -1e-14)]]}
    with pytest.raises(pump.Failure, match="straddle"):
        pump.row_offsets(dict(held, charge=[one_sided]))
