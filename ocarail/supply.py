"""Worst avdd and avss current of each block of the core, from the schematic over the input common mode."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ocarail import kit

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "circuits/ocarail_core.spice"
CELLS = (ROOT / "circuits/ocarail_trim.spice", ROOT / "circuits/ocarail.spice")
FIXTURE = ROOT / "benches/fixture.spice"
SUPPLIES = ("avdd", "avss")

# input ramp, s
SETTLE = 10e-6
RAMP = 60e-6
STEP = 20e-9

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such (vector|variable)|"
                   r"unable to open|could not be|\bfailed!", re.I)
READING = re.compile(r"^supply (\S+) (avdd|avss) (\S+) (\S+)$")


class SupplyError(Exception):
    pass


# netlist

def core_subckt(text, name="ocarail_core"):
    """Return the includes, the ports and the instance lines of one subcircuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.split("$")[0].rstrip())

    includes = [line.split(None, 1)[1].strip().strip('"') for line in lines if line.lower().startswith(".include")]
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SupplyError(f"{len(starts)} definitions of {name}")
    ports = lines[starts[0]].split()[2:]
    instances = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.strip() and not line.startswith("*"):
            instances.append(line.split())
    else:
        raise SupplyError(f"{name} has no .ends")

    for supply in SUPPLIES:
        if supply not in ports:
            raise SupplyError(f"{name} has no {supply} port")
    if not instances or any(not words[0].lower().startswith("x") for words in instances):
        raise SupplyError(f"{name} must hold block instances only")
    return includes, ports, instances


def probed_core(text, folder, name="ocarail_core"):
    """The core with a zero-volt source in each block's avdd and avss, so that each block's current reads alone."""
    includes, ports, instances = core_subckt(text, name)
    lines = [f'.include "{(Path(folder) / path).resolve()}"' for path in includes]
    lines.append(f".subckt {name} {' '.join(ports)}")
    probes = []
    for words in instances:
        block = words[0].lower()
        supplies = [supply for supply in SUPPLIES if supply in words[1:-1]]
        if not supplies:
            raise SupplyError(f"{block} is on neither supply")
        for supply in supplies:
            probe = f"v{supply}_{block} {supply} {supply}_{block} 0"
            if supply == "avss":
                probe = f"v{supply}_{block} {supply}_{block} {supply} 0"
            lines.append(probe)
            probes.append((block, supply))
        nodes = [f"{node}_{block}" if node in SUPPLIES else node for node in words[1:-1]]
        lines.append(" ".join([block, *nodes, words[-1]]))
    lines.append(".ends")
    return lines, probes


def deck(core_text, core_folder, header, corner, cells=CELLS, fixture=FIXTURE):
    vdd = corner["vdd"]
    core, probes = probed_core(core_text, core_folder)
    lines = ["* supply current of each block over the input common mode", f'.include "{Path(header).resolve()}"']
    lines += core
    lines += [f'.include "{Path(path).resolve()}"' for path in (*cells, fixture)]
    lines += [
        f"vdd avdd 0 {vdd:g}",
        f"vdv dvdd 0 {corner['dvdd']:g}",
        f"vmid mid 0 {vdd / 2:g}",
        "xref avdd refout reference",
        "vref refout ibias 0",
        "xload out mid load",
        "xcode dvdd trim5 trim4 trim3 trim2 trim1 trim0 code32",
        "ven enable dvdd 0",
        f"vin in 0 pwl(0 0 {SETTLE:g} 0 {SETTLE + RAMP:g} {vdd:g})",
        "rin in inp 50",
        "xdut avdd 0 dvdd inp out out ibias trim5 trim4 trim3 trim2 trim1 trim0 enable ocarail",
        ".control",
        "set num_threads=1",
    ]

    vectors = {probe: f"i(v.xdut.xcore.v{probe[1]}_{probe[0]})" for probe in probes}
    lines.append("save " + " ".join(vectors.values()))
    lines.append(f"tran {STEP:g} {SETTLE + RAMP:g}")
    window = f"from={SETTLE / 2:g} to={SETTLE + RAMP:g}"
    for (block, supply), vector in vectors.items():
        lines.append(f"meas tran {block}_{supply} max {vector} {window}")
        lines.append(f"meas tran {block}_{supply}_at max_at {vector} {window}")
        lines.append(f'echo "supply {block} {supply} $&{block}_{supply} $&{block}_{supply}_at"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


# reading

def input_at(time, vdd):
    return vdd * min(max((time - SETTLE) / RAMP, 0.0), 1.0)


def parse(output, probes, vdd):
    """Return {(block, supply): (current in A, inp in V)}, failing on an error, a missing or a garbled reading."""
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise SupplyError(f"ngspice: {errors[0]}")
    readings = {}
    for line in output.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        block, supply, current, time = match.groups()
        try:
            readings[block, supply] = (float(current), input_at(float(time), vdd))
        except ValueError:
            raise SupplyError(f"garbled reading: {line.strip()}") from None
    for block, supply in probes:
        if (block, supply) not in readings:
            raise SupplyError(f"no reading of {block} {supply}")
        current, inp = readings[block, supply]
        if not 0 < current < 1:
            raise SupplyError(f"{block} {supply} read as {current:g} A")
    unknown = sorted(set(readings) - set(probes))
    if unknown:
        raise SupplyError(f"readings of no probe: {unknown}")
    return readings


def worst(runs):
    """Highest current of each block and supply over the corners: {(block, supply): (current, corner, inp)}."""
    result = {}
    for corner, readings in runs.items():
        for key, (current, inp) in readings.items():
            if key not in result or current > result[key][0]:
                result[key] = (current, corner, inp)
    return result


def simulate(text, probes, folder, vdd):
    folder = Path(folder)
    (folder / "supply.spice").write_text(text)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "supply.spice"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SupplyError(f"ngspice exited with {result.returncode} (see {folder / 'run.log'})")
    return parse(output, probes, vdd)


def run_corner(name, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    corner = kit.CORNERS[name]
    header = folder / "header.spice"
    header.write_text(kit.header(corner["process"], corner["temp"], None, corner["res"], corner["cap"]))
    text, probes = deck(CORE.read_text(), CORE.parent, header, corner)
    try:
        return simulate(text, probes, folder, corner["vdd"])
    except SupplyError as error:
        raise SupplyError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocarail.supply", description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(kit.CORNERS))
    parser.add_argument("--out", default="build/supply")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(kit.CORNERS)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(run_corner, name, arguments.out) for name in corners}
        try:
            runs = {name: future.result() for name, future in futures.items()}
        except SupplyError as error:
            print(f"supply: {error}", file=sys.stderr)
            return 1

    for name, readings in runs.items():
        for (block, supply), (current, inp) in sorted(readings.items()):
            print(f"{name:10s} {block:10s} {supply}  {current * 1e3:8.4f} mA at inp {inp:.2f} V")
    print("worst over the corners:")
    for (block, supply), (current, name, inp) in sorted(worst(runs).items()):
        print(f"{block:10s} {supply}  {current * 1e3:8.4f} mA  {name} at inp {inp:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
