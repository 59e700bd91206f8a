"""Device sizes from the gm/ID tables, and a two-stage pre-screen of the loop against ngspice."""

import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ocarail import kit, luts

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("ocarail_bias", "ocarail_input", "ocarail_summing", "ocarail_classab", "ocarail_output")
CONFIG = "signoff/ocarail.toml"

# design currents, A
REFERENCE = 10e-6
TAIL = 120e-6
PAIR = TAIL / 2
TOP_SOURCE = 16 * REFERENCE
DAC = TAIL / 6
BRANCH = TOP_SOURCE - PAIR - DAC / 2
FLOATING = BRANCH / 2
STACK = 1.5 * REFERENCE
OUTPUT = 820e-6

# load and supplies
LOAD_CAPACITANCE = 10e-12
LOAD_RESISTANCE = 5e3
TYPICAL_VDD = 3.3
SETTLE_VDD = 3.0
SETTLE_LOW = 0.3
EDGE = 0.15

# gm targets: 24 MHz at slow_hot into 3.2 pF of MIM with cap high, and 11 mS in each output device
MIM_HIGH = 1.12
PAIR_GM = 2 * math.pi * 24e6 * 3.2e-12 * MIM_HIGH
OUTPUT_GM = 11e-3

EXTENSIVE = ("id", "gm", "gds", "gmbs", "cgg", "cgd")
KINDS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet"}


class SizeError(Exception):
    pass


# netlist

@dataclass(frozen=True)
class Instance:
    name: str
    block: str
    model: str
    nodes: tuple
    parameters: dict = field(hash=False)

    @property
    def kind(self):
        return KINDS.get(self.model)

    @property
    def width(self):
        return self.parameters["w"]

    @property
    def length(self):
        return self.parameters["l"]

    @property
    def finger_width(self):
        return self.parameters["w"] / self.parameters.get("nf", 1.0)


