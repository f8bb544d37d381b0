#!/usr/bin/env python3
"""Ring figures from the transient record written by benches/ring.sp."""

import math
import os
import sys

import numpy as np

COLUMNS = ["time", "en", "d1", "d2", "d3", "d4", "i(vsupply)", "slice"]
RECORD = "ring.dat"

WINDOW_S = 300e-6         # settled window at the end of the record
MIN_CYCLES = 10
SAMPLES_PER_CYCLE = 256
HARMONICS = 10
SPACING_DEG = 45.0
SPACING_TOL_DEG = 3.0
AMP_MIN_MV = 80.0
AMP_MAX_MV = 120.0
FREQ_TOL = 0.01
SETTLE_FRACTION = 0.9


class RecordError(Exception):
    pass


# RECORD

def read_columns(path, columns):
    """Rows of a wrdata record under a header of the given columns, time first and rising."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")

    header = lines[0].split()
    if header != columns:
        raise RecordError(f"{path}: columns {header}, expected {columns}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RecordError(f"{path} line {number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if len(data) < 100 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: too short or not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return data


def read_record(path):
    data = read_columns(path, COLUMNS)
    return {
        "time": data[:, 0],
        "en": data[:, 1],
        "outputs": [data[:, k] for k in range(2, 6)],
        "supply": data[:, 6],
        "slice": data[:, 7],
    }


# SIGNAL HELPERS

def rising_crossings(time, signal):
    """Times where the signal, less its mean, crosses zero upwards."""
    centred = signal - np.mean(signal)
    below = centred[:-1] < 0
    above = centred[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal):
    crossings = rising_crossings(time, signal)
    if len(crossings) < 2:
        return 0.0, crossings
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), crossings


def cycle_grid(start, cycles, freq):
    """Uniform sample times over whole cycles from start."""
    return start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * freq)


def harmonics(time, signal, start, cycles, freq, count=HARMONICS):
    """Complex amplitudes of harmonics 1..count over whole cycles from start."""
    grid = cycle_grid(start, cycles, freq)
    samples = np.interp(grid, time, signal)
    result = []
    for k in range(1, count + 1):
        kernel = np.exp(-2j * math.pi * k * freq * (grid - start))
        result.append(2.0 * np.mean(samples * kernel))
    return np.array(result)


def lag_deg(leading, lagging):
    """Phase by which the second fundamental lags the first, in (-180, 180]."""
    lag = math.degrees(np.angle(leading) - np.angle(lagging))
    lag = (lag + 180.0) % 360.0 - 180.0
    return 180.0 if lag == -180.0 else lag


def thd_pct(amplitudes):
    return 100.0 * math.sqrt(np.sum(np.abs(amplitudes[1:]) ** 2)) / abs(amplitudes[0])


def envelope(time, signal, period):
    """Half the peak-to-peak swing over the last period, on a grid of period / 16."""
    step = period / 16
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, signal)
    width = 16
    padded = np.concatenate([np.full(width - 1, samples[0]), samples])
    frames = np.lib.stride_tricks.sliding_window_view(padded, width)
    return grid, (frames.max(axis=1) - frames.min(axis=1)) / 2.0


def settle_time(time, signal, period, settled, start):
    """First time after start from which the envelope stays above 90% of settled."""
    grid, env = envelope(time, signal, period)
    low = np.nonzero(env < SETTLE_FRACTION * settled)[0]
    if len(low) == 0:
        return grid[0] - start
    if low[-1] == len(grid) - 1:
        return math.inf
    return grid[low[-1] + 1] - start


# FIGURES

def analyse(record, window=WINDOW_S):
    time = record["time"]
    outputs = record["outputs"]
    if time[-1] - time[0] < 2 * window:
        raise RecordError("record shorter than two windows")

    # settled window, whole cycles of out1
    mask = time >= time[-1] - window
    freq, crossings = frequency(time[mask], outputs[0][mask])
    cycles = len(crossings) - 1
    if cycles < MIN_CYCLES:
        return {"outputs_ok": 0, "oscillating": False}
    start, stop = crossings[0], crossings[-1]
    freq = cycles / (stop - start)

    # per output: frequency, amplitude, harmonics
    figures = {"f_mid_khz": freq / 1e3, "amp_mv": [], "thd_pct": [], "freq_hz": [], "harmonics": []}
    fundamentals = []
    whole = (time >= start) & (time <= stop)
    for signal in outputs:
        own, _ = frequency(time[mask], signal[mask])
        figures["freq_hz"].append(own)
        swing = signal[whole]
        figures["amp_mv"].append(1e3 * (swing.max() - swing.min()) / 2.0)
        amplitudes = harmonics(time, signal, start, cycles, freq)
        fundamentals.append(amplitudes[0])
        figures["harmonics"].append(amplitudes)
        figures["thd_pct"].append(thd_pct(amplitudes))

    # spacings: out1 after inverted out4, then each after the one before
    previous = [-fundamentals[3]] + fundamentals[:3]
    spacings = [lag_deg(lead, lag) for lead, lag in zip(previous, fundamentals)]
    figures["spacing_deg"] = spacings
    figures["phase_error_deg"] = max(abs(spacing - SPACING_DEG) for spacing in spacings)

    # outputs that do their job
    good = 0
    for k in range(4):
        in_freq = abs(figures["freq_hz"][k] - freq) <= FREQ_TOL * freq
        in_amp = AMP_MIN_MV <= figures["amp_mv"][k] <= AMP_MAX_MV
        in_phase = abs(spacings[k] - SPACING_DEG) <= SPACING_TOL_DEG
        good += in_freq and in_amp and in_phase
    figures["outputs_ok"] = good
    figures["oscillating"] = True

    # supply current over the same whole cycles
    grid = cycle_grid(start, cycles, freq)
    figures["idd_ua"] = -1e6 * np.mean(np.interp(grid, time, record["supply"]))

    # the slicer's clock against the ring
    sliced, _ = frequency(time[mask], record["slice"][mask])
    figures["slice_error_pct"] = 100.0 * abs(sliced - freq) / freq

    # last enable to 90% of the settled amplitude, worst output
    edges = enable_edges(time, record["en"])
    enable = edges[-1]
    after = time >= enable
    settles = []
    for k, signal in enumerate(outputs):
        settled = figures["amp_mv"][k] / 1e3
        settles.append(settle_time(time[after], signal[after], 1.0 / freq, settled, enable))
    figures["t_settle_us"] = 1e6 * max(settles)

    # highest envelope from the first enable, worst output
    after = time >= edges[0]
    peaks = [envelope(time[after], signal[after], 1.0 / freq)[1].max() for signal in outputs]
    figures["overshoot_mv"] = 1e3 * max(peaks)
    return figures


def enable_edges(time, en):
    """Rising crossings of the enable's middle level; a record that starts high counts as one."""
    level = (en.max() + en.min()) / 2.0
    high = en >= level
    index = np.nonzero(high & np.concatenate([[True], ~high[:-1]]))[0]
    if len(index) == 0 or en.max() - en.min() < 0.5:
        raise RecordError("no enable edge in the record")
    return time[index]


