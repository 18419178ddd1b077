#!/usr/bin/env python3
"""Gaurel frequency pushing from the 1.8 V rail through the LDO, at one corner."""

import argparse
import itertools
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
import vco  # noqa: E402
from common import Corner, Failure, nearest_band, run_deck, yield_to_loop  # noqa: E402

# Preset band at vtune 0.8 V, from the vco bench's oscillator runs
VTUNE = 0.8

# Rail steps and the forced vreg
RAIL_STEP = 0.05
VREG_LOW = 1.30
VREG_HIGH = 1.40
VREG_NOMINAL = 1.35

# Oscillating runs at a fixed step, and frequency over whole cycles from settle to stop. Against 10 to 20 ns at
# 1 ps, these windows moved the DC figures by at most 1.1% at the three corners. Through the LDO the frequency
# settles last, and a window from 8 ns read the DC pushing 4.7% low at ss_hot and 6% high at ff_cold.
STEP = 2e-12
RAIL_WINDOW = (10e-9, 18e-9)
FORCED_WINDOW = (8e-9, 14e-9)

# vreg_pushing, which the noise bench reads, and the transients of make push-transients stay at 1 ps as recorded
RECORDED_STEP = 1e-12
RECORDED_WINDOW = (10e-9, 20e-9)

# Rail ripple runs: one ripple period fitted from 50 ns. Fits that start earlier still carry the start-up (from
# 20 ns the run around the LDO read 36% low at tt, and the run through it 4% low at ss_hot; from 45 ns the run
# around the LDO read 5% low at ff_cold). Against two periods from 40 ns, the figures moved by at most 3% at the
# three corners.
RIPPLE = 0.03
RIPPLE_START = 50e-9
RIPPLE_PERIODS = 1

# Load currents for the loop gain
LOOP_LOADS = {"0m5": 0.5e-3, "6m": 6e-3}

# ac points of the rail-to-vreg transfer
TRANSFER_POINTS = {"dc": 10.0, "100k": 100e3, "1m": 1e6, "10m": 10e6}


# Measurements

def cycle_frequencies(t, v):
    """Frequency of each cycle between rising zero crossings, placed at the cycle's middle."""
    edges = waveform.crossings(t, v, 0.0, "rise")
    if len(edges) < 3:
        raise waveform.WaveformError(f"{len(edges)} rising zero crossings, need at least 3")
    periods = np.diff(edges)
    return (edges[1:] + edges[:-1]) / 2, 1 / periods


def window_frequency(t, v, start):
    """Average frequency over whole cycles after start."""
    edges = waveform.crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if len(edges) < 10:
        raise waveform.WaveformError(f"{len(edges)} rising zero crossings after {start:.3e} s, need at least 10")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fit_sine(t, y, frequency, periods_needed=2):
    """Least-squares fit of offset, drift and a sine at frequency; returns (amplitude, phase in radians).

    The drift term takes up the LDO's slow settling after start-up, which would otherwise leak into
    the sine over a window of only a few ripple periods.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 8:
        raise waveform.WaveformError(f"sine fit needs matching 1-D samples, got {t.shape} and {y.shape}")
    if not np.all(np.isfinite(y)) or not np.all(np.isfinite(t)):
        raise waveform.WaveformError("sine fit of non-finite samples")
    span = (t[-1] - t[0]) * frequency
    if span < periods_needed * 0.98:
        raise waveform.WaveformError(f"sine fit spans {span:.2f} ripple periods, need {periods_needed}")
    w = 2 * math.pi * frequency
    middle = (t[0] + t[-1]) / 2
    basis = np.column_stack([np.ones_like(t), t - middle, np.sin(w * t), np.cos(w * t)])
    (offset, drift, s, c), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return math.hypot(s, c), math.atan2(c, s)


def pushing(f_low, f_high, v_low, v_high):
    """Signed frequency change per volt; sign kept so a swapped pair shows."""
    if v_high == v_low:
        raise ValueError("pushing needs two different voltages")
    return (f_high - f_low) / (v_high - v_low)


def estimate(transfer, from_vreg, direct):
    """Pushing through the LDO plus the direct paths, added as magnitudes."""
    return abs(transfer) * abs(from_vreg) + abs(direct)


def rejection_db(transfer):
    if not transfer > 0:
        raise ValueError(f"rejection of a transfer of {transfer}")
    return 20 * math.log10(transfer)


def phase_margin(frequency, magnitude, phase_deg):
    """180 degrees plus the loop gain's phase where its magnitude first falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if not frequency.shape == magnitude.shape == phase.shape or frequency.size < 2:
        raise waveform.WaveformError("loop gain needs matching frequency, magnitude and phase")
    if magnitude[0] <= 1:
        raise waveform.WaveformError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    phase = np.degrees(np.unwrap(np.radians(phase)))
    phase -= 360 * round(phase[0] / 360)
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise waveform.WaveformError("loop gain never falls to 1")
    i = below[0]
    x0, x1 = math.log(frequency[i - 1]), math.log(frequency[i])
    y0, y1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    fraction = y0 / (y0 - y1)
    crossing = math.exp(x0 + fraction * (x1 - x0))
    return 180 + phase[i - 1] + fraction * (phase[i] - phase[i - 1]), crossing


