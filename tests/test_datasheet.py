import hashlib
import json
import shutil
import subprocess

import numpy as np
import pytest

from ocarail import datasheet
from ocarail.datasheet import DatasheetError, Row, Value

CASES = datasheet.ROOT / "tests/cases"
CONFIG = CASES / "datasheet_power_down.toml"
CORE_CONFIG = CASES / "datasheet_core.toml"
README = CASES / "datasheet_readme.md"
SOURCE = "extracted core, schematic trim DAC"

VALUES = [
    ("ugb", "tt", 40.1), ("ugb", "tt", 34.5), ("ugb", "slow_hot", 30.0), ("ugb", "slow_hot", 24.9),
    ("ugb", "fast_cold", 62.4), ("ugb", "fast_cold", 48.0),
    ("pm", "tt", 80.0), ("pm", "tt", 75.0), ("pm", "slow_hot", 85.0), ("pm", "slow_hot", 82.0),
    ("pm", "fast_cold", 70.0), ("pm", "fast_cold", 68.4),
    ("settle", "tt vdd=3.0", 67.3), ("settle", "tt vdd=3.0", 119.0), ("settle", "slow_hot vdd=3.0", 81.8),
    ("settle", "slow_hot vdd=3.0", 132.4), ("settle", "fast_cold vdd=3.0", 54.1), ("settle", "fast_cold vdd=3.0", 104.0),
    ("offset_trimmed", "tt temp=-40 sample 1", 0.9), ("offset_trimmed", "tt temp=-40 sample 2", 1.2),
    ("offset_trimmed", "tt temp=-40 sample 3", 0.2), ("offset_trimmed", "tt temp=25 sample 1", 0.1),
    ("offset_trimmed", "tt temp=25 sample 2", 0.3), ("offset_trimmed", "tt temp=25 sample 3", 0.05),
    ("offset_trimmed", "tt temp=85 sample 1", 0.7), ("offset_trimmed", "tt temp=85 sample 2", 0.6),
    ("offset_trimmed", "tt temp=85 sample 3", 0.4),
    ("trim_range", "tt", 22.2), ("trim_range", "tt", 22.9), ("trim_range", "slow_hot", 26.3),
    ("trim_range", "slow_hot", 27.1), ("trim_range", "fast_cold", 17.7), ("trim_range", "fast_cold", 18.3),
    ("iq", "tt", 1.267),
    ("noise", "tt", 16.6), ("noise", "slow_hot", 19.0), ("noise", "fast_cold", 13.9),
    ("gain_span", "tt", 95.0), ("gain_span", "tt", 90.0), ("gain_span", "slow_hot", 88.0),
    ("gain_span", "fast_cold", 86.6),
    ("offset_spread", "tt, sigma of 3 samples", 1.28),
    ("startup", "tt", 0.1989), ("startup", "slow_hot", 0.1985), ("startup", "fast_cold", 0.1991),
    ("short_circuit", "tt", 14.87), ("short_circuit", "tt", 12.46), ("short_circuit", "slow_hot", 15.2),
    ("short_circuit", "slow_hot", 13.1), ("short_circuit", "fast_cold", 14.1), ("short_circuit", "fast_cold", 12.2),
    ("pd_current", "tt", 0.0003), ("pd_current", "slow_hot", 0.004), ("pd_current", "fast_cold", 0.0001),
    ("pd_dvdd_absent", "tt", 0.028), ("pd_dvdd_absent", "tt", 0.0003), ("pd_dvdd_absent", "slow_hot", 0.09),
    ("pd_dvdd_absent", "fast_cold", 0.01),
    ("wake", "tt", 0.5566), ("wake", "tt", 0.5917), ("wake", "slow_hot", 0.6173), ("wake", "slow_hot", 0.6648),
    ("wake", "fast_cold", 0.4861), ("wake", "fast_cold", 0.5135),
    ("pd_entry", "tt", 0.07), ("pd_entry", "tt", 0.74), ("pd_entry", "slow_hot", 1.1), ("pd_entry", "fast_cold", 0.5),
    ("pd_entry_devices", "tt", 0.0001), ("pd_entry_devices", "slow_hot", 0.002),
    ("pd_entry_devices", "fast_cold", 0.00005),
    ("pd_leakage", "tt", 0.03), ("pd_leakage", "tt", 0.22),
    ("pd_leakage_corners", "tt", 0.03), ("pd_leakage_corners", "tt", 0.22), ("pd_leakage_corners", "slow_hot", 4.1),
    ("pd_leakage_corners", "fast_cold", 0.01),
    ("pd_pin_driven", "tt", 0.025), ("pd_pin_driven", "slow_hot", 0.04),
]
UNITS = {"ugb": "MHz", "pm": "deg", "settle": "ns", "offset_trimmed": "mV", "trim_range": "mV", "iq": "mA",
         "noise": "nV/rtHz", "gain_span": "dB", "offset_spread": "mV", "startup": "us", "short_circuit": "mA",
         "pd_current": "uA", "pd_dvdd_absent": "uA", "wake": "us", "pd_entry": "mV", "pd_entry_devices": "uA",
         "pd_leakage": "nA", "pd_leakage_corners": "nA", "pd_pin_driven": "uA"}
