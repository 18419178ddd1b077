#!/usr/bin/env python3
"""Gaurel model bench: the block benches at the corner, then the model with the logic over the reference range."""

import importlib.util
import json
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, Corner, Failure, run_deck, startup  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import loop_response, simulate  # noqa: E402

FREFS = (98e6, 100e6, 102e6)
DURATION = 75e-6
HALF_CHORD = False
SETTLED_CYCLES = 50
GAIN_SPAN = 0.02


def producer(module, name):
    """A block bench's function, failing loudly while it is not written yet."""
    path = ROOT / "benches" / f"{module}.py"
    if not path.is_file():
        raise Failure(f"benches/{module}.py is missing, so {name}() cannot run")
    spec = importlib.util.spec_from_file_location(f"gaurel_{module}", path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    function = getattr(loaded, name, None)
    if not callable(function):
        raise Failure(f"benches/{module}.py has no {name}()")
    return function


# Filter cell

def filter_from_admittance(low, middle):
    """R, C1 and C2 of R in series with C1, beside C2, from the admittance at a low and a middle frequency.

    At the low point the admittance is j w (C1 + C2). At the middle point, with a = w R C1, the branch gives
    G = w C1 a / (1 + a^2) and w (C1 + C2) - B = w C1 a^2 / (1 + a^2), so a is their ratio."""
    (f_low, y_low), (f_middle, y_middle) = low, middle
    total = y_low.imag / (2 * math.pi * f_low)
    w = 2 * math.pi * f_middle
    a = (w * total - y_middle.imag) / y_middle.real
    c1 = y_middle.real * (1 + a * a) / (w * a)
    r = a / (w * c1)
    c2 = total - c1
    if not all(math.isfinite(value) and value > 0 for value in (r, c1, c2)):
        raise Failure(f"the filter's admittance gives R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


def loop_filter(corner):
    """The filter cell's R, C1 and C2 at the corner, from its admittance at 1 kHz and 2 MHz."""
    lines = []
    for name, frequency in (("low", 1e3), ("middle", 2e6)):
        lines += [f"ac lin 1 {frequency:.3e} {frequency:.3e}", f"let {name}_real = real(-i(vprobe))",
                  f"let {name}_imaginary = imag(-i(vprobe))", f"print {name}_real {name}_imaginary"]
    text = f"""* Gaurel loop filter at {corner.name}
{corner.includes()}
vprobe vtune 0 dc 0.8 ac 1
xloop_filter vtune 0 loop_filter
.control
{chr(10).join(lines)}
.endc
.end
"""
    figures = run_deck(corner, "model_filter", text)
    names = ("low_real", "low_imaginary", "middle_real", "middle_imaginary")
    if any(name not in figures for name in names):
        raise Failure("the filter run printed no admittance")
    return filter_from_admittance((1e3, complex(figures["low_real"], figures["low_imaginary"])),
                                  (2e6, complex(figures["middle_real"], figures["middle_imaginary"])))


# Block benches at the corner

def gather(corner):
    tables = producer("vco", "tables")(corner)
    pump = producer("pump", "pump_parameters")(corner)
    divider_delay = producer("blocks", "divider_delay")(corner)
    pfd_reset = producer("blocks", "pfd_reset")(corner)
    _, bias_to_vreg_us, ldo_to_vreg_us = startup(corner)
    r, c1, c2 = loop_filter(corner)
    if "bands" not in tables or "cvtune_f" not in tables:
        raise Failure("benches/vco.py tables() gave no bands or no cvtune_f")
    return {
        "corner": corner.name,
        "fref_hz": corner.fref,
        "vco": {"bands": tables["bands"]},
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "cvtune_f": tables["cvtune_f"]},
        "pfd": {"reset_s": pfd_reset},
        "divider": {"delay_s": divider_delay},
        "startup": {"vreg_s": bias_to_vreg_us * 1e-6, "ldo_s": ldo_to_vreg_us * 1e-6},
        # the replica buffer's levels come from the bias cell's ladder on VBG
        "cal_levels_v": [corner.vbg / 3, 2 * corner.vbg / 3, corner.vbg],
    }


# Loop at the lock point

def interpolate(points, x):
    """Piecewise-linear through sorted (x, y) points, extended along the end segments."""
    if len(points) < 2:
        raise Failure("a table needs two points to interpolate")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            break
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def local_gain(points, vtune):
    """Magnitude of df/dvtune (Hz/V) of a band's table around vtune, over 20 mV."""
    low, high = vtune - GAIN_SPAN / 2, vtune + GAIN_SPAN / 2
    return abs(interpolate(points, high) - interpolate(points, low)) / GAIN_SPAN


def pump_current(pump, code, vtune):
    """Mean of the up and down currents of a code at vtune."""
    up = pump["up_a"][code] * interpolate(list(zip(pump["vtune_v"], pump["up_scale"])), vtune)
    down = pump["down_a"][code] * interpolate(list(zip(pump["vtune_v"], pump["down_scale"])), vtune)
    return (up + down) / 2


def midpoint_references(bands, low=FREFS[0], high=FREFS[-1]):
    """References whose 24 x fref falls midway between two adjacent bands' 0.8 V frequencies."""
    references = []
    for upper, lower in zip(bands, bands[1:]):
        middle = (interpolate(upper, 0.8) + interpolate(lower, 0.8)) / 2 / 24
        if low <= middle <= high:
            references.append(middle)
    return references


def lock_point(parameters, result):
    """Band, code, vtune, local gain, pump current, crossover and margin of a locked run."""
    band, code = result["band"], result["icp"]
    settled = result["vtune_v"][-SETTLED_CYCLES:]
    vtune = sum(settled) / len(settled)
    gain = local_gain(parameters["vco"]["bands"][band], vtune)
    icp = pump_current(parameters["pump"], code, vtune)
    capacitance = parameters["filter"]["c2_f"] + parameters["filter"]["cvtune_f"]
    # the divider's and the PFD's delays are both counted as loop delay, which costs at most a degree
    delay = parameters["divider"]["delay_s"] + parameters["pfd"]["reset_s"]
    crossover, margin = loop_response.phase_margin(icp, gain, parameters["filter"]["r_ohm"],
                                                   parameters["filter"]["c1_f"], capacitance, delay=delay)
    return {"band": band, "icp": code, "vtune_v": vtune, "gain_hz_per_v": gain, "icp_a": icp,
            "crossover_hz": crossover, "margin_deg": margin}


def problems(result):
    found = []
    if not result["locked"]:
        found.append("no lock")
    if result["failed"]:
        found.append(f"calibration failed with code {result['failure_code']}")
    if result["coldstart_s"] is None:
        found.append("never held within 100 ppm")
    found += [f"assertion {a['name']} at {a['time_s'] * 1e6:.3f} us" for a in result["assertions"]]
    return found


def evaluate(parameters, binary, folder, references):
    """Run every reference from reset; return one record a reference."""
    records = []
    for number, fref in enumerate(references):
        case = {"fref_hz": fref, "ref_duty": 0.5, "mode": "auto", "autorecal": False, "half_chord": HALF_CHORD,
                "duration_s": DURATION}
        result = simulate.run(parameters, case, Path(folder) / f"case_{number:02d}", binary)
        record = {"fref_hz": fref, "problems": problems(result), "coldstart_s": result["coldstart_s"],
                  "gain_count": result["gain_count"], "band": result["band"], "icp": result["icp"]}
        if result["locked"] and not result["failed"]:
            record |= lock_point(parameters, result)
        records.append(record)
    return records


def summary(records):
    """Worst figures over the records; None where a record could not give one."""
    locked = [record for record in records if "crossover_hz" in record]
    complete = len(locked) == len(records) and all(not record["problems"] for record in records)
    return {
        "bw_min_mhz": min(record["crossover_hz"] for record in locked) / 1e6 if locked else None,
        "bw_max_mhz": max(record["crossover_hz"] for record in locked) / 1e6 if locked else None,
        "pm_min_deg": min(record["margin_deg"] for record in locked) if locked else None,
        "coldstart_us": (max(record["coldstart_s"] for record in records) * 1e6
                         if records and all(record["coldstart_s"] is not None for record in records) else None),
        "complete": complete,
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = Corner()
    parameters = gather(corner)
    blocks_cpu = cpu_seconds()
    (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    binary = simulate.build(corner.folder / "model_build")
    references = [*FREFS, *midpoint_references(parameters["vco"]["bands"])]
    records = evaluate(parameters, binary, corner.folder / "model_runs", references)

    print("fref_mhz band icp gain_count vtune_v gain_mhz_per_v icp_ua crossover_mhz margin_deg coldstart_us")
    for record in records:
        fields = [f"{record['fref_hz'] / 1e6:.4f}", str(record["band"]), str(record["icp"]), str(record["gain_count"])]
        if "crossover_hz" in record:
            fields += [f"{record['vtune_v']:.4f}", f"{record['gain_hz_per_v'] / 1e6:.3f}",
                       f"{record['icp_a'] * 1e6:.2f}", f"{record['crossover_hz'] / 1e6:.4f}",
                       f"{record['margin_deg']:.2f}"]
        else:
            fields += ["-"] * 5
        fields.append(f"{record['coldstart_s'] * 1e6:.3f}" if record["coldstart_s"] is not None else "-")
        print("  ".join(fields) + ("  " + "; ".join(record["problems"]) if record["problems"] else ""))

    figures = summary(records)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "coldstart_us"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.4f}")

    spur_dbc = None
    locked = [record for record in records if "gain_hz_per_v" in record]
    if locked:
        worst = max(locked, key=lambda record: record["gain_hz_per_v"])
        spur_dbc = producer("spur", "spur")(corner, worst["gain_hz_per_v"], worst["vtune_v"], icp=worst["icp"])
        print(f"spur_dbc = {spur_dbc:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")

    if not figures["complete"] or spur_dbc is None:
        print("model bench: some references did not lock cleanly, so their figures are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Failure, simulate.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