def read_netlist(path, instances=None):
    """Every instance of every subcircuit in path and in the files it includes, by name."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing")
    instances = {} if instances is None else instances
    block = None
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for text in lines:
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".include":
            read_netlist(path.parent / words[1], instances)
        elif head == ".subckt":
            block = words[1]
        elif head == ".ends":
            block = None
        elif head.startswith("x") and block is not None:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    try:
                        parameters[key.lower()] = float(value)
                    except ValueError:
                        raise SizeError(f"{path}: {words[0]} has {word!r}, which is not a number") from None
            if words[0] in instances:
                raise SizeError(f"{path}: {words[0]} is in {instances[words[0]].block} already")
            instances[words[0]] = Instance(words[0], block, positional[-1], tuple(positional[:-1]), parameters)
    return instances


def core_devices(netlist):
    """The MOSFETs of the five amplifier blocks, without the power-down holds."""
    return {name: instance for name, instance in netlist.items()
            if instance.block in BLOCKS and instance.kind is not None and name not in HOLDS}


# design entries

@dataclass(frozen=True)
class Design:
    name: str
    current: float
    length: float
    vds: float
    vsb: float
    rule: str
    gm_id: float = None
    corner: str = "tt"
    source: str = None
    ratio: float = None


def copy(name, current, length, vds, vsb, source, ratio, label):
    return Design(name, current, length, vds, vsb, f"{label} {source}", source=source, ratio=ratio)


# Vds and Vsb are estimates at mid-supply and 3.3 V, except the pairs', which sit at their own end of the
# common-mode range at slow_hot (3.0 V) where their budget is set.
DESIGN = [
    Design("xmnrc", REFERENCE, 1, 0.5, 0.5, "cascode"),
    copy("xmnref", REFERENCE, 2, 0.5, 0.0, "xmnt", 1 / 12, "1/12 of"),
    copy("xmnp", REFERENCE, 2, 2.2, 0.0, "xmnref", 1, "1:1"),
    copy("xmppc", REFERENCE, 1, 0.65, 0.45, "xmpc_l", 1 / 10, "1/10 of"),
    copy("xmpref", REFERENCE, 4, 0.45, 0.0, "xmpt_l", 1 / 16, "1/16 of"),
    copy("xmpnc", REFERENCE, 4, 1.9, 0.0, "xmpref", 1, "1:1"),
    Design("xmnnc", REFERENCE, 2, 1.4, 0.0, "diode, ncasc"),
    copy("xmnpcs", REFERENCE, 2, 1.8, 0.0, "xmnref", 1, "1:1"),
    Design("xmppcd", REFERENCE, 2, 1.5, 0.0, "diode, pcasc"),
    copy("xmpvs", REFERENCE, 4, 2.1, 0.0, "xmpref", 1, "1:1"),
    Design("xmnvs", REFERENCE, 2, 1.2, 0.0, "diode, vswitch"),
    Design("xmn1", PAIR, 1, 0.75, 1.8, "gm/ID", PAIR_GM / PAIR, "slow_hot"),
    Design("xmn2", PAIR, 1, 0.75, 1.8, "gm/ID", PAIR_GM / PAIR, "slow_hot"),
    copy("xmnt", TAIL, 2, 0.65, 0.0, "xmnref", 12, "12 x"),
    copy("xmnsw", TAIL, 2, 1.4, 0.65, "xmn1", 2, "switch, 2 x"),
    copy("xmpsd", TAIL, 1, 1.2, 0.0, "xmpst", 1, "1:1"),
    Design("xmpst", TAIL, 1, 1.8, 0.0, "vdsat 0.15 V"),
    copy("xmpsk", TAIL / 4, 1, 2.4, 0.0, "xmpsd", 1 / 4, "1/4 of"),
    copy("xmnkd", TAIL / 4, 2, 0.9, 0.0, "xmnt", 1 / 4, "1/4 of"),
    copy("xmnk_l", TAIL / 2, 2, 2.5, 0.0, "xmnkd", 2, "2 x"),
    copy("xmnk_r", TAIL / 2, 2, 2.5, 0.0, "xmnkd", 2, "2 x"),
    Design("xmp1", PAIR, 1, 0.9, 0.0, "gm/ID", PAIR_GM / PAIR, "slow_hot"),
    Design("xmp2", PAIR, 1, 0.9, 0.0, "gm/ID", PAIR_GM / PAIR, "slow_hot"),
    Design("xmpt_l", TOP_SOURCE, 4, 0.45, 0.0, "vdsat 0.31 V"),
    Design("xmpt_r", TOP_SOURCE, 4, 0.45, 0.0, "vdsat 0.31 V"),
    Design("xmpc_l", BRANCH, 1, 0.6, 0.45, "vdsat 0.16 V"),
    Design("xmpc_r", BRANCH, 1, 0.6, 0.45, "vdsat 0.16 V"),
    copy("xmnf_l", FLOATING, 1, 1.3, 0.95, "xmnab", 1, "1:1"),
    copy("xmpf_l", FLOATING, 1, 1.3, 0.0, "xmpab", 1, "1:1"),
    Design("xmnc_l", BRANCH, 1, 0.45, 0.5, "cascode, 280 uA slewing"),
    Design("xmnc_r", BRANCH, 1, 0.45, 0.5, "cascode, 280 uA slewing"),
    Design("xmnb_l", BRANCH, 1, 0.5, 0.0, "mirror pole"),
    Design("xmnb_r", BRANCH, 1, 0.5, 0.0, "mirror pole"),
    Design("xmnab", FLOATING, 1, 1.3, 0.95, "floating pair"),
    Design("xmpab", FLOATING, 1, 1.3, 0.0, "floating pair"),
    copy("xmpsn", STACK, 4, 1.15, 0.0, "xmpref", 1.5, "1.5 x"),
    copy("xmnsab", STACK, 1, 1.2, 0.9, "xmnab", 1 / 3, "1/3 of"),
    copy("xmnsno", STACK, 0.5, 0.9, 0.0, "xmno", 1 / 48, "1/48 of"),
    copy("xmnsp", STACK, 2, 1.15, 0.0, "xmnref", 1.5, "1.5 x"),
    copy("xmpsab", STACK, 1, 1.1, 0.0, "xmpab", 1 / 3, "1/3 of"),
    copy("xmpspo", STACK, 0.5, 1.05, 0.0, "xmpo", 1 / 48, "1/48 of"),
    Design("xmpo", OUTPUT, 0.5, 1.65, 0.0, "gm/ID", OUTPUT_GM / OUTPUT),
    Design("xmno", OUTPUT, 0.5, 1.65, 0.0, "gm/ID", OUTPUT_GM / OUTPUT),
]

PASSIVES = {
    "xrzp": "zero above p2",
    "xrzn": "as xrzp",
    "xccp": "half of Cc, sets the ugb",
    "xccn": "as xccp",
}


# power-down holds, off while the buffer runs, sized for their on-resistance rather than from the tables
HOLDS = {
    "xmhnb": "takes the 10 uA reference at about 20 mV",
    "xmhnc": "holds ncasc",
    "xmhvs": "holds vswitch",
    "xmhpb": "holds pbias",
    "xmhpc": "holds pcasc",
    "xmhvp": "outpulls the 15 uA stack sink, ramped on entry",
    "xmhvn": "outpulls the 15 uA stack source, ramped on entry",
    "xmhp": "about 200 Ohm, gp near avdd under 1 ns edges on out",
    "xmhn": "as xmhp, on gn",
    "xmhcp": "about 200 Ohm, takes the edge current of xccp",
    "xmhcn": "as xmhcp, on ccn",
}


def hold_report(instances):
    rows = []
    for name, relation in HOLDS.items():
        instance = instances[name]
        geometry = " ".join(f"{key}={value:g}" for key, value in instance.parameters.items())
        rows.append([name, instance.block.replace("ocarail_", ""), instance.kind, geometry, relation])
    return ("Power-down holds, off while the buffer runs.\n\n"
            + table(["Device", "Block", "Type", "Geometry", "Sized by"], rows, ["<"] * 5))


def check_coverage(devices, design=DESIGN):
    """Every MOSFET of the core has exactly one design entry, and no entry names another device."""
    names = [entry.name for entry in design]
    doubled = sorted({name for name in names if names.count(name) > 1})
    missing = sorted(set(devices) - set(names))
    unknown = sorted(set(names) - set(devices))
    if doubled or missing or unknown:
        parts = []
        if missing:
            parts.append(f"no design entry for {', '.join(missing)}")
        if unknown:
            parts.append(f"entries for devices not in the core: {', '.join(unknown)}")
        if doubled:
            parts.append(f"more than one entry for {', '.join(doubled)}")
        raise SizeError(". ".join(parts))


# corners

@dataclass(frozen=True)
class Corner:
    label: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str
    specification: str = None


def resolve_corner(name, temp=None):
    """A specification corner by name, or a process at a temperature of the tables."""
    if temp is not None:
        try:
            temp = float(temp)
        except ValueError:
            raise SizeError(f"TEMP={temp} is not a temperature in C") from None
        if not any(math.isclose(temp, held) for held in luts.TEMPS):
            held = ", ".join(f"{value:g}" for value in luts.TEMPS)
            raise SizeError(f"the tables hold {held} C, not {temp:g} C")

    if name in kit.CORNERS:
        spec = kit.CORNERS[name]
        if temp is None or math.isclose(temp, spec["temp"]):
            return Corner(name, spec["process"], float(spec["temp"]), spec["vdd"], spec["res"], spec["cap"], name)
        if name not in kit.PROCESSES:
            raise SizeError(f"{name} is {spec['process']} at {spec['temp']:g} C, not at {temp:g} C. "
                            f"Give CORNER={spec['process']} TEMP={temp:g} for that process and temperature")

    if name not in kit.PROCESSES:
        raise SizeError(f"unknown corner {name!r}: give a corner of the specification "
                        f"({', '.join(kit.CORNERS)}) or a process of the tables ({', '.join(kit.PROCESSES)}) "
                        "with TEMP")
    temp = 25.0 if temp is None else temp
    for corner_name, spec in kit.CORNERS.items():
        if spec["process"] == name and math.isclose(spec["temp"], temp):
            return Corner(corner_name, name, temp, spec["vdd"], spec["res"], spec["cap"], corner_name)
    return Corner(f"{name}_{temp:g}".replace("-", "m"), name, temp, TYPICAL_VDD, "typ", "typ")


def load_tables(process, temp, directory):
    try:
        return {device: luts.load(device, process, temp, directory) for device in luts.DEVICES}
    except FileNotFoundError as error:
        raise SizeError(str(error)) from None


# device look-ups

class Devices:
    """Look-ups of netlist devices in the tables of one process and temperature.

    Finger widths between the grid's are interpolated, and those outside it take the nearest grid value.
    A Vds or Vsb outside the grid is clamped to its edge and noted.
    """

    def __init__(self, tables, instances):
        self.tables = tables
        self.instances = instances
        self.notes = []
        self.recording = True

    def _clamped(self, axis, value, label):
        low, high = float(axis[0]), float(axis[-1])
        if value < low - 1e-9 or value > high + 1e-9:
            clamped = min(max(value, low), high)
            note = f"{label} {value:.3f} V clamped to {clamped:g} V, the edge of the tables"
            if self.recording and note not in self.notes:
                self.notes.append(note)
            return clamped
        return value

    def value(self, name, quantity, vds, vsb=0.0, current=None, gm_id=None):
        """quantity of the netlist device at a drain current or a gm/ID, extensive ones for its whole width."""
        instance = self.instances[name]
        table = self.tables[instance.kind]
        axes = table.axes
        vds = self._clamped(axes["vds"], vds, f"{name} vds")
        vsb = self._clamped(axes["vsb"], vsb, f"{name} vsb")
        if current is not None:
            given = {"id_w": current / instance.width}
        elif gm_id is not None:
            given = {"gm_id": gm_id}
        else:
            raise ValueError("give current or gm_id")

        widths = axes["finger_widths"]
        finger = min(max(instance.finger_width, float(widths[0])), float(widths[-1]))
        lower, upper, weight = luts.bracket(widths, finger)
        result = 0.0
        for index, share in ((lower, 1 - weight), (upper, weight)):
            if share == 0.0:
                continue
            finger_width = float(widths[index])
            sample = float(table.lookup(quantity, instance.length, vds, vsb, finger_width, **given))
            if quantity in EXTENSIVE:
                sample /= finger_width * int(axes["fingers"])
            result += share * sample
        if quantity in EXTENSIVE:
            result *= instance.width
        return result

    def vgs(self, name, current, vds=None, vsb=0.0):
        """|Vgs| at a drain current. With vds None the device is a diode, whose Vds is its Vgs."""
        if vds is not None:
            return self.value(name, "vgs", vds, vsb, current=current)
        voltage = 1.0
        for _ in range(30):
            updated = self.value(name, "vgs", voltage, vsb, current=current)
            if abs(updated - voltage) < 1e-6:
                return updated
            voltage = updated
        raise SizeError(f"diode voltage of {name} does not settle")

    def current(self, name, vgs, vds, vsb=0.0):
        """Drain current at |Vgs|, found from the Vgs look-up.

        A current looked up at a Vgs would be interpolated linearly in Vsb between grid points, which
        overstates it by tens of percent where the body effect is strong, while Vgs itself is nearly
        linear in Vsb.
        """
        instance = self.instances[name]
        low, high = self.density_range(name, vds, vsb)

        def error(log_density):
            return self.value(name, "vgs", vds, vsb, current=math.exp(log_density) * instance.width) - vgs

        low, high = math.log(low * 1.001), math.log(high * 0.999)
        if error(low) >= 0.0:
            return 0.0
        if error(high) <= 0.0:
            raise SizeError(f"{name} at |vgs| {vgs:.3f} V carries more current than the tables hold")
        return math.exp(brentq(error, low, high, xtol=1e-9)) * instance.width

    def density_range(self, name, vds, vsb):
        """The lowest and highest current density that every grid point around vds and vsb holds."""
        instance = self.instances[name]
        table = self.tables[instance.kind]
        axes = table.axes
        vds = self._clamped(axes["vds"], vds, f"{name} vds")
        vsb = self._clamped(axes["vsb"], vsb, f"{name} vsb")
        widths = axes["finger_widths"]
        finger = min(max(instance.finger_width, float(widths[0])), float(widths[-1]))
        low, high = luts.CURRENT_FLOOR, math.inf
        for i in set(luts.bracket(widths, finger)[:2]):
            for n in set(luts.bracket(axes["vds"], vds)[:2]):
                for k in set(luts.bracket(axes["vsb"], vsb)[:2]):
                    density = table.curve("id_w", instance.length, float(axes["vds"][n]), float(axes["vsb"][k]),
                                          float(widths[i]))
                    density = density[luts.increasing_branch(density)]
                    density = density[density > luts.CURRENT_FLOOR]
                    low, high = max(low, float(density[0])), min(high, float(density[-1]))
        return low, high


def size_entry(devices, entry):
    """Width from the tables at the entry's gm/ID, and gm/ID and vdsat at the netlist's width."""
    instance = devices.instances[entry.name]
    row = {"entry": entry, "instance": instance, "width": None}
    if entry.gm_id is not None:
        density = devices.value(entry.name, "id", entry.vds, entry.vsb, gm_id=entry.gm_id) / instance.width
        row["width"] = entry.current / density
    row["gm_id"] = devices.value(entry.name, "gm_id", entry.vds, entry.vsb, current=entry.current)
    row["vdsat"] = devices.value(entry.name, "vdsat", entry.vds, entry.vsb, current=entry.current)
    return row


# passives

PASSIVE_DECK = """passive values of the core
{header}vr a 0 1
xr a 0 0 sky130_fd_pr__res_high_po_1p41 l={rz_length:g}
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w={cc_width:g} l={cc_length:g}
.control
op
let rz_ohm = -1 / i(vr)
echo "rz_ohm = $&rz_ohm"
ac lin 1 1e6 1e6
let cc_f = mag(i(vc)) / (2 * pi * 1e6)
echo "cc_f = $&cc_f"
.endc
.end
"""


def passives(corner, instances, folder):
    """The nulling resistor and the Miller capacitor from the kit's models at the corner."""
    resistors = {instances[name].parameters["l"] for name in ("xrzp", "xrzn")}
    capacitors = {(instances[name].parameters["w"], instances[name].parameters["l"]) for name in ("xccp", "xccn")}
    if len(resistors) != 1 or len(capacitors) != 1:
        raise SizeError("the two Miller paths are not drawn alike, which the pre-screen assumes")
    (rz_length,), ((cc_width, cc_length),) = resistors, capacitors

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = kit.header(corner.process, corner.temp, res=corner.res, cap=corner.cap)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "passives.sp").write_text(PASSIVE_DECK.format(header=header, rz_length=rz_length,
                                                            cc_width=cc_width, cc_length=cc_length))
    result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "passives.log").write_text(log)
    values = printed_values(log)
    if result.returncode != 0 or "rz_ohm" not in values or "cc_f" not in values:
        raise SizeError(f"the passive values did not come out of ngspice, see {folder / 'passives.log'}")
    return values["rz_ohm"][0], values["cc_f"][0]


