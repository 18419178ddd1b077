"""Build and run the Gaurel real-number model with the logic."""

import math
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = Path(__file__).resolve().parent
MODEL_SOURCES = [MODEL / "gaurel_analog_model.sv", MODEL / "gaurel_model.sv"]
CONTROLLERS = ("gaurel_ctrl", "manual_driver")
BANDS = 16
CODES = 16
PPM = 1e-6


class ModelError(Exception):
    pass


def controller_sources(controller):
    if controller == "gaurel_ctrl":
        sources = sorted((ROOT / "rtl").glob("*.sv"))
        if not any(path.stem == "gaurel_ctrl" for path in sources):
            raise ModelError(f"rtl/gaurel_ctrl.sv is missing under {ROOT}")
        return sources
    if controller == "manual_driver":
        return [MODEL / "manual_driver.sv"]
    raise ModelError(f"unknown controller {controller!r}")


def build(folder, controller="gaurel_ctrl"):
    """Compile the model around the logic with Verilator; return the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    sources = [*MODEL_SOURCES, *controller_sources(controller)]
    # The model drives the logic's clocks and inputs with non-blocking assignments from its event loop, on
    # purpose, so INITIALDLY is off; the loop's delays are computed, hence ZERODLY.
    command = ["verilator", "--binary", "--timing", "--assert", "--build-jobs", "1", "--top-module", "gaurel_model",
               "-Wno-fatal", "-Wno-INITIALDLY", "-Wno-ZERODLY", f"-DGAUREL_CONTROLLER={controller}",
               "-Mdir", str(objects),
               *[str(path) for path in sources]]
    log = folder / "build.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env={**os.environ, "MAKEFLAGS": "-j1"})
    binary = objects / "Vgaurel_model"
    if done.returncode != 0 or not binary.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise ModelError(f"model build failed (exit {done.returncode}), see {log}:\n{tail}")
    return binary


# Parameter file

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def field(table, path):
    node = table
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter {path} is missing")
        node = node[key]
    return node


def numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name} is not a list")
    if length is not None and len(values) != length:
        raise ModelError(f"{name} has {len(values)} values, not {length}")
    return [number(value, name) for value in values]


def band_lines(key, bands):
    if not isinstance(bands, (list, tuple)) or len(bands) != BANDS:
        raise ModelError(f"{key}: need {BANDS} band tables")
    lines = []
    for index, points in enumerate(bands):
        if not isinstance(points, (list, tuple)) or not points:
            raise ModelError(f"{key}: band {index} has no points")
        flat = []
        for point in points:
            vtune, frequency = numbers(point, f"{key} band {index}", 2)
            flat += [vtune, frequency]
        vtunes = flat[0::2]
        if any(b <= a for a, b in zip(vtunes, vtunes[1:])):
            raise ModelError(f"{key}: band {index} is not sorted by vtune")
        lines.append((key, [index, *flat]))
    return lines


def charge_lines(pump):
    """The pump's charge tables, one a code, and where the pump stops, where the pump parameters carry them."""
    lines = []
    if "stop_v" in pump:
        low, high = numbers(pump["stop_v"], "pump.stop_v", 2)
        if not low < high:
            raise ModelError(f"pump.stop_v must rise, not {pump['stop_v']}")
        lines.append(("pump_stop_v", [low, high]))
    tables = pump.get("charge", [])
    if not isinstance(tables, (list, tuple)):
        raise ModelError("pump.charge is not a list of tables")
    codes = set()
    for table in tables:
        code = number(field(table, "code"), "pump.charge.code")
        if code != int(code) or not 0 <= code < CODES or code in codes:
            raise ModelError(f"pump.charge.code {code} is not a pump code, or is given twice")
        codes.add(code)
        vtunes = numbers(field(table, "vtune_v"), "pump.charge.vtune_v")
        rows = field(table, "rows")
        if not isinstance(rows, (list, tuple)) or len(rows) != len(vtunes) or len(vtunes) < 2:
            raise ModelError(f"the charge table at code {code:.0f} needs one row a starting vtune, and two rows")
        if any(b <= a for a, b in zip(vtunes, vtunes[1:])):
            raise ModelError(f"the charge rows at code {code:.0f} are not sorted by vtune")
        lines.append(("charge_code", [code]))
        for vtune, row in zip(vtunes, rows):
            if not isinstance(row, (list, tuple)) or len(row) < 2:
                raise ModelError(f"pump.charge row at {vtune} V needs two points")
            flat = [value for point in row for value in numbers(point, f"pump.charge row at {vtune} V", 2)]
            widths = flat[0::2]
            if any(b <= a for a, b in zip(widths, widths[1:])):
                raise ModelError(f"pump.charge row at {vtune} V is not sorted by width")
            lines.append(("charge_row", [vtune, *flat]))
    return lines


