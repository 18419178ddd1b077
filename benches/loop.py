#!/usr/bin/env python3
"""Gaurel loop bench: the whole loop on transistors at one corner, from the band and pump code that the logic picks
and the vtune that puts the tank on 24 x fref, with a phase error, and the model from the same start."""

import argparse
import copy
import importlib.util
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import waveform  # noqa: E402
from common import ROOT, Corner, Failure, controls, oscillator_points, run_deck, simulate  # noqa: E402

# Loop run
PHASE_ERROR = 0.5e-9
JUDGED_CYCLES = 20
# Settling before the judged cycles, from 1.65 to 2.4 us runs of this bench at the logic's lock points. The offset
# enters 5 ps of its final value within about 1 us, and the filter zero's tail then decays with at most R C1, so we
# judge where that tail ends rather than run on until it has gone (about 0.35 us more, a fifth of the run).
SETTLE_TIMES = {"tt": 1.1e-6, "ss_hot": 1.2e-6, "ff_cold": 1.15e-6}
SETTLE_TOLERANCE = 5e-12
# the tail is fitted over twice the judged cycles, and what the fit leaves may drift by a fifth of the specification's
# 5 ps spread across the judged cycles, so that the spread row judges ripple and the tail alone is extrapolated
TAIL_CYCLES = 40
DRIFT_LIMIT = 1e-12
# the first measured error may miss the intended start by this share of it
START_TOLERANCE = 0.2
PRESET_TIME = 45e-9
QUIET_TIME = 20e-9
VTUNE_START_WINDOW = 3.5e-9
# The loop's maximum step, which sets nearly every step of the run. Trap integration at 42 steps a cycle reads the
# tank 0.19% low, so the preset oscillator runs use the same step.
LOOP_STEP = 10e-12
VTUNE_POINTS = (0.35, 0.5, 0.65, 0.8, 0.95, 1.1, 1.3)
NEARBY_POINTS = (-0.15, -0.1, -0.05, -0.01, 0.01, 0.05, 0.1, 0.15)
# band search reads every band at the search level, the gain trim its band at two levels, and the lock point
# reads the points around it, so three passes of the model with the logic find the band, the code and the lock point
PICK_PASSES = 4
# largest share by which the loop's reference may move to hold the lock point at the loop's step
REFERENCE_SHIFT = 0.005


