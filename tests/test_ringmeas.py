import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import ringmeas  # noqa: E402

FREQ = 100e3
STEP = 1.0 / (FREQ * 400)
STOP = 1e-3
ENABLE = 10e-6


def sine(time, amplitude, lag_deg, offset=0.0, third=0.0):
    phase = 2 * math.pi * FREQ * time - math.radians(lag_deg)
    return offset + amplitude * (np.sin(phase) + third * np.sin(3 * phase))


def four_phase(lags=(45, 90, 135, 180), amplitude=0.1, offsets=(0.01, -0.01, 0.01, -0.01),
               third=0.0, tau=None, supply_ua=40.0):
    time = np.arange(0.0, STOP, STEP)
    outputs = [sine(time, amplitude, lag, offset, third) for lag, offset in zip(lags, offsets)]
    if tau is not None:
        grow = np.where(time > ENABLE, 1 - np.exp(-(time - ENABLE) / tau), 0.0)
        outputs = [offset + (out - offset) * grow for out, offset in zip(outputs, offsets)]
    en = np.where(time >= ENABLE, 1.8, 0.0)
    supply = np.full_like(time, -supply_ua * 1e-6)
    sliced = 1.8 * (np.sin(2 * math.pi * FREQ * time - math.radians(180)) > 0)
    return {"time": time, "en": en, "outputs": outputs, "supply": supply, "slice": sliced}


def shaped(envelopes, edges=((ENABLE, STOP),)):
    """Four-phase ring whose outputs follow the given envelopes, and EN high over each edge pair."""
    record = four_phase()
    time = record["time"]
    record["outputs"] = [sine(time, 1.0, lag) * envelope(time)
                         for lag, envelope in zip((45, 90, 135, 180), envelopes)]
    record["en"] = np.zeros_like(time)
    for rise, fall in edges:
        record["en"][(time >= rise) & (time < fall)] = 1.8
    return record


def overshoot(peak, rise=40e-6, hold=20e-6, fall=100e-6, settled=0.1, start=ENABLE):
    """Envelope that ramps from start to peak, holds, then falls to its settled value."""
    times = [0.0, start, start + rise, start + rise + hold, start + rise + hold + fall, STOP]
    return lambda time: np.interp(time, times, [0.0, 0.0, peak, peak, settled, settled])


def growth(tau, start=ENABLE, stop=STOP, amplitude=0.1):
    """Envelope that grows from start with the time constant tau and drops to zero at stop."""
    def envelope(time):
        on = (time > start) & (time < stop)
        return np.where(on, amplitude * (1 - np.exp(-(time - start) / tau)), 0.0)
    return envelope


def write_record(path, record, columns=None):
    columns = columns or ringmeas.COLUMNS
    data = np.column_stack([record["time"], record["en"], *record["outputs"], record["supply"],
                            record["slice"]])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_lag_of_two_offset_sines():
    time = np.arange(0.0, 200e-6, STEP)
    first = sine(time, 0.05, 0.0, offset=0.01)
    second = sine(time, 0.05, 45.0, offset=-0.01)
    a = ringmeas.harmonics(time, first, 0.0, 20, FREQ)[0]
    b = ringmeas.harmonics(time, second, 0.0, 20, FREQ)[0]
    assert ringmeas.lag_deg(a, b) == pytest.approx(45.0, abs=0.1)
    assert ringmeas.lag_deg(b, a) == pytest.approx(-45.0, abs=0.1)


def test_clean_ring_reads_its_figures():
    figures = ringmeas.analyse(four_phase())
    assert figures["outputs_ok"] == 4
    assert figures["f_mid_khz"] == pytest.approx(100.0, rel=1e-3)
    assert figures["amp_mv"] == pytest.approx([100.0] * 4, rel=1e-3)
    assert figures["phase_error_deg"] < 0.1
    assert figures["thd_pct"] == pytest.approx([0.0] * 4, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=1e-6)
    assert figures["slice_error_pct"] < 0.1


def test_slicer_at_half_the_ring_frequency_is_an_error():
    record = four_phase()
    record["slice"] = 1.8 * (np.sin(math.pi * FREQ * record["time"]) > 0)
    assert ringmeas.analyse(record)["slice_error_pct"] == pytest.approx(50.0, abs=0.5)


def test_third_harmonic_reads_as_thd():
    figures = ringmeas.analyse(four_phase(third=0.015))
    assert figures["thd_pct"] == pytest.approx([1.5] * 4, rel=0.02)


def test_harmonics_of_each_output_are_kept():
    figures = ringmeas.analyse(four_phase(third=0.015))
    assert len(figures["harmonics"]) == 4
    for amplitudes in figures["harmonics"]:
        assert abs(amplitudes[0]) == pytest.approx(0.1, rel=1e-3)
        assert abs(amplitudes[2]) == pytest.approx(0.0015, rel=2e-2)
        assert abs(amplitudes[1]) < 1e-5


def test_settle_time_of_a_known_envelope():
    tau = 40e-6
    figures = ringmeas.analyse(four_phase(tau=tau))
    expected = tau * math.log(10) * 1e6
    assert figures["t_settle_us"] == pytest.approx(expected, abs=12.0)


def test_clean_ring_has_no_overshoot():
    assert ringmeas.analyse(four_phase())["overshoot_mv"] == pytest.approx(100.0, rel=0.03)


