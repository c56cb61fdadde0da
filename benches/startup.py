#!/usr/bin/env python3
"""Figures of the wake bench from its wrdata columns.

A file that cannot be read in full exits non-zero, so a garbled run never
yields a figure.
"""

import os
import sys

import numpy as np

WINDOW = 20e-9
MIN_CYCLES = 10
SETTLE_TOLERANCE = 0.02
FREQ_WINDOW = 40e-9
FREQ_CYCLES = 10
FREQ_TOLERANCE = 100e-6
FREQ_DRIFT = 20e-6
BITS = 3
FINE_BITS = 6
# gate and the two nodes of every bank switch, the coarse bank's then lo_fine's
SWITCHES = [(f"g{bit}", f"a{bit}", f"b{bit}") for bit in range(BITS)] + [
    (f"fg{bit}", f"fa{bit}", f"fb{bit}") for bit in range(FINE_BITS)
]
COLUMNS = ["out", "en", "tp", "tn", "cs"] + [name for switch in SWITCHES for name in switch]


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Return time and one array for each name, from an ngspice wrdata file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if len(rows) < 3:
        raise WaveformError(f"{path}: too few points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: time columns differ")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossing(time, value, level, rising=True, start=None):
    """First time after start at which value crosses level in the given direction."""
    above = value >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if start is not None:
        edges = edges[time[edges + 1] > start]
    if len(edges) == 0:
        return None
    index = edges[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def zero_crossings(time, value):
    """Times of every rising zero crossing, linearly interpolated."""
    edges = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[edges] / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def peak_envelope(time, value):
    """Time and magnitude of the largest |value| in each half cycle."""
    sign = np.sign(value)
    sign[sign == 0] = 1
    boundaries = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    times, peaks = [], []
    for first, last in zip(boundaries[:-1], boundaries[1:]):
        index = first + int(np.argmax(np.abs(value[first:last])))
        times.append(time[index])
        peaks.append(abs(value[index]))
    return np.array(times), np.array(peaks)


def final_amplitude(envelope_time, envelope, end, window=WINDOW):
    """Mean peak over the last window, or None where the envelope has not settled."""
    inside = envelope_time >= end - window
    if np.count_nonzero(inside) < 2 * MIN_CYCLES:
        return None
    peaks = envelope[inside]
    mean = float(np.mean(peaks))
    if mean <= 0:
        return None
    half = len(peaks) // 2
    drift = abs(np.mean(peaks[half:]) - np.mean(peaks[:half])) / mean
    if drift > SETTLE_TOLERANCE:
        return None
    return mean


def startup_time(time, value, enable_time, window=WINDOW):
    """Time from enable to the last instant the envelope is below 90% of its final value."""
    envelope_time, envelope = peak_envelope(time, value)
    final = final_amplitude(envelope_time, envelope, time[-1], window)
    if final is None:
        return None, None
    below = np.nonzero(envelope < 0.9 * final)[0]
    if len(below) == 0:
        return 0.0, final
    last = below[-1]
    if last + 1 >= len(envelope):
        return None, final
    fraction = (0.9 * final - envelope[last]) / (envelope[last + 1] - envelope[last])
    reached = envelope_time[last] + fraction * (envelope_time[last + 1] - envelope_time[last])
    return max(reached - enable_time, 0.0), final


def frequency(time, value, window=WINDOW):
    """Mean frequency from the rising zero crossings in the last window."""
    crossings = zero_crossings(time, value)
    crossings = crossings[crossings >= time[-1] - window]
    if len(crossings) < MIN_CYCLES:
        return None
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def span_frequency(crossings, start, stop):
    """Mean frequency from the rising crossings between start and stop."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) < MIN_CYCLES:
        return None
    return (len(inside) - 1) / (inside[-1] - inside[0])


def frequency_settle_time(time, value, enable_time, window=FREQ_WINDOW):
    """Time from enable to the end of the last 10-cycle span that is off the final frequency.

    The final frequency is the mean over the last window, and the run counts as
    settled only where it agrees with the window before within FREQ_DRIFT.
    Returns None for a run that has not settled.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 3:
        raise WaveformError("time and value differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("a value is not finite")

    crossings = zero_crossings(time, value)
    end = time[-1]
    final = span_frequency(crossings, end - window, end)
    earlier = span_frequency(crossings, end - 2 * window, end - window)
    if final is None or earlier is None or abs(earlier / final - 1) > FREQ_DRIFT:
        return None

    crossings = crossings[crossings >= enable_time]
    if len(crossings) <= FREQ_CYCLES:
        return None
    span_end = crossings[FREQ_CYCLES:]
    span = FREQ_CYCLES / (span_end - crossings[:-FREQ_CYCLES])
    off = np.nonzero(np.abs(span / final - 1) >= FREQ_TOLERANCE)[0]
    if len(off) == 0:
        return 0.0
    return float(span_end[off[-1]] - enable_time)


def settle_time(time, value, start, fraction=0.9):
    """Time after start at which value first reaches a fraction of its final level."""
    final = float(np.mean(value[time >= time[-1] - WINDOW]))
    initial = float(value[np.searchsorted(time, start)])
    level = initial + fraction * (final - initial)
    return crossing(time, value, level, rising=final >= initial, start=start)


def worst_peak(time, columns, start):
    """Largest magnitude over every column after start, with the column that holds it."""
    inside = time >= start
    worst_name, worst_value = None, -np.inf
    for name, value in columns.items():
        peak = float(np.max(np.abs(value[inside])))
        if peak > worst_value:
            worst_name, worst_value = name, peak
    return worst_name, worst_value


def open_switches(wave, supply):
    """Switches whose gate sits low at the end of the run."""
    return [switch for switch in SWITCHES if wave[switch[0]][-1] < supply / 2]


def cycle_mean(time, value, crossings, start, stop):
    """Time average of value over the whole cycles between start and stop."""
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) >= 2:
        start, stop = inside[0], inside[-1]
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise WaveformError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    span = time[mask][-1] - time[mask][0]
    return float(np.trapezoid(value[mask], time[mask]) / span)


def switch_stress(time, wave, supply, enable_time, window=WINDOW):
    """Peak gate-drain voltage of the open switches, and their nodes' largest drift.

    The drift compares each open node's mean over the last window with its mean
    over the window before, so a node still pumped by the swing shows up even
    where its peak looks safe.
    """
    stress, drift = {}, 0.0
    crossings = zero_crossings(time, wave["out"])
    end = time[-1]
    for gate, *nodes in open_switches(wave, supply):
        for name in nodes:
            node = wave[name]
            stress[name] = node - wave[gate]
            late = cycle_mean(time, node, crossings, end - window, end)
            earlier = cycle_mean(time, node, crossings, end - 2 * window, end - window)
            drift = max(drift, abs(late - earlier))
    if not stress:
        return 0.0, 0.0
    return worst_peak(time, stress, enable_time)[1], drift


def figures(path, run_end_ns):
    time, wave = read_wrdata(path, COLUMNS)
    out = wave["out"]
    supply = float(wave["en"][-1])
    if supply <= 0:
        raise WaveformError(f"{path}: enable never rises")
    enable_time = crossing(time, wave["en"], supply / 2, rising=True)
    if enable_time is None:
        raise WaveformError(f"{path}: enable has no 50% point")

    result = {}
    startup, final = startup_time(time, out, enable_time)
    oscillating = startup is not None
    result["startup_ns"] = startup * 1e9 if oscillating else run_end_ns
    result["swing_mv"] = final * 1e3 if oscillating else 0.0
    freq = frequency(time, out) if oscillating else None
    result["freq_ghz"] = freq / 1e9 if freq else 0.0
    freq_settle = frequency_settle_time(time, out, enable_time) if oscillating else None
    result["freq_settle_ns"] = freq_settle * 1e9 if freq_settle is not None else run_end_ns
    if oscillating and freq_settle is None:
        print("startup: frequency has not settled by the end of the run; its settling is printed as the run length")

    gate_bulk = {"tp": wave["tp"] - wave["cs"], "tn": wave["tn"] - wave["cs"]}
    result["pair_vgb_peak_v"] = worst_peak(time, gate_bulk, enable_time)[1]
    result["pair_vgd_peak_v"] = worst_peak(time, {"tank": wave["tp"] - wave["tn"]}, enable_time)[1]
    stress, drift = switch_stress(time, wave, supply, enable_time)
    result["switch_vgd_peak_v"] = stress
    result["switch_node_drift_mv"] = drift * 1e3
    return result, oscillating


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat")
    try:
        result, oscillating = figures(path, 300.0)
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if not oscillating:
        print("startup: output has no settled oscillation; start-up is printed as the run length")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
