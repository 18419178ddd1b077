#!/usr/bin/env python3
"""Gaurel loop bench: the loop at one corner from a preset band and vtune with a phase error, settling with the
oscillator and dividers as fitted stand-ins, and its first ten reference cycles on transistors alone."""

import argparse
import importlib.util
import json
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
import waveform  # noqa: E402
from common import COIL, ROOT, TOP, Corner, Failure, controls, oscillator_points, run_deck, simulate, startup  # noqa: E402

# Loop run
PHASE_ERROR = 0.5e-9
JUDGED_CYCLES = 20
# Settling before the judged cycles, from runs of this bench: the 0.5 ns start stays within 5 ps of its final
# offset 0.87 us after it at tt and 0.75 us at ff_cold. The ss_hot lock point sits lowest on the varactor curve,
# where the offset creeps back with the filter's zero for longest (1.17 us). Other conditions take the longest time.
SETTLE_TIMES = {"tt": 1.0e-6, "ss_hot": 1.2e-6, "ff_cold": 1.0e-6}
SETTLE_TOLERANCE = 5e-12
PRESET_TIME = 45e-9
QUIET_TIME = 20e-9
# The loop's maximum step, which sets nearly every step of the run. Trap integration at 42 steps a cycle reads the
# tank 0.19% low, so the preset oscillator runs use the same step.
LOOP_STEP = 10e-12
VTUNE_POINTS = (0.35, 0.5, 0.65, 0.8, 0.95, 1.1, 1.3)
NEARBY_POINTS = (-0.15, -0.1, -0.05, -0.01, 0.01, 0.05, 0.1, 0.15)
# The whole loop on the extracted VCO takes 37 CPU minutes at tt, so it settles with the oscillator and dividers
# as stand-ins fitted at the corner, and ten reference cycles on transistors from the same start show the count
# and the correction. GAUREL_WHOLE_LOOP=1 runs the whole loop on transistors instead.
TRANSISTOR_CYCLES = 10
POWER_CYCLES = 5
STAND_IN_LINES = ("xvco", "xcoil", "xdiv2_cml", "xdiv2_tspc", "xdiv6_tspc", "xout_buffer")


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
    """The band whose 0.8 V frequency lies nearest 24 x fref, and the vtune that puts it there."""
    target = 24 * corner.fref
    middle = dict(enumerate(oscillator_points(corner, [(band, 0.8) for band in range(16)], LOOP_STEP)))
    band = min(middle, key=lambda b: abs(middle[b] - target))
    others = [v for v in VTUNE_POINTS if v != 0.8]
    points = sorted([(0.8, middle[band]), *zip(others, oscillator_points(corner, [(band, v) for v in others], LOOP_STEP))])
    for (v_low, f_low), (v_high, f_high) in zip(points, points[1:]):
        if min(f_low, f_high) <= target <= max(f_low, f_high):
            return band, v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low), middle, points
    raise Failure(f"band {band} does not reach {target / 1e9:.4f} GHz between vtune "
                  f"{points[0][0]} and {points[-1][0]} V ({points[0][1] / 1e9:.4f} to {points[-1][1] / 1e9:.4f} GHz)")


def stand_in(curve, delay, vdd, load):
    """Oscillator and divider chain as one event-driven stand-in, with the measured tuning curve, chain delay and
    load on vtune (the varactors' capacitance behind their series resistance).

    The dividers count the oscillator's own events, because an analog-to-event bridge on the tank would put up
    to a time step of jitter on every fdiv edge."""
    capacitance, resistance = load
    controls_v = " ".join(f"{v:.5f}" for v, _ in curve)
    frequencies = " ".join(f"{f:.6e}" for _, f in curve)
    return f""".subckt oscillator_divider vtune VSS fcnt fdiv
rvaractor vtune varactor {resistance:.4g}
cvaractor varactor VSS {capacitance:.4e}
aoscillator vtune clock oscillator
.model oscillator d_osc(cntl_array=[{controls_v}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
ahalf clock div2 halve
ahalf_again div2 div4 halve
ahalf_last div4 div8 halve
.model halve d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
athird div8 div24 third
.model third d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay={delay:.4e} fall_delay={delay:.4e})
aout [div8 div24] [fcnt fdiv] output
.model output dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.ends oscillator_divider
"""


