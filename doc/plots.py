#!/usr/bin/env python3
"""Datasheet plots from a bench's run folder: tuning curves from the vco bench, the lock transient from the loop bench."""

import argparse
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
    axes.set_title("Tuning curves, 16 bands, typical (schematic, vco bench)", fontsize=10)
    axes.legend(title="band", fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output):
    data = Path(folder) / "loop.dat"
    time, signals = waveform.read_wrdata(data, ["v(ref)", "v(fdiv)", "v(xgaurel.vtune)"])
    level = max(signals["v(ref)"]) / 2
    references = waveform.crossings(time, signals["v(ref)"], level, "rise")
    divided = waveform.crossings(time, signals["v(fdiv)"], level, "rise")
    offsets = [(edge, divided[abs(divided - edge).argmin()] - edge) for edge in references[1:-1]]
    vtune = signals["v(xgaurel.vtune)"]
    means = [(start, vtune[(time >= start) & (time < stop)].mean()) for start, stop in zip(references, references[1:])]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    upper.plot([t * 1e6 for t, _ in offsets], [o * 1e12 for _, o in offsets], marker=".", markersize=3, linewidth=0.8)
    upper.set_ylabel("fdiv - REF (ps)")
    upper.set_title("Lock from a 0.5 ns phase error, typical (schematic, loop bench)", fontsize=10)
    lower.plot([t * 1e6 for t, _ in means], [v for _, v in means], linewidth=0.8)
    lower.set_ylabel("vtune, cycle mean (V)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["tuning", "lock"])
    parser.add_argument("folder")
    parser.add_argument("output")
    arguments = parser.parse_args()
    {"tuning": tuning, "lock": lock}[arguments.plot](arguments.folder, arguments.output)


if __name__ == "__main__":
    main()