# operating point at one corner

def settle_node(function, start, label):
    voltage = start
    for _ in range(100):
        updated = function(voltage)
        if abs(updated - voltage) < 1e-7:
            return updated
        voltage = updated
    raise SizeError(f"{label} does not settle in the operating point")


def bias_lines(devices, vdd, start=None):
    """Gate lines of the bias block, every mirror at its own Vds."""
    names = ("nrefd", "nbias", "pd2", "pbias", "ncasc", "pcasc")
    lines = dict(zip(names, (0.5, 1.0, vdd - 0.45, vdd - 1.3, 1.4, vdd - 1.5)))
    if start is not None:
        lines.update({name: start[name] for name in names})
    for _ in range(200):
        before = dict(lines)
        lines["nrefd"] = lines["ncasc"] - devices.vgs("xmnrc", REFERENCE, vds=lines["nbias"] - lines["nrefd"],
                                                      vsb=lines["nrefd"])
        lines["nbias"] = devices.vgs("xmnref", REFERENCE, vds=lines["nrefd"])
        lines["pmos_reference"] = devices.current("xmnp", lines["nbias"], lines["pbias"])
        lines["pd2"] = lines["pcasc"] + devices.vgs("xmppc", lines["pmos_reference"], vds=lines["pd2"] - lines["pbias"],
                                                    vsb=vdd - lines["pd2"])
        lines["pbias"] = vdd - devices.vgs("xmpref", lines["pmos_reference"], vds=vdd - lines["pd2"])
        lines["ncasc"] = devices.vgs("xmnnc", devices.current("xmpnc", vdd - lines["pbias"], vdd - lines["ncasc"]))
        lines["pcasc"] = vdd - devices.vgs("xmppcd", devices.current("xmnpcs", lines["nbias"], lines["pcasc"]))
        if max(abs(lines[name] - before[name]) for name in names) < 1e-7:
            return lines
    raise SizeError("the bias lines do not settle in the operating point")