def parameter_text(parameters, case):
    """The model's parameter file: a title line, then one 'key count values' line each, then 'end 0'."""
    fref = case.get("fref_hz", parameters.get("fref_hz"))
    pump = field(parameters, "pump")
    scale_points = numbers(field(pump, "vtune_v"), "pump.vtune_v")
    up_scale = numbers(field(pump, "up_scale"), "pump.up_scale", len(scale_points))
    down_scale = numbers(field(pump, "down_scale"), "pump.down_scale", len(scale_points))
    lines = [
        ("fref_hz", [number(fref, "fref_hz")]),
        ("ref_duty", [number(case.get("ref_duty", 0.5), "ref_duty")]),
        ("fcnt_offset_s", [number(case.get("fcnt_offset_s", 0.0), "fcnt_offset_s")]),
        ("duration_s", [number(field(case, "duration_s"), "duration_s")]),
        ("r_ohm", [number(field(parameters, "filter.r_ohm"), "filter.r_ohm")]),
        ("c1_f", [number(field(parameters, "filter.c1_f"), "filter.c1_f")]),
        ("c2_f", [number(field(parameters, "filter.c2_f"), "filter.c2_f")]),
        ("cvtune_f", [number(field(parameters, "filter.cvtune_f"), "filter.cvtune_f")]),
        ("varactor_r_ohm", [number(parameters["filter"].get("varactor_r_ohm", 0.0), "filter.varactor_r_ohm")]),
        ("pump_c_f", [number(parameters["filter"].get("pump_c_f", 0.0), "filter.pump_c_f")]),
        ("reset_s", [number(field(parameters, "pfd.reset_s"), "pfd.reset_s")]),
        ("divider_delay_s", [number(field(parameters, "divider.delay_s"), "divider.delay_s")]),
        ("vreg_s", [number(field(parameters, "startup.vreg_s"), "startup.vreg_s")]),
        ("cal_levels_v", numbers(field(parameters, "cal_levels_v"), "cal_levels_v", 3)),
        ("up_a", numbers(field(pump, "up_a"), "pump.up_a", CODES)),
        ("down_a", numbers(field(pump, "down_a"), "pump.down_a", CODES)),
        ("pump_scale", [value for triple in zip(scale_points, up_scale, down_scale) for value in triple]),
    ]
    lines += charge_lines(pump)
    if "ldo_s" in parameters["startup"]:
        lines.append(("ldo_s", [number(parameters["startup"]["ldo_s"], "startup.ldo_s")]))
    lines += band_lines("vco_band", field(parameters, "vco.bands"))

    mode = case.get("mode", "auto")
    if mode not in ("auto", "manual"):
        raise ModelError(f"case mode {mode!r} is neither auto nor manual")
    lines.append(("manual", [1.0 if mode == "manual" else 0.0]))
    if mode == "manual":
        lines.append(("band", [number(field(case, "band"), "band")]))
        lines.append(("icp", [number(field(case, "icp"), "icp")]))
        if "phase_error_s" in case:
            lines.append(("phase_error_s", [number(case["phase_error_s"], "phase_error_s")]))
    if "vtune0_v" in case:
        lines.append(("vtune0_v", [number(case["vtune0_v"], "vtune0_v")]))
    lines.append(("autorecal", [1.0 if case.get("autorecal") else 0.0]))
    lines.append(("half_chord", [1.0 if case.get("half_chord") else 0.0]))
    if case.get("swap"):
        swap = case["swap"]
        lines.append(("swap_time_s", [number(field(swap, "time_s"), "swap.time_s")]))
        lines.append(("swap_ramp_s", [number(swap.get("ramp_s", 0.0), "swap.ramp_s")]))
        lines += band_lines("swap_band", field(swap, "vco.bands"))

    text = ["gaurel_model_parameters 1"]
    for key, values in lines:
        text.append(f"{key} {len(values)} " + " ".join(f"{value:.12g}" for value in values))
    text.append("end 0")
    return "\n".join(text) + "\n"


