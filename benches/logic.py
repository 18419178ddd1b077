#!/usr/bin/env python3
"""Logic bench: gaurel_ctrl with its loops closed around the real-number model, and its own Icarus testbenches."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import simulate  # noqa: E402

TABLES = ROOT / "tests/cases/logic_tables.txt"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCHES = {
    "reset": ROOT / "tb/gaurel_ctrl_reset_tb.sv",
    "registers": ROOT / "tb/gaurel_ctrl_registers_tb.sv",
    "sampling": ROOT / "tb/gaurel_ctrl_sampling_tb.sv",
    "restart": ROOT / "tb/gaurel_ctrl_restart_tb.sv",
}
TESTBENCH_CASES = {
    "registers": ("reset_values", "unused_address", "ctrl_read_back", "manual_codes", "read_only", "start_sequence",
                  "power_down"),
    "sampling": ("duty_45_sweep", "duty_55_sweep", "drift_lost_and_cleared", "gray_single_bit"),
    "restart": ("same_calibration",),
}

# gaurel_ctrl's defaults
TRIM_PRODUCT = 2970
GAIN_MIN = 70
GAIN_MAX = 165
CODES = 16

LOCK_WINDOW = 256
# the band search's extra count error on a slow band (rtl/gaurel_band_search.sv)
SLOW_BIAS = 4
COUNTS_PER_CYCLE = 6
REFERENCES = (98e6, 100e6, 102e6)
LOCK_POINT_V = 0.8
LOCK_POINT_WINDOW_V = 0.3
CALIBRATION_S = 80e-6
SWAP_S = 90e-6
SWAP_RAMP_S = 20e-6
SWAP_DURATION_S = 200e-6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d+)\s*$")


class BenchError(Exception):
    pass


# Tables

def load_tables(path=TABLES):
    """The formula tables: a JSON body after '#' comment lines, with the common blocks and the VCO sets."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing tables {path}")
    body = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("#"))
    try:
        tables = json.loads(body)
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not readable as JSON ({error})") from None
    for key in ("pump", "filter", "pfd", "divider", "startup", "cal_levels_v"):
        if key not in tables.get("common", {}):
            raise BenchError(f"{path}: common.{key} is missing")
    for name in ("nominal", "cold", "hot", "shift_600mv", "low_gain", "high_gain", "kinked"):
        bands = tables.get("vco", {}).get(name)
        if not isinstance(bands, list) or len(bands) != 16:
            raise BenchError(f"{path}: vco.{name} needs 16 bands")
        for index, points in enumerate(bands):
            if len(points) < 2 or any(len(point) != 2 for point in points):
                raise BenchError(f"{path}: vco.{name} band {index} is not a list of (vtune, frequency) pairs")
            vtunes = [point[0] for point in points]
            if any(b <= a for a, b in zip(vtunes, vtunes[1:])):
                raise BenchError(f"{path}: vco.{name} band {index} is not sorted by vtune")
    return tables


def parameters(tables, vco="nominal"):
    common = tables["common"]
    return {"corner": "tt", "fref_hz": 100e6, "vco": {"bands": tables["vco"][vco]},
            "pump": common["pump"], "filter": common["filter"], "pfd": common["pfd"],
            "divider": common["divider"], "startup": common["startup"], "cal_levels_v": common["cal_levels_v"]}


# What the logic should choose, from the tables

def frequency(points, vtune):
    """Tank frequency of one band at vtune, linear between table points and flat beyond the ends."""
    if vtune <= points[0][0]:
        return points[0][1]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if vtune <= v1:
            return f0 + (vtune - v0) * (f1 - f0) / (v1 - v0)
    return points[-1][1]


def count(points, vtune, fref, cycles):
    """Both edges of fvco/8 over a window: fvco / 4 / fref a reference cycle."""
    return cycles * frequency(points, vtune) / (4 * fref)


def expected_band(bands, fref):
    """The band search's choice: the least count error at 0.8 V, a slow band's taken SLOW_BIAS counts larger."""
    target = COUNTS_PER_CYCLE * LOCK_WINDOW
    errors = []
    for points in bands:
        counted = count(points, LOCK_POINT_V, fref, LOCK_WINDOW)
        errors.append(abs(counted - target) + (SLOW_BIAS if counted < target else 0))
    return errors.index(min(errors))


def trim_code(difference):
    """round(TRIM_PRODUCT / D) - 16, clamped to the pump's codes."""
    return min(max(math.floor(TRIM_PRODUCT / difference + 0.5) - 16, 0), CODES - 1)


