#!/usr/bin/env python3
"""Gaurel model bench: the block benches at the corner, then the model with the logic over the reference range."""

import functools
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
SWEEP_STEP = 50e3
DURATION = 75e-6
HALF_CHORD = False
SETTLED_CYCLES = 50
GAIN_SPAN = 0.02
# the charge table's slope is read across the reset pulse, over widths of +/- this
CHARGE_SPAN = 20e-12
PASSES = 5
# Reference steps of 2% either way once locked, which must take the lock point out of the pump's range
JUMP = 0.02
JUMP_AT = 75e-6
JUMP_DURATION = 100e-6
# The one step case listed as a miss in signoff/pending (model_range): at ss_hot the step down relocks inside the
# measured pump's range, so lost is not set
LISTED_STEP_MISSES = {("ss_hot", "step_down")}
# Charge table widths. The pump bench's reach of +/-1 ns is kept, but not its 0.25 and 0.5 ns points: on the three
# corners' tables their loss moved the worst cold start by 0.01 us and no other figure.
CHARGE_WIDTHS = (0.0, 0.02e-9, -0.02e-9, 0.1e-9, -0.1e-9, 1e-9, -1e-9)
# The pump stops this far from each rail, and the model clamps vtune there
PUMP_HEADROOM = 0.1
EXTENSION_STEP = 0.1
# The pump fault reruns this bench at every corner after every other bench, so its oscillator and model runs go
# four at a time
SESSIONS = 4


def step_name(record):
    """The name of a reference step case as the bench prints it."""
    return f"step_{'up' if record['jump'] > 0 else 'down'}"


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
    """CPU seconds of each step, the script and its simulators together, and the model runs made."""

    def __init__(self):
        self.last = cpu_seconds()
        self.seconds = {}
        self.runs = 0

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
    reset, delay = producer("blocks", "pfd_timing")(corner)
    return {
        "divider_delay": producer("blocks", "divider_delay")(corner),
        "pfd_reset": reset,
        "pfd_delay": delay,
        "startup_us": (bias_to_vreg_us, ldo_to_vreg_us),
        "vreg_v": vreg_v,
        "filter": loop_filter(corner),
    }


def block_parameters(pool, corner):
    """The timing blocks, the pump and the model's binary, each as a job of the pool, in that order. The pump
    comes without charge tables, which are measured at the codes that the logic picks once those are known."""
    return {"timing": pool.submit(timing_blocks, corner),
            "pump": pool.submit(functools.partial(producer("pump", "pump_parameters"), corner, codes=())),
            "binary": pool.submit(simulate.build, corner.folder / "model_build")}


def add_charge_tables(corner, pump, codes, widths=None):
    """The pump with charge tables added at those of codes that it lacks, at the pump bench's widths unless told;
    the codes measured."""
    known = {table["code"] for table in pump.get("charge", [])}
    wanted = sorted(set(codes) - known)
    if not wanted:
        return pump, []
    measure = producer("pump", "charge_tables")
    if widths is None:
        tables = measure(corner, pump["charge_setup"], wanted, SESSIONS)
    else:
        tables = measure(corner, pump["charge_setup"], wanted, SESSIONS, widths=widths)
    return producer("pump", "add_tables")(pump, tables), wanted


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
        "pfd": {"reset_s": blocks["pfd_reset"], "delay_s": blocks["pfd_delay"]},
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


def held_drift(pump, v):
    """Mean of the held up and down currents at v over their values at 0.8 V."""
    return (interpolate(list(zip(pump["vtune_v"], pump["up_scale"])), v)
            + interpolate(list(zip(pump["vtune_v"], pump["down_scale"])), v)) / 2


def held_current(pump, code, vtune):
    """Mean of the up and down currents of a code held at vtune."""
    up = pump["up_a"][code] * interpolate(list(zip(pump["vtune_v"], pump["up_scale"])), vtune)
    down = pump["down_a"][code] * interpolate(list(zip(pump["vtune_v"], pump["down_scale"])), vtune)
    return (up + down) / 2


def table_for(pump, code):
    """The charge table at code and the factor on its widths, as the model reads it: the code's own table, or
    else the table of the nearest code whose widths are scaled by the held currents at 0.8 V, so that it gives
    the same held-output charge."""
    tables = pump.get("charge", [])
    if not tables:
        return None, 1.0
    own = [table for table in tables if table["code"] == code]
    if own:
        return own[0], 1.0
    nearest = min(tables, key=lambda table: (abs(table["code"] - code), table["code"]))
    held = [(pump["up_a"][number] + pump["down_a"][number]) / 2 for number in (code, nearest["code"])]
    return nearest, held[0] / held[1]


