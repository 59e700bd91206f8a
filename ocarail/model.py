"""Behavioural model of the ocarail buffer in unity gain.

The open loop is a leaky integrator, whose drive saturates at the slewing current of the summing
stage, followed by the high-frequency part G(s) of the measured open-loop response:

    dx/dt = -p1 x + SR tanh(wu vd / SR),   vd = vin - vout + vos(vout) + trim(code)
    vout  = G(s) x,                         G(0) = 1

with wu = 2 pi GBW and p1 = wu / A0. A0, GBW and G(s) come from the open-loop AC at each common
mode, SR = I / C on each edge from the slewing current and capacitance at each output level, vos
from the DC sweep over common mode, the trim steps from the code runs, and the wake-up delay from
the release of the output stage after enable rises.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.integrate import solve_ivp

NS = 1e-9
CODE_BITS = 6
MID_CODE = 32


class ParameterError(ValueError):
    """A parameter file or record that is missing, incomplete or unreadable."""


# parameters

@dataclass
class Loop:
    """Open loop at one common mode: DC gain, gain-bandwidth and G(s) as zeros and poles in rad/s."""

    cm: float
    gain: float
    gbw_hz: float
    zeros: np.ndarray
    poles: np.ndarray

    @property
    def p1(self):
        return 2 * math.pi * self.gbw_hz / self.gain

    def response(self, frequency):
        """Open-loop gain A(j 2 pi f)."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.gain / (1 + s / self.p1) * high_frequency(self.zeros, self.poles, s)


@dataclass
class Slew:
    """Slewing current and capacitance against output level, for one edge."""

    level: np.ndarray
    current: np.ndarray
    capacitance: np.ndarray
    excess_time: np.ndarray = None
    excess: np.ndarray = None

    def rate(self, vout, since=None):
        """Slew rate in V/s at an output level, a time `since` after the input edge."""
        current = np.interp(vout, self.level, self.current)
        if since is not None and self.excess_time is not None:
            current = current + np.interp(since, self.excess_time, self.excess, left=0.0, right=0.0)
        return current / np.interp(vout, self.level, self.capacitance)


@dataclass
class Parameters:
    vdd: float
    loops: list
    rise: Slew
    fall: Slew
    offset_cm: np.ndarray
    offset: np.ndarray
    trim_offset32: float
    trim_steps: np.ndarray
    noise_frequency: np.ndarray
    noise_density: np.ndarray
    wake_delay: float

    def loop(self, cm):
        """The open loop measured at the common mode nearest to cm."""
        return min(self.loops, key=lambda loop: abs(loop.cm - cm))

    def gain(self, cm):
        cms = [loop.cm for loop in self.loops]
        return float(np.interp(cm, cms, [loop.gain for loop in self.loops]))

    def gbw_hz(self, cm):
        cms = [loop.cm for loop in self.loops]
        return float(np.interp(cm, cms, [loop.gbw_hz for loop in self.loops]))

    def input_offset(self, cm):
        """Input-referred offset that gives the measured closed-loop offset with the finite gain."""
        closed = np.interp(cm, self.offset_cm, self.offset)
        gain = self.gain(cm)
        return closed * (1 + 1 / gain) + cm / gain

    def trim_shift(self, code):
        """Offset shift of a code against the mid code, from the measured bit steps."""
        return float(np.dot(code_bits(code) - code_bits(MID_CODE), self.trim_steps))

    def noise(self, frequency):
        """Input noise density in V/rtHz, interpolated in log-log."""
        return float(np.exp(np.interp(math.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density))))


def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** CODE_BITS - 1}")
    return np.array([(code >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1)], dtype=float)


def high_frequency(zeros, poles, s):
    """G(s) with G(0) = 1."""
    value = np.ones_like(s, dtype=complex)
    for zero in zeros:
        value = value * (1 - s / zero)
    for pole in poles:
        value = value / (1 - s / pole)
    return value


def _array(record, key, where, length=None):
    try:
        value = np.asarray(record[key], dtype=float)
    except KeyError:
        raise ParameterError(f"{where}: no {key}") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} is not a list of numbers") from None
    if value.ndim != 1 or value.size == 0 or not np.all(np.isfinite(value)):
        raise ParameterError(f"{where}: {key} must be a non-empty list of finite numbers")
    if length is not None and value.size != length:
        raise ParameterError(f"{where}: {key} has {value.size} values, not {length}")
    return value


def _number(record, key, where, positive=False):
    try:
        value = float(record[key])
    except KeyError:
        raise ParameterError(f"{where}: no {key}") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ParameterError(f"{where}: {key} = {value} is out of range")
    return value