def figure(figures, name, deck):
    if name not in figures:
        raise Failure(f"{deck}: no figure {name}")
    return figures[name]


# Decks

def band_levels(band):
    # the logic's outputs ride on the same rail, through its output resistance
    lines = []
    for bit in range(4):
        rail = "vdd" if (band >> bit) & 1 else "0"
        lines.append(f"rband{bit} {rail} band{bit} 1k")
    return "\n".join(lines)


def reference(corner, pins):
    """VBG, the enables and the bias cell, with a receiving diode on each bias output that no cell here takes."""
    widths = {"ib_cp": 4, "ib_rep": 4, "ib_cml": 2, "ib_buf": 4}
    diodes = [f"x{name[3:]}_pins {name} {name} vdd vdd sky130_fd_pr__pfet_01v8 w={widths[name]} l=1" for name in pins]
    return "\n".join([f"vvbg vbg_source 0 {corner.vbg}", "rvbg vbg_source vbg 100", "rbias_en vdd bias_en 1k",
                      "rldo_en vdd ldo_en 1k",
                      "xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08 bias", *diodes])


def common(corner, band, vtune, supply, vreg_source=None):
    """Bias, LDO (or a forced vreg), VCO with its coil, and the tank's loads, all on one rail."""
    regulator = (f"vvreg vreg 0 {vreg_source}\nxldo_pins ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1"
                 if vreg_source is not None else "xldo vdd 0 vbg ib_ldo ldo_en vreg ldo")
    return f"""{corner.includes()}
vdd vdd 0 {supply}
{reference(corner, ["ib_cp", "ib_rep"])}
rout_en vdd out_en 1k
rdiv_rst div_rst 0 1k
{band_levels(band)}
vtune vtune 0 {vtune:.4f}
{regulator}
xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil
xdiv2_cml vdd 0 vbg ib_cml tank_p tank_n div2 div2_cml
xdiv2_tspc vdd 0 div2 div_rst div4 div2_tspc
xout_buffer vdd 0 vbg ib_buf out_en tank_p tank_n clkout out_buffer
cclkout clkout 0 200f
"""