def stand_in_includes(corner, curve, chain_delay, load):
    """The corner and cells, with the analog top's oscillator, coil, dividers and output buffer swapped for the
    stand-in. The output buffer drives nothing in the loop, and on a 2.4 GHz tank drive it took 90% of the run."""
    text = TOP.read_text()
    for name in STAND_IN_LINES:
        text, count = re.subn(rf"^{name} [^\n]*\n", "", text, flags=re.M)
        if count != 1:
            raise Failure(f"{TOP} has {count} instances named {name}")
    text, count = re.subn(r"^\.ends gaurel_analog", "xclock vtune VSS fcnt fdiv oscillator_divider\n"
                          "rclkout_rest CLKOUT VSS 1meg\n.ends gaurel_analog", text, flags=re.M)
    if count != 1:
        raise Failure(f"{TOP} has no end of gaurel_analog")
    # the bridge's 40 ps edge reaches mid-swing 20 ps after the event
    delay = max(chain_delay - 20e-12, 1e-12)
    swapped = corner.folder / "gaurel_analog_stand_in.spice"
    swapped.write_text(stand_in(curve, delay, corner.vdd, load) + text)
    return "\n".join(f".include {path}" for path in (corner.header, corner.netlist, COIL, swapped))


def loop_deck(corner, band, vtune, pfd_on, ref_delay, stop, save, includes=None):
    return f"""* Gaurel loop at {corner.name}
{includes or corner.includes(top=True)}
{top(corner, band, 8, f"pulse(0 {corner.vdd} {pfd_on:.6e} 100p 100p 1 2)", ref_delay)}
.ic v(xgaurel.vtune)={vtune:.5f} v(xgaurel.tank_p)=0.05 v(xgaurel.tank_n)=-0.05
.save {' '.join(save)}
.options method=trap
.tran {LOOP_STEP:.3e} {stop:.6e} 0 {LOOP_STEP:.3e}
"""


def reference_timing(corner, band, vtune, includes=None):
    """Reference delay that puts a reference edge 0.5 ns ahead of a free-running divider edge, and the PFD's start.

    Both runs are identical until the first reference edge, after the oscillator's start-up, whose phase hangs
    on every step it takes."""
    period = 1 / corner.fref
    deck = loop_deck(corner, band, vtune, 1.0, PRESET_TIME, PRESET_TIME, ["v(fdiv)"], includes)
    time, signals = simulate(corner, "loop_preset" if includes is None else "settling_preset", deck, ["v(fdiv)"])
    edges = waveform.crossings(time, signals["v(fdiv)"], corner.vdd / 2, "rise")
    edges = [edge for edge in edges if edge > QUIET_TIME + period + PHASE_ERROR]
    if not edges:
        raise Failure("the divider gave no edge while the loop was open")
    # the pad's mid-edge comes half the 0.5 ns edge plus the 50 Ohm and 2 pF time constant after the source starts
    ref_delay = edges[0] - PHASE_ERROR - period - (0.25e-9 + 50 * 2e-12)
    return ref_delay, ref_delay + period / 2


def tuning_curve(corner, band, vtune, points):
    """The preset band's points with more every 50 mV and a 20 mV pair around the start, where the step swings."""
    nearby = [vtune + offset for offset in NEARBY_POINTS]
    nearby = [v for v in nearby if min(abs(v - known) for known, _ in points) > 0.005]
    return sorted([*points, *zip(nearby, oscillator_points(corner, [(band, v) for v in nearby], LOOP_STEP))])


