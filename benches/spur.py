#!/usr/bin/env python3
"""Reference spur of the PFD, pump and filter on transistors in lock, with the VCO's vtune load and gain."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from common import Corner, Failure, controls, run_deck  # noqa: E402
from pump import bias_block, top_instances  # noqa: E402

# (settling, judged) cycles. The net charge a cycle settles within 0.2 fC after one cycle, and at tt the final
# run's spur moved by 0.005 dB from (3, 12) to (2, 10).
SEARCH_CYCLES = (2, 1)
FINAL_CYCLES = (2, 10)
FOURIER_CYCLES = 10
FIRST_EDGE = 2e-9
MAX_STEP = 10e-12
FIRST_OFFSET = 0.25e-9
OFFSET_TRY = 30e-12
CHARGE_TOLERANCE = 1e-15
SEARCH_RUNS = 2
FINAL_RUNS = 2
RESISTOR_LENGTHS = (5.0, 20.0)
CAPACITOR_SIDES = (20.0, 40.0)


# Fourier and sideband arithmetic

def harmonic_amplitudes(time, values, frequency, cycles, harmonics=(1, 2), points=2000):
    """Peak amplitude of each harmonic of frequency over the last whole cycles, after removing a linear drift.

    The drift is the straight line through the cycle means, which a periodic signal plus a ramp fits exactly."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise waveform.WaveformError("time and values must be equal one-dimensional arrays")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise waveform.WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise waveform.WaveformError("time does not increase")
    if not frequency > 0 or cycles < 2 or int(cycles) != cycles:
        raise waveform.WaveformError(f"need a positive frequency and two or more whole cycles, not {frequency}, {cycles}")
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise waveform.WaveformError(f"waveform is {(time[-1] - time[0]) / period:.2f} cycles long, {cycles} needed")
    step = period / points
    grid = start + (np.arange(cycles * points) + 0.5) * step
    sampled = np.interp(grid, time, values).reshape(cycles, points)

    means = sampled.mean(axis=1)
    middles = start + (np.arange(cycles) + 0.5) * period
    slope, intercept = np.polyfit(middles - middles.mean(), means, 1)
    flat = (sampled - slope * (grid.reshape(cycles, points) - middles.mean())).ravel()

    phases = 2 * np.pi * frequency * (grid - start)
    return [2 * abs(np.mean(flat * np.exp(-1j * harmonic * phases))) for harmonic in harmonics]


def sideband_dbc(gain_hz_per_v, amplitude_v, offset_hz):
    """Narrow-band FM: a tone of amplitude A on vtune gives sidebands of K A / (2 f) against the carrier."""
    if not (gain_hz_per_v > 0 and offset_hz > 0 and amplitude_v >= 0):
        raise ValueError(f"need a positive gain and offset and an amplitude, not {gain_hz_per_v}, {offset_hz}, {amplitude_v}")
    if amplitude_v == 0:
        return -math.inf
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * offset_hz))


def reference_spur(time, vtune, fref, gain_hz_per_v, cycles=FOURIER_CYCLES):
    """The larger of the sidebands at fref and 2 fref, with both components (V) and both sidebands (dBc)."""
    first, second = harmonic_amplitudes(time, vtune, fref, cycles)
    sidebands = (sideband_dbc(gain_hz_per_v, first, fref), sideband_dbc(gain_hz_per_v, second, 2 * fref))
    return max(sidebands), (first, second), sidebands


# Transistor runs

def next_offset(tried, gain_a=None):
    """Where fdiv goes next, from the (offset, net charge per cycle) runs so far: the last offset if its charge is
    within tolerance, after the first run a fixed step or, given the pump's gain, the step that cancels the charge,
    else the secant through the last two."""
    if not tried:
        raise Failure("no run to take the divider's offset from")
    offset, charge = tried[-1]
    if abs(charge) < CHARGE_TOLERANCE:
        return offset
    if len(tried) == 1 or tried[-2][0] == offset:
        return offset + (charge / gain_a if gain_a else OFFSET_TRY)
    (d0, q0), (d1, q1) = tried[-2], tried[-1]
    if q1 == q0:
        raise Failure(f"net charge does not move with the divider's offset ({q0 * 1e15:.3f} fC)")
    return d1 - q1 * (d1 - d0) / (q1 - q0)


