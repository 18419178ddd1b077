#!/usr/bin/env python3
"""Charge pump parameters for the model: current per code and its drift with vtune, on transistors at one corner."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from common import TOP, Corner, Failure, run_deck  # noqa: E402

STEP_A = 34.5e-6
CODES = range(16)
LOCK_V = 0.8
SWEEP_CODE = 8
SWEEP = (0.20, 1.40, 0.02)
PUMP_PORTS = ("VDD VSS VBG ib_cp ib_rep v04 v08 up upb dn dnb icp0 icp1 icp2 icp3 cal_en cal_level0 cal_level1 "
              "vpump")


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


def pump_deck(corner):
    steps = []
    for code in CODES:
        for state in ("up", "down"):
            steps += code_levels(corner, code) + steering(corner, state)
            steps += ["op", f"let current = abs(i(vsense))", f'echo "{state}_c{code:02d}_a = $&current"', "destroy all"]
    start, stop, step = SWEEP
    for state in ("up", "down"):
        steps += code_levels(corner, SWEEP_CODE) + steering(corner, state)
        steps += [f"dc vhold {start} {stop + step / 2:.3f} {step}",
                  f"wrdata {corner.folder}/pump_{state}.dat i(vsense)", "destroy all"]
    drive = "\n".join(f"v{name} {name}_drive 0 0\nr{name} {name}_drive {name} {resistance}"
                      for name, resistance in (("up", 300), ("upb", 300), ("dn", 300), ("dnb", 300), ("icp0", "1k"),
                                               ("icp1", "1k"), ("icp2", "1k"), ("icp3", "1k"), ("cal_en", "1k"),
                                               ("cal_level0", "1k"), ("cal_level1", "1k")))
    return f"""* Gaurel pump parameters at {corner.name}
{corner.includes()}
{bias_block(corner, PUMP_PORTS)}
xcharge_pump {PUMP_PORTS} charge_pump
vsense vpump vtune 0
vhold vtune 0 {LOCK_V}
{drive}
.control
set noaskquit
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def pump_parameters(corner):
    """Up and down current per code at vtune 0.8 V, and both relative to 0.8 V over vtune at code 8."""
    for state in ("up", "down"):
        (corner.folder / f"pump_{state}.dat").unlink(missing_ok=True)
    figures = run_deck(corner, "pump", pump_deck(corner))
    sweeps = {}
    for state in ("up", "down"):
        vtune, signals = waveform.read_wrdata(corner.folder / f"pump_{state}.dat", ["i(vsense)"])
        sweeps[state] = signals["i(vsense)"]
    return assemble(figures, vtune, sweeps["up"], sweeps["down"])


def assemble(figures, vtune, up_sweep, down_sweep):
    """The model's pump parameters from the printed currents per code and the two vtune sweeps."""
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
    start, stop, step = SWEEP
    expected = int(round((stop - start) / step)) + 1
    if len(vtune) != expected or abs(vtune[0] - start) > 1e-6 or abs(vtune[-1] - stop) > 1e-6:
        raise Failure(f"vtune sweep has {len(vtune)} points from {vtune[0] if len(vtune) else None} V")
    middle = int(abs(vtune - LOCK_V).argmin())
    result["vtune_v"] = [round(float(v), 4) for v in vtune]
    for state, sweep in (("up", up_sweep), ("down", down_sweep)):
        current = np.abs(np.asarray(sweep, dtype=float))
        if current.shape != vtune.shape or not np.isfinite(current).all() or current.min() <= 0:
            raise Failure(f"{state} sweep is missing points or has a current that is not positive")
        result[f"{state}_scale"] = [float(value) for value in current / current[middle]]
    return result


def main():
    try:
        parameters = pump_parameters(Corner())
    except (Failure, waveform.WaveformError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        return 1
    print(json.dumps(parameters, indent=1))
    up, down = parameters["up_a"], parameters["down_a"]
    print(f"icp_c00_ua = {(up[0] + down[0]) / 2 * 1e6:.2f}")
    print(f"icp_c15_ua = {(up[15] + down[15]) / 2 * 1e6:.2f}")
    print(f"icp_unit_ua = {((up[15] + down[15]) - (up[0] + down[0])) / 30 * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