def loop(corner):
    began = cpu_time()
    period = 1 / corner.fref
    whole = os.environ.get("GAUREL_WHOLE_LOOP") == "1"

    final, bias_to_vreg, ldo_to_vreg = startup(corner)
    started = (bias_to_vreg, ldo_to_vreg)
    print(f"vreg_v = {final:.4f}")
    print(f"startup_us = {bias_to_vreg:.3f}")
    print(f"ldo_startup_us = {ldo_to_vreg:.3f}")

    band, vtune, middle, points = preset(corner)
    for number, frequency in middle.items():
        print(f"f_band{number:02d}_ghz = {frequency / 1e9:.5f}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    curve = tuning_curve(corner, band, vtune, points)
    chain_delay = model_bench().producer("blocks", "divider_delay")(corner)
    print(f"divider_delay_ps = {chain_delay * 1e12:.1f}")
    varactor_resistance, cvtune, pump_capacitance = vtune_load(corner, band, vtune)
    print(f"vtune_capacitance_pf = {cvtune * 1e12:.4f}")
    print(f"varactor_r_ohm = {varactor_resistance:.1f}")
    print(f"pump_capacitance_ff = {pump_capacitance * 1e15:.2f}")
    loads = (cvtune, varactor_resistance, pump_capacitance)
    preset_done = cpu_time()

    signals_saved = ["v(ref)", "v(fdiv)", "v(clkout)", "v(xgaurel.vtune)", "i(vdd)"]
    settle_stop = lambda pfd_on: pfd_on + SETTLE_TIMES.get(corner.name, max(SETTLE_TIMES.values())) + JUDGED_CYCLES * period
    if whole:
        print("loop.py: every figure from the whole loop on transistors")
        ref_delay, pfd_on = reference_timing(corner, band, vtune)
        time, signals = simulate(corner, "loop", loop_deck(corner, band, vtune, pfd_on, ref_delay, settle_stop(pfd_on),
                                                           signals_saved), signals_saved)
        settled, edges, offsets = measure(corner, time, signals, pfd_on, transistors=True)
        transistor_done = settling_done = cpu_time()
    else:
        print("loop.py: lock, phase, settling and model figures from the settling run with the oscillator and "
              "dividers as stand-ins fitted at this corner; power, count and correction from ten reference cycles "
              "on transistors alone from the same start")
        ref_delay, pfd_on = reference_timing(corner, band, vtune)
        stop = pfd_on + (TRANSISTOR_CYCLES + 0.5) * period
        time, signals = simulate(corner, "loop", loop_deck(corner, band, vtune, pfd_on, ref_delay, stop, signals_saved),
                                 signals_saved)
        early = transistor_cycles(corner, time, signals, pfd_on)
        transistor_done = cpu_time()

        includes = stand_in_includes(corner, curve, chain_delay, (cvtune, varactor_resistance))
        ref_delay, pfd_on = reference_timing(corner, band, vtune, includes)
        time, signals = simulate(corner, "settling", loop_deck(corner, band, vtune, pfd_on, ref_delay,
                                                               settle_stop(pfd_on), signals_saved, includes),
                                 signals_saved)
        settled, edges, offsets = measure(corner, time, signals, pfd_on, transistors=False)
        count = min(len(early), len(offsets))
        print(f"stand_in_departure_ps = {np.max(np.abs(early[:count] - offsets[:count])) * 1e12:.2f}")
        settling_done = cpu_time()
    print(f"loop_time_us = {(edges[-1] - pfd_on) * 1e6:.3f}")
    print(f"cpu_preset_s = {preset_done - began:.1f}")
    print(f"cpu_transistor_s = {transistor_done - preset_done:.1f}")
    print(f"cpu_settling_s = {settling_done - transistor_done:.1f}")
    if not settled:
        raise Failure("the offset is still settling in the judged cycles")

    # The model starts from the loop's vtune just ahead of the first compared edge, with its initial error.
    vtune_start = float(signals["v(xgaurel.vtune)"][time < edges[0] - 1e-9][-1])
    model = model_trajectory(corner, band, vtune_start, middle, curve, offsets[0], len(offsets), started,
                             chain_delay, loads)
    print(f"step_error_pct = {waveform.step_error_pct(offsets, model):.3f}")
    finished = cpu_time()
    print(f"cpu_model_s = {finished - settling_done:.1f}")
    print(f"cpu_s = {finished - began:.1f}")


def transistor_cycles(corner, time, signals, pfd_on):
    """Ten reference cycles on transistors: 24 output cycles in every divider cycle, the phase error corrected
    in the right direction, and the power over the last cycles. Returns the edge offsets."""
    period = 1 / corner.fref
    edges, offsets = waveform.offsets_from(time, signals["v(ref)"], signals["v(fdiv)"], corner.vdd / 2, pfd_on)
    if len(offsets) < TRANSISTOR_CYCLES:
        raise Failure(f"only {len(offsets)} reference edges in the transistor run")
    ratios = divide_ratios(time, signals["v(fdiv)"], signals["v(clkout)"], corner.vdd / 2, pfd_on)
    print(f"transistor_divide_min = {min(ratios)}")
    print(f"transistor_divide_max = {max(ratios)}")
    correction = correction_fraction(offsets)
    print(f"transistor_correction = {correction:.4f}")
    if min(ratios) != 24 or max(ratios) != 24:
        raise Failure(f"the transistor run counts {sorted(set(ratios))} output cycles a divider cycle, not 24")
    if not 0 < correction < 1:
        raise Failure(f"the transistor run's phase error went from {offsets[0] * 1e12:.1f} to "
                      f"{offsets[-1] * 1e12:.1f} ps, not towards zero")
    window = (edges[-1] - POWER_CYCLES * period, edges[-1])
    power = waveform.average_power(time, signals["i(vdd)"], corner.vdd, *window)
    print(f"power_mw = {power * 1e3:.3f}")
    return offsets


def divide_ratios(time, fdiv, output, level, start):
    """Output rising edges in each whole divider cycle after start."""
    boundaries = waveform.crossings(time, fdiv, level, "rise")
    boundaries = boundaries[boundaries >= start]
    if len(boundaries) < 2:
        raise Failure("fewer than two divider edges to count output cycles between")
    rising = waveform.crossings(time, output, level, "rise")
    return [int(np.count_nonzero((rising >= low) & (rising < high))) for low, high in zip(boundaries, boundaries[1:])]


def correction_fraction(offsets):
    """How much of the first edge offset is left at the last one, as a fraction of the first (0 to 1 means a
    correction of the right sign that has not overshot)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)) or offsets[0] == 0:
        raise Failure("the correction needs two or more finite offsets and a nonzero first one")
    return float(offsets[-1] / offsets[0])


def measure(corner, time, signals, pfd_on, transistors):
    """Print the loop's figures; return whether the offset settled before the judged cycles."""
    period = 1 / corner.fref

    # judged window
    window = (time[-1] - JUDGED_CYCLES * period, time[-1])
    judged = time >= window[0]
    if transistors:
        clock = waveform.frequency(time[judged], signals["v(clkout)"][judged], corner.vdd / 2, 24 * JUDGED_CYCLES - 2)
    else:
        # the stand-in divides its own events by exactly 24
        clock = 24 * waveform.frequency(time[judged], signals["v(fdiv)"][judged], corner.vdd / 2, JUDGED_CYCLES - 2)
    print(f"freq_error_ppm = {abs(waveform.freq_error_ppm(clock, 24 * corner.fref)):.4f}")
    edges, offsets = waveform.offsets_from(time, signals["v(ref)"], signals["v(fdiv)"], corner.vdd / 2, pfd_on)
    if len(offsets) < JUDGED_CYCLES + 1:
        raise Failure(f"only {len(offsets)} reference edges after the loop closed")
    last = offsets[-JUDGED_CYCLES:]
    print(f"phase_wander_ps = {waveform.peak_to_peak(last) * 1e12:.3f}")
    print(f"static_offset_ps = {waveform.static_offset(last) * 1e12:.3f}")
    print(f"phase_offset_ps = {last.mean() * 1e12:.3f}")
    if transistors:
        drawn = waveform.average_power(time, signals["i(vdd)"], corner.vdd, *window)
        print(f"power_mw = {drawn * 1e3:.3f}")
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
    return edges[0] + settle <= window[0], edges, offsets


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


def model_trajectory(corner, band, vtune, middle, curve, initial, cycles, startup, divider_delay, loads):
    """The model in manual mode from the loop's start, with parameters measured at the corner."""
    bench = model_bench()
    pump = bench.producer("pump", "pump_parameters")(corner)
    pfd_reset = bench.producer("blocks", "pfd_reset")(corner)
    if not curve or startup is None:
        raise Failure("model comparison: the oscillator and the start-up must run on transistors")

    r, c1, c2 = bench.loop_filter(corner)
    cvtune, varactor_resistance, pump_capacitance = loads
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    # only the preset band runs, so the others carry their 0.8 V point alone
    bands = [[list(point) for point in curve] if number == band else [[0.8, middle[number]]] for number in range(16)]
    parameters = {
        "corner": corner.name,
        "fref_hz": corner.fref,
        "vco": {"bands": bands},
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "cvtune_f": cvtune, "varactor_r_ohm": varactor_resistance,
                   "pump_c_f": pump_capacitance},
        "pfd": {"reset_s": pfd_reset},
        "divider": {"delay_s": divider_delay},
        "startup": {"vreg_s": startup[0] * 1e-6, "ldo_s": startup[1] * 1e-6},
        "cal_levels_v": [corner.vbg / 3, 2 * corner.vbg / 3, corner.vbg],
    }
    period = 1 / corner.fref
    case = {"fref_hz": corner.fref, "ref_duty": 0.5, "mode": "manual", "band": band, "icp": 8,
            "vtune0_v": vtune, "phase_error_s": float(initial), "autorecal": False, "half_chord": False,
            "duration_s": (cycles + 2) * period}
    folder = corner.folder / "model"
    folder.mkdir(exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps({"parameters": parameters, "case": case}, indent=1))
    try:
        result = bench.simulate.run(parameters, case, folder)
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