def report(figures):
    lines = [f"outputs_ok = {figures['outputs_ok']}"]
    if not figures["oscillating"]:
        return lines
    lines.append(f"f_mid_khz = {figures['f_mid_khz']:.4f}")
    lines.append(f"idd_ua = {figures['idd_ua']:.4f}")
    lines.append(f"phase_error_deg = {figures['phase_error_deg']:.4f}")
    for k in range(4):
        lines.append(f"amp_mv = {figures['amp_mv'][k]:.4f}")
        lines.append(f"thd_pct = {figures['thd_pct'][k]:.4f}")
    lines.append(f"t_settle_us = {figures['t_settle_us']:.4f}")
    lines.append(f"overshoot_mv = {figures['overshoot_mv']:.4f}")
    lines.append(f"slice_error_pct = {figures['slice_error_pct']:.4f}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(read_record(os.path.join(folder, RECORD)))
    except RecordError as error:
        print(f"ringmeas: {error}", file=sys.stderr)
        return 2
    for line in report(figures):
        print(line)
    if not figures["oscillating"]:
        print("ringmeas: fewer than 10 whole cycles in the settled window", file=sys.stderr)
        return 1
    for k in range(4):
        spacing = figures["spacing_deg"][k]
        print(f"* out{k + 1}: {figures['freq_hz'][k] / 1e3:.3f} kHz, "
              f"{figures['amp_mv'][k]:.2f} mV, {spacing:.3f} deg after its neighbour")
    return 0


if __name__ == "__main__":
    sys.exit(main())
