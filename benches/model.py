#!/usr/bin/env python3
"""Command bench of the buffer model: block runs, the model, and the transistor step and wake-up beside it."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ocarail import kit, model
from ocarail.tester import ERROR, FALLBACK, NUMBER

LOW, HIGH = 0.3, 2.7
STEP_EDGES = (0.5005e-6, 3.0005e-6)
PLATEAU = 2.5e-6
BAND = 1e-3 * (HIGH - LOW)
OVERDRIVE = 0.3
EXCESS_TAIL = 20e-9
HELD_EDGE = 100.5e-9
NOISE_SPOT = 1e6
WAKE_EDGE = 0.5e-6
WAKE_STOP = 2.5e-6
WAKE_FINAL = (2e-6, 2.5e-6)
WAKE_BAND = 1e-3
WAKE_CODES = (0, 63)
RELEASE_STOP = 1.5e-6


class BenchError(RuntimeError):
    pass


# decks

def deck(title, header, netlist, body, control, enable=("ven enable dvdd 0",)):
    lines = [f"* {title}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "circuits/ocarail.spice"}"',
             f'.include "{ROOT / "benches/fixture.spice"}"',
             "vdd avdd 0 {vdd}",
             "vdv dvdd 0 {dvdd}",
             "vmid mid 0 {vdd/2}",
             "xref avdd ibias reference",
             "xload out mid load",
             *enable,
             *body,
             ".control",
             "set wr_singlescale",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


CODE_PINS = [f"vt{bit} trim{bit} 0 0" for bit in range(5, -1, -1)]
DUT = "xdut avdd 0 dvdd inp {inn} out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail"


def closed_loop(vdd, dvdd):
    """Unity gain: the step's end levels, offset over common mode, the trim codes and noise."""
    body = [*CODE_PINS, f"vin in 0 dc {vdd / 2:g} ac 1 pwl(0 0.15 {vdd - 0.3:g} {vdd - 0.15:g})", "rin in inp 50",
            DUT.format(inn="out")]
    control = [f"alter vt5 dc = {dvdd:g}"]
    for name, level in (("low", LOW), ("high", HIGH)):
        control += [f"alter vin dc = {level:g}", "op",
                    f'echo "{name}_gp = $&v(xdut.xcore.gp)"', f'echo "{name}_gn = $&v(xdut.xcore.gn)"',
                    "destroy"]

    # The input ramps at 1 V/s in place of a dc sweep, whose every point would start from the
    # junction guess and pay gmin stepping. The output lags by the rate over the unity-gain
    # frequency, a few nV here, but a much faster ramp would read as an offset change.
    control += [f"alter vin dc = {vdd / 2:g}",
                f"tran 50m {vdd - 0.3:g} 0 5m", "linearize v(in) v(inp) v(out)", "let sweep = v(in)", "setscale sweep",
                "let offset = v(out) - v(inp)", "wrdata offset.txt offset", "destroy all"]

    # mid code, then each bit turned over from it
    for bit in range(6):
        level = 0.0 if bit == 5 else dvdd
        control += [f"alter vt{bit} dc = {level:g}", "op", "let offset = v(out) - v(inp)",
                    f'echo "offset_bit{bit} = $&offset"', "destroy",
                    f"alter vt{bit} dc = {dvdd - level:g}"]
    control += ["op", "let offset = v(out) - v(inp)", 'echo "offset_mid = $&offset"', "destroy"]

    control += ["noise v(out) vin dec 20 1k 100meg", "setplot noise1", "wrdata noise.txt inoise_spectrum"]
    return body, control


def common_modes(vdd):
    count = int(round((vdd - 0.6) / 0.1))
    return [round(0.3 + 0.1 * k, 4) for k in range(count + 1)]


