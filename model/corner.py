#!/usr/bin/env python3
"""Gaurel's oscillator sweep and whole-loop transistor run at one corner, as sign-off command benches."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "circuits/coil/coil.spice"
TOP = ROOT / "circuits/gaurel_analog/gaurel_analog.spice"
BEHAVIOURAL = ROOT / "model/behavioural.spice"
BLOCKS = ("bias", "ldo", "vco", "div2_cml", "div2_tspc", "div6_tspc", "pfd", "charge_pump", "out_buffer")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Loop run
PHASE_ERROR = 0.5e-9
LOOP_TIME = 2.0e-6
JUDGED_CYCLES = 20
PRESET_TIME = 45e-9
QUIET_TIME = 20e-9
# The loop's maximum step. Trap integration at 52 steps a cycle reads the tank about 0.1% low, so the preset
# oscillator runs use the same step.
LOOP_STEP = 8e-12
VTUNE_POINTS = (0.35, 0.5, 0.65, 0.8, 0.95, 1.1, 1.3)
TUNING_POINTS = (0.4, 0.6, 0.8, 1.0, 1.2)


class Failure(Exception):
    pass


class Corner:
    def __init__(self, behavioural=()):
        names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VBG", "FREF", "TEMP")
        missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
        if missing:
            raise Failure("not set: " + ", ".join("SIGNOFF_" + name for name in missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vbg = float(os.environ["SIGNOFF_VBG"])
        self.fref = float(os.environ["SIGNOFF_FREF"])
        for path in (self.header, self.netlist, COIL, TOP, BEHAVIOURAL):
            if not path.is_file():
                raise Failure(f"missing file {path}")
        unknown = set(behavioural) - set(BLOCKS)
        if unknown:
            raise Failure("no behavioural stand-in for " + ", ".join(sorted(unknown)))
        self.behavioural = tuple(behavioural)
        self.oscillator_fit = None

    def includes(self, top=False):
        """The corner, the cells and the coil, and the analog top with any stand-ins swapped into it."""
        above = [self.header, self.netlist, COIL]
        if not top:
            return "\n".join(f".include {path}" for path in above)
        if not self.behavioural:
            return "\n".join(f".include {path}" for path in [*above, TOP])
        text = TOP.read_text()
        for block in self.behavioural:
            if block == "vco":
                f0, kv = self.oscillator_fit
                settings = f" f0={f0:.6e} kv={kv:.6e}"
            else:
                settings = f" vdd={self.vdd}" if block not in ("bias", "ldo") else ""
            text, count = re.subn(rf"^(.*\S) {block}$", rf"\1 {block}_behavioural{settings}", text, flags=re.M)
            if count != 1:
                raise Failure(f"{TOP} has {count} instances of {block}")
        swapped = self.folder / "gaurel_analog_swapped.spice"
        swapped.write_text(text)
        return "\n".join(f".include {path}" for path in [*above, BEHAVIOURAL, swapped])


def run_deck(corner, name, text):
    """Run one deck in the corner's folder; return its printed figures. Any ngspice error fails the run."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=corner.folder,
                          stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace") if log.is_file() else ""
    trouble = [line for line in output.splitlines()
               if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
               and not line.lstrip().startswith("*")]
    if done.returncode != 0 or trouble:
        detail = trouble[0] if trouble else f"exit {done.returncode}"
        raise Failure(f"{name}: ngspice failed ({detail}); see {log}")
    figures = {}
    for line in output.splitlines():
        if match := FIGURE.match(line):
            figures[match[1].lower()] = float(match[2])
    return figures


