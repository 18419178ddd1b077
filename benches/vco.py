#!/usr/bin/env python3
"""Gaurel vco bench: every band over the tuning range at one corner; with --gains, the local gain and vtune's load."""

import argparse
import bisect
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from common import Corner, Failure, controls, oscillator_runs, run_deck, trapezoid_correction, yield_to_loop  # noqa: E402

TRIM_LEVELS = (0.4, 0.8, 1.2)
PAIR_CENTRES = tuple(round(0.44 + 0.08 * k, 2) for k in range(10))
PAIR_HALF_SPAN = 0.01
LOCK_WINDOW = (0.42, 1.18)
DIVIDE_RATIO = 24
REFERENCE_RANGE = (98e6, 102e6)
BANDS = 16

# A 6 ps step (63 or more steps a cycle) is corrected for the trapezoidal rule's warping. At tt the corrected
# frequency reads 0.07 to 0.35 MHz above corrected 1 ps runs, about 0.23 MHz at 2.4 GHz, and the 20 mV pairs'
# gains agree within 0.4%. The .ic starts the tank near its final energy, so 8 ns settle it well enough.
STEP = 6e-12
STOP = 8e-9
CYCLES = 8
INITIAL = 0.03
GAIN_FREQUENCY = 2e6


def chord(table, low, high):
    """Falling gain in Hz/V between two tuning voltages of one band's {vtune: f} table."""
    return (table[low] - table[high]) / (high - low)


def span(table, levels=TRIM_LEVELS):
    values = [table[v] for v in levels]
    return min(values), max(values)


def overlaps(spans):
    """Overlap of each pair of adjacent bands, from their (lowest, highest) frequencies."""
    return [min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(spans, spans[1:])]


def can_lock(band_span, output_range):
    low, high = band_span
    return high >= output_range[0] and low <= output_range[1]


def local_gains(table, centres, half_span=PAIR_HALF_SPAN):
    """Falling gain from the pair of points half_span either side of each centre."""
    gains = {}
    for centre in centres:
        low, high = round(centre - half_span, 4), round(centre + half_span, 4)
        if low not in table or high not in table:
            raise Failure(f"no pair of points around {centre} V")
        gains[centre] = (table[low] - table[high]) / (high - low)
    return gains


def trim_gain(table, centre, half):
    """The gain that the trim measures for a lock point: the full chord, or the half chord that brackets it."""
    if not half:
        return chord(table, 0.4, 1.2)
    return chord(table, 0.4, 0.8) if centre < 0.8 else chord(table, 0.8, 1.2)


def interpolate_frequency(table, vtune):
    levels = sorted(table)
    return float(np.interp(vtune, levels, [table[v] for v in levels]))


def departures(table, gains, half, output_range, window=LOCK_WINDOW):
    """|local / trim - 1| at each pair centre inside the window whose frequency the loop can lock to."""
    found = {}
    for centre, gain in gains.items():
        if not window[0] <= centre <= window[1]:
            continue
        if not output_range[0] <= interpolate_frequency(table, centre) <= output_range[1]:
            continue
        reference = trim_gain(table, centre, half)
        if reference <= 0:
            raise Failure(f"trim gain {reference:.4g} Hz/V is not positive")
        found[centre] = abs(gain / reference - 1)
    return found


def capacitance_from_current(current_imaginary, frequency):
    """Small-signal capacitance of a node driven by a 1 V ac source, from the source's imaginary current."""
    if frequency <= 0:
        raise Failure("frequency must be positive")
    return -current_imaginary / (2 * math.pi * frequency)


