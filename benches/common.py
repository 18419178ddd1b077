"""Corner set-up, deck runs and oscillator measurements shared by the Gaurel bench scripts."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "circuits/coil/coil.spice"
TOP = ROOT / "circuits/gaurel_analog/gaurel_analog.spice"
LOOP_PRIORITY_GAP = 5
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

class Failure(Exception):
    pass


class Corner:
    def __init__(self):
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
        for path in (self.header, self.netlist, COIL, TOP):
            if not path.is_file():
                raise Failure(f"missing file {path}")

    def includes(self, top=False):
        """The corner, the cells and the coil, and the analog top where a deck needs it."""
        paths = [self.header, self.netlist, COIL, *([TOP] if top else [])]
        return "\n".join(f".include {path}" for path in paths)


def yield_to_loop():
    """Lower this bench's priority, and its simulators', below the loop bench's.

    The loop bench's single transient is the longest run of the sign-off and sets its wall time, while the other
    benches run several simulators each, so without this the transient gets only about 80% of a core."""
    os.nice(LOOP_PRIORITY_GAP)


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


TAIL_MODEL = "sky130_fd_pr__pfet_01v8_lvt"


def tail_device(netlist_text):
    """Probe path of the vco's tail device, found by its model because an extracted netlist renumbers devices."""
    inside = False
    lines = re.sub(r"\n\+", " ", netlist_text).splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower() == "vco"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and TAIL_MODEL in (word.lower() for word in words[1:]):
            return f"@m.xvco.{keyword}.m{TAIL_MODEL}"
    raise Failure(f"no {TAIL_MODEL} device in the vco cell")


def trapezoid_correction(frequency, step):
    """Undo the trapezoidal rule's frequency warping at a fixed step: f_num = atan(pi f h) / (pi h)."""
    if frequency <= 0 or step <= 0 or frequency * step >= 0.5:
        raise Failure(f"no correction for {frequency:.4g} Hz at a {step:.3g} s step")
    x = math.pi * frequency * step
    return frequency * math.tan(x) / x


def oscillator_cells(corner, vtune_source, ic):
    """The oscillator with its LDO, bias, coil and the tank's loads, vtune from the given source line."""
    return f"""vdd vdd 0 {corner.vdd}
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source vbg 100
{vtune_source}
xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08 bias
xldo vdd 0 vbg ib_ldo ldo_en vreg ldo
xvco vreg 0 vtune vladder band0 band1 band2 band3 tank_p tank_n vco
xcoil tank_p tank_n 0 coil
xdiv2_cml vdd 0 vbg ib_cml tank_p tank_n div2 div2_cml
xdiv2_tspc vdd 0 div2 0 div4 div2_tspc
xout_buffer vdd 0 vbg ib_buf out_en tank_p tank_n clkout out_buffer
cclkout clkout 0 200f
.ic v(tank_p)={ic} v(tank_n)={-ic}"""