def open_loop(vdd):
    """Loop broken at inn as in the loop bench, AC at each common mode."""
    body = ["xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32",
            f"vcm cm 0 {vdd / 2:g}", "rcm cm inp 50",
            "lbreak out inn 1g", "vtest test 0 dc 0 ac 1", "ctest test inn 1",
            DUT.format(inn="inn")]
    control = []
    for index, cm in enumerate(common_modes(vdd)):
        control += [f"alter vcm dc = {cm:g}", "ac dec 20 10 3g",
                    "let loop = -v(out) / v(inn)", "let loop_re = real(loop)", "let loop_im = imag(loop)",
                    f"wrdata loop{index}.txt loop_re loop_im", "destroy"]
    return body, control


def slewing(final, gp, gn, levels):
    """Summing-stage current into the output gates, held at their settled voltages, with inp at
    the edge's end and out (tied to inn) at each level: DC current and AC capacitance."""
    span = levels[-1] - levels[0]
    body = ["xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32",
            f"vin inp 0 dc {final:g}", f"vout out 0 dc {levels[0]:g} ac 1 pwl(0 {levels[0]:g} {span:g} {levels[-1]:g})",
            f"vgp xdut.xcore.gp 0 {gp:.6g}", f"vgn xdut.xcore.gn 0 {gn:.6g}",
            DUT.format(inn="out")]

    # out ramps at 1 V/s in place of a dc sweep, as in the closed loop; the Miller capacitors
    # then add about 2 pA to the held gates' current
    control = [f"tran 100m {span:g} 0 10m", "linearize v(out) vgp#branch vgn#branch", "let sweep = v(out)",
               "setscale sweep", "let current = i(vgp) + i(vgn)", "wrdata slew_current.txt current", "destroy all"]
    for level in levels:
        control += [f"alter vout dc = {level:g}", "ac lin 1 1meg 1meg",
                    "let capacitance = imag(i(vgp) + i(vgn)) / (2 * pi * 1e6)",
                    f'echo "capacitance {level:g} = $&capacitance"', "destroy"]
    return body, control


def trajectory_step(start, final, gp, gn, times, levels):
    """The input step with the output gates held and the output driven along the quasi-static
    slewing trajectory that the DC and AC runs give. The held gates then take the current that
    the summing stage adds to, or owes, the quasi-static one while the tails and the idle
    pair's tail catch up: the dynamic excess."""
    edge = HELD_EDGE - 0.5e-9
    ramp = " ".join(f"{HELD_EDGE + t:.4g} {v:.4g}" for t, v in zip(times, levels))
    body = ["xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32",
            f"vin in 0 pwl(0 {start:g} {edge:g} {start:g} {edge + 1e-9:g} {final:g} 1 {final:g})", "rin in inp 50",
            f"vout out 0 pwl(0 {start:g} {ramp} 1 {levels[-1]:.4g})",
            f"vgp xdut.xcore.gp 0 {gp:.6g}", f"vgn xdut.xcore.gn 0 {gn:.6g}",
            DUT.format(inn="out")]
    control = ["save i(vgp) i(vgn)", f"tran 0.2n {HELD_EDGE + times[-1] + EXCESS_TAIL:.4g}",
               "let current = i(vgp) + i(vgn)", "wrdata held.txt current"]
    return body, control


def enable_step(dvdd):
    """enable rising at WAKE_EDGE through 50 Ohm with a 1 ns edge, as in the wake bench."""
    return (f"ven enable_source 0 pwl(0 0 {WAKE_EDGE:g} 0 {WAKE_EDGE + 1e-9:g} {dvdd:g})",
            "ren enable_source enable 50")


def output_release(vdd):
    """Wake-up with inp at mid-supply, where out needs no slewing: enable and en_out."""
    body = ["xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32",
            f"vin in 0 dc {vdd / 2:g}", "rin in inp 50", DUT.format(inn="out")]
    control = ["save v(enable) v(xdut.en_out)", f"tran 1n {RELEASE_STOP:g}",
               "wrdata release.txt v(enable) v(xdut.en_out)"]
    return body, control


def quasi_static(start, levels, current, capacitance):
    """Times at which a ramp at the rate I/C reaches each level from start."""
    order = levels if levels[0] == start else levels[::-1]
    path = np.array(order)
    rate = np.interp(path, levels, current) / np.interp(path, levels, capacitance)
    steps = np.abs(np.diff(path)) / (0.5 * (rate[1:] + rate[:-1]))
    return np.concatenate([[0.0], np.cumsum(steps)]), path


