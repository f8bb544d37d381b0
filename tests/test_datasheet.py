import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import datasheet  # noqa: E402
from datasheet import DataError  # noqa: E402

FREQ = 100e3
STEP = 1.0 / (FREQ * 400)


def record(second=0.0, third=0.0, freq=FREQ, stop=1e-3):
    time = np.arange(0.0, stop, STEP)
    phase = 2 * math.pi * freq * time
    signal = 0.1 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1))
    return time, 0.4 + signal


def write(path, text):
    path.write_text(text)
    return path


# SPECTRUM

def test_third_harmonic_of_one_percent_reads_minus_40_dbc():
    freq, levels = datasheet.harmonic_levels_dbc(*record(third=0.01))
    assert freq == pytest.approx(FREQ, rel=1e-4)
    assert levels[1] == pytest.approx(-40.0, abs=0.05)
    assert levels[0] < -90
    assert np.all(levels[2:] < -90)


def test_second_and_third_harmonics_keep_their_order():
    _, levels = datasheet.harmonic_levels_dbc(*record(second=0.005, third=0.02))
    assert levels[0] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert levels[1] == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_windowed_spectrum_shows_the_same_third_harmonic():
    time, signal = record(third=0.01, freq=97.3e3)
    bins, levels = datasheet.spectrum_dbc(time, signal)
    _, _, freq = datasheet.settled_cycles(time, signal)
    third = np.argmin(np.abs(bins - 3 * freq))
    assert levels[third] == pytest.approx(-40.0, abs=0.1)
    assert np.max(levels) == pytest.approx(0.0, abs=1e-9)


def test_record_too_short_for_ten_cycles_fails():
    time, signal = record(freq=20e3, stop=1e-3)
    with pytest.raises(DataError):
        datasheet.harmonic_levels_dbc(time, signal)


# WORST VALUE

@pytest.mark.parametrize("values", [[1.2, 0.9], [0.9, 1.2]])
def test_worst_under_a_maximum_is_the_largest(values):
    assert datasheet.worst(values, high=2.0) == 1.2


@pytest.mark.parametrize("values", [[56.6, 85.2], [85.2, 56.6]])
def test_worst_over_a_minimum_is_the_smallest(values):
    assert datasheet.worst(values, low=55.0) == 56.6


@pytest.mark.parametrize("values", [[89.1, 117.0], [117.0, 89.1]])
def test_worst_in_a_window_is_nearest_an_edge(values):
    assert datasheet.worst(values, low=80.0, high=120.0) == 117.0


@pytest.mark.parametrize("values", [[77.0, 118.0], [118.0, 77.0]])
def test_worst_outside_a_window_is_furthest_out(values):
    assert datasheet.worst(values, low=80.0, high=120.0) == 77.0


def test_worst_needs_values_and_limits():
    with pytest.raises(DataError):
        datasheet.worst([], high=1.0)
    with pytest.raises(DataError):
        datasheet.worst([1.0])


def test_reported_row_shows_its_range():
    spec = {"name": "area", "figure": "$core.area_um2"}
    entries = [{"value": 3.0}, {"value": 1.0}]
    assert datasheet.corner_figure(spec, entries) == "1 to 3"


# VALUES

GOOD = """row,where,value,unit,netlist
amplitude,tt,99.78,mV,schematic
amplitude_mismatch,ff sample 5,77.02,mV,schematic
section_floor_gain,ff code=127,0.8144,,configured
area,the bounding box of vdba,26317.68,um2,configured
"""


