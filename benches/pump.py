#!/usr/bin/env python3
"""Charge pump parameters for the model: current per code and its drift with vtune, and the net charge per
reference cycle into the real vtune load, on transistors at one corner."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from common import TOP, Corner, Failure, controls, run_deck  # noqa: E402

STEP_A = 34.5e-6
CODES = range(16)
LOCK_V = 0.8
SWEEP_CODE = 8
SWEEP = (0.10, 1.70, 0.02)
PUMP_PORTS = ("VDD VSS VBG ib_cp ib_rep v04 v08 up upb dn dnb icp0 icp1 icp2 icp3 cal_en cal_level0 cal_level1 "
              "vpump")

# Held currents
# A dc sweep of this deck falls to gmin stepping at every point, even for a 10 uV step, because Newton does not
# settle the bias cell's VBG/R amplifier and the pump's own bias loops from the last solution. A transient that
# holds every state for 1.6 us reads the same currents (within 0.004% at ss_hot) in a tenth of the time. The
# matching amplifier needs about 1 us to settle after a step.
HOLD_S = 1.6e-6
HOLD_STEPS = 8
# the pump stops where its held current falls below this share of its value at 0.8 V
STOP_SHARE = 0.1

# Charge table
CHARGE_VTUNES = (0.27, 0.42, 0.8, 1.18, 1.33)
CHARGE_WIDTHS = (0.0, 0.02e-9, -0.02e-9, 0.1e-9, -0.1e-9, 0.25e-9, -0.25e-9, 0.5e-9, -0.5e-9, 1e-9, -1e-9)
# Each case opens the hold on vtune, gives the PFD its two edges LEAD after that, and holds vtune again TAIL after
# the pulse has ended, when the pump's output has settled. The charge is the pump's output over one reference
# period from the release. The hold lasts SETTLE, which the pump's dump buffer and the varactors need after a
# wide pulse (with 3 ns the same case repeated differed by 7 fC).
LEAD_S = 0.3e-9
TAIL_S = 1.5e-9
RESET_ALLOWANCE_S = 0.4e-9
SETTLE_S = 10e-9
REF_EDGE_S = 0.5e-9
FDIV_EDGE_S = 40e-12
# Trap with a tighter truncation-error control takes fine steps at the edges and 200 ps ones while vtune is held,
# and reads the charges of a 10 ps maximum step within 2 fC at a fifth of the cost.
CHARGE_MAX_STEP = 200e-12
CHARGE_TRTOL = 1
WIDTH_TOLERANCE = 3e-12


def top_instances(names, text=None):
    """Instance lines of the analog top, continuations joined, so that benches wire the blocks as the top does."""
    lines = []
    for line in (TOP.read_text() if text is None else text).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in names:
            found[fields[0].lower()] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{TOP} has no instance {', '.join(missing)}")
    return found


def bias_block(corner, used, enable=True):
    """The bias cell as the top wires it, from the corner's VBG, with the current outputs that no block uses here
    loaded by a PMOS diode in place of the block they feed."""
    line = top_instances(["xbias"])["xbias"]
    taken = set(used.split())
    loads = [net for net in line.split()[1:-1] if net.lower().startswith("ib_") and net not in taken]
    text = [f"vdd VDD 0 {corner.vdd}", "vss VSS 0 0", f"vvbg vbg_source 0 {corner.vbg}", "rvbg vbg_source VBG 100"]
    if enable:
        text += [f"vbias_en bias_en_drive 0 {corner.vdd}", "rbias_en bias_en_drive bias_en 1k"]
    text.append(line)
    text += [f"xload_{net} {net} {net} VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1" for net in loads]
    return "\n".join(text)


def code_levels(corner, code):
    return [f"alter vicp{bit} dc = {corner.vdd * ((code >> bit) & 1):.4f}" for bit in range(4)]


def steering(corner, state):
    high = f"{corner.vdd:.4f}"
    levels = {"up": (high, "0", "0", high), "down": ("0", high, high, "0"), "off": ("0", high, "0", high)}[state]
    return [f"alter v{name} dc = {level}" for name, level in zip(("up", "upb", "dn", "dnb"), levels)]


def sweep_points():
    start, stop, step = SWEEP
    return [round(start + step * number, 4) for number in range(int(round((stop - start) / step)) + 1)]


def held_states():
    """(code, branch, vtune) for every held state: each code both ways at 0.8 V, then both sweeps at code 8."""
    states = [(code, state, LOCK_V) for code in CODES for state in ("up", "down")]
    for state in ("up", "down"):
        states += [(SWEEP_CODE, state, vtune) for vtune in sweep_points()]
    return states


def staircase(levels, hold, ramp=10e-9):
    """PWL points that hold each level for `hold`, moving to the next over `ramp` at the start of its hold."""
    points = []
    for number, level in enumerate(levels):
        start = number * hold
        points += [f"{start + (ramp if number else 0):.6e} {level:.4f}", f"{start + hold:.6e} {level:.4f}"]
    return f"pwl({' '.join(points)})"


def held_deck(corner):
    states = held_states()
    high = corner.vdd
    branch = {"up": (high, 0, 0, high), "down": (0, high, high, 0)}
    sources = []
    for number, name in enumerate(("up", "upb", "dn", "dnb")):
        sources.append((name, 300, [branch[state][number] for _, state, _ in states]))
    for bit in range(4):
        sources.append((f"icp{bit}", "1k", [high * ((code >> bit) & 1) for code, _, _ in states]))
    drive = [f"v{name} {name}_drive 0 {staircase(levels, HOLD_S)}\nr{name} {name}_drive {name} {ohms}"
             for name, ohms, levels in sources]
    drive += [f"v{name} {name}_drive 0 0\nr{name} {name}_drive {name} 1k" for name in ("cal_en", "cal_level0",
                                                                                   "cal_level1")]
    stop = len(states) * HOLD_S
    return f"""* Gaurel pump held currents at {corner.name}
{corner.includes()}
{bias_block(corner, PUMP_PORTS)}
xcharge_pump {PUMP_PORTS} charge_pump
vsense vpump vtune 0
vhold vtune 0 {staircase([vtune for _, _, vtune in states], HOLD_S)}
{chr(10).join(drive)}
.options method=trap
.control
set noaskquit
set wr_vecnames
tran {HOLD_S / 100:.4e} {stop:.6e} 0 {HOLD_S / HOLD_STEPS:.4e}
wrdata {corner.folder}/pump_held.dat i(vsense)
.endc
.end
"""


def held_currents(time, current, hold, count):
    """The current at the end of each of `count` states held for `hold` each, from the state's last 2%."""
    time, current = waveform.check_signal(time, current)
    if not np.isfinite(current).all():
        raise Failure("the held run's current is not finite")
    ends = hold * (np.arange(count) + 1) - 0.02 * hold
    if time.size < 2 or time[0] > 0 or time[-1] < ends[-1] + 0.02 * hold * 0.5:
        raise Failure(f"the held run stops at {time[-1] if time.size else 0:.4g} s, before its {count} states end")
    return np.interp(ends, time, current)