def top(corner, band, icp, pfd_en, ref_delay, div_release=5e-9):
    period = 1 / corner.fref
    return f"""{controls(corner, band, icp, pfd_en)}
vdd vdd 0 {corner.vdd}
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source vbg 100
vref ref_source 0 pulse(0 {corner.vdd} {ref_delay:.6e} 0.5n 0.5n {period / 2 - 0.5e-9:.6e} {period:.6e})
rref ref_source ref 50
cpad ref 0 2p
vdiv_rst div_rst_drive 0 pulse({corner.vdd} 0 {div_release:.3e} 100p 100p 1 2)
rdiv_rst div_rst_drive div_rst 1k
xgaurel vdd 0 vbg ref clkout ldo_en bias_en out_en band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ cal_en cal_level0 cal_level1 pfd_en div_rst fdiv fcnt gaurel_analog
cclkout clkout 0 200f
xfdiv_load vdd 0 fdiv fdiv_load logic_input
xfcnt_load vdd 0 fcnt fcnt_load logic_input
.subckt logic_input vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


def logic_pick(corner, pump, timing, binary):
    """The band and pump code that the logic picks at the corner's reference, its lock point and the search level's
    frequency of every band, from the model with the RTL on oscillator points measured as the model bench measures
    them: every band at the search level, then the chosen band at the trim's two levels and around its lock
    point."""
    bench = model_bench()
    oscillator = bench.Oscillator(corner)
    levels = [round(level, 4) for level in bench.cal_levels(corner)]
    grid = bench.rail_grid(bench.producer("vco", "table_grid")(), corner.vdd)
    grid_points = bench.producer("vco", "points_around")
    search = oscillator([(band, levels[1]) for band in range(bench.simulate.BANDS)])
    tables = {band: {levels[1]: frequency} for band, frequency in enumerate(search)}
    parameters = pick_parameters(corner, pump, timing, bench.cal_levels(corner))
    for number in range(PICK_PASSES):
        parameters["vco"]["bands"] = bench.table_lists(tables)
        result = bench.run_case(parameters, binary, corner.folder / f"logic_pick_{number}", corner.fref)
        record = {"band": result["band"], "beyond": []}
        if result["locked"]:
            settled = result["vtune_v"][-bench.SETTLED_CYCLES:]
            record["vtune_v"] = sum(settled) / len(settled)
        wanted = bench.missing_points([record], tables, levels, lambda v, half: grid_points(v, half, grid))
        # the first pass's trim reads a band of one point, so only a pass that read measured points is judged
        if not wanted:
            if not result["done"] or result["failed"] or not result["locked"]:
                raise Failure(f"the logic did not calibrate and lock at {corner.fref / 1e6:.3f} MHz "
                              f"(status {result['status']:#04x})")
            return {"band": record["band"], "code": result["icp"], "vtune": record["vtune_v"],
                    "search": {band: table[levels[1]] for band, table in tables.items()}}
        for (band, level), frequency in zip(wanted, oscillator(wanted)):
            tables[band][level] = frequency
    raise Failure(f"after {PICK_PASSES} passes the logic still reads oscillator points not measured")


def pick_parameters(corner, pump, timing, levels):
    """The model's blocks for picking the band and code. The varactors' capacitance is the pump bench's, measured
    on the VCO at 0.8 V, since the closed loop that follows does not bear on the pick."""
    r, c1, c2 = timing["filter"]
    setup = pump["charge_setup"]
    middle = min(range(len(setup["varactor_c_f"])), key=lambda number: abs(pump_module().CHARGE_VTUNES[number] - 0.8))
    return {
        "corner": corner.name,
        "fref_hz": corner.fref,
        "vco": {"bands": []},
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "cvtune_f": setup["varactor_c_f"][middle]},
        "pfd": {"reset_s": timing["pfd_reset"]},
        "divider": {"delay_s": timing["divider_delay"]},
        "startup": {"vreg_s": timing["startup_us"][0] * 1e-6, "ldo_s": timing["startup_us"][1] * 1e-6},
        "cal_levels_v": levels,
    }


def preset(corner, band, vtune):
    """The band's points at the loop's own step, which must bracket the lock point."""
    points = sorted(zip(VTUNE_POINTS, oscillator_points(corner, [(band, v) for v in VTUNE_POINTS], LOOP_STEP)))
    if not points[0][0] < vtune < points[-1][0]:
        raise Failure(f"the lock point {vtune:.3f} V lies beyond the preset's points on band {band}")
    return points


def run_reference(corner, vtune, curve):
    """The reference that puts the band's tank on 24 x fref at vtune in the loop's own transient.

    At the loop's step the trapezoidal rule reads the tank about 0.19% slow, which moves a lock point by some tens
    of millivolts. The transient's reference is set from the band's curve at that step instead of the corner's, so
    that the whole loop settles at the logic's own lock point."""
    voltages, frequencies = zip(*sorted(curve))
    if not voltages[0] <= vtune <= voltages[-1]:
        raise Failure(f"the lock point {vtune:.3f} V lies beyond the curve's {voltages[0]} to {voltages[-1]} V")
    reference = float(np.interp(vtune, voltages, frequencies)) / 24
    if not abs(reference / corner.fref - 1) <= REFERENCE_SHIFT:
        raise Failure(f"the lock point {vtune:.3f} V needs a {reference / 1e6:.4f} MHz reference at the loop's "
                      f"step, more than {REFERENCE_SHIFT:.1%} from {corner.fref / 1e6:.4f} MHz")
    return reference


def at_reference(corner, reference):
    """The corner with the run's reference in place of its own."""
    run = copy.copy(corner)
    run.fref = reference
    return run


def loop_deck(corner, band, code, vtune, pfd_on, ref_delay, stop, save):
    # KLU takes 0.7 to 0.8 of Sparse's time on the whole loop. On the 45 ns preset run and the first 250 ns of the
    # loop at tt it gave the same time points, with waveforms within 25 nV.
    return f"""* Gaurel loop at {corner.name}
{corner.includes(top=True)}
{top(corner, band, code, f"pulse(0 {corner.vdd} {pfd_on:.6e} 100p 100p 1 2)", ref_delay)}
.ic v(xgaurel.vtune)={vtune:.5f} v(xgaurel.tank_p)=0.05 v(xgaurel.tank_n)=-0.05
.save {' '.join(save)}
.options method=trap klu
.tran {LOOP_STEP:.3e} {stop:.6e} 0 {LOOP_STEP:.3e}
"""