def _roots(record, key, where):
    try:
        pairs = [complex(float(re), float(im)) for re, im in record[key]]
    except KeyError:
        raise ParameterError(f"{where}: no {key}") from None
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} must be a list of [real, imaginary] pairs") from None
    return np.array(pairs, dtype=complex)


def _slew(record, where):
    level = _array(record, "level", where)
    current = _array(record, "current", where, level.size)
    capacitance = _array(record, "capacitance", where, level.size)
    if np.any(np.diff(level) <= 0):
        raise ParameterError(f"{where}: levels must rise")
    if np.any(current <= 0) or np.any(capacitance <= 0):
        raise ParameterError(f"{where}: slewing current and capacitance must be positive")
    if "excess_time" not in record and "excess" not in record:
        return Slew(level, current, capacitance)
    since = _array(record, "excess_time", where)
    if np.any(np.diff(since) <= 0):
        raise ParameterError(f"{where}: excess times must rise")
    return Slew(level, current, capacitance, since, _array(record, "excess", where, since.size))


def from_record(record):
    """Parameters from a dictionary as written by to_record. Raises ParameterError."""
    if not isinstance(record, dict):
        raise ParameterError("parameters: not a table")
    loops = []
    for index, item in enumerate(record.get("loops") or []):
        where = f"loops[{index}]"
        poles = _roots(item, "poles", where)
        if np.any(poles.real >= 0):
            raise ParameterError(f"{where}: a pole of G(s) is not in the left half-plane")
        loops.append(Loop(_number(item, "cm", where), _number(item, "gain", where, True),
                          _number(item, "gbw_hz", where, True), _roots(item, "zeros", where), poles))
    if not loops:
        raise ParameterError("parameters: no open-loop records")
    loops.sort(key=lambda loop: loop.cm)

    offset = record.get("offset") or {}
    trim = record.get("trim") or {}
    noise = record.get("noise") or {}
    slew = record.get("slew") or {}
    offset_cm = _array(offset, "cm", "offset")
    if np.any(np.diff(offset_cm) <= 0):
        raise ParameterError("offset: common modes must rise")
    frequency = _array(noise, "frequency", "noise")
    density = _array(noise, "density", "noise", frequency.size)
    if np.any(frequency <= 0) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ParameterError("noise: frequencies must rise and densities be positive")
    return Parameters(
        vdd=_number(record, "vdd", "parameters", True),
        loops=loops,
        rise=_slew(slew.get("rise") or {}, "slew.rise"),
        fall=_slew(slew.get("fall") or {}, "slew.fall"),
        offset_cm=offset_cm,
        offset=_array(offset, "offset", "offset", offset_cm.size),
        trim_offset32=_number(trim, "offset32", "trim"),
        trim_steps=_array(trim, "steps", "trim", CODE_BITS),
        noise_frequency=frequency,
        noise_density=density,
        wake_delay=_number(record.get("wake") or {}, "delay", "wake", True),
    )


def to_record(parameters):
    pairs = lambda roots: [[float(root.real), float(root.imag)] for root in roots]
    def slew(edge):
        record = {"level": edge.level.tolist(), "current": edge.current.tolist(),
                  "capacitance": edge.capacitance.tolist()}
        if edge.excess_time is not None:
            record.update(excess_time=edge.excess_time.tolist(), excess=edge.excess.tolist())
        return record

    return {
        "vdd": parameters.vdd,
        "loops": [{"cm": loop.cm, "gain": loop.gain, "gbw_hz": loop.gbw_hz,
                   "zeros": pairs(loop.zeros), "poles": pairs(loop.poles)} for loop in parameters.loops],
        "slew": {"rise": slew(parameters.rise), "fall": slew(parameters.fall)},
        "offset": {"cm": parameters.offset_cm.tolist(), "offset": parameters.offset.tolist()},
        "trim": {"offset32": parameters.trim_offset32, "steps": parameters.trim_steps.tolist()},
        "noise": {"frequency": parameters.noise_frequency.tolist(), "density": parameters.noise_density.tolist()},
        "wake": {"delay": parameters.wake_delay},
    }