def stop_points(vtune, up, down):
    """vtune where the down current and the up current fall below STOP_SHARE of their 0.8 V values, or the sweep's
    ends where they never do."""
    vtune = np.asarray(vtune, dtype=float)
    middle = int(abs(vtune - LOCK_V).argmin())
    low = [v for v, i in zip(vtune[:middle], down[:middle]) if abs(i) < STOP_SHARE * abs(down[middle])]
    high = [v for v, i in zip(vtune[middle:], up[middle:]) if abs(i) < STOP_SHARE * abs(up[middle])]
    return float(max(low) if low else vtune[0]), float(min(high) if high else vtune[-1])


# Charge table

def charge_slots(corner, widths):
    """(release, ref pin time, fdiv pin time, hold again, next release) of each case in one row."""
    period = 1 / corner.fref
    slots, release = [], SETTLE_S
    for width in widths:
        first = release + LEAD_S
        ref_at, fdiv_at = (first, first + width) if width >= 0 else (first - width, first)
        hold = first + abs(width) + RESET_ALLOWANCE_S + TAIL_S
        following = release + period + SETTLE_S
        slots.append((release, ref_at, fdiv_at, hold, following))
        release = following
    return slots


def alignment_deck(corner):
    """REF through 50 Ohm and the pad, fdiv from a divider output stage, into the PFD, to find where their pins
    cross mid-supply against their sources."""
    return f"""* Gaurel PFD input alignment at {corner.name}
{corner.includes()}
{edge_sources(corner, f"pwl(0 0 1n 0 {1e-9 + REF_EDGE_S:.4e} {corner.vdd})",
              f"pwl(0 {corner.vdd} 1n {corner.vdd} {1e-9 + FDIV_EDGE_S:.4e} 0)")}
vvdd VDD 0 {corner.vdd}
vvss VSS 0 0
vpfd_en pfd_en 0 {corner.vdd}
{top_instances(["xpfd"])["xpfd"]}
.options method=trap
.control
set wr_vecnames
tran 1p 3n 0 5p
wrdata {corner.folder}/pump_alignment.dat v(ref) v(fdiv)
.endc
.end
"""