def controls(corner, band, icp=8, pfd_en="0", cal_en=0):
    """Logic outputs into the analog top, each through the logic's output resistance."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels |= {f"icp{bit}": (icp >> bit) & 1 for bit in range(4)}
    levels |= {"ldo_en": 1, "bias_en": 1, "out_en": 1, "cal_en": cal_en, "cal_level0": 0, "cal_level1": 0}
    lines = [f"v{name} {name}_drive 0 {corner.vdd * value:.4f}\nr{name} {name}_drive {name} 1k" for name, value in levels.items()]
    lines.append(f"vpfd_en pfd_en_drive 0 {pfd_en}\nrpfd_en pfd_en_drive pfd_en 1k")
    return "\n".join(lines)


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


def simulate(corner, name, text, signals):
    """Run a deck that ends in a transient and return its saved signals, as time and a dict."""
    data = corner.folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    control = f"""
.control
set wr_vecnames
run
wrdata {data} {' '.join(signals)}
.endc
.end
"""
    run_deck(corner, name, text + control)
    return waveform.read_wrdata(data, signals)


def oscillator_points(corner, points, step=2e-12, stop=12e-9, cycles=12):
    """Oscillator frequency at each (band, vtune), with the LDO, bias, coil and the tank's loads on transistors.

    One ngspice session runs every point, so that the kit is read once."""
    steps = []
    for number, (band, vtune) in enumerate(points):
        levels = [f"alter vband{bit} dc = {corner.vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
        steps.append("\n".join([*levels, f"alter vtune dc = {vtune:.4f}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                                 f"wrdata {corner.folder}/oscillator_{number:03d}.dat v(tank_p) v(tank_n)", "destroy all"]))
    text = f"""* Gaurel oscillator at {corner.name}
{corner.includes()}
{controls(corner, 0)}
vdd vdd 0 {corner.vdd}
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source vbg 100
vtune vtune 0 0.8
xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
xldo vdd 0 vbg ib_ldo ldo_en vreg ldo
xvco vreg 0 vtune v035 band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil
xdiv2_cml vdd 0 vbg ib_cml tank_p tank_n div2 div2_cml
xdiv2_tspc vdd 0 div2 0 div4 div2_tspc
xout_buffer vdd 0 vbg ib_buf out_en tank_p tank_n clkout out_buffer
cclkout clkout 0 200f
.ic v(tank_p)=0.05 v(tank_n)=-0.05
.save v(tank_p) v(tank_n)
.options method=trap
.control
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    for number in range(len(points)):
        (corner.folder / f"oscillator_{number:03d}.dat").unlink(missing_ok=True)
    run_deck(corner, "oscillator", text)
    found = []
    for number in range(len(points)):
        time, signals = waveform.read_wrdata(corner.folder / f"oscillator_{number:03d}.dat", ["v(tank_p)", "v(tank_n)"])
        found.append(waveform.frequency(time, signals["v(tank_p)"] - signals["v(tank_n)"], 0.0, cycles))
    return found


def preset(corner):
    """The band whose 0.8 V frequency lies nearest 24 x fref, and the vtune that puts it there."""
    target = 24 * corner.fref
    middle = dict(enumerate(oscillator_points(corner, [(band, 0.8) for band in range(16)], LOOP_STEP)))
    band = min(middle, key=lambda b: abs(middle[b] - target))
    others = [v for v in VTUNE_POINTS if v != 0.8]
    points = sorted([(0.8, middle[band]), *zip(others, oscillator_points(corner, [(band, v) for v in others], LOOP_STEP))])
    for (v_low, f_low), (v_high, f_high) in zip(points, points[1:]):
        if min(f_low, f_high) <= target <= max(f_low, f_high):
            return band, v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low), middle
    raise Failure(f"band {band} does not reach {target / 1e9:.4f} GHz between vtune "
                  f"{points[0][0]} and {points[-1][0]} V ({points[0][1] / 1e9:.4f} to {points[-1][1] / 1e9:.4f} GHz)")