def vco_load(corner, vtune_v):
    """Gate resistance and varactor capacitance on vtune at the operating point, with kit parts sized to match.

    The VCO is measured at rest (no oscillation), by .ac at 1 MHz for the capacitance and at fref for the series
    resistance. Reference res_high_po and cap_mim_m3_1 of two sizes in the same run give the kit's values at the
    corner, so that the stand-ins carry the measured values and not their nominal ones."""
    instances = top_instances(["xbias", "xldo", "xvco", "xcoil"])
    used = " ".join(instances[name] for name in ("xldo", "xvco"))
    references = [f"vres{n} res{n} 0 dc 0 ac 1\nxres{n} res{n} 0 0 sky130_fd_pr__res_high_po W=1.41 L={length}"
                  for n, length in enumerate(RESISTOR_LENGTHS)]
    references += [f"vcap{n} cap{n} 0 dc 0 ac 1\nxcap{n} cap{n} 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1"
                   for n, side in enumerate(CAPACITOR_SIDES)]
    ac_steps = []
    for name, frequency in (("low", 1e6), ("fref", corner.fref)):
        ac_steps += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                     "let zr = real(-1/i(vvtune))", "let zi = imag(-1/i(vvtune))",
                     f'echo "vco_real_{name} = $&zr"', f'echo "vco_imag_{name} = $&zi"']
        for n in range(2):
            ac_steps += [f"let rr = real(-1/i(vres{n}))", f"let cc = 1/(2*pi*{frequency:.6e}*imag(1/i(vcap{n})))",
                         f'echo "res_{n}_{name} = $&rr"', f'echo "cap_{n}_{name} = $&cc"']
    text = f"""* Gaurel VCO load on vtune at {corner.name}
{corner.includes()}
{bias_block(corner, used, enable=False)}
{controls(corner, 8)}
{instances['xldo']}
{instances['xvco']}
{instances['xcoil']}
vvtune vtune 0 dc {vtune_v:.4f} ac 1
{chr(10).join(references)}
.control
set noaskquit
op
{chr(10).join(ac_steps)}
.endc
.end
"""
    figures = run_deck(corner, "spur_vco_load", text)
    try:
        resistance = figures["vco_real_fref"]
        capacitance = 1 / (2 * math.pi * 1e6 * -figures["vco_imag_low"])
        resistors = [figures[f"res_{n}_low"] for n in range(2)]
        capacitors = [figures[f"cap_{n}_low"] for n in range(2)]
    except KeyError as missing:
        raise Failure(f"VCO load run printed no {missing}") from None
    if not (0 < resistance < 1e5 and 0.5e-12 < capacitance < 20e-12):
        raise Failure(f"VCO load out of reach: {resistance:.0f} Ohm, {capacitance * 1e12:.2f} pF")

    # resistance linear in length, capacitance linear in area plus perimeter
    per_length = (resistors[1] - resistors[0]) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
    heads = resistors[0] - per_length * RESISTOR_LENGTHS[0]
    length = (resistance - heads) / per_length
    (a1, a2), (c1, c2) = CAPACITOR_SIDES, capacitors
    area, edge = np.linalg.solve([[a1 * a1, 4 * a1], [a2 * a2, 4 * a2]], [c1, c2])
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance)) / (2 * area)
    if length < 0.5 or side < 2:
        raise Failure(f"no kit stand-in for {resistance:.0f} Ohm and {capacitance * 1e12:.2f} pF")
    return resistance, capacitance, length, side


def spur_deck(corner, code, vtune_v, load, offset, cycles):
    period = 1 / corner.fref
    stop = FIRST_EDGE + sum(cycles) * period
    _, _, length, side = load
    instances = top_instances(["xpfd", "xcharge_pump", "xloop_filter"])
    pump = instances["xcharge_pump"].split()
    if pump[-2] != "vtune":
        raise Failure(f"the top's pump instance does not end on vtune: {instances['xcharge_pump']}")
    pump[-2] = "vpump"
    used = " ".join([instances["xpfd"], " ".join(pump)])
    logic = controls(corner, 0, code, pfd_en=f"{corner.vdd}")
    return f"""* Gaurel reference spur at {corner.name}
{corner.includes()}
{bias_block(corner, used, enable=False)}
{logic}
{instances['xpfd']}
{' '.join(pump)}
vsense vpump vtune 0
{instances['xloop_filter']}

* varactors behind their gate resistors, as measured on the VCO at this vtune
xrvco vtune vgate VSS sky130_fd_pr__res_high_po W=1.41 L={length:.3f}
xcvco vgate VSS sky130_fd_pr__cap_mim_m3_1 W={side:.3f} L={side:.3f} MF=1

* reference through 50 Ohm onto the pad
vref ref_source 0 pulse(0 {corner.vdd} {FIRST_EDGE:.6e} 0.5n 0.5n {period / 2 - 0.5e-9:.6e} {period:.6e})
rref ref_source REF 50
cpad REF 0 2p

* divider output stage on its own supply, into the detector and the logic's input
vdrive vdd_drive 0 {corner.vdd}
vfdiv fdiv_source 0 pulse({corner.vdd} 0 {FIRST_EDGE + offset:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})
xpdrive fdiv fdiv_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 L=0.15 W=2
xndrive fdiv fdiv_source 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
cwire fdiv 0 5f
xplogic fdiv_load fdiv VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15
xnlogic fdiv_load fdiv 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

.ic v(vtune)={vtune_v:.4f} v(xloop_filter.vz)={vtune_v:.4f} v(vgate)={vtune_v:.4f}
.save v(vtune) v(vgate) i(vsense) v(REF) v(fdiv)
.options method=trap
.tran 2p {stop:.6e} 0 {MAX_STEP:.3e}
"""


