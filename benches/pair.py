#!/usr/bin/env python3
"""Gaurel pair bench: the whole loop on transistors from one preset with the reference moved +100 ps and -100 ps,
the odd part of the two runs, and the model's odd part from the same starts."""

import argparse
import contextlib
import copy
import io
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import loop  # noqa: E402
import waveform  # noqa: E402
from common import Corner, Failure, simulate  # noqa: E402

STEP = 100e-12
SIDES = (("plus", 1), ("minus", -1))
# The odd part's start must lie this close to the step, since only the static offset and the preset's frequency
# error separate the two runs before the loop acts, and both cancel in it.
START_TOLERANCE = 0.2
# 1% of the step, as the loop bench's settling band is of its 0.5 ns step
SETTLE_BAND = 1e-12
TAIL_CYCLES = 10
LEAST_CYCLES = 20
# Pump charge scales tried by the model for the loop's effective charge, a figure to find the missing gain with
GAIN_RANGE = (0.5, 1.5)
GAIN_TOLERANCE = 0.002


# Pair arithmetic

def odd_part(plus, minus, step=STEP, least=LEAST_CYCLES):
    """Odd and even parts of the +step and -step offset trajectories, over the cycles both runs cover.

    The plus run must start late by about the step and the minus run early by about as much, so that a run with
    the reference moved the wrong way, or a missing run, fails here."""
    if plus is None or minus is None:
        raise Failure("the pair needs both runs")
    plus = waveform.check_values(plus, 2)
    minus = waveform.check_values(minus, 2)
    cycles = min(plus.size, minus.size)
    if cycles < least:
        raise Failure(f"the pair covers {cycles} cycles, fewer than {least}")
    if abs(plus.size - minus.size) > 1:
        raise Failure(f"the runs give {plus.size} and {minus.size} cycles")
    if not (plus[0] > 0 > minus[0]):
        raise Failure(f"the plus run starts at {plus[0] * 1e12:.2f} ps and the minus run at {minus[0] * 1e12:.2f} ps")
    plus, minus = plus[:cycles], minus[:cycles]
    odd = (plus - minus) / 2
    if abs(odd[0] - step) > START_TOLERANCE * step:
        raise Failure(f"the odd part starts at {odd[0] * 1e12:.2f} ps, not within {START_TOLERANCE:.0%} "
                      f"of {step * 1e12:.0f} ps")
    return odd, (plus + minus) / 2


def pair_error_pct(odd, model):
    """Largest difference between the odd part and the model's, after the first cycle, in percent of the odd
    start. A model that starts on the other side fails rather than reading as a large error."""
    odd = waveform.check_values(odd, 2)
    model = waveform.check_values(model, 2)
    if np.sign(model[0]) != np.sign(odd[0]) or abs(model[0] - odd[0]) > 0.01 * abs(odd[0]):
        raise Failure(f"the model starts at {model[0] * 1e12:.3f} ps, the transistors at {odd[0] * 1e12:.3f} ps")
    return waveform.step_error_pct(odd, model)


def odd_settle(edges, odd):
    """Time from the first edge until the odd part stays within SETTLE_BAND of zero, where the pair ends."""
    return waveform.settling_time(edges, odd, 0.0, SETTLE_BAND)


