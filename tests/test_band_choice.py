import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402

# a 2 nH tank with 16 binary units on 0.8 pF fixed, one unit 3% off
UNIT = 35e-15


def bank(band, skew=None):
    capacitance = 0.8e-12 + 0.75e-12 + band * UNIT + (0.03 * UNIT if skew == band else 0.0)
    return 1 / (2 * math.pi * math.sqrt(2e-9 * capacitance))


class Bench:
    def __init__(self, skew=None, bands=16):
        self.calls, self.points, self.skew, self.bands = 0, [], skew, bands

    def __call__(self, points):
        self.calls += 1
        self.points += points
        return [bank(band, self.skew) for band, _ in points]

    def brute(self, target):
        frequencies = {band: bank(band, self.skew) for band in range(self.bands)}
        return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


@pytest.mark.parametrize("band", range(16))
def test_each_band_at_its_own_frequency(band):
    bench = Bench()
    chosen, found = common.nearest_band(bank(band), bench)
    assert chosen == band
    assert len(bench.points) <= 6
    assert found[band] == pytest.approx(bank(band))


@pytest.mark.parametrize("fraction", [0.1, 0.45, 0.55, 0.9])
def test_between_bands_matches_every_band_measured(fraction):
    for band in range(15):
        target = bank(band) + fraction * (bank(band + 1) - bank(band))
        bench = Bench(skew=band)
        assert common.nearest_band(target, bench)[0] == bench.brute(target)


def test_outside_the_bank_picks_its_ends():
    assert common.nearest_band(bank(0) * 1.1, Bench())[0] == 0
    assert common.nearest_band(bank(15) * 0.9, Bench())[0] == 15


def test_tie_takes_the_lower_band():
    target = (bank(6) + bank(7)) / 2
    assert common.nearest_band(target, Bench())[0] == 6


def test_every_point_at_the_given_vtune():
    bench = Bench()
    common.nearest_band(bank(9), bench, vtune=0.65)
    assert {v for _, v in bench.points} == {0.65}


def test_bad_measurements_fail():
    with pytest.raises(common.Failure):
        common.nearest_band(bank(5), lambda points: [float("nan")] * len(points))
    with pytest.raises(common.Failure):
        common.nearest_band(bank(5), lambda points: [])
    with pytest.raises(common.Failure):
        common.nearest_band(bank(5), lambda points: [bank(15 - band) for band, _ in points])
