#!/usr/bin/env python3
"""Driver bench: the C bring-up code as APB master of the real-number model with gaurel_ctrl, under Verilator."""

import importlib.util
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import simulate  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", ROOT / "benches/logic.py")

DRIVER_SOURCES = [ROOT / "sw/gaurel_driver.c", ROOT / "sw/bridge/gaurel_bridge.c"]
TOP = ROOT / "model/gaurel_driver_top.sv"
C_FLAGS = ["-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-O2"]

# enum gaurel_outcome and the failure codes of sw/gaurel_driver.h
OUTCOMES = {0: "locked", 1: "calibration failed", 2: "calibration timed out", 3: "lock timed out",
            4: "CTRL read back differs", 5: "bad settings"}
ABOVE_BANDS = 1
BELOW_BANDS = 2
BUSY = 0x80

TABLES = ("nominal", "cold", "hot")
REFERENCES = (98e6, 100e6, 102e6)
OUT_OF_RANGE = ((80e6, BELOW_BANDS), (120e6, ABOVE_BANDS))
WATCHDOG_S = 300e-6
HOLD_US = 10
SHORT_CALIBRATION_US = 20
LOCK_BUDGET_US = 30
DRIVER_REGISTERS = ("driver_outcome", "driver_failure_code", "driver_calibration_us", "driver_lock_us",
                    "driver_requests", "lock_at_end")


class BenchError(Exception):
    pass


# Build

def build(folder):
    """Compile the driver and its bridge as C, then the model, the logic and the driver's top with Verilator."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    objects = []
    with open(log, "w") as stream:
        for source in DRIVER_SOURCES:
            target = folder / (source.stem + ".o")
            done = subprocess.run(["gcc", *C_FLAGS, "-I", str(ROOT / "sw"), "-c", str(source), "-o", str(target)],
                                  stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            if done.returncode != 0:
                raise BenchError(f"gcc failed on {source.name}, see {log}")
            objects.append(target)

        # the model's own Verilator flags
        sources = [ROOT / "model/gaurel_analog_model.sv", TOP, *simulate.controller_sources("gaurel_ctrl")]
        command = ["verilator", "--binary", "--timing", "--assert", "--build-jobs", "1",
                   "--top-module", "gaurel_driver_top", "-Wno-fatal", "-Wno-INITIALDLY", "-Wno-ZERODLY",
                   "-Mdir", str(folder / "obj"), *map(str, sources), *map(str, objects)]
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env={**os.environ, "MAKEFLAGS": "-j1"})
    binary = folder / "obj/Vgaurel_driver_top"
    if done.returncode != 0 or not binary.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"bridge build failed (exit {done.returncode}), see {log}:\n{tail}")
    return binary


# One run

def driver_report(registers):
    """The driver's own report as the top records it; a missing entry means the driver never returned."""
    missing = [name for name in DRIVER_REGISTERS if name not in registers]
    if missing:
        raise simulate.ModelError(f"the driver's report lacks {', '.join(missing)}")
    report = {name.removeprefix("driver_"): registers[name] for name in DRIVER_REGISTERS}
    if report["outcome"] not in OUTCOMES:
        raise simulate.ModelError(f"the driver reported outcome {report['outcome']}, which it does not define")
    report["outcome"] = OUTCOMES[report["outcome"]]
    return report