def reference_timing(corner, band, code, vtune):
    """Reference delay that puts a reference edge 0.5 ns ahead of a free-running divider edge, and the PFD's start.

    Both runs are identical until the first reference edge, after the oscillator's start-up, whose phase hangs
    on every step it takes."""
    period = 1 / corner.fref
    deck = loop_deck(corner, band, code, vtune, 1.0, PRESET_TIME, PRESET_TIME, ["v(fdiv)"])
    time, signals = simulate(corner, "loop_preset", deck, ["v(fdiv)"])
    edges = waveform.crossings(time, signals["v(fdiv)"], corner.vdd / 2, "rise")
    edges = [edge for edge in edges if edge > QUIET_TIME + period + PHASE_ERROR]
    if not edges:
        raise Failure("the divider gave no edge while the loop was open")
    # the pad's mid-edge comes half the 0.5 ns edge plus the 50 Ohm and 2 pF time constant after the source starts
    ref_delay = edges[0] - PHASE_ERROR - period - (0.25e-9 + 50 * 2e-12)
    return ref_delay, ref_delay + period / 2


def check_start(first, intended, name="the loop"):
    """Fail when the first measured error lies more than START_TOLERANCE of the intended start away from it."""
    if not abs(first - intended) <= START_TOLERANCE * abs(intended):
        raise Failure(f"{name} started {first * 1e12:.1f} ps from its reference, not {intended * 1e12:.1f} ps")


def tuning_curve(corner, band, vtune, points):
    """The preset band's points with more every 50 mV and a 20 mV pair around the start, where the step swings."""
    nearby = [vtune + offset for offset in NEARBY_POINTS]
    nearby = [v for v in nearby if min(abs(v - known) for known, _ in points) > 0.005]
    return sorted([*points, *zip(nearby, oscillator_points(corner, [(band, v) for v in nearby], LOOP_STEP))])


def loop(corner):
    # The model bench's block runs, its build and the charge table need nothing from the loop, so they go one at a
    # time beside the oscillator runs and the transient, which hold the bench's wall time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        run_loop(corner, pool, model_bench().block_parameters(pool, corner))