WAKE_SETTLING = {"tt": 0.12e-6, "slow_hot": 0.15e-6, "fast_cold": 0.10e-6}
SHORT_PEAKS = {"tt": 17.3, "slow_hot": 18.1, "fast_cold": 16.4}
STATUSES = {"noise": "missed on the schematic (stretch)", "model_settle": "not measured",
            "offset_spread": "measured on the schematic (stretch)",
            "pd_leakage_corners": "measured on the schematic (stretch)"}


def write_values(folder, values, units=UNITS):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{name},"{where}",{value},{units.get(name, "")},schematic' for name, where, value in values]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")


def write_table(folder, config_path, statuses=STATUSES):
    config = datasheet.load_config(config_path)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in config.rows.values():
        lines.append(f"| {row.about} | | | {row.unit} | | | | {statuses.get(row.name, 'met on the schematic')} |")
    (folder / "spec/table.md").write_text("\n".join(lines) + "\n")


def write_netlists(folder, core="ocarail_core.spice", trim="ocarail_trim.schematic.spice"):
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    for name in (core, trim):
        if name:
            (folder / "netlists" / name).write_text("* netlist\n")


def write_curve(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")


def write_curves(folder):
    frequency = np.logspace(1, 10, 91)
    gain = 100 - 20 * np.log10(1 + frequency / 1e3)
    phase = -np.degrees(np.arctan(frequency / 1e3) + np.arctan(frequency / 1e8))
    for corner in ("tt", "fast_cold", "slow_hot"):
        write_curve(folder / "spec/loop" / corner / "curve_loop.txt", ["frequency", "loopmag", "loopphase"],
                    [frequency, gain, phase])

    time = np.linspace(0, 5.5e-6, 2751)
    inp = np.where((time > 0.5e-6) & (time < 3.0e-6), 2.7, 0.3)
    out = 0.3 + 2.4 * np.clip((time - 0.5e-6) / 60e-9, 0, 1)
    out = np.where(time >= 3.0e-6, 2.7 - 2.4 * np.clip((time - 3.0e-6) / 90e-9, 0, 1), out)
    write_curve(folder / "spec/settle/slow_hot_vdd_3.0/curve_settle.txt", ["time", "v(inp)", "v(out)"], [time, inp, out])

    for corner, vdd in (("tt", 3.3), ("slow_hot", 3.0), ("fast_cold", 3.6)):
        sweep = np.arange(0.15, vdd - 0.15 + 1e-9, 0.02)
        write_curve(folder / "spec/offset_cm" / corner / "curve_offset_cm.txt", ["v-sweep", "v(inp)", "offset"],
                    [sweep, sweep, 1e-4 * np.sin(sweep)])

    frequency = np.logspace(3, 8, 51)
    for corner in ("tt", "slow_hot"):
        write_curve(folder / "spec/noise" / corner / "curve_noise.txt", ["frequency", "inoise_spectrum"],
                    [frequency, 16e-9 * (1 + 1e5 / frequency)])

    (folder / "spec/trim_range/tt").mkdir(parents=True, exist_ok=True)
    (folder / "spec/trim_range/tt/run.log").write_text("reach_mv = 21.64\nreach_mv = 21.86\nNote: done\n")
    (folder / "spec/model/tt").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "datasheet_trim_codes.csv", folder / "spec/model/tt/trim_codes.csv")

    write_wake_curves(folder)
    for corner, peak in SHORT_PEAKS.items():
        (folder / "spec/short" / corner).mkdir(parents=True, exist_ok=True)
        (folder / "spec/short" / corner / "run.log").write_text(
            f"current_ma = 14.8\ncurrent_ma = 12.4\ncurrent_ma = 14.8\npeak_ma = {peak}\nNote: done\n")


