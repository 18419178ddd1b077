#!/usr/bin/env python3
"""Gaurel loop bench: the whole loop on transistors at one corner, from a preset band and vtune with a phase
error, and the model from the same start."""

import argparse
import importlib.util
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import waveform  # noqa: E402
from common import ROOT, Corner, Failure, controls, nearest_band, oscillator_points, run_deck, simulate  # noqa: E402

# Loop run
PHASE_ERROR = 0.5e-9
JUDGED_CYCLES = 20
# Settling before the judged cycles, from 2 us runs of this bench. The offset enters 5 ps of its final value within
# 1.4 us, but the filter zero's tail keeps it creeping for longer, and the drift across 20 cycles stays within
# DRIFT_LIMIT only from 1.43 us on at tt and 1.67 us at ss_hot. With the pump of lvt up switches ff_cold undershoots
# by 133 ps and still drifts 4.2 ps across the cycles after 0.9 us, with a tail of about 0.17 us. Other conditions
# take the longest time.
SETTLE_TIMES = {"tt": 1.45e-6, "ss_hot": 1.7e-6, "ff_cold": 1.5e-6}
SETTLE_TOLERANCE = 5e-12
# a fifth of the specification's 5 ps spread, so that the spread row judges ripple rather than the tail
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


def preset(corner):
    """The band whose 0.8 V frequency lies nearest 24 x fref, the vtune that puts it there, the bands measured on
    the way and the preset band's points."""
    target = 24 * corner.fref
    band, measured = nearest_band(target, lambda points: oscillator_points(corner, points, LOOP_STEP))
    others = [v for v in VTUNE_POINTS if v != 0.8]
    points = sorted([(0.8, measured[band]), *zip(others, oscillator_points(corner, [(band, v) for v in others], LOOP_STEP))])
    for (v_low, f_low), (v_high, f_high) in zip(points, points[1:]):
        if min(f_low, f_high) <= target <= max(f_low, f_high):
            return band, v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low), measured, points
    raise Failure(f"band {band} does not reach {target / 1e9:.4f} GHz between vtune "
                  f"{points[0][0]} and {points[-1][0]} V ({points[0][1] / 1e9:.4f} to {points[-1][1] / 1e9:.4f} GHz)")


def loop_deck(corner, band, vtune, pfd_on, ref_delay, stop, save):
    # KLU takes 0.7 to 0.8 of Sparse's time on the whole loop. On the 45 ns preset run and the first 250 ns of the
    # loop at tt it gave the same time points, with waveforms within 25 nV.
    return f"""* Gaurel loop at {corner.name}
{corner.includes(top=True)}
{top(corner, band, 8, f"pulse(0 {corner.vdd} {pfd_on:.6e} 100p 100p 1 2)", ref_delay)}
.ic v(xgaurel.vtune)={vtune:.5f} v(xgaurel.tank_p)=0.05 v(xgaurel.tank_n)=-0.05
.save {' '.join(save)}
.options method=trap klu
.tran {LOOP_STEP:.3e} {stop:.6e} 0 {LOOP_STEP:.3e}
"""


def reference_timing(corner, band, vtune):
    """Reference delay that puts a reference edge 0.5 ns ahead of a free-running divider edge, and the PFD's start.

    Both runs are identical until the first reference edge, after the oscillator's start-up, whose phase hangs
    on every step it takes."""
    period = 1 / corner.fref
    deck = loop_deck(corner, band, vtune, 1.0, PRESET_TIME, PRESET_TIME, ["v(fdiv)"])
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
    # The model bench's block runs and its build need nothing from the loop, so they go one at a time beside the
    # preset and the transient, which hold the bench's wall time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        run_loop(corner, model_bench().block_parameters(pool, corner))


