#!/usr/bin/env python3
"""Gaurel phase noise and jitter budget from the noise bench's measured sensitivities and device noise."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop_response import DIVIDE, open_loop  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
POINTS_PER_DECADE = 40
SOURCES = ("vco", "ldo", "pump", "resistor", "pfd")
CAVEAT = ("estimate from simulated sensitivities and device noise (impulse sensitivity from charge kicks, .noise at "
          "the cycle's bias points and the loop's linear response), not a periodic noise analysis")


class BudgetError(ValueError):
    pass


# Spectra on one grid

def offsets(band=BAND, per_decade=POINTS_PER_DECADE):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * per_decade)) + 1)


def resample(frequency, values, grid):
    """Log-log interpolation of a positive spectrum onto the grid, which its points must cover."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise BudgetError("a spectrum needs matching frequency and value lists of two or more points")
    if not (np.all(np.isfinite(values)) and np.all(values > 0) and np.all(np.diff(frequency) > 0)):
        raise BudgetError("a spectrum must be positive and finite on rising frequencies")
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise BudgetError(f"a spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def integrate(frequency, values):
    """Integral of a spectrum taken as a power law between neighbouring points, so exact for any pure slope."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size < 2 or frequency.shape != values.shape or np.any(values <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError("integration needs a positive spectrum on rising frequencies")
    f0, f1, y0, y1 = frequency[:-1], frequency[1:], values[:-1], values[1:]
    slope = np.log(y1 / y0) / np.log(f1 / f0)
    with np.errstate(divide="ignore", invalid="ignore"):
        general = y0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    logarithmic = y0 * f0 * np.log(f1 / f0)
    return float(np.sum(np.where(np.abs(slope + 1) < 1e-9, logarithmic, general)))


def jitter(frequency, phase_noise, f0):
    """rms jitter (s) of a single-sideband phase noise L(f) (1/Hz): sqrt(2 integral L df) / (2 pi f0)."""
    return math.sqrt(2 * integrate(frequency, phase_noise)) / (2 * math.pi * f0)


# Free-running oscillator (Hajimiri and Lee)

def oscillator_white(frequency, sensitivity_p, sensitivity_n, white):
    """L(f) of white device noise: the mean over the cycle's bias points of (Gamma / q_max)^2 times the
    noise current density, with the two tank nodes' currents correlated, over 2 (2 pi f)^2.

    sensitivity_*: phase shift per injected charge (rad/C) at each bias point; white: (S_pp, S_nn, S_pn) in A^2/Hz."""
    h_p, h_n = np.asarray(sensitivity_p, dtype=float), np.asarray(sensitivity_n, dtype=float)
    s_pp, s_nn, s_pn = np.asarray(white, dtype=float).T
    rate = np.mean(h_p ** 2 * s_pp + h_n ** 2 * s_nn + 2 * h_p * h_n * s_pn)
    return rate / (2 * (2 * math.pi * np.asarray(frequency)) ** 2)


def oscillator_flicker(frequency, sensitivity_p, sensitivity_n, generators):
    """L(f) of each flicker generator up-converted through Gamma's DC term: (mean over the cycle of
    Gamma / q_max times the generator's signed current into each node)^2 over 2 (2 pi f)^2, summed.

    generators: one array a generator of shape (bias points, frequencies, 2), in A/rtHz into tank_p and tank_n."""
    h = np.stack([np.asarray(sensitivity_p, dtype=float), np.asarray(sensitivity_n, dtype=float)], axis=-1)
    total = np.zeros(len(frequency))
    for amplitude in generators:
        amplitude = np.asarray(amplitude, dtype=float)
        dc = np.mean(np.sum(amplitude * h[:, None, :], axis=-1), axis=0)
        total += dc ** 2
    return total / (2 * (2 * math.pi * np.asarray(frequency)) ** 2)


def frequency_noise(frequency, psd, pushing):
    """L(f) of a voltage noise psd (V^2/Hz) that moves the frequency by pushing (Hz/V): k^2 S_v / (2 f^2)."""
    return pushing ** 2 * np.asarray(psd) / (2 * np.asarray(frequency) ** 2)


# Loop

def loop_gain(frequency, loop):
    return np.array([open_loop(f, loop["icp_a"], loop["gain_hz_per_v"], loop["r_ohm"], loop["c1_f"], loop["c2_f"],
                               loop.get("divide", DIVIDE), loop.get("delay_s", 0.0)) for f in frequency])


def closed_loop(frequency, loop):
    """H = L / (1 + L), from the reference to the output over N; 1 - H shapes the oscillator's own noise."""
    gain = loop_gain(frequency, loop)
    return gain / (1 + gain)


def pump_transfer(frequency, loop):
    """|phase out / pump current| (rad/A): the filter and oscillator, Z 2 pi K / s, closed by the loop, equal to
    2 pi N H / icp."""
    return 2 * math.pi * loop.get("divide", DIVIDE) * np.abs(closed_loop(frequency, loop)) / loop["icp_a"]


def resistor_transfer(frequency, loop):
    """|phase out / resistor noise voltage| (rad/V): the voltage that R's noise puts on vtune, Z_C2 over the loop
    through R and both capacitors, times K / f, closed by the loop."""
    s = 2j * math.pi * np.asarray(frequency)
    on_vtune = (1 / (s * loop["c2_f"])) / (loop["r_ohm"] + 1 / (s * loop["c1_f"]) + 1 / (s * loop["c2_f"]))
    return np.abs(on_vtune * loop["gain_hz_per_v"] / np.asarray(frequency) * (1 - closed_loop(frequency, loop)))


# Budget

def spectra(inputs, grid):
    """Single-sideband phase noise L(f) of each source at the output, locked, and the free-running oscillator."""
    oscillator, loop = inputs["oscillator"], inputs["loop"]
    rejection = np.abs(1 - closed_loop(grid, loop)) ** 2
    flicker_hz = np.asarray(oscillator["flicker_hz"], dtype=float)
    flicker = oscillator_flicker(flicker_hz, oscillator["sensitivity_p"], oscillator["sensitivity_n"],
                                 oscillator["flicker"].values())
    free_vco = (oscillator_white(grid, oscillator["sensitivity_p"], oscillator["sensitivity_n"], oscillator["white"])
                + resample(flicker_hz, np.maximum(flicker, np.finfo(float).tiny), grid))
    supply = inputs["supply"]
    free_ldo = frequency_noise(grid, resample(supply["frequency_hz"], supply["psd_v2_per_hz"], grid),
                               supply["pushing_hz_per_v"])
    pump = inputs["pump"]
    pump_current = resample(pump["frequency_hz"], pump["psd_a2_per_hz"], grid)
    resistor = 4 * BOLTZMANN * inputs["temperature_k"] * loop["r_ohm"]
    pfd = inputs["pfd"]
    locked = {
        "vco": free_vco * rejection,
        "ldo": free_ldo * rejection,
        "pump": pump_transfer(grid, loop) ** 2 * pump_current / 2,
        "resistor": resistor_transfer(grid, loop) ** 2 * resistor / 2,
        "pfd": loop.get("divide", DIVIDE) ** 2 * np.abs(closed_loop(grid, loop)) ** 2
        * resample(pfd["frequency_hz"], pfd["psd_rad2_per_hz"], grid) / 2,
    }
    return locked, {"vco": free_vco, "ldo": free_ldo}


def budget(inputs, grid=None):
    check(inputs)
    grid = offsets() if grid is None else grid
    locked, free = spectra(inputs, grid)
    shares = {name: jitter(grid, locked[name], inputs["f0_hz"]) for name in SOURCES}
    total = jitter(grid, sum(locked[name] for name in SOURCES), inputs["f0_hz"])
    at_1m = float(np.exp(np.interp(math.log(1e6), np.log(grid), np.log(free["vco"] + free["ldo"]))))
    return {"grid": grid, "locked": locked, "free": free, "jitter": shares, "total": total, "free_1m": at_1m}


def dominant(shares):
    """The source with the largest jitter; the first one named on a tie."""
    if not shares:
        raise BudgetError("no sources")
    return max(shares, key=lambda name: (shares[name], -list(shares).index(name)))


# Inputs

def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} must be a positive number, not {value!r}")
    return value


