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


def test_tables_shape(monkeypatch):
    found = [band(50e6, offset=-20e6 * number) for number in range(vco.BANDS)]
    for table in found[1:]:
        for centre in vco.PAIR_CENTRES:
            table.pop(round(centre - vco.PAIR_HALF_SPAN, 4))
            table.pop(round(centre + vco.PAIR_HALF_SPAN, 4))
    loads = {0.4: (3.1e-12, 1.8), 0.8: (3.5e-12, 2.0), 1.2: (3.8e-12, 2.2)}
    monkeypatch.setattr(vco, "measure", lambda corner: (found, None, None, None, loads, None))
    result = vco.tables(None)
    assert result["cvtune_f"] == pytest.approx(3.5e-12)
    assert len(result["bands"]) == 16
    assert len(result["bands"][0]) == 3 + 2 * len(vco.PAIR_CENTRES)
    assert len(result["bands"][5]) == 3
    for points in result["bands"]:
        voltages = [v for v, f in points]
        assert voltages == sorted(voltages)
    # band 0 highest
    assert result["bands"][0][0][1] > result["bands"][15][0][1]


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
