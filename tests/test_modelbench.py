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


# CONTROLLER FIT WITH A DELAY

def controller_delay(kp, ki, tau, delay, freq):
    s = 2j * np.pi * freq * 1e-6
    return -(kp + ki / s) * np.exp(-s * delay) / (1 + s * tau) * 1e3


def test_fit_controller_delay_recovers_its_parameters():
    freq = np.logspace(1, 5, 201)
    kp, ki, tau, delay = modelbench.fit_controller_delay(freq, controller_delay(4e-3, 5e-5, 1.5, 2.0, freq))
    assert kp == pytest.approx(4e-3, rel=1e-3)
    assert ki == pytest.approx(5e-5, rel=1e-3)
    assert tau == pytest.approx(1.5, rel=1e-2)
    assert delay == pytest.approx(2.0, abs=1e-6)


def test_fit_controller_delay_phase_near_crossover():
    # One pole fitted over the same band misses the delay's lag at 40 kHz; the delay fit keeps it.
    freq = np.logspace(1, 5, 201)
    measured = controller_delay(4e-3, 5e-5, 0.5, 2.25, freq)
    fitted = modelbench.controller_model(freq, *modelbench.fit_controller_delay(freq, measured))
    kp, ki, tau = modelbench.fit_controller(freq, measured)
    one_pole = controller(kp, ki, tau, freq)
    i = np.argmin(abs(freq - 40e3))
    assert math.degrees(np.angle(fitted[i] / measured[i])) == pytest.approx(0.0, abs=0.5)
    assert abs(math.degrees(np.angle(one_pole[i] / measured[i]))) > 5.0


def test_model_loop_matches_the_table_margin():
    freq = np.geomspace(100.0, 1e6, 2001)
    kc = controller_delay(4e-3, 5e-5, 1.0, 2.0, freq)
    table = modelbench.table_phase_margin(freq, kc, 0.4, 100.0)
    model = modelbench.crossing(freq, modelbench.model_loop(freq, 4e-3, 5e-5, 1.0, 2.0, 0.4, 100.0))
    assert model[0] == pytest.approx(table[0], abs=0.01)
    assert model[1] == pytest.approx(table[1], rel=1e-4)


# DETECTOR BALANCE

def test_parse_balance_interpolates_the_zero():
    output = "BALANCE 95.0 0.400 0.402\nBALANCE 100.0 0.401 0.402\nBALANCE 105.0 0.403 0.402\n"
    assert modelbench.parse_balance(output) == pytest.approx(102.5)


def test_parse_balance_in_any_order():
    output = "BALANCE 105.0 0.403 0.402\nBALANCE 95.0 0.400 0.402\nBALANCE 100.0 0.401 0.402\n"
    assert modelbench.parse_balance(output) == pytest.approx(102.5)


def test_parse_balance_fails_without_a_zero_or_on_garble():
    with pytest.raises(modelbench.BenchError):
        modelbench.parse_balance("BALANCE 95.0 0.400 0.402\nBALANCE 100.0 0.401 0.402\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.parse_balance("BALANCE 95.0 0.400 0.402\nBALANCE 100.0 nan? 0.402\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.parse_balance("")


# LOOP GAIN BY INJECTION

def test_tone_response_reads_amplitude_and_phase():
    time = np.arange(0, 700e-6, 20e-9)
    signal = 0.3 + 2e-3 * np.cos(2 * np.pi * 12e3 * time - 0.5) + 1e-3 * np.cos(2 * np.pi * 24e3 * time + 1.0)
    found = modelbench.tone_response(time, signal, [12e3, 24e3, 16e3], 350e-6, 250e-6)
    reference = np.exp(2j * np.pi * np.array([12e3, 24e3]) * 350e-6)
    assert abs(found[0]) == pytest.approx(2e-3, rel=1e-3)
    assert abs(found[1]) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(found[0] / reference[0]) == pytest.approx(-0.5, abs=1e-3)
    assert np.angle(found[1] / reference[1]) == pytest.approx(1.0, abs=1e-3)
    assert abs(found[2]) < 1e-6


def test_tone_response_window_outside_record():
    time = np.arange(0, 500e-6, 20e-9)
    with pytest.raises(modelbench.BenchError):
        modelbench.tone_response(time, np.zeros_like(time), [4e3], 350e-6, 250e-6)


def loop_record(gain_of, amp=0.1):
    """Series injection into a loop of known gain: the sections see inj/(1 + T), the filter -T inj/(1 + T)."""
    time = np.arange(0, 650e-6, 20e-9)
    filter_side = np.full_like(time, 0.45)
    ring_side = np.full_like(time, 0.45)
    for k, tone in enumerate(modelbench.LOOP_TONES_HZ):
        t = gain_of(tone)
        phasor = 0.7e-3 * np.exp(1j * 0.3 * k) / (1 + t)
        wave = np.exp(2j * np.pi * tone * time)
        ring_side = ring_side + np.real(phasor * wave)
        filter_side = filter_side + np.real(-t * phasor * wave)
    d1 = amp * np.sin(2 * np.pi * 100e3 * time)
    return {"time": time, "d1": d1, "d4": d1, "vlf": filter_side, "vring": ring_side,
            "vdiff": np.zeros_like(time)}


def test_circuit_loop_recovers_a_known_loop():
    def gain_of(f):
        s = 2j * np.pi * f * 1e-6
        return 0.15 * (1 + 0.02 / s) / (s * (1 + 3.0 * s))
    loop, amp_mv = modelbench.circuit_loop(loop_record(gain_of))
    expected = np.array([gain_of(f) for f in modelbench.LOOP_TONES_HZ])
    assert np.allclose(loop, expected, rtol=1e-3)
    assert amp_mv == pytest.approx(100.0, rel=1e-3)
    margin, crossover = modelbench.crossing(modelbench.LOOP_TONES_HZ, loop)
    fine = np.geomspace(2e3, 60e3, 4001)
    exact = modelbench.crossing(fine, np.array([gain_of(f) for f in fine]))
    assert margin == pytest.approx(exact[0], abs=1.0)
    assert crossover == pytest.approx(exact[1], rel=0.03)


def test_circuit_loop_twice_the_gain_moves_the_crossover():
    def gain_of(f):
        s = 2j * np.pi * f * 1e-6
        return 0.15 * (1 + 0.02 / s) / (s * (1 + 3.0 * s))
    _, low = modelbench.crossing(modelbench.LOOP_TONES_HZ, modelbench.circuit_loop(loop_record(gain_of))[0])
    _, high = modelbench.crossing(modelbench.LOOP_TONES_HZ,
                                  modelbench.circuit_loop(loop_record(lambda f: 2 * gain_of(f)))[0])
    assert high / low > 1.5


def test_circuit_loop_needs_a_running_ring():
    with pytest.raises(modelbench.BenchError):
        modelbench.circuit_loop(loop_record(lambda f: 1.0 / (1e-4 * f), amp=0.005))


def test_read_loop_record_missing_or_garbled(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_loop_record(tmp_path / "none.dat")
    path = tmp_path / "loop.dat"
    path.write_text(" ".join(modelbench.LOOP_COLUMNS) + "\n" + "0 1 2 3 4 5\n" * 2 + "1 1 2 x 4 5\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_loop_record(path)
    path.write_text("time d1 d4 vlf vdiff vring\n" + "".join(f"{k} 1 2 3 4 5\n" for k in range(200)))
    with pytest.raises(modelbench.BenchError):
        modelbench.read_loop_record(path)
