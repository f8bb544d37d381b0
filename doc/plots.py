#!/usr/bin/env python3
"""Datasheet plots and figure table from signoff output folders."""

import argparse
import io
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
from datasheet import CORNERS, DataError, Run, ringmeas  # noqa: E402

SIZE_IN = (7.0, 4.5)
DPI = 100
PALETTE = 64                                      # colours kept, to hold each PNG under 100 kB
MAX_BYTES = 100_000
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
TARGET_KHZ = 100.0
TRIM_PCT = 2.0


def new_figure():
    return plt.subplots(figsize=SIZE_IN, dpi=DPI)


def save(figure, path, label):
    lines = []
    for part in label.split("; "):
        lines += textwrap.wrap(part, 150, initial_indent="run: ", subsequent_indent="    ")
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.026 * len(lines), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=PALETTE, dither=Image.Dither.NONE).save(path, optimize=True)
    if Path(path).stat().st_size > MAX_BYTES:
        raise DataError(f"{path} is larger than {MAX_BYTES} bytes")


def find(folders, relative):
    """First folder, with its label, that holds the path."""
    for folder, label in folders:
        if (Path(folder) / relative).exists():
            return Path(folder) / relative, label
    raise DataError(f"no folder holds {relative}")


# WAVEFORMS

def plot_outputs(folders, doc):
    path, label = find(folders, Path("spec") / "ring" / "tt" / ringmeas.RECORD)
    record = ringmeas.read_record(path)
    time, outputs = record["time"], record["outputs"]
    start, cycles, freq = datasheet.settled_cycles(time, outputs[0])
    first = start + (cycles - 2) / freq
    mask = (time >= first) & (time <= first + 2 / freq)

    figure, axes = new_figure()
    for k, signal in enumerate(outputs):
        axes.plot(1e6 * (time[mask] - first), 1e3 * signal[mask], label=f"out{k + 1}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(f"Outputs at tt, last two cycles, {freq / 1e3:.2f} kHz")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(figure, doc / "datasheet_outputs.png", label)
    return label


# SPECTRUM

def plot_spectrum(folders, doc):
    path, label = find(folders, Path("spec") / "ring" / "tt" / ringmeas.RECORD)
    record = ringmeas.read_record(path)
    time, signal = record["time"], record["outputs"][0]
    bins, levels = datasheet.spectrum_dbc(time, signal)
    freq, harmonics = datasheet.harmonic_levels_dbc(time, signal)

    figure, axes = new_figure()
    shown = bins <= (datasheet.HARMONICS + 0.5) * freq
    axes.plot(bins[shown] / 1e3, levels[shown], color="0.5", linewidth=0.8)
    orders = np.arange(2, datasheet.HARMONICS + 1)
    axes.plot(orders * freq / 1e3, harmonics, "o", color="tab:red", markersize=4)
    for order, level in zip(orders[:4], harmonics[:4]):
        axes.annotate(f"H{order} {level:.1f}", (order * freq / 1e3, level), textcoords="offset points",
                      xytext=(4, 4), fontsize=8)
    axes.set_ylim(max(-140.0, np.min(levels[shown]) - 5), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"out1 at tt, DFT over whole settled cycles, fundamental {freq / 1e3:.2f} kHz")
    axes.grid(True, alpha=0.3)
    save(figure, doc / "datasheet_spectrum.png", label)
    return label


# FREQUENCY AGAINST CODE

def plot_code(folders, doc):
    figure, axes = new_figure()
    labels = []
    for corner in CORNERS:
        try:
            model, label = find(folders, Path("spec") / "model" / corner)
        except DataError:
            continue
        codes, freqs = datasheet.model_curve(model)
        axes.plot(codes, freqs, color=COLOURS[corner], label=f"model, {corner}")
        labels.append(label)

        points = datasheet.ring_points([folder for folder, _ in folders], corner)
        if points:
            axes.plot([p[0] for p in points], [p[1] for p in points], "o", color=COLOURS[corner],
                      markerfacecolor="none", label=f"ring, {corner}")
            labels += [label_of(folders, p[2]) for p in points]

        log = model / "trim_run.log"
        if log.is_file():
            code, freq = trim_result(log)
            axes.plot([code], [freq], "x", color=COLOURS[corner], markersize=8,
                      label=f"model's trim, {corner}")
    if not labels:
        raise DataError("no model folder at tt, ss or ff")

    axes.axhspan(TARGET_KHZ * (1 - TRIM_PCT / 100), TARGET_KHZ * (1 + TRIM_PCT / 100), color="0.85")
    axes.set_xlim(0, datasheet.CODES - 1)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_title("Frequency against code, model curve and transistor ring")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=7, ncol=3)
    label = "; ".join(dict.fromkeys(labels))
    save(figure, doc / "datasheet_code.png", label)
    return label


def label_of(folders, path):
    for folder, label in folders:
        if Path(folder) in Path(path).parents:
            return label
    raise DataError(f"{path} is in no folder given")