def row_at(table, vtune, read):
    """read(row) interpolated in starting vtune between the table's rows; None beyond the end rows."""
    vtunes = table["vtune_v"]
    if not vtunes[0] <= vtune <= vtunes[-1]:
        return None
    return interpolate(list(zip(vtunes, [read(row) for row in table["rows"]])), vtune)


def pump_current(pump, code, vtune):
    """The pump's gain (A) of a code at vtune: the slope of its charge table across the reset pulse where the
    parameters carry a table, else the mean of the up and down currents held at vtune.

    The table's row is interpolated in starting vtune as the model does, and beyond its end rows the end row
    follows the held currents' drift. A code without its own table reads the nearest code's table with its widths
    scaled by the held currents, as the model does, which scales the gain by the same ratio."""
    table, scale = table_for(pump, code)
    if table is None:
        return held_current(pump, code, vtune)

    def slope(row):
        return (interpolate(row, -CHARGE_SPAN) - interpolate(row, CHARGE_SPAN)) / (2 * CHARGE_SPAN)

    gain = row_at(table, vtune, slope)
    if gain is None:
        end = 0 if vtune < table["vtune_v"][0] else -1
        gain = slope(table["rows"][end]) * held_drift(pump, vtune) / held_drift(pump, table["vtune_v"][end])
    if not gain > 0:
        raise Failure(f"the pump's charge table gives no gain at {vtune:.3f} V")
    return gain * scale


def detector_offset(pump, code, vtune):
    """The pump and detector's net charge with REF and fdiv aligned at the pins, over the held current, at a code
    and starting vtune (s). Only a code's own table and a vtune between its rows will do."""
    table = next((table for table in pump.get("charge", []) if table["code"] == code), None)
    if table is None:
        raise Failure(f"no charge table at code {code}")
    charge = row_at(table, vtune, lambda row: interpolate(row, 0.0))
    if charge is None:
        raise Failure(f"{vtune:.3f} V lies beyond the charge table's rows at code {code}")
    return charge / held_current(pump, code, vtune)


def zero_width(row):
    """Width at which a charge row, falling with width, crosses zero."""
    for (w0, q0), (w1, q1) in zip(row, row[1:]):
        if q0 >= 0 >= q1 and q0 > q1:
            return w0 + q0 * (w1 - w0) / (q0 - q1)
    raise Failure("a charge row does not cross zero")


def spur_start(pump, code, vtune):
    """fdiv's offset from REF at their sources where the code's charge table gives zero net charge at vtune, and the
    pump's gain there (A), where the spur run places fdiv first."""
    table = next((table for table in pump.get("charge", []) if table["code"] == code), None)
    if table is None:
        raise Failure(f"no charge table at code {code}")
    width = row_at(table, vtune, zero_width)
    if width is None:
        raise Failure(f"{vtune:.3f} V lies beyond the charge table's rows at code {code}")
    ref_delay, fdiv_delay = pump["charge_setup"]["pin_delays_s"]
    return width + ref_delay - fdiv_delay, pump_current(pump, code, vtune)


def sweep_references(low=FREFS[0], high=FREFS[-1], step=SWEEP_STEP):
    """low to high, both included, in equal steps of at most step."""
    if not (high > low and step > 0):
        raise Failure(f"no sweep from {low} to {high} Hz in steps of {step} Hz")
    count = math.ceil((high - low) / step - 1e-9)
    return [low + (high - low) * number / count for number in range(count + 1)]


def midpoint_references(middle, low=FREFS[0], high=FREFS[-1]):
    """References whose 24 x fref falls midway between two adjacent bands' frequencies at the search level, from
    {band: Hz}."""
    references = []
    for band in sorted(middle):
        if band + 1 in middle:
            reference = (middle[band] + middle[band + 1]) / 2 / 24
            if low <= reference <= high:
                references.append(reference)
    return references


def settled_offset(result, cycles=SETTLED_CYCLES):
    """Mean reference-to-feedback offset (s) over a run's last comparisons."""
    errors = result["phase_error_s"][-cycles:]
    if len(errors) < cycles or not all(math.isfinite(error) for error in errors):
        raise Failure(f"the run ends with {len(errors)} finite phase errors, not the {cycles} that settle needs")
    return sum(errors) / len(errors)