# Results

def read_results(path):
    records = {"cycle": [], "phase": [], "event": [], "assert": [], "register": {}, "done": None}
    if not path.is_file():
        raise ModelError(f"the model wrote no results ({path})")
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "cycle" and len(words) == 5:
                records["cycle"].append(tuple(float(word) for word in words[1:]))
            elif words[0] == "phase" and len(words) == 3:
                records["phase"].append((float(words[1]), float(words[2])))
            elif words[0] in ("event", "assert") and len(words) == 4:
                records[words[0]].append((words[1], float(words[2]), float(words[3])))
            elif words[0] == "register" and len(words) == 3:
                records["register"][words[1]] = int(words[2])
            elif words[0] == "done" and len(words) == 3:
                records["done"] = (float(words[1]), int(words[2]))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number_}: unreadable line {line!r}") from None
    if records["done"] is None:
        raise ModelError(f"{path} ends before its done line")
    return records


def coldstart(times, frequencies, target, start, hold):
    """Time from start after which every cycle's frequency stays within 100 ppm of target; None if never held."""
    if not times:
        return None
    settled = None
    for time, frequency in zip(times, frequencies):
        if abs(frequency - target) > 100 * PPM * target:
            settled = None
        elif settled is None:
            settled = time
    if settled is None or times[-1] - settled < hold:
        return None
    return settled - start


def summarise(records, fref):
    events = records["event"]
    release = next((time for name, time, _ in events if name == "reset_release"), None)
    if release is None:
        raise ModelError("the model never released reset")
    locks = [(time, int(value)) for name, time, value in events if name == "lock"]
    rises = [time for time, value in locks if value == 1]
    falls = [time for time, value in locks if value == 0]
    registers = records["register"]
    for name in ("status", "band", "icp", "gain", "count"):
        if name not in registers:
            raise ModelError(f"the model did not report register {name}")
    status = registers["status"]
    cycles = records["cycle"]
    times = [cycle[0] for cycle in cycles]
    frequencies = [cycle[3] for cycle in cycles]
    hold = min(2e-6, 0.1 * (times[-1] - release)) if times else 0.0
    cold = coldstart(times, frequencies, 24 * fref, release, hold)
    return {
        "status": status,
        "locked": bool(status & 1),
        "lost": bool(status & 2),
        "done": bool(status & 4),
        "failed": bool(status & 8),
        "failure_code": (status >> 4) & 7,
        "band": registers["band"],
        "icp": registers["icp"],
        "gain_count": registers["gain"],
        "count": registers["count"],
        "reset_release_s": release,
        "lock_time_s": rises[0] - release if rises else None,
        "coldstart_s": cold,
        "lock_events": locks,
        "lost_events": falls,
        "regained_events": rises[1:],
        "events": events,
        "assertions": [{"name": name, "time_s": time, "value": value} for name, time, value in records["assert"]],
        "phase_time_s": [time for time, _ in records["phase"]],
        "phase_error_s": [error for _, error in records["phase"]],
        "cycle_time_s": times,
        "vtune_v": [cycle[1] for cycle in cycles],
        "frequency_hz": frequencies,
        "vtune_final_v": cycles[-1][1] if cycles else None,
        "end_s": records["done"][0],
    }


def run(parameters, case, folder, binary=None, controller="gaurel_ctrl"):
    """Run one case; return the registers, events, assertions and per-cycle trajectories.

    A manual case lasts duration_s from the loop closing (after the logic's start-up waits), an automatic case
    from time zero. A band given by one point runs at that frequency whatever vtune is."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if binary is None:
        binary = build(folder / "build", controller)
    parameter_file = folder / "parameters.txt"
    results = folder / "results.txt"
    parameter_file.write_text(parameter_text(parameters, case))
    results.unlink(missing_ok=True)
    log = folder / "model.log"
    with open(log, "w") as stream:
        done = subprocess.run([str(binary), f"+parameters={parameter_file}", f"+results={results}"], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-10:])
        raise ModelError(f"model run failed (exit {done.returncode}), see {log}:\n{tail}")
    return summarise(read_results(results), float(case.get("fref_hz", parameters.get("fref_hz"))))