def tuning(corner):
    """Every band at five vtune points: range, overlap of adjacent bands, gain and its linearity."""
    table = oscillator_points(corner, [(band, v) for band in range(16) for v in TUNING_POINTS])
    bands = [table[band * len(TUNING_POINTS):(band + 1) * len(TUNING_POINTS)] for band in range(16)]
    for band, row in enumerate(bands):
        for v, f in zip(TUNING_POINTS, row):
            print(f"f_b{band:02d}_v{v * 1000:04.0f}_ghz = {f / 1e9:.5f}")
    spans = [(min(row), max(row)) for row in bands]
    print(f"fmin_ghz = {min(low for low, high in spans) / 1e9:.5f}")
    print(f"fmax_ghz = {max(high for low, high in spans) / 1e9:.5f}")
    overlaps = [min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(spans, spans[1:])]
    print(f"overlap_min_mhz = {min(overlaps) / 1e6:.3f}")
    print(f"step_max_mhz = {max(abs(a[1] - b[1]) for a, b in zip(spans, spans[1:])) / 1e6:.3f}")
    gains, departures = [], []
    for band, row in enumerate(bands):
        chord = (row[-1] - row[0]) / (TUNING_POINTS[-1] - TUNING_POINTS[0])
        local = [(f2 - f1) / (v2 - v1) for v1, v2, f1, f2 in zip(TUNING_POINTS, TUNING_POINTS[1:], row, row[1:])]
        departure = max(abs(g / chord - 1) for g in local) * 100
        gains.append(abs(chord))
        departures.append(departure)
        print(f"gain_b{band:02d}_mhz_per_v = {abs(chord) / 1e6:.3f}")
        print(f"departure_b{band:02d}_pct = {departure:.2f}")
    print(f"gain_min_mhz_per_v = {min(gains) / 1e6:.3f}")
    print(f"gain_max_mhz_per_v = {max(gains) / 1e6:.3f}")
    print(f"departure_max_pct = {max(departures):.2f}")


def startup(corner):
    """Bias and LDO from enable to vreg within 1%, loaded by the oscillator cell with its tank held at ground."""
    bias_on, ldo_on, stop = 10e-9, 2.01e-6, 7e-6
    text = f"""* Gaurel bias and LDO start-up at {corner.name}
{corner.includes()}
vdd vdd 0 {corner.vdd}
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source vbg 100
vbias_en bias_en_drive 0 pulse(0 {corner.vdd} {bias_on} 100p 100p 1 2)
rbias_en bias_en_drive bias_en 1k
vldo_en ldo_en_drive 0 pulse(0 {corner.vdd} {ldo_on} 100p 100p 1 2)
rldo_en ldo_en_drive ldo_en 1k
vtune vtune 0 0.8
xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
xldo vdd 0 vbg ib_ldo ldo_en vreg ldo
xvco vreg 0 vtune v035 0 0 0 0 0 0 vco
.save v(vreg)
.options method=gear
.tran 1n {stop:.3e} 0 5n
"""
    time, signals = simulate(corner, "startup", text, ["v(vreg)"])
    vreg = signals["v(vreg)"]
    final = vreg[-1]
    outside = [t for t, v in zip(time, vreg) if abs(v - final) > 0.01 * final]
    if not outside or final < 1.0:
        raise Failure(f"vreg did not start: {final:.3f} V at {stop * 1e6:.1f} us")
    return final, (outside[-1] - bias_on) * 1e6, (outside[-1] - ldo_on) * 1e6


def loop_deck(corner, band, vtune, pfd_on, ref_delay, stop, save):
    return f"""* Gaurel whole loop at {corner.name}
{corner.includes(top=True)}
{top(corner, band, 8, f"pulse(0 {corner.vdd} {pfd_on:.6e} 100p 100p 1 2)", ref_delay)}
.ic v(xgaurel.vtune)={vtune:.5f} v(xgaurel.tank_p)=0.05 v(xgaurel.tank_n)=-0.05
.save {' '.join(save)}
.options method=trap
.tran {LOOP_STEP:.3e} {stop:.6e} 0 {LOOP_STEP:.3e}
"""