def edge_sources(corner, ref_wave, fdiv_wave):
    return f"""vref ref_source 0 {ref_wave}
rref ref_source REF 50
cpad REF 0 2p
vdrive vdd_drive 0 {corner.vdd}
vfdiv fdiv_source 0 {fdiv_wave}
xpdrive fdiv fdiv_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 L=0.15 W=2
xndrive fdiv fdiv_source 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
cwire fdiv 0 5f"""


def pin_delays(corner):
    """Source start to the pin's mid-supply crossing, for REF and fdiv."""
    time, signals = waveform.read_wrdata(corner.folder / "pump_alignment.dat", ["v(ref)", "v(fdiv)"])
    delays = []
    for name in ("v(ref)", "v(fdiv)"):
        rises = waveform.crossings(time, signals[name], corner.vdd / 2, "rise")
        if rises.size != 1:
            raise Failure(f"the alignment run's {name} crosses mid-supply {rises.size} times, not once")
        delays.append(float(rises[0]) - 1e-9)
    return delays


def row_waves(corner, slots, delays):
    """PWL of the REF source, the fdiv source (inverted by its driver) and the hold's gate over one row."""
    high = corner.vdd
    ref, fdiv, gate = ["0 0"], [f"0 {high}"], ["0 1"]
    for release, ref_at, fdiv_at, hold, following in slots:
        ref_start, fdiv_start = ref_at - delays[0], fdiv_at - delays[1]
        fall = hold + 0.5e-9
        ref += [f"{ref_start:.6e} 0", f"{ref_start + REF_EDGE_S:.6e} {high}", f"{fall:.6e} {high}",
                f"{fall + REF_EDGE_S:.6e} 0"]
        fdiv += [f"{fdiv_start:.6e} {high}", f"{fdiv_start + FDIV_EDGE_S:.6e} 0", f"{fall:.6e} 0",
                 f"{fall + FDIV_EDGE_S:.6e} {high}"]
        gate += [f"{release:.6e} 1", f"{release + 10e-12:.6e} 0", f"{hold:.6e} 0", f"{hold + 10e-12:.6e} 1"]
    return [f"pwl({' '.join(points)})" for points in (ref, fdiv, gate)]


