import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocarail import kit, model

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


def make(gbw=40e6, gain=1e5, poles=(), zeros=(), rise=1e3, fall=1e3, offset=None, steps=(0.0,) * 6, delay=0.4e-6):
    """Parameters of an ideal loop; slew rates in V/us, offset as a function of common mode."""
    levels = np.array([0.0, VDD])
    cms = np.linspace(0.0, VDD, 67)
    loop = model.Loop(VDD / 2, gain, gbw, np.array(zeros, dtype=complex), np.array(poles, dtype=complex))
    capacitance = np.full(2, 1e-12)
    return model.Parameters(
        vdd=VDD, loops=[loop],
        rise=model.Slew(levels, np.full(2, rise * 1e6 * 1e-12), capacitance),
        fall=model.Slew(levels, np.full(2, fall * 1e6 * 1e-12), capacitance),
        offset_cm=cms, offset=np.zeros_like(cms) if offset is None else offset(cms),
        trim_offset32=0.0, trim_steps=np.array(steps),
        noise_frequency=np.array([1e3, 1e6, 1e8]), noise_density=np.array([1e-7, 1.5e-8, 1.5e-8]),
        wake_delay=delay)


def step(parameters, start, final, stop=400e-9, edge=20e-9):
    source = model.ramp_source([(0, start), (edge, start), (edge + 1e-12, final), (1, final)])
    return model.transient(parameters, source, stop, parameters.loops[0], start=start, dense=0.02e-9)


def settle(time, vout, final, band, edge=20e-9):
    return model.settling_time(time, vout, edge, final, band)


# settling of known loops

def test_single_pole_settles_in_tau_ln_1000():
    parameters = make(gbw=40e6)
    time, vout = step(parameters, 1.0, 1.1)
    tau = 1 / (2 * math.pi * 40e6)
    assert settle(time, vout, 1.1, 1e-4) == pytest.approx(tau * math.log(1000), rel=0.03)


def test_single_pole_tracks_its_gbw():
    fast = step(make(gbw=80e6), 1.0, 1.1)
    slow = step(make(gbw=40e6), 1.0, 1.1)
    ratio = settle(*slow, 1.1, 1e-4) / settle(*fast, 1.1, 1e-4)
    assert ratio == pytest.approx(2.0, rel=0.03)


def test_critically_damped_two_pole_loop():
    # p2 = 4 wu gives a double closed-loop pole at 2 wu, error (1 + x) exp(-x)
    wu = 2 * math.pi * 20e6
    parameters = make(gbw=20e6, poles=[-4 * wu])
    time, vout = step(parameters, 1.0, 1.1)
    x = 9.2334  # (1 + x) exp(-x) = 1e-3
    assert (1 + x) * math.exp(-x) == pytest.approx(1e-3, rel=1e-3)
    assert settle(time, vout, 1.1, 1e-4) == pytest.approx(x / (2 * wu), rel=0.03)


def test_low_phase_margin_rings_longer():
    wu = 2 * math.pi * 20e6
    damped = step(make(gbw=20e6, poles=[-4 * wu]), 1.0, 1.1)
    ringing = step(make(gbw=20e6, poles=[-1 * wu]), 1.0, 1.1)
    # p2 = wu: damping 0.5, overshoot exp(-pi / sqrt(3)) of the step
    assert (np.max(ringing[1]) - 1.0) / 0.1 - 1 == pytest.approx(math.exp(-math.pi / math.sqrt(3)), rel=0.03)
    assert np.max(damped[1]) < 1.1001
    assert settle(*ringing, 1.1, 1e-4) > 1.5 * settle(*damped, 1.1, 1e-4)


# slewing on each edge

def slew_rate(time, vout, low, high):
    span = high - low
    lower, upper = low + 0.2 * span, low + 0.8 * span
    rising = vout[-1] > vout[0]
    values = vout if rising else -vout
    first = np.interp(lower if rising else -upper, values, time)
    second = np.interp(upper if rising else -lower, values, time)
    return 0.6 * span / (second - first)