def oscillating(corner, name, body, runs, stop, save, step=STEP):
    """One session, one transient a run; runs maps a label to the alter lines before it."""
    steps = []
    for label, alters in runs.items():
        data = corner.folder / f"{name}_{label}.dat"
        data.unlink(missing_ok=True)
        steps.append("\n".join([*alters, f"tran {step:.0e} {stop:.4e} 0 {step:.0e}",
                                f"wrdata {data} {' '.join(save)}", "destroy all"]))
    text = f"""* Gaurel push: {name} at {corner.name}
{body}
.ic v(tank_p)=0.05 v(tank_n)=-0.05
.save {' '.join(save)}
.options method=trap
.control
set num_threads=1
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    run_deck(corner, name, text)
    return {label: waveform.read_wrdata(corner.folder / f"{name}_{label}.dat", save) for label in runs}


def tank_frequency(record, start):
    time, signals = record
    return window_frequency(time, signals["v(tank_p)"] - signals["v(tank_n)"], start)


def rail_dc(corner, band, vtune):
    """Oscillator with its LDO at the rail 50 mV either side."""
    settle, stop = RAIL_WINDOW
    runs = {"low": [f"alter vdd dc = {corner.vdd - RAIL_STEP:.4f}"],
            "high": [f"alter vdd dc = {corner.vdd + RAIL_STEP:.4f}"]}
    records = oscillating(corner, "push_rail", common(corner, band, vtune, corner.vdd), runs, stop,
                          ["v(tank_p)", "v(tank_n)"])
    return pushing(tank_frequency(records["low"], settle), tank_frequency(records["high"], settle),
                   corner.vdd - RAIL_STEP, corner.vdd + RAIL_STEP)


def vreg_pushing(corner, band, vtune):
    """vreg from a bench source either side of nominal: the oscillator's own pushing from vreg and its average
    supply current and conductance."""
    return forced_vreg(corner, band, vtune, RECORDED_STEP, RECORDED_WINDOW)


def forced_vreg(corner, band, vtune, step, window):
    settle, stop = window
    runs = {"vreg_low": [f"alter vvreg dc = {VREG_LOW}"],
            "vreg_high": [f"alter vvreg dc = {VREG_HIGH}"]}
    save = ["v(tank_p)", "v(tank_n)", "i(vvreg)"]
    records = oscillating(corner, "push_vreg", common(corner, band, vtune, corner.vdd, VREG_NOMINAL), runs, stop, save,
                          step)
    averages = {}
    for label, record in records.items():
        time, signals = record
        averages[label] = waveform.average_power(time, signals["i(vvreg)"], 1.0, settle, time[-1])
    return {
        "kvreg": pushing(tank_frequency(records["vreg_low"], settle), tank_frequency(records["vreg_high"], settle),
                         VREG_LOW, VREG_HIGH),
        "g_osc": (averages["vreg_high"] - averages["vreg_low"]) / (VREG_HIGH - VREG_LOW),
        "i_osc": (averages["vreg_high"] + averages["vreg_low"]) / 2,
    }


def direct_dc(corner, band, vtune):
    """Rail steps with vreg held at nominal: the paths around the LDO at DC."""
    settle, stop = FORCED_WINDOW
    runs = {"low": [f"alter vdd dc = {corner.vdd - RAIL_STEP:.4f}"],
            "high": [f"alter vdd dc = {corner.vdd + RAIL_STEP:.4f}"]}
    records = oscillating(corner, "push_direct", common(corner, band, vtune, corner.vdd, VREG_NOMINAL), runs, stop,
                          ["v(tank_p)", "v(tank_n)"])
    return pushing(tank_frequency(records["low"], settle), tank_frequency(records["high"], settle),
                   corner.vdd - RAIL_STEP, corner.vdd + RAIL_STEP)


def idle_supply(corner, band, vtune):
    """Supply current and conductance of the cell on a forced vreg at its operating point, where it does not
    oscillate."""
    text = f"""* Gaurel push: vreg_op at {corner.name}
{common(corner, band, vtune, corner.vdd, VREG_NOMINAL)}
.control
set num_threads=1
alter vvreg dc = {VREG_LOW}
op
let idc_low = -i(vvreg)
print idc_low
alter vvreg dc = {VREG_HIGH}
op
let idc_high = -i(vvreg)
print idc_high
.endc
.end
"""
    figures = run_deck(corner, "push_vreg_op", text)
    low, high = (figure(figures, name, "push_vreg_op") for name in ("idc_low", "idc_high"))
    return {"g_dc": (high - low) / (VREG_HIGH - VREG_LOW), "i_dc": (high + low) / 2}


def transfer(corner, band, vtune, load):
    """|vreg / VDD| at each point, with the VCO cell on vreg.

    The cell does not oscillate in an operating point, so a bench conductance and current are added
    to bring its supply current and conductance to the averages measured while it oscillates."""
    extra_g = load["g_osc"] - load["g_dc"]
    extra_i = load["i_osc"] - load["i_dc"] - extra_g * VREG_NOMINAL
    lines = [f"* Gaurel push: rail to vreg at {corner.name}", corner.includes()]
    lines.append(f"""vdd vdd 0 dc {corner.vdd} ac 1
{reference(corner, ["ib_cp", "ib_rep", "ib_cml", "ib_buf"])}
{band_levels(band)}
vtune vtune 0 {vtune:.4f}
xldo vdd 0 vbg ib_ldo ldo_en vreg ldo
xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil
* oscillating supply current and conductance, less the operating point's own
goscillation vreg 0 vreg 0 {extra_g:.6e}
ioscillation vreg 0 {extra_i:.6e}
.control
set num_threads=1
op
let vreg_op = v(vreg)
print vreg_op""")
    for label, frequency in TRANSFER_POINTS.items():
        lines.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}\nlet h_{label} = mag(v(vreg))\nprint h_{label}")
    lines.append(".endc\n.end\n")
    figures = run_deck(corner, "push_transfer", "\n".join(lines))
    return figure(figures, "vreg_op", "push_transfer"), {
        label: figure(figures, f"h_{label}", "push_transfer") for label in TRANSFER_POINTS}


def bypass_network():
    capacitors = [f"xbypass{number} 0 bypass 0 0 sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100" for number in range(13)]
    resistors = [f"xesr{number} vreg bypass 0 sky130_fd_pr__res_high_po w=5.73 l=0.85" for number in range(12)]
    return "\n".join(capacitors + resistors)


def loop_gain(corner):
    """LDO loop broken by series injection between the cell's vreg pin and its load."""
    sweeps = []
    for label, current in LOOP_LOADS.items():
        data = corner.folder / f"push_loop_{label}.dat"
        data.unlink(missing_ok=True)
        sweeps.append(f"""alter iload dc = {current}
ac dec 40 1k 1g
let gain = -v(vreg)/v(vpin)
let magnitude = mag(gain)
let phase = 180/pi*cph(gain)
wrdata {data} magnitude phase""")
    text = f"""* Gaurel push: LDO loop gain at {corner.name}
{corner.includes()}
vdd vdd 0 {corner.vdd}
{reference(corner, ["ib_cp", "ib_rep", "ib_cml", "ib_buf"])}
xldo vdd 0 vbg ib_ldo ldo_en vpin ldo
vinj vpin vreg 0 ac 1
* the vco cell's bypass network, drawn as in the cell: 13 MOS capacitors and 12 resistors in parallel
{bypass_network()}
iload vreg 0 {LOOP_LOADS['0m5']}
.control
set num_threads=1
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
"""
    run_deck(corner, "push_loop", text)
    margins = {}
    for label in LOOP_LOADS:
        frequency, signals = waveform.read_wrdata(corner.folder / f"push_loop_{label}.dat", ["magnitude", "phase"])
        margins[label] = phase_margin(frequency, signals["magnitude"], signals["phase"])
    return margins