def transistor_step():
    """The settle bench's step at the corner's supply."""
    body = ["xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32",
            f"vin in 0 pwl(0 {LOW} 0.5u {LOW} 0.501u {HIGH} 3u {HIGH} 3.001u {LOW} 5.5u {LOW})",
            "rin in inp 50", DUT.format(inn="out")]
    control = ["save v(out)", "tran 0.2n 5.5u", "wrdata step.txt v(out)"]
    return body, control


def wake_cases(vdd):
    return [(name, level, code) for code in WAKE_CODES for name, level in (("low", LOW), ("high", vdd - 0.3))]


def transistor_wake(vdd, dvdd):
    """The wake bench's cases: inp near each rail, the codes of WAKE_CODES."""
    body = [*CODE_PINS, f"vin in 0 dc {LOW:g}", "rin in inp 50", DUT.format(inn="out")]
    control = ["save v(out) v(enable)"]
    for name, level, code in wake_cases(vdd):
        control += [f"alter vt{bit} dc = {dvdd if code >> bit & 1 else 0:g}" for bit in range(6)]
        control += [f"alter vin dc = {level:g}", f"tran 1n {WAKE_STOP:g}",
                    f"wrdata wake_{name}_code{code}.txt v(out) v(enable)", "destroy all"]
    return body, control


def wake_figures(folder, vdd, dvdd):
    """Transistor wake time of each case from its record, keyed by (name, level, code)."""
    figures = {}
    for name, level, code in wake_cases(vdd):
        data = table(folder, f"wake_{name}_code{code}.txt", 3)
        try:
            figures[name, level, code] = model.wake_time(data[:, 0], data[:, 1], data[:, 2], dvdd / 2,
                                                         WAKE_FINAL, WAKE_BAND)
        except ValueError as error:
            raise BenchError(f"wake_{name}_code{code}.txt: {error}") from None
    return figures


def release_figure(folder, vdd, dvdd):
    """Time from enable at half of dvdd to en_out at half of avdd."""
    data = table(folder, "release.txt", 3)
    try:
        return model.release_delay(data[:, 0], data[:, 1], data[:, 2], dvdd / 2, vdd / 2)
    except ValueError as error:
        raise BenchError(f"release.txt: {error}") from None


# running and reading