def write_wake_curves(folder, corners=WAKE_SETTLING):
    """Enable rises at 1 us, and out leaves mid-supply for 0.3 V or 3.0 V with each corner's own time constant."""
    time = np.linspace(0, 4e-6, 2001)
    enable = np.where(time > 1.0005e-6, 1.8, 0.0)
    for corner, tau in corners.items():
        for code in (0, 63):
            for side, final in ((0, 0.3), (1, 3.0)):
                out = np.where(time > 1.0005e-6, final + (1.65 - final) * np.exp(-(time - 1.0005e-6) / tau), 1.65)
                write_curve(folder / "spec/wake" / corner / f"curve_wake_{code}_{side}.txt",
                            ["time", "v(enable)", "v(out)"], [time, enable, out])


def make_runs(folder):
    run, core = folder / "ocarail", folder / "ocarail_core"
    write_values(run, VALUES)
    write_table(run, CONFIG)
    write_netlists(run)
    write_curves(run)
    write_values(core, [("pm", "tt", 78.0), ("pm", "fast_cold", 69.1)])
    write_table(core, CORE_CONFIG, {})
    write_netlists(core, trim=None)
    return run, core


@pytest.fixture
def runs(tmp_path):
    return make_runs(tmp_path)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    runs = make_runs(folder)
    status, out = generate(runs, folder)
    assert status == 0
    return runs, out, out.read_text()


def generate(runs, tmp_path, *extra):
    run, core = runs
    out = tmp_path / "doc/datasheet.md"
    status = datasheet.main(["--run", str(run), "--core-run", str(core), "--config", str(CONFIG),
                             "--core-config", str(CORE_CONFIG), "--readme", str(README), "--out", str(out), *extra])
    return status, out


def table_row(text, about):
    rows = [line for line in text.splitlines() if line.startswith(f"| {about} |")]
    assert len(rows) == 1, about
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# min, typical and max

def corner_row(**limits):
    return Row(name="ugb", figure="loop.ugb_mhz", about="ugb", unit="MHz", **limits)


