#!/usr/bin/env python3
"""Gaurel noise bench: the oscillator's impulse sensitivity and device noise, LDO, pump and PFD noise, then the budget."""

import importlib.util
import itertools
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import pump  # noqa: E402
import push  # noqa: E402
import vco  # noqa: E402
import waveform  # noqa: E402
from common import (ROOT, Corner, Failure, controls, nearest_band, oscillator_cells, oscillator_runs,  # noqa: E402
                    run_deck, simulate, yield_to_loop)

DIVIDE = 24
BANDS = 16

# Lock point: the nearest band at the search level, then a bracket and a 20 mV pair on it
SEARCH_VTUNE = 0.8
BRACKET = 0.2
PAIR_HALF_SPAN = 0.01
VTUNE_RANGE = (0.2, 1.4)
SETTLED_STOP = 10e-9
SETTLED_CYCLES = 12

# Kicks: 200 steps a cycle; 20 phases plus one kick at twice the charge on the first phase
STEPS_PER_CYCLE = 200
KICKS = 20
KICK_CHARGE = 20e-15
KICK_STEPS = 4
KICK_SPACING_CYCLES = 8
SETTLE = 8e-9
READ_AFTER = 2.2e-9
LINEARITY_LIMIT = 0.1

# Oscillator runs start from the balanced operating point with one differential kick of about the tank's charge
# at its swing (0.8 V across 2.2 pF). A 0.3 V .ic across the tank charged the coupling capacitors of the buffer,
# divider and varactors off balance, and left the tank 3 MHz high and still drifting 100 ns later.
START_CHARGE = 1.7e-12
START_WIDTH = 20e-12

# Bias points and noise sweeps
BIAS_POINTS = 12
TAIL_HOLD_HENRY = 1.0
FLICKER_SWEEP = (3, 1e4, 1e8)
SUPPLY_SWEEP = (10, 1e4, 1e8)
PUMP_SWEEP = (10, 1e4, 3e10)

# Tank cells in the held-noise sum. The LDO's and the bias cell's noise reach the tank through vreg and are
# counted once, as the LDO's output noise times the pushing.
TANK_CELLS = ("xvco", "xcoil", "xdiv2_cml", "xdiv2_tspc", "xout_buffer")
SUPPLY_CELLS = ("xldo", "xbias")
BANDWIDTH_TARGET = 2.0e6


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"gaurel_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Measurements

def tail_net(netlist, cell="vco"):
    """The common source of the cross-coupled pair in the cell's netlist: the net under two devices, one with drain
    on tank_p and gate on tank_n, the other the mirror."""
    text = re.sub(r"\n\+", " ", netlist)
    inside, nets = False, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
        elif word == ".ends":
            inside = False
        elif inside and word[0] in "xm" and len(fields) >= 6 and "fet" in fields[5].lower():
            drain, gate, source = (name.lower() for name in fields[1:4])
            if (drain, gate) in (("tank_p", "tank_n"), ("tank_n", "tank_p")):
                nets.setdefault(source, set()).add(drain)
    found = [net for net, drains in nets.items() if drains == {"tank_p", "tank_n"}]
    if len(found) != 1:
        raise Failure(f"the {cell} cell has {len(found)} cross-coupled tails in the netlist, expected one")
    return fields_name(found[0], netlist)


def fields_name(lowered, netlist):
    """The net as the netlist spells it."""
    match = re.search(rf"(?<![\w#\[\]]){re.escape(lowered)}(?![\w#\[\]])", netlist, re.I)
    return match[0] if match else lowered


def kick_schedule(start, period, count=KICKS, spacing_cycles=KICK_SPACING_CYCLES):
    """Kick times whose phase advances by period / count from one kick to the next, and one more on the first phase."""
    spacing = (spacing_cycles + 1 / count) * period
    return [start + k * spacing for k in range(count + 1)]


