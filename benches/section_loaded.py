#!/usr/bin/env python3

import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import ringmeas  # noqa: E402
import modelbench  # noqa: E402
from modelbench import BenchError  # noqa: E402

BITS = 7
MID_CODE = 64
RING_STOP_S = 1.2e-3          # at ss and code 0 f moves 0.7% from 0.76 to 1.2 ms, 0.004% after
DRIVE_RATIOS = [0.96, 1.0, 1.04]
DRIVE_HARMONICS = 5
SETTLE_CYCLES = 6
MEASURE_CYCLES = 8
STEPS_PER_CYCLE = 256
SECTIONS = 3
SOURCE_OHM = 20e3             # about the follower's output resistance
LEVEL_TOL = 0.01
DRIFT_MAX_DEG = 0.1
LAG_DEG = 45.0
MAX_REACH = 0.25              # furthest a -45 degree point is extrapolated, relative to f_ring


# RING ON TRANSISTORS

def ring_run(folder, header, netlist, code):
    head, cells, body = modelbench.ring_deck(header, netlist, code)
    body, count = re.subn(r"^tran (\S+) \S+ (.*)$",
                          rf"save v(xcore.vctl)\ntran \1 {RING_STOP_S:.6g} \2", body, flags=re.M)
    if count != 1:
        raise BenchError("benches/ring_code.sp has no single tran line")
    body, count = re.subn(r"^\.endc$", "let vctl = v(xcore.vctl)\nwrdata vctl.dat vctl\n.endc",
                          body, flags=re.M)
    if count != 1:
        raise BenchError("benches/ring_code.sp has no single .endc line")

    # ngspice finds a deck named after a cell ahead of the cell, so this one is ring_deck.sp
    (Path(folder) / "kitcells.spice").write_text(cells)
    modelbench.run_spice(folder, "ring_deck", head + ".include kitcells.spice\n" + body + "\n")
    figures = ringmeas.analyse(ringmeas.read_record(Path(folder) / ringmeas.RECORD))
    if not figures.get("oscillating"):
        raise BenchError(f"the ring at code {code} does not oscillate")

    time, vctl = read_columns(Path(folder) / "vctl.dat", ["time", "vctl"])
    window = time >= time[-1] - ringmeas.WINDOW_S
    figures["vctl_v"] = float(np.mean(vctl[window]))
    return figures


def read_columns(path, names):
    if not os.path.isfile(path):
        raise BenchError(f"no record at {path}")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path}: columns are not {names}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise BenchError(f"{path}: too short or ragged")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: not finite or time does not increase")
    return [data[:, k] for k in range(len(names))]


def waveform_shape(amplitudes, count=DRIVE_HARMONICS):
    """Harmonics 1..count relative to the fundamental, which becomes 1 at zero phase."""
    amplitudes = np.asarray(amplitudes[:count], dtype=complex)
    if len(amplitudes) < count or abs(amplitudes[0]) == 0 or not np.all(np.isfinite(amplitudes)):
        raise BenchError("no fundamental to shape the drive on")
    turn = amplitudes[0] / abs(amplitudes[0])
    return [complex(a / abs(amplitudes[0]) / turn ** k) for k, a in enumerate(amplitudes, start=1)]


# SECTION CHAIN

def chain_deck(header, netlist, code, vctl, drives):
    text = f"section loaded as in the ring, code {code}\n" + modelbench.header_lines(header, netlist)
    text += """
* SUPPLY, REFERENCE CURRENT AND ENABLE
vsupply vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 100meg
cref iref 0 1p
ven en_src 0 {vdd}
ren en_src en 1k

* CODE
"""
    for bit in reversed(range(BITS)):
        level = "{vdd}" if code >> bit & 1 else "0"
        text += f"vcode{bit} code{bit}_src 0 {level}\nrcode{bit} code{bit}_src code{bit} 1k\n"

    text += """
* BIAS AND DAC
xdac code6 code5 code4 code3 code2 code1 code0 en iref isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetap vsetbp vsetbn vsetan vdd 0 dac
cw_vcm vcm 0 40f $ est. wire load
"""
    for sink in ("idet", "iota", "islc"):
        text += modelbench.pmos_diode(f"m{sink}_", sink, 4, 4)
    for k in range(SECTIONS + 1, 5):
        text += modelbench.pmos_diode(f"msec{k}_", f"isec{k}", 4, 8)
        text += modelbench.pmos_diode(f"mfix{k}_", f"ifix{k}", 4, 4)

    text += f"""
* VCTL AT THE RING'S SETTLED LEVEL
vctl vctl_src 0 {vctl:.6f}
rctl vctl_src vctl 10k
cw_vctl vctl 0 40f $ est. wire load

* DRIVE ABOUT VCM, ONE SOURCE A HARMONIC
ecm cm 0 vcm 0 1
"""
    for side in "pn":
        for k in range(1, DRIVE_HARMONICS + 1):
            upper = f"h{k + 1}{side}" if k < DRIVE_HARMONICS else f"drv{side}"
            text += f"vh{k}{side} {upper} {'cm' if k == 1 else f'h{k}{side}'} sin(0 0 1k)\n"
        text += f"rdrv{side} drv{side} in0{side} {SOURCE_OHM:.0f}\n"

    text += "\n* DRIVER, SECTION UNDER TEST AND ITS LOAD\n"
    inputs = ["in0"] + [f"w{k}" for k in range(1, SECTIONS)]
    for k, source in enumerate(inputs, start=1):
        text += f"x{k} {source}p {source}n w{k}p w{k}n z{k}p z{k}n vctl vcm isec{k} ifix{k} vdd 0 vdba\n"

    text += "\n* PINS AND WIRES\n"
    for k in range(1, SECTIONS + 1):
        for side in "pn":
            text += f"cpin{k}{side} w{k}{side} 0 5p\ncw{k}{side} w{k}{side} 0 4f $ est. wire load\n"

    text += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave w1p w1n w2p w2n\n"
    for tag, freq, level, shape in drives:
        for k, harmonic in enumerate(shape, start=1):
            amplitude = level * abs(harmonic) / 2
            phase = math.degrees(cmath.phase(harmonic)) + 90.0
            text += f"alter @vh{k}p[sin] = [ 0 {amplitude:.6g} {k * freq:.8g} 0 0 {phase:.6f} ]\n"
            text += f"alter @vh{k}n[sin] = [ 0 {-amplitude:.6g} {k * freq:.8g} 0 0 {phase:.6f} ]\n"
        period = 1.0 / freq
        step = period / STEPS_PER_CYCLE
        text += f"tran {step:.6g} {(SETTLE_CYCLES + MEASURE_CYCLES) * period:.6g} 0 {step:.6g}\n"
        text += "let d1 = v(w1p) - v(w1n)\nlet d2 = v(w2p) - v(w2n)\n"
        text += f"wrdata {tag}.dat d1 d2\n"
    text += ".endc\n.end\n"
    return text


