"""Figure table of the datasheet, and the measurements that its plots share."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ringmeas  # noqa: E402

VALUES = Path("spec") / "values.csv"
TABLE = Path("spec") / "table.md"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "ss", "ff"]
MID_CODE = 64
CODES = 128
HARMONICS = 10

# Benches that run the whole circuit. Their ring sections are the drawn section's
# extracted netlist and every other block is its schematic, although signoff calls
# the whole run schematic.
RING_BENCHES = {"ring", "ring_ceiling", "ring_floor", "preset"}
MODEL_RING_FIGURES = {"f_code_khz", "thd_trimmed_pct"}

NETLIST_WORDS = {
    "model": "the real-number model",
    "model and ring": "the model against the transistor ring",
    "ring": "the whole circuit, ring sections extracted, other blocks schematic",
    "ring at model code": "the ring as above, at the code that the model's trim search found",
    "extracted": "the drawn section's extracted netlist (capacitance only)",
    "schematic": "the blocks' schematics with estimated wire loads",
    "layout": "the drawn layout",
    "RTL": "the trim logic's RTL in Icarus",
    "gates": "the trim logic after the OpenROAD flow",
}


class DataError(Exception):
    pass


# RUN FOLDERS

class Run:
    """One signoff output folder and the words that name it in the datasheet."""

    def __init__(self, folder, label):
        self.folder = Path(folder)
        self.label = label
        if not self.folder.is_dir():
            raise DataError(f"no run folder at {self.folder}")
        self.values = read_values(self.folder / VALUES)
        self._statuses = None

    def sections_extracted(self):
        netlists = self.folder / "netlists"
        return (netlists / "vdba.spice").is_file() and not (netlists / "vdba.schematic.spice").is_file()

    def statuses(self, specs):
        if self._statuses is None:
            self._statuses = read_statuses(self.folder / TABLE, specs)
        return self._statuses


# VALUES

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no values at {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise DataError(f"{path}: header {rows[0] if rows else 'missing'}, expected {VALUE_COLUMNS}")
    if len(rows) < 2:
        raise DataError(f"{path}: no values")

    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DataError(f"{path} line {number}: {len(fields)} fields")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not name:
            raise DataError(f"{path} line {number}: no row name or a value that is not finite")
        entry = {"row": name, "value": value, "unit": unit, "netlist": netlist, "where": where}
        entry.update(parse_where(where))
        values.append(entry)
    return values


def parse_where(where):
    """Corner, sample number and swept parameters of a values.csv 'where' field."""
    tokens = where.split()
    result = {"corner": None, "sample": None, "at": {}}
    if not tokens or tokens[0] not in CORNERS:
        return result
    result["corner"] = tokens[0]
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample" and rest and rest[0].isdigit():
            result["sample"] = int(rest.pop(0))
        elif "=" in token:
            key, value = token.split("=", 1)
            result["at"][key] = value
        else:
            raise DataError(f"where {where!r}: cannot read {token!r}")
    return result


# CONFIGURATION

def read_config(path):
    """Every [[spec]] of a configuration, its includes first, in the order signoff prints them."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no configuration at {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = []
    if "include" in config:
        specs += read_config(ROOT / config["include"])
    for spec in config.get("spec", []):
        specs.append(dict(spec, source=path.name))
    return specs


def limit_text(spec):
    unit = spec.get("unit", "")
    unit = unit if unit in ("", "%") else f" {unit}"
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif high is not None:
        text = f"at most {number(high)}{unit}"
    elif low is not None:
        text = f"at least {number(low)}{unit}"
    else:
        text = "reported"
    if spec.get("corners") and set(spec["corners"]) != set(CORNERS):
        text += f", {', '.join(spec['corners'])} only"
    return text


# STATUS, as signoff printed it

def base_about(text):
    return re.sub(r"\s*\([^()]*\)\s*$", "", text.strip())