def charge_deck(corner, loads, delays, code, name, widths=CHARGE_WIDTHS):
    """The PFD, pump and filter cells as the top wires them at one pump code, with the varactors as measured on the
    VCO behind their gate resistance, one row of cases for each starting vtune."""
    instances = top_instances(["xpfd", "xcharge_pump", "xloop_filter"])
    pump = instances["xcharge_pump"].split()
    if pump[-2] != "vtune":
        raise Failure(f"the top's pump instance does not end on vtune: {instances['xcharge_pump']}")
    pump[-2] = "vpump"
    used = " ".join([instances["xpfd"], " ".join(pump)])
    slots = charge_slots(corner, widths)
    ref_wave, fdiv_wave, gate_wave = row_waves(corner, slots, delays)
    steps = []
    for number, (vtune, (resistance, capacitance)) in enumerate(zip(CHARGE_VTUNES, loads)):
        steps += [f"alter vhold dc = {vtune:.4f}", f"alter rvaractor = {resistance:.4f}",
                  f"alter cvaractor = {capacitance:.6e}",
                  f"tran 2p {slots[-1][4]:.6e} 0 {CHARGE_MAX_STEP:.3e}",
                  f"wrdata {corner.folder}/{name}_{number}.dat v(ref) v(fdiv) i(vsense)", "destroy all"]
    logic = controls(corner, 0, code, pfd_en=f"{corner.vdd}")
    return f"""* Gaurel pump charge per cycle at {corner.name}, code {code}
{corner.includes()}
{bias_block(corner, used, enable=False)}
{logic}
{instances['xpfd']}
{' '.join(pump)}
vsense vpump vtune 0
{instances['xloop_filter']}
rvaractor vtune vgate 800
cvaractor vgate 0 4p
vhold vhold 0 {LOCK_V}
shold vhold vtune hold 0 hold_switch
sgate vhold vgate hold 0 hold_switch
vhold_gate hold 0 {gate_wave}
.model hold_switch sw vt=0.5 vh=0 ron=1m roff=1e15
{edge_sources(corner, ref_wave, fdiv_wave)}
.options method=trap trtol={CHARGE_TRTOL}
.control
set noaskquit
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def varactor_loads(corner, vtunes):
    """Series resistance and capacitance of the varactors on vtune at each vtune, by .ac at fref on the VCO at
    rest, as the loop bench reads them."""
    steps = []
    for number, vtune in enumerate(vtunes):
        steps += [f"alter vtune dc = {vtune:.4f}", f"ac lin 1 {corner.fref:.6e} {corner.fref:.6e}",
                  "let zr = real(-1/i(vtune))", f"let cr = -1/(2*pi*{corner.fref:.6e}*imag(-1/i(vtune)))",
                  f'echo "varactor_r_{number} = $&zr"', f'echo "varactor_c_{number} = $&cr"', "destroy all"]
    instances = top_instances(["xbias", "xldo", "xvco", "xcoil"])
    text = f"""* Gaurel varactor load at {corner.name}
{corner.includes()}
{controls(corner, SWEEP_CODE)}
vdd VDD 0 {corner.vdd}
vvss VSS 0 0
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source VBG 100
vtune vtune 0 dc {LOCK_V} ac 1
{instances['xbias']}
{instances['xldo']}
{instances['xvco']}
{instances['xcoil']}
.control
set noaskquit
{chr(10).join(steps)}
.endc
.end
"""
    figures = run_deck(corner, "pump_varactors", text)
    loads = []
    for number in range(len(vtunes)):
        resistance, capacitance = figures.get(f"varactor_r_{number}"), figures.get(f"varactor_c_{number}")
        if resistance is None or capacitance is None:
            raise Failure(f"the varactor run printed no load at {vtunes[number]} V")
        if not (10 < resistance < 1e5 and 0.5e-12 < capacitance < 50e-12):
            raise Failure(f"varactor load out of reach at {vtunes[number]} V: {resistance:.4g} Ohm, "
                          f"{capacitance:.4g} F")
        loads.append((resistance, capacitance))
    return loads


def cycle_charges(time, ref, fdiv, current, level, slots, period):
    """(width, charge) of each slot: fdiv's pin crossing less REF's, and the pump's output integrated over one
    reference period from the release, positive into vtune."""
    time, current = waveform.check_signal(time, current)
    for values in (ref, fdiv, current):
        if np.shape(values) != time.shape or not np.isfinite(values).all():
            raise Failure("a charge run's record is short or not finite")
    ref_edges = waveform.crossings(time, ref, level, "rise")
    fdiv_edges = waveform.crossings(time, fdiv, level, "rise")
    found = []
    for release, _, _, _, following in slots:
        stop = release + period
        if time[0] > release or time[-1] < stop:
            raise Failure(f"a charge run does not cover {release:.4g} to {stop:.4g} s")
        ref_edge = ref_edges[(ref_edges > release) & (ref_edges < following)]
        fdiv_edge = fdiv_edges[(fdiv_edges > release) & (fdiv_edges < following)]
        if ref_edge.size != 1 or fdiv_edge.size != 1:
            raise Failure(f"the case from {release:.4g} s has {ref_edge.size} REF and {fdiv_edge.size} fdiv edges")
        inside = (time > release) & (time < stop)
        span = np.concatenate(([release], time[inside], [stop]))
        values = np.concatenate(([np.interp(release, time, current)], current[inside],
                                 [np.interp(stop, time, current)]))
        found.append((float(fdiv_edge[0] - ref_edge[0]), float(np.trapezoid(values, span))))
    return found


def charge_rows(corner, loads, delays, code, widths=CHARGE_WIDTHS):
    name = f"pump_charge_c{code:02d}"
    for number in range(len(CHARGE_VTUNES)):
        (corner.folder / f"{name}_{number}.dat").unlink(missing_ok=True)
    run_deck(corner, name, charge_deck(corner, loads, delays, code, name, widths))
    slots = charge_slots(corner, widths)
    rows = []
    for number in range(len(CHARGE_VTUNES)):
        time, signals = waveform.read_wrdata(corner.folder / f"{name}_{number}.dat",
                                             ["v(ref)", "v(fdiv)", "i(vsense)"])
        rows.append(cycle_charges(time, signals["v(ref)"], signals["v(fdiv)"], signals["i(vsense)"],
                                  corner.vdd / 2, slots, 1 / corner.fref))
    return rows


def charge_table(rows, code=SWEEP_CODE, vtunes=CHARGE_VTUNES, widths=CHARGE_WIDTHS):
    """The model's table at one code: for each starting vtune, (width, charge) pairs sorted by width."""
    if len(rows) != len(vtunes):
        raise Failure(f"{len(rows)} charge rows for {len(vtunes)} starting vtunes")
    table = []
    for vtune, row in zip(vtunes, rows):
        if len(row) != len(widths):
            raise Failure(f"the row at {vtune} V has {len(row)} cases, not {len(widths)}")
        for (measured, charge), width in zip(row, widths):
            if abs(measured - width) > WIDTH_TOLERANCE:
                raise Failure(f"at {vtune} V a {width * 1e12:.0f} ps case reached the PFD as "
                              f"{measured * 1e12:.1f} ps")
            if not math.isfinite(charge):
                raise Failure(f"at {vtune} V the {width * 1e12:.0f} ps case has no charge")
        pairs = sorted(row)
        charges = [charge for _, charge in pairs]
        # a later REF edge leaves the tank ahead, so the pump must take charge off vtune
        if any(b >= a for a, b in zip(charges, charges[1:])):
            raise Failure(f"at {vtune} V the charge does not fall as fdiv comes later: "
                          f"{[round(q * 1e15, 2) for q in charges]} fC")
        table.append([[round(width, 15), charge] for width, charge in pairs])
    return {"code": code, "vtune_v": list(vtunes), "rows": table}


