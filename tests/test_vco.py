import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402
import common  # noqa: E402
from common import Failure, saturation_ratios, trapezoid_correction  # noqa: E402


def trapezoidal_frequency(frequency, step):
    # an LC tank integrated by the trapezoidal rule, read by its rotation per step
    omega = 2 * math.pi * frequency
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    identity = np.eye(2)
    update = np.linalg.solve(identity - step / 2 * system, identity + step / 2 * system)
    angle = np.angle(np.linalg.eigvals(update)).max()
    return angle / (2 * math.pi * step)


@pytest.mark.parametrize("frequency, step", [(2.4e9, 4e-12), (2.2e9, 2e-12), (2.7e9, 5e-12)])
def test_trapezoid_correction_recovers_the_tank(frequency, step):
    numerical = trapezoidal_frequency(frequency, step)
    assert numerical < frequency * (1 - 1e-5)
    assert trapezoid_correction(numerical, step) == pytest.approx(frequency, rel=1e-9)


def test_trapezoid_correction_refuses_nonsense():
    for frequency, step in ((0, 4e-12), (2.4e9, 0), (2.4e9, -1e-12), (2e11, 4e-12)):
        with pytest.raises(Failure):
            trapezoid_correction(frequency, step)


def test_saturation_ratios_uses_magnitudes():
    vds = np.array([-0.30, -0.40, -0.35])
    vdsat = np.array([-0.50, -0.50, -0.40])
    assert saturation_ratios(vds, vdsat) == pytest.approx((0.6, 0.875))
    assert saturation_ratios(vds[::-1], vdsat[::-1]) == pytest.approx((0.6, 0.875))


@pytest.mark.parametrize("vds, vdsat", [([], []), ([0.3, 0.4], [0.5]), ([0.3, float("nan")], [0.5, 0.5]),
                                        ([0.3], [0.0])])
def test_saturation_ratios_refuses_bad_records(vds, vdsat):
    with pytest.raises(Failure):
        saturation_ratios(vds, vdsat)


def band(gain, offset=0.0, ripple=0.0):
    # falling tuning curve with a known gain (Hz/V) and an optional sine ripple of the local gain
    def frequency(v):
        return 2.4e9 + offset - gain * v - ripple * gain / (2 * math.pi / 0.25) * math.sin(2 * math.pi * v / 0.25)
    levels = set(vco.TRIM_LEVELS)
    for centre in vco.PAIR_CENTRES:
        levels |= {round(centre - vco.PAIR_HALF_SPAN, 4), round(centre + vco.PAIR_HALF_SPAN, 4)}
    return {v: frequency(v) for v in levels}


def test_chord_and_local_gain_of_a_straight_line():
    table = band(50e6)
    assert vco.chord(table, 0.4, 1.2) == pytest.approx(50e6)
    gains = vco.local_gains(table, vco.PAIR_CENTRES)
    assert len(gains) == 10
    assert all(g == pytest.approx(50e6) for g in gains.values())


def test_rising_curve_gives_negative_gain():
    table = {v: -f for v, f in band(50e6).items()}
    assert vco.chord(table, 0.4, 1.2) < 0


def test_local_gain_sees_ripple():
    table = band(50e6, ripple=0.2)
    gains = vco.local_gains(table, vco.PAIR_CENTRES)
    # the pair's 20 mV span keeps 99% of a 0.25 V ripple
    assert max(gains.values()) / 50e6 - 1 == pytest.approx(0.2, abs=0.02)


def test_local_gain_needs_its_pair():
    table = band(50e6)
    del table[round(vco.PAIR_CENTRES[3] + vco.PAIR_HALF_SPAN, 4)]
    with pytest.raises(Failure):
        vco.local_gains(table, vco.PAIR_CENTRES)


def test_departures_against_full_and_half_chord():
    # gain 40 MHz/V below 0.8 V and 60 above: the full chord reads 50, each half chord reads its own side
    def frequency(v):
        return 2.4e9 - 40e6 * v if v <= 0.8 else 2.4e9 - 40e6 * 0.8 - 60e6 * (v - 0.8)
    levels = set(vco.TRIM_LEVELS)
    for centre in vco.PAIR_CENTRES:
        levels |= {round(centre - vco.PAIR_HALF_SPAN, 4), round(centre + vco.PAIR_HALF_SPAN, 4)}
    table = {v: frequency(v) for v in levels}
    gains = vco.local_gains(table, vco.PAIR_CENTRES)
    wide = (1e9, 4e9)
    full = vco.departures(table, gains, False, wide)
    half = vco.departures(table, gains, True, wide)
    assert max(full.values()) == pytest.approx(0.2)
    assert max(half.values()) == pytest.approx(0.0, abs=1e-9)


