#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's trim search, and the ring on transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ringmeas  # noqa: E402

MID_CODE = 64
BITS = 7
CURVE_POINTS = 8
DAC_CODES = [0, 16, 32, 48, 64, 80, 96, 112, 127]
GROWTH_VCTL_V = [0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75]
SECTION_VCTL_V = GROWTH_VCTL_V
VCM_V = 0.4
SLOPE_STEP_V = 0.02          # section runs either side of the settled VCTL, for the local slope
SNAPSHOT_DEG = 22.5
AMP_V = 0.1
BALANCE_MV = [70.0 + 5.0 * k for k in range(15)]
FIT_BAND_HZ = (10.0, 100e3)
DELAY_GRID_US = np.arange(0.0, 5.0001, 0.05)
KICK_MV = 5.0                 # estimate: amplitude left by the kick, sets only the model's start-up
SLICE_MIN_MV = 10.0           # slicer hysteresis as designed
LOOP_TONES_HZ = np.array([4e3, 8e3, 12e3, 16e3, 20e3, 24e3, 28e3, 32e3, 40e3, 48e3, 56e3, 64e3])
LOOP_WINDOW_S = (350e-6, 250e-6)   # start and length, whole cycles of every tone
LOOP_COLUMNS = ["time", "d1", "d4", "vlf", "vring", "vdiff"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


# SPICE RUNS

def run_spice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if re.search(r"^\s*Error|error:|Fatal|doAnalyses: TRAN|singular matrix|no convergence", line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return output


def header_lines(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def pmos_diode(name, node, count, length, vdd="vdd"):
    unit = f"sky130_fd_pr__pfet_01v8 w=4 l={length} ad=1.16 as=1.16 pd=8.58 ps=8.58"
    return "".join(f"x{name}{i} {node} {node} {vdd} {vdd} {unit}\n" for i in range(1, count + 1))


# DAC

def dac_deck(header, netlist, vdd, codes):
    text = "dac output per code, loaded as in the sections\n" + header_lines(header, netlist)
    text += "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    text += "iref 0 iref 1u\nrref iref 0 100meg\n"
    text += "".join(f"vcode{bit} code{bit} 0 0\n" for bit in range(BITS))
    text += "xdac code6 code5 code4 code3 code2 code1 code0 en iref s1 s2 s3 s4 f1 f2 f3 f4 idet iota islc\n"
    text += "+ vcm vsetap vsetbp vsetbn vsetan vdd 0 dac\n"
    for k in range(1, 5):
        text += f"vms{k} ls{k} s{k} 0\n" + pmos_diode(f"ms{k}_", f"ls{k}", 4, 8)
        text += f"vmf{k} lf{k} f{k} 0\n" + pmos_diode(f"mf{k}_", f"lf{k}", 4, 4)
    for sink in ("idet", "iota", "islc"):
        text += pmos_diode(f"m{sink}_", sink, 4, 4)
    text += ".control\nset num_threads=1\n"
    for code in codes:
        text += "".join(f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}\n" for bit in range(BITS))
        text += "op\n"
        text += f"echo \"DAC {code} $&i(vms1) $&i(vms2) $&i(vms3) $&i(vms4) $&i(vmf1)\"\n"
    text += ".endc\n.end\n"
    return text


def parse_dac(output, codes):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "DAC":
            values = [float(value) for value in fields[1:]]
            found[int(values[0])] = (1e9 * sum(values[1:5]) / 4.0, 1e9 * values[5])
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"dac: no result for codes {missing}")
    return found


# SECTION

def section_deck(header, netlist, ifix_na, runs):
    text = "section all-pass response at the model's bias and VCTL points\n" + header_lines(header, netlist)
    text += """vdd vdd 0 {vdd}
vcm cmsrc 0 0.4
rcm cmsrc vcm 10k
vctl ctlsrc 0 0.4
rctl ctlsrc vctl 10k
isec1 isec1 0 1u
isec2 isec2 0 1u
"""
    text += f"ifix1 ifix1 0 {ifix_na:.4f}n\nifix2 ifix2 0 {ifix_na:.4f}n\n"
    text += """vinp drvp 0 dc 0.4 ac 0.5
vinn drvn 0 dc 0.4 ac 0.5 180
rinp drvp inp 20k
rinn drvn inn 20k
x1 inp inn wp wn zp zn vctl vcm isec1 ifix1 vdd 0 vdba
x2 wp wn w2p w2n z2p z2n vctl vcm isec2 ifix2 vdd 0 vdba
cpinp wp 0 5p
cpinn wn 0 5p
cnextp w2p 0 5p
cnextn w2n 0 5p
.control
set num_threads=1
set wr_singlescale
save inp inn wp wn
"""
    for tag, bias_na, vctl in runs:
        text += f"alter isec1 dc={bias_na:.4f}n\nalter isec2 dc={bias_na:.4f}n\nalter vctl dc={vctl}\n"
        text += "ac dec 200 5k 2meg\n"
        text += "let h = (v(wp) - v(wn)) / (v(inp) - v(inn))\n"
        text += f"wrdata {tag}.dat h\n"
    text += ".endc\n.end\n"
    return text


def read_ac(path):
    """Frequency and complex response from an ngspice wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise BenchError(f"no AC record at {path}")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise BenchError(f"{path} line {number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if len(data) < 20 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: too short, not finite or not ascending")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def minus45(freq, response):
    """-45 degree point of a lagging section: frequency, gain there, and group delay in seconds."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero((phase[:-1] > -45.0) & (phase[1:] <= -45.0))[0]
    if len(below) == 0:
        raise BenchError("the response never lags by 45 degrees")
    i = below[0]
    share = (-45.0 - phase[i]) / (phase[i + 1] - phase[i])
    log_f = math.log(freq[i]) + share * (math.log(freq[i + 1]) - math.log(freq[i]))
    f45 = math.exp(log_f)
    gain = np.interp(log_f, np.log(freq), np.abs(response))
    slope = np.gradient(np.radians(phase), 2 * np.pi * freq)
    delay = -np.interp(log_f, np.log(freq), slope)
    if delay <= 0:
        raise BenchError("group delay at -45 degrees is not positive")
    return f45, float(gain), float(delay)


def settled_point(vctls, gains, freqs):
    """VCTL where the section gain is one (ring gain one), and the -45 degree frequency there."""
    gains = np.asarray(gains)
    crossing = np.nonzero((gains[:-1] < 1.0) & (gains[1:] >= 1.0))[0]
    if len(crossing) == 0:
        raise BenchError(f"the section gain {gains.round(4).tolist()} never reaches 1 over VCTL")
    i = crossing[0]
    share = (1.0 - gains[i]) / (gains[i + 1] - gains[i])
    vctl = vctls[i] + share * (vctls[i + 1] - vctls[i])
    return vctl, freqs[i] + share * (freqs[i + 1] - freqs[i])


def growth_per_us(gain, delay):
    """Envelope growth rate: ln of the section gain over its group delay."""
    return math.log(gain) / (delay * 1e6)


# DETECTOR, OTA AND PI NETWORK

def controller_deck(header, netlist, mode, amplitude=AMP_V):
    """The amplitude loop from the ring's amplitude to VCTL, ring outputs held at one instant.

    mode "ac": a huge inductor from VCTL to PIN holds the DC point with the OTA as a follower
    and is open above a few hertz. Each output source carries an AC part proportional to its
    DC offset, which modulates the amplitude. Mode "balance" holds the same DC point and steps
    the amplitude over BALANCE_MV. Modes "high" and "low" drop the inductor and hold the
    amplitude 30% off, so the integrator runs into a clamp.
    """
    held = {"ac": amplitude, "balance": amplitude, "high": 0.7 * amplitude, "low": 1.3 * amplitude}[mode]
    text = "amplitude loop controller: detector, OTA and PI network\n" + header_lines(header, netlist)
    text += "vdd vdd 0 {vdd}\nven en 0 {vdd}\niref 0 iref 1u\nrref iref 0 100meg\n"
    text += "".join(f"vcode{bit} code{bit} 0 {'{vdd}' if MID_CODE >> bit & 1 else 0}\n" for bit in range(BITS))
    text += "xdac code6 code5 code4 code3 code2 code1 code0 en iref isec1 s2 s3 s4 f1 f2 f3 f4 idet iota islc\n"
    text += "+ vcm vsetap vsetbp vsetbn vsetan vdd 0 dac\n"
    text += pmos_diode("ms1_", "isec1", 4, 8)
    for k, node in enumerate(["s2", "s3", "s4"]):
        text += pmos_diode(f"ms{k + 2}_", node, 4, 8)
    for k in range(1, 5):
        text += pmos_diode(f"mf{k}_", f"f{k}", 4, 4)
    text += pmos_diode("mslc_", "islc", 4, 4)
    shares = []
    for k in range(4):
        share = math.cos(math.radians(SNAPSHOT_DEG - 45.0 * k)) / 2.0
        level = share * held
        shares.append(share)
        ac = "" if mode != "ac" else f" ac {abs(share):.6f} {0 if share >= 0 else 180}"
        acn = "" if mode != "ac" else f" ac {abs(share):.6f} {180 if share >= 0 else 0}"
        text += f"vw{k + 1}p sw{k + 1}p 0 dc {VCM_V + level:.6f}{ac}\n"
        text += f"vw{k + 1}n sw{k + 1}n 0 dc {VCM_V - level:.6f}{acn}\n"
        for side in "pn":
            text += f"rw{k + 1}{side} sw{k + 1}{side} w{k + 1}{side} 20k\ncw{k + 1}{side} w{k + 1}{side} 0 5p\n"
    text += "xdet w1p w1n w2p w2n w3p w3n w4p w4n vsetap vsetbp vsetbn vsetan idet vdet vrep vdd 0 peakdet\n"
    text += "xota vrep pin vctl stage1 iota vdd 0 ota\n"
    text += "xlf vdet vrep pin vctl stage1 pre en vcm isec1 iota vdd 0 loopfilter\n"
    text += "vpre pre 0 0\n"
    text += "cgates vctl 0 120f $ VCTL gates of four sections and their wire\n"
    if mode in ("ac", "balance"):
        text += "lhold vctl pin 1e12\n"
        text += ".nodeset v(vctl)=0.435 v(pin)=0.435\n"
    text += ".control\nset num_threads=1\nset wr_singlescale\n"
    if mode == "ac":
        text += "op\necho \"CONTROLLER op $&v(vctl) $&v(vcm)\"\n"
        text += "ac dec 50 1 1meg\nlet kc = v(vctl)\nwrdata controller.dat kc\n"
    elif mode == "balance":
        for amp_mv in BALANCE_MV:
            for k, share in enumerate(shares):
                text += f"alter vw{k + 1}p dc={VCM_V + share * amp_mv / 1e3:.6f}\n"
                text += f"alter vw{k + 1}n dc={VCM_V - share * amp_mv / 1e3:.6f}\n"
            text += f"op\necho \"BALANCE {amp_mv:.1f} $&v(vdet) $&v(vrep)\"\n"
    else:
        text += "op\n" + f"echo \"CONTROLLER {mode} $&v(vctl) $&v(vcm)\"\n"
    text += ".endc\n.end\n"
    return text


def parse_controller(output, tag):
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[:2] == ["CONTROLLER", tag]:
            return float(fields[2]), float(fields[3])
    raise BenchError(f"controller: no {tag} operating point")


def parse_balance(output):
    """Ring amplitude in mV at which VDET equals VREP, from the balance run's steps."""
    steps = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "BALANCE":
            try:
                steps.append((float(fields[1]), float(fields[2]) - float(fields[3])))
            except ValueError:
                raise BenchError(f"balance: unreadable line {line.strip()!r}") from None
    if len(steps) < 2:
        raise BenchError("balance: fewer than two amplitude steps")
    steps.sort()
    for (low, below), (high, above) in zip(steps, steps[1:]):
        if below < 0.0 <= above:
            return low + (high - low) * (-below) / (above - below)
    raise BenchError(f"balance: VDET - VREP keeps one sign from {steps[0][0]} to {steps[-1][0]} mV")


def fit_controller(freq, kc, band=FIT_BAND_HZ):
    """Fit kc = -(kp + ki/s)/(1 + s tau), s in rad/us, to the measured VCTL per volt of amplitude.

    Returns kp in V/mV, ki in V/(mV us) and tau in us. The fit is linear in the three unknowns
    after multiplying out the pole, weighted by 1/|kc| for a relative error.
    """
    mask = (freq >= band[0]) & (freq <= band[1])
    if mask.sum() < 10:
        raise BenchError("controller: too few points in the fit band")
    s = 2j * np.pi * freq[mask] * 1e-6
    k = kc[mask] / 1e3
    weight = 1.0 / np.abs(k)
    columns = np.stack([-np.ones_like(s), -1.0 / s, -s * k], axis=1) * weight[:, None]
    target = k * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    (kp, ki, tau), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    if ki <= 0 or tau < 0:
        raise BenchError(f"controller fit has no integrator or a negative pole: kp {kp}, ki {ki}, tau {tau}")
    return float(kp), float(ki), float(tau)


def controller_model(freq, kp, ki, tau, delay):
    """VCTL per volt of amplitude of the fitted controller, -(kp + ki/s) e^(-s delay)/(1 + s tau)."""
    s = 2j * np.pi * np.asarray(freq) * 1e-6
    return -(kp + ki / s) * np.exp(-s * delay) / (1 + s * tau) * 1e3


def fit_controller_delay(freq, kc, band=FIT_BAND_HZ):
    """Fit the controller as kp, ki, one pole tau and a delay, over the band.

    Above the PI zero the controller's magnitude stays nearly flat to 60 kHz while its phase
    falls in proportion to frequency, which a delay follows and a pole does not: one pole fitted
    from 10 Hz to 30 kHz put the phase 8 degrees high at 30 kHz and 20 degrees high at 43 kHz.
    For each delay on a grid the rest is the linear one-pole fit of kc e^(s delay), and the grid
    point with the least relative error wins.
    """
    mask = (freq >= band[0]) & (freq <= band[1])
    s = 2j * np.pi * freq * 1e-6
    best = None
    for delay in DELAY_GRID_US:
        try:
            kp, ki, tau = fit_controller(freq, kc * np.exp(s * delay), band)
        except BenchError:
            continue
        error = np.sum(np.abs(np.log(controller_model(freq[mask], kp, ki, tau, delay) / kc[mask])) ** 2)
        if best is None or error < best[0]:
            best = (error, kp, ki, tau, float(delay))
    if best is None:
        raise BenchError("controller: no fit with an integrator")
    _, kp, ki, tau, delay = best
    return kp, ki, tau, delay


def crossing(freq, loop):
    """Phase margin in degrees and crossover in Hz of a loop gain T sampled at ascending freq.

    T is positive at low frequency for a stable negative-feedback loop. The magnitude is
    interpolated in log-log and the phase in log frequency.
    """
    magnitude = np.abs(loop)
    down = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(down) == 0:
        raise BenchError("loop gain never crosses one")
    i = down[0]
    share = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if phase[0] > 0.0:
        phase -= 360.0
    at_crossing = phase[i] + share * (phase[i + 1] - phase[i])
    return 180.0 + at_crossing, freq[i] * (freq[i + 1] / freq[i]) ** share


def table_phase_margin(freq, kc, growth_slope, amp_mv):
    """Phase margin of the loop from the measured controller and the envelope's integrator.

    T(jw) = -kc(jw)/1000 * growth_slope * amp_mv / (jw), with w in rad/us.
    """
    w = 2 * np.pi * freq * 1e-6
    return crossing(freq, -(kc / 1e3) * growth_slope * amp_mv / (1j * w))


def model_loop(freq, kp, ki, tau, delay, growth_slope, amp_mv):
    """The model's loop gain, the fitted controller times the envelope's integrator."""
    w = 2 * np.pi * np.asarray(freq) * 1e-6
    return -(controller_model(freq, kp, ki, tau, delay) / 1e3) * growth_slope * amp_mv / (1j * w)


# LOOP GAIN ON TRANSISTORS

def tone_response(time, signal, freqs, start, length, step=50e-9):
    """Complex amplitude of each tone in the window, the signal's mean taken out first.

    The tones must lie on the window's grid, whole cycles of each, so they do not leak into
    one another.
    """
    if start < time[0] or start + length > time[-1]:
        raise BenchError(f"window {start} to {start + length} s lies outside the record")
    grid = start + np.arange(int(round(length / step))) * step
    samples = np.interp(grid, time, signal)
    samples = samples - np.mean(samples)
    return np.array([2.0 * np.mean(samples * np.exp(-2j * np.pi * f * (grid - start))) for f in freqs])


def read_loop_record(path):
    try:
        data = ringmeas.read_columns(path, LOOP_COLUMNS)
    except ringmeas.RecordError as error:
        raise BenchError(f"loop record: {error}") from None
    return {name: data[:, k] for k, name in enumerate(LOOP_COLUMNS)}


def circuit_loop(record):
    """Loop gain T = -VCTL(loop filter) / VCTL(sections) at each tone, and the ring's amplitude."""
    time = record["time"]
    window = (time >= LOOP_WINDOW_S[0]) & (time <= LOOP_WINDOW_S[0] + LOOP_WINDOW_S[1])
    amp_mv = 1e3 * 0.5 * (np.max(record["d1"][window]) - np.min(record["d1"][window]))
    if amp_mv < 20.0:
        raise BenchError(f"the ring is not running in the window ({amp_mv:.1f} mV)")
    filter_side = tone_response(time, record["vlf"], LOOP_TONES_HZ, *LOOP_WINDOW_S)
    ring_side = tone_response(time, record["vring"], LOOP_TONES_HZ, *LOOP_WINDOW_S)
    return -filter_side / ring_side, amp_mv


# KICK

def kick_deck(header, netlist):
    text = "kick: PRE length after enable\n" + header_lines(header, netlist)
    text += "vdd vdd 0 {vdd}\nven ensrc 0 pwl(0 0 10u 0 10.01u {vdd})\nren ensrc en 1k\n"
    text += "xkick en pre zp zn zp zn zp zn zp zn iota vdd 0 kick\nvzp zp 0 0.9\nrzn zp zn 1meg\n"
    text += "iota iota 0 1u\nxmiota iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
    text += ".control\nset num_threads=1\nsave v(pre) v(en)\ntran 50n 150u\n"
    text += "meas tran t_rise when v(pre)=0.9 rise=1\nmeas tran t_fall when v(pre)=0.9 fall=1\n"
    text += "echo \"KICK $&t_rise $&t_fall\"\n.endc\n.end\n"
    return text


def parse_kick(output):
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "KICK":
            rise, fall = float(fields[1]), float(fields[2])
            if not 0 < rise < fall:
                raise BenchError(f"kick: PRE rises at {rise} s and falls at {fall} s")
            return 1e6 * (fall - 10e-6)
    raise BenchError("kick: no PRE edges")


# PARAMETERS

def write_parameters(path, values, sources):
    lines = []
    for key, value in values.items():
        numbers = " ".join(f"{number:.6g}" for number in (value if isinstance(value, list) else [value]))
        lines.append(f"# {sources[key]}")
        lines.append(f"{key} {numbers}")
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUN

def run_model(folder, parameters):
    vvp = Path(folder) / "trim_run.vvp"
    sources = [ROOT / "rtl" / "dunring_trim.sv", ROOT / "model" / "dunring_model.sv", ROOT / "model" / "trim_run.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={parameters}"], capture_output=True,
                         text=True, cwd=folder)
    (Path(folder) / "trim_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp: exit {run.returncode}, see trim_run.log")
    result = {"curve": []}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["MODEL"]:
            if fields[1] == "code":
                result.update(code=int(fields[2]), f_khz=float(fields[4]), amp_mv=float(fields[6]),
                              vctl_v=float(fields[8]), t_done_ms=float(fields[10]))
            elif fields[1] == "mid_code":
                result.update(f_mid_khz=float(fields[4]))
            elif fields[1] == "loop":
                result.update(pm_deg=float(fields[3]), crossover_khz=float(fields[5]))
            elif fields[1] == "curve":
                result["curve"].append((int(fields[2]), float(fields[3])))
    if {"code", "f_mid_khz", "pm_deg"} - result.keys() or len(result["curve"]) != 128:
        raise BenchError("model run printed no result, see trim_run.log")
    lines = ["code,f_khz"] + [f"{code},{f:.4f}" for code, f in result["curve"]]
    (Path(folder) / "model_curve.csv").write_text("\n".join(lines) + "\n")
    return result


# RING ON TRANSISTORS

def kit_cells(names):
    text = Path(os.environ["PDK_ROOT"], KIT_CELLS).read_text()
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"kit cell {name} not found")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def level_deck(bench, header, netlist, code):
    """A bench deck that includes levels above the leaf cells, with its code set."""
    lines = bench.read_text().splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    if not includes:
        raise BenchError(f"{bench.name} includes no top level")
    levels = [(bench.parent / line.split()[1]).resolve() for line in includes]
    text = "\n".join(lines[1:])
    if not re.search(r"^\.param code=\d+$", text, re.M):
        raise BenchError(f"{bench.name} has no '.param code=' line")
    text = re.sub(r"^\.param code=\d+$", f".param code={code}", text, flags=re.M)
    text = "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))
    text = text.replace("$ROOT", str(ROOT))
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    for level in levels:
        used |= set(re.findall(r"sky130_fd_sc_hd__\w+", level.read_text()))
    head = f"{lines[0]}, code {code}\n" + header_lines(header, netlist)
    head += "".join(f".include {level}\n" for level in levels)
    return head, kit_cells(used) if used else "", text


