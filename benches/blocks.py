#!/usr/bin/env python3
"""Divider delay and PFD reset pulse on transistors, for the model's parameters."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from common import Corner, Failure, simulate  # noqa: E402

# half the parallel resistance of the 2 nH, Q 10 coil at 2.4 GHz
TANK_SOURCE_OHM = 150
# the VCO's differential swing in lock at typical, band 8
TANK_SWING_VPP = 1.2
# One fdiv edge after settling is judged. At tt a second edge a cycle later moved the mean by 0.002 ps.
SETTLE_S = 15e-9


def chain_delay(time, stages, after):
    """Output edge to the input edge that caused it, traced back stage by stage, averaged over output edges.

    stages runs from the output back to the input, each as (values, level, edge). From every output edge after
    `after`, each earlier stage contributes its last crossing before the stage traced just before it.
    """
    if len(stages) < 2:
        raise waveform.WaveformError("a chain needs an output and an input")
    for values, _, _ in stages:
        if not np.all(np.isfinite(values)):
            raise waveform.WaveformError("a stage holds values that are not finite")
    edges = [waveform.crossings(time, values, level, edge) for values, level, edge in stages]
    starts = edges[0][edges[0] > after]
    if starts.size == 0:
        raise waveform.WaveformError(f"no output edge after {after:.3g} s")
    delays = []
    for start in starts:
        moment = start
        for number, found in enumerate(edges[1:], 1):
            earlier = found[found < moment]
            if earlier.size == 0:
                raise waveform.WaveformError(f"stage {number} has no edge before {moment:.4g} s")
            moment = earlier[-1]
        delays.append(start - moment)
    return float(np.mean(delays))


def first_edge(time, values, level, after):
    """Time of the first rising crossing after `after`."""
    if not np.all(np.isfinite(values)):
        raise waveform.WaveformError("the signal holds values that are not finite")
    rises = waveform.crossings(time, values, level, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise waveform.WaveformError(f"no rising edge after {after:.3g} s")
    return float(rises[0])


def first_pulse(time, values, level, after):
    """Start and width of the first high pulse that starts after `after`."""
    start = first_edge(time, values, level, after)
    falls = waveform.crossings(time, values, level, "fall")
    falls = falls[falls > start]
    if falls.size == 0:
        raise waveform.WaveformError(f"the pulse at {start:.4g} s never ends")
    return start, float(falls[0] - start)


def bias_block(corner):
    """Bias cell, enabled from the logic, with the outputs that the deck does not use in their receivers' diodes."""
    return f"""vdd vdd 0 {corner.vdd}
vvbg vbg_source 0 {corner.vbg}
rvbg vbg_source vbg 100
vbias_en bias_en_drive 0 {corner.vdd}
rbias_en bias_en_drive bias_en 1k
xbias vdd 0 vbg bias_en ib_ldo ib_cp ib_rep ib_cml ib_buf v035 v04 v08 bias
xd_ldo ib_ldo ib_ldo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
xd_buf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
cl1 v035 0 100f
cl2 v04 0 100f
cl3 v08 0 100f"""


def divider_delay(corner):
    """Tank zero crossing to the fdiv rising edge through CML /2, TSPC /2 and TSPC /6, at 24 x fref, in seconds."""
    fin = 24 * corner.fref
    text = f"""* Gaurel divider chain delay at {corner.name}
{corner.includes()}
{bias_block(corner)}
xd_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
xd_rep ib_rep ib_rep vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1

vtank_p tank_p_source 0 sin(0 {TANK_SWING_VPP / 4} {fin})
vtank_n tank_n_source 0 sin(0 {-TANK_SWING_VPP / 4} {fin})
rtank_p tank_p_source tank_p {TANK_SOURCE_OHM}
rtank_n tank_n_source tank_n {TANK_SOURCE_OHM}
vdiv_rst div_rst_drive 0 pwl(0 {corner.vdd} 3n {corner.vdd} 3.1n 0)
rdiv_rst div_rst_drive div_rst 1k

xdiv2_cml vdd 0 vbg ib_cml tank_p tank_n div2 div2_cml
xdiv2_tspc vdd 0 div2 div_rst div4 div2_tspc
xdiv6_tspc vdd 0 div4 div_rst fcnt fdiv div6_tspc

vref ref_drive 0 0
rref ref_drive ref 50
vpfd_en pfd_en 0 0
xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd
xcount_p count fcnt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xcount_n count fcnt 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
cfdiv fdiv 0 10f
cfcnt fcnt 0 10f

.options method=gear
.tran 1p {SETTLE_S + 1.2 / corner.fref:.4e} 0 4p
"""
    names = ["v(tank_p)", "v(tank_n)", "v(xdiv2_cml.ck_p)", "v(xdiv2_cml.ck_n)", "v(xdiv2_cml.slave_p)",
             "v(xdiv2_cml.slave_n)", "v(div2)", "v(div4)", "v(fdiv)"]
    time, signals = simulate(corner, "divider_delay", text, names)
    half = corner.vdd / 2
    stages = [(signals["v(fdiv)"], half, "rise"), (signals["v(div4)"], half, "rise"),
              (signals["v(div2)"], half, "rise"),
              (signals["v(xdiv2_cml.slave_p)"] - signals["v(xdiv2_cml.slave_n)"], 0.0, "fall"),
              (signals["v(xdiv2_cml.ck_p)"] - signals["v(xdiv2_cml.ck_n)"], 0.0, "fall"),
              (signals["v(tank_p)"] - signals["v(tank_n)"], 0.0, "fall")]
    return chain_delay(time, stages, SETTLE_S)