def read_statuses(path, specs):
    """Status of each row from signoff's table.md, matched on the row's words.

    signoff rewrites the closing parenthesis of a row's words, and two rows can share
    their words, so rows are matched on the words before it and in order.
    """
    if not Path(path).is_file():
        raise DataError(f"no signoff table at {path}")
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DataError(f"{path}: not a signoff table")
    queues = {}
    for spec in specs:
        queues.setdefault(base_about(spec.get("about", spec["name"])), []).append(spec["name"])
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise DataError(f"{path}: row with {len(cells)} cells")
        queue = queues.get(base_about(cells[0]))
        if not queue:
            raise DataError(f"{path}: row {cells[0]!r} is not in the configuration")
        statuses[queue.pop(0)] = cells[7]
    return statuses


def short_status(text):
    if not text:
        return "not run"
    stretch = " (stretch)" if "(stretch)" in text else ""
    word = re.split(r" on the | \(", text)[0]
    return word + stretch


# WORST VALUE

def worst(values, low=None, high=None):
    """The value nearest to failing, or furthest outside the limits."""
    if len(values) == 0:
        raise DataError("no values to judge")
    if low is None and high is None:
        raise DataError("a row without limits has no worst value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def corner_figure(spec, entries):
    """Datasheet text for one row at one corner: the worst value, or the range of a reported row."""
    if not entries:
        return ""
    values = [entry["value"] for entry in entries]
    if spec.get("min") is None and spec.get("max") is None:
        low, high = min(values), max(values)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return number(worst(values, spec.get("min"), spec.get("max")))


def number(value):
    """Four significant figures, whole numbers from 1000 up, two figures below 0.001."""
    if value == int(value) and abs(value) < 1000:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


# NETLIST OF A ROW

def netlist_of(spec, entries, sections_extracted):
    bench, figure = spec["figure"].split(".", 1)
    if figure == "area_um2":
        return "layout"
    if bench == "search":
        return "model"
    if bench == "model":
        if figure in MODEL_RING_FIGURES:
            return "ring at model code" if sections_extracted else "schematic"
        return "model and ring" if figure == "f_error_pct" else "model"
    if bench == "loop":
        if figure == "pm_model_deg":
            return "model"
        if figure in ("pm_error_deg", "loop_gain_ratio"):
            return "model and ring"
        return "ring" if sections_extracted else "schematic"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "gates"
    if bench in RING_BENCHES:
        return "ring" if sections_extracted else "schematic"
    kinds = {entry["netlist"] for entry in entries}
    if kinds & {"configured", "layout"}:
        return "extracted"
    if kinds == {"schematic"}:
        return "schematic"
    return ", ".join(sorted(kinds))


# TABLE

def table_rows(specs, runs):
    """One line per row of the configuration, from the first run that holds its values."""
    lines = []
    for spec in specs:
        source = next((run for run in runs if any(v["row"] == spec["name"] for v in run.values)), None)
        entries = [v for v in source.values if v["row"] == spec["name"]] if source else []
        if source:
            status = source.statuses(specs).get(spec["name"], "")
        else:
            status = next((run.statuses(specs)[spec["name"]] for run in runs
                           if spec["name"] in run.statuses(specs)), "")
        line = {
            "name": spec["name"],
            "limit": limit_text(spec),
            "netlist": netlist_of(spec, entries, source.sections_extracted() if source else True),
            "status": short_status(status),
            "run": runs.index(source) + 1 if source else None,
        }
        corners = {entry["corner"] for entry in entries}
        if entries and corners == {None}:
            line["tt"] = corner_figure(spec, entries)
            line["ss"] = line["ff"] = ""
        else:
            for corner in CORNERS:
                line[corner] = corner_figure(spec, [e for e in entries if e["corner"] == corner])
        lines.append(line)
    return lines


def rst_table(lines, runs, limit_heading="Specification's limit"):
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 22 18 12 12 12 18 12", ""]
    header = ["Row", limit_heading, "tt", "ss", "ff", "Netlist", "Status"]
    rows = [header]
    for line in lines:
        status = line["status"]
        if line["run"] is not None and len(runs) > 1:
            status += f" [{line['run']}]"
        rows.append([f"``{line['name']}``", line["limit"], line["tt"], line["ss"], line["ff"],
                     line["netlist"], status])
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return out


def write_table(path, config, runs, vdba_config=None, vdba_run=None, plot_runs=None):
    specs = read_config(config)
    known = {spec["name"] for spec in specs}
    for run in runs:
        unknown = sorted({v["row"] for v in run.values} - known)
        if unknown:
            raise DataError(f"{run.folder}: rows {unknown} are not in {config}")
    lines = table_rows(specs, runs)
    limits_file = specs[0]["source"]

    text = [".. Generated by doc/plots.py from the signoff runs listed at the end. Do not edit.", ""]
    text += substitutions(runs, vdba_run, plot_runs or {})
    text += ["Rows of the specification:", ""]
    text += rst_table([line for line, spec in zip(lines, specs) if spec["source"] == limits_file], runs)
    text += ["", "Rows of the project's own, from its design review:", ""]
    text += rst_table([line for line, spec in zip(lines, specs) if spec["source"] != limits_file], runs,
                      "Limit")

    if vdba_run:
        vdba_specs = read_config(vdba_config)
        text += ["", "Rows of the drawn section alone, from the vdba configuration:", ""]
        text += rst_table(table_rows(vdba_specs, [vdba_run]), [vdba_run])

    text += ["", "Each figure is the worst value at its corner over every output, code, frequency",
             "and fixed-seed sample that the row runs. A row with no limit shows its range.",
             "The figures come from these runs:", ""]
    text += [f"{index}. {run.label}" for index, run in enumerate(runs, start=1)]
    if vdba_run:
        text += [f"{len(runs) + 1}. {vdba_run.label} (the drawn section's rows)"]
    text += ["", "The netlist column names what was simulated:", ""]
    text += [f"- {word}: {meaning}" for word, meaning in NETLIST_WORDS.items()]
    Path(path).write_text("\n".join(text) + "\n")


def substitutions(runs, vdba_run, plot_runs):
    names = {"run_table": "; ".join(run.label for run in runs)}
    if vdba_run:
        names["run_vdba"] = vdba_run.label
    names.update(plot_runs)
    return [f".. |{key}| replace:: {value}" for key, value in sorted(names.items())] + [""]


# SPECTRUM

def settled_cycles(time, signal, window=ringmeas.WINDOW_S):
    """Start, whole cycle count and frequency of the settled window at the end of a record."""
    mask = time >= time[-1] - window
    _, crossings = ringmeas.frequency(time[mask], signal[mask])
    cycles = len(crossings) - 1
    if cycles < ringmeas.MIN_CYCLES:
        raise DataError(f"only {max(cycles, 0)} whole cycles in the settled window")
    start = crossings[0]
    return start, cycles, cycles / (crossings[-1] - start)


def harmonic_levels_dbc(time, signal, count=HARMONICS, window=ringmeas.WINDOW_S):
    """Fundamental frequency and the levels of harmonics 2..count in dBc."""
    start, cycles, freq = settled_cycles(time, signal, window)
    amplitudes = np.abs(ringmeas.harmonics(time, signal, start, cycles, freq, count))
    with np.errstate(divide="ignore"):
        return freq, 20 * np.log10(amplitudes[1:] / amplitudes[0])


def spectrum_dbc(time, signal, window=ringmeas.WINDOW_S):
    """DFT over whole settled cycles: frequencies and levels against the fundamental.

    A Blackman-Harris window hides the leakage of a cycle count that is not quite whole.
    It scales every harmonic alike, so the levels in dBc stand.
    """
    start, cycles, freq = settled_cycles(time, signal, window)
    grid = ringmeas.cycle_grid(start, cycles, freq)
    samples = np.interp(grid, time, signal)
    n = np.arange(len(samples)) / len(samples)
    taper = (0.35875 - 0.48829 * np.cos(2 * np.pi * n) + 0.14128 * np.cos(4 * np.pi * n)
             - 0.01168 * np.cos(6 * np.pi * n))
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * taper))
    bins = np.arange(len(spectrum)) * freq / cycles
    return bins, 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[cycles])