def charge_tables(corner, setup, codes, sessions=1, widths=CHARGE_WIDTHS):
    """Charge tables at the given codes and widths, sorted by code, from the alignment and varactor loads in setup;
    up to sessions decks at once."""
    codes = sorted(set(codes))
    if not all(isinstance(code, int) and 0 <= code < len(CODES) for code in codes):
        raise Failure(f"no charge table for codes {codes}")
    loads = list(zip(setup["varactor_r_ohm"], setup["varactor_c_f"]))
    delays = setup["pin_delays_s"]
    if len(loads) != len(CHARGE_VTUNES) or len(delays) != 2:
        raise Failure("the charge set-up needs a varactor load a row and the two pin delays")

    def one(code):
        return charge_table(charge_rows(corner, loads, delays, code, widths), code, widths=widths)

    with ThreadPoolExecutor(max_workers=max(1, sessions)) as pool:
        return list(pool.map(one, codes))


def table_at(pump, code):
    """The pump's charge table at code, or None where the parameters carry none."""
    found = [table for table in pump.get("charge", []) if table["code"] == code]
    if len(found) > 1:
        raise Failure(f"the pump carries {len(found)} charge tables at code {code}")
    return found[0] if found else None


def add_tables(pump, tables):
    """The pump parameters with the tables added, one a code, sorted by code."""
    known = {table["code"]: table for table in pump.get("charge", [])}
    for table in tables:
        if table["code"] in known:
            raise Failure(f"a second charge table at code {table['code']}")
        known[table["code"]] = table
    return dict(pump, charge=[known[code] for code in sorted(known)])


def pump_parameters(corner, codes=(SWEEP_CODE,), sessions=1):
    """Up and down current per code at vtune 0.8 V, both relative to 0.8 V over vtune at code 8, where the pump
    stops, what the charge runs need, and the charge tables at the given codes."""
    for name in ("pump_held.dat", "pump_alignment.dat"):
        (corner.folder / name).unlink(missing_ok=True)
    run_deck(corner, "pump_held", held_deck(corner))
    time, signals = waveform.read_wrdata(corner.folder / "pump_held.dat", ["i(vsense)"])
    states = held_states()
    currents = held_currents(time, signals["i(vsense)"], HOLD_S, len(states))
    coded = 2 * len(CODES)
    figures = {f"{state}_c{code:02d}_a": abs(float(value))
               for (code, state, _), value in zip(states[:coded], currents[:coded])}
    points = len(sweep_points())
    up_sweep, down_sweep = currents[coded:coded + points], currents[coded + points:]
    result = assemble(figures, sweep_points(), up_sweep, down_sweep)

    run_deck(corner, "pump_alignment", alignment_deck(corner))
    loads = varactor_loads(corner, CHARGE_VTUNES)
    result["charge_setup"] = {"pin_delays_s": pin_delays(corner), "varactor_r_ohm": [load[0] for load in loads],
                              "varactor_c_f": [load[1] for load in loads]}
    result["charge"] = charge_tables(corner, result["charge_setup"], codes, sessions)
    return result