def simulate(folder, name, text):
    """Run one deck in batch mode; any error line, fallback or missing output raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: ngspice did not run ({error})") from None
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line.strip() for line in output.splitlines()
                if (ERROR.search(line) or FALLBACK.search(line)) and not line.startswith("ngspice ")]
    if run.returncode != 0 or problems:
        raise BenchError(f"{name}: ngspice failed ({problems[0] if problems else f'exit {run.returncode}'})")
    return output


def echoed(output, name):
    found = [match.group(1) for match in re.finditer(rf"^{re.escape(name)} = ({NUMBER.pattern})\s*$", output, re.M)]
    if len(found) != 1:
        raise BenchError(f"{name}: printed {len(found)} times")
    return float(found[0])


def table(folder, name, columns):
    """A wrdata file: x, then one column of values per vector."""
    try:
        data = np.loadtxt(folder / name, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{name}: {data.shape} is not a table of {columns} finite columns")
    return data


def parameters_from_runs(folder, header, netlist, vdd, dvdd):
    run = lambda name, parts, title, **options: simulate(folder, name, deck(title, header, netlist, *parts, **options))

    closed = run("closed", closed_loop(vdd, dvdd), "unity gain: end levels, offset, trim codes, noise")
    offset = table(folder, "offset.txt", 2)
    noise = table(folder, "noise.txt", 2)
    mid = echoed(closed, "offset_mid")
    steps = [mid - echoed(closed, f"offset_bit{bit}") if bit == 5 else echoed(closed, f"offset_bit{bit}") - mid
             for bit in range(5, -1, -1)]
    trim_codes = [(32, mid)] + [(32 ^ (1 << bit), echoed(closed, f"offset_bit{bit}")) for bit in range(5, -1, -1)]

    run("loop", open_loop(vdd), "open loop over the common mode")
    loops, fit_errors = [], []
    for index, cm in enumerate(common_modes(vdd)):
        data = table(folder, f"loop{index}.txt", 3)
        loop, error = model.fit_loop(cm, data[:, 0], data[:, 1] + 1j * data[:, 2])
        loops.append(loop)
        fit_errors.append(error)

    edges = {}
    for name, start, final, sign in (("rise", LOW, HIGH, -1), ("fall", HIGH, LOW, 1)):
        prefix = "high" if name == "rise" else "low"
        gp, gn = echoed(closed, f"{prefix}_gp"), echoed(closed, f"{prefix}_gn")
        levels = [round(LOW + 0.1 * k, 4) for k in range(int(round((HIGH - LOW) / 0.1)) + 1)]
        output = run(f"slew_{name}", slewing(final, gp, gn, levels), f"slewing current, {name}")
        current = table(folder, "slew_current.txt", 2)
        capacitance = np.array([echoed(output, f"capacitance {level:g}") for level in levels])
        driven = np.array([abs(level - final) >= OVERDRIVE for level in levels])
        slew_current = sign * np.interp(levels, current[:, 0], current[:, 1])
        if np.any(slew_current[driven] <= 0) or np.any(capacitance[driven] <= 0):
            raise BenchError(f"slew_{name}: the overdriven summing stage does not drive the {name}")

        driven_levels = np.array(levels)[driven]
        times, path = quasi_static(start, driven_levels, slew_current[driven], capacitance[driven])
        run(f"held_{name}", trajectory_step(start, final, gp, gn, times, path), f"output on its quasi-static path, {name}")
        held = table(folder, "held.txt", 2)
        during = (held[:, 0] >= HELD_EDGE) & (held[:, 0] <= HELD_EDGE + times[-1])
        since = held[during, 0] - HELD_EDGE
        excess = sign * held[during, 1]
        excess[-1] = 0.0
        edges[name] = model.Slew(driven_levels, slew_current[driven], capacitance[driven], since, excess)

    run("release", output_release(vdd), "release of the output stage at wake-up", enable=enable_step(dvdd))

    parameters = model.Parameters(
        vdd=vdd, loops=loops, rise=edges["rise"], fall=edges["fall"],
        offset_cm=offset[:, 0], offset=offset[:, 1],
        trim_offset32=mid, trim_steps=np.array(steps),
        noise_frequency=noise[:, 0], noise_density=noise[:, 1],
        wake_delay=release_figure(folder, vdd, dvdd))
    return parameters, trim_codes, max(fit_errors)


def step_figures(time, vout, edges=STEP_EDGES, band=BAND):
    """0.1 % settling time, 20 % to 80 % slew and final level of each edge of the 0.3 V to 2.7 V
    step and back. Final values are the mean of the last 100 ns of each plateau, as in the settle
    bench."""
    figures = []
    for edge in edges:
        window = (time >= edge - 0.1e-6) & (time <= edge + PLATEAU - 0.5e-9)
        before = (time >= edge - 0.1e-6) & (time < edge - 1e-9)
        plateau = (time >= edge + PLATEAU - 0.1e-6) & (time <= edge + PLATEAU - 0.5e-9)
        if not np.any(plateau) or not np.any(before):
            raise BenchError("the step record does not hold both plateaus of an edge")
        start, final = float(np.mean(vout[before])), float(np.mean(vout[plateau]))
        figures.append((model.settling_time(time[window], vout[window], edge, final, band),
                        model.edge_slew(time[window], vout[window], edge, start, final), final))
    return figures


def model_step(parameters):
    """The model on the same step, one edge a run with G(s) at the edge's end level."""
    figures = []
    for start, final, edge in ((LOW, HIGH, STEP_EDGES[0]), (HIGH, LOW, STEP_EDGES[1])):
        source = model.ramp_source([(0, start), (edge - 0.5e-9, start), (edge + 0.5e-9, final), (1, final)])
        lead = edge - 0.2e-6
        shifted = lambda t, source=source, lead=lead: source(t + lead)
        time, vout = model.transient(parameters, shifted, PLATEAU + 0.2e-6, parameters.loop(final), start=start,
                                     edge=edge - lead)
        figures += step_figures(time + lead, vout, edges=(edge,))
    return figures