def ring_deck(header, netlist, code):
    return level_deck(ROOT / "benches" / "ring_code.sp", header, netlist, code)


def run_ring(folder, header, netlist, code):
    run_folder = Path(folder) / f"ring_{code}"
    run_folder.mkdir(exist_ok=True)
    head, cells, body = ring_deck(header, netlist, code)
    (run_folder / "kitcells.spice").write_text(cells)
    # The cells include ring.sp by a relative path, and ngspice looks in the run folder first,
    # so the deck must not be called ring.sp.
    run_spice(run_folder, "deck", head + ".include kitcells.spice\n" + body + "\n")
    return ringmeas.analyse(ringmeas.read_record(run_folder / ringmeas.RECORD))


# MAIN

def geometric(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"modelbench: {missing} is not set", file=sys.stderr)
        return 2
    mode = sys.argv[1:]
    if mode not in ([], ["--search"], ["--loop"]):
        print(f"modelbench: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    try:
        if mode == ["--loop"]:
            return loop_bench(folder, header, netlist, vdd)
        return bench(folder, header, netlist, vdd, mode == ["--search"])
    except (BenchError, ringmeas.RecordError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1


def growth_runs(folder, header, netlist, ifix, bias_mid, extra_runs=()):
    """Section runs at mid code over VCTL, then either side of the settled VCTL.

    Returns the growth table (VCTL points, rate per us), the settled VCTL, the section's -45 degree
    point there and the local slope of the rate against VCTL.
    """
    runs = list(extra_runs) + [(f"m_v{j}", bias_mid, vctl) for j, vctl in enumerate(GROWTH_VCTL_V)]
    run_spice(folder, "section", section_deck(header, netlist, ifix, runs))
    points = [minus45(*read_ac(Path(folder) / f"m_v{j}.dat")) for j in range(len(GROWTH_VCTL_V))]
    vctl_settled, f_growth = settled_point(GROWTH_VCTL_V, [p[1] for p in points], [p[0] for p in points])

    local = [vctl_settled - SLOPE_STEP_V, vctl_settled + SLOPE_STEP_V]
    run_spice(folder, "section_local", section_deck(header, netlist, ifix,
                                                     [(f"m_l{j}", bias_mid, v) for j, v in enumerate(local)]))
    local_points = [minus45(*read_ac(Path(folder) / f"m_l{j}.dat")) for j in range(2)]
    local_growth = [growth_per_us(gain, delay) for _, gain, delay in local_points]
    slope = (local_growth[1] - local_growth[0]) / (2 * SLOPE_STEP_V)

    table = dict(zip(GROWTH_VCTL_V, [growth_per_us(gain, delay) for _, gain, delay in points]))
    table.update(zip(local, local_growth))
    if len(table) != len(GROWTH_VCTL_V) + len(local):
        raise BenchError(f"a local VCTL point {local} falls on a grid point")
    vctls = sorted(table)
    return vctls, [table[v] for v in vctls], vctl_settled, f_growth, slope


def controller_runs(folder, header, netlist):
    """Balance amplitude, the controller's AC response there and its fit."""
    amp_mv = parse_balance(run_spice(folder, "balance", controller_deck(header, netlist, "balance")))
    output = run_spice(folder, "controller", controller_deck(header, netlist, "ac", amp_mv / 1e3))
    vctl_preset, _ = parse_controller(output, "op")
    freq, kc = read_ac(Path(folder) / "controller.dat")
    kp, ki, tau, delay = fit_controller_delay(freq, kc)
    return {"amp_mv": amp_mv, "vctl_preset": vctl_preset, "freq": freq, "kc": kc,
            "kp": kp, "ki": ki, "tau": tau, "delay": delay}


def bench(folder, header, netlist, vdd, search_only=False):
    # DAC
    codes = sorted(set(DAC_CODES + [1 << bit for bit in range(BITS)]))
    dac = parse_dac(run_spice(folder, "dac", dac_deck(header, netlist, vdd, codes)), codes)
    base = dac[0][0]
    bits = [dac[1 << bit][0] - base for bit in range(BITS)]
    ifix = dac[0][1]
    dac_table = sorted((base + sum(bits[bit] for bit in range(BITS) if code >> bit & 1), dac[code][0])
                       for code in DAC_CODES)

    # SECTION
    bias_mid = dac[MID_CODE][0]
    curve_bias = geometric(base, dac[127][0], CURVE_POINTS)
    curve_runs = [(f"c{i}_v{j}", bias, vctl) for i, bias in enumerate(curve_bias)
                  for j, vctl in enumerate(SECTION_VCTL_V)]
    growth_vctl, growth, vctl_settled, f_growth, slope = growth_runs(folder, header, netlist, ifix, bias_mid,
                                                                     curve_runs)
    curve_f = []
    for i in range(CURVE_POINTS):
        points = [minus45(*read_ac(Path(folder) / f"c{i}_v{j}.dat")) for j in range(len(SECTION_VCTL_V))]
        _, f_settled = settled_point(SECTION_VCTL_V, [p[1] for p in points], [p[0] for p in points])
        curve_f.append(f_settled / 1e3)

    # DETECTOR, OTA AND PI NETWORK
    loop = controller_runs(folder, header, netlist)
    vctl_max, _ = parse_controller(run_spice(folder, "clamp_high", controller_deck(header, netlist, "high")), "high")
    vctl_min, _ = parse_controller(run_spice(folder, "clamp_low", controller_deck(header, netlist, "low")), "low")

    # KICK
    preset_us = parse_kick(run_spice(folder, "kick", kick_deck(header, netlist)))

    # PARAMETERS
    values = {
        "bias_base_na": base,
        "bias_bit_na": bits,
        "dac_sum_na": [pair[0] for pair in dac_table],
        "dac_out_na": [pair[1] for pair in dac_table],
        "curve_bias_na": curve_bias,
        "curve_f_khz": curve_f,
        "growth_vctl_v": growth_vctl,
        "growth_per_us": growth,
        "growth_f_khz": f_growth / 1e3,
        "loop_kp_v_per_mv": loop["kp"],
        "loop_ki_v_per_mv_us": loop["ki"],
        "loop_tau_us": loop["tau"],
        "loop_delay_us": loop["delay"],
        "amp_set_mv": loop["amp_mv"],
        "vctl_preset_v": loop["vctl_preset"],
        "vctl_min_v": vctl_min,
        "vctl_max_v": vctl_max,
        "preset_us": preset_us,
        "kick_mv": KICK_MV,
        "slice_min_mv": SLICE_MIN_MV,
    }
    sources = {
        "bias_base_na": "dac run: section bias at code 0",
        "bias_bit_na": "dac run: bias added by bits 0 to 6, each alone",
        "dac_sum_na": "dac run: base plus the bits' own shares at codes 0 to 127 in steps of 16",
        "dac_out_na": "dac run: section bias at those codes",
        "curve_bias_na": "section runs: bias points, code 0 to 127",
        "curve_f_khz": "section runs: -45 degree point where the section gain is one",
        "growth_vctl_v": "section runs at mid code: VCTL points, two of them either side of the settled VCTL",
        "growth_per_us": "section runs at mid code: ln(gain) over group delay",
        "growth_f_khz": "section runs at mid code: -45 degree point at the settled VCTL",
        "loop_kp_v_per_mv": "controller run at the balance amplitude: proportional gain of detector, OTA and PI network",
        "loop_ki_v_per_mv_us": "controller run: integral gain",
        "loop_tau_us": "controller run: low-pass ahead of the loop filter",
        "loop_delay_us": "controller run: delay of detector, OTA and PI network",
        "amp_set_mv": "detector run: ring amplitude at which VDET equals VREP",
        "vctl_preset_v": "controller run: VCTL with the OTA as a follower, as under PRE",
        "vctl_min_v": "controller run: VCTL on the lower clamp",
        "vctl_max_v": "controller run: VCTL on the upper clamp",
        "preset_us": "kick run: PRE length after EN",
        "kick_mv": "estimate: amplitude left by the kick",
        "slice_min_mv": "slicer: hysteresis as designed",
    }
    parameters = Path(folder) / "model_params.txt"
    write_parameters(parameters, values, sources)

    # MODEL
    # The table margin takes the controller's AC data as measured, at the frequency of the code
    # found, as the model's own margin does.
    model = run_model(folder, parameters)
    pm_table, crossover_table = table_phase_margin(loop["freq"], loop["kc"], slope * model["f_khz"] * 1e3 / f_growth,
                                                   loop["amp_mv"])
    if search_only:
        print(f"code_found = {model['code']}")
        print(f"f_trim_khz = {model['f_khz']:.4f}")
        return 0

    # RING ON TRANSISTORS
    codes_run = sorted({MID_CODE, model["code"]})
    with ThreadPoolExecutor(max_workers=2) as pool:
        rings = dict(zip(codes_run, pool.map(lambda c: run_ring(folder, header, netlist, c), codes_run)))
    for code, figures in rings.items():
        if not figures.get("oscillating"):
            raise BenchError(f"ring at code {code} does not oscillate")

    f_ring_mid = rings[MID_CODE]["f_mid_khz"]
    f_ring_code = rings[model["code"]]["f_mid_khz"]
    f_model_code = model["f_khz"]
    error_mid = 100.0 * abs(model["f_mid_khz"] - f_ring_mid) / f_ring_mid
    error_code = 100.0 * abs(f_model_code - f_ring_code) / f_ring_code

    print(f"amp_pm_deg = {model['pm_deg']:.3f}")
    print(f"amp_pm_table_deg = {pm_table:.3f}")
    print(f"amp_crossover_khz = {model['crossover_khz']:.4f}")
    print(f"amp_crossover_table_khz = {crossover_table / 1e3:.4f}")
    print(f"amp_set_mv = {loop['amp_mv']:.3f}")
    print(f"code_found = {model['code']}")
    print(f"f_trim_khz = {f_model_code:.4f}")
    print(f"f_code_khz = {f_ring_code:.4f}")
    print(f"f_model_mid_khz = {model['f_mid_khz']:.4f}")
    print(f"f_ring_mid_khz = {f_ring_mid:.4f}")
    print(f"f_error_pct = {error_mid:.4f}")
    print(f"f_error_pct = {error_code:.4f}")
    print(f"f_error_mid_pct = {error_mid:.4f}")
    print(f"f_error_code_pct = {error_code:.4f}")
    for thd in rings[model["code"]]["thd_pct"]:
        print(f"thd_trimmed_pct = {thd:.4f}")
    print(f"vctl_settled_v = {vctl_settled:.4f}")
    print(f"t_done_ms = {model['t_done_ms']:.3f}")
    return 0


def loop_bench(folder, header, netlist, vdd):
    """The amplitude loop's gain on transistors at mid code, against the model's."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        injection = pool.submit(run_loop_gain, folder, header, netlist)

        codes = [0, MID_CODE]
        dac = parse_dac(run_spice(folder, "dac", dac_deck(header, netlist, vdd, codes)), codes)
        _, _, _, f_growth, slope = growth_runs(folder, header, netlist, dac[0][1], dac[MID_CODE][0])
        loop = controller_runs(folder, header, netlist)
        circuit, amp_mv = injection.result()

    pm_circuit, crossover_circuit = crossing(LOOP_TONES_HZ, circuit)
    freq = np.geomspace(100.0, 1e6, 2001)
    model = model_loop(freq, loop["kp"], loop["ki"], loop["tau"], loop["delay"], slope, loop["amp_mv"])
    pm_model, crossover_model = crossing(freq, model)
    at_crossover = model_loop([crossover_circuit], loop["kp"], loop["ki"], loop["tau"], loop["delay"],
                              slope, loop["amp_mv"])[0]

    print(f"pm_circuit_deg = {pm_circuit:.3f}")
    print(f"crossover_circuit_khz = {crossover_circuit / 1e3:.4f}")
    print(f"pm_model_deg = {pm_model:.3f}")
    print(f"crossover_model_khz = {crossover_model / 1e3:.4f}")
    print(f"pm_error_deg = {pm_model - pm_circuit:.3f}")
    print(f"loop_gain_ratio = {abs(at_crossover):.4f}")
    print(f"amp_ring_mv = {amp_mv:.3f}")
    print(f"amp_set_mv = {loop['amp_mv']:.3f}")
    print(f"growth_f_khz = {f_growth / 1e3:.4f}")
    print(f"growth_slope_per_us_v = {slope:.5f}")
    print(f"# controller: kp {loop['kp']:.4e} V/mV, ki {loop['ki']:.4e} V/(mV us), tau {loop['tau']:.3f} us, "
          f"delay {loop['delay']:.2f} us")
    for tone, gain in zip(LOOP_TONES_HZ, circuit):
        print(f"# tone {tone / 1e3:.0f} kHz: |T| {abs(gain):.4f}, phase {math.degrees(np.angle(gain)):.2f} deg")
    return 0


def run_loop_gain(folder, header, netlist):
    run_folder = Path(folder) / "loop_gain"
    run_folder.mkdir(exist_ok=True)
    head, cells, body = level_deck(ROOT / "benches" / "loop_gain.sp", header, netlist, MID_CODE)
    (run_folder / "kitcells.spice").write_text(cells)
    run_spice(run_folder, "deck", head + ".include kitcells.spice\n" + body + "\n")
    return circuit_loop(read_loop_record(run_folder / "loop.dat"))


if __name__ == "__main__":
    sys.exit(main())