def run(binary, parameters, case, options, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "parameters.txt"
    results = folder / "results.txt"
    parameter_file.write_text(simulate.parameter_text(parameters, case))
    results.unlink(missing_ok=True)
    command = [str(binary), f"+parameters={parameter_file}", f"+results={results}",
               *[f"+{name}={value}" for name, value in options.items()]]
    log = folder / "model.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-10:])
        raise simulate.ModelError(f"driver run failed (exit {done.returncode}), see {log}:\n{tail}")
    records = simulate.read_results(results)
    result = simulate.summarise(records, case["fref_hz"])
    result["driver"] = driver_report(records["register"])
    return result


# Judging

def last_band(result):
    """The band that the logic drives into the model at the end of the run."""
    bands = [int(value) for name, _, value in result["events"] if name == "band"]
    return bands[-1] if bands else None


def judge(result, expected):
    """What the driver reported against what the case expects; an empty list is a pass."""
    driver = result["driver"]
    found = logic.assertions(result, expected.get("allowed", ()))
    if driver["outcome"] != expected["outcome"]:
        found.append(f"driver reported {driver['outcome']!r}, expected {expected['outcome']!r}")
    if driver["failure_code"] != expected.get("code", 0):
        found.append(f"failure code {driver['failure_code']}, expected {expected.get('code', 0)}")
    if driver["failure_code"] != result["failure_code"]:
        found.append(f"driver decoded code {driver['failure_code']} from STATUS 0x{result['status']:02x}")
    # a band still under search may move after the driver has read it
    if not result["status"] & BUSY and last_band(result) != result["band"]:
        found.append(f"driver read band {result['band']}, the logic drives {last_band(result)}")

    if "calibration_us" in expected and driver["calibration_us"] < expected["calibration_us"]:
        found.append(f"gave up calibration after {driver['calibration_us']} us of {expected['calibration_us']}")
    if "lock_us" in expected and driver["lock_us"] < expected["lock_us"]:
        found.append(f"gave up lock after {driver['lock_us']} us of {expected['lock_us']}")

    if expected["outcome"] == "locked":
        if result["band"] != expected["band"]:
            found.append(f"band {result['band']}, expected {expected['band']}")
        if result["icp"] not in expected["icps"]:
            found.append(f"icp {result['icp']}, expected {sorted(expected['icps'])}")
        if not result["locked"]:
            found.append(f"driver reported lock with STATUS 0x{result['status']:02x}")
        if not driver["lock_at_end"] or result["lost_events"]:
            found.append("lock not held after the driver returned")
    return found


# Cases

def cases(tables):
    """(name, table, model case, driver options, expectation) for every case."""
    out = []
    base = {"duration_s": WATCHDOG_S, "mode": "auto", "ref_duty": 0.5, "autorecal": False, "half_chord": False}

    # bring-up with the driver's default budgets
    for table in TABLES:
        bands = tables["vco"][table]
        for fref in REFERENCES:
            band = logic.expected_band(bands, fref)
            out.append((f"bring_up_{table}_{fref / 1e6:.0f}mhz", table, {**base, "fref_hz": fref},
                        {"hold_us": HOLD_US},
                        {"outcome": "locked", "band": band, "icps": logic.expected_codes(bands, band, fref)}))

    # references that no band reaches
    for table in TABLES:
        for fref, code in OUT_OF_RANGE:
            out.append((f"out_of_range_{table}_{fref / 1e6:.0f}mhz", table, {**base, "fref_hz": fref}, {},
                        {"outcome": "calibration failed", "code": code}))

    # A budget shorter than the start-up waits, search and trim, which take about 42 us at 98 MHz.
    out.append(("timeout_calibration_budget", "nominal", {**base, "fref_hz": 100e6},
                {"calibration_budget_us": SHORT_CALIBRATION_US},
                {"outcome": "calibration timed out", "calibration_us": SHORT_CALIBRATION_US}))

    # Manual codes on the fastest band at 98 MHz leave the loop at the pump's end and never locked, so vtune
    # leaving the pump's range is expected there.
    out.append(("timeout_lock_manual_band_0", "nominal",
                {**base, "fref_hz": 98e6, "mode": "manual", "band": 0, "icp": 8},
                {"lock_budget_us": LOCK_BUDGET_US},
                {"outcome": "lock timed out", "lock_us": LOCK_BUDGET_US, "allowed": ("vtune_out_of_range",)}))
    return out


# Bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def details(result):
    driver = result["driver"]
    lock = "-" if result["lock_time_s"] is None else f"{result['lock_time_s'] * 1e6:.1f} us"
    return (f"{driver['outcome']}, code {driver['failure_code']}, band {result['band']}, icp {result['icp']}, "
            f"gain count {result['gain_count']}, waited {driver['calibration_us']} + {driver['lock_us']} us, "
            f"lock bit {lock} after reset, {driver['requests']} requests")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/driver")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables = logic.load_tables()
    binary = build(folder / "bridge_build")

    outcomes, notes, crashed = {}, {}, []
    for name, table, case, options, expected in cases(tables):
        try:
            result = run(binary, logic.parameters(tables, table), case, options, folder / name)
        except simulate.ModelError as error:
            outcomes[name] = [f"run failed: {error}".splitlines()[0]]
            crashed.append(name)
            continue
        outcomes[name] = judge(result, expected)
        notes[name] = details(result)

    failed = [name for name, why in outcomes.items() if why]
    out_of_range = sum(1 for name, why in outcomes.items() if name.startswith("out_of_range") and not why)
    timeouts = sum(1 for name, why in outcomes.items() if name.startswith("timeout") and not why)
    for name, why in outcomes.items():
        extra = f" ({notes[name]})" if name in notes else ""
        print(f"case {name}: " + ("pass" if not why else "FAIL: " + "; ".join(why)) + extra)
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"cases = {len(outcomes)}")
    print(f"failures = {len(failed)}")
    print(f"out_of_range_reported = {out_of_range}")
    print(f"timeouts_reported = {timeouts}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if crashed:
        print(f"driver bench: {len(crashed)} runs failed: {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, logic.BenchError, simulate.ModelError) as error:
        print(f"driver bench error: {error}", file=sys.stderr)
        sys.exit(1)