def run_loop(corner, pool, blocks):
    began = cpu_time()
    bench = model_bench()

    # the logic's band and code, and the vtune that puts that band on 24 x fref
    timing = blocks["timing"].result()
    pick = logic_pick(corner, blocks["pump"].result(), timing, blocks["binary"].result())
    band, code = pick["band"], pick["code"]
    pump = pool.submit(bench.add_charge_tables, corner, blocks["pump"].result(), [code])
    for number, frequency in pick["search"].items():
        print(f"f_band{number:02d}_ghz = {frequency / 1e9:.5f}")
    print(f"logic_band = {band}")
    print(f"logic_code = {code}")
    vtune = pick["vtune"]
    print(f"logic_vtune_v = {vtune:.4f}")
    curve = tuning_curve(corner, band, vtune, preset(corner, band, vtune))
    run = at_reference(corner, run_reference(corner, vtune, curve))
    print(f"run_fref_mhz = {run.fref / 1e6:.5f}")
    print(f"run_fref_shift_ppm = {(run.fref / corner.fref - 1) * 1e6:.1f}")
    varactor_resistance, cvtune, pump_capacitance = vtune_load(corner, band, code, vtune)
    print(f"vtune_capacitance_pf = {cvtune * 1e12:.4f}")
    print(f"varactor_r_ohm = {varactor_resistance:.1f}")
    print(f"pump_capacitance_ff = {pump_capacitance * 1e15:.2f}")
    loads = (cvtune, varactor_resistance, pump_capacitance)
    bias_to_vreg, ldo_to_vreg = timing["startup_us"]
    print(f"vreg_v = {timing['vreg_v']:.4f}")
    print(f"startup_us = {bias_to_vreg:.3f}")
    print(f"ldo_startup_us = {ldo_to_vreg:.3f}")
    preset_done = cpu_time()

    # whole loop on transistors
    saved = ["v(ref)", "v(fdiv)", "v(clkout)", "v(xgaurel.vtune)", "i(vdd)"]
    period = 1 / run.fref
    ref_delay, pfd_on = reference_timing(run, band, code, vtune)
    settle = SETTLE_TIMES.get(corner.name, max(SETTLE_TIMES.values()))
    stop = pfd_on + settle + JUDGED_CYCLES * period
    deck = loop_deck(run, band, code, vtune, pfd_on, ref_delay, stop, saved)
    time, signals = simulate(run, "loop", deck, saved)
    resistance, c1, _ = timing["filter"]
    settled, steady, edges, offsets = measure(run, time, signals, pfd_on, resistance * c1)
    loop_done = cpu_time()
    print(f"loop_time_us = {(edges[-1] - pfd_on) * 1e6:.3f}")
    print(f"cpu_preset_s = {preset_done - began:.1f}")
    print(f"cpu_loop_s = {loop_done - preset_done:.1f}")
    check_start(offsets[0], PHASE_ERROR)
    if not settled:
        raise Failure("the offset is still settling in the judged cycles")
    if not steady:
        raise Failure(f"the offset drifts by more than {DRIFT_LIMIT * 1e12:.1f} ps across the judged cycles about "
                      "the filter zero's tail")

    # The vtune ripple moves a single sample by up to 14 mV with where the edge falls, so the model starts from
    # the mean over the last few nanoseconds before the first compared edge.
    vtune_start = waveform.time_average(time, signals["v(xgaurel.vtune)"], edges[0] - VTUNE_START_WINDOW, edges[0])
    print(f"model_vtune_start_v = {vtune_start:.5f}")
    model = model_trajectory(run, band, code, vtune_start, pick["search"], curve, offsets[0], len(offsets),
                             timing, pump.result()[0], blocks["binary"].result(), loads)
    print(f"step_error_pct = {waveform.step_error_pct(offsets, model):.3f}")
    finished = cpu_time()
    print(f"cpu_model_s = {finished - loop_done:.1f}")
    print(f"cpu_s = {finished - began:.1f}")


def measure(corner, time, signals, pfd_on, tail_tau):
    """Print the loop's figures; return whether the offset settled before the judged cycles and held still
    across them, the edges and the offsets.

    The tail decays with at most the filter zero's time constant tail_tau (R C1), so the settled offset lies
    between the judged cycles' mean and where their trend ends, and a decay at tail_tau fitted over TAIL_CYCLES
    ends beyond it. The judged offset is the largest magnitude of the three, and the loop is steady when what the
    fit leaves holds still across the judged cycles."""
    period = 1 / corner.fref

    # judged window
    window = (time[-1] - JUDGED_CYCLES * period, time[-1])
    judged = time >= window[0]
    clock = waveform.frequency(time[judged], signals["v(clkout)"][judged], corner.vdd / 2, 24 * JUDGED_CYCLES - 2)
    print(f"freq_error_ppm = {abs(waveform.freq_error_ppm(clock, 24 * corner.fref)):.4f}")
    edges, offsets = waveform.offsets_from(time, signals["v(ref)"], signals["v(fdiv)"], corner.vdd / 2, pfd_on)
    if len(offsets) < TAIL_CYCLES + 1:
        raise Failure(f"only {len(offsets)} reference edges after the loop closed")
    last = offsets[-JUDGED_CYCLES:]
    print(f"phase_wander_ps = {waveform.peak_to_peak(last) * 1e12:.3f}")
    drift = waveform.least_squares_slope(edges[-JUDGED_CYCLES:], last)
    trend_end = last.mean() + drift * tail_tau
    tail_end, residual_drift = tail_fit(edges[-TAIL_CYCLES:], offsets[-TAIL_CYCLES:], tail_tau)
    static = max(waveform.static_offset(last), abs(trend_end), abs(tail_end))
    print(f"static_offset_ps = {static * 1e12:.3f}")
    print(f"phase_offset_ps = {last.mean() * 1e12:.3f}")
    print(f"offset_drift_ps_per_us = {drift * 1e6:.3f}")
    print(f"offset_drift_ps = {drift * (window[1] - window[0]) * 1e12:.3f}")
    print(f"offset_trend_ps = {drift * tail_tau * 1e12:.3f}")
    print(f"offset_trend_end_ps = {trend_end * 1e12:.3f}")
    print(f"offset_tail_end_ps = {tail_end * 1e12:.3f}")
    print(f"offset_residual_drift_ps = {residual_drift * (window[1] - window[0]) * 1e12:.3f}")
    power = waveform.average_power(time, signals["i(vdd)"], corner.vdd, *window)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vtune_final_v = {signals['v(xgaurel.vtune)'][-1]:.4f}")

    # step response from the start
    print(f"initial_error_ps = {offsets[0] * 1e12:.1f}")
    print(f"undershoot_ps = {max(0.0, -offsets.min() if offsets[0] > 0 else offsets.max()) * 1e12:.1f}")
    with open(corner.folder / "loop_offsets.csv", "w") as table:
        table.write("cycle,time_s,offset_s\n")
        for cycle, (edge, offset) in enumerate(zip(edges, offsets)):
            table.write(f"{cycle},{edge:.6e},{offset:.6e}\n")
    settle = waveform.settling_time(edges, offsets, last.mean(), SETTLE_TOLERANCE)
    print(f"settle_us = {settle * 1e6:.3f}")
    steady = abs(residual_drift * (window[1] - window[0])) <= DRIFT_LIMIT
    return edges[0] + settle <= window[0], steady, edges, offsets