def assemble(figures, vtune, up_sweep, down_sweep):
    """The model's pump parameters from the currents per code and the two vtune sweeps."""
    result = {"step_a": STEP_A}
    for state, key in (("up", "up_a"), ("down", "down_a")):
        names = [f"{state}_c{code:02d}_a" for code in CODES]
        missing = [name for name in names if name not in figures]
        if missing:
            raise Failure(f"pump deck printed no {missing[0]}")
        values = [figures[name] for name in names]
        if not all(np.isfinite(values)) or min(values) <= 0 or any(b <= a for a, b in zip(values, values[1:])):
            raise Failure(f"{state} current does not rise with the code: {values}")
        result[key] = values

    vtune = np.asarray(vtune, dtype=float)
    points = sweep_points()
    if len(vtune) != len(points) or np.abs(vtune - points).max() > 1e-6:
        raise Failure(f"vtune sweep has {len(vtune)} points from {vtune[0] if len(vtune) else None} V")
    middle = int(abs(vtune - LOCK_V).argmin())
    result["vtune_v"] = [round(float(v), 4) for v in vtune]
    for state, sweep in (("up", up_sweep), ("down", down_sweep)):
        current = np.abs(np.asarray(sweep, dtype=float))
        if current.shape != vtune.shape or not np.isfinite(current).all() or current[middle] <= 0:
            raise Failure(f"{state} sweep is missing points or has no current at {LOCK_V} V")
        result[f"{state}_scale"] = [float(value) for value in current / current[middle]]
    result["stop_v"] = list(stop_points(vtune, result["up_scale"], result["down_scale"]))
    return result


def row_offsets(pump, low=0.42, high=1.18):
    """(code, vtune, s) for every charge row from low to high V: the zero-width charge, REF and fdiv aligned at the
    pins, over the mean of the held up and down currents of that code at that vtune."""
    points = pump["vtune_v"]
    found = []
    for table in pump.get("charge", []):
        code = table["code"]
        for vtune, row in zip(table["vtune_v"], table["rows"]):
            if not low - 1e-9 <= vtune <= high + 1e-9:
                continue
            widths, charges = zip(*row)
            if not widths[0] < 0 < widths[-1]:
                raise Failure(f"the row at {vtune} V, code {code}, does not straddle zero width")
            held = (pump["up_a"][code] * np.interp(vtune, points, pump["up_scale"])
                    + pump["down_a"][code] * np.interp(vtune, points, pump["down_scale"])) / 2
            found.append((code, vtune, float(np.interp(0.0, widths, charges)) / held))
    if not found:
        raise Failure(f"no charge row lies between {low} and {high} V")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--codes", type=int, nargs="+", default=[SWEEP_CODE],
                        help="codes whose charge tables are measured")
    parser.add_argument("--sessions", type=int, default=1)
    arguments = parser.parse_args()
    try:
        parameters = pump_parameters(Corner(), arguments.codes, arguments.sessions)
        offsets = row_offsets(parameters)
    except (Failure, waveform.WaveformError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        return 1
    print(json.dumps(parameters, indent=1))
    up, down = parameters["up_a"], parameters["down_a"]
    print(f"icp_c00_ua = {(up[0] + down[0]) / 2 * 1e6:.2f}")
    print(f"icp_c15_ua = {(up[15] + down[15]) / 2 * 1e6:.2f}")
    print(f"icp_unit_ua = {((up[15] + down[15]) - (up[0] + down[0])) / 30 * 1e6:.3f}")
    for code, vtune, offset in offsets:
        print(f"detector_offset_c{code:02d}_v{round(vtune * 100):03d}_ps = {offset * 1e12:.3f}")
    print(f"detector_offset_max_ps = {max(abs(offset) for _, _, offset in offsets) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