def expected_difference(bands, band, fref, half_chord=False):
    """Gain count over 0.4 to 1.2 V, or twice that over the half chord on the lock point's side of 0.8 V."""
    points = bands[band]
    if not half_chord:
        return count(points, 0.4, fref, 1024) - count(points, 1.2, fref, 1024)
    if count(points, LOCK_POINT_V, fref, LOCK_WINDOW) < COUNTS_PER_CYCLE * LOCK_WINDOW:
        return 2 * (count(points, 0.4, fref, 1024) - count(points, LOCK_POINT_V, fref, 1024))
    return 2 * (count(points, LOCK_POINT_V, fref, 1024) - count(points, 1.2, fref, 1024))


def expected_codes(bands, band, fref, half_chord=False):
    """Pump codes that a gain count within its counting error of the exact difference can give."""
    difference = expected_difference(bands, band, fref, half_chord)
    spread = gain_spread(half_chord)
    return {trim_code(difference - spread), trim_code(difference + spread)} | {trim_code(difference)}


def gain_spread(half_chord):
    """Two counts of sampling error on the difference, doubled with it over a half chord."""
    return 4 if half_chord else 2


def reference(fvco):
    return fvco / 24


def midpoint_reference(bands, band, fraction=0.5):
    """Reference whose target lies between two bands' frequencies at 0.8 V (midway by default)."""
    low, high = frequency(bands[band], LOCK_POINT_V), frequency(bands[band + 1], LOCK_POINT_V)
    return reference(low + fraction * (high - low))


def count_offset_reference(bands, band, counts):
    """Reference at which the band's 256-cycle count at 0.8 V is `counts` below target (a count is 4 fref / 256)."""
    return frequency(bands[band], LOCK_POINT_V) / (24 - counts * 4 / LOCK_WINDOW)


def bands_in_range(bands, low=REFERENCES[0], high=REFERENCES[-1]):
    return [index for index, points in enumerate(bands) if 24 * low <= frequency(points, LOCK_POINT_V) <= 24 * high]


# Judging one model run

def assertions(result, expected=()):
    names = [item["name"] for item in result["assertions"] if item["name"] not in expected]
    return [f"assertion {name} x{names.count(name)}" for name in sorted(set(names))]


def problems(result, lock=True):
    found = assertions(result)
    if lock:
        if not result["locked"]:
            found.append("not locked")
        if not result["done"] or result["failed"]:
            found.append(f"calibration not done (status 0x{result['status']:02x})")
    return found


def judge_normal(result, bands, fref, half_chord=False):
    found = problems(result)
    band = expected_band(bands, fref)
    if result["band"] != band:
        found.append(f"band {result['band']}, expected {band}")
    codes = expected_codes(bands, band, fref, half_chord)
    if result["icp"] not in codes:
        found.append(f"icp {result['icp']}, expected {sorted(codes)}")
    difference = expected_difference(bands, band, fref, half_chord)
    if abs(result["gain_count"] - difference) > gain_spread(half_chord):
        found.append(f"gain count {result['gain_count']}, expected {difference:.1f}")
    if result["lost_events"]:
        found.append("lock lost")
    return found


def judge_failure(result, code):
    found = problems(result, lock=False)
    if not result["failed"] or result["failure_code"] != code:
        found.append(f"failure code {result['failure_code']} (failed {int(result['failed'])}), expected {code}")
    if result["locked"]:
        found.append("locked")
    return found


def judge_lock_point(result, bands=None):
    found = problems(result)
    vtune = result["vtune_final_v"]
    if vtune is None or abs(vtune - LOCK_POINT_V) > LOCK_POINT_WINDOW_V:
        found.append(f"lock point {vtune} V outside {LOCK_POINT_V} +/- {LOCK_POINT_WINDOW_V} V")
    if bands is not None and result["band"] not in bands:
        found.append(f"band {result['band']}, expected one of {sorted(bands)}")
    return found


def judge_held(result):
    found = problems(result)
    if result["lost_events"]:
        found.append(f"false loss of lock at {result['lost_events'][0] * 1e6:.2f} us")
    return found


def judge_temperature(result):
    """Lock held through the swap, or lost and regained by recalibration."""
    found = problems(result)
    lost = result["lost_events"]
    if lost and not [time for time in result["regained_events"] if time > lost[-1]]:
        found.append("lock lost and not regained")
    return found


def temperature_outcome(result):
    return "lost and regained" if result["lost_events"] else "held"