def run_loop(corner, blocks):
    began = cpu_time()
    period = 1 / corner.fref

    # preset
    band, vtune, measured, points = preset(corner)
    for number, frequency in measured.items():
        print(f"f_band{number:02d}_ghz = {frequency / 1e9:.5f}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    curve = tuning_curve(corner, band, vtune, points)
    varactor_resistance, cvtune, pump_capacitance = vtune_load(corner, band, vtune)
    print(f"vtune_capacitance_pf = {cvtune * 1e12:.4f}")
    print(f"varactor_r_ohm = {varactor_resistance:.1f}")
    print(f"pump_capacitance_ff = {pump_capacitance * 1e15:.2f}")
    loads = (cvtune, varactor_resistance, pump_capacitance)
    timing = blocks["timing"].result()
    bias_to_vreg, ldo_to_vreg = timing["startup_us"]
    print(f"vreg_v = {timing['vreg_v']:.4f}")
    print(f"startup_us = {bias_to_vreg:.3f}")
    print(f"ldo_startup_us = {ldo_to_vreg:.3f}")
    preset_done = cpu_time()

    # whole loop on transistors
    saved = ["v(ref)", "v(fdiv)", "v(clkout)", "v(xgaurel.vtune)", "i(vdd)"]
    ref_delay, pfd_on = reference_timing(corner, band, vtune)
    settle = SETTLE_TIMES.get(corner.name, max(SETTLE_TIMES.values()))
    stop = pfd_on + settle + JUDGED_CYCLES * period
    time, signals = simulate(corner, "loop", loop_deck(corner, band, vtune, pfd_on, ref_delay, stop, saved), saved)
    settled, steady, edges, offsets = measure(corner, time, signals, pfd_on)
    loop_done = cpu_time()
    print(f"loop_time_us = {(edges[-1] - pfd_on) * 1e6:.3f}")
    print(f"cpu_preset_s = {preset_done - began:.1f}")
    print(f"cpu_loop_s = {loop_done - preset_done:.1f}")
    check_start(offsets[0], PHASE_ERROR)
    if not settled:
        raise Failure("the offset is still settling in the judged cycles")
    if not steady:
        raise Failure(f"the offset drifts by more than {DRIFT_LIMIT * 1e12:.1f} ps across the judged cycles")

    # The vtune ripple moves a single sample by up to 14 mV with where the edge falls, so the model starts from
    # the mean over the last few nanoseconds before the first compared edge.
    vtune_start = waveform.time_average(time, signals["v(xgaurel.vtune)"], edges[0] - VTUNE_START_WINDOW, edges[0])
    print(f"model_vtune_start_v = {vtune_start:.5f}")
    model = model_trajectory(corner, band, vtune_start, measured, curve, offsets[0], len(offsets), timing,
                             blocks["pump"].result(), blocks["binary"].result(), loads)
    print(f"step_error_pct = {waveform.step_error_pct(offsets, model):.3f}")
    finished = cpu_time()
    print(f"cpu_model_s = {finished - loop_done:.1f}")
    print(f"cpu_s = {finished - began:.1f}")


def measure(corner, time, signals, pfd_on):
    """Print the loop's figures; return whether the offset settled before the judged cycles and held still
    across them, the edges and the offsets."""
    period = 1 / corner.fref

    # judged window
    window = (time[-1] - JUDGED_CYCLES * period, time[-1])
    judged = time >= window[0]
    clock = waveform.frequency(time[judged], signals["v(clkout)"][judged], corner.vdd / 2, 24 * JUDGED_CYCLES - 2)
    print(f"freq_error_ppm = {abs(waveform.freq_error_ppm(clock, 24 * corner.fref)):.4f}")
    edges, offsets = waveform.offsets_from(time, signals["v(ref)"], signals["v(fdiv)"], corner.vdd / 2, pfd_on)
    if len(offsets) < JUDGED_CYCLES + 1:
        raise Failure(f"only {len(offsets)} reference edges after the loop closed")
    last = offsets[-JUDGED_CYCLES:]
    print(f"phase_wander_ps = {waveform.peak_to_peak(last) * 1e12:.3f}")
    print(f"static_offset_ps = {waveform.static_offset(last) * 1e12:.3f}")
    print(f"phase_offset_ps = {last.mean() * 1e12:.3f}")
    drift = waveform.least_squares_slope(edges[-JUDGED_CYCLES:], last)
    print(f"offset_drift_ps_per_us = {drift * 1e6:.3f}")
    print(f"offset_drift_ps = {drift * (window[1] - window[0]) * 1e12:.3f}")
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
    steady = abs(drift * (window[1] - window[0])) <= DRIFT_LIMIT
    return edges[0] + settle <= window[0], steady, edges, offsets


def vtune_load(corner, band, vtune):
    """Series resistance and capacitance of the varactors on vtune, and the pump's output capacitance, by .ac at
    the lock point.

    The VCO sits at rest with the preset band, so only its gate resistance, coupling capacitors and varactors load
    vtune; the impedance at fref is read as that resistance in series with that capacitance. The pump is idle
    with its output held at vtune, and its capacitance is read at 10 MHz. A 20 mV ramp with the oscillator running
    read 0.35 pF at ff_cold, below the 2.7 pF of the two coupling capacitors alone, so the charge of a ramp is
    not used."""
    import pump as pump_bench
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

    drive = "\n".join(f"v{name} {name}_drive 0 {corner.vdd * level:.4f}\nr{name} {name}_drive {name} {ohms}"
                      for name, level, ohms in (("up", 0, 300), ("upb", 1, 300), ("dn", 0, 300), ("dnb", 1, 300),
                                                ("icp0", 0, "1k"), ("icp1", 0, "1k"), ("icp2", 0, "1k"),
                                                ("icp3", 1, "1k"), ("cal_en", 0, "1k"), ("cal_level0", 0, "1k"),
                                                ("cal_level1", 0, "1k")))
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


def model_bands(band, curve, measured, bands=16):
    """Band tables for the model: the preset band's curve, and every other band's 0.8 V point.

    Manual mode never leaves the preset band, but the model wants a table for every band. A band that the preset
    did not measure takes its point between the measured ones, linear in 1/f^2 as the capacitance is."""
    if not {0, bands - 1} <= set(measured) or band not in measured:
        raise Failure(f"the band tables need bands 0, {bands - 1} and {band} measured, not {sorted(measured)}")
    known = sorted(measured)
    middle = np.interp(range(bands), known, [measured[number] ** -2 for number in known]) ** -0.5
    return [[list(point) for point in curve] if number == band else [[0.8, float(middle[number])]]
            for number in range(bands)]


def model_trajectory(corner, band, vtune, measured, curve, initial, cycles, timing, pump, binary, loads):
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
    case = {"fref_hz": corner.fref, "ref_duty": 0.5, "mode": "manual", "band": band, "icp": 8,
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