def test_values_are_read_with_corner_sample_and_code(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", GOOD))
    assert [v["corner"] for v in values] == ["tt", "ff", "ff", None]
    assert values[1]["sample"] == 5
    assert values[2]["at"] == {"code": "127"}
    assert values[3]["value"] == pytest.approx(26317.68)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\namplitude,tt,99.78\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\namplitude,tt,9x.78,mV,schematic\n",
    "row,where,value,unit,netlist\namplitude,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\namplitude,tt,99.78,mV\n",
    "row,where,value,unit,netlist\namplitude,tt sample x,99.78,mV,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(DataError):
        datasheet.read_values(write(tmp_path / "values.csv", text))


# STATUS AND NETLIST

def test_statuses_match_rows_that_share_their_words(tmp_path):
    specs = [
        {"name": "function_tt", "about": "Outputs working (transistors)", "figure": "ring.outputs_ok"},
        {"name": "function", "about": "Outputs working (transistors)", "figure": "ring.outputs_ok"},
        {"name": "cmfb_pm", "about": "CMFB margin (extracted section)", "figure": "cmfb.pm_deg"},
    ]
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| Outputs working (transistors) | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |\n"
             "| Outputs working (transistors) | at least 4 | 3 |  | ss | 3 | 4 | missed on the schematic |\n"
             "| CMFB margin (schematic) | at least 45 | 60 | deg | ff | 60 | 62 | met |\n")
    statuses = datasheet.read_statuses(write(tmp_path / "table.md", table), specs)
    assert [datasheet.short_status(statuses[s["name"]]) for s in specs] == ["met", "missed", "met"]


def test_netlist_follows_the_bench():
    extracted = [{"netlist": "configured"}]
    schematic = [{"netlist": "schematic"}]
    assert datasheet.netlist_of({"figure": "ring.amp_mv"}, schematic, True) == "ring"
    assert datasheet.netlist_of({"figure": "ring.amp_mv"}, schematic, False) == "schematic"
    assert datasheet.netlist_of({"figure": "cmfb.pm_deg"}, extracted, True) == "extracted"
    assert datasheet.netlist_of({"figure": "ota.pm_deg"}, schematic, True) == "schematic"
    assert datasheet.netlist_of({"figure": "model.f_trim_khz"}, [], True) == "model"
    assert datasheet.netlist_of({"figure": "model.f_code_khz"}, [], True) == "ring at model code"
    assert datasheet.netlist_of({"figure": "model.thd_trimmed_pct"}, [], True) == "ring at model code"
    assert datasheet.netlist_of({"figure": "loop.pm_circuit_deg"}, schematic, True) == "ring"
    assert datasheet.netlist_of({"figure": "loop.pm_model_deg"}, schematic, True) == "model"
    assert datasheet.netlist_of({"figure": "loop.loop_gain_ratio"}, schematic, True) == "model and ring"


# MODEL CURVE

def parameters(bits=(10, 20, 40, 80, 160, 320, 640)):
    base = 240.0
    sums = [base + 160.0 * k for k in range(8)] + [base + sum(bits)]
    outs = list(sums)
    biases = [base * (sums[-1] / base) ** (k / 7) for k in range(8)]
    return {
        "bias_base_na": [base],
        "bias_bit_na": list(bits),
        "dac_sum_na": sums,
        "dac_out_na": outs,
        "curve_bias_na": biases,
        "curve_f_khz": [50.0 * math.sqrt(b / base) for b in biases],
    }


def test_model_curve_follows_a_square_root_law_exactly():
    values = parameters()
    for code in (0, 1, 47, 64, 127):
        bias = 240.0 + 10.0 * code
        assert datasheet.bias_at(values, code) == pytest.approx(bias)
        frequency = datasheet.frequency_at_bias(values, bias)
        assert frequency == pytest.approx(50.0 * math.sqrt(bias / 240.0), rel=1e-9)


def test_model_curve_adds_the_bits_in_their_order():
    values = parameters(bits=(10, 20, 40, 80, 160, 320, 700))
    assert datasheet.bias_at(values, 64) == pytest.approx(240.0 + 700.0)
    assert datasheet.bias_at(values, 1) == pytest.approx(250.0)


def test_model_curve_reads_the_compressed_dac():
    values = parameters()
    values["dac_out_na"] = [value * 0.9 for value in values["dac_sum_na"]]
    assert datasheet.bias_at(values, 24) == pytest.approx(0.9 * 480.0)