def output_stage(devices, vdd, out, stack_n, stack_p, branch, around=None):
    """Output current, gate voltages and floating-pair currents from both translinear loops."""
    vabn = devices.vgs("xmnsno", stack_n)
    vabn += devices.vgs("xmnsab", stack_n, vsb=vabn)
    vabp = vdd - devices.vgs("xmpspo", stack_p)
    vabp -= devices.vgs("xmpsab", stack_p)

    def state(iq):
        gn = devices.vgs("xmno", iq, vds=out)
        gp = vdd - devices.vgs("xmpo", iq, vds=vdd - out)
        span = gp - gn
        floating_n = devices.current("xmnab", vabn - gn, span, vsb=gn)
        floating_p = devices.current("xmpab", gp - vabp, span)
        return floating_n, floating_p, gp, gn

    def excess(iq):
        floating_n, floating_p, _, _ = state(iq)
        return floating_n + floating_p - branch

    low, high = (0.05 * OUTPUT, 6 * OUTPUT) if around is None else (0.999 * around, 1.001 * around)
    if excess(low) < 0 or excess(high) > 0:
        raise SizeError("the class-AB loops have no solution between "
                        f"{1e6 * low:.0f} uA and {1e6 * high:.0f} uA of output current")
    iq = brentq(excess, low, high, xtol=1e-10)
    floating_n, floating_p, gp, gn = state(iq)
    return {"iq": iq, "gp": gp, "gn": gn, "vabn": vabn, "vabp": vabp,
            "floating_n": floating_n, "floating_p": floating_p}


def operating_point(devices, vdd, start=None):
    """Currents and node voltages with the buffer's output at mid-supply, so the load carries nothing."""
    out = vdd / 2
    point = bias_lines(devices, vdd, start)
    point.update(vdd=vdd, out=out)
    if start is None:
        point.update(vabn=2.0, vabp=vdd - 2.1, top=vdd - 0.45, bottom=0.45, tail_node=out - 1.0, gp=vdd - 1.0,
                     gn=0.9, iq=None)
    else:
        point.update({name: start[name] for name in ("vabn", "vabp", "top", "bottom", "tail_node", "gp", "gn", "iq")})
    nbias, pbias = point["nbias"], point["pbias"]

    for _ in range(100):
        before = dict(point)
        stack_n = devices.current("xmpsn", vdd - pbias, vdd - point["vabn"])
        stack_p = devices.current("xmnsp", nbias, point["vabp"])
        tail = devices.current("xmnt", nbias, point["tail_node"])
        top_source = devices.current("xmpt_r", vdd - pbias, vdd - point["top"])
        dac = tail / 6
        branch = top_source - tail / 2 - dac / 2
        point.update(output_stage(devices, vdd, out, stack_n, stack_p, branch, point["iq"] if start else None))
        gp, gn = point["gp"], point["gn"]
        top = settle_node(lambda v: point["pcasc"] + devices.vgs("xmpc_r", branch, vds=v - gp, vsb=vdd - v),
                          point["top"], "the top folding node")
        bottom = settle_node(lambda v: point["ncasc"] - devices.vgs("xmnc_r", branch, vds=gn - v, vsb=v),
                             point["bottom"], "the bottom folding node")
        tail_node = settle_node(lambda v: out - devices.vgs("xmn1", tail / 2, vds=top - v, vsb=v),
                                point["tail_node"], "the NMOS tail node")
        point.update(stack_n=stack_n, stack_p=stack_p, tail=tail, top_source=top_source, dac=dac, branch=branch,
                     top=top, bottom=bottom, tail_node=tail_node)
        moved = max(abs(point[name] - before[name]) for name in ("vabn", "vabp", "top", "tail_node", "gp", "gn"))
        if start is not None or moved < 1e-7:
            return point
    raise SizeError("the operating point does not settle")


def nmos_pair(devices, point, vcm):
    current = point["tail"] / 2
    tail = settle_node(lambda v: vcm - devices.vgs("xmn1", current, vds=point["top"] - v, vsb=v), vcm - 1.0,
                       "the NMOS tail node")
    return {"gm": devices.value("xmn1", "gm", point["top"] - tail, tail, current=current), "tail": tail,
            "vds": point["top"] - tail, "vsb": tail}


def pmos_pair(devices, point, vcm):
    current = point["tail"] / 2
    tail = settle_node(lambda v: vcm + devices.vgs("xmp1", current, vds=v - point["bottom"]), vcm + 1.0,
                       "the PMOS tail node")
    return {"gm": devices.value("xmp1", "gm", tail - point["bottom"], 0.0, current=current), "tail": tail,
            "vds": tail - point["bottom"], "vsb": 0.0}


