"""Datasheet of ocarail from one sign-off run."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import runpy
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from ocarail import trim as procedure

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
MIN_CURVE_POINTS = 10

# curve files that the benches write into their run folders, with the columns of wrdata
CURVES = {
    "loop": ("curve_loop.txt", ["frequency", "loopmag", "loopphase"]),
    "settle": ("curve_settle.txt", ["time", "v(inp)", "v(out)"]),
    "offset_cm": ("curve_offset_cm.txt", ["v-sweep", "v(inp)", "offset"]),
    "noise": ("curve_noise.txt", ["frequency", "inoise_spectrum"]),
}
TRIM_CODES = Path("spec/model") / TYPICAL / "trim_codes.csv"

# wake bench: one curve for each trim code and input side
WAKE_COLUMNS = ["time", "v(enable)", "v(out)"]
WAKE_CASES = [(code, side) for code in (0, procedure.TOP_CODE) for side in (0, 1)]
WAKE_SIDES = {0: "inp at 0.3 V", 1: "inp at VDD - 0.3 V"}

# rows of the power-down section, in the order of its table
POWER_DOWN_ROWS = ["pd_current", "pd_dvdd_absent", "wake", "pd_entry", "pd_entry_devices", "pd_leakage",
                   "pd_leakage_corners", "pd_pin_driven"]
SHORT_PEAK = "peak_ma"
TOP_CELL = ROOT / "circuits/ocarail.spice"

NEEDED_ROWS = ["ugb", "pm", "settle", "noise", "trim_range", "offset_trimmed", "startup", "short_circuit",
               *POWER_DOWN_ROWS]

ROW_CONDITIONS = {
    "startup": "on a 2 us ramp of the supplies and the input (the ramp's tail, not the buffer's own start-up time, "
               "which is longer on a fast supply ramp)",
}
STATUS_WORDS = {"met": "met", "missed": "missed", "measured": "reported", "not measured": "not measured"}


class DatasheetError(Exception):
    pass


# configuration

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None
    corners: list | None = None
    at: dict = field(default_factory=dict)
    configuration: str = "ocarail"

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def is_model(self):
        return self.figure.startswith("model.")


@dataclass
class Config:
    name: str
    corners: list
    rows: dict


def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    path = Path(path)
    parts = [load_toml(path)]
    includes = parts[0].get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append(load_toml(Path(root) / include))

    corners, rows = [], {}
    for part in parts[1:] + parts[:1]:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] without a name or a figure")
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
                unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                stretch=bool(spec.get("stretch", False)), samples=spec.get("samples"),
                statistic=spec.get("statistic"), corners=spec.get("corners"), at=spec.get("at", {}),
                configuration=path.stem)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    if TYPICAL not in [corner["name"] for corner in corners]:
        raise DatasheetError(f"{path}: no corner named {TYPICAL}")
    return Config(path.stem, corners, rows)


# values of one run

@dataclass
class Value:
    where: str
    value: float
    netlist: str

    @property
    def corner(self):
        return self.where.replace(",", " ").split()[0]

    @property
    def folder(self):
        """The run folder of this figure under spec/BENCH/, as signoff names it."""
        return self.where.replace("=", "_").replace(" ", "_")


def read_values(path, config):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so there is no run to read")
    corner_names = {corner["name"] for corner in config.corners}
    reader = csv.reader(io.StringIO(path.read_text()))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is {header!r}, not {','.join(VALUES_HEADER)}")

    values = {}
    for fields in reader:
        line = f"{path}:{reader.line_num}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in config.rows:
            raise DatasheetError(f"{line}: row {name!r} is not in {config.name}")
        try:
            number = float(text)
        except ValueError:
            raise DatasheetError(f"{line}: the value {text!r} is not a number") from None
        if not math.isfinite(number):
            raise DatasheetError(f"{line}: the value is {text!r}")
        if unit != config.rows[name].unit:
            raise DatasheetError(f"{line}: unit {unit!r}, but row {name} is in {config.rows[name].unit!r}")
        if not where.strip() or where.replace(",", " ").split()[0] not in corner_names:
            raise DatasheetError(f"{line}: {where!r} names no corner of {config.name}")
        if not netlist.strip():
            raise DatasheetError(f"{line}: no netlist given")
        values.setdefault(name, []).append(Value(where, number, netlist.strip()))
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def read_statuses(path, config):
    """Each row's status as signoff's own table gives it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0][0] != "Row" or cells[0][-1] != "Status":
        raise DatasheetError(f"{path}: no table with Row and Status columns")
    by_about = {row[0]: row[-1] for row in cells[2:] if len(row) == len(cells[0])}

    statuses = {}
    for row in config.rows.values():
        if row.about not in by_about:
            raise DatasheetError(f"{path}: row {row.name} ({row.about}) is not in the table")
        text = by_about[row.about]
        stretch = text.endswith("(stretch)")
        words = text.removesuffix("(stretch)").strip().split(" on the ")[0]
        if words not in STATUS_WORDS:
            raise DatasheetError(f"{path}: row {row.name} has status {text!r}")
        limited = row.minimum is not None or row.maximum is not None
        statuses[row.name] = STATUS_WORDS[words] + (", stretch" if stretch and limited else "")
    return statuses


