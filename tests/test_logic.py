import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# loaded by path, so that benches/ never shadows the model package
logic = load("logic_bench", ROOT / "benches/logic.py")
logic_tables = load("logic_tables", ROOT / "tests/cases/logic_tables.py")


def flat_bands(centres, gain=50e6):
    """Bands that fall `gain` Hz/V through the given 0.8 V frequencies."""
    return [[[v, centre - gain * (v - 0.8)] for v in (0.0, 0.4, 0.8, 1.2, 1.6)] for centre in centres]


def result(**values):
    base = {"assertions": [], "locked": True, "done": True, "failed": False, "lost": False, "status": 0x05,
            "failure_code": 0, "band": 8, "icp": 6, "gain_count": 112, "vtune_final_v": 0.8,
            "lost_events": [], "regained_events": []}
    base.update(values)
    return base


# Counts and codes

def test_frequency_interpolates_and_holds_beyond_the_ends():
    points = [[0.4, 2.44e9], [1.2, 2.40e9]]
    assert logic.frequency(points, 0.8) == pytest.approx(2.42e9)
    assert logic.frequency(points, 0.5) == pytest.approx(2.435e9)
    assert logic.frequency(points, 0.0) == 2.44e9
    assert logic.frequency(points, 1.6) == 2.40e9


def test_count_is_six_a_cycle_at_lock():
    points = [[0.0, 2.4e9], [1.6, 2.4e9]]
    assert logic.count(points, 0.8, 100e6, 256) == pytest.approx(1536)
    assert logic.count(points, 0.8, 100e6, 1024) == pytest.approx(6144)
    assert logic.count(points, 0.8, 98e6, 64) == pytest.approx(64 * 2.4e9 / 4 / 98e6)


@pytest.mark.parametrize("centres, band", [
    ([2.45e9, 2.403e9, 2.38e9], 1),   # nearest lies above target
    ([2.45e9, 2.42e9, 2.398e9], 2),   # nearest lies below target
    ([2.398e9, 2.42e9, 2.45e9], 0),   # same bands in the other order
])
def test_expected_band_is_the_nearest_at_0v8(centres, band):
    assert logic.expected_band(flat_bands(centres), 100e6) == band


@pytest.mark.parametrize("difference, code", [(112, 11), (121, 9), (100, 14), (165, 2), (70, 15), (40, 15), (300, 0)])
def test_trim_code(difference, code):
    assert logic.trim_code(difference) == code


def test_expected_difference_counts_the_chord():
    # 50 MHz/V over 0.8 V is 40 MHz, a quarter of it per cycle over 100 MHz, 1024 cycles
    bands = flat_bands([2.4e9])
    assert logic.expected_difference(bands, 0, 100e6) == pytest.approx(1024 * 40e6 / 4 / 100e6)
    # 2970 / 100.4 to 2970 / 104.4 rounds to 30 down to 28
    assert logic.expected_codes(bands, 0, 100e6) == {12, 13, 14}


@pytest.mark.parametrize("centre, expected", [(2.39e9, 153.6), (2.41e9, 51.2)])
def test_half_chord_takes_the_lock_point_side(centre, expected):
    # 30 MHz from 0.4 to 0.8 V, 10 MHz from 0.8 to 1.2 V; a band slow at 0.8 V locks below it
    bands = [[[0.4, centre + 30e6], [0.8, centre], [1.2, centre - 10e6]]]
    assert logic.expected_difference(bands, 0, 100e6) == pytest.approx(102.4)
    assert logic.expected_difference(bands, 0, 100e6, half_chord=True) == pytest.approx(expected)


def test_references_for_band_choice():
    bands = flat_bands([2.422e9, 2.400e9])
    assert logic.midpoint_reference(bands, 0) == pytest.approx(2.411e9 / 24)
    assert logic.midpoint_reference(bands, 0, 0.25) == pytest.approx(2.4165e9 / 24)
    for counts in (-1, 1):
        fref = logic.count_offset_reference(bands, 1, counts)
        assert logic.count(bands[1], 0.8, fref, 256) == pytest.approx(1536 - counts)


# Judging

def test_judge_normal_finds_a_wrong_band_and_code():
    bands = flat_bands([2.45e9, 2.4e9, 2.35e9])
    good = result(band=1, icp=logic.trim_code(logic.expected_difference(bands, 1, 100e6)), gain_count=102)
    assert logic.judge_normal(good, bands, 100e6) == []
    assert logic.judge_normal(result(band=0, icp=good["icp"], gain_count=102), bands, 100e6)
    assert logic.judge_normal(result(band=1, icp=good["icp"] + 3, gain_count=102), bands, 100e6)
    assert logic.judge_normal(result(band=1, icp=good["icp"], gain_count=110), bands, 100e6)


def test_judge_failure_needs_the_right_code():
    assert logic.judge_failure(result(failed=True, failure_code=1, locked=False), 1) == []
    assert logic.judge_failure(result(failed=True, failure_code=2, locked=False), 1)
    assert logic.judge_failure(result(failed=False, failure_code=0, locked=False), 2)


def test_judge_lock_point_window_both_sides():
    assert logic.judge_lock_point(result(vtune_final_v=1.09), {8}) == []
    assert logic.judge_lock_point(result(vtune_final_v=0.51), {8}) == []
    assert logic.judge_lock_point(result(vtune_final_v=1.11), {8})
    assert logic.judge_lock_point(result(vtune_final_v=0.49), {8})
    assert logic.judge_lock_point(result(vtune_final_v=None), {8})
    assert logic.judge_lock_point(result(band=9), {8})