def kick_current(times, charges, width):
    """PWL points of triangular current pulses of the given charges, centred at time + width / 2."""
    points = [(0.0, 0.0)]
    for time, charge in zip(times, charges):
        points += [(time, 0.0), (time + width / 2, 2 * charge / width), (time + width, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def phase_shifts(reference, kicked, kicks, read_after=READ_AFTER):
    """Phase step (rad, advance positive) that each kick leaves, from rising zero crossings of the reference and the
    kicked run, read from read_after after the kick to the next kick; and each kick's phase (rad) in the reference.

    Both runs are the same deck up to the first kick, so their slow drift cancels crossing by crossing."""
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    count = min(len(reference), len(kicked))
    if count < 8:
        raise Failure(f"{count} crossings, too few to read kicks")
    if abs(len(reference) - len(kicked)) > 1:
        raise Failure(f"the runs have {len(reference)} and {len(kicked)} crossings")
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    delay = kicked - reference
    if np.max(np.abs(delay)) > period / 4:
        raise Failure("a kick moved the phase by more than a quarter cycle; it is not small")
    ends = list(kicks[1:]) + [reference[-1] + period / 2]
    steps, phases, periods = [], [], []
    before = reference < kicks[0]
    if not np.any(before):
        raise Failure("no crossing before the first kick")
    previous = float(np.mean(delay[before][-4:]))
    for kick, end in zip(kicks, ends):
        window = (reference >= kick + read_after) & (reference < end)
        if np.count_nonzero(window) < 2:
            raise Failure(f"fewer than two crossings to read the kick at {kick * 1e9:.3f} ns")
        level = float(np.mean(delay[window]))
        steps.append(level - previous)
        previous = level
        earlier, later = reference[reference <= kick], reference[reference > kick]
        if earlier.size == 0 or later.size == 0:
            raise Failure(f"no cycle around the kick at {kick * 1e9:.3f} ns")
        local = later[0] - earlier[-1]
        periods.append(local)
        phases.append(2 * math.pi * (kick - earlier[-1]) / local)
    periods = np.array(periods)
    return np.array(phases), -2 * math.pi * np.array(steps) / periods, float(np.mean(periods))


def periodic_interpolate(phases, values, at):
    """Linear interpolation over one cycle that wraps at 2 pi."""
    phases = np.mod(np.asarray(phases, float), 2 * math.pi)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, float)[order]
    if phases.size < 3 or np.any(np.diff(phases) <= 0):
        raise Failure("periodic interpolation needs three or more distinct phases")
    return np.interp(np.mod(at, 2 * math.pi), phases, values, period=2 * math.pi)


def linearity(phases, shifts, charges):
    """Departure of the last kick (twice the charge, on a phase already kicked) from twice the sensitivity
    interpolated from the others there, as a fraction of the largest step of a single charge."""
    single = np.asarray(shifts[:-1]) / np.asarray(charges[:-1])
    expected = periodic_interpolate(phases[:-1], single, phases[-1]) * charges[-1]
    largest = np.max(np.abs(single)) * charges[-1]
    if largest <= 0:
        raise Failure("no kick moved the phase")
    return float(abs(shifts[-1] - expected) / largest)


def read_ascii_raw(path):
    """Names and values (points x vectors) of an ngspice ASCII raw file with one real plot."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise Failure(f"{path}: not an ASCII raw file") from None
    # the integrated plot writes its vectors as v(onoise_total)
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    try:
        data = np.array([float(number) for number in numbers])
    except ValueError:
        raise Failure(f"{path}: a value is not a number") from None
    if len(names) != count or data.size != count * points or not np.all(np.isfinite(data)):
        raise Failure(f"{path}: {data.size} values for {count} vectors of {points} points")
    return names, data.reshape(points, count)


def generators(names, cells):
    """Column of each noise generator of a device in the given cells. ngspice names a device's total
    (onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8, onoise_r.xcoil.r1) and each of its generators under it (.id,
    .1overf, _thermal), so a name that heads another is a total and is left out."""
    noise = [name for name in names if name.startswith(("onoise.", "onoise_")) and name not in ("onoise_spectrum",
                                                                                                 "onoise_total")]
    present = set(noise)
    totals = {name.rsplit(separator, 1)[0] for name in noise for separator in "._"} & present
    columns = {name: column for column, name in enumerate(names)}
    found = {}
    for name in noise:
        if name in totals:
            continue
        instances = [part for part in name.split(".")[1:] if part.startswith("x")]
        if instances and instances[0] in cells:
            found[name] = columns[name]
    return found


def is_flicker(name):
    return name.endswith("1overf")


def signed_amplitudes(into_p, into_n, into_sum):
    """Signed noise currents into tank_p and tank_n (bias points x frequencies x 2) from the densities of the
    current into each node and into both, for one generator.

    The node that takes more of the generator's current on average keeps one sign over the cycle, as a channel's
    current into its own drain or source does; the other node's sign follows from the correlation."""
    p2, n2, s2 = (np.asarray(x, float) ** 2 for x in (into_p, into_n, into_sum))
    cross = (s2 - p2 - n2) / 2
    p, n = np.sqrt(p2), np.sqrt(n2)
    if np.mean(p) >= np.mean(n):
        return np.stack([p, np.sign(cross) * n], axis=-1)
    return np.stack([np.sign(cross) * p, n], axis=-1)


def edge_slope(time, values, level):
    """|dv/dt| at the first crossing of level."""
    values = np.asarray(values, float)
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size == 0:
        raise Failure("the edge never crosses its threshold")
    k = index[0]
    low, high = max(k - 2, 0), min(k + 3, len(values) - 1)
    return float(abs(values[high] - values[low]) / (time[high] - time[low]))


def numerical_frequency(frequency, step):
    """The frequency that trap shows at a fixed step for a tank at the given frequency: atan(pi f h) / (pi h)."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def largest_gap(phases):
    """The widest stretch of the cycle (rad) between neighbouring phases, across the wrap too."""
    ordered = np.sort(np.mod(np.asarray(phases, float), 2 * math.pi))
    if ordered.size == 0:
        raise Failure("no phases")
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 2 * math.pi))))


def sampled_phase_noise(sigma_t, fref):
    """One-sided phase noise density (rad^2/Hz) of white timing errors sigma_t (s rms) sampled once a cycle."""
    return 2 * (2 * math.pi * fref) ** 2 * sigma_t ** 2 / fref


# Lock point

def lock_point(corner):
    target = DIVIDE * corner.fref
    sessions = itertools.count()

    def measure(points):
        return [run["frequency"] for run in vco.run_split(corner, points, False, f"noise_search_{next(sessions)}")]

    band, frequencies = nearest_band(target, measure, SEARCH_VTUNE, BANDS)
    levels = [SEARCH_VTUNE - BRACKET, SEARCH_VTUNE, SEARCH_VTUNE + BRACKET]
    bracket = settled_frequencies(corner, [(band, v) for v in levels], "noise_bracket")
    vtune = solve_quadratic(dict(zip(levels, bracket)), target)
    if not VTUNE_RANGE[0] <= vtune <= VTUNE_RANGE[1]:
        raise Failure(f"band {band} reaches {target / 1e9:.4f} GHz at {vtune:.3f} V, outside the pump's range")
    pair = settled_frequencies(corner, [(band, vtune - PAIR_HALF_SPAN), (band, vtune + PAIR_HALF_SPAN)], "noise_pair")
    gain = (pair[0] - pair[1]) / (2 * PAIR_HALF_SPAN)
    frequency = (pair[0] + pair[1]) / 2
    return {"band": band, "vtune": vtune, "gain": gain, "frequency": frequency, "search": frequencies}


def settled_frequencies(corner, points, name):
    """Frequencies read after the amplitude has settled from the balanced start, in two sessions: the search's
    short runs from a small start read the tank while it still grows, about 4 MHz away at typical."""
    halves = [points[0::2], points[1::2]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(settled_runs, corner, half, f"{name}_{k}") for k, half in enumerate(halves) if half]
        results = [job.result() for job in jobs]
    merged = [None] * len(points)
    for k, result in enumerate(results):
        merged[k::2] = [vco.trapezoid_correction(frequency, vco.STEP) for frequency in result]
    return merged


def settled_runs(corner, points, name):
    """Numerical frequency at each (band, vtune) over the last cycles of a run from the balanced start, at the vco
    bench's step, one ngspice session for every point."""
    runs = oscillator_runs(corner, points, vco.STEP, SETTLED_STOP, SETTLED_CYCLES, name=name,
                           start=start_source(vco.STEP))
    return [run["frequency"] for run in runs]


def solve_quadratic(table, target):
    """vtune where the quadratic through three (vtune, f) points meets the target, nearest the middle point."""
    levels = sorted(table)
    a, b, c = np.polyfit(levels, [table[v] for v in levels], 2)
    roots = np.roots([a, b, c - target])
    real = [r.real for r in roots if abs(r.imag) < 1e-9]
    if not real:
        raise Failure(f"no tuning voltage reaches {target / 1e9:.4f} GHz")
    return float(min(real, key=lambda r: abs(r - levels[1])))


# Oscillator decks

def oscillator_body(corner, band, vtune):
    """The vco bench's oscillator with an ammeter in the VCO's supply, without its .ic."""
    text = oscillator_cells(corner, f"vtune vtune 0 dc {vtune:.5f} ac 1", 0.0).split(".ic ")[0]
    old = "xvco vreg 0 vtune"
    if text.count(old) != 1:
        raise Failure("the oscillator cells have no single xvco on vreg")
    text = text.replace(old, "vsupply vreg vreg_vco 0\nxvco vreg_vco 0 vtune")
    return f"{controls(corner, band)}\n{text}"


def start_source(step):
    """The balanced start's kick, one step into the run."""
    return f"istart tank_n tank_p pwl({kick_current([step], [START_CHARGE], START_WIDTH)})"


def kick_run(corner, band, vtune, name, kicks, charges, width, step, stop, tail):
    text = f"""* Gaurel noise: {name} at {corner.name}
{corner.includes()}
{oscillator_body(corner, band, vtune)}
{start_source(step)}
ikick 0 tank_p pwl({kick_current(kicks, charges, width)})
.save v(tank_p) v(tank_n) v(xvco.{tail}) i(vsupply)
.options method=trap
.tran {step:.5e} {stop:.5e} 0 {step:.5e}
"""
    return simulate(corner, name, text, ["v(tank_p)", "v(tank_n)", f"v(xvco.{tail})", "i(vsupply)"])


def impulse_sensitivity(corner, band, vtune, frequency, tail):
    """Reference and kicked transients in parallel; sensitivities, the cycle's bias points and the supply current."""
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    # the phase walks once round only on the period that trap shows at this step, 80 ppm longer at 200 a cycle
    kicks = kick_schedule(SETTLE, 1 / numerical_frequency(frequency, step))
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE]
    stop = kicks[-1] + (KICK_SPACING_CYCLES + 1) * period
    width = KICK_STEPS * step
    with ThreadPoolExecutor(max_workers=2) as pool:
        quiet = pool.submit(kick_run, corner, band, vtune, "noise_reference", kicks, [0.0] * len(kicks), width, step,
                            stop, tail)
        kicked = kick_run(corner, band, vtune, "noise_kicked", kicks, charges, width, step, stop, tail)
        reference = quiet.result()
    edges = []
    for time, signals in (reference, kicked):
        edges.append(waveform.crossings(time, signals["v(tank_p)"] - signals["v(tank_n)"], 0.0, "rise"))
    centres = [k + width / 2 for k in kicks]
    phases, shifts, numerical_period = phase_shifts(edges[0], edges[1], centres)
    gap = largest_gap(phases[:-1])
    if gap > 2 * 2 * math.pi / KICKS:
        raise Failure(f"the kicks leave {gap / (2 * math.pi):.3f} of the cycle unvisited, so the kick run's "
                      "frequency is off the lock point's")
    departure = linearity(phases, shifts, charges)
    sensitivity = shifts[:-1] / KICK_CHARGE

    # bias points over the quiet run's last whole cycle, where it has settled furthest
    time, signals = reference
    quiet = edges[0]
    start, end = quiet[-2], quiet[-1]
    moments = start + (end - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    states = [{"tank_p": float(np.interp(t, time, signals["v(tank_p)"])),
               "tank_n": float(np.interp(t, time, signals["v(tank_n)"])),
               "tail": float(np.interp(t, time, signals[f"v(xvco.{tail})"]))} for t in moments]
    bias_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    late = (time >= quiet[-9]) & (time < quiet[-1])
    supply = float(np.mean(signals["i(vsupply)"][late]))
    amplitude = float(np.max(np.abs(signals["v(tank_p)"][late] - signals["v(tank_n)"][late])))
    return {"phases": phases[:-1], "sensitivity": sensitivity, "linearity": departure,
            "sensitivity_p": periodic_interpolate(phases[:-1], sensitivity, bias_phases),
            "sensitivity_n": periodic_interpolate(phases[:-1], sensitivity, bias_phases + math.pi),
            "states": states, "supply_a": supply, "amplitude_v": amplitude,
            "frequency": 1 / numerical_period}


def held_noise(corner, band, vtune, states, tail, frequency):
    """.noise at each bias point with the tank's state held, reading the noise current into each tank node."""
    points, low, high = FLICKER_SWEEP
    steps = []
    for number, state in enumerate(states):
        steps += [f"alter vhold_p dc = {state['tank_p']:.6f}", f"alter vhold_n dc = {state['tank_n']:.6f}",
                  f"alter vhold_tail dc = {state['tail']:.6f}"]
        for output in ("p", "n", "sum"):
            for sweep, analysis in (("flicker", f"dec {points} {low:.3e} {high:.3e}"),
                                    ("white", f"lin 1 {frequency:.6e} {frequency:.6e}")):
                path = corner.folder / f"noise_held_{number:02d}_{output}_{sweep}.raw"
                path.unlink(missing_ok=True)
                steps += [f"noise v(sense_{output}) vtune {analysis} 1", "setplot noise1", f"write {path}",
                          "destroy all"]
    text = f"""* Gaurel noise: tank held at the cycle's bias points at {corner.name}
{corner.includes()}
{oscillator_body(corner, band, vtune)}
vhold_p hold_p 0 0
vsense_p hold_p tank_p 0
vhold_n hold_n 0 0
vsense_n hold_n tank_n 0
vhold_tail hold_tail 0 0
lhold_tail hold_tail xvco.{tail} {TAIL_HOLD_HENRY}
hsense_p sense_p 0 vsense_p 1
hsense_n sense_n 0 vsense_n 1
hsum_p sense_sum sum_middle vsense_p 1
hsum_n sum_middle 0 vsense_n 1
.control
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""
    run_deck(corner, "noise_held", text)

    white, flicker, flicker_hz = [], {}, None
    for number in range(len(states)):
        densities, spectra = [], []
        for output in ("p", "n", "sum"):
            names, data = read_ascii_raw(corner.folder / f"noise_held_{number:02d}_{output}_white.raw")
            columns = generators(names, TANK_CELLS)
            densities.append(sum(data[0, c] ** 2 for name, c in columns.items() if not is_flicker(name)))
            names, data = read_ascii_raw(corner.folder / f"noise_held_{number:02d}_{output}_flicker.raw")
            spectra.append({name: data[:, c] for name, c in generators(names, TANK_CELLS).items() if is_flicker(name)})
            if flicker_hz is None:
                flicker_hz = data[:, names.index("frequency")]
        s_pp, s_nn, s_sum = densities
        white.append([s_pp, s_nn, (s_sum - s_pp - s_nn) / 2])
        for name in spectra[0]:
            flicker.setdefault(name, []).append([spectrum[name] for spectrum in spectra])
    if not flicker:
        raise Failure("no flicker generator of the tank's cells in the held noise runs")
    amplitudes = {name: signed_amplitudes(*np.array(trios).transpose(1, 0, 2)) for name, trios in flicker.items()}
    return white, flicker_hz, amplitudes


# LDO noise and the pushing from vreg

def supply_noise(corner, band, vtune, supply_current):
    """vreg's noise density from the LDO and bias with the VCO cell on vreg; a bench current makes up the
    oscillating VCO's average supply current, which the cell at its operating point does not draw."""
    points, low, high = SUPPLY_SWEEP
    path = corner.folder / "noise_supply.raw"
    path.unlink(missing_ok=True)
    body = oscillator_body(corner, band, vtune)
    figures = run_deck(corner, "noise_supply_op", f"""* Gaurel noise: VCO cell's idle supply current at {corner.name}
{corner.includes()}
{body}
.control
op
let idle = i(vsupply)
print idle
.endc
.end
""")
    if "idle" not in figures:
        raise Failure("noise_supply_op printed no supply current")
    # ngspice aborts a noise run whose input source has no ac value, with a convergence message, so the input is
    # vtune, whose ac value the deck sets; only the output density is used
    run_deck(corner, "noise_supply", f"""* Gaurel noise: LDO output noise at {corner.name}
{corner.includes()}
{body}
ioscillation vreg_vco 0 {supply_current - figures["idle"]:.6e}
.control
set filetype=ascii
noise v(vreg) vtune dec {points} {low:.3e} {high:.3e} 1
setplot noise1
write {path}
.endc
.end
""")
    names, data = read_ascii_raw(path)
    columns = generators(names, SUPPLY_CELLS)
    if not columns:
        raise Failure("no LDO or bias generator in the supply noise run")
    psd = sum(data[:, c] ** 2 for c in columns.values())
    return data[:, names.index("frequency")], psd, figures["idle"]


def vreg_pushing(corner, band, vtune):
    """df/dvreg of the oscillator at the lock point, measured as the push bench measures it."""
    return push.vreg_pushing(corner, band, vtune)["kvreg"]


# Pump and PFD

def switched_noise(frequency, sweep, density, duty, fref, reach=3):
    """Low-frequency density of a noise current that reaches the output only in a window of duty x 1/fref each
    cycle: the on-state density aliased by the window's harmonics, d^2 sum_k sinc^2(k d) S(|f - k fref|).
    White noise keeps d S; noise slow against a cycle keeps d^2 S."""
    sweep, density = np.asarray(sweep, float), np.asarray(density, float)
    harmonics = int(math.ceil(reach / duty))
    if sweep[-1] < (harmonics + 1) * fref or np.any(density <= 0):
        raise Failure(f"the on-state sweep must reach {(harmonics + 1) * fref:.3g} Hz with a positive density")
    total = np.zeros(len(frequency))
    for k in range(-harmonics, harmonics + 1):
        offset = np.maximum(np.abs(np.asarray(frequency) - k * fref), sweep[0])
        folded = np.exp(np.interp(np.log(offset), np.log(sweep), np.log(density)))
        total += np.sinc(k * duty) ** 2 * folded
    # harmonics beyond the last, at the density where the sum stops: sinc^2 averages 1 / (2 pi^2 k^2 d^2)
    top = np.exp(np.interp(math.log(harmonics * fref), np.log(sweep), np.log(density)))
    return duty ** 2 * total + top / (math.pi ** 2 * harmonics)


def pump_noise(corner, code, vtune, on_time):
    """The pump's output noise current with vtune held: both branches on, windowed by the on-time per reference
    cycle, and both off for the rest of it."""
    high_level = f"{corner.vdd:.4f}"
    states = {"on": (high_level, "0", high_level, "0"), "off": ("0", high_level, "0", high_level)}
    steps = []
    for label, levels in states.items():
        path = corner.folder / f"noise_pump_{label}.raw"
        path.unlink(missing_ok=True)
        steps += [f"alter v{name} dc = {level}" for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
        steps += pump.code_levels(corner, code)
        steps += [f"noise v(sense) vhold dec {PUMP_SWEEP[0]} {PUMP_SWEEP[1]:.3e} {PUMP_SWEEP[2]:.3e} 1",
                  "setplot noise1", f"write {path}", "destroy all"]
    drive = "\n".join(f"v{name} {name}_drive 0 0\nr{name} {name}_drive {name} {resistance}"
                      for name, resistance in (("up", 300), ("upb", 300), ("dn", 300), ("dnb", 300), ("icp0", "1k"),
                                               ("icp1", "1k"), ("icp2", "1k"), ("icp3", "1k"), ("cal_en", "1k"),
                                               ("cal_level0", "1k"), ("cal_level1", "1k")))
    text = f"""* Gaurel noise: pump output noise at {corner.name}
{corner.includes()}
{pump.bias_block(corner, pump.PUMP_PORTS)}
xcharge_pump {pump.PUMP_PORTS} charge_pump
vsense vpump vtune 0
vhold vtune 0 dc {vtune:.5f} ac 1
hsense sense 0 vsense 1
{drive}
.control
set filetype=ascii
{chr(10).join(steps)}
.endc
.end
"""
    run_deck(corner, "noise_pump", text)
    duty = on_time * corner.fref
    density = {}
    for label in states:
        names, data = read_ascii_raw(corner.folder / f"noise_pump_{label}.raw")
        columns = generators(names, ("xcharge_pump", "xbias"))
        if not columns:
            raise Failure("no pump generator in the pump noise run")
        sweep = data[:, names.index("frequency")]
        density[label] = sum(data[:, c] ** 2 for c in columns.values())
    band = sweep <= SUPPLY_SWEEP[2]
    total = (switched_noise(sweep[band], sweep, density["on"], duty, corner.fref)
             + (1 - duty) * density["off"][band])
    return sweep[band], total, density["on"][band]


def pfd_receivers(corner, ref_level, fdiv_level):
    """The PFD, disabled so that its reset holds the latches, with REF through 50 Ohm and the pad and fdiv from a
    divider output stage, both inputs held."""
    return f"""{corner.includes()}
vdd vdd 0 {corner.vdd}
vref ref_drive 0 dc {ref_level:.6f} ac 1
rref ref_drive ref 50
cpad ref 0 2p
vfdiv fdiv_drive 0 dc {fdiv_level:.6f} ac 1
xfdiv_p fdiv fdiv_drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
xfdiv_n fdiv fdiv_drive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
cfdiv fdiv 0 5f
vpfd_en pfd_en_drive 0 0
rpfd_en pfd_en_drive pfd_en 1k
xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f
"""


def pfd_noise(corner):
    """The PFD's input timing noise: each receiver's two differential stages held at their threshold, the
    integrated noise between the second stage's outputs referred to the input by their DC gain, over the slope of the
    input edge in a transient with the bench's REF and fdiv edges (REF at its pin, fdiv at the divider stage's
    input)."""
    stages = (("ref", "vref", ("xpfd.ref_a2", "xpfd.ref_b2"), 1), ("fdiv", "vfdiv", ("xpfd.fdiv_a2", "xpfd.fdiv_b2"), -1))
    inputs = {"ref": "v(ref)", "fdiv": "v(fdiv_drive)"}
    time, signals = simulate(corner, "noise_pfd_edges", blocks.pfd_deck(corner, 0.0, 3e-9), list(inputs.values()))
    half = corner.vdd / 2
    slopes = {name: edge_slope(time, signals[vector], half) for name, vector in inputs.items()}

    # threshold by bisection; the second stage's difference rises with REF and falls with the divider stage's input
    lines = [".control"]
    for name, source, (plus, minus), sense in stages:
        difference = f"(v({plus}) - v({minus}))"
        # vectors made before the first op live in the constants plot, so that every op plot sees them
        lines += ["let low = 0", f"let high = {corner.vdd}", "let middle = 0", "let above = 0", "let below = 0",
                  "let upper = 0", "let lower = 0", f"let threshold_{name} = 0", f"let gain_{name} = 0", "repeat 16", "let middle = (low + high) / 2",
                  f"alter {source} dc = $&middle", "op",
                  f"if {difference} {'>' if sense > 0 else '<'} 0", "let high = middle", "else",
                  "let low = middle", "end", "end", f"let threshold_{name} = middle",
                  f"echo threshold_{name} = $&threshold_{name}",
                  "let above = middle + 0.001", f"alter {source} dc = $&above", "op", f"let upper = {difference}",
                  "let below = middle - 0.001", f"alter {source} dc = $&below", "op", f"let lower = {difference}",
                  f"let gain_{name} = abs(upper - lower) / 0.002", f"echo gain_{name} = $&gain_{name}",
                  f"alter {source} dc = 0"]
    lines += [".endc", ".end"]
    figures = run_deck(corner, "noise_pfd_threshold", f"* Gaurel noise: PFD receiver thresholds at {corner.name}\n"
                       + pfd_receivers(corner, 0.0, 0.0) + "\n".join(lines))
    variance = 0.0
    for name, source, (plus, minus), _ in stages:
        if f"threshold_{name}" not in figures or not figures.get(f"gain_{name}", 0) > 1:
            raise Failure(f"the PFD threshold run printed no threshold or gain for {name}")
        levels = {"ref": 0.0, "fdiv": 0.0} | {name: figures[f"threshold_{name}"]}
        path = corner.folder / f"noise_pfd_{name}.raw"
        path.unlink(missing_ok=True)
        run_deck(corner, f"noise_pfd_{name}", f"""* Gaurel noise: PFD {name} receiver at {corner.name}
{pfd_receivers(corner, levels["ref"], levels["fdiv"])}
.control
set filetype=ascii
op
let held = v({plus}) - v({minus})
echo held_{name} = $&held
noise v({plus},{minus}) {source} dec 10 1e4 1e11
write {path}
.endc
.end
""")
        names, data = read_ascii_raw(path)
        if "onoise_total" not in names:
            raise Failure(f"the PFD noise run for {name} has no integrated noise")
        sigma = data[0, names.index("onoise_total")] / figures[f"gain_{name}"] / slopes[name]
        variance += sigma ** 2
    return math.sqrt(variance), slopes


# Loop at the lock point

def loop_parameters(corner, lock, pump_table, filter_values, delays, cvtune):
    model_bench = load_bench("model")
    sys.path.insert(0, str(ROOT))
    from model import loop_response
    r, c1, c2 = filter_values
    capacitance = c2 + cvtune
    best = None
    for code in range(16):
        icp = model_bench.pump_current(pump_table, code, lock["vtune"])
        crossover = loop_response.crossover(icp, lock["gain"], r, c1, capacitance)
        if best is None or abs(crossover - BANDWIDTH_TARGET) < abs(best[2] - BANDWIDTH_TARGET):
            best = (code, icp, crossover)
    code, icp, crossover = best
    _, margin = loop_response.phase_margin(icp, lock["gain"], r, c1, capacitance, delay=sum(delays))
    return {"code": code, "icp_a": icp, "gain_hz_per_v": lock["gain"], "r_ohm": r, "c1_f": c1, "c2_f": capacitance,
            "delay_s": sum(delays), "divide": DIVIDE, "crossover_hz": crossover, "margin_deg": margin}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def blocks_at_corner(corner):
    model_bench = load_bench("model")
    return {"pump": pump.pump_parameters(corner), "divider_delay": blocks.divider_delay(corner),
            "pfd_reset": blocks.pfd_reset(corner), "filter": model_bench.loop_filter(corner)}


def vtune_capacitance(corner, band, vtune):
    """vtune's small-signal capacitance at the lock point, from the current of a 1 V ac source at 2 MHz. Only ports
    are probed, so that the extracted VCO serves as well."""
    text = f"""* Gaurel noise: vtune load at {corner.name}
{corner.includes()}
{oscillator_body(corner, band, vtune)}
.control
ac lin 1 {vco.GAIN_FREQUENCY} {vco.GAIN_FREQUENCY}
let current = imag(i(vtune))
echo current = $&current
.endc
.end
"""
    figures = run_deck(corner, "noise_vtune", text)
    if "current" not in figures:
        raise Failure("noise_vtune printed no current")
    return vco.capacitance_from_current(figures["current"], vco.GAIN_FREQUENCY)


def loop_side(corner, lock, block):
    """The loop at the lock point, then the pump's noise at its code, the PFD's and the pushing from vreg."""
    cvtune = vtune_capacitance(corner, lock["band"], lock["vtune"])
    loop = loop_parameters(corner, lock, block["pump"], block["filter"], (block["divider_delay"], block["pfd_reset"]),
                           cvtune)
    return {"loop": loop, "pump_noise": pump_noise(corner, loop["code"], lock["vtune"], block["pfd_reset"]),
            "pfd": pfd_noise(corner), "pushing": vreg_pushing(corner, lock["band"], lock["vtune"])}


def measure(corner):
    """At most three ngspice runs at once: two oscillator runs and one of the smaller benches beside them."""
    tail = tail_net(corner.netlist.read_text())
    with ThreadPoolExecutor(max_workers=1) as side:
        block_job = side.submit(blocks_at_corner, corner)
        lock = lock_point(corner)
        block = block_job.result()

        side_job = side.submit(loop_side, corner, lock, block)
        isf = impulse_sensitivity(corner, lock["band"], lock["vtune"], lock["frequency"], tail)
        beside = side_job.result()

        supply_job = side.submit(supply_noise, corner, lock["band"], lock["vtune"], isf["supply_a"])
        white, flicker_hz, amplitudes = held_noise(corner, lock["band"], lock["vtune"], isf["states"], tail,
                                                   isf["frequency"])
        supply_hz, supply_psd, loaded = supply_job.result()

    loop = beside["loop"]
    pump_hz, pump_psd, pump_on = beside["pump_noise"]
    sigma_pfd, slopes = beside["pfd"]
    inputs = {
        "corner": corner.name, "f0_hz": DIVIDE * corner.fref, "temperature_k": 273.15 + float(os.environ["SIGNOFF_TEMP"]),
        "loop": {key: loop[key] for key in ("icp_a", "gain_hz_per_v", "r_ohm", "c1_f", "c2_f", "delay_s", "divide")},
        "oscillator": {"sensitivity_p": list(isf["sensitivity_p"]), "sensitivity_n": list(isf["sensitivity_n"]),
                       "white": white, "flicker_hz": list(flicker_hz),
                       "flicker": {name: value.tolist() for name, value in amplitudes.items()}},
        "supply": {"frequency_hz": list(supply_hz), "psd_v2_per_hz": list(supply_psd),
                   "pushing_hz_per_v": beside["pushing"]},
        "pump": {"frequency_hz": list(pump_hz), "psd_a2_per_hz": list(pump_psd)},
        "pfd": {"frequency_hz": [1e3, 1e9], "psd_rad2_per_hz": [sampled_phase_noise(sigma_pfd, corner.fref)] * 2},
    }
    facts = {"lock": lock, "isf": isf, "loop": loop, "block": block, "sigma_pfd": sigma_pfd, "slopes": slopes,
             "supply_idle": loaded, "pump_on": pump_on, "pump_psd": pump_psd, "supply_psd": supply_psd,
             "supply_hz": supply_hz, "pump_hz": pump_hz}
    return inputs, facts


def report(inputs, facts):
    lock, isf, loop = facts["lock"], facts["isf"], facts["loop"]
    print(f"lock_band = {lock['band']}")
    print(f"lock_vtune_v = {lock['vtune']:.4f}")
    print(f"lock_frequency_ghz = {lock['frequency'] / 1e9:.6f}")
    print(f"lock_gain_mhz_per_v = {lock['gain'] / 1e6:.3f}")
    print(f"kick_run_frequency_ghz = {isf['frequency'] / 1e9:.6f}")
    print(f"tank_amplitude_v = {isf['amplitude_v']:.4f}")
    print(f"vco_supply_ma = {isf['supply_a'] * 1e3:.4f}")
    print(f"isf_kicks = {len(isf['sensitivity'])}")
    print(f"isf_linearity_pct = {isf['linearity'] * 100:.3f}")
    print(f"isf_max_rad_per_fc = {np.max(np.abs(isf['sensitivity'])) * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {np.mean(isf['sensitivity']) * 1e-15:.6f}")
    print(f"pushing_vreg_mhz_per_v = {abs(inputs['supply']['pushing_hz_per_v']) / 1e6:.4f}")
    print(f"loop_code = {loop['code']}")
    print(f"loop_icp_ua = {loop['icp_a'] * 1e6:.2f}")
    print(f"loop_crossover_mhz = {loop['crossover_hz'] / 1e6:.4f}")
    print(f"loop_margin_deg = {loop['margin_deg']:.2f}")
    print(f"loop_c2_pf = {loop['c2_f'] * 1e12:.4f}")
    print(f"pfd_reset_ps = {facts['block']['pfd_reset'] * 1e12:.2f}")
    at_1m = int(np.argmin(np.abs(np.log(facts["pump_hz"] / 1e6))))
    print(f"pump_on_pa_per_rthz_1m = {math.sqrt(facts['pump_on'][at_1m]) * 1e12:.3f}")
    print(f"pump_windowed_pa_per_rthz_1m = {math.sqrt(facts['pump_psd'][at_1m]) * 1e12:.4f}")
    at_1m = int(np.argmin(np.abs(np.log(facts["supply_hz"] / 1e6))))
    print(f"ldo_noise_nv_per_rthz_1m = {math.sqrt(facts['supply_psd'][at_1m]) * 1e9:.3f}")
    print(f"pfd_sigma_fs = {facts['sigma_pfd'] * 1e15:.3f}")
    if facts["isf"]["linearity"] > LINEARITY_LIMIT:
        raise Failure(f"the kick at twice the charge departs by {facts['isf']['linearity'] * 100:.1f}% of the largest "
                      "step, so the kicks are not small")


def main():
    began = cpu_seconds()
    try:
        corner = Corner()
        yield_to_loop()
        corner.folder.mkdir(parents=True, exist_ok=True)
        inputs, facts = measure(corner)
        report(inputs, facts)
    except (Failure, waveform.WaveformError, ValueError, OSError, KeyError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    path = corner.folder / "noise_inputs.json"
    path.write_text(json.dumps(inputs))
    done = subprocess.run([sys.executable, str(ROOT / "model/noise_budget.py"), str(path),
                           "--table", str(corner.folder / "phase_noise.txt")])
    print(f"cpu_s = {cpu_seconds() - began:.1f}")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