def test_departures_keep_only_lock_points():
    table = band(50e6)
    gains = vco.local_gains(table, vco.PAIR_CENTRES)
    # output range around the frequency at 0.6 V: only centres near 0.6 V count
    centre_frequency = 2.4e9 - 50e6 * 0.6
    found = vco.departures(table, gains, False, (centre_frequency - 3e6, centre_frequency + 3e6))
    assert set(found) == {0.6}


def test_overlaps_and_lockable_bands():
    spans = [(2.50e9, 2.55e9), (2.47e9, 2.51e9), (2.45e9, 2.49e9)]
    assert vco.overlaps(spans) == pytest.approx([10e6, 20e6])
    assert vco.overlaps(spans[::-1]) == pytest.approx([20e6, 10e6])
    # adjacent bands that miss each other give a negative overlap
    assert vco.overlaps([(2.50e9, 2.55e9), (2.40e9, 2.45e9)]) == pytest.approx([-50e6])
    assert vco.can_lock((2.30e9, 2.36e9), (2.352e9, 2.448e9))
    assert not vco.can_lock((2.45e9, 2.50e9), (2.352e9, 2.448e9))


def test_capacitance_from_current():
    # a 3 pF capacitor driven by 1 V at 2 MHz draws j 2 pi f C; ngspice's source current is its negative
    current = -2 * math.pi * 2e6 * 3e-12
    assert vco.capacitance_from_current(current, 2e6) == pytest.approx(3e-12)
    with pytest.raises(Failure):
        vco.capacitance_from_current(current, 0)


def test_table_grid_holds_the_trim_levels_and_every_pair():
    grid = vco.table_grid()
    assert len(grid) == 3 + 2 * len(vco.PAIR_CENTRES)
    assert grid == sorted(grid) and grid[0] == 0.4 and grid[-1] == 1.2
    assert {0.43, 0.45, 0.77, 0.8, 0.83, 1.15, 1.17} <= set(grid)


@pytest.mark.parametrize("vtune, expected", [
    (0.853, [0.83, 0.85, 0.91]),     # between pairs, 3 mV past 0.85
    (0.5558, [0.53, 0.59]),          # inside one gap between pairs
    (0.44, [0.43, 0.45]),            # on a pair centre
    (0.80, [0.77, 0.8, 0.83]),       # on the middle trim level, between two pairs
    (0.35, [0.4, 0.43]),             # below the grid: its first segment
    (1.25, [1.17, 1.2]),             # above the grid: its last segment
])
def test_points_around_known_answers(vtune, expected):
    assert vco.points_around(vtune, 0.01) == pytest.approx(expected)


def test_points_around_a_wider_span_takes_every_point_inside():
    assert vco.points_around(0.8, 0.05) == pytest.approx([0.75, 0.77, 0.8, 0.83, 0.85])


@pytest.mark.parametrize("vtune, half_span, grid", [(float("nan"), 0.01, None), (0.8, -0.01, None),
                                                    (0.8, 0.01, [0.8])])
def test_points_around_refuses_nonsense(vtune, half_span, grid):
    with pytest.raises(Failure):
        vco.points_around(vtune, half_span, grid)


def straight_bank(top=2.65e9, step=28e6, gain=54e6):
    return lambda band, v: top - step * band - gain * (v - 0.8)


def full_rule(frequency, output_range):
    # the vco bench's own rule on all 16 bands at 0.4, 0.8 and 1.2 V
    spans = [vco.span({v: frequency(band, v) for v in vco.TRIM_LEVELS}) for band in range(vco.BANDS)]
    return [band for band in range(vco.BANDS) if vco.can_lock(spans[band], output_range)]


@pytest.mark.parametrize("top", [2.65e9, 2.50e9, 2.78e9])
def test_lockable_bands_match_the_full_rule_with_fewer_runs(top):
    frequency = straight_bank(top)
    output_range = (2.352e9, 2.448e9)
    tables = {band: {0.8: frequency(band, 0.8)} for band in range(vco.BANDS)}
    measured = []

    def measure(points):
        measured.extend(points)
        return [frequency(band, v) for band, v in points]

    found = vco.lockable_bands(tables, measure, output_range)
    assert found == full_rule(frequency, output_range)
    assert all(tables[band][v] == frequency(band, v) for band in found for v in vco.TRIM_LEVELS)
    # one band either side is tried and found out of reach, and no 0.8 V point is measured again
    tried = sorted({band for band, v in measured})
    assert tried == [band for band in range(found[0] - 1, found[-1] + 2) if 0 <= band < vco.BANDS]
    assert all(v != 0.8 for band, v in measured)


def test_lockable_bands_at_the_search_level_of_another_corner():
    frequency = straight_bank()
    output_range = (2.352e9, 2.448e9)
    tables = {band: {0.792: frequency(band, 0.792)} for band in range(vco.BANDS)}
    found = vco.lockable_bands(tables, lambda points: [frequency(band, v) for band, v in points], output_range)
    assert found == full_rule(frequency, output_range)
    assert all(0.8 in tables[band] for band in found)


