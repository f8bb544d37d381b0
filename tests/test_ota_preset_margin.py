import os
import re
import subprocess

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "..", "benches", "ota_preset.sp")

TWO_POLE = "1000/((1 + s/(2*pi*100))*(1 + s/(2*pi*200e3)))"
THREE_POLE = "1000/((1 + s/(2*pi*100))*(1 + s/(2*pi*30e3))^2)"

# The positive path's lead puts the phase just above +180 degrees at 1 Hz, as in the bench.
POSITIVE_PATH = "0.05*(1 + s/(2*pi*2e3))/(1 + s/(2*pi*4e3))"
WITH_PATH = f"({TWO_POLE})/(1 - {POSITIVE_PATH}*{TWO_POLE})"


def measurement(path=DECK):
    """The deck's control lines from the loop gain to the end, with the gain line itself left out."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = [i for i, line in enumerate(lines) if line.startswith("let gain = ")]
    end = [i for i, line in enumerate(lines) if line == ".endc"]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise ValueError(f"{path}: no single loop gain line before .endc")
    return lines[start[0] + 1:end[0]]


def run(gain, lines, tmp_path):
    deck = tmp_path / "margin.sp"
    deck.write_text("\n".join([
        "margin reading on a known loop",
        "r1 a 0 1k",
        "v1 a 0 dc 0 ac 1",
        ".control",
        "ac dec 20 1 100meg",
        "let s = j(2*pi*frequency)",
        f"let gain = {gain}",
        *lines,
        ".endc",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, result.stdout + result.stderr


def expected(gain):
    frequency = np.logspace(0, 8, 400001)
    s = 2j * np.pi * frequency
    loop = eval(gain.replace("^", "**"), {"s": s, "pi": np.pi})
    first = np.argmax(np.abs(loop) < 1)
    return frequency[first] / 1e3, np.degrees(np.angle(-loop[first]))


# KNOWN ANSWERS

@pytest.mark.parametrize("gain", [
    TWO_POLE,
    WITH_PATH,
    THREE_POLE,
    f"-{TWO_POLE}",
    f"2*{TWO_POLE}",
])
def test_margin_of_known_loops(gain, tmp_path):
    figures, log = run(gain, measurement(), tmp_path)
    ugf_khz, pm_deg = expected(gain)
    assert figures["ugf_khz"] == pytest.approx(ugf_khz, rel=0.01), log
    assert figures["pm_deg"] == pytest.approx(pm_deg, abs=0.5), log


def test_positive_path_sets_the_low_frequency_return_ratio(tmp_path):
    plain, _ = run(TWO_POLE, measurement(), tmp_path)
    loaded, log = run(WITH_PATH, measurement(), tmp_path)
    assert loaded["dc_gain_db"] == pytest.approx(20 * np.log10(1 / (0.05 - 1e-3)), abs=0.1), log
    assert 60 < loaded["pm_deg"] < plain["pm_deg"] < 70, log


def test_unstable_and_inverted_loops_read_negative(tmp_path):
    for gain in (THREE_POLE, f"-{TWO_POLE}"):
        figures, log = run(gain, measurement(), tmp_path)
        assert figures["pm_deg"] < 0, log


# BAD INPUT

def test_loop_without_crossing_gives_no_margin(tmp_path):
    figures, log = run("0.5/(1 + s/(2*pi*100))", measurement(), tmp_path)
    assert "pm_deg" not in figures
    assert "ugf_khz" not in figures
    assert re.search(r"error", log, re.IGNORECASE), log


def test_deck_without_loop_gain_is_refused(tmp_path):
    garbled = tmp_path / "garbled.sp"
    with open(DECK) as handle:
        garbled.write_text(handle.read().replace("let gain = ", "let loop = "))
    with pytest.raises(ValueError):
        measurement(str(garbled))