def vtune_ac(corner, band, levels=TRIM_LEVELS):
    """vtune's capacitance and the varactor gates' lag behind vtune at 2 MHz, at the DC operating point."""
    lines = [f"* Gaurel vtune load at {corner.name}", corner.includes(), controls(corner, band),
             f"vdd vdd 0 {corner.vdd}", f"vvbg vbg_source 0 {corner.vbg}", "rvbg vbg_source vbg 100",
             "vtune vtune 0 dc 0.8 ac 1",
             "xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08 bias",
             "xldo vdd 0 vbg ib_ldo ldo_en vreg ldo",
             "xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco",
             "xcoil tank_p tank_n 0 coil",
             "xdiv2_cml vdd 0 vbg ib_cml tank_p tank_n div2 div2_cml",
             "xdiv2_tspc vdd 0 div2 0 div4 div2_tspc",
             "xout_buffer vdd 0 vbg ib_buf out_en tank_p tank_n clkout out_buffer",
             "cclkout clkout 0 200f", ".control"]
    for level in levels:
        tag = f"{level * 1000:04.0f}"
        lines += [f"alter vtune dc = {level}", f"ac lin 1 {GAIN_FREQUENCY} {GAIN_FREQUENCY}",
                  f"let current_{tag} = imag(i(vtune))", f"let lag_{tag} = -180/pi*cph(v(xvco.gate_p))",
                  f"echo current_{tag} = $&current_{tag}", f"echo lag_{tag} = $&lag_{tag}", "destroy all"]
    lines += [".endc", ".end"]
    figures = run_deck(corner, "vtune_ac", "\n".join(lines))
    found = {}
    for level in levels:
        tag = f"{level * 1000:04.0f}"
        if f"current_{tag}" not in figures or f"lag_{tag}" not in figures:
            raise Failure(f"vtune_ac printed no figures for {level} V")
        found[level] = (capacitance_from_current(figures[f"current_{tag}"], GAIN_FREQUENCY), figures[f"lag_{tag}"])
    return found


def run_split(corner, points, tail, name, sessions=2):
    """The points in several ngspice sessions at once, two unless told."""
    shares = [points[k::sessions] for k in range(sessions)]
    with ThreadPoolExecutor(max_workers=sessions) as pool:
        jobs = [pool.submit(oscillator_runs, corner, share, STEP, STOP, CYCLES, INITIAL, tail, f"{name}_{k}")
                for k, share in enumerate(shares) if share]
        results = [job.result() for job in jobs]
    merged = [None] * len(points)
    for k, result in enumerate(results):
        merged[k::sessions] = result
    for run in merged:
        run["frequency"] = trapezoid_correction(run["frequency"], STEP)
    return merged


def measure_bands(corner, output_range):
    """Every band at the trim's levels, with the tail's region, and the bands that can lock."""
    points = [(band, v) for band in range(BANDS) for v in TRIM_LEVELS]
    runs = run_split(corner, points, True, "trim")
    tables = [{} for _ in range(BANDS)]
    for (band, v), run in zip(points, runs):
        tables[band][v] = run["frequency"]
    spans = [span(table) for table in tables]
    lockable = [band for band in range(BANDS) if can_lock(spans[band], output_range)]
    if not lockable:
        raise Failure("no band covers any of the output range")
    return tables, spans, lockable, runs