@pytest.mark.parametrize("low, high", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
@pytest.mark.parametrize("reverse", [False, True])
def test_min_row_takes_lowest_at_each_corner(low, high, reverse):
    values = [Value("tt", 40.0, "schematic"), Value("tt", 35.0, "schematic"),
              Value(low, 30.0, "schematic"), Value(low, 25.0, "schematic"),
              Value(high, 60.0, "schematic"), Value(high, 50.0, "schematic")]
    values = values[::-1] if reverse else values
    summary = datasheet.summarize(corner_row(minimum=20), values, "met", SOURCE)
    assert summary.typical == 35.0
    assert (summary.least.value, summary.least.corner) == (25.0, low)
    assert (summary.greatest.value, summary.greatest.corner) == (50.0, high)


@pytest.mark.parametrize("low, high", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
@pytest.mark.parametrize("reverse", [False, True])
def test_max_row_takes_highest_at_each_corner(low, high, reverse):
    values = [Value("tt vdd=3.0", 60.0, "schematic"), Value("tt vdd=3.0", 120.0, "schematic"),
              Value(f"{low} vdd=3.0", 50.0, "schematic"), Value(f"{low} vdd=3.0", 100.0, "schematic"),
              Value(f"{high} vdd=3.0", 130.0, "schematic"), Value(f"{high} vdd=3.0", 80.0, "schematic")]
    values = values[::-1] if reverse else values
    summary = datasheet.summarize(corner_row(maximum=200), values, "met", SOURCE)
    assert summary.typical == 120.0
    assert (summary.least.value, summary.least.corner) == (100.0, low)
    assert (summary.greatest.value, summary.greatest.folder) == (130.0, f"{high}_vdd_3.0")


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_row_spans_samples_and_temperatures(reverse):
    row = Row(name="offset", figure="trim.offset_trimmed_mv", about="offset", unit="mV", maximum=2.5, samples=2)
    values = [Value("tt temp=-40 sample 1", 0.9, "schematic"), Value("tt temp=-40 sample 2", 0.2, "schematic"),
              Value("tt temp=85 sample 1", 1.3, "schematic"), Value("tt temp=85 sample 2", 0.05, "schematic"),
              Value("tt temp=25 sample 1", 0.4, "schematic")]
    values = values[::-1] if reverse else values
    summary = datasheet.summarize(row, values, "met", SOURCE)
    assert summary.typical == pytest.approx(0.4)
    assert summary.least.where == "tt temp=85 sample 2"
    assert summary.greatest.where == "tt temp=85 sample 1"
    assert datasheet.table_place(summary.greatest, row) == "85 C, sample 1"


def test_one_corner_row_has_only_typical():
    summary = datasheet.summarize(corner_row(maximum=1.6), [Value("tt", 1.267, "schematic")], "met", SOURCE)
    assert summary.typical == 1.267
    assert summary.least is None and summary.greatest is None


def test_row_without_typical_corner_fails():
    with pytest.raises(DatasheetError, match="no figure at tt"):
        datasheet.summarize(corner_row(minimum=20), [Value("slow_hot", 25.0, "schematic")], "met", SOURCE)


# source of the figures

@pytest.mark.parametrize("core, trim, source", [
    ("ocarail_core.spice", "ocarail_trim.schematic.spice", "extracted core, schematic trim DAC"),
    ("ocarail_core.spice", None, "extracted core, schematic trim DAC"),
    ("ocarail_core.schematic.spice", "ocarail_trim.schematic.spice", "schematic"),
])
def test_source_follows_core_netlist(tmp_path, core, trim, source):
    write_netlists(tmp_path, core, trim)
    assert datasheet.netlist_source(tmp_path) == source


@pytest.mark.parametrize("names", [[], ["ocarail_core.spice", "ocarail_core.schematic.spice"]])
def test_unknown_core_netlist_fails(tmp_path, names):
    (tmp_path / "netlists").mkdir()
    for name in names:
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    with pytest.raises(DatasheetError, match="ocarail_core"):
        datasheet.netlist_source(tmp_path)


def test_model_row_is_model_figure():
    row = Row(name="model_settle", figure="model.settle_error_pct", about="model", unit="%", maximum=15)
    summary = datasheet.summarize(row, [Value("tt", 4.0, "schematic"), Value("slow_hot", 6.0, "schematic")], "met", SOURCE)
    assert summary.source == "model"
    assert datasheet.summarize(row, [], "not measured", SOURCE).source == "model"


def test_datasheet_names_sources_and_status(generated):
    runs, out, text = generated
    lines = text.splitlines()
    assert lines[0] == "# ocarail"
    assert "generated by `make datasheet` from ocarail/datasheet.py" in lines[2]
    assert str(runs[0]) in lines[2]
    assert "| avdd | supply | 3.0 V to 3.6 V | analog supply |" in text

    assert table_row(text, "Unity-gain bandwidth at the common mode of lowest transconductance") == [
        "Unity-gain bandwidth at the common mode of lowest transconductance", "every corner", "at least 20",
        "24.9 (slow_hot)", "34.5", "48 (fast_cold)", "MHz", SOURCE, "met"]
    assert table_row(text, "Settling of the step, both edges, at 3.0 V")[3:6] == [
        "104 (fast_cold)", "119", "132.4 (slow_hot)"]
    assert table_row(text, "Offset magnitude after the production trim")[1:6] == [
        "tt, 3 samples at -40 C, 25 C and 85 C", "at most 2.5", "0.05 (25 C, sample 3)", "0.4",
        "1.2 (-40 C, sample 2)"]
    assert table_row(text, "Quiescent current")[1:6] == ["tt only", "at most 1.6", "", "1.267", ""]
    assert table_row(text, "Settling time of the model against the transistors")[3:] == [
        "", "", "", "%", "model", "not measured"]
    assert table_row(text, "Input noise density at 1 MHz")[-1] == "missed, stretch"
    assert table_row(text, "Spread of the offset change under mismatch, one sigma")[1:] == [
        "tt, one sigma of 3 samples", "none", "", "1.28", "", "mV", SOURCE, "reported"]
    assert table_row(text, "Phase margin of the core (datasheet_core configuration)")[3:6] == [
        "69.1 (fast_cold)", "78", "78 (tt)"]
    assert "The noise row (stretch) is missed, with 19 nV/rtHz at slow_hot" in text
    assert "The model_settle row is not measured, because the model bench gave no figure" in text

    for name in ("loop", "settle", "offset_cm", "noise", "trim_code"):
        image = out.parent / "datasheet" / f"{name}.png"
        assert image.stat().st_size < 80_000, name
        assert f"(datasheet/{name}.png)" in text


def test_curve_captions_name_the_run(generated):
    text = generated[2]
    assert f"at tt, fast_cold and slow_hot (loop bench, {SOURCE}, the last sign-off run)" in text
    assert f"at slow_hot, 3.0 V, the corner of the slowest settling" in text
    assert f"at tt and slow_hot, with the stretch limit" in text


def test_curves_from_second_folder(runs, tmp_path):
    run, _ = runs
    curves = tmp_path / "curves"
    for bench in ("loop", "settle", "offset_cm", "noise", "model", "wake"):
        shutil.move(run / "spec" / bench, curves / "spec" / bench)
    write_netlists(curves, core="ocarail_core.schematic.spice")
    status, out = generate(runs, tmp_path, "--curves", str(curves))
    assert status == 0
    text = out.read_text()
    assert f"The curves come from the bench runs in {curves}." in text
    assert f"(loop bench, schematic, the bench run in {curves})" in text
    assert table_row(text, "Quiescent current")[7] == SOURCE


# missing and garbled inputs

def test_missing_values_fails(runs, tmp_path, capsys):
    (runs[0] / "spec/values.csv").unlink()
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert "values.csv is missing" in capsys.readouterr().err
    assert not out.exists()


def test_missing_core_run_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs[1] / "spec")
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert "ocarail_core/spec/values.csv is missing" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("line, message", [
    ('ugb,tt,abc,MHz,schematic', "not a number"),
    ('ugb,tt,nan,MHz,schematic', "'nan'"),
    ('ugb,tt,,MHz,schematic', "not a number"),
    ('ugb,tt,24.9,MHz', "4 fields"),
    ('ugb,tt,24.9,kHz,schematic', "unit 'kHz'"),
    ('nosuch,tt,1.0,MHz,schematic', "row 'nosuch'"),
    ('ugb,nokit,24.9,MHz,schematic', "names no corner"),
    ('ugb,tt,24.9,MHz,', "no netlist"),
    ('', "0 fields"),
])
def test_garbled_value_line_fails(runs, tmp_path, capsys, line, message):
    path = runs[0] / "spec/values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [line] + lines[5:]) + "\n")
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text", ["", "row,where,value,unit\nugb,tt,24.9,MHz\n", "row,where,value,unit,netlist\n"])
def test_garbled_values_file_fails(runs, tmp_path, text):
    (runs[0] / "spec/values.csv").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(runs[0] / "spec/values.csv", datasheet.load_config(CONFIG))


def test_figure_of_unmeasured_row_fails(runs, tmp_path, capsys):
    write_values(runs[0], VALUES + [("model_settle", "tt", 3.0)], {**UNITS, "model_settle": "%"})
    status, _ = generate(runs, tmp_path)
    assert status == 1
    assert "model_settle is not measured" in capsys.readouterr().err


def test_met_row_without_figure_fails(runs, tmp_path, capsys):
    write_values(runs[0], [value for value in VALUES if value[0] != "iq"])
    status, _ = generate(runs, tmp_path)
    assert status == 1
    assert "iq is met" in capsys.readouterr().err


@pytest.mark.parametrize("path", ["spec/loop/fast_cold/curve_loop.txt", "spec/settle/slow_hot_vdd_3.0/curve_settle.txt",
                                  "spec/offset_cm/slow_hot/curve_offset_cm.txt", "spec/noise/slow_hot/curve_noise.txt",
                                  "spec/trim_range/tt/run.log", "spec/wake/slow_hot/curve_wake_63_1.txt",
                                  "spec/short/fast_cold/run.log"])
def test_missing_curve_fails(runs, tmp_path, capsys, path):
    (runs[0] / path).unlink()
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert f"{path} is missing" in capsys.readouterr().err
    assert not out.exists()
    assert not (out.parent / "datasheet").exists()


@pytest.mark.parametrize("garble", ["header", "short", "text", "nan", "columns"])
def test_garbled_curve_fails(tmp_path, garble):
    path = tmp_path / "curve_loop.txt"
    names = ["frequency", "loopmag", "loopphase"]
    rows = [f"{10 ** (k / 10):e} {100 - k:e} {-90 - k:e}" for k in range(30)]
    if garble == "header":
        names = ["frequency", "loopmag"]
    elif garble == "short":
        rows = rows[:3]
    elif garble == "text":
        rows[7] = "1e3 high -90"
    elif garble == "nan":
        rows[7] = "1e3 nan -90"
    elif garble == "columns":
        rows[7] = "1e3 80"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_curve(path, ["frequency", "loopmag", "loopphase"])


# offset against trim code

def test_trim_curve_from_model_file(generated):
    assert datasheet.read_trim_codes(CASES / "datasheet_trim_codes.csv")[3] == (32, 0.36)
    text = generated[2]
    assert "![Offset against trim code](datasheet/trim_code.png)" in text
    assert "trim_range bench's reach from code 32" in text


def test_missing_trim_file_fails_unless_left_out(runs, tmp_path, capsys):
    (runs[0] / "spec/model/tt/trim_codes.csv").unlink()
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert "--no-trim-curve" in capsys.readouterr().err
    assert not out.exists()

    status, out = generate(runs, tmp_path, "--no-trim-curve")
    assert status == 0
    text = out.read_text()
    assert "The curve of offset against trim code is missing from this datasheet" in text
    assert "trim_code.png" not in text
    assert not (out.parent / "datasheet/trim_code.png").exists()


@pytest.mark.parametrize("text", ["code,offset\n0,-20\n63,20\n", "code,offset_mv\n0,-20\n0,-19\n",
                                  "code,offset_mv\n0,-20\n64,20\n", "code,offset_mv\n0,-20\n63,x\n",
                                  "code,offset_mv\n0,-20\n", "code,offset_mv\n0,-20\n63,20,1\n"])
def test_garbled_trim_file_fails(tmp_path, text):
    path = tmp_path / "trim_codes.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_trim_codes(path)


def test_trim_reach_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: gmin\nreach_mv = 22.1799\nreach_mv = 22.9127\n")
    assert datasheet.trim_reach(log) == [22.1799, 22.9127]
    log.write_text("reach_mv = 22.1799\n")
    with pytest.raises(DatasheetError, match="1 reach_mv"):
        datasheet.trim_reach(log)


def test_trim_section_quotes_procedure():
    row = Row(name="offset_trimmed", figure="trim.offset_trimmed_mv", about="offset", unit="mV", samples=40,
              at={"temp": [-40, 25, 85]})
    text = datasheet.trim_section(25.0, 3.3, 1.8, (3.0, 3.3, 3.6), row)
    assert "Code 32 is applied and read" in text
    assert "(32, 16, 8, 4, 2, 1)" in text
    assert "code 0 or 63" in text
    assert "25 C, avdd at 3.3 V and dvdd at 1.8 V" in text
    assert "mid-supply (1.65 V)" in text
    assert "40 mismatch samples at tt" in text
    assert "read at -40 C, 25 C and 85 C and at 3.0 V, 3.3 V and 3.6 V" in text


@pytest.mark.parametrize("text", ["# ocarail\n\n## Ports\n\n| Port |\n|---|\n| avdd |\n",
                                  "# ocarail\n\n```\ndiagram\n```\n\n## Results\n",
                                  "# ocarail\n\n```\ndiagram\n```\n\n## Ports\n\nNone yet.\n"])
def test_readme_without_diagram_or_ports_fails(tmp_path, text):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.readme_parts(readme)


# waveforms and run

def test_step_edges_found():
    time = np.linspace(0, 5e-6, 5001)
    signal = np.where((time > 0.5005e-6) & (time < 3.0005e-6), 2.7, 0.3)
    rise, fall = datasheet.step_edges(time, signal)
    assert rise == pytest.approx(0.501e-6)
    assert fall == pytest.approx(3.001e-6)
    with pytest.raises(DatasheetError):
        datasheet.step_edges(time, np.full_like(time, 0.3) + (time > 1e-6))


def test_commit_from_input_hashes(tmp_path):
    def git(*arguments):
        return subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True,
                              text=True).stdout.strip()

    def commit(message):
        git("add", "-A")
        git("commit", "-q", "-m", message)
        return git("rev-parse", "--short=7", "HEAD")

    git("init", "-q")
    git("config", "user.email", "ci@localhost")
    git("config", "user.name", "ci")
    (tmp_path / "circuits").mkdir()
    deck = tmp_path / "circuits/a.spice"
    deck.write_text("* first\n")
    first = commit("first")
    deck.write_text("* second\n")
    second = commit("second")
    (tmp_path / "README.md").write_text("readme\n")
    third = commit("third")

    run = tmp_path / "run"
    run.mkdir()
    for text, found in (("* first\n", first), ("* second\n", f"{second} to {third}"), ("* neither\n", None)):
        digest = hashlib.sha256(text.encode()).hexdigest()
        (run / "report.json").write_text(json.dumps({"inputs": {"benches/../circuits/a.spice": digest,
                                                               "build/x.gds": "0" * 64}}))
        assert datasheet.run_commit(run, root=tmp_path) == found
    (run / "report.json").write_text("{not json")
    assert datasheet.run_commit(run, root=tmp_path) is None