def lock_point(parameters, result):
    """Band, code, vtune, local gain, pump current, crossover, margin and settled offset of a locked run."""
    band, code = result["band"], result["icp"]
    settled = result["vtune_v"][-SETTLED_CYCLES:]
    vtune = sum(settled) / len(settled)
    gain = local_gain(parameters["vco"]["bands"][band], vtune)
    icp = pump_current(parameters["pump"], code, vtune)
    capacitance = parameters["filter"]["c2_f"] + parameters["filter"]["cvtune_f"]
    # The divider's delay, the PFD's from its pins to the pump and its reset pulse all count as loop delay, which
    # costs about a degree. The reset pulse stands for where the correction's charge lands inside the pulse.
    delay = parameters["divider"]["delay_s"] + parameters["pfd"]["delay_s"] + parameters["pfd"]["reset_s"]
    crossover, margin = loop_response.phase_margin(icp, gain, parameters["filter"]["r_ohm"],
                                                   parameters["filter"]["c1_f"], capacitance, delay=delay)
    return {"band": band, "icp": code, "vtune_v": vtune, "gain_hz_per_v": gain, "icp_a": icp,
            "crossover_hz": crossover, "margin_deg": margin, "offset_s": settled_offset(result)}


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


def band_samples(result):
    """(band, vtune) at every reference edge once vreg is up."""
    changes = [(time, int(value)) for name, time, value in result["events"] if name == "band"]
    start = next((time for name, time, _ in result["events"] if name == "vreg_valid"), None)
    if start is None or not result["cycle_time_s"]:
        raise Failure("the run has no cycles after vreg came up, so where it read its bands is unknown")
    found, band, number = [], 0, 0
    for time, vtune in zip(result["cycle_time_s"], result["vtune_v"]):
        while number < len(changes) and changes[number][0] <= time:
            band = changes[number][1]
            number += 1
        if time >= start:
            found.append((band, vtune))
    return found


def readings_beyond(bands, result):
    """(band, vtune) at every reference edge, once vreg is up, where the run read a band beyond its measured
    points."""
    return [(band, vtune) for band, vtune in band_samples(result)
            if not bands[band][0][0] <= vtune <= bands[band][-1][0]]


def bands_read(result, level):
    """Bands that the run read anywhere but at the search level, where vtune is held on a measured point."""
    return {band for band, vtune in band_samples(result) if abs(vtune - level) > 1e-9}


def table_reach(bands, readings):
    """The farthest of the readings from its band's measured points, as (volts, band, vtune)."""
    worst = (0.0, None, None)
    for band, vtune in readings:
        distance = max(bands[band][0][0] - vtune, vtune - bands[band][-1][0])
        if distance > worst[0]:
            worst = (distance, band, vtune)
    return worst


def readings(parameters, result):
    bands = parameters["vco"]["bands"]
    beyond = readings_beyond(bands, result)
    return {"beyond": beyond, "reach": table_reach(bands, beyond),
            "read": bands_read(result, parameters["cal_levels_v"][1])}


def run_case(parameters, binary, folder, fref, **changes):
    case = {"fref_hz": fref, "ref_duty": 0.5, "mode": "auto", "autorecal": False, "half_chord": HALF_CHORD,
            "duration_s": DURATION, **changes}
    return simulate.run(parameters, case, folder, binary)


def evaluate(parameters, binary, folder, references):
    """Run every reference from reset, SESSIONS at a time; return one record a reference."""
    def one(number, fref):
        result = run_case(parameters, binary, Path(folder) / f"case_{number:02d}", fref)
        record = {"fref_hz": fref, "problems": problems(result), "coldstart_s": result["coldstart_s"],
                  "gain_count": result["gain_count"], "band": result["band"], "icp": result["icp"],
                  "assertions": len(result["assertions"]), **readings(parameters, result)}
        if result["locked"] and not result["failed"]:
            record |= lock_point(parameters, result)
        return record

    with ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        jobs = [pool.submit(one, number, fref) for number, fref in enumerate(references)]
        return [job.result() for job in jobs]


def judge_jump(result, time):
    """A reference step that takes the lock point out of the pump's range: locked before it, lost after it.

    vtune leaving the pump's range after the step is what the case provokes, so that assertion is expected there
    and any other assertion fails the case."""
    found = [f"assertion {a['name']} at {a['time_s'] * 1e6:.3f} us" for a in result["assertions"]
             if a["time_s"] < time or a["name"] != "vtune_out_of_range"]
    if not [rise for rise, value in result["lock_events"] if value == 1 and rise < time]:
        found.append("no lock before the step")
    lost = [fall for fall in result["lost_events"] if fall >= time]
    if not lost or not result["lost"]:
        found.append("lost never set")
    return found, (lost[0] - time if lost else None)