@pytest.mark.parametrize("fault", ["rising_bank", "missing_band", "short_answer", "not_finite", "mixed_levels"])
def test_lockable_bands_refuse_garbled_input(fault):
    frequency = straight_bank()
    tables = {band: {0.8: frequency(band, 0.8)} for band in range(vco.BANDS)}

    def measure(points):
        return [frequency(band, v) for band, v in points]

    if fault == "rising_bank":
        tables[9][0.8], tables[10][0.8] = tables[10][0.8], tables[9][0.8]
    elif fault == "missing_band":
        del tables[15]
    elif fault == "short_answer":
        measure = lambda points: [frequency(band, v) for band, v in points[:-1]]  # noqa: E731
    elif fault == "not_finite":
        measure = lambda points: [float("nan")] * len(points)  # noqa: E731
    else:
        tables[3] = {0.79: frequency(3, 0.79)}
    with pytest.raises(Failure):
        vco.lockable_bands(tables, measure, (2.352e9, 2.448e9))


def test_report_fails_without_a_lock_point(capsys):
    table = band(50e6)
    tables = [table] * vco.BANDS
    spans = [vco.span(t) for t in tables]
    runs = [{"tail_ratio": (0.7, 0.8), "amplitude": 0.8}]
    loads = {0.8: (3.5e-12, 2.0)}
    # a lock range that only the band's 0.4 V end reaches: no pair centre lies at a lock point
    top = table[0.4]
    with pytest.raises(Failure):
        vco.report(None, tables, spans, [0], runs, loads, (top - 1e6, top + 1e6))
    vco.report(None, tables, spans, [0], runs, loads, (2.0e9, 3.0e9))
    assert "lock_points_judged = 10" in capsys.readouterr().out


def test_tail_device_found_by_model_in_schematic_and_extracted_forms():
    schematic = """.subckt vco vreg VSS vtune
XM1 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=240
XM3 tail v015 vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=90 nf=18
+ ad=1 as=1
.ends
"""
    extracted = """.subckt ldo a b
X9 a b a a sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends
.subckt vco vreg VSS vtune
X0 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.15
X12 tail v015 vreg vreg
+ sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends
"""
    assert common.tail_device(schematic) == "@m.xvco.xm3.msky130_fd_pr__pfet_01v8_lvt"
    assert common.tail_device(extracted) == "@m.xvco.x12.msky130_fd_pr__pfet_01v8_lvt"


def test_tail_device_missing_fails():
    with pytest.raises(common.Failure):
        common.tail_device(".subckt vco a b\nXM1 a b a a sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(common.Failure):
        common.tail_device("")


def test_report_prints_the_full_chord_departure_even_where_the_half_chord_is_smaller(capsys):
    # gain 40 MHz/V below 0.8 V and 60 above: the full chord departs by 20%, each half chord by nothing
    def frequency(v):
        return 2.4e9 - 40e6 * v if v <= 0.8 else 2.4e9 - 40e6 * 0.8 - 60e6 * (v - 0.8)
    table = {v: frequency(v) for v in band(50e6)}
    tables = [table] * vco.BANDS
    spans = [vco.span(t) for t in tables]
    runs = [{"tail_ratio": (0.7, 0.8), "amplitude": 0.8}]
    vco.report(None, tables, spans, [0], runs, {0.8: (3.5e-12, 2.0)}, (1e9, 4e9))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_local_departure_full_pct"]) == pytest.approx(20.0)
    assert float(figures["gain_local_departure_half_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["gain_local_departure_max_pct"]) == pytest.approx(20.0)


def test_report_bands_prints_the_rows_figures_and_no_gains(capsys):
    # three bands 30 MHz apart with a 40 MHz swing: each neighbour overlaps by 10 MHz
    tables = [{0.4: 2.50e9 - 30e6 * k, 0.8: 2.48e9 - 30e6 * k, 1.2: 2.46e9 - 30e6 * k} for k in range(3)]
    spans = [vco.span(t) for t in tables]
    runs = [{"tail_ratio": (0.7, 0.8), "amplitude": 0.8}, {"tail_ratio": (0.75, 0.9), "amplitude": 1.1}]
    vco.report_bands(tables, spans, [1, 2], runs)
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["fmin_ghz"] == pytest.approx(2.40)
    assert figures["fmax_ghz"] == pytest.approx(2.50)
    assert figures["overlap_min_mhz"] == pytest.approx(10.0)
    assert figures["f_b02_v1200_ghz"] == pytest.approx(2.40)
    assert (figures["lockable_band_first"], figures["lockable_band_last"]) == (1, 2)
    assert (figures["tail_vds_ratio_min"], figures["tail_vds_ratio_max"]) == pytest.approx((0.7, 0.9))
    assert not any(name.startswith(("gain", "cvtune", "gate_lag")) for name in figures)