# power-down

def wake_summary(values):
    row = Row(name="wake", figure="wake.wake_us", about="wake", unit="us", maximum=1)
    return datasheet.summarize(row, values, "met", SOURCE)


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_wake_corner(reverse):
    values = [Value("tt", 0.5566, "schematic"), Value("tt", 0.5917, "schematic"),
              Value("slow_hot", 0.6173, "schematic"), Value("slow_hot", 0.6648, "schematic"),
              Value("fast_cold", 0.4861, "schematic"), Value("fast_cold", 0.5135, "schematic")]
    values = values[::-1] if reverse else values
    slowest = datasheet.slowest_wake(wake_summary(values))
    assert (slowest.corner, slowest.folder, slowest.value) == ("slow_hot", "slow_hot", 0.6648)


def test_slowest_wake_of_one_corner_is_typical():
    slowest = datasheet.slowest_wake(wake_summary([Value("tt", 0.55, "schematic"), Value("tt", 0.59, "schematic")]))
    assert (slowest.folder, slowest.value) == ("tt", 0.59)
    row = Row(name="wake", figure="wake.wake_us", about="wake", unit="us", maximum=1)
    with pytest.raises(DatasheetError, match="no corner can be chosen"):
        datasheet.slowest_wake(datasheet.summarize(row, [], "not measured", SOURCE))