def reference_jump(parameters, binary, folder, fref, jump):
    """The reference stepped by the fraction jump once locked. The model keeps one reference, so the step is made
    on the tank instead: every band scaled by 1 / (1 + jump) gives the same ratio of tank to reference, which is
    all that the loop and its counters see."""
    bands = [[[v, f / (1 + jump)] for v, f in points] for points in parameters["vco"]["bands"]]
    result = run_case(parameters, binary, folder, fref, duration_s=JUMP_DURATION,
                      swap={"time_s": JUMP_AT, "ramp_s": 0.0, "vco": {"bands": bands}})
    found, delay = judge_jump(result, JUMP_AT)
    return {"fref_hz": fref, "jump": jump, "problems": found, "lost_after_s": delay, "band": result["band"],
            "icp": result["icp"], "vtune_end_v": result["vtune_final_v"], **readings(parameters, result)}


def rail_grid(grid, vdd, headroom=PUMP_HEADROOM, step=EXTENSION_STEP):
    """The vco bench's grid, extended in steps to where the pump stops, headroom from each rail."""
    grid = sorted(grid)
    low, high = headroom, vdd - headroom
    if not low < grid[0] < grid[-1] < high:
        raise Failure(f"the grid {grid[0]} to {grid[-1]} V does not lie inside the pump's {low} to {high} V")
    extension = {round(low, 4), round(high, 4)}
    v = grid[0] - step
    while v > low + step / 2:
        extension.add(round(v, 4))
        v -= step
    v = grid[-1] + step
    while v < high - step / 2:
        extension.add(round(v, 4))
        v += step
    return sorted({*grid, *extension})


def missing_points(records, tables, levels, points_around):
    """(band, vtune) points that the runs and the figures read and the tables lack, on the grid of points_around:
    around the final band's calibration levels where they were not measured themselves, around each lock point,
    and around any reading beyond a band's points."""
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


def settle(parameters, tables, binary, folder, references, jumps, oscillator, levels, points_around, stages,
           measure_codes):
    """Run the references and the reference steps until a pass reads nothing that the tables lack; return the
    records of both and the number of passes.

    The tables start with what band search and lockability need. The runs then show where they calibrate and
    lock, and we measure the grid's points around the chosen band's trim levels and around each lock point (over
    the local gain's 20 mV), so that every lock point reads the same
    segments as the vco bench's full table, and around any reading beyond a band's points. Each pass can move a lock
    point a little, so we go on until a pass needs nothing new. The pump's charge tables are measured likewise at
    every code that the logic picks (measure_codes takes the codes and returns those it added), and a pass without
    a code's table runs that code on the held currents. A run is repeated only where a band that it read off the
    search level gained points or its code gained a table, since the runs are deterministic and read nothing
    else."""
    records, jumped = {}, {}
    sweep, steps = list(references), list(jumps)
    for number in range(PASSES):
        parameters["vco"]["bands"] = table_lists(tables)
        run_folder = Path(folder) / f"pass_{number}"
        with ThreadPoolExecutor(max_workers=len(steps) or 1) as pool:
            jobs = {(fref, jump): pool.submit(reference_jump, parameters, binary, run_folder / f"jump_{jump:+.3f}",
                                              fref, jump) for fref, jump in steps}
            records |= dict(zip(sweep, evaluate(parameters, binary, run_folder, sweep)))
            jumped |= {key: job.result() for key, job in jobs.items()}
        stages.runs += len(sweep) + len(steps)
        stages.mark("model")
        every = [*records.values(), *jumped.values()]
        codes = measure_codes({record["icp"] for record in every})
        stages.mark("charge")
        missing = missing_points(every, tables, levels, points_around)
        if not missing and not codes:
            return [records[fref] for fref in references], [jumped[jump] for jump in jumps], number + 1
        if missing:
            for (band, v), frequency in zip(missing, oscillator(missing)):
                tables[band][v] = frequency
            stages.mark("oscillator")
        changed = {band for band, _ in missing}
        sweep = [fref for fref in references if records[fref]["read"] & changed or records[fref]["icp"] in codes]
        steps = [jump for jump in jumps if jumped[jump]["read"] & changed or jumped[jump]["icp"] in codes]
    raise Failure(f"after {PASSES} passes the runs still read points or codes not measured: {missing} {codes}")