def run_spur_case(corner, name, code, vtune_v, load, offset, cycles):
    """One run: the net charge per cycle over the judged cycles, and the waveforms."""
    signals = ["v(vtune)", "v(vgate)", "i(vsense)", "v(ref)", "v(fdiv)"]
    data = corner.folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    text = spur_deck(corner, code, vtune_v, load, offset, cycles)
    run_deck(corner, name, text + f".control\nset wr_vecnames\nrun\nwrdata {data} {' '.join(signals)}\n.endc\n.end\n")
    time, values = waveform.read_wrdata(data, signals)
    period = 1 / corner.fref
    judged = time >= time[-1] - cycles[1] * period
    charge = np.trapezoid(values["i(vsense)"][judged], time[judged]) / cycles[1]
    return charge, time, values


def spur(corner, gain_hz_per_v, vtune_v, icp, start=None):
    """Reference spur in dBc at this corner, gain and lock point: the larger of the fref and 2 fref sidebands."""
    figures = spur_figures(corner, gain_hz_per_v, vtune_v, icp, start)
    return figures["spur_dbc"]


def spur_figures(corner, gain_hz_per_v, vtune_v, icp, start=None):
    """The spur's figures. start, where given, is fdiv's offset from REF at the sources that the pump's charge table
    expects to give zero net charge, with the pump's gain there (A)."""
    if not (gain_hz_per_v > 0 and 0.2 < vtune_v < 1.4):
        raise Failure(f"no spur run for gain {gain_hz_per_v} Hz/V at vtune {vtune_v} V")
    if icp not in range(16):
        raise Failure(f"pump code {icp} is not one of 0 to 15")
    code = icp
    load = vco_load(corner, vtune_v)

    # fdiv placed where the net charge per cycle is zero. Given a start, one short run there and a step of its
    # charge over the pump's gain; else the secant through two short runs a fixed step apart, which both start at
    # once (the second is dropped where the first lands within tolerance). The net charge is close to linear in the
    # offset, so the final run normally lands within tolerance; where it does not, the secant through its own
    # charge gives the next step and the final run is repeated once.
    gain_a = None
    if start is None:
        offsets = [FIRST_OFFSET + number * OFFSET_TRY for number in range(SEARCH_RUNS)]
    else:
        offsets, gain_a = [start[0]], start[1]
        if not gain_a > 0:
            raise Failure(f"no spur search from a pump gain of {gain_a} A")
    with ThreadPoolExecutor(max_workers=len(offsets)) as pool:
        jobs = [pool.submit(run_spur_case, corner, f"spur_search{run}", code, vtune_v, load, offset, SEARCH_CYCLES)
                for run, offset in enumerate(offsets)]
        searched = [(offset, job.result()[0]) for offset, job in zip(offsets, jobs)]
    tried = []
    for offset, charge in searched:
        tried.append((offset, charge))
        offset = next_offset(tried, gain_a)
        if abs(charge) < CHARGE_TOLERANCE:
            break
    for run in range(FINAL_RUNS):
        if abs(offset - FIRST_OFFSET) > 1e-9:
            raise Failure(f"no divider offset within 1 ns gives zero net charge: {tried}")
        charge, time, values = run_spur_case(corner, f"spur_final{run}", code, vtune_v, load, offset, FINAL_CYCLES)
        tried.append((offset, charge))
        if abs(charge) < CHARGE_TOLERANCE:
            break
        offset = next_offset(tried, gain_a)
    else:
        raise Failure(f"the spur run is not in lock: net charge {charge * 1e15:.3f} fC a cycle after {tried}")
    worst, (first, second), (sideband1, sideband2) = reference_spur(time, values["v(vtune)"], corner.fref,
                                                                   gain_hz_per_v)
    _, gate_components, gate_sidebands = reference_spur(time, values["v(vgate)"], corner.fref, gain_hz_per_v)
    level = corner.vdd / 2
    offsets = waveform.edge_offsets(time, values["v(ref)"], values["v(fdiv)"], level, FOURIER_CYCLES)
    return {
        "spur_dbc": worst,
        "spur_fref_dbc": sideband1,
        "spur_2fref_dbc": sideband2,
        "vtune_fref_mv": first * 1e3,
        "vtune_2fref_mv": second * 1e3,
        "vgate_spur_dbc": max(gate_sidebands),
        "vgate_fref_mv": gate_components[0] * 1e3,
        "net_charge_fc": charge * 1e15,
        "static_offset_ps": float(np.mean(offsets)) * 1e12,
        "search_runs": len(tried) - run - 1,
        "final_runs": run + 1,
        "icp_code": code,
        "vco_gate_ohm": load[0],
        "vco_vtune_pf": load[1] * 1e12,
        "vtune_final_v": float(values["v(vtune)"][-1]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=55e6, help="oscillator gain at the lock point (Hz/V)")
    parser.add_argument("--vtune", type=float, default=0.8, help="lock point (V)")
    parser.add_argument("--icp", type=int, required=True, help="pump code that the gain trim chose")
    arguments = parser.parse_args()
    try:
        figures = spur_figures(Corner(), arguments.gain, arguments.vtune, arguments.icp)
    except (Failure, waveform.WaveformError, ValueError) as error:
        print(f"spur.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