def fit_gain(error, low=GAIN_RANGE[0], high=GAIN_RANGE[1], tolerance=GAIN_TOLERANCE):
    """The scale that minimises error(scale) over the range, by golden section; error must be unimodal there."""
    ratio = (5 ** 0.5 - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = error(c), error(d)
    while b - a > tolerance:
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = error(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = error(d)
    best = (a + b) / 2
    if min(best - low, high - best) < 2 * tolerance:
        raise Failure(f"the best pump scale lies at the edge of {low} to {high}")
    return best


# Runs

def side_corner(corner, name):
    """The corner with its own folder for one side's model files."""
    side = copy.copy(corner)
    side.folder = corner.folder / name
    side.folder.mkdir(parents=True, exist_ok=True)
    return side


def transistor_run(corner, name, band, code, vtune, ref_delay, pfd_on):
    """One whole-loop run from the preset; its reference edges, offsets and the model's vtune start.

    The run stays in the corner's own folder, whose .spiceinit the preset runs read too. Without it the
    oscillator's start-up takes other steps and the divider's first edge moves by a whole tank cycle."""
    period = 1 / corner.fref
    settle = loop.SETTLE_TIMES.get(corner.name, max(loop.SETTLE_TIMES.values()))
    stop = pfd_on + settle + TAIL_CYCLES * period
    saved = ["v(ref)", "v(fdiv)", "v(xgaurel.vtune)"]
    time, signals = simulate(corner, f"pair_{name}", loop.loop_deck(corner, band, code, vtune, pfd_on, ref_delay,
                                                                     stop, saved), saved)
    edges, offsets = waveform.offsets_from(time, signals["v(ref)"], signals["v(fdiv)"], corner.vdd / 2, pfd_on)
    vtune_start = waveform.time_average(time, signals["v(xgaurel.vtune)"], edges[0] - loop.VTUNE_START_WINDOW,
                                        edges[0])
    return edges, offsets, vtune_start


def model_odd(sides, runs, setup, blocks, cycles):
    """The model's odd part from each run's own start and vtune, with the timing, pump and binary in blocks."""
    trajectories = []
    for (side, _), (_, offsets, vtune_start) in zip(sides, runs):
        trajectory = loop.model_trajectory(side, setup["band"], setup["code"], vtune_start, setup["measured"],
                                           setup["curve"],
                                           offsets[0], cycles, blocks["timing"], blocks["pump"], blocks["binary"],
                                           setup["loads"])
        trajectories.append(np.asarray(trajectory, dtype=float))
    plus, minus = trajectories
    if min(plus.size, minus.size) < cycles:
        raise Failure(f"the model gives {min(plus.size, minus.size)} cycles, the pair {cycles}")
    return (plus[:cycles] - minus[:cycles]) / 2


def scaled_pump(blocks, scale):
    """The blocks with the pump's held currents and its charge table scaled alike."""
    scaled = dict(blocks)
    pump = blocks["pump"]
    scaled["pump"] = dict(pump, up_a=[scale * a for a in pump["up_a"]], down_a=[scale * a for a in pump["down_a"]])
    scaled["pump"]["charge"] = [dict(table, rows=[[[width, scale * charge] for width, charge in row]
                                                  for row in table["rows"]]) for table in pump.get("charge", [])]
    return scaled


def preset_side(corner, blocks):
    """The loop bench's start (the logic's band and code), its vtune, tuning curve and the vtune load there."""
    pick = loop.logic_pick(corner, blocks["pump"], blocks["timing"], blocks["binary"])
    band, code, vtune, measured = pick["band"], pick["code"], pick["vtune"], pick["search"]
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"preset_vtune_v = {vtune:.4f}")
    curve = loop.tuning_curve(corner, band, vtune, loop.preset(corner, band, vtune))
    table = dict(curve)
    below, above = max(v for v in table if v < vtune), min(v for v in table if v > vtune)
    print(f"table_gain_mhz_per_v = {abs(table[above] - table[below]) / (above - below) / 1e6:.3f}")
    varactor_resistance, cvtune, pump_capacitance = loop.vtune_load(corner, band, code, vtune)
    run = loop.at_reference(corner, loop.run_reference(corner, vtune, curve))
    print(f"run_fref_mhz = {run.fref / 1e6:.5f}")
    return run, band, code, vtune, measured, curve, (cvtune, varactor_resistance, pump_capacitance)


def pair(corner):
    began = loop.cpu_time()

    # the model's blocks, then the preset at the logic's band and code with the charge table at that code
    bench = loop.model_bench()
    with ThreadPoolExecutor(max_workers=1) as pool:
        jobs = bench.block_parameters(pool, corner)
        blocks = {name: job.result() for name, job in jobs.items()}
    corner, band, code, vtune, measured, curve, loads = preset_side(corner, blocks)
    blocks["pump"], _ = bench.add_charge_tables(corner, blocks["pump"], [code])
    ref_delay, pfd_on = loop.reference_timing(corner, band, code, vtune)
    preset_done = loop.cpu_time()

    # the two runs, with the reference moved by the step either way and the PFD's start with it
    runs = []
    for name, sign in SIDES:
        shift = loop.PHASE_ERROR - sign * STEP
        runs.append(transistor_run(corner, name, band, code, vtune, ref_delay + shift, pfd_on + shift))
    loop_done = loop.cpu_time()

    (plus_edges, plus, _), (minus_edges, minus, _) = runs
    for (name, sign), (_, offsets, _) in zip(SIDES, runs):
        loop.check_start(offsets[0], sign * STEP, f"the {name} run")
    odd, even = odd_part(plus, minus)
    cycles = odd.size
    edges = plus_edges[:cycles]
    print(f"plus_start_ps = {plus[0] * 1e12:.3f}")
    print(f"minus_start_ps = {minus[0] * 1e12:.3f}")
    print(f"odd_start_ps = {odd[0] * 1e12:.3f}")
    print(f"even_final_ps = {even[-TAIL_CYCLES:].mean() * 1e12:.3f}")
    print(f"odd_final_ps = {odd[-TAIL_CYCLES:].mean() * 1e12:.4f}")
    print(f"odd_undershoot_ps = {max(0.0, -odd.min()) * 1e12:.3f}")
    for (name, _), (_, _, vtune_start) in zip(SIDES, runs):
        print(f"{name}_vtune_start_v = {vtune_start:.5f}")

    # the model's odd part from the same starts, with its block figures printed once
    sides = [(side_corner(corner, f"model_{name}"), sign) for name, sign in SIDES]

    def model(scaled, shown=False):
        setup = dict(band=band, code=code, measured=measured, curve=curve, loads=loads)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            predicted = model_odd(sides, runs, setup, scaled, cycles)
        if shown:
            print("\n".join(dict.fromkeys(output.getvalue().splitlines())))
        return predicted

    predicted = model(blocks, shown=True)
    print(f"pair_cycles = {cycles}")
    print(f"pair_error_pct = {pair_error_pct(odd, predicted):.3f}")
    with open(corner.folder / "pair_offsets.csv", "w") as record:
        record.write("cycle,time_s,plus_s,minus_s,odd_s,model_odd_s\n")
        for number, row in enumerate(zip(edges, plus, minus, odd, predicted)):
            record.write(f"{number}," + ",".join(f"{value:.6e}" for value in row) + "\n")

    # the pump scale at which the model's odd part fits the transistors' best, by least squares
    def misfit(scale):
        return float(np.sum((model(scaled_pump(blocks, scale))[1:] - odd[1:]) ** 2))

    gain = fit_gain(misfit)
    print(f"pair_gain_fit = {gain:.4f}")
    print(f"pair_error_fit_pct = {pair_error_pct(odd, model(scaled_pump(blocks, gain))):.3f}")
    finished = loop.cpu_time()
    print(f"cpu_preset_s = {preset_done - began:.1f}")
    print(f"cpu_loop_s = {loop_done - preset_done:.1f}")
    print(f"cpu_model_s = {finished - loop_done:.1f}")
    print(f"cpu_s = {finished - began:.1f}")

    # settling last, so that a pair that has not settled still leaves its figures
    print(f"model_settle_us = {odd_settle(edges, predicted) * 1e6:.3f}")
    print(f"pair_settle_us = {odd_settle(edges, odd) * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args()
    try:
        pair(Corner())
    except (Failure, waveform.WaveformError) as error:
        print(f"pair.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