def judge_recalibration(result, first_band, autorecal):
    """A lock point pushed past the pump's range: lock lost, then regained on another band only with autorecal.

    vtune leaving the pump's range while the loop is closed is what the case provokes, so that assertion is
    expected here; any other fails it."""
    found = assertions(result, expected=("vtune_out_of_range",))
    if not result["lost_events"]:
        found.append("lock never lost")
    elif autorecal:
        if not [time for time in result["regained_events"] if time > result["lost_events"][-1]]:
            found.append("lock not regained")
        if not result["locked"] or not result["done"] or result["band"] == first_band:
            found.append(f"recalibration ended on band {result['band']}, status 0x{result['status']:02x}")
    elif result["locked"] or not result["lost"]:
        found.append(f"without autorecal, status 0x{result['status']:02x} instead of lost and unlocked")
    return found


def details(result):
    def microseconds(value):
        return "-" if value is None else f"{value * 1e6:.1f} us"

    vtune = result["vtune_final_v"]
    return (f"band {result['band']}, icp {result['icp']}, gain count {result['gain_count']}, "
            f"code {result['failure_code']}, vtune {'-' if vtune is None else f'{vtune:.3f} V'}, "
            f"100 ppm {microseconds(result['coldstart_s'])}, lock {microseconds(result['lock_time_s'])}")


# Cases