def check(inputs):
    for key in ("f0_hz", "temperature_k"):
        positive(inputs.get(key), key)
    for section, keys in (("loop", ("icp_a", "gain_hz_per_v", "r_ohm", "c1_f", "c2_f")),
                          ("oscillator", ("sensitivity_p", "sensitivity_n", "white", "flicker_hz", "flicker")),
                          ("supply", ("frequency_hz", "psd_v2_per_hz", "pushing_hz_per_v")),
                          ("pump", ("frequency_hz", "psd_a2_per_hz")), ("pfd", ("frequency_hz", "psd_rad2_per_hz"))):
        if not isinstance(inputs.get(section), dict):
            raise BudgetError(f"no {section} section")
        missing = [key for key in keys if key not in inputs[section]]
        if missing:
            raise BudgetError(f"{section} has no {', '.join(missing)}")
    for key in ("icp_a", "gain_hz_per_v", "r_ohm", "c1_f", "c2_f"):
        positive(inputs["loop"][key], f"loop {key}")
    positive(abs(inputs["supply"]["pushing_hz_per_v"]), "supply pushing_hz_per_v")
    oscillator = inputs["oscillator"]
    count = len(oscillator["sensitivity_p"])
    white = np.asarray(oscillator["white"], dtype=float)
    if count < 4 or len(oscillator["sensitivity_n"]) != count or white.shape != (count, 3):
        raise BudgetError("the oscillator needs matching sensitivities and white densities at four or more bias points")
    values = np.concatenate([np.asarray(oscillator["sensitivity_p"], float), np.asarray(oscillator["sensitivity_n"], float),
                             white.ravel()])
    if not np.all(np.isfinite(values)) or np.any(white[:, :2] < 0):
        raise BudgetError("the oscillator's sensitivities or densities are not finite, or a density is negative")
    flicker_points = len(oscillator["flicker_hz"])
    for name, amplitude in oscillator["flicker"].items():
        amplitude = np.asarray(amplitude, dtype=float)
        if amplitude.shape != (count, flicker_points, 2) or not np.all(np.isfinite(amplitude)):
            raise BudgetError(f"flicker generator {name} is not (bias points, frequencies, 2) of finite values")


