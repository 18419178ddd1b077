"""Measurements on ngspice transient waveforms for the Gaurel benches."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class WaveformError(ValueError):
    pass


def canonical_name(name):
    # ngspice lowercases vectors, and some versions print i(v1) as v1#branch
    key = "".join(name.split()).lower()
    if key.endswith("#branch"):
        key = f"i({key[:-len('#branch')]})"
    return key


def is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def parse_number(field, path, line_number):
    try:
        value = float(field)
    except ValueError:
        raise WaveformError(f"{path}:{line_number}: not a number: {field!r}") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}:{line_number}: non-finite value: {field!r}")
    return value


def parse_rows(lines, path):
    try:
        data = np.loadtxt([line for _, line in lines], ndmin=2, comments=None)
        if np.isfinite(data).all():
            return data
    except ValueError:
        pass
    # slower, and names the first bad line
    width = len(lines[0][1].split())
    rows = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        rows.append([parse_number(field, path, number) for field in fields])
    return np.array(rows)


def paired_layout(count):
    return list(range(0, 2 * count, 2)), list(range(1, 2 * count, 2))


def single_scale_layout(count):
    return [0], list(range(1, count + 1))


def header_layout(header, path):
    scale = header[0]
    if len(header) % 2 == 0 and all(field == scale for field in header[0::2]):
        scales, columns = paired_layout(len(header) // 2)
    elif scale not in header[1:]:
        scales, columns = single_scale_layout(len(header) - 1)
    else:
        raise WaveformError(f"{path}: header row matches no wrdata layout")
    vectors = {}
    for column in columns:
        vectors.setdefault(canonical_name(header[column]), column)
    return scales, vectors


def read_wrdata(path, names):
    """Read an ngspice wrdata file and return (time, {name: values}).

    With a header row (set wr_vecnames) names may be any of the file's
    vectors in any order. Without one, names must list every vector in the
    order wrdata wrote them. Both the default layout, with time before each
    vector, and the wr_singlescale layout with one time column are read.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise WaveformError("no vector names given")
    path = Path(path)
    with path.open() as stream:
        lines = [(number, line) for number, line in enumerate(stream, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    header = None
    if not any(is_number(field) for field in lines[0][1].split()):
        header = lines.pop(0)[1].split()
    if not lines:
        raise WaveformError(f"{path}: no data rows")
    data = parse_rows(lines, path)
    width = data.shape[1]

    if header is not None:
        if len(header) != width:
            raise WaveformError(f"{path}: header has {len(header)} names for {width} columns")
        scales, vectors = header_layout(header, path)
    else:
        if width == 2 * len(names):
            scales, columns = paired_layout(len(names))
        elif width == len(names) + 1:
            scales, columns = single_scale_layout(len(names))
        else:
            raise WaveformError(
                f"{path}: {width} columns do not hold the {len(names)} vectors named; "
                "without a header row every vector must be named in file order")
        vectors = {}
        for name, column in zip(names, columns):
            vectors.setdefault(canonical_name(name), column)

    time = data[:, 0]
    disagree = np.flatnonzero(np.any(data[:, scales] != time[:, None], axis=1))
    if disagree.size:
        raise WaveformError(f"{path}:{lines[disagree[0]][0]}: time columns disagree")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise WaveformError(f"{path}:{lines[backwards[0] + 1][0]}: time decreases")

    missing = [name for name in names if canonical_name(name) not in vectors]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)}")
    return time.copy(), {name: data[:, vectors[canonical_name(name)]].copy() for name in names}


def check_signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(
            f"time and signal must be 1-D and of equal length, got {t.shape} and {v.shape}")
    return t, v


def check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise WaveformError(f"cycles must be a positive integer, not {cycles!r}")