def cases(tables):
    nominal = tables["vco"]["nominal"]
    top = frequency(nominal[0], 0.4)
    bottom = frequency(nominal[15], 1.2)
    out = []

    # normal calibration
    for fref in REFERENCES:
        out.append((f"normal_{fref / 1e6:.0f}mhz", "nominal", {"fref_hz": fref, "duration_s": CALIBRATION_S},
                    lambda result, fref=fref: judge_normal(result, nominal, fref)))

    # A gain that differs on the two sides of 0.8 V shows which half chord the trim measured. At 100 MHz the
    # target sits on band 10's 0.8 V count, where either side is right, so only the full chord runs there.
    kinked = tables["vco"]["kinked"]
    for fref, half_chord in ((100e6, False), (98e6, True), (102e6, True)):
        out.append((f"{'half' if half_chord else 'full'}_chord_{fref / 1e6:.0f}mhz", "kinked",
                    {"fref_hz": fref, "duration_s": CALIBRATION_S, "half_chord": half_chord},
                    lambda result, fref=fref, half_chord=half_chord:
                        judge_normal(result, kinked, fref, half_chord=half_chord)))

    # references out of the bank's reach, and gains out of the trim's
    out.append(("unreachable_above", "nominal", {"fref_hz": reference(top) * 1.04, "duration_s": 40e-6},
                lambda result: judge_failure(result, 1)))
    out.append(("unreachable_below", "nominal", {"fref_hz": reference(bottom) * 0.96, "duration_s": 40e-6},
                lambda result: judge_failure(result, 2)))
    out.append(("gain_under_range", "low_gain", {"fref_hz": 100e6, "duration_s": 50e-6},
                lambda result: judge_failure(result, 3)))
    out.append(("gain_over_range", "high_gain", {"fref_hz": 100e6, "duration_s": 50e-6},
                lambda result: judge_failure(result, 4)))

    # band choice at midpoints and one count either side of a band
    in_range = bands_in_range(nominal)
    for band in in_range:
        if band + 1 in in_range:
            out.append((f"midpoint_{band}_{band + 1}", "nominal",
                        {"fref_hz": midpoint_reference(nominal, band), "duration_s": CALIBRATION_S},
                        lambda result, band=band: judge_lock_point(result, {band, band + 1})))
        for counts in (-1, 1):
            out.append((f"band_{band}_{counts:+d}_count", "nominal",
                        {"fref_hz": count_offset_reference(nominal, band, counts), "duration_s": CALIBRATION_S},
                        lambda result, band=band: judge_lock_point(result, {band})))

    # REF duty at both ends, with fcnt skewed against fdiv so that in lock one of its edges crosses REF's
    # falling edge in 3 ps steps
    period = 1 / 100e6
    for duty in (0.45, 0.55):
        crossing = (duty * period) % (period / 6)
        for step in range(-2, 3):
            out.append((f"duty_{duty * 100:.0f}_edge_{step:+d}", "nominal",
                        {"fref_hz": 100e6, "ref_duty": duty, "fcnt_offset_s": crossing + step * 3e-12,
                         "duration_s": 150e-6},
                        judge_held))

    # calibrated at one temperature end, moved to the other while locked
    for start, end in (("cold", "hot"), ("hot", "cold")):
        bands = tables["vco"][start]
        low, high = in_range[len(in_range) // 2 - 1], in_range[len(in_range) // 2]
        for band in (low, high):
            out.append((f"temperature_{start}_to_{end}_midpoint_{band}", start,
                        {"fref_hz": midpoint_reference(bands, band), "duration_s": SWAP_DURATION_S,
                         "autorecal": True,
                         "swap": {"time_s": SWAP_S, "ramp_s": SWAP_RAMP_S, "vco": {"bands": tables["vco"][end]}}},
                        judge_temperature))

    # a lock point pushed past the pump's range, with and without autorecal
    band = in_range[len(in_range) // 2 - 1]
    fref = midpoint_reference(nominal, band, 0.375)
    first = expected_band(nominal, fref)
    for autorecal in (True, False):
        out.append((f"pump_range_{'autorecal' if autorecal else 'no_autorecal'}", "nominal",
                    {"fref_hz": fref, "duration_s": SWAP_DURATION_S,
                     "autorecal": autorecal,
                     "swap": {"time_s": SWAP_S, "ramp_s": SWAP_RAMP_S, "vco": {"bands": tables["vco"]["shift_600mv"]}}},
                    lambda result, autorecal=autorecal: judge_recalibration(result, first, autorecal)))

    # manual codes through the registers
    manual_band = expected_band(nominal, 100e6)
    out.append(("manual_registers", "nominal",
                {"fref_hz": 100e6, "mode": "manual", "band": manual_band, "icp": 3, "vtune0_v": 0.8,
                 "duration_s": 40e-6},
                lambda result: problems(result)
                + ([] if result["band"] == manual_band and result["icp"] == 3
                   else [f"registers read band {result['band']} icp {result['icp']}"])))
    return out


# Icarus testbenches

def icarus(name, folder):
    """Compile and run one testbench; return its output. A compile or run failure is an error, not a result."""
    source = TESTBENCHES[name]
    if not source.is_file() or not RTL:
        raise BenchError(f"missing {source} or rtl/*.sv")
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", source.stem, *map(str, RTL),
                               str(source)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {source.name}:\n{compiled.stderr[-2000:]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder,
                          stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout


def figure(text, name):
    values = [int(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return values[0]


def testbench_failures(text, expected):
    """Lines 'case NAME pass' or 'case NAME FAIL: why' from an Icarus testbench; a case it never reports fails."""
    results = {}
    for line in text.splitlines():
        words = line.split(maxsplit=3)
        if len(words) >= 3 and words[0] == "case":
            if words[1] not in expected or words[1] in results:
                raise BenchError(f"unexpected case line {line!r}")
            results[words[1]] = [] if words[2] == "pass" else [line.split(":", 1)[-1].strip()]
    for name in expected:
        results.setdefault(name, ["not reported"])
    return results


# Bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables = load_tables()
    outcomes = {}

    # reset test: any unknown output, or a run that ends badly, fails it
    code, text = icarus("reset", folder)
    unknown = figure(text, "unknown_outputs_after_reset")
    if code != 0 and unknown == 0:
        raise BenchError(f"the reset test exited {code} with no unknown output reported")
    outcomes["reset"] = [] if unknown == 0 else [f"{unknown} unknown outputs after reset"]

    for name in ("registers", "sampling", "restart"):
        code, text = icarus(name, folder)
        results = testbench_failures(text, TESTBENCH_CASES[name])
        if code != 0 and not any(results.values()):
            raise BenchError(f"the {name} testbench exited {code} with every case passed")
        outcomes.update({f"{name}_{case}": why for case, why in results.items()})

    # model cases
    binary = simulate.build(folder / "model_build")
    notes = {}
    for name, vco, case, judge in cases(tables):
        case = {"ref_duty": 0.5, "mode": "auto", "autorecal": False, "half_chord": False, **case}
        try:
            result = simulate.run(parameters(tables, vco), case, folder / name, binary)
        except simulate.ModelError as error:
            outcomes[name] = [f"model run failed: {error}".splitlines()[0]]
            continue
        outcomes[name] = judge(result)
        notes[name] = details(result)
        if name.startswith("temperature"):
            notes[name] = temperature_outcome(result) + ", " + notes[name]

    failed = sorted(name for name, why in outcomes.items() if why)
    for name, why in outcomes.items():
        extra = f" ({notes[name]})" if name in notes else ""
        print(f"case {name}: " + ("pass" if not why else "FAIL: " + "; ".join(why)) + extra)
    flagged = all(not outcomes[name] for name in ("unreachable_above", "unreachable_below"))
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"CPU time of the bench and its simulators: {cpu_seconds():.1f} s")
    print(f"failures = {len(failed)}")
    print(f"unreachable_band_flagged = {int(flagged)}")
    print(f"unknown_outputs_after_reset = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, simulate.ModelError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
