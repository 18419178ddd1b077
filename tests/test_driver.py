import importlib.util
import re
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE_PLATFORM = ROOT / "tests/cases/driver_fake_platform.c"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


driver = load("driver_bench", ROOT / "benches/driver.py")
simulate = driver.simulate


def result(**values):
    driver_values = {"outcome": "locked", "failure_code": 0, "calibration_us": 42, "lock_us": 13, "requests": 122,
                     "lock_at_end": 1}
    driver_values.update(values.pop("driver", {}))
    base = {"assertions": [], "status": 0x05, "locked": True, "failure_code": 0, "band": 10, "icp": 6,
            "gain_count": 112, "lost_events": [], "events": [("band", 1e-6, 8), ("band", 2e-5, 10)],
            "driver": driver_values}
    base.update(values)
    return base


LOCKED = {"outcome": "locked", "band": 10, "icps": {5, 6}}


# Judging one case

def test_a_good_bring_up_passes():
    assert driver.judge(result(), LOCKED) == []


@pytest.mark.parametrize("change, words", [
    ({"band": 11, "events": [("band", 2e-5, 11)]}, "band 11, expected 10"),
    ({"icp": 7}, "icp 7"),
    ({"driver": {"outcome": "lock timed out"}}, "'lock timed out', expected 'locked'"),
    ({"status": 0x04, "locked": False}, "STATUS 0x04"),
    ({"driver": {"lock_at_end": 0}}, "lock not held"),
    ({"lost_events": [60e-6]}, "lock not held"),
    ({"events": [("band", 2e-5, 9)]}, "the logic drives 9"),
    ({"assertions": [{"name": "lock_with_phase_error", "time_s": 5e-5, "value": 2e-10}]}, "lock_with_phase_error"),
])
def test_a_bring_up_that_differs_fails(change, words):
    found = driver.judge(result(**change), LOCKED)
    assert any(words in line for line in found), found


def test_out_of_range_needs_the_band_search_code_in_its_direction():
    below = result(status=0x28, failure_code=2, band=15, events=[("band", 2e-5, 15)],
                   driver={"outcome": "calibration failed", "failure_code": 2})
    assert driver.judge(below, {"outcome": "calibration failed", "code": driver.BELOW_BANDS}) == []
    assert driver.judge(below, {"outcome": "calibration failed", "code": driver.ABOVE_BANDS}) != []

    above = result(status=0x18, failure_code=1, band=0, events=[("band", 2e-5, 0)],
                   driver={"outcome": "calibration failed", "failure_code": 1})
    assert driver.judge(above, {"outcome": "calibration failed", "code": driver.ABOVE_BANDS}) == []
    assert driver.judge(above, {"outcome": "calibration failed", "code": driver.BELOW_BANDS}) != []


def test_a_failure_code_that_the_driver_decoded_wrongly_fails():
    wrong = result(status=0x28, failure_code=2, band=15, events=[("band", 2e-5, 15)],
                   driver={"outcome": "calibration failed", "failure_code": 1})
    found = driver.judge(wrong, {"outcome": "calibration failed", "code": 1})
    assert any("decoded code 1 from STATUS 0x28" in line for line in found), found


def test_a_time_out_must_come_after_the_whole_budget():
    expected = {"outcome": "calibration timed out", "calibration_us": 20}
    full = result(status=0x80, driver={"outcome": "calibration timed out", "calibration_us": 20, "lock_us": 0})
    early = result(status=0x80, driver={"outcome": "calibration timed out", "calibration_us": 10, "lock_us": 0})
    assert driver.judge(full, expected) == []
    assert any("after 10 us of 20" in line for line in driver.judge(early, expected))
    swapped = result(status=0x80, driver={"outcome": "lock timed out", "calibration_us": 20})
    assert driver.judge(swapped, expected) != []


def test_a_band_still_under_search_is_not_compared():
    searching = result(status=0x80, band=10, events=[("band", 2e-5, 12)],
                       driver={"outcome": "calibration timed out", "calibration_us": 20})
    assert driver.judge(searching, {"outcome": "calibration timed out", "calibration_us": 20}) == []