def netlist_source(run):
    """Name the netlists that a run simulated, from the files in its netlists folder."""
    folder = Path(run) / "netlists"
    names = {path.name for path in folder.glob("*.spice")} if folder.is_dir() else set()
    core = [name for name in ("ocarail_core.spice", "ocarail_core.schematic.spice") if name in names]
    if len(core) != 1:
        raise DatasheetError(f"{folder}: holds {len(core)} netlists of ocarail_core, so the netlist of the run is unknown")
    core_extracted = core[0] == "ocarail_core.spice"

    # a run of the core's own configuration lists no trim DAC, which its loop bench takes from the schematic
    trim_extracted = "ocarail_trim.spice" in names
    if core_extracted and trim_extracted:
        return "extracted"
    if core_extracted:
        return "extracted core, schematic trim DAC"
    if trim_extracted:
        return "schematic core, extracted trim DAC"
    return "schematic"


def run_commit(run, root=ROOT, depth=200):
    """The commits whose files match every tracked input hash in the run's report, or None.

    The run may have been made at any commit of the newest unbroken stretch of matching commits,
    so the stretch is given as "oldest to newest", or as one commit when it holds one.
    """
    report = Path(run) / "report.json"
    if not report.is_file():
        return None
    try:
        inputs = json.loads(report.read_text())["inputs"]
        digests = {os.path.normpath(path): digest for path, digest in inputs.items()}
    except (ValueError, KeyError, TypeError, AttributeError):
        return None

    def git(*arguments, text=None):
        return subprocess.run(["git", "-C", str(root), *arguments], input=text, capture_output=True, check=True).stdout

    try:
        tracked = git("ls-files", "-z", "--", *digests).decode().split("\0")
        tracked = sorted(path for path in tracked if path)
        commits = git("rev-list", f"--max-count={depth}", "HEAD").decode().split()
    except (OSError, subprocess.CalledProcessError):
        return None
    if not tracked:
        return None

    def matches(commit):
        output = git("cat-file", "--batch", text="".join(f"{commit}:{path}\n" for path in tracked).encode())
        offset = 0
        for path in tracked:
            end = output.index(b"\n", offset)
            header = output[offset:end].split()
            if header[-1] == b"missing":
                return False
            size = int(header[2])
            if hashlib.sha256(output[end + 1:end + 1 + size]).hexdigest() != digests[path]:
                return False
            offset = end + 2 + size
        return True

    stretch = []
    try:
        for commit in commits:
            if matches(commit):
                stretch.append(commit[:7])
            elif stretch:
                break
    except (OSError, subprocess.CalledProcessError):
        return None
    if not stretch:
        return None
    return stretch[0] if len(stretch) == 1 else f"{stretch[-1]} to {stretch[0]}"


# summaries of the rows

@dataclass
class Summary:
    row: Row
    status: str
    source: str
    least: Value | None = None
    typical: float | None = None
    greatest: Value | None = None
    values: list = field(default_factory=list)


def worst(row, values):
    if row.minimum is not None and row.maximum is not None:
        raise DatasheetError(f"row {row.name} has both a min and a max, which the datasheet does not summarize")
    if row.minimum is not None:
        return min(values, key=lambda value: value.value)
    return max(values, key=lambda value: value.value)


def summarize(row, values, status, run_source):
    """Min, typical and max of a row.

    A corner row is first reduced to its own figure at each corner (the worst of its values there),
    and min and max are taken over the corners. A mismatch row's min and max are over every sample
    and temperature, and its typical is the median.
    """
    if not values:
        if not status.startswith("not measured"):
            raise DatasheetError(f"row {row.name} is {status} in signoff's table, but the run holds no figure of it")
        return Summary(row, status, "model" if row.is_model else run_source)
    if status.startswith("not measured"):
        raise DatasheetError(f"row {row.name} is not measured in signoff's table, but the run holds figures of it")

    sources = {("model" if row.is_model or value.netlist == "model" else run_source) for value in values}
    summary = Summary(row, status, " and ".join(sorted(sources)), values=list(values))

    if row.samples:
        summary.least = min(values, key=lambda value: value.value)
        summary.greatest = max(values, key=lambda value: value.value)
        summary.typical = statistics.median(value.value for value in values)
        if len(values) == 1:
            summary.least = summary.greatest = None
        return summary

    by_corner = {}
    for value in values:
        by_corner.setdefault(value.corner, []).append(value)
    figures = {corner: worst(row, group) for corner, group in by_corner.items()}
    if TYPICAL not in figures:
        raise DatasheetError(f"row {row.name} has no figure at {TYPICAL}")
    summary.typical = figures[TYPICAL].value
    if len(figures) > 1:
        summary.least = min(figures.values(), key=lambda value: value.value)
        summary.greatest = max(figures.values(), key=lambda value: value.value)
    return summary