def test_model_parameters_missing_or_short_fail(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_model_parameters(tmp_path / "model_params.txt")
    write(tmp_path / "model_params.txt", "bias_base_na 240\nbias_bit_na 10 20 40\n")
    with pytest.raises(DataError):
        datasheet.read_model_parameters(tmp_path / "model_params.txt")


def test_model_curve_table_must_have_its_header(tmp_path):
    write(tmp_path / "model_curve.csv", "code,f\n0,45.7\n")
    with pytest.raises(DataError):
        datasheet.model_curve(tmp_path)
    write(tmp_path / "model_curve.csv", "code,f_khz\n1,46.0\n0,45.7\n")
    codes, freqs = datasheet.model_curve(tmp_path)
    assert list(codes) == [0, 1] and list(freqs) == [45.7, 46.0]


def test_ring_sweep_folders_give_their_code():
    match = datasheet.CODE_FOLDER.match("ss_hot_code_0.0")
    assert match["corner"] == "ss_hot" and match["code"] == "0"
    assert datasheet.CODE_FOLDER.match("tt_code_47")["code"] == "47"
    assert datasheet.CODE_FOLDER.match("tt_sample_3") is None


# NOISE RECORD

def test_noise_record_is_read(tmp_path):
    rows = "\n".join(f"{1e3 * 10 ** (k / 10):.6e} {250e0:.6e} {290e0:.6e}" for k in range(31))
    data = datasheet.read_noise(write(tmp_path / "noise.dat", rows + "\n"))
    assert data.shape == (31, 3)


@pytest.mark.parametrize("text", [
    "",
    "1e3 250 290\n2e3 240\n",
    "".join(f"{k}e3 250\n" for k in range(1, 20)),
    "".join(f"{k}e3 250 nan\n" for k in range(1, 20)),
    "".join(f"{20 - k}e3 250 290\n" for k in range(1, 20)),
])
def test_garbled_noise_record_fails(tmp_path, text):
    with pytest.raises(DataError):
        datasheet.read_noise(write(tmp_path / "noise.dat", text))


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet.read_noise(tmp_path / "noise.dat")


# WHOLE TABLE

TABLE_MD = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, whole circuit running (transistors) | at most 65 | 54.8 | uA | tt | 54.8 | 54.8 | met on the schematic |
| Peak differential amplitude of each output, untrimmed (transistors) | at least 80, at most 120 | 89.1 | mV | ff | 89.1 | 107.2 | met on the schematic |
| Common-mode feedback loop phase margin of a ring section in place (schematic) | at least 45 | 60.5 | deg | ff | 60.5 | 62.2 | met |
"""

RUN_VALUES = """row,where,value,unit,netlist
idd,tt,54.8,uA,schematic
amplitude,tt,99.8,mV,schematic
amplitude,ss,107.2,mV,schematic
amplitude,ff,89.1,mV,schematic
amplitude,ff,89.3,mV,schematic
cmfb_pm,tt,61.7,deg,configured
cmfb_pm,ss,62.2,deg,configured
cmfb_pm,ff,60.5,deg,configured
"""


def make_run(tmp_path, values=RUN_VALUES):
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    write(tmp_path / "netlists" / "vdba.spice", "")
    write(tmp_path / "spec" / "values.csv", values)
    write(tmp_path / "spec" / "table.md", TABLE_MD)
    return datasheet.Run(tmp_path, "test run")


def test_table_of_the_project_configuration(tmp_path):
    run = make_run(tmp_path)
    specs = datasheet.read_config(datasheet.ROOT / "signoff" / "dunring.toml")
    lines = {line["name"]: line for line in datasheet.table_rows(specs, [run])}
    assert lines["idd"]["limit"] == "at most 65 uA, tt only"
    assert lines["amplitude"]["ff"] == "89.10"
    assert lines["amplitude"]["netlist"] == "ring"
    assert lines["cmfb_pm"]["netlist"] == "extracted"
    assert lines["cmfb_pm"]["status"] == "met"
    assert lines["trim"]["tt"] == "" and lines["trim"]["status"] == "not run"


def test_table_refuses_rows_that_the_configuration_lacks(tmp_path):
    run = make_run(tmp_path, RUN_VALUES + "gain_db,tt,50,dB,schematic\n")
    with pytest.raises(DataError):
        datasheet.write_table(tmp_path / "out.rst", datasheet.ROOT / "signoff" / "dunring.toml", [run])


def test_run_without_its_table_fails(tmp_path):
    run = make_run(tmp_path)
    (tmp_path / "spec" / "table.md").unlink()
    with pytest.raises(DataError):
        datasheet.table_rows(datasheet.read_config(datasheet.ROOT / "signoff" / "dunring.toml"), [run])