# NOISE RECORD

def read_noise(path):
    """Frequency, output and input-referred noise density from the noise bench's wrdata file."""
    if not Path(path).is_file() or not Path(path).read_text().strip():
        raise DataError(f"no noise record at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise DataError(f"{path}: expected columns frequency, output and input noise")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: frequency does not increase")
    return data


# MODEL CURVE, as in model/dunring_model.sv

PARAMETER_COUNTS = {"bias_base_na": 1, "bias_bit_na": 7, "dac_sum_na": 9, "dac_out_na": 9,
                    "curve_bias_na": 8, "curve_f_khz": 8}


def read_model_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"no model parameters at {path}")
    parameters = {}
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            parameters[fields[0]] = [float(field) for field in fields[1:]]
        except ValueError:
            raise DataError(f"{path} line {number_}: not a number") from None
    for key, count in PARAMETER_COUNTS.items():
        if len(parameters.get(key, [])) != count:
            raise DataError(f"{path}: {key} needs {count} values")
    return parameters


def bias_at(parameters, code):
    total = parameters["bias_base_na"][0]
    total += sum(parameters["bias_bit_na"][bit] for bit in range(7) if code >> bit & 1)
    sums, outs = parameters["dac_sum_na"], parameters["dac_out_na"]
    i = 0
    while i < len(sums) - 2 and total > sums[i + 1]:
        i += 1
    share = (total - sums[i]) / (sums[i + 1] - sums[i])
    return outs[i] + share * (outs[i + 1] - outs[i])