def test_wake_curves_and_edges(tmp_path):
    write_wake_curves(tmp_path)
    curves = datasheet.wake_curves(tmp_path, "slow_hot")
    assert list(curves) == [(0, 0), (0, 1), (63, 0), (63, 1)]
    for (code, side), (data, edge) in curves.items():
        assert edge == pytest.approx(1.002e-6)
        # out settles with the slow_hot time constant, 0.15 us
        time = edge + 0.15e-6
        final = 0.3 if side == 0 else 3.0
        out = np.interp(time, data[:, 0], data[:, 2])
        assert out - final == pytest.approx((1.65 - final) * np.exp(-1), rel=0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_wake_curve_taken_at_slowest_corner(runs, tmp_path, reverse):
    run = runs[0]
    if reverse:
        lines = (run / "spec/values.csv").read_text().splitlines()
        (run / "spec/values.csv").write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    for corner in ("tt", "fast_cold"):
        shutil.rmtree(run / "spec/wake" / corner)
    status, out = generate(runs, tmp_path)
    assert status == 0
    text = out.read_text()
    assert "Wake-up at slow_hot, the corner of the slowest wake-up (0.6648 us, dotted)" in text
    assert (out.parent / "datasheet/wake.png").stat().st_size < 80_000


def test_power_down_section(generated):
    text = generated[2]
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings.index("## Power-down") == headings.index("## Electrical characteristics") + 1
    section = text.split("## Power-down")[1].split("## Production trim")[0]
    assert "While enable is high the buffer runs" in section
    assert "no trim is repeated" in section

    assert table_row(text, "Wake-up time to within 1 mV") == [
        "Wake-up time to within 1 mV", "every corner", "at most 1", "0.5135 (fast_cold)", "0.5917",
        "0.6648 (slow_hot)", "us", "wake", SOURCE, "met"]
    assert table_row(text, "Leakage into out in power-down")[1:6] == ["tt only", "at most 10", "", "0.22", ""]
    assert table_row(text, "Leakage into out in power-down, every corner")[-1] == "reported"
    assert table_row(text, "Output device current with out driven by another source")[1] == "tt and slow_hot only"
    assert table_row(text, "Peak current into a short to avss through 1 Ohm at wake-up") == [
        "Peak current into a short to avss through 1 Ohm at wake-up", "every corner", "none", "16.4 (fast_cold)",
        "17.3", "18.1 (slow_hot)", "mA", "short", SOURCE, "reported"]
    assert section.count("| Steady current through out shorted to either rail |") == 1
    characteristics = text.split("## Electrical characteristics")[1].split("## Power-down")[0]
    assert "| Supply current in power-down |" not in characteristics
    assert "| Steady current through out shorted to either rail |" in characteristics

    assert table_row(text, "Time from the supply at 90 % to out within 1 mV")[1] == (
        "every corner, on a 2 us ramp of the supplies and the input (the ramp's tail, not the buffer's own start-up "
        "time, which is longer on a fast supply ramp)")
    assert "tail of that ramp" not in section
    assert "When avdd is switched on quickly with enable already high" in section
    assert "so the wake row's figure is the buffer's own" in section
    assert f"1 mV band (wake bench, {SOURCE}, the last sign-off run)" in section
    assert "(datasheet/wake.png)" in section
    assert "| enable | input | 0 or dvdd | high runs the buffer, low powers it down |" in text


@pytest.mark.parametrize("missing", ["wake", "pd_leakage", "startup", "short_circuit"])
def test_missing_row_fails(runs, tmp_path, capsys, missing):
    config = tmp_path / "config.toml"
    text = CONFIG.read_text()
    start = text.index(f'name = "{missing}"')
    end = text.find("[[spec]]", start)
    config.write_text(text[:text.rindex("[[spec]]", 0, start)] + (text[end:] if end > 0 else ""))
    write_values(runs[0], [value for value in VALUES if value[0] != missing])
    write_table(runs[0], config)
    status, out = generate(runs, tmp_path, "--config", str(config))
    assert status == 1
    assert f"has no row {missing}, which the datasheet needs" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name", ["wake", "pd_current"])
def test_power_down_row_without_figure_fails(runs, tmp_path, capsys, name):
    write_values(runs[0], [value for value in VALUES if value[0] != name])
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert f"{name} is met" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("log, message", [
    ("current_ma = 14.8\n", "0 peak_ma lines"),
    ("peak_ma = 17.3\npeak_ma = 17.4\n", "2 peak_ma lines"),
    ("peak_ma = high\n", "not a number"),
    ("peak_ma = nan\n", "not a finite number"),
])
def test_garbled_short_log_fails(runs, tmp_path, capsys, log, message):
    (runs[0] / "spec/short/slow_hot/run.log").write_text(log)
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_wake_curve_without_edge_fails(runs, tmp_path, capsys):
    path = runs[0] / "spec/wake/slow_hot/curve_wake_0_0.txt"
    time = np.linspace(0, 4e-6, 101)
    write_curve(path, ["time", "v(enable)", "v(out)"], [time, np.zeros_like(time), np.full_like(time, 1.65)])
    status, out = generate(runs, tmp_path)
    assert status == 1
    assert "v(enable) has no rising edge" in capsys.readouterr().err
    assert not (out.parent / "datasheet").exists()


def test_short_peak_not_measured_with_short_bench(runs, tmp_path):
    write_values(runs[0], [value for value in VALUES if value[0] != "short_circuit"])
    write_table(runs[0], CONFIG, {**STATUSES, "short_circuit": "not measured"})
    status, out = generate(runs, tmp_path)
    assert status == 0
    text = out.read_text()
    assert table_row(text, "Peak current into a short to avss through 1 Ohm at wake-up")[3:] == [
        "", "", "", "mA", "short", SOURCE, "not measured"]
    assert "The short_circuit row is not measured, because the short bench gave no figure" in text


# ports

def test_top_cell_pins():
    pins = datasheet.top_pins()
    assert pins[:3] == ["avdd", "avss", "dvdd"]
    assert "enable" in pins and "trim0" in pins


@pytest.mark.parametrize("line, message", [
    ("| enable | input | 0 or dvdd | high runs the buffer |\n", None),
    ("", "does not list enable of the top cell"),
    ("| enable, sleep | input | 0 or dvdd | power-down |\n", "lists sleep, which the top cell does not have"),
])
def test_ports_table_follows_top_cell(tmp_path, line, message):
    text = README.read_text()
    readme = tmp_path / "README.md"
    readme.write_text(text.replace("| enable | input | 0 or dvdd | high runs the buffer, low powers it down |\n", line))
    _, ports = datasheet.readme_parts(readme)
    pins = datasheet.top_pins()
    if message is None:
        datasheet.check_ports(ports, pins, readme)
    else:
        with pytest.raises(DatasheetError, match=message):
            datasheet.check_ports(ports, pins, readme)


def test_readme_without_enable_fails(runs, tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("\n".join(line for line in README.read_text().splitlines() if not line.startswith("| enable")))
    status, out = generate(runs, tmp_path, "--readme", str(readme))
    assert status == 1
    assert "does not list enable" in capsys.readouterr().err
    assert not out.exists()


def test_project_readme_lists_every_pin():
    _, ports = datasheet.readme_parts(datasheet.ROOT / "README.md")
    datasheet.check_ports(ports, datasheet.top_pins(), "README.md")