@pytest.mark.parametrize("rise, fall", [(40.0, 20.0), (20.0, 40.0)])
def test_slew_limited_edges_take_their_own_rate(rise, fall):
    parameters = make(gbw=200e6, rise=rise, fall=fall)
    up = step(parameters, 0.5, 2.5, stop=300e-9)
    down = step(parameters, 2.5, 0.5, stop=300e-9)
    assert slew_rate(*up, 0.5, 2.5) == pytest.approx(rise * 1e6, rel=0.03)
    assert slew_rate(*down, 0.5, 2.5) == pytest.approx(fall * 1e6, rel=0.03)


def test_excess_current_speeds_only_its_window():
    parameters = make(gbw=200e6, rise=20.0, fall=20.0)
    plain = step(parameters, 0.5, 2.5, stop=300e-9)
    # 20 uA more into 1 pF for the first 20 ns after the edge adds 0.4 V
    parameters.rise.excess_time = np.array([0.0, 20e-9, 20.001e-9])
    parameters.rise.excess = np.array([20e-6, 20e-6, 0.0])
    source = model.ramp_source([(0, 0.5), (20e-9, 0.5), (20.001e-9, 2.5), (1, 2.5)])
    time, vout = model.transient(parameters, source, 300e-9, parameters.loops[0], start=0.5, edge=20e-9,
                                 dense=0.02e-9)
    lead = np.interp(1.5, vout, time)
    assert np.interp(1.5, plain[1], plain[0]) - lead == pytest.approx(20e-9, rel=0.1)


# offset, trim and noise

def test_closed_loop_offset_follows_the_measured_curve():
    parameters = make(gain=1e4, offset=lambda cm: 1e-3 * (cm - 1.0))
    time, vout = step(parameters, 2.0, 2.0, stop=50e-9)
    assert vout[-1] - 2.0 == pytest.approx(1e-3, rel=0.02)


def test_trim_steps_add_by_bit():
    steps = (16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3)
    parameters = make(steps=steps)
    assert parameters.trim_shift(32) == 0.0
    assert parameters.trim_shift(33) == pytest.approx(0.5e-3)
    assert parameters.trim_shift(0) == pytest.approx(-16e-3)
    assert parameters.trim_shift(63) == pytest.approx(15.5e-3)
    with pytest.raises(ValueError):
        parameters.trim_shift(64)


def test_trim_code_moves_the_output():
    parameters = make(gain=1e5, steps=(16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3))
    source = lambda t: 1.5
    _, low = model.transient(parameters, source, 20e-9, parameters.loops[0], code=0)
    _, high = model.transient(parameters, source, 20e-9, parameters.loops[0], code=63)
    assert high[-1] - low[-1] == pytest.approx(31.5e-3, rel=0.01)


def test_noise_interpolates_in_log_log():
    parameters = make()
    assert parameters.noise(1e6) == pytest.approx(1.5e-8)
    assert parameters.noise(math.sqrt(1e3 * 1e6)) == pytest.approx(math.sqrt(1e-7 * 1.5e-8), rel=1e-6)


# distortion

def test_cubic_gives_its_known_thd():
    amplitude, a, periods, points = 1.0, 0.01, 4, 256
    x = amplitude * np.sin(2 * np.pi * np.arange(periods * points) / points)
    third = a * amplitude ** 3 / 4
    expected = 20 * math.log10(third / (amplitude + 3 * third))
    assert model.harmonic_distortion(x + a * x ** 3, periods) == pytest.approx(expected, abs=0.01)
    assert model.harmonic_distortion(x, periods) < -200


def test_thd_of_a_cubic_offset_through_the_model():
    # small enough that the output's own cubic term, a^2 and above, stays below 0.1 dB
    a = 0.001
    parameters = make(gbw=100e6, gain=1e6, offset=lambda cm: a * (cm - VDD / 2) ** 3)
    third = a / 4
    expected = 20 * math.log10(third / (1 + 3 * third))
    assert model.thd(parameters) == pytest.approx(expected, abs=0.1)


def test_distortion_needs_a_whole_record():
    with pytest.raises(ValueError):
        model.harmonic_distortion(np.zeros(10), 4)
    with pytest.raises(ValueError):
        model.harmonic_distortion(np.full(4000, np.nan), 4)


# settling-time measurement

