#!/usr/bin/env python3
"""Gaurel vco bench: every band over the tuning range at one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
from common import Corner, Failure, oscillator_points  # noqa: E402

TUNING_POINTS = (0.4, 0.6, 0.8, 1.0, 1.2)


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


def main():
    try:
        tuning(Corner())
    except (Failure, waveform.WaveformError) as error:
        print(f"vco.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