def worst(records, key, pick):
    """The record with the smallest (pick min) or largest (pick max) value of key, among those that have it."""
    found = [record for record in records if key in record]
    return pick(found, key=lambda record: record[key]) if found else None


def summary(records):
    """Worst figures over the records and the records that give them; None where no record could give one."""
    locked = [record for record in records if "crossover_hz" in record]
    complete = len(locked) == len(records) and all(not record["problems"] for record in records)
    where = {"bw_min_mhz": worst(locked, "crossover_hz", min), "bw_max_mhz": worst(locked, "crossover_hz", max),
             "pm_min_deg": worst(locked, "margin_deg", min)}
    return {
        "bw_min_mhz": where["bw_min_mhz"]["crossover_hz"] / 1e6 if locked else None,
        "bw_max_mhz": where["bw_max_mhz"]["crossover_hz"] / 1e6 if locked else None,
        "pm_min_deg": where["pm_min_deg"]["margin_deg"] if locked else None,
        "coldstart_us": (max(record["coldstart_s"] for record in records) * 1e6
                         if records and all(record["coldstart_s"] is not None for record in records) else None),
        "complete": complete,
        "where": where,
    }


def offsets(pump, records):
    """Worst settled offset and worst pump-and-detector offset over the locked records, each as (magnitude in s,
    record); None without a locked record."""
    locked = [record for record in records if "offset_s" in record]
    if not locked:
        return None, None
    settled = max(locked, key=lambda record: abs(record["offset_s"]))
    detector = [(abs(detector_offset(pump, record["icp"], record["vtune_v"])), record) for record in locked]
    return (abs(settled["offset_s"]), settled), max(detector, key=lambda pair: pair[0])


def trim_chord(points, levels):
    """Falling gain between the trim's two calibration levels, as the default full-chord trim measures it."""
    low, high = min(levels), max(levels)
    return (interpolate(points, low) - interpolate(points, high)) / (high - low)


def departure(bands, records, levels):
    """Worst |local gain / trim chord - 1| at the lock points, as (departure, record, vtune); None without a lock
    point."""
    worst = None
    for record in records:
        if "vtune_v" not in record:
            continue
        points = bands[record["band"]]
        chord = trim_chord(points, levels)
        if not chord > 0:
            raise Failure(f"band {record['band']} has a trim chord of {chord:.4g} Hz/V")
        value = abs(local_gain(points, record["vtune_v"]) / chord - 1)
        if worst is None or value > worst[0]:
            worst = (value, record, record["vtune_v"])
    return worst


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_records(records):
    print("fref_mhz band icp gain_count vtune_v gain_mhz_per_v icp_ua crossover_mhz margin_deg offset_ps "
          "coldstart_us")
    for record in records:
        fields = [f"{record['fref_hz'] / 1e6:.4f}", str(record["band"]), str(record["icp"]), str(record["gain_count"])]
        if "crossover_hz" in record:
            fields += [f"{record['vtune_v']:.4f}", f"{record['gain_hz_per_v'] / 1e6:.3f}",
                       f"{record['icp_a'] * 1e6:.2f}", f"{record['crossover_hz'] / 1e6:.4f}",
                       f"{record['margin_deg']:.2f}", f"{record['offset_s'] * 1e12:.2f}"]
        else:
            fields += ["-"] * 6
        fields.append(f"{record['coldstart_s'] * 1e6:.3f}" if record["coldstart_s"] is not None else "-")
        print("  ".join(fields) + ("  " + "; ".join(record["problems"]) if record["problems"] else ""))


def print_where(name, record, vtune=None):
    print(f"{name}_fref_mhz = {record['fref_hz'] / 1e6:.4f}")
    print(f"{name}_band = {record['band']}")
    print(f"{name}_icp = {record['icp']}")
    print(f"{name}_vtune_v = {record['vtune_v'] if vtune is None else vtune:.4f}")