def pfd_sources(corner, fdiv_delay):
    """REF through 50 Ohm and the pad, fdiv from a divider output stage, and the PFD's enable."""
    period = 1 / corner.fref
    return f"""vref ref_drive 0 pulse(0 {corner.vdd} 1.5n 0.5n 0.5n {0.45 * period - 0.5e-9:.4e} {period:.4e})
rref ref_drive ref 50
cpad ref 0 2p
vfdiv fdiv_drive 0 pulse({corner.vdd} 0 {1.5e-9 + fdiv_delay:.5e} 40p 40p {period / 3 - 40e-12:.4e} {period:.4e})
xfdiv_p fdiv fdiv_drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
xfdiv_n fdiv fdiv_drive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
cfdiv fdiv 0 5f

vpfd_en pfd_en_drive 0 {corner.vdd}
rpfd_en pfd_en_drive pfd_en 1k"""


def pfd_deck(corner, fdiv_delay, stop):
    """PFD with the charge pump on its outputs, REF through 50 Ohm and the pad, fdiv from a divider output stage."""
    return f"""* Gaurel PFD reset pulse at {corner.name}
{corner.includes()}
{bias_block(corner)}
xd_cml ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1

{pfd_sources(corner, fdiv_delay)}
vcode_high code_high 0 {corner.vdd}
vcode_low code_low 0 0
xpfd vdd 0 ref fdiv pfd_en late lateb early earlyb pfd
xcharge_pump vdd 0 vbg ib_cp ib_rep v04 v08 early earlyb late lateb code_low code_low code_low code_high
+ code_low code_low code_low vtune charge_pump
xloop_filter vtune 0 loop_filter
.ic v(vtune)=0.8

.tran 1p {stop:.4e} 0 2p
"""


def pin_deck(corner):
    """The PFD alone on the same sources, up to the first edges at its pins. Their crossings matched the deck with
    the pump and bias within 0.001 ps at tt, at a fifth of the cost."""
    return f"""* Gaurel PFD input edges at {corner.name}
{corner.includes()}
vdd vdd 0 {corner.vdd}
{pfd_sources(corner, 0.0)}
xpfd vdd 0 ref fdiv pfd_en late lateb early earlyb pfd

.tran 1p 2.3e-9 0 2p
"""


def pfd_reset(corner):
    """Width of the up and dn pulses with REF and fdiv aligned at the PFD's pins, averaged, in seconds."""
    return pfd_timing(corner)[0]


def pfd_timing(corner):
    """Width of the up and dn pulses with REF and fdiv aligned at the PFD's pins, and their start after the pins'
    crossings, each averaged over the two, in seconds."""
    half = corner.vdd / 2
    names = ["v(ref)", "v(fdiv)", "v(late)", "v(early)"]
    time, signals = simulate(corner, "pfd_align", pin_deck(corner), names[:2])
    ref_edge = first_edge(time, signals["v(ref)"], half, 1e-9)
    fdiv_edge = first_edge(time, signals["v(fdiv)"], half, 1e-9)

    # the second cycle is judged, after the pump has seen one compare
    window = 1.5e-9 + 1 / corner.fref - 0.5e-9
    time, signals = simulate(corner, "pfd_reset", pfd_deck(corner, ref_edge - fdiv_edge, window + 2e-9), names)
    ref_edge = first_edge(time, signals["v(ref)"], half, window)
    fdiv_edge = first_edge(time, signals["v(fdiv)"], half, window)
    if abs(ref_edge - fdiv_edge) > 2e-12:
        raise Failure(f"REF and fdiv are {(ref_edge - fdiv_edge) * 1e12:.1f} ps apart at the PFD")
    pulses = [first_pulse(time, signals[name], half, window) for name in ("v(late)", "v(early)")]
    return float(np.mean([width for _, width in pulses])), float(np.mean([start for start, _ in pulses]) - ref_edge)


def main():
    try:
        corner = Corner()
        print(f"divider_delay_ps = {divider_delay(corner) * 1e12:.2f}")
        reset, delay = pfd_timing(corner)
        print(f"pfd_reset_ps = {reset * 1e12:.2f}")
        print(f"pfd_delay_ps = {delay * 1e12:.2f}")
    except (Failure, waveform.WaveformError) as error:
        print(f"blocks.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
