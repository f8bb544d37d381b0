import cmath
import math
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import ringmeas  # noqa: E402
import section_loaded  # noqa: E402
from section_loaded import BenchError  # noqa: E402

FREQ = 50e3
CYCLES = section_loaded.SETTLE_CYCLES + section_loaded.MEASURE_CYCLES


def tone(time, amplitude, lag_deg=0.0, third=0.0, third_deg=0.0):
    angle = 2 * math.pi * FREQ * time - math.radians(lag_deg)
    return amplitude * (np.cos(angle) + third * np.cos(3 * angle + math.radians(third_deg)))


def record(cycles=CYCLES, points_per_cycle=300):
    return np.arange(cycles * points_per_cycle + 1) / (points_per_cycle * FREQ)


def all_pass_lag(freq, pole):
    return 2 * np.degrees(np.arctan(np.asarray(freq) / pole))


# ONE DRIVE POINT

def test_point_of_a_lagging_section():
    time = record()
    driven = tone(time, 0.108, third=0.03)
    loaded = tone(time, 0.106, lag_deg=45.0, third=0.02)
    point = section_loaded.section_point(time, driven, loaded, FREQ)
    assert point["lag_deg"] == pytest.approx(45.0, abs=0.01)
    assert point["gain"] == pytest.approx(0.106 / 0.108, rel=1e-4)
    assert point["in_mv"] == pytest.approx(108.0, rel=1e-4)
    assert point["out_mv"] == pytest.approx(106.0, rel=1e-4)
    assert point["hd3_in_pct"] == pytest.approx(3.0, rel=1e-3)
    assert point["hd3_pct"] == pytest.approx(2.0, rel=1e-3)
    assert point["thd_pct"] == pytest.approx(2.0, rel=1e-3)
    assert abs(point["drift_deg"]) < 1e-3


def test_leading_section_reads_a_negative_lag():
    time = record()
    point = section_loaded.section_point(time, tone(time, 0.1), tone(time, 0.1, lag_deg=-45.0), FREQ)
    assert point["lag_deg"] == pytest.approx(-45.0, abs=0.01)


def test_unsettled_lag_shows_as_drift():
    time = record()
    creeping = 2 * math.pi * FREQ * time - np.radians(44.0 + 2.0 * time / time[-1])
    point = section_loaded.section_point(time, tone(time, 0.1), 0.1 * np.cos(creeping), FREQ)
    assert point["drift_deg"] == pytest.approx(0.57, abs=0.05)


def test_short_record_fails():
    time = record(cycles=CYCLES - 1)
    with pytest.raises(BenchError):
        section_loaded.section_point(time, tone(time, 0.1), tone(time, 0.1, 45.0), FREQ)


def test_silent_section_fails():
    time = record()
    with pytest.raises(BenchError):
        section_loaded.section_point(time, tone(time, 0.1), np.zeros_like(time), FREQ)


# -45 DEGREE POINT

def test_crossing_of_an_all_pass():
    pole = 120e3
    expected = pole * math.tan(math.radians(22.5))
    freqs = [ratio * 1.01 * expected for ratio in section_loaded.DRIVE_RATIOS]
    f45 = section_loaded.lag_crossing(freqs, all_pass_lag(freqs, pole))
    assert f45 == pytest.approx(expected, rel=5e-4)


def test_crossing_doubles_with_the_pole():
    low = [f * 1e3 for f in (46, 48, 50)]
    high = [2 * f for f in low]
    ratio = (section_loaded.lag_crossing(high, all_pass_lag(high, 240e3))
             / section_loaded.lag_crossing(low, all_pass_lag(low, 120e3)))
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_crossing_in_either_order():
    freqs = [44e3, 46e3, 48e3]
    lags = [43.0, 44.6, 46.4]
    forward = section_loaded.lag_crossing(freqs, lags)
    backward = section_loaded.lag_crossing(freqs[::-1], lags[::-1])
    assert forward == backward
    assert 46e3 < forward < 48e3


def test_crossing_outside_the_drives_is_extrapolated():
    pole = 120e3
    expected = pole * math.tan(math.radians(22.5))
    freqs = [ratio * 0.93 * expected for ratio in section_loaded.DRIVE_RATIOS]
    f45 = section_loaded.lag_crossing(freqs, all_pass_lag(freqs, pole))
    assert f45 == pytest.approx(expected, rel=3e-3)