def chain_run(folder, header, netlist, code, vctl, drives, name):
    modelbench.run_spice(folder, name, chain_deck(header, netlist, code, vctl, drives))
    points = []
    for tag, freq, level, _ in drives:
        time, driven, loaded = read_columns(Path(folder) / f"{tag}.dat", ["time", "d1", "d2"])
        point = section_point(time, driven, loaded, freq)
        point.update(freq=freq, level=level)
        points.append(point)
    return points


# MEASUREMENT

def section_point(time, driven, loaded, freq, settle=SETTLE_CYCLES, cycles=MEASURE_CYCLES):
    """Lag, gain and distortion of the loaded section over whole cycles after settling."""
    start = time[0] + settle / freq
    if time[-1] < start + (cycles - 0.5 / STEPS_PER_CYCLE) / freq:
        raise BenchError(f"record at {freq / 1e3:.3f} kHz ends before {cycles} whole cycles")
    into = ringmeas.harmonics(time, driven, start, cycles, freq)
    out = ringmeas.harmonics(time, loaded, start, cycles, freq)
    if abs(into[0]) == 0 or abs(out[0]) == 0:
        raise BenchError(f"no signal at {freq / 1e3:.3f} kHz")

    # the two halves of the window must agree, or the chain has not settled
    half = cycles // 2
    late = start + (cycles - half) / freq
    lags = [ringmeas.lag_deg(ringmeas.harmonics(time, driven, begin, half, freq)[0],
                             ringmeas.harmonics(time, loaded, begin, half, freq)[0])
            for begin in (start, late)]

    return {
        "lag_deg": ringmeas.lag_deg(into[0], out[0]),
        "drift_deg": lags[1] - lags[0],
        "gain": abs(out[0]) / abs(into[0]),
        "in_mv": 1e3 * abs(into[0]),
        "out_mv": 1e3 * abs(out[0]),
        "hd3_in_pct": hd3_pct(into),
        "hd3_pct": hd3_pct(out),
        "thd_pct": ringmeas.thd_pct(out),
    }


def hd3_pct(amplitudes):
    return 100.0 * abs(amplitudes[2]) / abs(amplitudes[0])


def lag_crossing(freqs, lags, target=LAG_DEG):
    """Frequency at which the lag reaches target, linear in log frequency between drive points."""
    if len(freqs) != len(lags) or len(freqs) < 2:
        raise BenchError("need the lag at two frequencies or more")
    order = np.argsort(freqs)
    freq = np.asarray(freqs, dtype=float)[order]
    lag = np.asarray(lags, dtype=float)[order]
    if not np.all(np.isfinite(lag)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError("drive frequencies not distinct and positive, or lag not finite")
    if np.any(np.diff(lag) <= 0):
        raise BenchError(f"the lag {lag.round(3).tolist()} does not grow with frequency")
    index = min(max(int(np.searchsorted(lag, target)), 1), len(freq) - 1)
    share = (target - lag[index - 1]) / (lag[index] - lag[index - 1])
    log_f = math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1]))
    return math.exp(log_f)


def at_frequency(points, key, freq):
    """A point's figure at freq, linear in log frequency, held at the end points."""
    ordered = sorted(points, key=lambda point: point["freq"])
    log_f = [math.log(point["freq"]) for point in ordered]
    return float(np.interp(math.log(freq), log_f, [point[key] for point in ordered]))