def test_the_outcomes_match_the_header():
    header = (ROOT / "sw/gaurel_driver.h").read_text()
    enum = re.search(r"enum gaurel_outcome \{(.*?)\};", header, re.S).group(1)
    values = {int(value): name for name, value in re.findall(r"GAUREL_(\w+) = (\d+)", enum)}
    assert sorted(values) == sorted(driver.OUTCOMES)
    source = (ROOT / "sw/gaurel_driver.c").read_text()
    for value, name in values.items():
        assert re.search(rf"case GAUREL_{name}:\s*return \"{re.escape(driver.OUTCOMES[value])}\";", source), name
    assert re.search(r"GAUREL_FAILURE_ABOVE_BANDS\s+1u", header) and driver.ABOVE_BANDS == 1
    assert re.search(r"GAUREL_FAILURE_BELOW_BANDS\s+2u", header) and driver.BELOW_BANDS == 2


# Reading a run

REGISTERS = ("register status 40\nregister band 15\nregister icp 8\nregister gain 0\nregister count 1816\n"
             "register driver_outcome 1\nregister driver_failure_code 2\nregister driver_calibration_us 24\n"
             "register driver_lock_us 0\nregister driver_requests 59\nregister lock_at_end 0\n")
GOOD = "event reset_release 8.0e-08 1\nevent band 1.0e-05 15\n" + REGISTERS + "done 2.5e-05 0\n"