def ripple(corner, band, vtune, frequency, vreg_source=None, step=STEP):
    """Rail ripple through the LDO (or, with vreg from a bench source, through the paths around it); frequency per
    tank cycle fitted with a sine at the ripple frequency."""
    periods = RIPPLE_PERIODS
    stop = RIPPLE_START + periods / frequency
    name = f"push_ripple_{frequency / 1e6:g}m".replace(".", "p") + ("_direct" if vreg_source is not None else "")
    supply = f"dc {corner.vdd} sin({corner.vdd} {RIPPLE} {frequency:.6e})"
    records = oscillating(corner, name, common(corner, band, vtune, supply, vreg_source), {"run": []}, stop,
                          ["v(tank_p)", "v(tank_n)"], step)
    time, signals = records["run"]
    middles, frequencies = cycle_frequencies(time, signals["v(tank_p)"] - signals["v(tank_n)"])
    kept = middles >= RIPPLE_START
    amplitude, _ = fit_sine(middles[kept], frequencies[kept], frequency, periods)
    return amplitude / RIPPLE


# Preset

def preset(corner, band):
    if band is not None:
        return band, VTUNE
    rounds = itertools.count()

    def measure(points):
        return [run["frequency"] for run in vco.run_split(corner, points, False, f"push_band_{next(rounds)}")]

    chosen, frequencies = nearest_band(24 * corner.fref, measure, VTUNE)
    for number, frequency in frequencies.items():
        print(f"f_band{number:02d}_ghz = {frequency / 1e9:.5f}")
    return chosen, VTUNE


# Bench

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lap(cpu, name, since):
    now = cpu_seconds()
    cpu[name] = now - since
    return now