def test_settling_time_of_a_known_exponential():
    time = np.linspace(0, 1e-6, 10001)
    rise = 1 - np.exp(-time / 50e-9)
    fall = np.exp(-time / 25e-9)
    assert model.settling_time(time, rise, 0.0, 1.0, 1e-3) == pytest.approx(50e-9 * math.log(1000), rel=1e-3)
    assert model.settling_time(time, fall, 0.0, 0.0, 1e-3) == pytest.approx(25e-9 * math.log(1000), rel=1e-3)


def test_settling_time_rejects_bad_records():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        model.settling_time(time, np.zeros(10), 0.0, 0.0, 1e-3)
    with pytest.raises(ValueError):
        model.settling_time(time, np.full(11, np.nan), 0.0, 0.0, 1e-3)
    assert math.isnan(model.settling_time(time, np.ones(11), 0.0, 0.0, 1e-3))


# open-loop fit

def test_fit_recovers_a_known_two_pole_loop():
    frequency = np.logspace(1, math.log10(3e9), 380)
    s = 2j * np.pi * frequency
    gain, gbw, p2, zero = 1e5, 40e6, 2 * np.pi * 150e6, 2 * np.pi * 400e6
    p1 = 2 * np.pi * gbw / gain
    response = gain / (1 + s / p1) * (1 + s / zero) / (1 + s / p2)
    loop, error = model.fit_loop(1.65, frequency, response)
    assert loop.gain == pytest.approx(gain, rel=1e-3)
    assert loop.gbw_hz == pytest.approx(gbw, rel=1e-3)
    assert error < 1e-3
    assert np.allclose(loop.response(frequency), response, rtol=1e-3)


def test_fit_refuses_a_short_record():
    with pytest.raises(model.ParameterError):
        model.fit_loop(1.65, np.logspace(1, 2, 5), np.ones(5, dtype=complex))


# parameter files

def test_parameters_survive_a_round_trip(tmp_path):
    parameters = make(poles=[-1e9 + 1e9j, -1e9 - 1e9j], zeros=[3e9])
    parameters.rise.excess_time = np.array([0.0, 1e-8])
    parameters.rise.excess = np.array([1e-5, 0.0])
    path = tmp_path / "parameters.json"
    model.save(parameters, path)
    again = model.load(path)
    assert again.loops[0].gbw_hz == parameters.loops[0].gbw_hz
    assert np.allclose(again.loops[0].poles, parameters.loops[0].poles)
    assert np.allclose(again.rise.excess, parameters.rise.excess)
    assert again.fall.excess_time is None
    assert again.wake_delay == parameters.wake_delay


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no parameter file"):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"vdd": 3.3, "loops": [')
    with pytest.raises(model.ParameterError, match="unreadable"):
        model.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("trim"), "trim: no offset32"),
    (lambda r: r["trim"].update(steps=[1, 2, 3]), "not 6"),
    (lambda r: r["slew"]["rise"].update(current=["fast", 1e-4]), "not a list of numbers"),
    (lambda r: r["slew"]["fall"].update(current=[1e-4, -1e-4]), "positive"),
    (lambda r: r["loops"][0].update(poles=[[1e9, 0.0]]), "left half-plane"),
    (lambda r: r.update(loops=[]), "no open-loop"),
    (lambda r: r.update(vdd="three"), "not a number"),
    (lambda r: r.pop("wake"), "wake: no delay"),
    (lambda r: r["wake"].update(delay="soon"), "wake: delay is not a number"),
    (lambda r: r["wake"].update(delay=-4e-7), "out of range"),
])
def test_incomplete_parameters_fail(tmp_path, change, message):
    record = model.to_record(make(poles=[-1e9]))
    change(record)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.ParameterError, match=message):
        model.load(path)


@pytest.mark.parametrize("rise, fall", [(40e6, 20e6), (20e6, 40e6)])
def test_edge_slew_of_known_ramps(rise, fall):
    time = np.linspace(0, 400e-9, 40001)
    up = np.clip(0.3 + rise * (time - 50e-9), 0.3, 2.7) * (time >= 50e-9) + 0.3 * (time < 50e-9)
    down = np.clip(2.7 - fall * (time - 50e-9), 0.3, 2.7) * (time >= 50e-9) + 2.7 * (time < 50e-9)
    assert model.edge_slew(time, up, 50e-9, 0.3, 2.7) == pytest.approx(rise, rel=1e-3)
    assert model.edge_slew(time, down, 50e-9, 2.7, 0.3) == pytest.approx(fall, rel=1e-3)