def lowest(candidates):
    """The name and figure of the smallest of (name, figure) pairs."""
    if not candidates:
        raise SizeError("nothing to compare")
    return min(candidates, key=lambda candidate: candidate[1])


# two-stage loop model

def two_stage(gm1, gm2, r1, r2, c1, cc, cl, rz=0.0, cm=None, mirror=None, fold=()):
    """Poles, zero, unity-gain frequency and phase margin of a Miller two-stage amplifier in unity gain.

    cc is the whole Miller capacitance and cm the part of it in series with rz. The zero is
    1 / (2 pi (cc / gm2 - rz cm)), positive in the right half-plane. mirror is the pole of a current
    mirror that carries half of the first stage's signal (with its zero at twice the pole), and fold
    holds poles in both halves. Frequencies are in Hz.
    """
    cm = cc if cm is None else cm
    gain = gm1 * r1 * gm2 * r2
    b1 = r1 * (c1 + cc) + r2 * (cl + cc) + gm2 * r1 * r2 * cc
    p1 = 1 / (2 * math.pi * b1)
    p2 = gm2 * cc / (2 * math.pi * (c1 * cl + cc * (c1 + cl)))
    delay = cc / gm2 - rz * cm
    zero = math.inf if abs(delay) < 1e-18 * cc / gm2 else 1 / (2 * math.pi * delay)
    nulling = math.inf if rz <= 0 else 1 / (2 * math.pi * rz * c1)

    def factors(f):
        jf = 1j * f
        parts = [gain / (1 + jf / p1), 1 / (1 + jf / p2), 1 - jf / zero, 1 / (1 + jf / nulling)]
        for pole in fold:
            parts.append(1 / (1 + jf / pole))
        if mirror is not None:
            parts.append((2 + jf / mirror) / (2 * (1 + jf / mirror)))
        return parts

    def magnitude(f):
        return abs(np.prod(factors(f)))

    def phase(f):
        return math.degrees(sum(np.angle(part) for part in factors(f)))

    if gain <= 1:
        raise SizeError(f"a dc gain of {gain:.3g} has no unity-gain frequency")
    top = 1e12
    if magnitude(top) >= 1:
        raise SizeError("the loop gain stays above 1 up to 1 THz")
    ugb = 10 ** brentq(lambda x: math.log(magnitude(10 ** x)), math.log10(p1) - 3, math.log10(top), xtol=1e-9)
    return {"gain": gain, "gain_db": 20 * math.log10(gain), "gbw": gm1 / (2 * math.pi * cc), "p1": p1, "p2": p2,
            "zero": zero, "nulling": nulling, "ugb": ugb, "pm": 180 + phase(ugb)}


def slew_rates(tail, top_source, dac, cc):
    """Rising and falling slew rates (V/s) of the output, set by the currents into the Miller capacitance.

    On the rising edge the NMOS pair draws the whole tail from one top node. The falling edge crosses the
    handover, after which the PMOS pair pushes the tail into one bottom node while the sinks take half of it
    from each top node, so the top source less those draws can be smaller than the tail.
    """
    rise = min(tail, top_source - dac / 2)
    fall = min(tail, top_source - tail / 2 - dac / 2)
    if rise <= 0 or fall <= 0:
        raise SizeError("the top sources do not cover the tail and the DAC")
    return rise / cc, fall / cc


# pre-screen

def prescreen(devices, vdd, rz, cap):
    """Small-signal figures at mid-supply and at the common mode of lowest input gm."""
    # clamps are reported at the solution only, not on the way to it
    devices.recording = False
    point = operating_point(devices, vdd)
    devices.recording = True
    point = operating_point(devices, vdd, start=point)

    out, iq, gp, gn, top, bottom = (point[key] for key in ("out", "iq", "gp", "gn", "top", "bottom"))
    branch, pair, top_source = point["branch"], point["tail"] / 2, point["top_source"]
    span = gp - gn
    value = devices.value

    # input stage
    middle = nmos_pair(devices, point, out)
    candidates = [("NMOS pair at mid-supply", middle["gm"]),
                  ("NMOS pair at VDD - 0.15 V", nmos_pair(devices, point, vdd - EDGE)["gm"]),
                  ("PMOS pair at 0.15 V", pmos_pair(devices, point, EDGE)["gm"])]
    low_name, gm_low = lowest(candidates)

    # output stage
    gm_p = value("xmpo", "gm", vdd - out, current=iq)
    gm_n = value("xmno", "gm", out, current=iq)
    gm2 = gm_p + gm_n
    overlap = value("xmpo", "cgd", vdd - out, current=iq) + value("xmno", "cgd", out, current=iq)
    gates = (value("xmpo", "cgg", vdd - out, current=iq) + value("xmno", "cgg", out, current=iq) - overlap)
    ro_p = 1 / value("xmpo", "gds", vdd - out, current=iq)
    ro_n = 1 / value("xmno", "gds", out, current=iq)
    r2 = 1 / (1 / ro_p + 1 / ro_n + 1 / LOAD_RESISTANCE)

    # summing stage, gp and gn moving together
    top_node = 1 / (value("xmpt_r", "gds", vdd - top, current=top_source)
                    + value("xmn1", "gds", middle["vds"], middle["vsb"], current=pair))
    cascode_p = {quantity: value("xmpc_r", quantity, top - gp, vdd - top, current=branch)
                 for quantity in ("gm", "gmbs", "gds", "cgg", "cgd")}
    up = top_node + (1 + (cascode_p["gm"] + cascode_p["gmbs"]) * top_node) / cascode_p["gds"]
    bottom_node = 1 / value("xmnb_r", "gds", bottom, current=branch)
    cascode_n = {quantity: value("xmnc_r", quantity, gn - bottom, bottom, current=branch)
                 for quantity in ("gm", "gmbs", "gds", "cgg", "cgd")}
    down = bottom_node + (1 + (cascode_n["gm"] + cascode_n["gmbs"]) * bottom_node) / cascode_n["gds"]
    r1 = up * down / (up + down)

    floating = (value("xmnab", "cgg", span, gn, current=point["floating_n"])
                + value("xmpab", "cgg", span, 0.0, current=point["floating_p"]))
    c1 = gates + floating + cascode_p["cgd"] + cascode_n["cgd"]
    cm = 2 * cap
    cc = cm + overlap

    # poles of the folding nodes and of the bottom mirror
    top_c = (cascode_p["cgg"] - cascode_p["cgd"] + value("xmpt_r", "cgd", vdd - top, current=top_source)
             + value("xmn1", "cgd", middle["vds"], middle["vsb"], current=pair))
    bottom_c = cascode_n["cgg"] - cascode_n["cgd"] + value("xmnb_r", "cgd", bottom, current=branch)
    fold = ((cascode_p["gm"] + cascode_p["gmbs"]) / (2 * math.pi * top_c),
            (cascode_n["gm"] + cascode_n["gmbs"]) / (2 * math.pi * bottom_c))
    mirror_c = (2 * value("xmnb_l", "cgg", bottom, current=branch) + cascode_n["cgd"]
                + value("xmnf_l", "cgg", span, gn, current=point["floating_n"])
                - value("xmnf_l", "cgd", span, gn, current=point["floating_n"])
                + value("xmpf_l", "cgd", span, 0.0, current=point["floating_p"]))
    mirror = value("xmnb_l", "gm", bottom, current=branch) / (2 * math.pi * mirror_c)

    loop = dict(gm2=gm2, r1=r1, r2=r2, c1=c1, cc=cc, cl=LOAD_CAPACITANCE, rz=rz / 2, cm=cm, mirror=mirror,
                fold=fold)
    return {"point": point, "gm1": middle["gm"], "gm_low": gm_low, "low_name": low_name, "gm_p": gm_p,
            "gm_n": gm_n, "gm2": gm2, "ro_p": ro_p, "ro_n": ro_n, "r1": r1, "r2": r2, "c1": c1,
            "gates": gates, "floating": floating, "cascodes": cascode_p["cgd"] + cascode_n["cgd"],
            "cc": cc, "cm": cm, "overlap": overlap, "rz": rz, "mirror": mirror, "fold": fold,
            "loop": two_stage(middle["gm"], **loop), "low_loop": two_stage(gm_low, **loop)}