def oscillator_runs(corner, points, step=2e-12, stop=12e-9, cycles=12, ic=0.05, tail=False, name="oscillator",
                    start=None):
    """Oscillator transient at each (band, vtune), with the LDO, bias, coil and the tank's loads on transistors,
    from an .ic of ic across the tank or, given start, from the operating point with that source line instead.

    Returns one dict a point: the numerical frequency over the last cycles, the differential amplitude there and,
    with tail, the tail device's |Vds| and Vdsat over the same cycles. One ngspice session runs every point, so
    that the kit is read once."""
    cells = oscillator_cells(corner, 'vtune vtune 0 0.8', ic)
    if start is not None:
        cells = cells.split(".ic ")[0] + start
    device = tail_device(corner.netlist.read_text()) if tail else None
    vectors = ["v(tank_p)", "v(tank_n)"] + ([f"{device}[vds]", f"{device}[vdsat]"] if tail else [])
    steps = []
    for number, (band, vtune) in enumerate(points):
        levels = [f"alter vband{bit} dc = {corner.vdd * ((band >> bit) & 1):.4f}" for bit in range(4)]
        steps.append("\n".join([*levels, f"alter vtune dc = {vtune:.4f}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                                 f"wrdata {corner.folder}/{name}_{number:03d}.dat {' '.join(vectors)}", "destroy all"]))
    text = f"""* Gaurel oscillator at {corner.name}
{corner.includes()}
{controls(corner, 0)}
{cells}
.save {' '.join(vectors)}
.options method=trap
.control
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    for number in range(len(points)):
        (corner.folder / f"{name}_{number:03d}.dat").unlink(missing_ok=True)
    run_deck(corner, name, text)
    found = []
    for number in range(len(points)):
        time, signals = waveform.read_wrdata(corner.folder / f"{name}_{number:03d}.dat", vectors)
        difference = signals["v(tank_p)"] - signals["v(tank_n)"]
        frequency = waveform.frequency(time, difference, 0.0, cycles)
        late = time >= time[-1] - cycles / frequency
        run = {"frequency": frequency, "amplitude": float(np.max(np.abs(difference[late])))}
        if tail:
            run["tail_ratio"] = saturation_ratios(signals[f"{device}[vds]"][late], signals[f"{device}[vdsat]"][late])
        found.append(run)
    return found


def saturation_ratios(vds, vdsat):
    """Smallest and largest |Vds| / |Vdsat| over a record."""
    vds = np.abs(np.asarray(vds, dtype=float))
    vdsat = np.abs(np.asarray(vdsat, dtype=float))
    if vds.size == 0 or vds.shape != vdsat.shape or not np.all(np.isfinite(vds)) or not np.all(vdsat > 0):
        raise Failure("tail record is empty, unequal or not finite")
    ratio = vds / vdsat
    return float(ratio.min()), float(ratio.max())


def oscillator_points(corner, points, step=2e-12, stop=12e-9, cycles=12, ic=0.05):
    """Numerical oscillator frequency at each (band, vtune), uncorrected, to match a transient at the same step."""
    return [run["frequency"] for run in oscillator_runs(corner, points, step, stop, cycles, ic)]


def nearest_band(target, measure, vtune=0.8, bands=16):
    """The band whose frequency at vtune lies nearest the target (the lower band on a tie), and every frequency
    measured on the way, as {band: Hz}.

    measure takes a list of (band, vtune) points and returns their frequencies. Band 0 is the highest. We measure
    the bank's two ends, guess the band from 1/f^2, which is linear in the capacitance switched in, and measure the
    guess and its neighbours, moving on until the nearest band has both neighbours measured. The bank falls
    monotonically, so that band is the nearest of all."""
    if bands < 2:
        raise Failure("a bank needs two bands")

    def read(wanted):
        values = measure([(band, vtune) for band in wanted])
        if len(values) != len(wanted) or not all(math.isfinite(f) and f > 0 for f in values):
            raise Failure(f"band frequencies at {vtune} V are missing or not finite: {values}")
        found.update(zip(wanted, (float(f) for f in values)))

    found = {}
    read([0, bands - 1])
    if not found[0] > found[bands - 1]:
        raise Failure(f"band 0 ({found[0]:.6g} Hz) is not above band {bands - 1} ({found[bands - 1]:.6g} Hz)")
    low, high = found[0] ** -2, found[bands - 1] ** -2
    guess = min(max(round((target ** -2 - low) / (high - low) * (bands - 1)), 0), bands - 1)
    while True:
        wanted = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < bands and band not in found]
        if wanted:
            read(wanted)
        best = min(sorted(found), key=lambda band: abs(found[band] - target))
        if all(band in found for band in (best - 1, best + 1) if 0 <= band < bands):
            return best, dict(sorted(found.items()))
        guess = best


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
xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf vladder v04 v08 bias
xldo vdd 0 vbg ib_ldo ldo_en vreg ldo
xvco vreg 0 vtune vladder 0 0 0 0 0 0 vco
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