def test_edge_slew_needs_the_whole_edge():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        model.edge_slew(time, np.full(101, 0.3), 10e-9, 0.3, 2.7)
    with pytest.raises(ValueError):
        model.edge_slew(time, np.zeros(50), 10e-9, 0.3, 2.7)


# wake-up from power-down

def test_linear_wake_is_the_delay_and_the_loop_settling():
    # slewing far above wu times the step, so out settles as exp(-wu t) from mid-supply
    parameters = make(gbw=40e6, rise=1e5, fall=1e5, delay=0.4e-6)
    tau = 1 / (2 * math.pi * 40e6)
    for level in (0.3, VDD - 0.3):
        expected = 0.4e-6 + tau * math.log(abs(level - VDD / 2) / 1e-3)
        assert model.wake(parameters, level) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(40.0, 20.0), (20.0, 40.0)])
def test_slewed_wake_takes_each_edge_at_its_rate(rise, fall):
    parameters = make(gbw=200e6, rise=rise, fall=fall, delay=0.3e-6)
    span = VDD / 2 - 0.3
    up = model.wake(parameters, VDD - 0.3) - 0.3e-6
    down = model.wake(parameters, 0.3) - 0.3e-6
    # slewing all the way, then a few linear time constants
    assert span / (rise * 1e6) < up < span / (rise * 1e6) + 10e-9
    assert span / (fall * 1e6) < down < span / (fall * 1e6) + 10e-9


def test_wake_starts_from_mid_supply_and_ends_on_the_trimmed_level():
    parameters = make(gain=1e5, rise=1e5, fall=1e5, steps=(16e-3, 8e-3, 4e-3, 2e-3, 1e-3, 0.5e-3))
    time, vout = model.transient(parameters, lambda t: 0.3, 200e-9, parameters.loops[0], code=0, held=VDD / 2)
    assert vout[0] == pytest.approx(VDD / 2, abs=1e-9)
    assert vout[-1] == pytest.approx(0.3 - 16e-3, abs=1e-4)
    assert model.settled_output(parameters, 0.3, 0) == pytest.approx(vout[-1], abs=1e-6)


def test_wake_refuses_a_run_that_does_not_settle():
    parameters = make(gbw=200e6, rise=1.0, fall=1.0)
    with pytest.raises(ValueError, match="not settled"):
        model.wake(parameters, 0.3, stop=0.2e-6)


def test_crossing_takes_the_edge_asked_for():
    time = np.linspace(0, 4e-6, 4001)
    # falls through 1 V at 1.5 us, rises through it at 3 us
    value = np.interp(time, [0, 1e-6, 2e-6, 2.5e-6, 3.5e-6], [2.0, 2.0, 0.0, 0.0, 2.0])
    assert model.crossing(time, value, 1.0) == pytest.approx(3e-6, abs=1e-12)
    assert model.crossing(time, value, 1.0, rising=False) == pytest.approx(1.5e-6, abs=1e-12)
    assert model.crossing(time, value, 0.5) == pytest.approx(2.75e-6, abs=1e-12)
    with pytest.raises(ValueError, match="does not fall"):
        model.crossing(time, value, 1.0, rising=False, after=2e-6)


def test_crossing_needs_a_whole_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        model.crossing(time, np.zeros(10), 0.5)
    with pytest.raises(ValueError):
        model.crossing(time, np.full(11, np.nan), 0.5)
    with pytest.raises(ValueError, match="does not rise"):
        model.crossing(time, np.ones(11), 0.5)


def wake_record(delay=0.4e-6, tau=40e-9, start=1.65, final=0.3):
    """enable rising at 1 us, the release line after delay, out held until then and settling after."""
    time = np.linspace(0, 4e-6, 40001)
    enable = np.interp(time, [0, 1e-6, 1.001e-6, 4e-6], [0, 0, 1.8, 1.8])
    release = np.interp(time, [0, 1.0005e-6 + delay - 1e-9, 1.0005e-6 + delay + 1e-9, 4e-6], [0, 0, 3.3, 3.3])
    since = np.clip(time - 1.0005e-6 - delay, 0, None)
    vout = final + (start - final) * np.exp(-since / tau)
    return time, enable, release, vout