def fake_binary(folder, text, exit_code=0):
    """A stand-in for the Verilator binary that writes the given results file and exits."""
    script = folder / "fake_model"
    script.write_text("#!/usr/bin/env python3\nimport sys\n"
                      "path = [arg.split('=', 1)[1] for arg in sys.argv if arg.startswith('+results=')][0]\n"
                      f"text = {text!r}\n"
                      "if text is not None:\n    open(path, 'w').write(text)\n"
                      f"sys.exit({exit_code})\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def run_fake(tmp_path, text, exit_code=0):
    tables = driver.logic.load_tables()
    case = {"duration_s": 300e-6, "fref_hz": 80e6}
    return driver.run(fake_binary(tmp_path, text, exit_code), driver.logic.parameters(tables), case, {},
                      tmp_path / "run")


def test_a_run_is_read_with_the_drivers_report(tmp_path):
    read = run_fake(tmp_path, GOOD)
    assert read["driver"]["outcome"] == "calibration failed"
    assert read["driver"]["failure_code"] == 2 and read["failure_code"] == 2
    assert read["driver"]["calibration_us"] == 24 and read["driver"]["requests"] == 59
    assert read["band"] == 15 and driver.last_band(read) == 15
    assert driver.judge(read, {"outcome": "calibration failed", "code": 2}) == []


@pytest.mark.parametrize("text, exit_code", [
    (None, 0),                                                   # no results file
    (GOOD.replace("done 2.5e-05 0\n", ""), 0),                   # cut before its done line
    (GOOD.replace("register driver_outcome 1\n", ""), 0),        # driver never returned
    (GOOD.replace("register driver_outcome 1", "register driver_outcome 9"), 0),
    (GOOD.replace("register band 15", "register band fifteen"), 0),
    (GOOD, 1),                                                   # the simulation failed
])
def test_a_missing_or_garbled_run_fails(tmp_path, text, exit_code):
    with pytest.raises(simulate.ModelError):
        run_fake(tmp_path, text, exit_code)


# The driver on a fake register file

@pytest.fixture(scope="module")
def fake_platform(tmp_path_factory):
    binary = tmp_path_factory.mktemp("fake_platform") / "driver_fake_platform"
    subprocess.run(["gcc", *driver.C_FLAGS, "-I", str(ROOT / "sw"), str(FAKE_PLATFORM),
                    str(ROOT / "sw/gaurel_driver.c"), "-o", str(binary)], check=True)
    return binary


def bring_up(binary, mode, *statuses):
    lines = subprocess.run([str(binary), mode, *statuses], capture_output=True, text=True, check=True).stdout
    *calls, summary = lines.splitlines()
    words = summary.split()
    return calls, dict(zip(words[0::2], words[1::2]))


def test_automatic_bring_up_writes_the_register_sequence(fake_platform):
    calls, report = bring_up(fake_platform, "auto", "0x80", "0x04", "0x04", "0x05")
    assert calls[:5] == ["write 0 0x08", "read 0 0x08", "write 1 0x02", "write 0 0x01", "read 0 0x00"]
    assert calls[5:10] == ["read 1 0x80", "wait 1", "read 1 0x04", "read 1 0x04", "wait 1"]
    assert [call.split()[1] for call in calls[11:]] == ["2", "3", "4", "5", "6", "7"]
    assert report["outcome"] == "0" and report["calibration_us"] == "1" and report["lock_us"] == "1"
    assert report["gain"] == str(0x15 << 8 | 0x14) and report["count"] == str((0x17 & 0x1f) << 8 | 0x16)


def test_manual_bring_up_sets_the_manual_bit_before_the_codes(fake_platform):
    calls, report = bring_up(fake_platform, "manual", "0x04", "0x05")
    assert calls[3:8] == ["write 0 0x02", "write 2 0x0b", "write 3 0x03", "write 0 0x03", "read 0 0x02"]
    assert report["outcome"] == "0"


@pytest.mark.parametrize("mode, statuses, outcome, code", [
    ("auto", ["0x80", "0x28"], "1", "2"),           # band search below the bank
    ("auto", ["0x80", "0x18"], "1", "1"),           # band search above the bank
    ("auto", ["0x80", "0x04", "0x80", "0x3c"], "1", "3"),   # recalibration failed in the lock wait
    ("auto", ["0x80"], "2", "0"),
    ("auto", ["0x04"], "3", "0"),
    ("mismatch", ["0x04"], "4", "0"),
    ("bad_band", ["0x05"], "5", "0"),
])
def test_each_outcome_is_reported(fake_platform, mode, statuses, outcome, code):
    calls, report = bring_up(fake_platform, mode, *statuses)
    assert (report["outcome"], report["code"]) == (outcome, code)
    if outcome == "2":
        assert report["calibration_us"] == "5" and calls.count("wait 1") == 5
    if outcome == "3":
        assert report["lock_us"] == "3"
    if outcome == "5":
        assert calls == []


# The bridge and the driver on replayed registers

REPLAY_TOP = ROOT / "tests/cases/driver_replay_top.c"

# Registers as the logic drove them in the model's runs of these cases (times in microseconds), with STATUS
# changing between the same two polls as there. The waits and request counts are what those runs reported.
REPLAYS = {
    "timeout_calibration_budget": (
        "0 status 0x80\n0 icp 8\n0 gain 0\n0 count 1550\n0 band 8\n8.37 band 12\n9.37 band 10\n"
        "10.37 band 11\n13.29 band 10\n16.21 band 9\n19.13 band 10\n", 20, 52),
    "out_of_range_nominal_80mhz": (
        "0 status 0x80\n24.5 status 0x28\n0 icp 8\n0 gain 0\n0 count 1816\n0 band 8\n10.46 band 12\n"
        "11.71 band 14\n12.96 band 15\n16.61 band 14\n20.26 band 15\n", 24, 60),
    "out_of_range_nominal_120mhz": (
        "0 status 0x80\n16.0 status 0x18\n0 icp 8\n0 gain 0\n0 count 1413\n0 band 8\n6.98 band 4\n"
        "7.81 band 2\n8.64 band 1\n11.08 band 0\n", 16, 44),
}


@pytest.fixture(scope="module")
def replay_top(tmp_path_factory):
    binary = tmp_path_factory.mktemp("replay_top") / "driver_replay_top"
    subprocess.run(["gcc", *driver.C_FLAGS, "-I", str(ROOT / "sw"), str(REPLAY_TOP), *map(str, driver.DRIVER_SOURCES),
                    "-o", str(binary)], check=True)
    return binary


@pytest.mark.parametrize("name", sorted(REPLAYS))
def test_the_bridge_reports_time_out_and_out_of_range(replay_top, tmp_path, name):
    tables = driver.logic.load_tables()
    selected = [case for case in driver.cases(tables) if case[0] == name]
    assert len(selected) == 1
    _, table, case, options, expected = selected[0]
    script, waited_us, requests = REPLAYS[name]
    registers = tmp_path / "registers.txt"
    registers.write_text(script)
    read = driver.run(replay_top, driver.logic.parameters(tables, table), case, {**options, "registers": registers},
                      tmp_path / "run")
    assert read["driver"]["outcome"] == expected["outcome"]
    assert read["driver"]["failure_code"] == expected.get("code", 0)
    assert driver.judge(read, expected) == []
    assert (read["driver"]["calibration_us"], read["driver"]["requests"]) == (waited_us, requests)