def slew_figures(devices, rz, cap):
    """Slew of the settle step, which runs at 3.0 V at every corner, from the currents at mid-supply."""
    figures = prescreen(devices, SETTLE_VDD, rz, cap)
    point = figures["point"]
    rise, fall = slew_rates(point["tail"], point["top_source"], point["dac"], figures["cc"])
    swing = SETTLE_VDD / 2 - SETTLE_LOW
    drive = [(LOAD_CAPACITANCE + figures["cc"]) * rate + swing / LOAD_RESISTANCE for rate in (rise, fall)]
    return {"rise": rise, "fall": fall, "drive_rise": drive[0], "drive_fall": drive[1], "cc": figures["cc"],
            "point": point}


# ngspice results

NUMBER_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def printed_values(text):
    """Every name = value line of a log, in order, by name."""
    values = {}
    for line in text.splitlines():
        match = NUMBER_LINE.match(line.strip())
        if match:
            try:
                number = float(match.group(2))
            except ValueError:
                continue
            values.setdefault(match.group(1), []).append(number)
    return values


def run_log(folder, bench, corner):
    logs = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*/run.log"))
    if len(logs) != 1:
        raise SizeError(f"expected one {bench} run of {corner} under {folder}/spec/{bench}, found {len(logs)}")
    return logs[0]


def loop_points(text):
    """The loop bench's figures at each common mode, with the output currents of its operating point."""
    points = []
    pending = {}
    for line in text.splitlines():
        match = NUMBER_LINE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        try:
            number = float(raw)
        except ValueError:
            raise SizeError(f"loop log: {name} = {raw} is not a number") from None
        if not math.isfinite(number):
            raise SizeError(f"loop log: {name} = {raw}")
        if name in ("iout_p_ua", "iout_n_ua"):
            pending[name] = number
        elif name == "cm_v":
            points.append(dict(pending, cm_v=number))
            pending = {}
        elif points and name in ("ugb_mhz", "pm_deg", "gain_cm_db", "gain_db"):
            points[-1][name] = number
    for point in points:
        for name in ("ugb_mhz", "pm_deg", "iout_p_ua", "iout_n_ua"):
            if name not in point:
                raise SizeError(f"loop log: no {name} at cm_v = {point['cm_v']:g}")
    if not points:
        raise SizeError("loop log: no common-mode point")
    return points