@pytest.mark.parametrize("delay", [0.3e-6, 0.45e-6])
def test_release_delay_of_a_known_record(delay):
    time, enable, release, _ = wake_record(delay=delay)
    assert model.release_delay(time, enable, release, 0.9, 1.65) == pytest.approx(delay, abs=1e-10)


def test_release_delay_takes_the_rise_after_enable():
    time, enable, release, _ = wake_record()
    # a release line that falls at enable instead of rising is refused
    with pytest.raises(ValueError, match="does not rise"):
        model.release_delay(time, enable, 3.3 - release, 0.9, 1.65)
    # a glitch before enable is not the release
    glitch = release + 3.3 * ((time > 0.2e-6) & (time < 0.3e-6))
    assert model.release_delay(time, enable, glitch, 0.9, 1.65) == pytest.approx(0.4e-6, abs=1e-10)


@pytest.mark.parametrize("start, final", [(1.65, 0.3), (1.65, 3.0)])
def test_wake_time_of_a_known_record(start, final):
    time, enable, _, vout = wake_record(start=start, final=final)
    expected = 0.4e-6 + 40e-9 * math.log(abs(start - final) / 1e-3)
    assert model.wake_time(time, vout, enable, 0.9, (3.5e-6, 4e-6), 1e-3) == pytest.approx(expected, abs=0.1e-9)


def test_wake_time_refuses_bad_records():
    time, enable, _, vout = wake_record()
    with pytest.raises(ValueError, match="final window"):
        model.wake_time(time[:30000], vout[:30000], enable[:30000], 0.9, (3.5e-6, 4e-6), 1e-3)
    with pytest.raises(ValueError, match="does not rise"):
        model.wake_time(time, vout, np.zeros_like(enable), 0.9, (3.5e-6, 4e-6), 1e-3)
    with pytest.raises(ValueError):
        model.wake_time(time, np.where(time > 2e-6, np.nan, vout), enable, 0.9, (3.5e-6, 4e-6), 1e-3)
    # still falling through the final window
    drifting = vout - 10e-3 * time / 1e-6
    with pytest.raises(ValueError, match="never settles"):
        model.wake_time(time, drifting, enable, 0.9, (3.5e-6, 4e-6), 1e-3)


# model bench

@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_wake_records(folder, cases):
    for name, level, code in cases:
        time, enable, _, vout = wake_record(final=level, delay=0.4e-6 if code == 0 else 0.45e-6)
        np.savetxt(folder / f"wake_{name}_code{code}.txt", np.column_stack([time, vout, enable]))


def test_bench_reads_each_wake_case(tmp_path, bench):
    cases = bench.wake_cases(VDD)
    assert [(name, code) for name, _, code in cases] == [("low", 0), ("high", 0), ("low", 63), ("high", 63)]
    assert [level for _, level, _ in cases] == pytest.approx([0.3, 3.0, 0.3, 3.0])
    write_wake_records(tmp_path, cases)
    figures = bench.wake_figures(tmp_path, VDD, 1.8)
    for name, level, code in cases:
        delay = 0.4e-6 if code == 0 else 0.45e-6
        expected = delay + 40e-9 * math.log(abs(1.65 - level) / 1e-3)
        assert figures[name, level, code] == pytest.approx(expected, abs=0.1e-9)


def test_bench_refuses_a_missing_or_garbled_wake_record(tmp_path, bench):
    cases = bench.wake_cases(VDD)
    write_wake_records(tmp_path, cases)
    (tmp_path / "wake_high_code63.txt").unlink()
    with pytest.raises(bench.BenchError, match="wake_high_code63"):
        bench.wake_figures(tmp_path, VDD, 1.8)
    (tmp_path / "wake_high_code63.txt").write_text("1e-9 1.65\n2e-9 garbled\n")
    with pytest.raises(bench.BenchError, match="wake_high_code63"):
        bench.wake_figures(tmp_path, VDD, 1.8)