def tail_fit(edges, offsets, tail_tau):
    """Fit offset = end + size exp(-t / tail_tau) to the edges given; return the end and the least-squares slope,
    over the last JUDGED_CYCLES edges, of what the fit leaves."""
    decay = np.exp(-(edges - edges[-1]) / tail_tau)
    basis = np.column_stack([np.ones(edges.size), decay])
    (end, size), *_ = np.linalg.lstsq(basis, offsets, rcond=None)
    residual = offsets - (end + size * decay)
    return float(end), waveform.least_squares_slope(edges[-JUDGED_CYCLES:], residual[-JUDGED_CYCLES:])


def vtune_load(corner, band, code, vtune):
    """Series resistance and capacitance of the varactors on vtune, and the pump's output capacitance, by .ac at
    the lock point.

    The VCO sits at rest with the preset band, so only its gate resistance, coupling capacitors and varactors load
    vtune; the impedance at fref is read as that resistance in series with that capacitance. The pump is idle
    with its output held at vtune, and its capacitance is read at 10 MHz. A 20 mV ramp with the oscillator running
    read 0.35 pF at ff_cold, below the 2.7 pF of the two coupling capacitors alone, so the charge of a ramp is
    not used."""
    pump_bench = pump_module()
    text = f"""* Gaurel vtune load at {corner.name}
{corner.includes()}
{controls(corner, band)}
vdd vdd 0 {corner.vdd}
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source vbg 100
vtune vtune 0 dc {vtune:.4f} ac 1
xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08 bias
xldo vdd 0 vbg ib_ldo ldo_en vreg ldo
xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil
.control
set noaskquit
op
ac lin 1 {corner.fref:.6e} {corner.fref:.6e}
let zr = real(-1/i(vtune))
let cr = -1/(2*pi*{corner.fref:.6e}*imag(-1/i(vtune)))
echo "varactor_r_ohm = $&zr"
echo "varactor_c_f = $&cr"
.endc
.end
"""
    figures = run_deck(corner, "vtune_load", text)
    resistance, varactor_capacitance = figures.get("varactor_r_ohm"), figures.get("varactor_c_f")

    levels = [("up", 0, 300), ("upb", 1, 300), ("dn", 0, 300), ("dnb", 1, 300)]
    levels += [(f"icp{bit}", (code >> bit) & 1, "1k") for bit in range(4)]
    levels += [("cal_en", 0, "1k"), ("cal_level0", 0, "1k"), ("cal_level1", 0, "1k")]
    drive = "\n".join(f"v{name} {name}_drive 0 {corner.vdd * level:.4f}\nr{name} {name}_drive {name} {ohms}"
                      for name, level, ohms in levels)
    text = f"""* Gaurel pump output capacitance at {corner.name}
{corner.includes()}
{pump_bench.bias_block(corner, pump_bench.PUMP_PORTS)}
xcharge_pump {pump_bench.PUMP_PORTS} charge_pump
vhold vpump 0 dc {vtune:.4f} ac 1
{drive}
.control
set noaskquit
op
ac lin 1 10e6 10e6
let cp = imag(-i(vhold)) / (2 * pi * 10e6)
echo "pump_c_f = $&cp"
.endc
.end
"""
    capacitance = run_deck(corner, "pump_capacitance", text).get("pump_c_f")
    if resistance is None or varactor_capacitance is None or capacitance is None:
        raise Failure("vtune load runs printed no varactor resistance or capacitance, or no pump capacitance")
    if not (10 < resistance < 1e5 and 0.1e-12 < varactor_capacitance < 50e-12 and 1e-15 < capacitance < 2e-12):
        raise Failure(f"vtune load out of reach: {resistance:.4g} Ohm, {varactor_capacitance:.4g} F, "
                      f"{capacitance:.4g} F")
    return resistance, varactor_capacitance, capacitance