def read_values(path, corner):
    """Rows of values.csv for the corner, by row name."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise SizeError(f"{path}: not a values table (row,where,value,unit,netlist)")
        for record in reader:
            if record["where"].split()[0] != corner:
                continue
            if record["netlist"] != "schematic":
                raise SizeError(f"{path}: {record['row']} comes from the {record['netlist']} netlist")
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise SizeError(f"{path}: {record['row']} has the value {record['value']!r}") from None
            rows.setdefault(record["row"], []).append(number)
    return rows


def simulated(folder, corner, vdd):
    """Figures of the loop and settle runs at one specification corner."""
    folder = Path(folder)
    rows = read_values(folder / "spec" / "values.csv", corner)
    for row in ("ugb", "gain", "settle"):
        if row not in rows:
            raise SizeError(f"{folder}/spec/values.csv has no {row} row at {corner}")
    points = loop_points(run_log(folder, "loop", corner).read_text())
    middle = [point for point in points if abs(point["cm_v"] - vdd / 2) < 1e-4]
    if len(middle) != 1 or "gain_db" not in middle[0]:
        raise SizeError(f"loop log at {corner}: no single point at mid-supply ({vdd / 2:g} V)")
    slowest = min(points, key=lambda point: point["ugb_mhz"])

    settle_log = run_log(folder, "settle", corner)
    settle = printed_values(settle_log.read_text())
    for name, count in (("slew_rise_vus", 1), ("slew_fall_vus", 1), ("settle_ns", 2)):
        if len(settle.get(name, [])) != count:
            raise SizeError(f"{settle_log}: expected {count} line(s) of {name}, found {len(settle.get(name, []))}")
    return {"ugb": middle[0]["ugb_mhz"], "pm": middle[0]["pm_deg"], "gain": rows["gain"][0],
            "ugb_low": min(rows["ugb"]), "ugb_low_cm": slowest["cm_v"], "pm_low": min(p["pm_deg"] for p in points),
            "iout_p": middle[0]["iout_p_ua"], "iout_n": middle[0]["iout_n_ua"],
            "slew_rise": settle["slew_rise_vus"][0], "slew_fall": settle["slew_fall_vus"][0],
            "settle": settle["settle_ns"]}


def run_benches(corner, folder, jobs):
    command = ["signoff", "sim", CONFIG, "loop", "settle", "--corner", corner, "--schematic",
               "--out", str(folder), "-j", str(jobs)]
    print("$ " + " ".join(command), flush=True)
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{folder.name}.signoff.log"
    with log.open("w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    # signoff exits 1 on a missed row, which still leaves its figures
    if status >= 2 or status < 0:
        raise SizeError(f"signoff sim stopped with status {status}, see {log}")
    return status


# report

def table(headings, rows, align=None):
    align = align or ["<"] + [">"] * (len(headings) - 1)
    cells = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(headings[n]), *(len(row[n]) for row in cells)) if cells else len(headings[n])
              for n in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{heading:{side}{width}}" for heading, side, width in zip(headings, align, widths)),
             rule]
    lines += ["  ".join(f"{cell:{side}{width}}" for cell, side, width in zip(row, align, widths)) for row in cells]
    lines.append(rule)
    return "\n".join(lines)


def sizing_report(rows, instances):
    lines = ["Device sizes at the design currents. The budgets hold at tt (25 C) and the input pairs' gm at "
             "slow_hot (ss, 85 C), so each device is looked up in the tables of its own corner, whatever the corner "
             "asked. Diff is the netlist's width against the tables', and gm/ID and Vdsat drawn are read at the "
             "netlist's width.", ""]
    body = []
    for row in rows:
        entry, instance = row["entry"], row["instance"]
        rule = entry.rule
        if entry.source is not None:
            drawn = instance.width / instances[entry.source].width
            if not math.isclose(drawn, entry.ratio, rel_tol=0.01):
                rule += f", drawn {drawn:.3g}"
        if entry.corner != "tt":
            rule += f", at {entry.corner}"
        if not math.isclose(instance.length, entry.length):
            rule += f", drawn l={instance.length:g}"
        difference = "" if row["width"] is None else f"{100 * (instance.width / row['width'] - 1):+.0f}"
        body.append([entry.name, instance.block.replace("ocarail_", ""), instance.kind, f"{1e6 * entry.current:.1f}",
                     f"{entry.length:g}", f"{entry.vds:.2f}", f"{entry.vsb:.2f}",
                     "" if entry.gm_id is None else f"{entry.gm_id:.1f}",
                     "" if row["width"] is None else f"{row['width']:.1f}", f"{instance.width:g}", difference,
                     f"{row['gm_id']:.1f}", f"{row['vdsat']:.3f}", rule])
    headings = ["Device", "Block", "Type", "I uA", "L um", "Vds V", "Vsb V", "gm/ID", "W tables", "W netlist",
                "Diff %", "gm/ID drawn", "Vdsat drawn", "Sized by"]
    lines.append(table(headings, body, ["<", "<", "<"] + [">"] * 10 + ["<"]))
    return "\n".join(lines)


def passive_report(instances, rz, cap, corner):
    rows = []
    for name, relation in PASSIVES.items():
        instance = instances[name]
        geometry = " ".join(f"{key}={value:g}" for key, value in instance.parameters.items())
        value = f"{rz:.0f} Ohm" if name.startswith("xrz") else f"{1e12 * cap:.3f} pF"
        rows.append([name, instance.model.replace("sky130_fd_pr__", ""), geometry, value, relation])
    return (f"Passives from the kit's models at {corner}.\n\n"
            + table(["Device", "Model", "Geometry", "Value", "Sized by"], rows, ["<", "<", "<", ">", "<"]))


def prescreen_rows(figures, slew):
    point, loop, low = figures["point"], figures["loop"], figures["low_loop"]
    mhz = 1e-6

    def zero_text(zero):
        if math.isinf(zero):
            return "none", "MHz"
        return f"{abs(zero) * mhz:.1f}", "MHz, " + ("right" if zero > 0 else "left") + " half-plane"

    zero_value, zero_unit = zero_text(loop["zero"])
    return [
        ("Tail, top source, summing branch", f"{1e6 * point['tail']:.1f}, {1e6 * point['top_source']:.1f}, "
         f"{1e6 * point['branch']:.1f}", "uA"),
        ("Class-AB stacks, NMOS and PMOS", f"{1e6 * point['stack_n']:.1f}, {1e6 * point['stack_p']:.1f}", "uA"),
        ("Output current, each device", f"{1e6 * point['iq']:.0f}", "uA"),
        ("Floating pair, NMOS and PMOS", f"{1e6 * point['floating_n']:.1f}, {1e6 * point['floating_p']:.1f}", "uA"),
        ("gp, gn", f"{point['gp']:.3f}, {point['gn']:.3f}", "V"),
        ("Top and bottom folding nodes", f"{point['top']:.3f}, {point['bottom']:.3f}", "V"),
        ("gm1 at mid-supply (NMOS pair)", f"{1e3 * figures['gm1']:.3f}", "mS"),
        (f"gm1 lowest, {figures['low_name']}", f"{1e3 * figures['gm_low']:.3f}", "mS"),
        ("gm2, PMOS plus NMOS output", f"{1e3 * figures['gm_p']:.2f} + {1e3 * figures['gm_n']:.2f}", "mS"),
        ("Cc, MIM plus output overlap", f"{1e12 * figures['cm']:.3f} + {1e12 * figures['overlap']:.3f}", "pF"),
        ("C1, output gates", f"{1e12 * figures['gates']:.3f}", "pF"),
        ("C1, floating pair", f"{1e12 * figures['floating']:.3f}", "pF"),
        ("C1, cascode drains", f"{1e12 * figures['cascodes']:.3f}", "pF"),
        ("C1 in all", f"{1e12 * figures['c1']:.3f}", "pF"),
        ("Rz, both paths in parallel", f"{figures['rz'] / 2:.0f}", "Ohm"),
        ("Output resistance, PMOS and NMOS", f"{1e-3 * figures['ro_p']:.2f}, {1e-3 * figures['ro_n']:.2f}", "kOhm"),
        ("R2 with the 5 kOhm load", f"{1e-3 * figures['r2']:.2f}", "kOhm"),
        ("R1 at gp and gn", f"{1e-6 * figures['r1']:.2f}", "MOhm"),
        ("DC gain", f"{loop['gain_db']:.1f}", "dB"),
        ("p1", f"{loop['p1']:.0f}", "Hz"),
        ("p2 = gm2 Cc / (C1 CL + Cc (C1 + CL))", f"{loop['p2'] * mhz:.1f}", "MHz"),
        ("Zero of Rz", zero_value, zero_unit),
        ("Pole of Rz and C1", f"{loop['nulling'] * mhz:.0f}", "MHz"),
        ("Bottom mirror pole", f"{figures['mirror'] * mhz:.0f}", "MHz"),
        ("Folding node poles, top and bottom",
         f"{figures['fold'][0] * mhz:.0f}, {figures['fold'][1] * mhz:.0f}", "MHz"),
        ("gm1 / (2 pi Cc) at mid-supply", f"{loop['gbw'] * mhz:.1f}", "MHz"),
        ("UGB at mid-supply", f"{loop['ugb'] * mhz:.1f}", "MHz"),
        ("Phase margin at mid-supply", f"{loop['pm']:.1f}", "deg"),
        ("UGB at the lowest gm1", f"{low['ugb'] * mhz:.1f}", "MHz"),
        ("Phase margin at the lowest gm1", f"{low['pm']:.1f}", "deg"),
        ("Slew rising, 3.0 V", f"{1e-6 * slew['rise']:.1f}", "V/us"),
        ("Slew falling, 3.0 V", f"{1e-6 * slew['fall']:.1f}", "V/us"),
        ("Output current while slewing, load included",
         f"{1e3 * slew['drive_rise']:.2f}, {1e3 * slew['drive_fall']:.2f}", "mA"),
    ]


def comparison_rows(figures, slew, results):
    loop, low = figures["loop"], figures["low_loop"]
    iq = 1e6 * figures["point"]["iq"]

    def relative(estimate, simulation):
        return f"{100 * (estimate / simulation - 1):+.1f} %"

    return [
        ("UGB at mid-supply", f"{1e-6 * loop['ugb']:.1f}", f"{results['ugb']:.1f}", "MHz",
         relative(loop["ugb"] * 1e-6, results["ugb"])),
        ("Phase margin at mid-supply", f"{loop['pm']:.1f}", f"{results['pm']:.1f}", "deg",
         f"{loop['pm'] - results['pm']:+.1f} deg"),
        ("DC gain at mid-supply", f"{loop['gain_db']:.1f}", f"{results['gain']:.1f}", "dB",
         f"{loop['gain_db'] - results['gain']:+.1f} dB"),
        (f"UGB lowest (ngspice at {results['ugb_low_cm']:g} V)", f"{1e-6 * low['ugb']:.1f}",
         f"{results['ugb_low']:.1f}", "MHz", relative(low["ugb"] * 1e-6, results["ugb_low"])),
        ("Slew rising", f"{1e-6 * slew['rise']:.1f}", f"{results['slew_rise']:.1f}", "V/us",
         relative(slew["rise"] * 1e-6, results["slew_rise"])),
        ("Slew falling", f"{1e-6 * slew['fall']:.1f}", f"{results['slew_fall']:.1f}", "V/us",
         relative(slew["fall"] * 1e-6, results["slew_fall"])),
        ("Output current at mid-supply, PMOS", f"{iq:.0f}", f"{results['iout_p']:.0f}", "uA",
         relative(iq, results["iout_p"])),
        ("Output current at mid-supply, NMOS", f"{iq:.0f}", f"{results['iout_n']:.0f}", "uA",
         relative(iq, results["iout_n"])),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocarail.size")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--luts", type=Path, default=ROOT / "build/luts")
    parser.add_argument("--out", type=Path, default=ROOT / "build/size")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the output folder")
    arguments = parser.parse_args(argv)

    try:
        corner = resolve_corner(arguments.corner, arguments.temp)
        instances = read_netlist(ROOT / "circuits/ocarail_core.spice")
        devices = core_devices(instances)
        check_coverage(devices)
        missing = [name for name in (*PASSIVES, *HOLDS) if name not in instances]
        if missing:
            raise SizeError(f"the core has no {', '.join(missing)}")
        sizing_corners = sorted({entry.corner for entry in DESIGN})
        sizing = {name: load_tables(kit.CORNERS[name]["process"], kit.CORNERS[name]["temp"], arguments.luts)
                  for name in sizing_corners}
        tables = load_tables(corner.process, corner.temp, arguments.luts)
    except SizeError as error:
        print(f"make size: {error}", file=sys.stderr)
        return 1

    lines = []

    def say(text=""):
        print(text, flush=True)
        lines.append(text)

    try:
        rows = [size_entry(Devices(sizing[entry.corner], devices), entry) for entry in DESIGN]
        say(sizing_report(rows, instances))
        say()

        where = (f"{corner.label} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V, "
                 f"res and cap {corner.res})")
        rz, cap = passives(corner, instances, arguments.out / "passives" / corner.label)
        say(passive_report(instances, rz, cap, where))
        say()
        say(hold_report(instances))
        say()

        at_corner = Devices(tables, devices)
        figures = prescreen(at_corner, corner.vdd, rz, cap)
        slew = slew_figures(at_corner, rz, cap)
        say(f"Pre-screen at {where}, mid-supply, the load 10 pF parallel with 5 kOhm to mid-supply.")
        say()
        say(table(["Figure", "Value", "Unit"], prescreen_rows(figures, slew), ["<", ">", "<"]))
        say("C1 holds the tables' gate capacitances only. The drain junctions on gp and gn and the n-well of "
            "xmpab, which is tied to gp, are not in the tables.")
        for note in at_corner.notes:
            say(f"Note: {note}.")
        say()

        if corner.specification is None:
            say(f"{corner.process} at {corner.temp:g} C is not a corner of the specification, so the pre-screen "
                "stands alone. The ngspice comparison exists only at the specification's corners ("
                + ", ".join(kit.CORNERS) + ").")
            return 0

        folder = arguments.out / corner.label
        if not arguments.reuse:
            status = run_benches(corner.label, folder, arguments.jobs)
            if status == 1:
                say(f"signoff reports a missed row at {corner.label} (see {folder}.signoff.log), and the figures "
                    "are compared all the same.")
        results = simulated(folder, corner.label, corner.vdd)
        say(f"Pre-screen against ngspice, loop and settle benches at {corner.label}, schematic "
            f"(settle at 3.0 V), runs in {folder}.")
        say()
        say(table(["Figure", "Pre-screen", "ngspice", "Unit", "Error"], comparison_rows(figures, slew, results)))
        say(f"ngspice also gives the lowest phase margin over the common mode, {results['pm_low']:.1f} deg, "
            f"and settling of {results['settle'][0]:.1f} ns rising and {results['settle'][1]:.1f} ns falling.")
    except (SizeError, ValueError, OSError) as error:
        print(f"make size: {error}", file=sys.stderr)
        return 1
    finally:
        if lines:
            arguments.out.mkdir(parents=True, exist_ok=True)
            (arguments.out / f"{corner.label}.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