def test_falling_lag_fails():
    with pytest.raises(BenchError):
        section_loaded.lag_crossing([44e3, 46e3, 48e3], [46.0, 45.0, 44.0])


def test_crossing_needs_distinct_frequencies():
    with pytest.raises(BenchError):
        section_loaded.lag_crossing([46e3, 46e3, 48e3], [44.0, 45.0, 46.0])
    with pytest.raises(BenchError):
        section_loaded.lag_crossing([46e3], [45.0])
    with pytest.raises(BenchError):
        section_loaded.lag_crossing([44e3, 46e3], [44.0, float("nan")])


def test_figure_at_a_frequency_in_either_order():
    points = [{"freq": 40e3, "hd3_pct": 2.0}, {"freq": 50e3, "hd3_pct": 4.0}]
    middle = math.sqrt(40e3 * 50e3)
    for ordered in (points, points[::-1]):
        assert section_loaded.at_frequency(ordered, "hd3_pct", middle) == pytest.approx(3.0)
        assert section_loaded.at_frequency(ordered, "hd3_pct", 30e3) == 2.0
        assert section_loaded.at_frequency(ordered, "hd3_pct", 60e3) == 4.0


def test_error_is_absolute_and_relative_to_the_ring():
    assert section_loaded.error_pct(102e3, 100e3) == pytest.approx(2.0)
    assert section_loaded.error_pct(98e3, 100e3) == pytest.approx(2.0)
    assert section_loaded.error_pct(50e3, 100e3) == pytest.approx(50.0)
    with pytest.raises(BenchError):
        section_loaded.error_pct(1e3, 0.0)


# DRIVE SHAPE

def test_shape_keeps_harmonics_relative_to_the_fundamental():
    time = record()
    signal = tone(time + 30.0 / 360 / FREQ, 0.1, third=0.05, third_deg=20.0)
    shape = section_loaded.waveform_shape(ringmeas.harmonics(time, signal, 0.0, 10, FREQ))
    assert shape[0] == pytest.approx(1.0, abs=1e-6)
    assert abs(shape[2]) == pytest.approx(0.05, rel=1e-3)
    assert math.degrees(cmath.phase(shape[2])) == pytest.approx(20.0, abs=0.05)
    assert abs(shape[1]) < 1e-6


def test_shape_without_a_fundamental_fails():
    with pytest.raises(BenchError):
        section_loaded.waveform_shape([0.0, 0.0, 0.01, 0.0, 0.0])
    with pytest.raises(BenchError):
        section_loaded.waveform_shape([0.1, 0.0])


def drive_from_deck(text, tag_index, time):
    """Rebuild the differential drive from the alter lines ahead of one tran."""
    blocks = text.split("tran ")
    lines = re.findall(r"alter @vh(\d)([pn])\[sin\] = \[ 0 (\S+) (\S+) 0 0 (\S+) \]", blocks[tag_index])
    sides = {"p": np.zeros_like(time), "n": np.zeros_like(time)}
    for _, side, amplitude, freq, phase in lines:
        sides[side] += float(amplitude) * np.sin(2 * math.pi * float(freq) * time + math.radians(float(phase)))
    return sides["p"] - sides["n"]


def test_deck_drive_rebuilds_the_shape():
    shape = [1.0, 0.002j, cmath.rect(0.05, math.radians(-70.0)), 0.0, 0.01]
    drives = [("drive0", FREQ, 0.11, shape), ("drive1", 1.5 * FREQ, 0.09, [1.0, 0, 0, 0, 0])]
    text = section_loaded.chain_deck("header.spice", "cells.spice", 5, 0.47, drives)
    time = record(cycles=10)

    first = ringmeas.harmonics(time, drive_from_deck(text, 0, time), 0.0, 10, FREQ, count=5)
    assert first == pytest.approx(0.11 * np.array(shape), abs=2e-5)

    second = ringmeas.harmonics(time, drive_from_deck(text, 1, time), 0.0, 10, 1.5 * FREQ, count=3)
    assert second == pytest.approx([0.09, 0.0, 0.0], abs=2e-5)


def test_deck_sets_code_bits_and_vctl():
    text = section_loaded.chain_deck("header.spice", "cells.spice", 5, 0.4709, [])
    assert "vcode0 code0_src 0 {vdd}" in text
    assert "vcode1 code1_src 0 0\n" in text
    assert "vcode2 code2_src 0 {vdd}" in text
    assert "vcode6 code6_src 0 0\n" in text
    assert "vctl vctl_src 0 0.470900" in text
    assert "ring.sp" not in text and "vdba.sp" not in text