def loop(corner):
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    period = 1 / corner.fref

    if not {"bias", "ldo"} & set(corner.behavioural):
        final, bias_to_vreg, ldo_to_vreg = startup(corner)
        print(f"vreg_v = {final:.4f}")
        print(f"startup_us = {bias_to_vreg:.3f}")
        print(f"ldo_startup_us = {ldo_to_vreg:.3f}")

    if "vco" not in corner.behavioural:
        band, vtune, middle = preset(corner)
        for number, frequency in middle.items():
            print(f"f_band{number:02d}_ghz = {frequency / 1e9:.5f}")
    else:
        # no oscillator cell yet: a nominal stand-in, preset 0.1% away from lock
        corner.oscillator_fit = (24 * corner.fref, -55e6)
        band, vtune = 8, 0.8 - 24 * corner.fref * 1e-3 / 55e6
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")

    # Free-running divider edges, to place a reference edge 0.5 ns ahead of one of them. Both runs are identical
    # until the first reference edge, after the oscillator's start-up, whose phase hangs on every step it takes.
    time, signals = simulate(corner, "loop_preset", loop_deck(corner, band, vtune, 1.0, PRESET_TIME, PRESET_TIME,
                                                              ["v(fdiv)"]), ["v(fdiv)"])
    edges = waveform.crossings(time, signals["v(fdiv)"], corner.vdd / 2, "rise")
    edges = [edge for edge in edges if edge > QUIET_TIME + period + PHASE_ERROR]
    if not edges:
        raise Failure("the divider gave no edge while the loop was open")
    # the pad's mid-edge comes half the 0.5 ns edge plus the 50 Ohm and 2 pF time constant after the source starts
    ref_delay = edges[0] - PHASE_ERROR - period - (0.25e-9 + 50 * 2e-12)
    pfd_on = ref_delay + period / 2

    stop = pfd_on + LOOP_TIME
    signals_saved = ["v(ref)", "v(fdiv)", "v(clkout)", "v(xgaurel.vtune)", "i(vdd)"]
    time, signals = simulate(corner, "loop", loop_deck(corner, band, vtune, pfd_on, ref_delay, stop, signals_saved),
                             signals_saved)

    window = (time[-1] - JUDGED_CYCLES * period, time[-1])
    judged = time >= window[0]
    clock = waveform.frequency(time[judged], signals["v(clkout)"][judged], corner.vdd / 2, 24 * JUDGED_CYCLES - 2)
    print(f"freq_error_ppm = {abs(waveform.freq_error_ppm(clock, 24 * corner.fref)):.4f}")
    offsets = waveform.edge_offsets(time, signals["v(ref)"], signals["v(fdiv)"], corner.vdd / 2, JUDGED_CYCLES)
    print(f"phase_wander_ps = {waveform.peak_to_peak(offsets) * 1e12:.3f}")
    print(f"phase_offset_ps = {sum(offsets) / len(offsets) * 1e12:.3f}")
    references = waveform.crossings(time, signals["v(ref)"], corner.vdd / 2, "rise")
    divided = waveform.crossings(time, signals["v(fdiv)"], corner.vdd / 2, "rise")
    start = references[references > pfd_on][0]
    print(f"initial_error_ps = {(divided[abs(divided - start).argmin()] - start) * 1e12:.1f}")
    power = waveform.average_power(time, signals["i(vdd)"], corner.vdd, *window)
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vtune_final_v = {signals['v(xgaurel.vtune)'][-1]:.4f}")

    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ended.ru_utime + ended.ru_stime - began.ru_utime - began.ru_stime:.1f}")

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["loop", "vco"])
    parser.add_argument("--behavioural", default="", help="blocks, separated by commas, to run as stand-ins")
    arguments = parser.parse_args()
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    try:
        corner = Corner(behavioural)
        if arguments.what == "loop":
            loop(corner)
        elif arguments.what == "vco":
            tuning(corner)
    except (Failure, waveform.WaveformError) as error:
        print(f"corner.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