def load(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no parameter file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: unreadable ({error})") from None
    return from_record(record)


def save(parameters, path):
    Path(path).write_text(json.dumps(to_record(parameters), indent=1) + "\n")


def fit_loop(cm, frequency, response, orders=((1, 2), (2, 3), (3, 4)), tolerance=0.02):
    """Open loop from an AC run: A0 at the lowest frequency, GBW from the -20 dB/decade band,
    and G(s) = A(s) (1 + s/p1) / A0 fitted above 1 MHz by Sanathanan-Koerner iteration.

    The lowest order whose closed-loop response A/(1+A) stays within the tolerance of the
    measured one, with every pole in the left half-plane, is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 20 or frequency.size != response.size or not np.all(np.isfinite(response)):
        raise ParameterError(f"open loop at {cm:g} V: the AC record is short or not finite")
    gain = abs(response[0])
    integrator = (frequency > 1e5) & (frequency < 1e6)
    if gain < 100 or not np.any(integrator):
        raise ParameterError(f"open loop at {cm:g} V: no DC gain or no integrator band in the record")
    gbw = float(np.median(np.abs(response[integrator]) * frequency[integrator]))
    p1 = 2 * math.pi * gbw / gain
    s = 2j * math.pi * frequency
    g = response * (1 + s / p1) / gain

    band = (frequency >= 1e6) & (frequency <= 1e9)
    closed = response / (1 + response)
    check = (frequency > 1e3) & (frequency < 1e9)
    best = None
    for zero_count, pole_count in orders:
        zeros, poles = _fit_high_frequency(s[band], g[band], 1 / np.abs(1 + response[band]), zero_count, pole_count)
        if np.any(poles.real >= 0):
            continue
        model = gain / (1 + s / p1) * high_frequency(zeros, poles, s)
        error = float(np.max(np.abs(model / (1 + model) - closed)[check]))
        if best is None or error < best[0]:
            best = (error, zeros, poles)
        if error <= tolerance:
            break
    if best is None:
        raise ParameterError(f"open loop at {cm:g} V: no stable fit of G(s)")
    return Loop(cm, gain, gbw, best[1], best[2]), best[0]


def _fit_high_frequency(s, g, weight, zero_count, pole_count, iterations=40, scale=2 * math.pi * 1e8):
    """Zeros and poles of N(s)/D(s) with N(0) = D(0) = 1, fitted to g(s)."""
    x = s / scale
    relax = np.ones(x.size)
    for _ in range(iterations):
        columns = [x ** k for k in range(1, zero_count + 1)] + [-g * x ** k for k in range(1, pole_count + 1)]
        matrix = np.array(columns).T * (relax * weight)[:, None]
        target = (g - 1) * relax * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = np.concatenate([[1.0], solution[:zero_count]])
        denominator = np.concatenate([[1.0], solution[zero_count:]])
        relax = 1 / np.abs(np.polyval(denominator[::-1], x))
    return np.roots(numerator[::-1]) * scale, np.roots(denominator[::-1]) * scale


# transient

def _state_space(loop):
    """G(s) as a real state-space system in nanoseconds."""
    zeros, poles = loop.zeros * NS, loop.poles * NS
    if poles.size == 0:
        return np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
    gain = np.real(np.prod(-poles) / np.prod(-zeros)) if zeros.size else np.real(np.prod(-poles))
    a, b, c, d = signal.zpk2ss(zeros, poles, gain)
    return np.real(a), np.real(b).ravel(), np.real(c).ravel(), float(np.real(d).ravel()[0]) if np.size(d) else 0.0


def settled_output(parameters, vin, code=MID_CODE, guess=None):
    """Unity-gain output settled on a constant input, with the offset and the finite gain."""
    trim = parameters.trim_shift(code)
    vout = vin if guess is None else guess
    for _ in range(20):
        gain = parameters.gain(vout)
        vout = gain / (1 + gain) * (vin + parameters.input_offset(vout) + trim)
    return vout


def transient(parameters, source, stop, loop, code=MID_CODE, start=None, edge=None, held=None, max_step=0.5e-9,
              dense=0.1e-9):
    """Unity-gain output for an input source(t) in volts, from t = 0 to stop in seconds.

    The loop's G(s) serves the whole run, so a run covers one edge or one common-mode region.
    The run starts settled on the input at t = 0, with start as the first guess of that level, or,
    when held is given, from the output held at that level as a power-down leaves it.
    """
    a, b, c, d = _state_space(loop)
    trim = parameters.trim_shift(code)

    def drive(vd, vout, t):
        wu = 2 * math.pi * parameters.gbw_hz(vout) * NS
        slew = parameters.rise if vd >= 0 else parameters.fall
        rate = slew.rate(vout, None if edge is None else t * NS - edge) * NS
        return rate * math.tanh(wu * vd / rate), wu / parameters.gain(vout)

    def output(y):
        return float(c @ y[1:] + d * y[0])

    def derivative(t, y):
        vout = output(y)
        vd = source(t * NS) - vout + parameters.input_offset(vout) + trim
        push, leak = drive(vd, vout, t)
        dx = push - leak * y[0]
        return np.concatenate([[dx], a @ y[1:] + b * y[0]])

    # x equals the output, G's states at their DC values for it
    x0 = settled_output(parameters, source(0.0), code, start) if held is None else held
    states = -np.linalg.solve(a, b) * x0 if b.size else np.zeros(0)
    y0 = np.concatenate([[x0], states])

    times = np.arange(0.0, stop / NS + dense / NS / 2, dense / NS)
    solution = solve_ivp(derivative, (0.0, times[-1]), y0, t_eval=times, max_step=max_step / NS,
                         method="LSODA", rtol=1e-7, atol=1e-9)
    if not solution.success:
        raise RuntimeError(f"model transient failed: {solution.message}")
    vout = c @ solution.y[1:] + d * solution.y[0]
    return solution.t * NS, vout


def wake(parameters, level, code=MID_CODE, band=1e-3, stop=1e-6):
    """Time from enable to the output within band of its final value: the release delay, then the
    large-signal response from out held at mid-supply to the input level."""
    time, vout = transient(parameters, lambda t: level, stop, parameters.loop(level), code=code,
                           held=parameters.vdd / 2)
    final = settled_output(parameters, level, code)
    settling = settling_time(time, vout, 0.0, final, band)
    if not math.isfinite(settling):
        raise ValueError(f"model wake-up to {level:g} V: not settled within {stop * 1e6:g} us")
    return parameters.wake_delay + settling


def settling_time(time, value, edge, final, band):
    """Time from the edge until the value last leaves final +- band; nan if it never enters."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("settling time: the waveform is empty, uneven or not finite")
    after = time >= edge
    outside = np.flatnonzero(after & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return math.nan
    # crossing into the band between the last sample outside and the next one
    error = np.abs(value - final) - band
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def edge_slew(time, value, edge, start, final):
    """Mean slope between 20 % and 80 % of an edge from start to final, in V/s, always positive."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or start == final:
        raise ValueError("edge slew: empty or uneven record, or no edge")
    sign = 1.0 if final > start else -1.0
    after = time >= edge
    crossings = []
    for share in (0.2, 0.8):
        level = start + share * (final - start)
        beyond = np.flatnonzero(after & (sign * (value - level) >= 0))
        if beyond.size == 0 or beyond[0] == 0:
            raise ValueError(f"edge slew: the record never passes {share:.0%} of the edge")
        k = beyond[0]
        fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
        crossings.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return 0.6 * abs(final - start) / (crossings[1] - crossings[0])


def crossing(time, value, level, rising=True, after=None):
    """First time at or after `after` that the value crosses level in the given direction."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("crossing: the waveform is empty, uneven or not finite")
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) >= 0
    start = 1 if after is None else max(1, int(np.searchsorted(time, after)))
    found = np.flatnonzero(above[start:] & ~above[start - 1:-1])
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise ValueError(f"crossing: the waveform does not {edge} through {level:g}")
    k = start + found[0]
    fraction = (level - value[k - 1]) / (value[k] - value[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def release_delay(time, enable, release, enable_level, release_level):
    """Time from enable rising through enable_level to the release line rising through release_level."""
    edge = crossing(time, enable, enable_level)
    return crossing(time, release, release_level, after=edge) - edge


def wake_time(time, vout, enable, enable_level, window, band):
    """Time from enable rising through enable_level to vout within band of its mean over window."""
    time, vout = np.asarray(time, dtype=float), np.asarray(vout, dtype=float)
    edge = crossing(time, enable, enable_level)
    late = (time >= window[0]) & (time <= window[1])
    if vout.size != time.size or not np.any(late) or window[0] <= edge:
        raise ValueError("wake time: no record of the final window after enable")
    settling = settling_time(time, vout, edge, float(np.mean(vout[late])), band)
    if not math.isfinite(settling):
        raise ValueError("wake time: the output never settles")
    return settling


def ramp_source(points):
    """Piecewise-linear source from (time, value) pairs, as a SPICE pwl."""
    times, values = np.array(points, dtype=float).T
    return lambda t: float(np.interp(t, times, values))


# distortion

def harmonic_distortion(samples, periods, harmonics=9):
    """THD in dBc of a record that holds exactly `periods` periods of its fundamental."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4 * harmonics * periods or not np.all(np.isfinite(samples)):
        raise ValueError("harmonic distortion: record too short or not finite")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("harmonic distortion: no fundamental")
    power = sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1))
    return 10 * math.log10(max(power, 1e-300) / fundamental ** 2)


def thd(parameters, frequency=100e3, amplitude=1.0, cm=None, periods=4, settle_periods=2, points=400):
    """THD of the output for a sine input around cm (default mid-supply), in dBc."""
    cm = parameters.vdd / 2 if cm is None else cm
    period = 1 / frequency
    source = lambda t: cm + amplitude * math.sin(2 * math.pi * frequency * t)
    stop = (settle_periods + periods) * period
    time, vout = transient(parameters, source, stop, parameters.loop(cm), start=cm,
                           max_step=period / points, dense=period / points)
    record = vout[-periods * points - 1:-1]
    return harmonic_distortion(record, periods)