def signoff(corner, band, vtune):
    # Stages run one after another, so that each one's CPU time is its own ngspice runs'.
    cpu = {}
    mark = cpu_seconds()
    with ThreadPoolExecutor(max_workers=4) as pool:
        # 10 MHz ripple through the LDO and around it
        fast = pool.submit(ripple, corner, band, vtune, 10e6)
        around = ripple(corner, band, vtune, 10e6, VREG_NOMINAL)
        f10m = fast.result()
        mark = lap(cpu, "ripple", mark)

        # DC steps of the rail and of the forced vreg
        jobs = [pool.submit(forced_vreg, corner, band, vtune, STEP, FORCED_WINDOW),
                *(pool.submit(function, corner, band, vtune) for function in (direct_dc, rail_dc, idle_supply))]
        from_vreg, direct_step, dc, idle = (job.result() for job in jobs)
        load = from_vreg | idle
        mark = lap(cpu, "dc", mark)

        # rail-to-vreg transfer and the LDO loop
        margin_job = pool.submit(loop_gain, corner)
        vreg_op, h = transfer(corner, band, vtune, load)
        margins = margin_job.result()
        lap(cpu, "ac", mark)

    print(f"vreg_v = {vreg_op:.5f}")
    print(f"vco_supply_ma = {load['i_osc'] * 1e3:.4f}")
    print(f"vco_supply_ms = {load['g_osc'] * 1e3:.4f}")
    print(f"dc_mhz_per_v = {abs(dc) / 1e6:.4f}")
    print(f"kvreg_mhz_per_v = {abs(load['kvreg']) / 1e6:.4f}")
    print(f"direct_mhz_per_v = {abs(direct_step) / 1e6:.4f}")
    print(f"direct_10m_mhz_per_v = {abs(around) / 1e6:.4f}")
    # The 100 kHz and 1 MHz figures are estimates, not bounds. Both terms are small-signal figures at the
    # oscillator's average supply conductance, and a transient can read above their sum. The paths around the LDO
    # are capacitive or resistive, so we take them at the larger of their DC and 10 MHz figures, because a DC step
    # alone would miss the capacitive part.
    direct = max(abs(direct_step), abs(around))
    print("note: f100k_mhz_per_v and f1m_mhz_per_v are estimates, the LDO's .ac transfer times the pushing from "
          "vreg plus the direct paths; make push-transients runs them as transients")
    for label in ("100k", "1m"):
        print(f"f{label}_mhz_per_v = {estimate(h[label], load['kvreg'], direct) / 1e6:.4f}")
    print(f"f10m_mhz_per_v = {abs(f10m) / 1e6:.4f}")
    for label in TRANSFER_POINTS:
        print(f"rejection_{label}_db = {rejection_db(h[label]):.3f}")
    for label, (margin, crossing) in margins.items():
        print(f"pm_{label}_deg = {margin:.3f}")
        print(f"ugf_{label}_mhz = {crossing / 1e6:.4f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--transients", action="store_true",
                        help="the 100 kHz and 1 MHz ripples as transients instead of the sign-off figures")
    parser.add_argument("--band", type=int, choices=range(16), metavar="0-15",
                        help="preset this band instead of the one nearest 24 x fref at vtune 0.8 V")
    arguments = parser.parse_args()
    try:
        corner = Corner()
        yield_to_loop()
        corner.folder.mkdir(parents=True, exist_ok=True)
        began = cpu_seconds()
        band, vtune = preset(corner, arguments.band)
        print(f"preset_band = {band}")
        print(f"preset_vtune_v = {vtune:.4f}")
        print(f"cpu_preset_s = {cpu_seconds() - began:.1f}")
        # make push-transients reaches this through signoff sim, which passes the environment on
        if arguments.transients or os.environ.get("GAUREL_PUSH_TRANSIENTS") == "1":
            with ThreadPoolExecutor(max_workers=2) as pool:
                runs = {label: pool.submit(ripple, corner, band, vtune, frequency, step=RECORDED_STEP)
                        for label, frequency in (("100k", 100e3), ("1m", 1e6))}
                for label, run in runs.items():
                    print(f"f{label}_transient_mhz_per_v = {abs(run.result()) / 1e6:.4f}")
        else:
            signoff(corner, band, vtune)
        print(f"cpu_s = {cpu_seconds() - began:.1f}")
    except (Failure, waveform.WaveformError, ValueError, OSError) as error:
        print(f"push.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
