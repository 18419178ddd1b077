#!/usr/bin/env python3
"""Gaurel model bench: the block benches at the corner, then the model with the logic over the reference range."""

import importlib.util
import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, Corner, Failure, run_deck, startup, yield_to_loop  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import loop_response, simulate  # noqa: E402

FREFS = (98e6, 100e6, 102e6)
DURATION = 75e-6
HALF_CHORD = False
SETTLED_CYCLES = 50
GAIN_SPAN = 0.02
# the charge table's slope is read across the reset pulse, over widths of +/- this
CHARGE_SPAN = 20e-12
PASSES = 5
# The pump fault reruns this bench at every corner on a share of the cores, after every other bench, so its
# oscillator runs go four at a time
SESSIONS = 4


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

def cal_levels(corner):
    """The replica buffer's three levels, which come from the bias cell's ladder on VBG."""
    return [corner.vbg / 3, 2 * corner.vbg / 3, corner.vbg]


class Oscillator:
    """The vco bench's oscillator at the corner, at its own step and length, counting its runs."""

    def __init__(self, corner):
        self.corner = corner
        self.run_split = producer("vco", "run_split")
        self.runs = 0
        self.rounds = 0

    def __call__(self, points):
        self.rounds += 1
        found = self.run_split(self.corner, points, False, f"model_oscillator_{self.rounds:02d}", SESSIONS)
        if len(found) != len(points):
            raise Failure(f"{len(points)} oscillator points gave {len(found)} frequencies")
        self.runs += len(points)
        return [run["frequency"] for run in found]


class Stages:
    """CPU seconds of each step, the script and its simulators together."""

    def __init__(self):
        self.last = cpu_seconds()
        self.seconds = {}

    def mark(self, name):
        now = cpu_seconds()
        self.seconds[name] = self.seconds.get(name, 0.0) + now - self.last
        self.last = now


def table_lists(tables):
    """{band: {vtune: Hz}} as the model's sorted [vtune, Hz] lists, band 0 first."""
    return [[[v, tables[band][v]] for v in sorted(tables[band])] for band in range(simulate.BANDS)]


def timing_blocks(corner):
    """Divider delay, PFD reset, bias and LDO start-up (with the final vreg) and the filter at the corner."""
    vreg_v, bias_to_vreg_us, ldo_to_vreg_us = startup(corner)
    return {
        "divider_delay": producer("blocks", "divider_delay")(corner),
        "pfd_reset": producer("blocks", "pfd_reset")(corner),
        "startup_us": (bias_to_vreg_us, ldo_to_vreg_us),
        "vreg_v": vreg_v,
        "filter": loop_filter(corner),
    }


def block_parameters(pool, corner):
    """The timing blocks, the pump and the model's binary, each as a job of the pool, in that order."""
    return {"timing": pool.submit(timing_blocks, corner),
            "pump": pool.submit(producer("pump", "pump_parameters"), corner),
            "binary": pool.submit(simulate.build, corner.folder / "model_build")}