def summarize_run(run, config):
    run = Path(run)
    values = read_values(run / "spec/values.csv", config)
    statuses = read_statuses(run / "spec/table.md", config)
    source = netlist_source(run)
    return [summarize(row, values.get(row.name, []), statuses[row.name], source) for row in config.rows.values()]


# curves

def read_curve(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise DatasheetError(f"{path}: the columns are {lines[0].split() if lines else []}, not {names}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < MIN_CURVE_POINTS:
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                             f"not at least {MIN_CURVE_POINTS} of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: holds a value that is not finite")
    return data


def bench_curve(folder, bench, run_folder):
    name, names = CURVES[bench]
    return read_curve(Path(folder) / "spec" / bench / run_folder / name, names)


def read_trim_codes(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the model bench has not run. The offset against trim code "
                             f"can be left out with --no-trim-curve")
    reader = csv.reader(io.StringIO(path.read_text()))
    if next(reader, None) != ["code", "offset_mv"]:
        raise DatasheetError(f"{path}: the header is not code,offset_mv")
    codes = {}
    for fields in reader:
        line = f"{path}:{reader.line_num}"
        try:
            code, offset = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise DatasheetError(f"{line}: {fields!r} is not a code and an offset") from None
        if len(fields) != 2 or not 0 <= code <= procedure.TOP_CODE or code in codes or not math.isfinite(offset):
            raise DatasheetError(f"{line}: {fields!r} is not a new code from 0 to {procedure.TOP_CODE} with a finite offset")
        codes[code] = offset
    if len(codes) < 2:
        raise DatasheetError(f"{path}: {len(codes)} codes, too few for a curve")
    return sorted(codes.items())


def trim_reach(log):
    """Reach up (63 against 32) and down (32 against 0) in mV, in the order that trim_range prints them."""
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    reaches = []
    for line in log.read_text().splitlines():
        if line.startswith("reach_mv = "):
            try:
                reaches.append(float(line.split("=", 1)[1]))
            except ValueError:
                raise DatasheetError(f"{log}: {line!r} is not a number") from None
    if len(reaches) != 2 or not all(math.isfinite(reach) for reach in reaches):
        raise DatasheetError(f"{log}: {len(reaches)} reach_mv lines, not 2")
    return reaches


def step_edges(time, signal):
    """Times at which a step rises through its middle level and then falls back through it."""
    middle = (signal.min() + signal.max()) / 2
    above = signal > middle
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise DatasheetError("the settle input has no rising edge")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise DatasheetError("the settle input does not fall after its rising edge")
    return time[rises[0] + 1], time[falls[0] + 1]


def enable_edge(data, path):
    """Time at which v(enable) first rises through its middle level."""
    time, enable = data[:, 0], data[:, 1]
    above = enable > (enable.min() + enable.max()) / 2
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise DatasheetError(f"{path}: v(enable) has no rising edge")
    return time[rises[0] + 1]


def slowest_wake(summary):
    """The wake row's figure at the corner where the wake-up takes longest."""
    if summary.typical is None:
        raise DatasheetError(f"row {summary.row.name} has no figure, so no corner can be chosen for the wake-up curve")
    return summary.greatest or Value(TYPICAL, summary.typical, summary.source)


def wake_curves(folder, run_folder):
    """The wake bench's curves of one run folder, each with the time of its enable edge."""
    curves = {}
    for code, side in WAKE_CASES:
        path = Path(folder) / "spec/wake" / run_folder / f"curve_wake_{code}_{side}.txt"
        data = read_curve(path, WAKE_COLUMNS)
        curves[code, side] = (data, enable_edge(data, path))
    return curves


def short_peaks(run, values):
    """The short bench's peak current at wake-up into a short, from the log of each of its runs.

    The peak is printed by the bench but belongs to no row, so values.csv does not hold it.
    """
    peaks = []
    for value in {value.folder: value for value in values}.values():
        log = Path(run) / "spec/short" / value.folder / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log} is missing")
        lines = [line for line in log.read_text().splitlines() if line.startswith(f"{SHORT_PEAK} = ")]
        if len(lines) != 1:
            raise DatasheetError(f"{log}: {len(lines)} {SHORT_PEAK} lines, not 1")
        try:
            peak = float(lines[0].split("=", 1)[1])
        except ValueError:
            raise DatasheetError(f"{log}: {lines[0]!r} is not a number") from None
        if not math.isfinite(peak):
            raise DatasheetError(f"{log}: {lines[0]!r} is not a finite number")
        peaks.append(Value(value.where, peak, value.netlist))
    return peaks


# figures

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_loop(curves, path):
    figure = Figure(figsize=(6.4, 5.0))
    gain, phase = figure.subplots(2, 1, sharex=True)
    for corner, data in curves.items():
        gain.semilogx(data[:, 0], data[:, 1], label=corner)
        phase.semilogx(data[:, 0], data[:, 2], label=corner)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(10, 1e9)
    for axes in (gain, phase):
        axes.grid(True, which="major", linewidth=0.5)
    gain.legend()
    save(figure, path)