def trim_result(log):
    match = re.search(r"^MODEL code (\d+) f_khz (\S+)", Path(log).read_text(), re.M)
    if not match:
        raise DataError(f"{log}: no MODEL code line")
    return int(match[1]), float(match[2])


# AMPLITUDE AND THD AT EACH CORNER

def plot_corners(runs, doc):
    rows = {"amplitude": None, "amplitude_mismatch": None, "thd": None, "thd_mismatch": None}
    for name in rows:
        source = next((run for run in runs if any(v["row"] == name for v in run.values)), None)
        if source is None:
            raise DataError(f"no run holds the row {name}")
        rows[name] = (source, [v for v in source.values if v["row"] == name])

    count = len({v["sample"] for v in rows["amplitude_mismatch"][1]})
    figure, (amp_axes, thd_axes) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    for axes, nominal, samples, unit in ((amp_axes, "amplitude", "amplitude_mismatch", "mV"),
                                         (thd_axes, "thd", "thd_mismatch", "%")):
        for position, corner in enumerate(CORNERS):
            spread = [v["value"] for v in rows[samples][1] if v["corner"] == corner]
            offsets = np.linspace(-0.15, 0.15, len(spread)) if spread else []
            axes.plot(position + 0.1 + np.asarray(offsets) * 0.5, spread, ".", color="0.5",
                      label=f"{count} samples" if position == 0 else None)
            centre = [v["value"] for v in rows[nominal][1] if v["corner"] == corner]
            axes.plot([position - 0.15] * len(centre), centre, "o", color=COLOURS[corner],
                      label="nominal" if position == 0 else None)
        axes.set_xticks(range(len(CORNERS)), CORNERS)
        axes.set_xlim(-0.6, len(CORNERS) - 0.4)
        axes.grid(True, alpha=0.3)
        axes.set_ylabel(f"{nominal.upper() if nominal == 'thd' else nominal} ({unit})")
    for level in (80, 120):
        amp_axes.axhline(level, color="k", linestyle="--", linewidth=0.8)
    thd_axes.axhline(2, color="k", linestyle="--", linewidth=0.8)
    thd_axes.axhline(1, color="k", linestyle=":", linewidth=0.8)
    amp_axes.set_title("Amplitude, every output", fontsize=10)
    thd_axes.set_title("THD, every output", fontsize=10)
    amp_axes.legend(loc="lower left", fontsize=8)
    label = "; ".join(dict.fromkeys(run.label for run, _ in rows.values()))
    save(figure, doc / "datasheet_corners.png", label)
    return label


# NOISE

def plot_noise(folders, doc):
    path, label = find(folders, Path("spec") / "noise" / "tt" / "noise.dat")
    data = datasheet.read_noise(path)
    figure, axes = new_figure()
    axes.loglog(data[:, 0] / 1e3, data[:, 1], label="output, w+ - w-")
    axes.loglog(data[:, 0] / 1e3, data[:, 2], label="referred to the input")
    axes.axvline(TARGET_KHZ, color="0.6", linestyle=":")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("noise density (nV/sqrt(Hz))")
    axes.set_title("One section in place, .noise at tt, VCTL at its floor")
    axes.grid(True, which="both", alpha=0.3)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.tick_params(axis="y", which="minor", labelsize=7)
    axes.legend(fontsize=8)
    save(figure, doc / "datasheet_noise.png", label)
    return label


# MAIN

def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "LABEL"), required=True,
                        help="signoff output folder with spec/values.csv, and the command and commit that made it")
    parser.add_argument("--data", nargs=2, action="append", default=[], metavar=("FOLDER", "LABEL"),
                        help="folder read for plots only: model or ring runs, the noise record")
    parser.add_argument("--vdba", nargs=2, metavar=("FOLDER", "LABEL"), help="signoff run of signoff/vdba.toml")
    parser.add_argument("--config", default=str(datasheet.ROOT / "signoff" / "dunring.toml"))
    parser.add_argument("--vdba-config", default=str(datasheet.ROOT / "signoff" / "vdba.toml"))
    parser.add_argument("--doc", default=str(datasheet.ROOT / "doc"))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    doc = Path(options.doc)
    try:
        runs = [Run(folder, label) for folder, label in options.run]
        vdba = Run(*options.vdba) if options.vdba else None
        folders = [(run.folder, run.label) for run in runs] + [(Path(f), l) for f, l in options.data]
        for folder, _ in folders:
            if not folder.is_dir():
                raise DataError(f"no run folder at {folder}")
        plots = {
            "run_outputs": plot_outputs(folders, doc),
            "run_spectrum": plot_spectrum(folders, doc),
            "run_code": plot_code(folders, doc),
            "run_corners": plot_corners(runs, doc),
            "run_noise": plot_noise(folders, doc),
        }
        datasheet.write_table(doc / "datasheet_figures.rst", options.config, runs, options.vdba_config,
                              vdba, plots)
    except (DataError, ringmeas.RecordError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