def error_pct(measured, reference):
    if reference <= 0:
        raise BenchError("the ring frequency is not positive")
    return 100.0 * abs(measured - reference) / reference


# MAIN

def read_code(text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"code {text!r} is not a number") from None
    if value != int(value) or not 0 <= value < 1 << BITS:
        raise BenchError(f"code {text} is not a whole number from 0 to {(1 << BITS) - 1}")
    return int(value)


def ring_summary(figures):
    """Mean fundamental, worst distortion and the drive's shape from the ring's figures."""
    harmonics = figures["harmonics"]
    if len(harmonics) != 4:
        raise BenchError(f"{len(harmonics)} ring outputs, expected 4")
    return {
        "f_hz": 1e3 * figures["f_mid_khz"],
        "fundamental_mv": float(np.mean([1e3 * abs(amplitudes[0]) for amplitudes in harmonics])),
        "hd3_pct": max(hd3_pct(amplitudes) for amplitudes in harmonics),
        "thd_pct": max(figures["thd_pct"]),
        "shape": waveform_shape(-np.asarray(harmonics[3])),
    }


def bench(folder, header, netlist, code):
    figures = ring_run(folder, header, netlist, code)
    ring = ring_summary(figures)
    f_ring = ring["f_hz"]
    target_mv = ring["fundamental_mv"]
    vctl = figures["vctl_v"]

    # level the driver's output on the ring's fundamental at f_ring
    level = 1e-3 * target_mv
    first = chain_run(folder, header, netlist, code, vctl, [("level", f_ring, level, ring["shape"])],
                      "level_deck")[0]
    level *= target_mv / first["in_mv"]

    # around f_ring, and a clean sine for the section's own distortion
    pure = [1.0] + [0.0] * (DRIVE_HARMONICS - 1)
    drives = [(f"drive{k}", ratio * f_ring, level, ring["shape"]) for k, ratio in enumerate(DRIVE_RATIOS)]
    drives.append(("alone", f_ring, level, pure))
    *points, alone = chain_run(folder, header, netlist, code, vctl, drives, "chain_deck")
    for point in points + [alone]:
        if abs(point["in_mv"] / target_mv - 1) > LEVEL_TOL:
            raise BenchError(f"driven section at {point['in_mv']:.2f} mV against the ring's "
                             f"{target_mv:.2f} mV at {point['freq'] / 1e3:.3f} kHz")
        if abs(point["drift_deg"]) > DRIFT_MAX_DEG:
            raise BenchError(f"lag moved {point['drift_deg']:.3f} deg within the window at "
                             f"{point['freq'] / 1e3:.3f} kHz, the chain has not settled")

    # -45 DEGREE POINT
    f45 = lag_crossing([point["freq"] for point in points], [point["lag_deg"] for point in points])
    if abs(f45 / f_ring - 1) > MAX_REACH:
        raise BenchError(f"-45 degree point at {f45 / 1e3:.3f} kHz, too far from the ring's "
                         f"{f_ring / 1e3:.3f} kHz to read from these drives")

    print(f"f_ring_khz = {f_ring / 1e3:.4f}")
    print(f"f45_khz = {f45 / 1e3:.4f}")
    print(f"f_error_pct = {error_pct(f45, f_ring):.4f}")
    print(f"hd3_pct = {at_frequency(points, 'hd3_pct', f45):.4f}")
    print(f"thd_pct = {at_frequency(points, 'thd_pct', f45):.4f}")
    print(f"hd3_in_pct = {at_frequency(points, 'hd3_in_pct', f45):.4f}")
    print(f"hd3_alone_pct = {alone['hd3_pct']:.4f}")
    print(f"gain45 = {at_frequency(points, 'gain', f45):.4f}")
    print(f"in_mv = {at_frequency(points, 'in_mv', f45):.4f}")
    print(f"out_mv = {at_frequency(points, 'out_mv', f45):.4f}")
    print(f"ring_mv = {target_mv:.4f}")
    print(f"ring_peak_mv = {float(np.mean(figures['amp_mv'])):.4f}")
    print(f"ring_hd3_pct = {ring['hd3_pct']:.4f}")
    print(f"ring_thd_pct = {ring['thd_pct']:.4f}")
    print(f"vctl_v = {vctl:.4f}")
    for point in points:
        print(f"* {point['freq'] / 1e3:.3f} kHz: lag {point['lag_deg']:.3f} deg "
              f"(drift {point['drift_deg']:+.4f}), gain {point['gain']:.4f}, {point['in_mv']:.2f} "
              f"to {point['out_mv']:.2f} mV, HD3 {point['hd3_in_pct']:.3f} to {point['hd3_pct']:.3f}%")
    return 0


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"section_loaded: {missing} is not set", file=sys.stderr)
        return 2
    try:
        code = read_code(os.environ.get("SIGNOFF_CODE", str(MID_CODE)))
        return bench(folder, header, netlist, code)
    except (BenchError, ringmeas.RecordError) as error:
        print(f"section_loaded: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