def model_bench():
    """The model bench's module, for its producers and its filter measurement."""
    spec = importlib.util.spec_from_file_location("gaurel_model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pump_module():
    import pump
    return pump


def model_bands(band, curve, measured, bands=16):
    """Band tables for the model: the preset band's curve, and every other band's point at the search level.

    Manual mode never leaves the preset band, but the model wants a table for every band. A band that the preset
    did not measure takes its point between the measured ones, linear in 1/f^2 as the capacitance is."""
    if not {0, bands - 1} <= set(measured) or band not in measured:
        raise Failure(f"the band tables need bands 0, {bands - 1} and {band} measured, not {sorted(measured)}")
    known = sorted(measured)
    middle = np.interp(range(bands), known, [measured[number] ** -2 for number in known]) ** -0.5
    return [[list(point) for point in curve] if number == band else [[0.8, float(middle[number])]]
            for number in range(bands)]


def model_trajectory(corner, band, code, vtune, measured, curve, initial, cycles, timing, pump, binary, loads):
    """The model in manual mode from the loop's start, with the model bench's block parameters at the corner."""
    bench = model_bench()
    if not curve or timing.get("startup_us") is None:
        raise Failure("model comparison: the oscillator and the start-up must run on transistors")

    r, c1, c2 = timing["filter"]
    cvtune, varactor_resistance, pump_capacitance = loads
    print(f"divider_delay_ps = {timing['divider_delay'] * 1e12:.1f}")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    parameters = {
        "corner": corner.name,
        "fref_hz": corner.fref,
        "vco": {"bands": model_bands(band, curve, measured)},
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "cvtune_f": cvtune, "varactor_r_ohm": varactor_resistance,
                   "pump_c_f": pump_capacitance},
        "pfd": {"reset_s": timing["pfd_reset"]},
        "divider": {"delay_s": timing["divider_delay"]},
        "startup": {"vreg_s": timing["startup_us"][0] * 1e-6, "ldo_s": timing["startup_us"][1] * 1e-6},
        "cal_levels_v": bench.cal_levels(corner),
    }
    period = 1 / corner.fref
    case = {"fref_hz": corner.fref, "ref_duty": 0.5, "mode": "manual", "band": band, "icp": code,
            "vtune0_v": vtune, "phase_error_s": float(initial), "autorecal": False, "half_chord": False,
            "duration_s": (cycles + 2) * period}
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps({"parameters": parameters, "case": case}, indent=1))
    try:
        result = bench.simulate.run(parameters, case, folder, binary)
    except bench.simulate.ModelError as error:
        raise Failure(f"model comparison: {error}") from None
    trajectory = result["phase_error_s"]
    if result["assertions"]:
        first = result["assertions"][0]
        raise Failure(f"model comparison: assertion {first['name']} at {first['time_s'] * 1e6:.3f} us")
    if not trajectory:
        raise Failure(f"model comparison: the model gave no phase error per cycle (see {folder})")
    with open(folder / "model_offsets.csv", "w") as table:
        table.write("cycle,offset_s\n")
        for cycle, offset in enumerate(trajectory):
            table.write(f"{cycle},{offset:.6e}\n")
    return trajectory


def cpu_time():
    """CPU seconds of this script and the simulators it ran."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args()
    try:
        loop(Corner())
    except (Failure, waveform.WaveformError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