# RING SUMMARY, WORST OF FOUR

def ring_figures(hd3_each):
    harmonics = []
    for k, hd3 in enumerate(hd3_each):
        fundamental = cmath.rect(0.108, -math.radians(45.0 * (k + 1)))
        amplitudes = np.zeros(10, dtype=complex)
        amplitudes[0] = fundamental
        amplitudes[2] = hd3 / 100 * 0.108 * (fundamental / abs(fundamental)) ** 3
        harmonics.append(amplitudes)
    return {"f_mid_khz": 46.0, "harmonics": harmonics, "thd_pct": list(hd3_each)}


def test_ring_summary_reads_the_worst_output_in_either_order():
    for hd3_each in ([5.2, 1.0, 1.1, 1.2], [1.0, 1.1, 1.2, 5.2]):
        summary = section_loaded.ring_summary(ring_figures(hd3_each))
        assert summary["hd3_pct"] == pytest.approx(5.2, rel=1e-6)
        assert summary["thd_pct"] == 5.2
        assert summary["fundamental_mv"] == pytest.approx(108.0, rel=1e-6)
        assert summary["f_hz"] == pytest.approx(46e3)


def test_ring_summary_shapes_on_out4_crossed():
    figures = ring_figures([1.0, 1.0, 1.0, 4.0])
    out4 = figures["harmonics"][3]
    out4[1] = 0.01 * 0.108 * (out4[0] / abs(out4[0])) ** 2
    shape = section_loaded.ring_summary(figures)["shape"]
    assert shape[0] == pytest.approx(1.0)
    assert shape[1] == pytest.approx(-0.01, abs=1e-9)
    assert shape[2] == pytest.approx(0.04, abs=1e-9)


def test_ring_summary_needs_four_outputs():
    figures = ring_figures([1.0, 1.0, 1.0])
    with pytest.raises(BenchError):
        section_loaded.ring_summary(figures)


# BAD INPUT

def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        section_loaded.read_columns(str(tmp_path / "drive0.dat"), ["time", "d1", "d2"])


def write_columns(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_record_reads_its_columns(tmp_path):
    path = tmp_path / "vctl.dat"
    write_columns(path, "time vctl", [[f"{k * 1e-7:.6e}", "0.47"] for k in range(200)])
    time, vctl = section_loaded.read_columns(path, ["time", "vctl"])
    assert len(time) == 200 and vctl[0] == 0.47


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "vctl.dat"
    write_columns(path, "time vcm", [[f"{k * 1e-7:.6e}", "0.47"] for k in range(200)])
    with pytest.raises(BenchError):
        section_loaded.read_columns(path, ["time", "vctl"])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "vctl.dat"
    rows = [[f"{k * 1e-7:.6e}", "0.47"] for k in range(200)]
    rows[50][1] = "0.4x7"
    write_columns(path, "time vctl", rows)
    with pytest.raises(BenchError):
        section_loaded.read_columns(path, ["time", "vctl"])


def test_short_or_ragged_record_fails(tmp_path):
    path = tmp_path / "vctl.dat"
    write_columns(path, "time vctl", [[f"{k * 1e-7:.6e}", "0.47"] for k in range(20)])
    with pytest.raises(BenchError):
        section_loaded.read_columns(path, ["time", "vctl"])
    rows = [[f"{k * 1e-7:.6e}", "0.47"] for k in range(200)]
    rows[10] = rows[10][:1]
    write_columns(path, "time vctl", rows)
    with pytest.raises(BenchError):
        section_loaded.read_columns(path, ["time", "vctl"])


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "vctl.dat"
    rows = [[f"{k * 1e-7:.6e}", "0.47"] for k in range(200)]
    rows[100][0] = rows[99][0]
    write_columns(path, "time vctl", rows)
    with pytest.raises(BenchError):
        section_loaded.read_columns(path, ["time", "vctl"])


def test_code_from_the_environment():
    assert section_loaded.read_code("0.0") == 0
    assert section_loaded.read_code("127") == 127
    assert section_loaded.read_code("64.0") == 64
    for garbled in ("12.5", "128", "-1", "mid", ""):
        with pytest.raises(BenchError):
            section_loaded.read_code(garbled)