def main():
    try:
        folder, header, netlist = (Path(os.environ[f"SIGNOFF_{name}"]) for name in ("DIR", "HEADER", "NETLIST"))
        vdd, dvdd = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "DVDD"))
    except (KeyError, ValueError) as error:
        sys.exit(f"model bench: SIGNOFF_* variable missing or unreadable ({error})")
    (folder / ".spiceinit").write_text(kit.SPICEINIT)

    try:
        parameters, trim_codes, fit_error = parameters_from_runs(folder, header, netlist, vdd, dvdd)
        model.save(parameters, folder / "parameters.json")
        (folder / "trim_codes.csv").write_text(
            "code,offset_mv\n" + "".join(f"{code},{offset * 1e3:.4f}\n" for code, offset in sorted(trim_codes)))

        simulate(folder, "step", deck("transistor step", header, netlist, *transistor_step()))
        data = table(folder, "step.txt", 2)
        transistor = step_figures(data[:, 0], data[:, 1])

        simulate(folder, "wake", deck("wake-up from power-down", header, netlist, *transistor_wake(vdd, dvdd),
                                      enable=enable_step(dvdd)))
        woken = wake_figures(folder, vdd, dvdd)
        modelled = {(name, level, code): model.wake(parameters, level, code, WAKE_BAND)
                    for name, level, code in woken}
    except (BenchError, model.ParameterError, ValueError) as error:
        sys.exit(f"model bench: {error}")

    predicted = model_step(parameters)
    mid = parameters.loop(vdd / 2)
    print(f"fit_error = {fit_error:.4f}")
    for edge, tran, pred in zip(("rise", "fall"), transistor, predicted):
        if not (math.isfinite(tran[0]) and math.isfinite(pred[0])) or tran[0] <= 0:
            sys.exit(f"model bench: the {edge} edge did not settle (transistors {tran[0]}, model {pred[0]})")
        print(f"settle_{edge}_transistor_ns = {tran[0] * 1e9:.2f}")
        print(f"settle_{edge}_model_ns = {pred[0] * 1e9:.2f}")
        print(f"settle_error_pct = {abs(pred[0] - tran[0]) / tran[0] * 100:.2f}")
        print(f"slew_{edge}_transistor_vus = {tran[1] / 1e6:.2f}")
        print(f"slew_{edge}_model_vus = {pred[1] / 1e6:.2f}")
        print(f"final_{edge}_transistor_mv = {(tran[2] - (HIGH if edge == 'rise' else LOW)) * 1e3:.3f}")
        print(f"final_{edge}_model_mv = {(pred[2] - (HIGH if edge == 'rise' else LOW)) * 1e3:.3f}")
    print(f"gain_model_db = {20 * math.log10(mid.gain):.2f}")
    print(f"gbw_model_mhz = {mid.gbw_hz / 1e6:.2f}")
    print(f"trim_msb_mv = {parameters.trim_steps[0] * 1e3:.4f}")
    print(f"trim_lsb_mv = {parameters.trim_steps[-1] * 1e3:.4f}")
    print(f"en_model_nv = {parameters.noise(NOISE_SPOT) * 1e9:.2f}")
    print(f"thd_dbc = {model.thd(parameters):.2f}")
    print(f"wake_delay_us = {parameters.wake_delay * 1e6:.4f}")
    for (name, level, code), tran in woken.items():
        print(f"wake_{name}_code{code}_transistor_us = {tran * 1e6:.4f}")
        print(f"wake_{name}_code{code}_model_us = {modelled[name, level, code] * 1e6:.4f}")
        print(f"wake_error_pct = {abs(modelled[name, level, code] - tran) / tran * 100:.2f}")


if __name__ == "__main__":
    main()
