import json
import math

import numpy as np
import pytest

from ocarail import model

VDD = 3.3


def make(gbw=40e6, gain=1e5, poles=(), zeros=(), rise=1e3, fall=1e3, offset=None, steps=(0.0,) * 6):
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
        noise_frequency=np.array([1e3, 1e6, 1e8]), noise_density=np.array([1e-7, 1.5e-8, 1.5e-8]))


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