def test_judge_temperature():
    assert logic.judge_temperature(result()) == []
    assert logic.judge_temperature(result(lost_events=[100e-6], regained_events=[130e-6])) == []
    assert logic.judge_temperature(result(lost_events=[100e-6], regained_events=[], locked=False))
    assert logic.judge_temperature(result(lost_events=[100e-6, 150e-6], regained_events=[130e-6]))


def test_any_assertion_fails_a_case():
    assertion = {"name": "band_change_while_closed", "time_s": 1e-6, "value": 3}
    assert logic.judge_held(result(assertions=[assertion]))
    assert logic.judge_recalibration(result(assertions=[assertion], lost_events=[1e-4], regained_events=[2e-4],
                                            band=9), 8, True)


def test_judge_recalibration():
    out_of_range = {"name": "vtune_out_of_range", "time_s": 1e-4, "value": 1.34}
    regained = result(assertions=[out_of_range], lost_events=[1e-4], regained_events=[2e-4], band=9)
    assert logic.judge_recalibration(regained, 8, True) == []
    assert logic.judge_recalibration(result(), 8, True)
    assert logic.judge_recalibration(result(lost_events=[1e-4], regained_events=[2e-4], band=8), 8, True)
    stuck = result(lost_events=[1e-4], locked=False, lost=True, status=0x06)
    assert logic.judge_recalibration(stuck, 8, False) == []
    assert logic.judge_recalibration(result(lost_events=[1e-4], locked=True, lost=True), 8, False)


# Reading

def test_tables_load_and_match_their_generator(tmp_path):
    tables = logic.load_tables()
    assert tables == logic_tables.tables()
    assert logic.TABLES.read_text() == logic_tables.text()
    assert logic.TABLES.read_text().startswith("# Generated by")


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "unsorted"])
def test_bad_tables_fail(tmp_path, damage):
    path = tmp_path / "tables.txt"
    content = logic_tables.tables()
    if damage == "garbled":
        path.write_text("# tables\n{\"common\": [1, 2\n")
    elif damage != "missing":
        if damage == "short":
            content["vco"]["hot"] = content["vco"]["hot"][:15]
        else:
            content["vco"]["cold"][3] = list(reversed(content["vco"]["cold"][3]))
        path.write_text(json.dumps(content))
    with pytest.raises(logic.BenchError):
        logic.load_tables(path)


def test_figure_is_read_once():
    assert logic.figure("noise\nunknown_outputs_after_reset = 2\n", "unknown_outputs_after_reset") == 2
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs_after_reset = x\n", "unknown_outputs_after_reset")
    with pytest.raises(logic.BenchError):
        logic.figure("a = 1\na = 1\n", "a")


def test_testbench_cases():
    text = "case one pass\ncase two FAIL: 0x1 reads 0x00;\n$finish called\n"
    assert logic.testbench_failures(text, ("one", "two")) == {"one": [], "two": ["0x1 reads 0x00;"]}
    assert logic.testbench_failures("$finish called\n", ("one",)) == {"one": ["not reported"]}
    with pytest.raises(logic.BenchError):
        logic.testbench_failures("case three pass\n", ("one",))
    with pytest.raises(logic.BenchError):
        logic.testbench_failures("case one pass\ncase one pass\n", ("one",))


# Reset test and fault, on copies

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def copy_rtl(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def reset_test(root):
    sources = sorted((root / "rtl").glob("*.sv"))
    binary = root / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "gaurel_ctrl_reset_tb", "-o", str(binary), *map(str, sources),
                    str(root / "tb/gaurel_ctrl_reset_tb.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    return done.returncode, logic.figure(done.stdout, "unknown_outputs_after_reset")


@needs_icarus
def test_reset_test_passes_and_catches_an_unreset_output(tmp_path):
    root = copy_rtl(tmp_path)
    assert reset_test(root) == (0, 0)
    sequencer = root / "rtl/gaurel_sequencer.sv"
    text = sequencer.read_text()
    assert text.count("      pfd_en       <= 1'b0;\n") == 1
    sequencer.write_text(text.replace("      pfd_en       <= 1'b0;\n", ""))
    code, unknown = reset_test(root)
    assert code != 0 and unknown == 1


def test_fault_patch_says_so_and_applies(tmp_path):
    patch = ROOT / "tests/faults/logic_band_search.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    root = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=root, check=True)
    assert (root / "rtl/gaurel_band_search.sv").read_text() != (ROOT / "rtl/gaurel_band_search.sv").read_text()


@pytest.mark.parametrize("fraction, chosen", [(0.42, 9), (0.58, 9), (0.75, 10)])
def test_band_search_leans_to_the_faster_band_near_a_midpoint(model_binary, tmp_path, fraction, chosen):
    # A target 58% of the way from band 9 to band 10 is nearer band 10, but band 10 is slow and its error carries
    # the 4-count bias (6.3 MHz at 101 MHz against the 22 MHz step), so band 9 wins up to about 64%.
    tables = logic.load_tables()
    fref = logic.midpoint_reference(tables["vco"]["nominal"], 9, fraction)
    case = {"fref_hz": fref, "ref_duty": 0.5, "mode": "auto", "autorecal": False, "half_chord": False,
            "duration_s": 30e-6}
    found = logic.simulate.run(logic.parameters(tables), case, tmp_path, model_binary)
    assert found["band"] == chosen