def gather(corner, tables, lockable, pump, blocks):
    loads = producer("vco", "vtune_ac")(corner, lockable[len(lockable) // 2], levels=(0.8,))
    r, c1, c2 = blocks["filter"]
    bias_to_vreg_us, ldo_to_vreg_us = blocks["startup_us"]
    return {
        "corner": corner.name,
        "fref_hz": corner.fref,
        "vco": {"bands": table_lists(tables)},
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "cvtune_f": loads[0.8][0]},
        "pfd": {"reset_s": blocks["pfd_reset"]},
        "divider": {"delay_s": blocks["divider_delay"]},
        "startup": {"vreg_s": bias_to_vreg_us * 1e-6, "ldo_s": ldo_to_vreg_us * 1e-6},
        "cal_levels_v": cal_levels(corner),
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
    """The pump's gain (A) of a code at vtune: the slope of its charge table across the reset pulse where the
    parameters carry a table, else the mean of the up and down currents held at vtune.

    The table's row is interpolated in starting vtune as the model does, and beyond its end rows the end row
    follows the held currents' drift. Another code than the table's scales the gain by the held current at 0.8 V,
    since the model gives it the table's charge at the width that holds the same charge."""
    def drift(v):
        return (interpolate(list(zip(pump["vtune_v"], pump["up_scale"])), v)
                + interpolate(list(zip(pump["vtune_v"], pump["down_scale"])), v)) / 2

    def held(number):
        return (pump["up_a"][number] + pump["down_a"][number]) / 2

    if "charge" not in pump:
        up = pump["up_a"][code] * interpolate(list(zip(pump["vtune_v"], pump["up_scale"])), vtune)
        down = pump["down_a"][code] * interpolate(list(zip(pump["vtune_v"], pump["down_scale"])), vtune)
        return (up + down) / 2
    table = pump["charge"]
    vtunes = table["vtune_v"]
    slopes = [(interpolate(row, -CHARGE_SPAN) - interpolate(row, CHARGE_SPAN)) / (2 * CHARGE_SPAN)
              for row in table["rows"]]
    if vtune <= vtunes[0] or vtune >= vtunes[-1]:
        end = 0 if vtune <= vtunes[0] else -1
        gain = slopes[end] * drift(vtune) / drift(vtunes[end])
    else:
        gain = interpolate(list(zip(vtunes, slopes)), vtune)
    if not gain > 0:
        raise Failure(f"the pump's charge table gives no gain at {vtune:.3f} V")
    return gain * held(code) / held(table["code"])


def midpoint_references(middle, low=FREFS[0], high=FREFS[-1]):
    """References whose 24 x fref falls midway between two adjacent bands' 0.8 V frequencies, from {band: Hz}."""
    references = []
    for band in sorted(middle):
        if band + 1 in middle:
            reference = (middle[band] + middle[band + 1]) / 2 / 24
            if low <= reference <= high:
                references.append(reference)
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


def readings_beyond(bands, result):
    """(band, vtune) at every reference edge, once vreg is up, where the run read a band beyond its measured
    points."""
    changes = [(time, int(value)) for name, time, value in result["events"] if name == "band"]
    start = next((time for name, time, _ in result["events"] if name == "vreg_valid"), None)
    if start is None or not result["cycle_time_s"]:
        raise Failure("the run has no cycles after vreg came up, so where it read its bands is unknown")
    found, band, number = [], 0, 0
    for time, vtune in zip(result["cycle_time_s"], result["vtune_v"]):
        while number < len(changes) and changes[number][0] <= time:
            band = changes[number][1]
            number += 1
        if time >= start and not bands[band][0][0] <= vtune <= bands[band][-1][0]:
            found.append((band, vtune))
    return found


def table_reach(bands, readings):
    """The farthest of the readings from its band's measured points, as (volts, band, vtune)."""
    worst = (0.0, None, None)
    for band, vtune in readings:
        distance = max(bands[band][0][0] - vtune, vtune - bands[band][-1][0])
        if distance > worst[0]:
            worst = (distance, band, vtune)
    return worst


def evaluate(parameters, binary, folder, references):
    """Run every reference from reset; return one record a reference."""
    records = []
    for number, fref in enumerate(references):
        case = {"fref_hz": fref, "ref_duty": 0.5, "mode": "auto", "autorecal": False, "half_chord": HALF_CHORD,
                "duration_s": DURATION}
        result = simulate.run(parameters, case, Path(folder) / f"case_{number:02d}", binary)
        record = {"fref_hz": fref, "problems": problems(result), "coldstart_s": result["coldstart_s"],
                  "gain_count": result["gain_count"], "band": result["band"], "icp": result["icp"],
                  "beyond": readings_beyond(parameters["vco"]["bands"], result)}
        record["reach"] = table_reach(parameters["vco"]["bands"], record["beyond"])
        if result["locked"] and not result["failed"]:
            record |= lock_point(parameters, result)
        records.append(record)
    return records


def missing_points(records, tables, levels, points_around):
    """(band, vtune) points that the runs read and the tables lack, on the vco bench's grid: around the final
    band's calibration levels where they were not measured themselves, around each lock point, and around any
    reading beyond a band's points. Beyond the grid's ends these are its end segment, so a run extrapolates along
    the same slope as on the full table."""
    wanted = set()
    for record in records:
        band = record["band"]
        for level in levels:
            if level not in tables[band]:
                wanted |= {(band, v) for v in points_around(level, 0.0)}
        if "vtune_v" in record:
            wanted |= {(band, v) for v in points_around(record["vtune_v"], GAIN_SPAN / 2)}
        for other, vtune in record["beyond"]:
            wanted |= {(other, v) for v in points_around(vtune, 0.0)}
    return sorted((band, v) for band, v in wanted if v not in tables[band])


def settle(parameters, tables, binary, folder, references, oscillator, levels, stages):
    """Run the references until a pass reads nothing that the tables lack; return that pass's records and the
    number of passes.

    The tables start with what band search and lockability need. The runs then show where they calibrate and
    lock, and we measure the vco bench's grid points around the chosen band's trim levels and around each lock
    point (over the local gain's 20 mV), so that every lock point reads the same segments as the vco bench's full
    table, and the grid's end segment wherever a run goes beyond a band's points. Each pass can move a lock point
    a little, so we go on until a pass needs nothing new."""
    points_around = producer("vco", "points_around")
    for number in range(PASSES):
        parameters["vco"]["bands"] = table_lists(tables)
        records = evaluate(parameters, binary, Path(folder) / f"pass_{number}", references)
        stages.mark("model")
        missing = missing_points(records, tables, levels, points_around)
        if not missing:
            return records, number + 1
        for (band, v), frequency in zip(missing, oscillator(missing)):
            tables[band][v] = frequency
        stages.mark("oscillator")
    raise Failure(f"after {PASSES} passes the runs still read points not measured: {missing}")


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
    yield_to_loop()
    stages = Stages()
    oscillator = Oscillator(corner)
    levels = [round(level, 4) for level in cal_levels(corner)]

    # The block runs and the model's build need no band table, so they go beside the oscillator runs, which
    # hold the bench's wall time.
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = block_parameters(pool, corner)

        # every band at the search's level, then 0.4, 0.8 and 1.2 V on the bands around the output range
        search = oscillator([(band, levels[1]) for band in range(simulate.BANDS)])
        tables = {band: {levels[1]: frequency} for band, frequency in enumerate(search)}
        lockable = producer("vco", "lockable_bands")(tables, oscillator)
        parameters = gather(corner, tables, lockable, jobs["pump"].result(), jobs["timing"].result())
        binary = jobs["binary"].result()
    stages.mark("blocks")

    # bands without a 0.8 V point lie beyond a band that cannot lock, so their midpoints are out of range
    middle = {band: table[0.8] for band, table in tables.items() if 0.8 in table}
    references = [*FREFS, *midpoint_references(middle)]
    records, passes = settle(parameters, tables, binary, corner.folder / "model_runs", references, oscillator,
                             levels, stages)
    (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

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
    for record in records:
        distance, band, vtune = record["reach"]
        if distance > 0:
            print(f"at {record['fref_hz'] / 1e6:.4f} MHz the model read band {band} at {vtune:.4f} V, "
                  f"{distance * 1e3:.1f} mV beyond its measured points")
    print(f"table_reach_mv = {max(record['reach'][0] for record in records) * 1e3:.2f}")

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
    stages.mark("spur")

    print(f"oscillator_runs = {oscillator.runs}")
    print(f"model_passes = {passes}")
    for name, seconds in stages.seconds.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")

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