def main():
    corner = Corner()
    yield_to_loop()
    stages = Stages()
    oscillator = Oscillator(corner)
    levels = [round(level, 4) for level in cal_levels(corner)]
    grid = rail_grid(producer("vco", "table_grid")(), corner.vdd)
    grid_points = producer("vco", "points_around")

    def points_around(vtune, half_span):
        return grid_points(vtune, half_span, grid)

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

    midpoints = midpoint_references({band: table[levels[1]] for band, table in tables.items()})
    sweep = sweep_references()
    references = sorted({*sweep, *midpoints})
    jumps = [(corner.fref, JUMP), (corner.fref, -JUMP)]

    def measure_codes(codes):
        parameters["pump"], added = add_charge_tables(corner, parameters["pump"], codes, CHARGE_WIDTHS)
        return set(added)

    records, jumped, passes = settle(parameters, tables, binary, corner.folder / "model_runs", references, jumps,
                                     oscillator, levels, points_around, stages, measure_codes)
    (corner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    print_records(records)
    for record in records:
        distance, band, vtune = record["reach"]
        if distance > 0:
            print(f"at {record['fref_hz'] / 1e6:.4f} MHz the model read band {band} at {vtune:.4f} V, "
                  f"{distance * 1e3:.1f} mV beyond its measured points")
    print(f"table_reach_mv = {max(record['reach'][0] for record in records) * 1e3:.2f}")
    print(f"references = {len(references)}")
    print(f"sweep_step_khz = {(sweep[1] - sweep[0]) / 1e3:.3f}")
    print(f"midpoint_references = {len(midpoints)}")
    print(f"assertion_runs = {sum(1 for record in records if record['assertions'])}")

    figures = summary(records)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "coldstart_us"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.4f}")
    for name, record in figures["where"].items():
        if record is not None:
            print_where(name.rsplit("_", 1)[0], record)

    # Settled offsets of the sweep, and the pump and detector's share of them with REF and fdiv aligned
    settled, detector = offsets(parameters["pump"], records)
    print(f"charge_table_codes = {len(parameters['pump'].get('charge', []))}")
    if settled is not None:
        print(f"static_offset_worst_ps = {settled[0] * 1e12:.3f}")
        print_where("static_offset_worst", settled[1])
        print(f"pump_detector_offset_ps = {detector[0] * 1e12:.3f}")
        print_where("pump_detector_offset", detector[1])

    # Departure of the local gain from the full chord that the trim measures, at the lock points. A lock point that
    # drifts over temperature after calibration can reach the whole window, where the vco bench judges it.
    at_lock = departure(parameters["vco"]["bands"], records, [levels[0], levels[2]])
    if at_lock is not None:
        print(f"gain_departure_pct = {at_lock[0] * 100:.2f}")
        print_where("gain_departure", at_lock[1], at_lock[2])

    for record in jumped:
        name = step_name(record)
        print(f"{name}_lost = {int('lost never set' not in record['problems'])}")
        if record["lost_after_s"] is not None:
            print(f"{name}_lost_after_us = {record['lost_after_s'] * 1e6:.3f}")
        if record["vtune_end_v"] is not None:
            print(f"{name}_vtune_end_v = {record['vtune_end_v']:.4f}")
        distance, band, vtune = record["reach"]
        if distance > 0:
            print(f"the {name} case read band {band} at {vtune:.4f} V, {distance * 1e3:.1f} mV beyond its points")
        if record["problems"]:
            print(f"{name}: " + "; ".join(record["problems"]))

    spur_dbc = None
    locked = [record for record in records if "gain_hz_per_v" in record]
    if locked:
        steepest = max(locked, key=lambda record: record["gain_hz_per_v"])
        start = spur_start(parameters["pump"], steepest["icp"], steepest["vtune_v"])
        spur_dbc = producer("spur", "spur")(corner, steepest["gain_hz_per_v"], steepest["vtune_v"],
                                            icp=steepest["icp"], start=start)
        print(f"spur_dbc = {spur_dbc:.2f}")
    stages.mark("spur")

    print(f"oscillator_runs = {oscillator.runs}")
    print(f"model_runs = {stages.runs}")
    print(f"model_passes = {passes}")
    for name, seconds in stages.seconds.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")

    failed = []
    if not figures["complete"]:
        failed.append("some references did not lock cleanly or raised an assertion")
    # Only the step listed in signoff/pending (model_range) may relock without setting lost, as a listed miss; a
    # missing lost flag in any other case fails, and so does anything else that goes wrong in a case.
    misses = []
    for record in jumped:
        name = step_name(record)
        problems = set(record["problems"])
        if "lost never set" in problems and (corner.name, name) in LISTED_STEP_MISSES:
            misses.append(record)
            problems.discard("lost never set")
        if problems:
            failed.append(f"the {name} case: " + "; ".join(sorted(problems)))
    print(f"step_cases_missed = {len(misses)}")
    if spur_dbc is None:
        failed.append("no spur figure")
    for reason in failed:
        print(f"model bench: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Failure, simulate.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
