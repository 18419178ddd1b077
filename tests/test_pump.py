import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("pump", BENCHES / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)

VTUNE = np.round(np.arange(0.20, 1.4001, 0.02), 4)
TOP_TEXT = """* top
.subckt top VDD VSS
xbias VDD VSS VBG bias_en ib_ldo ib_cp
+ ib_rep v04 v08 bias
xcharge_pump VDD VSS VBG ib_cp ib_rep v04 v08 early earlyb late lateb icp0 icp1 icp2 icp3
+ cal_en cal_level0 cal_level1 vtune charge_pump
.ends top
"""


def figures(up_step=34.5e-6, down_step=34.6e-6):
    values = {f"up_c{code:02d}_a": up_step * (16 + code) for code in range(16)}
    values |= {f"down_c{code:02d}_a": down_step * (16 + code) for code in range(16)}
    return values


def test_known_currents_and_scales():
    up = -(1e-3 * (1 + 0.05 * (VTUNE - 0.8)))
    down = 1.1e-3 * (1 - 0.1 * (VTUNE - 0.8))
    result = pump.assemble(figures(), VTUNE, up, down)
    assert result["up_a"][0] == pytest.approx(552e-6)
    assert result["down_a"][15] == pytest.approx(31 * 34.6e-6)
    middle = list(VTUNE).index(0.8)
    assert result["up_scale"][middle] == pytest.approx(1.0)
    assert result["down_scale"][middle] == pytest.approx(1.0)
    assert result["up_scale"][0] == pytest.approx(1 - 0.05 * 0.6, rel=1e-9)
    assert result["down_scale"][-1] == pytest.approx(1 - 0.1 * 0.6, rel=1e-9)
    assert result["vtune_v"][0] == 0.2 and result["vtune_v"][-1] == 1.4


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


def test_top_instances_join_continuations():
    found = pump.top_instances(["xbias", "xcharge_pump"], TOP_TEXT)
    assert found["xbias"] == "xbias VDD VSS VBG bias_en ib_ldo ib_cp ib_rep v04 v08 bias"
    assert found["xcharge_pump"].split()[-2:] == ["vtune", "charge_pump"]
    with pytest.raises(pump.Failure):
        pump.top_instances(["xpfd"], TOP_TEXT)
