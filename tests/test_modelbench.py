import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import modelbench  # noqa: E402

FREQ = np.logspace(3, 7, 801)


def all_pass(pole_hz, gain=1.0):
    s = 2j * np.pi * FREQ
    pole = 2 * np.pi * pole_hz
    return gain * (1 - s / pole) / (1 + s / pole)


def write_ac(path, freq, response):
    with open(path, "w") as handle:
        for f, h in zip(freq, response):
            handle.write(f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n")


# -45 DEGREE POINT

def test_minus45_of_an_all_pass():
    pole = 300e3
    f45, gain, delay = modelbench.minus45(FREQ, all_pass(pole, 0.97))
    assert f45 == pytest.approx(pole * math.tan(math.radians(22.5)), rel=1e-3)
    assert gain == pytest.approx(0.97, rel=1e-4)
    w = 2 * np.pi * f45
    expected = 2 / (2 * np.pi * pole) / (1 + (w / (2 * np.pi * pole)) ** 2)
    assert delay == pytest.approx(expected, rel=5e-3)


def test_minus45_twice_the_pole_reads_twice_the_frequency():
    low, _, _ = modelbench.minus45(FREQ, all_pass(200e3))
    high, _, _ = modelbench.minus45(FREQ, all_pass(400e3))
    assert high / low == pytest.approx(2.0, rel=2e-3)


def test_minus45_rejects_a_leading_section():
    with pytest.raises(modelbench.BenchError):
        modelbench.minus45(FREQ, np.conj(all_pass(300e3)))


# SETTLED POINT

def test_settled_point_interpolates_unit_gain():
    vctl, freq = modelbench.settled_point([0.2, 0.4, 0.6], [0.9, 0.98, 1.02], [110e3, 105e3, 100e3])
    assert vctl == pytest.approx(0.5)
    assert freq == pytest.approx(102.5e3)


def test_settled_point_fails_without_unit_gain():
    with pytest.raises(modelbench.BenchError):
        modelbench.settled_point([0.2, 0.4, 0.6], [0.8, 0.85, 0.9], [1, 2, 3])


def test_growth_sign_follows_gain():
    assert modelbench.growth_per_us(1.01, 1e-6) == pytest.approx(math.log(1.01))
    assert modelbench.growth_per_us(0.99, 2e-6) < 0


# CONTROLLER FIT AND PHASE MARGIN

def controller(kp, ki, tau, freq):
    s = 2j * np.pi * freq * 1e-6
    return -(kp + ki / s) / (1 + s * tau) * 1e3


def test_fit_controller_recovers_its_parameters():
    freq = np.logspace(0, 6, 301)
    kp, ki, tau = modelbench.fit_controller(freq, controller(2e-3, 5e-6, 6.0, freq))
    assert kp == pytest.approx(2e-3, rel=1e-3)
    assert ki == pytest.approx(5e-6, rel=1e-3)
    assert tau == pytest.approx(6.0, rel=1e-3)


def test_fit_controller_rejects_a_wrong_sign():
    freq = np.logspace(0, 6, 301)
    with pytest.raises(modelbench.BenchError):
        modelbench.fit_controller(freq, -controller(2e-3, 5e-6, 6.0, freq))


def test_table_phase_margin_of_a_known_loop():
    # With no integral part the loop is K/(s(1 + s tau)); the margin is 90 - atan(wc tau).
    freq = np.logspace(0, 7, 4001)
    kp, tau, slope, amp = 1e-3, 5.0, 0.4, 100.0
    margin, crossover = modelbench.table_phase_margin(freq, controller(kp, 0.0, tau, freq), slope, amp)
    k = kp * slope * amp
    wc = math.sqrt((math.sqrt(1 + 4 * (k * tau) ** 2) - 1) / (2 * tau ** 2))
    assert crossover == pytest.approx(wc / (2 * math.pi) * 1e6, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(wc * tau)), abs=0.2)


def test_table_phase_margin_needs_a_crossing():
    freq = np.logspace(0, 2, 50)
    with pytest.raises(modelbench.BenchError):
        modelbench.table_phase_margin(freq, controller(1e-9, 0.0, 5.0, freq), 0.4, 100.0)


# RECORDS

def test_read_ac_round_trip(tmp_path):
    path = tmp_path / "h.dat"
    write_ac(path, FREQ, all_pass(300e3))
    freq, response = modelbench.read_ac(path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(response, all_pass(300e3), rtol=1e-6)


def test_read_ac_missing_or_garbled(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_ac(tmp_path / "none.dat")
    path = tmp_path / "bad.dat"
    path.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_ac(path)


def test_parse_dac_needs_every_code():
    output = "DAC 0 1e-7 1e-7 1e-7 1e-7 1e-6\nDAC 64 3e-7 3e-7 3e-7 3e-7 1e-6\n"
    found = modelbench.parse_dac(output, [0, 64])
    assert found[64][0] == pytest.approx(300.0)
    with pytest.raises(modelbench.BenchError):
        modelbench.parse_dac(output, [0, 64, 127])