def measure(corner):
    output_range = tuple(DIVIDE_RATIO * f for f in REFERENCE_RANGE)
    tables, spans, lockable, runs = measure_bands(corner, output_range)

    # 20 mV pairs on the bands that can lock
    pairs = [(band, round(c + side * PAIR_HALF_SPAN, 4)) for band in lockable for c in PAIR_CENTRES for side in (-1, 1)]
    for (band, v), run in zip(pairs, run_split(corner, pairs, False, "pairs")):
        tables[band][v] = run["frequency"]

    loads = vtune_ac(corner, lockable[len(lockable) // 2])
    return tables, spans, lockable, runs, loads, output_range


def report_bands(tables, spans, lockable, runs):
    for band, table in enumerate(tables):
        for v in TRIM_LEVELS:
            print(f"f_b{band:02d}_v{v * 1000:04.0f}_ghz = {table[v] / 1e9:.6f}")
    print(f"fmin_ghz = {min(low for low, high in spans) / 1e9:.5f}")
    print(f"fmax_ghz = {max(high for low, high in spans) / 1e9:.5f}")
    print(f"overlap_min_mhz = {min(overlaps(spans)) / 1e6:.3f}")
    print(f"step_max_mhz = {max(abs(a[1] - b[1]) for a, b in zip(spans, spans[1:])) / 1e6:.3f}")
    print(f"lockable_band_first = {lockable[0]}")
    print(f"lockable_band_last = {lockable[-1]}")

    ratios = [run["tail_ratio"] for run in runs]
    print(f"tail_vds_ratio_min = {min(low for low, high in ratios):.4f}")
    print(f"tail_vds_ratio_max = {max(high for low, high in ratios):.4f}")
    print(f"amplitude_min_v = {min(run['amplitude'] for run in runs):.4f}")
    print(f"amplitude_max_v = {max(run['amplitude'] for run in runs):.4f}")


def report(corner, tables, spans, lockable, runs, loads, output_range):
    report_bands(tables, spans, lockable, runs)

    chords, local, worst, judged = [], [], {False: 0.0, True: 0.0}, 0
    for band in lockable:
        table = tables[band]
        gains = local_gains(table, PAIR_CENTRES)
        chords.append(chord(table, 0.4, 1.2))
        local += list(gains.values())
        for half in (False, True):
            found = departures(table, gains, half, output_range)
            if found:
                worst[half] = max(worst[half], max(found.values()))
        judged += len(found)
        print(f"gain_b{band:02d}_mhz_per_v = {chord(table, 0.4, 1.2) / 1e6:.3f}")
        for centre, gain in gains.items():
            print(f"gain_b{band:02d}_v{centre * 1000:04.0f}_mhz_per_v = {gain / 1e6:.3f}")
    if not judged:
        raise Failure("no pair centre of a lockable band lies at a lock point")
    print(f"lock_points_judged = {judged}")
    print(f"gain_min_mhz_per_v = {min(chords) / 1e6:.3f}")
    print(f"gain_max_mhz_per_v = {max(chords) / 1e6:.3f}")
    print(f"gain_local_min_mhz_per_v = {min(local) / 1e6:.3f}")
    print(f"gain_local_max_mhz_per_v = {max(local) / 1e6:.3f}")
    print(f"gain_local_departure_full_pct = {worst[False] * 100:.2f}")
    print(f"gain_local_departure_half_pct = {worst[True] * 100:.2f}")
    # the trim measures the full chord unless told otherwise, so that is the departure the loop sees
    print(f"gain_local_departure_max_pct = {worst[False] * 100:.2f}")

    for level, (capacitance, lag) in loads.items():
        print(f"cvtune_pf_v{level * 1000:04.0f} = {capacitance * 1e12:.4f}")
        print(f"gate_lag_deg_v{level * 1000:04.0f} = {lag:.4f}")
    print(f"cvtune_pf_max = {max(c for c, lag in loads.values()) * 1e12:.4f}")
    print(f"gate_lag_deg_max = {max(lag for c, lag in loads.values()):.4f}")


# Reduced tables for the model bench

def table_grid():
    """Every vtune point that measure() gives a band that can lock, sorted."""
    points = set(TRIM_LEVELS)
    for centre in PAIR_CENTRES:
        points |= {round(centre - PAIR_HALF_SPAN, 4), round(centre + PAIR_HALF_SPAN, 4)}
    return sorted(points)


def points_around(vtune, half_span, grid=None):
    """The grid points that a piecewise-linear reading over vtune +/- half_span interpolates between.

    With these points measured, the reading equals the one from measure()'s full table. Beyond the grid's ends the
    end segment is the one extended."""
    grid = table_grid() if grid is None else sorted(grid)
    if len(grid) < 2 or not (math.isfinite(vtune) and half_span >= 0):
        raise Failure(f"no points around {vtune} V over +/-{half_span} V")
    low, high = vtune - half_span, vtune + half_span
    needed = {v for v in grid if low - 1e-9 <= v <= high + 1e-9}
    for edge in (low, high):
        if any(abs(edge - v) <= 1e-9 for v in grid):
            continue
        index = min(max(bisect.bisect_right(grid, edge) - 1, 0), len(grid) - 2)
        needed |= {grid[index], grid[index + 1]}
    return sorted(needed)


def lockable_bands(tables, measure, output_range=None):
    """The bands that can lock, by measure()'s rule, with 0.4, 0.8 and 1.2 V measured only near the output range.

    tables holds every band's table so far ({band: {vtune: Hz}}, one level on every band) and gains the points
    measured here. measure takes (band, vtune) points and returns their frequencies. Since the bank falls at every
    vtune, the bands that reach the output range are adjacent. We start from those whose first level lies in the
    range and go outward, one band a side at a time, until a band on each side misses it."""
    if output_range is None:
        output_range = tuple(DIVIDE_RATIO * f for f in REFERENCE_RANGE)
    if sorted(tables) != list(range(BANDS)):
        raise Failure(f"need a table for each of the {BANDS} bands, not {sorted(tables)}")
    common = set.intersection(*(set(table) for table in tables.values()))
    if not common:
        raise Failure("the bands share no vtune level")
    level = min(common, key=lambda v: abs(v - 0.8))
    first = [tables[band][level] for band in range(BANDS)]
    if not all(math.isfinite(f) and f > 0 for f in first) or any(b >= a for a, b in zip(first, first[1:])):
        raise Failure(f"band frequencies at {level} V do not fall from band 0 to band {BANDS - 1}: {first}")

    inside = [band for band, f in enumerate(first) if output_range[0] <= f <= output_range[1]]
    if not inside:
        centre = sum(output_range) / 2
        inside = [min(range(BANDS), key=lambda band: abs(first[band] - centre))]
    wanted = [band for band in range(inside[0] - 1, inside[-1] + 2) if 0 <= band < BANDS]
    tried = set()
    while wanted:
        points = [(band, v) for band in wanted for v in TRIM_LEVELS if v not in tables[band]]
        if points:
            found = measure(points)
            if len(found) != len(points) or not all(math.isfinite(f) and f > 0 for f in found):
                raise Failure(f"band frequencies are missing or not finite: {found}")
            for (band, v), f in zip(points, found):
                tables[band][v] = f
        tried |= set(wanted)
        low, high = min(tried), max(tried)
        wanted = []
        if low > 0 and can_lock(span(tables[low]), output_range):
            wanted.append(low - 1)
        if high < BANDS - 1 and can_lock(span(tables[high]), output_range):
            wanted.append(high + 1)

    order = sorted(tried)
    for v in TRIM_LEVELS:
        values = [tables[band][v] for band in order]
        if any(b >= a for a, b in zip(values, values[1:])):
            raise Failure(f"band frequencies at {v} V do not fall with the band: {values}")
    lockable = [band for band in order if can_lock(span(tables[band]), output_range)]
    if not lockable:
        raise Failure("no band covers any of the output range")
    if lockable != list(range(lockable[0], lockable[-1] + 1)):
        raise Failure(f"the bands that can lock are not adjacent: {lockable}")
    return lockable


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gains", action="store_true",
                        help="add the 20 mV pairs and vtune's load, as GAUREL_VCO_GAINS=1 does")
    arguments = parser.parse_args()
    try:
        corner = Corner()
        yield_to_loop()
        # make vco-gains reaches this through signoff sim, which passes the environment on
        if arguments.gains or os.environ.get("GAUREL_VCO_GAINS") == "1":
            report(corner, *measure(corner))
        else:
            report_bands(*measure_bands(corner, tuple(DIVIDE_RATIO * f for f in REFERENCE_RANGE)))
    except (Failure, waveform.WaveformError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