def plot_settle(data, path):
    time, inp, out = data[:, 0], data[:, 1], data[:, 2]
    rise, fall = step_edges(time, inp)
    figure = Figure(figsize=(7.2, 5.0))
    axes = figure.subplots(2, 2, sharex="col")
    for column, (edge, name) in enumerate(((rise, "rising"), (fall, "falling"))):
        window = (time >= edge - 20e-9) & (time <= edge + 300e-9)
        shown = (time[window] - edge) * 1e9
        final = out[window][-1]
        axes[0, column].plot(shown, inp[window], "--", label="v(inp)")
        axes[0, column].plot(shown, out[window], label="v(out)")
        axes[0, column].set_title(f"{name} edge")
        axes[1, column].plot(shown, (out[window] - final) * 1e3)
        for bound in (-1, 1):
            axes[1, column].axhline(bound, color="grey", linewidth=0.8)
        axes[1, column].set_ylim(-5, 5)
        axes[1, column].set_xlabel("time from the edge (ns)")
        for row in (0, 1):
            axes[row, column].grid(True, linewidth=0.5)
    axes[0, 0].set_ylabel("voltage (V)")
    axes[1, 0].set_ylabel("v(out) error (mV)")
    axes[0, 0].legend()
    save(figure, path)


def plot_offset_cm(curves, path):
    figure = Figure(figsize=(6.4, 3.8))
    axes = figure.subplots()
    for corner, data in curves.items():
        axes.plot(data[:, 1], data[:, 2] * 1e3, label=corner)
    axes.set_xlabel("v(inp) (V)")
    axes.set_ylabel("v(out) - v(inp) (mV)")
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(figure, path)


def plot_trim(codes, reach, path):
    figure = Figure(figsize=(6.4, 3.8))
    axes = figure.subplots()
    code, offset = zip(*codes)
    axes.plot(code, offset, "o-", markersize=3, label="model bench, transistors")
    if reach is not None:
        axes.plot(*zip(*reach), "s", markerfacecolor="none", markersize=8, label="trim_range bench")
    axes.set_xlabel("trim code")
    axes.set_ylabel("v(out) - v(inp) (mV)")
    axes.set_xlim(-1, procedure.TOP_CODE + 1)
    axes.grid(True, linewidth=0.5)
    axes.legend()
    save(figure, path)


def plot_noise(curves, limit, path):
    figure = Figure(figsize=(6.4, 3.8))
    axes = figure.subplots()
    for corner, data in curves.items():
        axes.loglog(data[:, 0], data[:, 1] * 1e9, label=corner)
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label="stretch limit")
    axes.axvline(1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, path)


def plot_wake(curves, wake_us, path):
    figure = Figure(figsize=(6.4, 5.0))
    voltage, error = figure.subplots(2, 1, sharex=True)
    for index, ((code, side), (data, edge)) in enumerate(curves.items()):
        shown = (data[:, 0] - edge) * 1e6
        if index == 0:
            voltage.plot(shown, data[:, 1], "--", color="grey", label="v(enable)")
        out = data[:, 2]
        label = f"code {code}, {WAKE_SIDES[side]}"
        voltage.plot(shown, out, label=label)
        error.plot(shown, (out - out[-1]) * 1e3, label=label)
    for axes in (voltage, error):
        axes.axvline(wake_us, color="grey", linestyle=":", linewidth=0.8)
        axes.grid(True, linewidth=0.5)
    for bound in (-1, 1):
        error.axhline(bound, color="grey", linewidth=0.8)
    error.set_ylim(-5, 5)
    error.set_xlim(-0.5, max(2 * wake_us, 1.5))
    voltage.set_ylabel("voltage (V)")
    error.set_ylabel("v(out) error (mV)")
    error.set_xlabel("time from enable at 50 % of dvdd (us)")
    voltage.legend(fontsize="small", loc="upper left")
    save(figure, path)


# text

def number(value):
    return f"{value:.4g}"


def place(value, corner=True):
    """'tt temp=85 sample 35' as 'tt, 85 C, sample 35', or '85 C, sample 35' without the corner."""
    words = value.where.replace(",", " ").split()
    parts, index = [words[0]] if corner else [], 1
    while index < len(words):
        word = words[index]
        if word.startswith("temp="):
            parts.append(f"{word[5:]} C")
        elif word.startswith("vdd="):
            parts.append(f"{word[4:]} V")
        elif word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 1
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts) or words[0]


def table_place(value, row):
    """A corner row's min and max are named by their corner, a mismatch row's by temperature and sample."""
    return place(value, corner=False) if row.samples else value.corner


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def temperatures(row):
    temps = row.at.get("temp", [])
    return temps if isinstance(temps, list) else [temps]


def conditions(row):
    parts = []
    if row.samples:
        temps = temperatures(row)
        sampled = f"{row.samples} samples" + (f" at {listing(f'{temp:g} C' for temp in temps)}" if temps else "")
        if row.statistic == "sigma":
            sampled = f"one sigma of {row.samples} samples"
        elif row.statistic:
            sampled = f"{row.statistic} of {row.samples} samples"
        parts += [TYPICAL, sampled]
    elif row.corners:
        parts.append(listing(row.corners) + " only")
    else:
        parts.append("every corner")
    if "vdd" in row.at:
        parts.append(f"{row.at['vdd']:.1f} V")
    if row.name in ROW_CONDITIONS:
        parts.append(ROW_CONDITIONS[row.name])
    return ", ".join(parts)