def test_overshoot_of_a_known_envelope():
    figures = ringmeas.analyse(shaped([overshoot(0.13)] * 4))
    assert figures["amp_mv"] == pytest.approx([100.0] * 4, rel=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(130.0, rel=0.03)


def restart_record(first_tau, second_tau, restart=320e-6):
    """A start, EN low at 300 us, and a second start at restart."""
    first, second = growth(first_tau, stop=300e-6), growth(second_tau, start=restart)
    return shaped([lambda time: first(time) + second(time)] * 4, ((ENABLE, 300e-6), (restart, STOP)))


def test_settle_taken_from_the_last_enable():
    figures = ringmeas.analyse(restart_record(40e-6, 40e-6))
    assert figures["t_settle_us"] == pytest.approx(40e-6 * math.log(10) * 1e6, abs=12.0)


def test_settle_from_the_first_enable_would_be_wrong():
    # A slow first start and a fast restart read 333 us from the first enable.
    figures = ringmeas.analyse(restart_record(40e-6, 10e-6))
    assert figures["t_settle_us"] == pytest.approx(10e-6 * math.log(10) * 1e6, abs=12.0)


def test_overshoot_covers_both_starts():
    restart = 320e-6
    edges = ((ENABLE, 300e-6), (restart, STOP))
    for peaks, expected in (((0.13, 0.11), 130.0), ((0.11, 0.125), 125.0)):
        first = overshoot(peaks[0], fall=50e-6)
        second = overshoot(peaks[1], fall=50e-6, start=restart)
        start = lambda time, first=first, second=second: np.where(time < 300e-6, first(time), second(time))
        figures = ringmeas.analyse(shaped([start] * 4, edges))
        assert figures["overshoot_mv"] == pytest.approx(expected, rel=0.03)


def test_reversed_ring_fails_every_output():
    figures = ringmeas.analyse(four_phase(lags=(-45, -90, -135, -180)))
    assert figures["outputs_ok"] == 0
    assert figures["phase_error_deg"] == pytest.approx(90.0, abs=0.1)


def test_half_amplitude_is_not_accepted():
    figures = ringmeas.analyse(four_phase(amplitude=0.05))
    assert figures["amp_mv"] == pytest.approx([50.0] * 4, rel=1e-3)
    assert figures["outputs_ok"] == 0


# WORST OF SEVERAL, BOTH ORDERS

def test_worst_spacing_in_either_order():
    late = ringmeas.analyse(four_phase(lags=(45, 92, 136, 180)))
    assert late["phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    early = ringmeas.analyse(four_phase(lags=(45, 89, 136, 180)))
    assert early["phase_error_deg"] == pytest.approx(2.0, abs=0.05)


def test_worst_settle_in_either_order():
    slow_first = four_phase(tau=40e-6)
    fast = four_phase(tau=10e-6)
    slow_first["outputs"][1:] = fast["outputs"][1:]
    slow_last = four_phase(tau=10e-6)
    slow_last["outputs"][3] = four_phase(tau=40e-6)["outputs"][3]
    for record in (slow_first, slow_last):
        figures = ringmeas.analyse(record)
        assert figures["t_settle_us"] == pytest.approx(40e-6 * math.log(10) * 1e6, abs=12.0)


def test_worst_overshoot_in_either_order():
    for worst in (0, 3):
        envelopes = [overshoot(0.11)] * 4
        envelopes[worst] = overshoot(0.13)
        figures = ringmeas.analyse(shaped(envelopes))
        assert figures["overshoot_mv"] == pytest.approx(130.0, rel=0.03)


def test_one_bad_output_counts_once():
    record = four_phase()
    record["outputs"][2] = record["outputs"][2] * 1.5
    assert ringmeas.analyse(record)["outputs_ok"] == 3


# BAD INPUT

def test_stopped_ring_reads_no_outputs():
    record = four_phase(amplitude=0.0)
    assert ringmeas.analyse(record)["outputs_ok"] == 0


def test_missing_record_fails(tmp_path):
    with pytest.raises(ringmeas.RecordError):
        ringmeas.read_record(str(tmp_path / "ring.dat"))


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "ring.dat"
    write_record(path, four_phase())
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1] + [text[-1][:20]]) + "\n")
    with pytest.raises(ringmeas.RecordError):
        ringmeas.read_record(str(path))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ring.dat"
    write_record(path, four_phase())
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ringmeas.RecordError):
        ringmeas.read_record(str(path))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "ring.dat"
    columns = list(ringmeas.COLUMNS)
    columns[2], columns[3] = columns[3], columns[2]
    write_record(path, four_phase(), columns)
    with pytest.raises(ringmeas.RecordError):
        ringmeas.read_record(str(path))


def test_short_record_fails():
    record = four_phase()
    keep = record["time"] < 400e-6
    short = {key: value[keep] for key, value in record.items() if key != "outputs"}
    short["outputs"] = [out[keep] for out in record["outputs"]]
    with pytest.raises(ringmeas.RecordError):
        ringmeas.analyse(short)


def test_flat_enable_fails():
    record = four_phase()
    record["en"] = np.full_like(record["time"], 1.8)
    with pytest.raises(ringmeas.RecordError):
        ringmeas.analyse(record)


def test_script_exit_codes(tmp_path):
    script = os.path.join(HERE, "..", "benches", "ringmeas.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    missing = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert missing.returncode == 2

    write_record(tmp_path / "ring.dat", four_phase())
    good = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert good.returncode == 0
    assert "outputs_ok = 4" in good.stdout
    assert good.stdout.count("amp_mv = ") == 4
    assert "overshoot_mv = " in good.stdout

    write_record(tmp_path / "ring.dat", four_phase(amplitude=0.0))
    dead = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert dead.returncode == 1
    assert "outputs_ok = 0" in dead.stdout