def frequency_at_bias(parameters, bias):
    biases, freqs = parameters["curve_bias_na"], parameters["curve_f_khz"]
    i = 0
    while i < len(biases) - 2 and bias > biases[i + 1]:
        i += 1
    slope = math.log(freqs[i + 1] / freqs[i]) / math.log(biases[i + 1] / biases[i])
    return freqs[i] * math.exp(slope * math.log(bias / biases[i]))


def model_curve(folder):
    """Model frequency per code: the folder's model_curve.csv if it has one, else its parameters."""
    folder = Path(folder)
    table = folder / "model_curve.csv"
    if table.is_file():
        with open(table, newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or [cell.strip() for cell in rows[0]] != ["code", "f_khz"]:
            raise DataError(f"{table}: header must be code,f_khz")
        try:
            pairs = sorted((int(row[0]), float(row[1])) for row in rows[1:] if row)
        except (ValueError, IndexError):
            raise DataError(f"{table}: a line is not code,f_khz") from None
        return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])
    parameters = read_model_parameters(folder / "model_params.txt")
    codes = np.arange(CODES)
    return codes, np.array([frequency_at_bias(parameters, bias_at(parameters, code)) for code in codes])


# RING RECORDS

CODE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_code_(?P<code>\d+)(\.0+)?$")


def ring_points(folders, corner):
    """(code, frequency in kHz, record path) of every ring record of a corner in the folders."""
    points = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        candidates = []
        plain = spec / "ring" / corner / ringmeas.RECORD
        if plain.is_file():
            candidates.append((deck_code(plain.parent), plain))
        for path in sorted((spec / "ring").glob(f"{corner}_code_*/{ringmeas.RECORD}")):
            match = CODE_FOLDER.match(path.parent.name)
            if match and match["corner"] == corner:
                candidates.append((int(match["code"]), path))
        for path in sorted((spec / "model" / corner).glob(f"ring_*/{ringmeas.RECORD}")):
            candidates.append((int(path.parent.name.split("_")[1]), path))
        for code, path in candidates:
            if code in points:
                continue
            figures = ringmeas.analyse(ringmeas.read_record(path))
            if figures.get("oscillating"):
                points[code] = (figures["f_mid_khz"], path)
    return sorted((code, f, path) for code, (f, path) in points.items())


def deck_code(folder):
    """The code that a ring run used, 64 without a deck.

    signoff puts a swept code ahead of the deck's own line, so the first one counts.
    """
    for name in ("run.sp", "ring.sp"):
        deck = Path(folder) / name
        if deck.is_file():
            codes = re.findall(r"^\.param code=(\d+)", deck.read_text(), re.M)
            if codes:
                return int(codes[0])
    return MID_CODE