def test_bench_reads_the_release(tmp_path, bench):
    time, enable, release, _ = wake_record(delay=0.42e-6)
    np.savetxt(tmp_path / "release.txt", np.column_stack([time, enable, release]))
    assert bench.release_figure(tmp_path, VDD, 1.8) == pytest.approx(0.42e-6, abs=1e-10)
    np.savetxt(tmp_path / "release.txt", np.column_stack([time, enable, np.zeros_like(time)]))
    with pytest.raises(bench.BenchError, match="release.txt"):
        bench.release_figure(tmp_path, VDD, 1.8)


def test_bench_decks_raise_enable_only_where_asked(bench):
    tied = bench.deck("t", "h", "n", ["r1 a 0 1"], ["op"])
    woken = bench.deck("t", "h", "n", ["r1 a 0 1"], ["op"], enable=bench.enable_step(1.8))
    assert "ven enable dvdd 0" in tied.splitlines()
    assert "ven enable dvdd 0" not in woken.splitlines()
    assert "ven enable_source 0 pwl(0 0 5e-07 0 5.01e-07 1.8)" in woken.splitlines()


def test_bench_fails_when_a_simulation_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(kit.header(temp=25))
    environment = os.environ | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(ROOT / "tests/cases/divider.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.8"}
    done = subprocess.run([sys.executable, ROOT / "benches/model.py"], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=300)
    assert done.returncode != 0
    assert "model bench" in done.stderr
    assert " = " not in done.stdout


def fake_runs(bench, monkeypatch, folder, failing=None):
    """The bench's main with made-up parameters and records in place of ngspice."""
    for name, value in (("DIR", folder), ("HEADER", folder / "h"), ("NETLIST", folder / "n"), ("VDD", VDD),
                        ("DVDD", 1.8)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(bench, "parameters_from_runs", lambda *args: (make(rise=40.0, fall=20.0), [(32, 0.0)], 0.0))

    def simulate(folder, name, text):
        if name == failing:
            raise bench.BenchError(f"{name}: ngspice failed (Error: no such vector)")
        if name == "step":
            time = np.arange(0, 5.5e-6, 1e-9)
            rise = 1 - np.exp(-np.clip(time - 0.5005e-6, 0, None) / 10e-9)
            fall = 1 - np.exp(-np.clip(time - 3.0005e-6, 0, None) / 10e-9)
            np.savetxt(folder / "step.txt", np.column_stack([time, 0.3 + 2.4 * (rise - fall)]))
        if name == "wake":
            write_wake_records(folder, bench.wake_cases(VDD))
        return ""

    monkeypatch.setattr(bench, "simulate", simulate)


def test_bench_prints_each_wake_case(tmp_path, bench, monkeypatch, capsys):
    fake_runs(bench, monkeypatch, tmp_path)
    bench.main()
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    wake = [(name, float(value)) for name, value in lines if name.startswith("wake_")]
    assert wake[0] == ("wake_delay_us", 0.4)
    parameters = make(rise=40.0, fall=20.0)
    for index, (side, level, code) in enumerate(bench.wake_cases(VDD)):
        (tran_name, tran), (model_name, modelled), (error_name, error) = wake[1 + 3 * index:4 + 3 * index]
        assert (tran_name, model_name, error_name) == (f"wake_{side}_code{code}_transistor_us",
                                                      f"wake_{side}_code{code}_model_us", "wake_error_pct")
        delay = 0.4e-6 if code == 0 else 0.45e-6
        assert tran == pytest.approx((delay + 40e-9 * math.log(abs(1.65 - level) / 1e-3)) * 1e6, abs=1e-4)
        assert modelled == pytest.approx(model.wake(parameters, level, code) * 1e6, abs=1e-4)
        assert error == pytest.approx(abs(modelled - tran) / tran * 100, abs=0.02)


def test_bench_exits_when_the_wake_deck_fails(tmp_path, bench, monkeypatch, capsys):
    fake_runs(bench, monkeypatch, tmp_path, failing="wake")
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert "wake: ngspice failed" in str(stop.value.code)
    assert " = " not in capsys.readouterr().out
