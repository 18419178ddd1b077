import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("noise_bench", BENCHES / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

PERIOD = 416e-12


# tail net from the netlist

SCHEMATIC = """.subckt vco vreg VSS vtune tank_p tank_n
XM1 tank_p tank_n tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=240
+ nf=48
XM2 tank_n tank_p tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=240
XC1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6 MF=1 m=1
XC2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 W=17.6 L=17.6 MF=1 m=1
XM3 tail v015 vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.35 W=90
.ends
.subckt other a b
XM1 tank_p tank_n elsewhere elsewhere sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends
"""

EXTRACTED = """.subckt vco vreg VSS vtune tank_p tank_n
X0 tank_n tank_p a_210_n88# vreg sky130_fd_pr__pfet_01v8 ad=1 as=1 w=5 l=0.15
X1 vreg a_12_34# a_210_n88# vreg sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 w=5 l=0.35
X2 tank_p tank_n a_210_n88# vreg sky130_fd_pr__pfet_01v8 ad=1 as=1 w=5 l=0.15
X3 tank_p tank_n a_210_n88# vreg sky130_fd_pr__pfet_01v8 ad=1 as=1 w=5 l=0.15
.ends
"""


def test_tail_from_schematic_and_extracted_netlists():
    assert noise.tail_net(SCHEMATIC) == "tail"
    assert noise.tail_net(EXTRACTED) == "a_210_n88#"


def test_tail_missing_or_ambiguous_fails():
    with pytest.raises(noise.Failure):
        noise.tail_net(SCHEMATIC.replace("XM2 tank_n tank_p tail", "XM2 tank_n tank_p other"))
    with pytest.raises(noise.Failure):
        noise.tail_net(".subckt vco a b\n.ends\n")


# kicks

def test_kick_schedule_walks_the_phase_once_round():
    times = noise.kick_schedule(20e-9, PERIOD, count=24, spacing_cycles=14)
    phases = np.mod(np.array(times) / PERIOD, 1.0)
    steps = np.mod(np.diff(phases), 1.0)
    assert np.allclose(steps, 1 / 24)
    assert len(times) == 25


def test_kick_current_carries_the_charge():
    points = np.array(noise.kick_current([1e-9, 2e-9], [20e-15, 40e-15], 8e-12).split(), dtype=float).reshape(-1, 2)
    first = points[points[:, 0] < 1.5e-9]
    second = points[points[:, 0] >= 1.5e-9]
    for part, charge in ((first, 20e-15), (second, 40e-15)):
        area = np.sum(np.diff(part[:, 0]) * (part[1:, 1] + part[:-1, 1]) / 2)
        assert area == pytest.approx(charge, rel=1e-9)


def crossings(start, count, shifts, kicks, drift=0.0, settle=0.4e-9):
    """Rising crossings of a drifting oscillator, with each kick's phase step settling exponentially."""
    n = np.arange(count)
    times = start + n * PERIOD + drift * (n * PERIOD) ** 2
    delays = np.zeros(count)
    for kick, shift in zip(kicks, shifts):
        after = times > kick
        delays[after] += -shift / (2 * math.pi) * PERIOD * (1 - np.exp(-(times[after] - kick) / settle))
    return times, times + delays


def test_phase_shifts_recovered_with_drift_and_sign():
    kicks = noise.kick_schedule(5e-9, PERIOD, count=8, spacing_cycles=14)
    shifts = [0.004, -0.002, 0.006, 0.001, -0.005, 0.0025, 0.003, -0.001, 0.008]
    reference, kicked = crossings(0.1e-9, 400, shifts, kicks, drift=2e3)
    phases, found, period = noise.phase_shifts(reference, kicked, kicks)
    assert found == pytest.approx(shifts, abs=2e-5)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    phases, _, _ = noise.phase_shifts(*crossings(0.1e-9, 400, shifts, kicks), kicks)
    expected = np.mod((np.array(kicks) - 0.1e-9) / PERIOD, 1.0) * 2 * math.pi
    assert np.allclose(np.mod(phases - expected + math.pi, 2 * math.pi) - math.pi, 0, atol=0.02)


def test_phase_shifts_fail_on_a_large_kick_or_short_record():
    kicks = noise.kick_schedule(5e-9, PERIOD, count=4, spacing_cycles=14)
    reference, kicked = crossings(0.1e-9, 200, [2.0, 0, 0, 0, 0], kicks)
    with pytest.raises(noise.Failure, match="quarter"):
        noise.phase_shifts(reference, kicked, kicks)
    with pytest.raises(noise.Failure):
        noise.phase_shifts(reference[:5], kicked[:5], kicks)


def test_periodic_interpolation_wraps():
    phases = [0.0, math.pi / 2, math.pi, 3 * math.pi / 2]
    values = [0.0, 1.0, 0.0, -1.0]
    assert noise.periodic_interpolate(phases, values, 7 * math.pi / 4) == pytest.approx(-0.5)
    assert noise.periodic_interpolate(phases, values, 2 * math.pi + math.pi / 4) == pytest.approx(0.5)


def test_linearity_of_a_doubled_kick():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    single = 3e11 * np.sin(phases + 0.3)
    charges = [20e-15] * 24 + [40e-15]
    shifts = list(single * 20e-15) + [single[5] * 40e-15]
    assert noise.linearity(np.append(phases, phases[5]), np.array(shifts), charges) == pytest.approx(0, abs=1e-9)
    shifts[-1] = single[5] * 20e-15
    bent = noise.linearity(np.append(phases, phases[5]), np.array(shifts), charges)
    assert bent == pytest.approx(abs(single[5]) / np.max(np.abs(single)) / 2, rel=1e-9)



def test_schedule_on_the_numerical_period_walks_the_phase_once_round():
    # a tank at 2.4 GHz that trap shows at 200 steps a cycle
    true_frequency = 2.4e9
    step = 1 / true_frequency / noise.STEPS_PER_CYCLE
    shown = noise.numerical_frequency(true_frequency, step)
    assert noise.vco.trapezoid_correction(shown, step) == pytest.approx(true_frequency, rel=1e-12)
    assert 1 - shown / true_frequency == pytest.approx((math.pi / noise.STEPS_PER_CYCLE) ** 2 / 3, rel=0.01)
    times = noise.kick_schedule(8e-9, 1 / shown, count=24, spacing_cycles=14)
    phases = 2 * math.pi * np.mod(np.array(times[:-1]) * shown, 1.0)
    assert noise.largest_gap(phases) == pytest.approx(2 * math.pi / 24, rel=1e-6)
    # scheduled on the true period, the walk falls short of the cycle by 24 x 14 x 82 ppm
    times = noise.kick_schedule(8e-9, 1 / true_frequency, count=24, spacing_cycles=14)
    phases = 2 * math.pi * np.mod(np.array(times[:-1]) * shown, 1.0)
    assert noise.largest_gap(phases) > 2 * math.pi / 24 * 1.5


def test_largest_gap_wraps():
    assert noise.largest_gap([0.1, 3.0, 5.0]) == pytest.approx(3.0 - 0.1)
    assert noise.largest_gap([1.0]) == pytest.approx(2 * math.pi)
    assert noise.largest_gap([0.2, 2 * math.pi + 0.4]) == pytest.approx(2 * math.pi - 0.2)
    with pytest.raises(noise.Failure):
        noise.largest_gap([])


def test_start_kick_carries_the_start_charge():
    line = noise.start_source(2e-12)
    assert line.startswith("istart tank_n tank_p pwl(")
    points = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    area = np.sum(np.diff(points[:, 0]) * (points[1:, 1] + points[:-1, 1]) / 2)
    assert area == pytest.approx(noise.START_CHARGE, rel=1e-9)


# noise files

RAW = """Title: * held
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8\tvoltage
\t3\tonoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8.1overf\tvoltage
\t4\tonoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8.id\tvoltage
\t5\tonoise_r.xcoil.r1\tvoltage
\t6\tonoise_r.xldo.xr2.rbody\tvoltage
Values:
 0\t1.0e4
\t5e-9
\t4e-9
\t3e-9
\t1e-9
\t2e-9
\t6e-9
 1\t1.0e5
\t5e-10
\t4e-10
\t1e-10
\t1e-9
\t2e-9
\t6e-9
"""


def test_raw_file_and_generators(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW)
    names, data = noise.read_ascii_raw(path)
    assert data.shape == (2, 7)
    assert data[1, 3] == pytest.approx(1e-10)
    found = noise.generators(names, ("xvco", "xcoil"))
    assert set(found) == {"onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8.1overf",
                          "onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8.id", "onoise_r.xcoil.r1"}
    assert noise.generators(names, ("xldo",)) == {"onoise_r.xldo.xr2.rbody": 6}
    assert noise.is_flicker("onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8.1overf")
    assert noise.is_flicker("onoise_r.xcoil.r1_1overf")
    assert not noise.is_flicker("onoise_r.xcoil.r1_thermal")


def test_garbled_or_short_raw_file_fails(tmp_path):
    path = tmp_path / "held.raw"
    path.write_text(RAW.replace("\t4e-10", "\tfour"))
    with pytest.raises(noise.Failure, match="not a number"):
        noise.read_ascii_raw(path)
    path.write_text(RAW[:RAW.index(" 1\t1.0e5")])
    with pytest.raises(noise.Failure):
        noise.read_ascii_raw(path)
    path.write_text("garbage\n")
    with pytest.raises(noise.Failure, match="not an ASCII raw"):
        noise.read_ascii_raw(path)


def test_signed_amplitudes_from_three_densities():
    # a generator that puts +2 into tank_p and -1 into tank_n at one point, +1 and +0.5 at another
    a_p = np.array([[2.0], [1.0]])
    a_n = np.array([[-1.0], [0.5]])
    found = noise.signed_amplitudes(np.abs(a_p), np.abs(a_n), np.abs(a_p + a_n))
    assert found[..., 0] == pytest.approx(a_p)
    assert found[..., 1] == pytest.approx(a_n)
    # tank_n takes more: its sign is kept and tank_p follows
    found = noise.signed_amplitudes(np.abs(a_n), np.abs(a_p), np.abs(a_p + a_n))
    assert found[..., 1] == pytest.approx(np.abs(a_p))
    assert found[..., 0] == pytest.approx(a_n * np.sign(a_p))


def test_sampled_timing_noise():
    # 1 ps rms a cycle at 100 MHz: 2 (2 pi 1e8)^2 1e-24 / 1e8 rad^2/Hz
    assert noise.sampled_phase_noise(1e-12, 100e6) == pytest.approx(2 * (2 * math.pi * 1e8) ** 2 * 1e-24 / 1e8)


def test_edge_slope_of_a_ramp_in_either_direction():
    time = np.linspace(0, 1e-9, 1001)
    rising = np.clip((time - 0.2e-9) * 3.6e9, 0, 1.8)
    assert noise.edge_slope(time, rising, 0.9) == pytest.approx(3.6e9, rel=1e-6)
    assert noise.edge_slope(time, 1.8 - rising, 0.9) == pytest.approx(3.6e9, rel=1e-6)
    with pytest.raises(noise.Failure):
        noise.edge_slope(time, np.zeros_like(time), 0.9)


def test_quadratic_lock_point():
    table = {0.6: 2.42e9, 0.8: 2.408e9, 1.0: 2.397e9}
    vtune = noise.solve_quadratic(table, 2.4e9)
    a, b, c = np.polyfit(sorted(table), [table[v] for v in sorted(table)], 2)
    assert a * vtune ** 2 + b * vtune + c == pytest.approx(2.4e9, rel=1e-12)
    assert 0.8 < vtune < 1.0
    with pytest.raises(noise.Failure):
        noise.solve_quadratic({0.6: 2.42e9, 0.8: 2.41e9, 1.0: 2.42e9}, 2.3e9)



# lock point from the nearest band

def tuning(band, vtune):
    """A bank of 16 bands 1.1% apart falling by 48 MHz/V in vtune."""
    return 2.62e9 / (1.011 ** band) - 48e6 * (vtune - 0.8)


class Search:
    def __init__(self, frequency=tuning):
        self.points, self.frequency = [], frequency

    def __call__(self, corner, points, tail, name):
        self.points += points
        return [{"frequency": self.frequency(band, vtune)} for band, vtune in points]


class Place:
    def __init__(self, fref):
        self.fref, self.name = fref, "tt"


@pytest.mark.parametrize("band", [0, 7, 15])
def test_lock_point_on_the_nearest_band(monkeypatch, band):
    search = Search()
    monkeypatch.setattr(noise.vco, "run_split", search)
    monkeypatch.setattr(noise, "settled_frequencies", lambda corner, points, name: [tuning(*p) for p in points])
    target = tuning(band, 0.9)
    lock = noise.lock_point(Place(target / 24))
    assert lock["band"] == band
    assert lock["vtune"] == pytest.approx(0.9, abs=1e-6)
    assert lock["gain"] == pytest.approx(48e6, rel=1e-6)
    assert lock["frequency"] == pytest.approx(target, rel=1e-9)
    assert len(search.points) <= 6
    assert {vtune for _, vtune in search.points} == {noise.SEARCH_VTUNE}
    assert set(lock["search"]) == {b for b, _ in search.points}


def test_lock_point_fails_on_a_dead_search_or_an_unreachable_target(monkeypatch):
    monkeypatch.setattr(noise, "settled_frequencies", lambda corner, points, name: [tuning(*p) for p in points])
    monkeypatch.setattr(noise.vco, "run_split", Search(lambda band, vtune: float("nan")))
    with pytest.raises(noise.Failure):
        noise.lock_point(Place(2.4e9 / 24))
    # beyond the highest band by more than the pump's range can reach
    monkeypatch.setattr(noise.vco, "run_split", Search())
    with pytest.raises(noise.Failure, match="outside the pump's range"):
        noise.lock_point(Place(tuning(0, 0.8) * 1.02 / 24))


# pump noise windowed by the on-time

def test_switched_white_noise_keeps_the_duty():
    sweep = np.logspace(3, 11, 161)
    found = noise.switched_noise(np.array([1e4, 1e6, 3e7]), sweep, np.full(sweep.size, 1e-20), 0.02, 100e6)
    assert found == pytest.approx(np.full(3, 0.02 * 1e-20), rel=0.01)


def test_switched_slow_noise_keeps_the_square_of_the_duty():
    sweep = np.logspace(3, 11, 161)
    slow = 1e-20 / (1 + (sweep / 1e6) ** 4) + 1e-40
    found = noise.switched_noise(np.array([1e4, 1e5]), sweep, slow, 0.02, 100e6)
    assert found == pytest.approx(0.02 ** 2 * 1e-20, rel=0.01)
    short = sweep[sweep < 1e9]
    with pytest.raises(noise.Failure, match="reach"):
        noise.switched_noise(np.array([1e4]), short, np.full(short.size, 1e-20), 0.02, 100e6)