def load(path):
    try:
        inputs = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    if not isinstance(inputs, dict):
        raise BudgetError(f"{path} holds no object")
    return inputs


def write_table(path, result):
    names = [f"{name}_dbc" for name in SOURCES] + ["total_dbc", "free_vco_dbc", "free_ldo_dbc"]
    total = sum(result["locked"][name] for name in SOURCES)
    columns = [result["locked"][name] for name in SOURCES] + [total, result["free"]["vco"], result["free"]["ldo"]]
    lines = ["offset_hz " + " ".join(names)]
    for k, frequency in enumerate(result["grid"]):
        lines.append(f"{frequency:.6e} " + " ".join(f"{10 * math.log10(column[k]):.3f}" for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("inputs", help="JSON written by the noise bench")
    parser.add_argument("--table", help="write the spectra here as a text table")
    arguments = parser.parse_args()
    try:
        result = budget(load(arguments.inputs))
    except (BudgetError, KeyError, TypeError, ValueError) as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"note: {CAVEAT}")
    print(f"jitter_ps = {result['total'] * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {result['jitter'][name] * 1e12:.4f}")
    for name in SOURCES:
        print(f"share_{name}_pct = {100 * result['jitter'][name] ** 2 / result['total'] ** 2:.2f}")
    print(f"dominant: {dominant(result['jitter'])}")
    print(f"phase_noise_1m_dbc = {10 * math.log10(result['free_1m']):.2f}")
    if arguments.table:
        write_table(arguments.table, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