def limit_text(row):
    if row.minimum is not None:
        text = f"at least {row.minimum:g}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}"
    else:
        return "none"
    return text + (" (stretch)" if row.stretch else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def characteristics_table(summaries, configuration, benches=False):
    rows = []
    for summary in summaries:
        row = summary.row
        parameter = row.about if row.configuration == configuration else f"{row.about} ({row.configuration} configuration)"
        cells = ["", "", ""]
        if summary.typical is not None:
            cells[1] = number(summary.typical)
        if summary.least is not None:
            cells[0] = f"{number(summary.least.value)} ({table_place(summary.least, row)})"
            cells[2] = f"{number(summary.greatest.value)} ({table_place(summary.greatest, row)})"
        bench = [row.bench] if benches else []
        rows.append([parameter, conditions(row), limit_text(row), *cells, row.unit, *bench, summary.source,
                     summary.status])
    header = ["Parameter", "Conditions", "Limit", "Min", "Typ", "Max", "Unit"]
    return table(header + (["Bench"] if benches else []) + ["Source", "Status"], rows)


def notes_text(summaries):
    """A sentence for each missed row, and one for each bench that gave no figure."""
    notes = []
    for summary in summaries:
        if not summary.status.startswith("missed"):
            continue
        value = summary.greatest if summary.row.maximum is not None else summary.least
        value = value or Value(TYPICAL, summary.typical, "")
        notes.append(f"The {summary.row.name} row{' (stretch)' if summary.row.stretch else ''} is missed, "
                     f"with {number(value.value)} {summary.row.unit} at {place(value)} "
                     f"against a limit of {limit_text(summary.row).removesuffix(' (stretch)')} {summary.row.unit}.")
    benches = {}
    for summary in summaries:
        if summary.status.startswith("not measured"):
            benches.setdefault(summary.row.bench, []).append(
                summary.row.name + (" (stretch)" if summary.row.stretch else ""))
    for bench, names in benches.items():
        notes.append(f"The {listing(names)} row{'s are' if len(names) > 1 else ' is'} not measured, because the "
                     f"{bench} bench gave no figure in this run.")
    return " ".join(notes)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def commits(stretch):
    return f"commits {stretch}" if " to " in stretch else f"commit {stretch}"


def run_name(folder, commit, signed_off):
    if not signed_off:
        return f"the bench run in {relative(folder)}"
    if commit:
        return f"the sign-off run of {commits(commit)}"
    return "the last sign-off run"


def readme_parts(path):
    """The block diagram and the ports table of the README."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text()
    fences = text.split("```")
    if len(fences) < 3:
        raise DatasheetError(f"{path}: no block diagram")
    diagram = fences[1].strip("\n")
    ports = text.split("\n## Ports\n", 1)
    if len(ports) != 2:
        raise DatasheetError(f"{path}: no Ports section")
    lines = [line for line in ports[1].strip().split("\n\n")[0].splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: the Ports section holds no table")
    return diagram, "\n".join(lines)


def top_pins(path=TOP_CELL):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    words = []
    for line in path.read_text().splitlines():
        if words and line.startswith("+"):
            words += line[1:].split()
        elif words:
            break
        elif line.lower().startswith(f".subckt {path.stem} "):
            words = line.split()[2:]
    if not words:
        raise DatasheetError(f"{path}: no .subckt {path.stem}")
    return [word for word in words if "=" not in word]


def check_ports(ports, pins, readme):
    """Every pin of the top cell is in the README's ports table, and no other name is."""
    names = []
    for line in ports.splitlines()[2:]:
        for name in line.strip("|").split("|")[0].replace(",", " ").split():
            bus = re.fullmatch(r"([a-z_]+)(\d+)\.\.\1(\d+)", name)
            if bus:
                first, last = int(bus[2]), int(bus[3])
                step = 1 if last >= first else -1
                names += [f"{bus[1]}{index}" for index in range(first, last + step, step)]
            else:
                names.append(name)
    missing = [pin for pin in pins if pin not in names]
    if missing:
        raise DatasheetError(f"{readme}: the Ports table does not list {listing(missing)} of the top cell")
    unknown = [name for name in names if name not in pins]
    if unknown:
        raise DatasheetError(f"{readme}: the Ports table lists {listing(unknown)}, which the top cell does not have")


def trim_conditions(path=ROOT / "benches/trim.py"):
    """Temperature and supply of the search, and the supplies that the trimmed part is read at."""
    try:
        bench = runpy.run_path(str(path), run_name="trim_bench")
        return float(bench["TRIM_TEMP"]), float(bench["TRIM_VDD"]), tuple(float(vdd) for vdd in bench["SUPPLIES"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: no trim conditions ({error!r})") from None


DESCRIPTION = """\
ocarail is a rail-to-rail class-AB buffer, a hard macro for a SKY130 microcontroller that drives the SAR ADC \
sampling capacitor and the DAC output pin. It runs from a 3.0 V to 3.6 V analog supply over -40 C to 85 C and \
is stable as a unity-gain follower into 10 pF parallel with 5 kOhm.

Complementary NMOS and PMOS input pairs share one tail current, which a current switch hands from the PMOS pair \
to the NMOS pair as the common mode rises, so the input transconductance stays nearly constant from rail to rail. \
Both pairs fold into a cascoded summing stage. A Monticelli floating pair sets the quiescent current of the \
common-source output stage, which is compensated by two Miller capacitors with nulling resistors. A replica of \
each output device limits the output current into a short to either rail. A 6-bit \
binary-weighted current DAC sinks current from the summing stage to trim the offset, and its code is set once \
at production test. A low level on enable powers the buffer down and leaves out at high impedance."""

POWER_DOWN = """\
The enable pin is in the dvdd domain. While enable is high the buffer runs, and while it is low the buffer is \
powered down. In power-down the bias lines are held at their rails (nbias, ncasc and vswitch at avss, pbias and \
pcasc at avdd), the class-AB stack lines are pulled off, and gp is held at avdd and gn at avss together with the \
inner nodes of the Miller capacitors. Both output devices are then off and out is high impedance, so the load \
returns out to mid-supply. The reference current into ibias still flows, to avss through the hold on nbias, and \
the supply current rows exclude it. The enable shifter runs from avdd and holds no state, so the buffer stays \
powered down while dvdd is absent, in either supply order.

On entry the class-AB stack lines are ramped off over about 50 ns, so the quiescent current of both output \
devices falls together while the loop keeps out in place, and the output gates and the bias are held after that. \
At wake-up the bias is released first, and the output stage follows once ncasc is up, so that the current \
limiter's thresholds are in place before the output devices conduct. This holds when enable rises with avdd \
already up. When avdd is switched on quickly with enable already high, the output stage is released before the \
bias lines are up, so out swings toward avdd before it settles, and the current into a shorted output is not \
limited until the bias is up.

The trim code pins are static and their level shifters follow them whenever avdd is up, so the code set at \
production test still applies after a wake-up and no trim is repeated."""


def trim_section(temperature, vdd, dvdd, supplies, row):
    bits = ", ".join(str(bit) for bit in procedure.BITS)
    return f"""\
## Production trim

The offset is trimmed once, at production test, by a successive-approximation search on the 6-bit code. \
The code is offset binary, and raising it raises V(out) - V(inp). The part is tested under these conditions:

- {temperature:g} C, avdd at {vdd:.1f} V and dvdd at {dvdd:g} V, with 10 uA into ibias
- unity gain, with out tied to inn and inp driven from mid-supply ({vdd / 2:g} V) through 50 Ohm
- 10 pF parallel with 5 kOhm from out to mid-supply

Each reading is V(out) - V(inp) in mV, taken once the operating point has settled after the code is applied. \
A code that has been read once is not read again. The search runs as follows:

1. Code {procedure.MID_CODE} is applied and read. This reading is the untrimmed offset and the first trial of the search.
2. Starting from a result of 0, the bits are decided one at a time from the MSB ({bits}). For each bit the result \
with that bit set is applied and read, and the bit is kept when the reading is below zero.
3. The code above the result is read, and whichever of the two codes gives the smaller magnitude is kept. When the \
result is {procedure.TOP_CODE}, code {procedure.TOP_CODE - 1} is read instead and {procedure.TOP_CODE} is kept.
4. The local step is the reading at the upper of the two codes minus the reading at the lower one.
5. The kept code is applied and programmed.

The part passes when the magnitude of the kept residual is at most the magnitude of the local step, so the bound \
follows the measured step of each part rather than a nominal LSB. A part fails in these cases:

- The search ends at code 0 or {procedure.TOP_CODE} with a residual larger than the local step. Either the offset is \
outside the trim range, or the DAC polarity is flipped, which drives the search to one end and gives a negative step.
- The search ends inside the range with a residual larger than the local step.
- A reading is missing or garbled (no value, or one that is not a finite number), or it was taken at an operating \
point that did not converge. In simulation ngspice's fallback to a transient counts as a missing reading. No code \
is recorded for the part.

The offset rows of the electrical characteristics come from this procedure on {row.samples} mismatch samples at \
{TYPICAL}. The code is found at {temperature:g} C and {vdd:.1f} V and then read at \
{listing(f'{temp:g} C' for temp in temperatures(row))} and at {listing(f'{supply:.1f} V' for supply in supplies)}, \
on the same mismatch draw."""


@dataclass
class Sources:
    run: Path
    core_run: Path
    curves: Path
    commit: str | None
    core_commit: str | None
    curve_commit: str | None
    curves_signed_off: bool


def header_text(sources):
    def described(folder, commit):
        return relative(folder) + (f" (circuits and benches of {commits(commit)})" if commit else "")

    lines = [f"This datasheet is generated by `make datasheet` from ocarail/datasheet.py. It reads the sign-off "
             f"run in {described(sources.run, sources.commit)} and, for the core's own configuration, the one in "
             f"{described(sources.core_run, sources.core_commit)}."]
    if sources.curves.resolve() != sources.run.resolve():
        lines.append(f"The curves come from the bench runs in {described(sources.curves, sources.curve_commit)}.")
    return " ".join(lines)


def write_datasheet(out, summaries, core_summaries, sources, config, readme, no_trim_curve):
    out = Path(out)
    images = out.parent / "datasheet"
    diagram, ports = readme_parts(readme)
    check_ports(ports, top_pins(), readme)
    by_name = {summary.row.name: summary for summary in summaries}
    missing = [name for name in NEEDED_ROWS if name not in by_name]
    if missing:
        raise DatasheetError(f"{config.name} has no row {listing(missing)}, which the datasheet needs")

    def worst_corner(name, low):
        summary = by_name[name]
        value = summary.least if low else summary.greatest
        if value is None:
            raise DatasheetError(f"row {name} has no figure over the corners to pick a worst corner from")
        return value

    # curves are all read before anything is written
    curve_source = netlist_source(sources.curves)
    curve_run = run_name(sources.curves, sources.curve_commit, sources.curves_signed_off)
    pm_corner = worst_corner("pm", low=True).corner
    ugb_corner = worst_corner("ugb", low=True).corner
    loop_corners = list(dict.fromkeys([TYPICAL, pm_corner, ugb_corner]))
    loop = {corner: bench_curve(sources.curves, "loop", corner) for corner in loop_corners}
    settle_worst = worst_corner("settle", low=False)
    settle = bench_curve(sources.curves, "settle", settle_worst.folder)
    step_edges(settle[:, 0], settle[:, 1])
    offset_corners = [corner["name"] for corner in config.corners]
    offset = {corner: bench_curve(sources.curves, "offset_cm", corner) for corner in offset_corners}
    noise_worst = worst_corner("noise", low=False).corner
    noise_corners = list(dict.fromkeys([TYPICAL, noise_worst]))
    noise = {corner: bench_curve(sources.curves, "noise", corner) for corner in noise_corners}
    codes = reach = None
    if not no_trim_curve:
        codes = read_trim_codes(sources.curves / TRIM_CODES)
        up, down = trim_reach(sources.run / "spec/trim_range" / TYPICAL / "run.log")
        anchor = dict(codes).get(procedure.MID_CODE)
        if anchor is not None:
            reach = [(0, anchor - down), (procedure.MID_CODE, anchor), (procedure.TOP_CODE, anchor + up)]
    slowest = slowest_wake(by_name["wake"])
    wake = wake_curves(sources.curves, slowest.folder)
    short = by_name["short_circuit"]
    peak_row = Row(name="short_wake_peak", figure=f"short.{SHORT_PEAK}", unit=short.row.unit,
                   about="Peak current into a short to avss through 1 Ohm at wake-up", configuration=config.name)
    if short.values:
        peak = summarize(peak_row, short_peaks(sources.run, short.values), "reported", short.source)
    else:
        peak = Summary(peak_row, "not measured", short.source)

    temperature, vdd, supplies = trim_conditions()
    typical = next(corner for corner in config.corners if corner["name"] == TYPICAL)
    dvdd = typical.get("params", {}).get("dvdd")
    if dvdd is None:
        raise DatasheetError(f"corner {TYPICAL} sets no dvdd")

    images.mkdir(parents=True, exist_ok=True)
    plot_loop(loop, images / "loop.png")
    plot_settle(settle, images / "settle.png")
    plot_offset_cm(offset, images / "offset_cm.png")
    plot_noise(noise, by_name["noise"].row.maximum, images / "noise.png")
    if no_trim_curve:
        (images / "trim_code.png").unlink(missing_ok=True)
    else:
        plot_trim(codes, reach, images / "trim_code.png")
    plot_wake(wake, slowest.value, images / "wake.png")

    main_run = run_name(sources.run, sources.commit, True)
    netlists = f"{curve_source}, {curve_run}"
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.1f} V",
                    f"{corner.get('params', {}).get('dvdd', 0):g} V", f"{corner['temp']:g} C",
                    corner.get("res", "typical")] for corner in config.corners]

    power_down = [by_name[name] for name in POWER_DOWN_ROWS]
    normal = [summary for summary in summaries if summary.row.name not in POWER_DOWN_ROWS]

    if no_trim_curve:
        trim_figure = (f"The curve of offset against trim code is missing from this datasheet. It is drawn from "
                       f"spec/model/{TYPICAL}/trim_codes.csv, which the model bench writes with the offset at every "
                       f"code that it simulates on transistors, and the run read here holds no such file.")
    else:
        trim_figure = (f"![Offset against trim code](datasheet/trim_code.png)\n\n"
                       f"Offset against trim code at {TYPICAL}, simulated on transistors at each code that the model "
                       f"bench lists (model bench, {netlists})")
        if reach is not None:
            trim_figure += (f", with the trim_range bench's reach from code {procedure.MID_CODE} to codes 0 and "
                            f"{procedure.TOP_CODE} drawn from the model bench's point at code {procedure.MID_CODE} "
                            f"({by_name['trim_range'].source}, {main_run})")
        trim_figure += "."

    text = f"""\
# ocarail

{header_text(sources)}

{DESCRIPTION}

```
{diagram}
```

## Ports

{ports}

## Operating conditions

Every figure is taken at the corners below, with 10 pF parallel with 5 kOhm from out to mid-supply and the \
trim code at {procedure.MID_CODE} unless a row says otherwise. The reference is 10 uA into ibias.

{table(["Corner", "Process", "avdd", "dvdd", "Temperature", "Resistors and capacitors"], corner_rows)}

## Electrical characteristics

{characteristics_table(normal + core_summaries, config.name)}

A row that holds at every corner is first reduced to its own figure at each corner (for example the lowest \
unity-gain bandwidth over the common mode), and Min and Max are the extremes of that figure over the corners, \
with the corner named. Typ is the figure at {TYPICAL}. A mismatch row gives the least and greatest of its samples \
over every temperature, and its median as Typ. Rows with no limit are reported and gate nothing. "Extracted core, \
schematic trim DAC" means that ocarail_core was simulated from its drawn layout, extracted by Magic with \
capacitance only, and ocarail_trim from its schematic with junction areas and estimated wire loads. Every figure \
comes from {main_run}, and the {core_summaries[0].row.configuration} row from the sign-off run of that \
configuration.

{notes_text(normal + core_summaries)}

## Power-down

{POWER_DOWN}

{characteristics_table(power_down + [short, peak], config.name, benches=True)}

Min, Typ and Max are taken as in the electrical characteristics, and every figure comes from {main_run}. The \
short bench ends with a wake-up into a short to avss, whose steady current is one of the short_circuit row's \
figures at each corner, so that row is repeated here. The peak current of that wake-up belongs to no row and is \
read from the short bench's log at each corner.

{notes_text(power_down)}

The wake bench holds inp at its final value before enable rises, so the wake row's figure is the buffer's own.

### Wake-up

![Wake-up from power-down](datasheet/wake.png)

Wake-up at {place(slowest)}, the corner of the slowest wake-up ({number(slowest.value)} us, dotted), for trim \
codes 0 and {procedure.TOP_CODE} with inp at 0.3 V and at VDD - 0.3 V, with the output's error against its value at \
the end of the run and the 1 mV band (wake bench, {netlists}).

{trim_section(temperature, vdd, dvdd, supplies, by_name['offset_trimmed'].row)}

## Typical curves

### Open-loop gain and phase

![Open-loop gain and phase](datasheet/loop.png)

Loop gain and phase of the buffer at mid-supply, broken at inn, at {listing(loop_corners)} (loop bench, \
{netlists}). The lowest phase margin over the common mode falls at {pm_corner} and the lowest unity-gain \
bandwidth at {ugb_corner}, at common modes that need not be mid-supply.

### Settling

![Settling of the step](datasheet/settle.png)

The 0.3 V to 2.7 V step and its return at {place(settle_worst)}, the corner of the slowest settling, with the output's \
error against its value 300 ns after each edge and the 1 mV band (settle bench, {netlists}).

### Offset against common mode

![Offset against common mode](datasheet/offset_cm.png)

Offset of the unity-gain buffer over the input common mode at trim code {procedure.MID_CODE}, without mismatch, \
at {listing(offset_corners)} (offset_cm bench, {netlists}).

### Offset against trim code

{trim_figure}

### Input noise

![Input noise density](datasheet/noise.png)

Input-referred noise density at mid-supply at {listing(noise_corners)}, with the stretch limit at 1 MHz \
(noise bench, .noise, {netlists}).

### Layout

![ocarail_core layout](ocarail_core_layout.png)

The drawn core, ocarail_core, without the trim DAC. The picture is made by `make layout-picture` from the GDS \
that `make layout` draws, the layout that the extracted core of these runs comes from.
"""
    out.write_text(re.sub(r"\n{3,}", "\n\n", text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/ocarail")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build/signoff/ocarail_core")
    parser.add_argument("--curves", type=Path, help="folder of the curve runs, by default the sign-off run itself")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/ocarail.toml")
    parser.add_argument("--core-config", type=Path, default=ROOT / "signoff/ocarail_core.toml")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--no-trim-curve", action="store_true",
                        help="leave out the offset against trim code, which needs the model bench's run")
    arguments = parser.parse_args(argv)

    try:
        config = load_config(arguments.config)
        core_config = load_config(arguments.core_config)
        summaries = summarize_run(arguments.run, config)
        core_summaries = summarize_run(arguments.core_run, core_config)
        curves = arguments.curves or arguments.run
        sources = Sources(run=arguments.run, core_run=arguments.core_run, curves=curves,
                          commit=run_commit(arguments.run), core_commit=run_commit(arguments.core_run),
                          curve_commit=run_commit(curves),
                          curves_signed_off=curves == arguments.run or (curves / "report.json").is_file())
        write_datasheet(arguments.out, summaries, core_summaries, sources, config, arguments.readme,
                        arguments.no_trim_curve)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {relative(arguments.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
