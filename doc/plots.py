#!/usr/bin/env python3
"""Datasheet plots from a bench's run folder: tuning curves from the vco bench, lock and step response from the loop bench,
phase noise by source from the noise bench."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import waveform  # noqa: E402


def tuning(folder, output):
    log = Path(folder) / "command.log"
    table = {}
    for band, millivolts, value in re.findall(r"^f_b(\d+)_v(\d+)_ghz = ([\d.eE+-]+)$", log.read_text(), re.M):
        table.setdefault(int(band), []).append((int(millivolts) / 1000, float(value)))
    if len(table) != 16:
        raise SystemExit(f"{log}: {len(table)} bands found, expected 16")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(table.items()):
        points.sort()
        axes.plot([v for v, f in points], [f for v, f in points], marker=".", linewidth=1, label=f"{band}")
    axes.axhspan(2.352, 2.448, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, 16 bands, typical (extracted VCO, vco bench)", fontsize=10)
    axes.legend(title="band", fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(output)


def lock_run(data):
    time, signals = waveform.read_wrdata(data, ["v(ref)", "v(fdiv)", "v(xgaurel.vtune)"])
    level = max(signals["v(ref)"]) / 2
    references = waveform.crossings(time, signals["v(ref)"], level, "rise")
    divided = waveform.crossings(time, signals["v(fdiv)"], level, "rise")
    offsets = [(edge, divided[abs(divided - edge).argmin()] - edge) for edge in references[1:-1]]
    vtune = signals["v(xgaurel.vtune)"]
    means = [(start, vtune[(time >= start) & (time < stop)].mean()) for start, stop in zip(references, references[1:])]
    return offsets, means


def lock(folder, output):
    data = Path(folder) / "loop.dat"
    if not data.is_file():
        raise SystemExit(f"{folder}: no loop run")
    offsets, means = lock_run(data)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot([t * 1e6 for t, _ in offsets], [o * 1e12 for _, o in offsets], marker=".", markersize=3, linewidth=0.8)
    lower.plot([t * 1e6 for t, _ in means], [v for _, v in means], linewidth=0.8)
    upper.set_ylabel("fdiv - REF (ps)")
    upper.set_title(f"Lock from a 0.5 ns phase error, {Path(folder).name} (transistors, extracted VCO)", fontsize=10)
    lower.set_ylabel("vtune, cycle mean (V)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def read_offsets(path):
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: no cycles")
    return [int(row["cycle"]) for row in rows], [float(row["offset_s"]) * 1e12 for row in rows]


def step(folder, output):
    folder = Path(folder)
    corner = folder.name
    cycles, measured = read_offsets(folder / "loop_offsets.csv")
    model_cycles, model = read_offsets(folder / "model" / "model_offsets.csv")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(cycles, measured, marker=".", markersize=3, linewidth=0.8, label="transistors")
    axes.plot(model_cycles[:len(cycles)], model[:len(cycles)], linewidth=0.8, label="model")
    axes.set_xlabel("reference cycle after the start")
    axes.set_ylabel("fdiv - REF (ps)")
    axes.set_title(f"Response to a 0.5 ns phase step, {corner} (loop bench)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def phase_noise(folder, output):
    path = Path(folder) / "phase_noise.txt"
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if names[0] != "offset_hz" or len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"{path}: not a phase noise table")
    columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}
    labels = {"vco": "VCO", "ldo": "LDO through pushing", "pump": "charge pump", "resistor": "filter resistor",
              "pfd": "PFD", "total": "total"}
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, label in labels.items():
        axes.semilogx(columns["offset_hz"], columns[f"{name}_dbc"], linewidth=2 if name == "total" else 1,
                      color="black" if name == "total" else None, label=label)
    axes.semilogx(columns["offset_hz"], columns["free_vco_dbc"], linestyle="--", linewidth=0.8, color="0.5",
                  label="VCO free-running")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(min(columns["total_dbc"]) - 40, -200))
    axes.set_title(f"Phase noise by source, {Path(folder).name} (estimate, extracted VCO, noise bench)", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["tuning", "lock", "step", "phase_noise"])
    parser.add_argument("folder")
    parser.add_argument("output")
    arguments = parser.parse_args()
    {"tuning": tuning, "lock": lock, "step": step, "phase_noise": phase_noise}[arguments.plot](arguments.folder,
                                                                                           arguments.output)


if __name__ == "__main__":
    main()