def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge, linearly interpolated.

    A sample exactly at level keeps the side of the last sample off it, so a
    signal that touches level and turns back does not cross.
    """
    if edge not in EDGES:
        raise WaveformError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = check_signal(t, v)
    side = np.sign(v - level)
    away = np.flatnonzero(side)
    before = away[np.flatnonzero(np.diff(side[away]))]
    before = before[side[before] < 0] if edge == "rise" else before[side[before] > 0]
    after = before + 1
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def frequency(t, v, level, cycles, edge="rise"):
    """Average frequency over the last cycles whole periods."""
    check_cycles(cycles)
    times = crossings(t, v, level, edge)
    if len(times) < cycles + 1:
        raise WaveformError(
            f"{cycles} cycles need {cycles + 1} {edge} crossings of {level}, found {len(times)}")
    return float(cycles / (times[-1] - times[-1 - cycles]))


def freq_error_ppm(measured, target):
    if target == 0:
        raise WaveformError("target frequency must be nonzero")
    return (measured - target) / target * 1e6


def pair_edges(t, ref_edges, fb_edges):
    """Nearest fb edge minus each ref edge; raises when a nearer fb edge could lie outside the record."""
    if len(fb_edges) == 0:
        raise WaveformError("feedback never crosses the level")
    offsets = []
    for edge in ref_edges:
        position = np.searchsorted(fb_edges, edge)
        candidates = fb_edges[max(position - 1, 0):position + 1]
        offset = candidates[np.argmin(np.abs(candidates - edge))] - edge
        margin = t[-1] - edge if offset < 0 else edge - t[0]
        if abs(offset) > margin:
            raise WaveformError(
                f"nearest feedback edge to the reference edge at {edge:.6g} s"
                " may lie outside the record")
        offsets.append(offset)
    return np.array(offsets)


def edge_offsets(t, ref, fb, level, cycles):
    """Nearest fb rising edge minus ref rising edge, for the last cycles ref edges.

    Positive means fb is late. When a nearer fb edge could fall outside the
    record, the pairing is uncertain and the call raises.
    """
    check_cycles(cycles)
    t, ref = check_signal(t, ref)
    t, fb = check_signal(t, fb)
    ref_edges = crossings(t, ref, level, "rise")
    if len(ref_edges) < cycles:
        raise WaveformError(
            f"{cycles} cycles need {cycles} reference edges, found {len(ref_edges)}")
    return pair_edges(t, ref_edges[-cycles:], crossings(t, fb, level, "rise"))


def offsets_from(t, ref, fb, level, start):
    """Reference edges at or after start, and the edge offset at each, as in edge_offsets."""
    t, ref = check_signal(t, ref)
    t, fb = check_signal(t, fb)
    ref_edges = crossings(t, ref, level, "rise")
    ref_edges = ref_edges[ref_edges >= start]
    if len(ref_edges) < 2:
        raise WaveformError(f"fewer than two reference edges after {start:.6g} s")
    return ref_edges, pair_edges(t, ref_edges, crossings(t, fb, level, "rise"))


def check_values(values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise WaveformError(f"need at least {least} values in one dimension, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise WaveformError("values are not all finite")
    return values


def static_offset(offsets):
    """Magnitude of the mean edge offset."""
    return float(abs(check_values(offsets).mean()))


def settling_time(times, offsets, final, tolerance):
    """Time from the first edge until the offset enters final +/- tolerance for good.

    The answer is the first edge of the last run of edges inside the band;
    an offset whose last edge lies outside the band has not settled, and the
    call raises.
    """
    times = check_values(times, 2)
    offsets = check_values(offsets, 2)
    if times.shape != offsets.shape:
        raise WaveformError(f"{times.size} edge times for {offsets.size} offsets")
    if np.any(np.diff(times) <= 0):
        raise WaveformError("edge times do not increase")
    if not (math.isfinite(final) and math.isfinite(tolerance) and tolerance > 0):
        raise WaveformError(f"bad final value {final!r} or tolerance {tolerance!r}")
    outside = np.flatnonzero(np.abs(offsets - final) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] == offsets.size - 1:
        raise WaveformError(
            f"the offset at the last edge, {offsets[-1]:.4g} s, is more than {tolerance:.3g} s from {final:.4g} s")
    return float(times[outside[-1] + 1] - times[0])


def step_error_pct(measured, model):
    """Largest difference between two phase-error trajectories after the first cycle, in percent of the first.

    Both start at the same reference edge, one value a cycle; the first
    value of measured is the initial error. The model must cover every cycle
    of measured.
    """
    measured = check_values(measured, 2)
    model = check_values(model, 2)
    if model.size < measured.size:
        raise WaveformError(f"the model gives {model.size} cycles, the transistors {measured.size}")
    initial = measured[0]
    if initial == 0:
        raise WaveformError("initial error is zero")
    difference = np.abs(measured[1:] - model[1:measured.size])
    return float(difference.max() / abs(initial) * 100)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("peak to peak of no values")
    return float(values.max() - values.min())


def duty(t, v, level, cycles):
    """High time over period, averaged over the last cycles whole cycles.

    A cycle runs from one rising crossing to the next.
    """
    check_cycles(cycles)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < cycles + 1:
        raise WaveformError(
            f"{cycles} cycles need {cycles + 1} rising crossings of {level}, found {len(rises)}")
    starts = rises[-1 - cycles:-1]
    ends = rises[-cycles:]
    highs = falls[np.searchsorted(falls, starts)] - starts
    return float(np.mean(highs / (ends - starts)))


def interpolate(t, v, index, time):
    # on the segment that ends at sample index
    fraction = (time - t[index - 1]) / (t[index] - t[index - 1])
    return v[index - 1] + fraction * (v[index] - v[index - 1])


def average_power(t, i, vdd, t_start, t_stop):
    """Average of -vdd * i from t_start to t_stop, by trapezoidal integration.

    ngspice gives a voltage source's branch current as negative while the
    source delivers power, so a supply feeding the circuit reads positive.
    The current is interpolated at the window ends, which must lie within
    the record; at a step the window takes the side inside it.
    """
    t, i = check_signal(t, i)
    if not t_start < t_stop:
        raise WaveformError(f"empty window from {t_start} s to {t_stop} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(
            f"window {t_start} s to {t_stop} s leaves the record {t[0]} s to {t[-1]} s")
    first = np.searchsorted(t, t_start, side="right")
    last = np.searchsorted(t, t_stop, side="left")
    times = np.concatenate(([t_start], t[first:last], [t_stop]))
    currents = np.concatenate(
        ([interpolate(t, i, first, t_start)], i[first:last], [interpolate(t, i, last, t_stop)]))
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return float(-vdd * charge / (t_stop - t_start))


def time_average(t, v, t_start, t_stop):
    """Average of v from t_start to t_stop, by the same trapezoidal integration as average_power."""
    return average_power(t, v, -1.0, t_start, t_stop)


def least_squares_slope(times, values):
    """Slope of the least-squares line through (times, values), in units of values a second."""
    times = check_values(times, 3)
    values = check_values(values, 3)
    if times.shape != values.shape:
        raise WaveformError(f"{times.size} times for {values.size} values")
    if np.any(np.diff(times) <= 0):
        raise WaveformError("times do not increase")
    centred = times - times.mean()
    return float(np.dot(centred, values - values.mean()) / np.dot(centred, centred))


REQUIRED = {
    "frequency": ("signal", "level", "cycles"),
    "duty": ("signal", "level", "cycles"),
    "offsets": ("ref", "fb", "level", "cycles"),
    "power": ("signal", "vdd", "start", "stop"),
}


def build_parser():
    parser = argparse.ArgumentParser(
        prog="waveform.py",
        description="Measure waveforms in an ngspice wrdata file; prints 'name = number' lines.")
    parser.add_argument("file", help="wrdata output")
    parser.add_argument("--measure", required=True, choices=tuple(REQUIRED))
    parser.add_argument("--signal",
                        help="vector for frequency, duty or power, e.g. v(fdiv) or i(vdd)")
    parser.add_argument("--ref", help="reference clock vector for offsets")
    parser.add_argument("--fb", help="feedback clock vector for offsets")
    parser.add_argument("--level", type=float, help="threshold in volts")
    parser.add_argument("--cycles", type=int,
                        help="whole cycles to measure, counted back from the end")
    parser.add_argument("--edge", choices=EDGES, default="rise", help="edge for frequency")
    parser.add_argument("--target", type=float, help="target frequency in Hz; adds freq_error_ppm")
    parser.add_argument("--vdd", type=float, help="supply voltage for power")
    parser.add_argument("--start", type=float, help="power window start in seconds")
    parser.add_argument("--stop", type=float, help="power window stop in seconds")
    parser.add_argument("--vectors", nargs="+", metavar="NAME",
                        help="every vector in file order, for a file written without a header row")
    return parser


def measure(options):
    wanted = [options.ref, options.fb] if options.measure == "offsets" else [options.signal]
    listed = options.vectors or wanted
    time, vectors = read_wrdata(options.file, listed)
    found = {canonical_name(name): values for name, values in vectors.items()}
    missing = [name for name in wanted if canonical_name(name) not in found]
    if missing:
        raise WaveformError(f"{', '.join(missing)} not among --vectors")
    signals = [found[canonical_name(name)] for name in wanted]

    if options.measure == "frequency":
        measured = frequency(time, signals[0], options.level, options.cycles, options.edge)
        results = [("frequency", measured)]
        if options.target is not None:
            results.append(("freq_error_ppm", freq_error_ppm(measured, options.target)))
        return results
    if options.measure == "duty":
        return [("duty", duty(time, signals[0], options.level, options.cycles))]
    if options.measure == "offsets":
        offsets = edge_offsets(time, signals[0], signals[1], options.level, options.cycles)
        return [
            ("offset_mean", offsets.mean()),
            ("offset_min", offsets.min()),
            ("offset_max", offsets.max()),
            ("offset_peak_to_peak", peak_to_peak(offsets)),
        ]
    return [("power", average_power(time, signals[0], options.vdd, options.start, options.stop))]


def main(argv=None):
    parser = build_parser()
    options = parser.parse_args(argv)
    absent = [name for name in REQUIRED[options.measure] if getattr(options, name) is None]
    if absent:
        needed = ", ".join(f"--{name}" for name in absent)
        parser.error(f"--measure {options.measure} needs {needed}")
    try:
        results = measure(options)
    except (WaveformError, OSError) as error:
        print(f"waveform.py: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
