import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import simulate  # noqa: E402
from test_model import formula_parameters  # noqa: E402

pytestmark = pytest.mark.skipif(not (simulate.ROOT / "rtl/gaurel_ctrl.sv").is_file(),
                                reason="rtl/gaurel_ctrl.sv is not in this tree")


@pytest.fixture
def binary(model_binary):
    return model_binary


# With the formula bands (2.56 GHz - 20 MHz x band at 0.8 V, falling 50 MHz/V) the nearest lock points to 0.8 V
# are band 10 at 0.96 V for 98 MHz and band 8 at 0.80 V for 100 MHz. For 102 MHz band 6 (0.64 V) is slow at 0.8 V
# by 5.0 counts and band 5 (1.04 V) fast by 7.5, so the slow band's 4-count bias gives band 5. The trim
# counts 0.8 V x 50 MHz/V / 4 / fref x 1024 = 104.5, 102.4 and 100.4.
@pytest.mark.parametrize("fref, band, lock_point, gain_count", [(98e6, 10, 0.96, 104.5), (100e6, 8, 0.80, 102.4),
                                                                (102e6, 5, 1.04, 100.4)])
def test_cold_start_picks_the_nearest_band(binary, tmp_path, fref, band, lock_point, gain_count):
    result = simulate.run(formula_parameters(), {"fref_hz": fref, "duration_s": 70e-6}, tmp_path, binary)
    assert result["locked"] and result["done"] and not result["failed"]
    assert result["band"] == band
    assert result["vtune_final_v"] == pytest.approx(lock_point, abs=1e-3)
    assert abs(result["gain_count"] - gain_count) <= 2
    assert result["count"] == 1536
    assert 30e-6 < result["coldstart_s"] < 50e-6
    assert result["assertions"] == []


def test_reference_above_the_bank_fails_with_code_1(binary, tmp_path):
    result = simulate.run(formula_parameters(), {"fref_hz": 110e6, "duration_s": 40e-6}, tmp_path, binary)
    assert result["failed"] and result["failure_code"] == 1
    assert not result["locked"] and result["coldstart_s"] is None


def test_fcnt_skew_keeps_the_count_and_a_negative_skew_past_the_delay_fails(binary, tmp_path):
    result = simulate.run(formula_parameters(), {"fref_hz": 100e6, "fcnt_offset_s": 0.8e-9, "duration_s": 70e-6},
                          tmp_path / "skewed", binary)
    assert result["locked"] and result["band"] == 8 and result["count"] == 1536
    with pytest.raises(simulate.ModelError):
        simulate.run(formula_parameters(), {"fref_hz": 100e6, "fcnt_offset_s": -0.2e-9, "duration_s": 10e-6},
                     tmp_path / "ahead", binary)
