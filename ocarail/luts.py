"""gm/ID look-up tables of the two 5 V devices, per process and temperature."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ocarail import kit

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
TEMPS = (-40, 25, 85)
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgd")
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd")
EXPONENTIAL = ("id", "id_w", "gm", "gmbs", "gds", "ft")

# drawn source and drain extension beyond the gate, um
DIFFUSION = 0.29

# below this drain current density (A/um) the sweep is leakage, not channel
CURRENT_FLOOR = 1e-12


@dataclass(frozen=True)
class Grid:
    finger_widths: tuple = (2.5, 5.0, 10.0)
    lengths: tuple = (0.5, 1.0, 2.0, 4.0, 8.0)
    vsb: tuple = (0.0, 0.3, 0.6, 1.0, 1.6, 2.4)
    vds: tuple = (0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.8, 2.7)
    vgs_step: float = 0.02
    vgs_max: float = 3.6
    fingers: int = 2

    @property
    def vgs(self):
        count = int(round(self.vgs_max / self.vgs_step)) + 1
        return np.linspace(0.0, self.vgs_max, count)


def junctions(width, fingers):
    """Diffusion areas and perimeters of a multi-finger device, drains inside."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def instance_name(i, j, k):
    return f"x{i}_{j}_{k}"


def vector_name(device, i, j, k, quantity):
    return f"@m.{instance_name(i, j, k)}.m{DEVICES[device]}[{quantity}]"


def deck(device, process, temp, grid=Grid()):
    """Sweep deck with every width, length and body bias of one device side by side."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}")
    model = DEVICES[device]
    lines = [f"ocarail look-up sweep {device} {process} {temp:g} C", kit.header(process=process, temp=temp)]

    # PMOS terminals sit below the source, which is at 0 V, so every sweep stays positive
    if device == "nfet":
        lines += ["vg g 0 0", f"vd d 0 {grid.vds[0]:g}"]
        lines += [f"vb{k} 0 b{k} {vsb:g}" for k, vsb in enumerate(grid.vsb)]
    else:
        lines += ["vg 0 g 0", f"vd 0 d {grid.vds[0]:g}"]
        lines += [f"vb{k} b{k} 0 {vsb:g}" for k, vsb in enumerate(grid.vsb)]

    saves = []
    for i, finger_width in enumerate(grid.finger_widths):
        width = finger_width * grid.fingers
        areas = junctions(width, grid.fingers)
        geometry = " ".join(f"{key}={value:.4g}" for key, value in areas.items())
        for j, length in enumerate(grid.lengths):
            for k in range(len(grid.vsb)):
                lines.append(
                    f"{instance_name(i, j, k)} d g 0 b{k} {model} "
                    f"w={width:g} l={length:g} nf={grid.fingers} {geometry}"
                )
                saves += [vector_name(device, i, j, k, quantity) for quantity in SAVED]
    lines += [f".save {name}" for name in saves]

    lines.append(".control")
    for n, vds in enumerate(grid.vds):
        lines.append(f"alter vd dc={vds:g}")
        lines.append(f"dc vg 0 {grid.vgs_max:g} {grid.vgs_step:g}")
        lines.append(f"write sweep{n}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by lower-case name."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise ValueError(f"{path}: bad variable line {line!r}")
            # ngspice wraps some device parameters as i(@...) or v(@...) when it writes them
            names.append(re.sub(r"^[iv]\((@.*)\)$", r"\1", parts[1].lower()))
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if count != len(names) or points < 1:
        raise ValueError(f"{path}: header lists {len(names)} of {count} variables")
    if len(data) != 8 * count * points:
        raise ValueError(f"{path}: {len(data)} bytes of data for {count} x {points} values")

    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: values that are not finite")
    return {name: values[:, n].copy() for n, name in enumerate(names)}


def run_ngspice(text, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("sweep*.raw"):
        stale.unlink()
    (workdir / ".spiceinit").write_text(kit.SPICEINIT)
    (workdir / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "sweep.log").write_text(log)
    if result.returncode != 0 or re.search(r"error|fatal|singular|not converge|failed", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed in {workdir}, see sweep.log")


def characterise(device, process, temp, workdir, grid=Grid()):
    """Run the sweep of one device at one process and temperature, and return its table."""
    run_ngspice(deck(device, process, temp, grid), workdir)
    vgs = grid.vgs
    shape = (len(grid.finger_widths), len(grid.lengths), len(grid.vsb), len(grid.vds), len(vgs))
    raw = {quantity: np.empty(shape) for quantity in SAVED}
    for n in range(len(grid.vds)):
        path = Path(workdir) / f"sweep{n}.raw"
        vectors = read_raw(path)
        sweep = vectors.get("v(v-sweep)")
        if sweep is None or len(sweep) != len(vgs) or not np.allclose(sweep, vgs, atol=1e-9):
            raise ValueError(f"{path}: gate sweep does not match the grid")
        for i in range(shape[0]):
            for j in range(shape[1]):
                for k in range(shape[2]):
                    for quantity in SAVED:
                        name = vector_name(device, i, j, k, quantity)
                        if name not in vectors:
                            raise ValueError(f"{path}: {name} missing")
                        raw[quantity][i, j, k, n] = vectors[name]
        path.unlink()

    # magnitudes for both polarities, gate capacitance with its overlaps
    data = {quantity: np.abs(raw[quantity]) for quantity in ("id", "gm", "gds", "gmbs", "vth", "vdsat")}
    data["cgg"] = raw["cgg"] + raw["cgso"] + raw["cgdo"]
    data["cgd"] = raw["cgdo"] - raw["cgd"]
    return Table(device, process, float(temp), grid_axes(grid), data)


def grid_axes(grid):
    return {
        "finger_widths": np.array(grid.finger_widths, dtype=float),
        "lengths": np.array(grid.lengths, dtype=float),
        "vsb": np.array(grid.vsb, dtype=float),
        "vds": np.array(grid.vds, dtype=float),
        "vgs": grid.vgs,
        "fingers": np.array(grid.fingers),
    }


def decreasing_branch(x):
    """Indices from the peak of x onward where x keeps falling below every earlier value."""
    start = int(np.argmax(x))
    keep = [start]
    for n in range(start + 1, len(x)):
        if x[n] < x[keep[-1]]:
            keep.append(n)
    return np.array(keep)


def increasing_branch(x):
    keep = [0]
    for n in range(1, len(x)):
        if x[n] > x[keep[-1]]:
            keep.append(n)
    return np.array(keep)


def bracket(axis, value):
    """Two grid indices around value and the weight of the upper one."""
    axis = np.asarray(axis)
    if value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
        raise ValueError(f"{value:g} is outside the grid {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    weight = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return upper - 1, upper, float(np.clip(weight, 0.0, 1.0))


def on_grid(axis, value, label):
    matches = np.flatnonzero(np.isclose(axis, value))
    if len(matches) != 1:
        raise ValueError(f"{label} {value:g} is not in the table ({', '.join(f'{a:g}' for a in axis)})")
    return int(matches[0])


class Table:
    """Sweep of one device: every quantity on (finger width, length, vsb, vds, vgs)."""

    def __init__(self, device, process, temp, axes, data):
        self.device = device
        self.process = process
        self.temp = temp
        self.axes = axes
        self.data = data
        expected = (len(axes["finger_widths"]), len(axes["lengths"]), len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
        for quantity in QUANTITIES:
            if quantity not in data or data[quantity].shape != expected:
                raise ValueError(f"{quantity} missing or not shaped {expected}")

    def curve(self, name, length, vds, vsb=0.0, finger_width=5.0):
        """One quantity along the gate sweep at grid values of every other axis."""
        i = on_grid(self.axes["finger_widths"], finger_width, "finger width")
        j = on_grid(self.axes["lengths"], length, "length")
        k = on_grid(self.axes["vsb"], vsb, "vsb")
        n = on_grid(self.axes["vds"], vds, "vds")
        point = {quantity: np.asarray(self.data[quantity][i, j, k, n], dtype=float) for quantity in QUANTITIES}
        width = finger_width * int(self.axes["fingers"])
        if name in QUANTITIES:
            return point[name]
        if name == "vgs":
            return np.asarray(self.axes["vgs"], dtype=float)
        if name == "gm_id":
            return point["gm"] / np.maximum(point["id"], CURRENT_FLOOR * width)
        if name == "gain":
            return point["gm"] / point["gds"]
        if name == "ft":
            return point["gm"] / (2 * np.pi * point["cgg"])
        if name == "id_w":
            return point["id"] / width
        raise ValueError(f"unknown quantity {name!r}")

    def at_grid(self, name, given, value, length, vds, vsb, finger_width):
        """name at one gm_id, id_w or vgs, with every other axis on the grid."""
        y = self.curve(name, length, vds, vsb, finger_width)
        if given == "gm_id":
            usable = self.curve("id_w", length, vds, vsb, finger_width) > CURRENT_FLOOR
            x = np.where(usable, self.curve("gm_id", length, vds, vsb, finger_width), 0.0)
            branch = decreasing_branch(x)
            x, y = x[branch][::-1], y[branch][::-1]
        elif given == "id_w":
            x = self.curve("id_w", length, vds, vsb, finger_width)
            branch = increasing_branch(x)
            branch = branch[x[branch] > CURRENT_FLOOR]
            x, y = np.log(x[branch]), y[branch]
            value = np.log(value)
        elif given == "vgs":
            x = self.curve("vgs", length, vds, vsb, finger_width)
        else:
            raise ValueError(f"cannot look up by {given!r}")
        value = np.asarray(value, dtype=float)
        if np.any(value < x[0] - 1e-9) or np.any(value > x[-1] + 1e-9):
            raise ValueError(
                f"{given} outside {x[0]:.4g} to {x[-1]:.4g} for {self.device} l={length:g} "
                f"at {self.process} {self.temp:g} C"
            )

        # currents change by a factor per step in weak inversion, so they are interpolated as logarithms
        if name in EXPONENTIAL and np.all(y > 0):
            return np.exp(np.interp(value, x, np.log(y)))
        return np.interp(value, x, y)

    def lookup(self, name, length, vds, vsb=0.0, finger_width=5.0, **given):
        """name at one gm_id, id_w or vgs, between grid points of vds and vsb: linear, or
        geometric for currents and conductances, which change by a factor per step."""
        if len(given) != 1:
            raise ValueError("give exactly one of gm_id, id_w or vgs")
        (key, value), = given.items()
        n0, n1, vds_weight = bracket(self.axes["vds"], vds)
        k0, k1, vsb_weight = bracket(self.axes["vsb"], vsb)
        weights, values = [], []
        for n, wn in ((n0, 1 - vds_weight), (n1, vds_weight)):
            for k, wk in ((k0, 1 - vsb_weight), (k1, vsb_weight)):
                if wn * wk == 0.0:
                    continue
                weights.append(wn * wk)
                values.append(self.at_grid(name, key, value, length, self.axes["vds"][n], self.axes["vsb"][k],
                                           finger_width))
        values = np.array(values, dtype=float)
        weights = np.array(weights).reshape((-1,) + (1,) * (values.ndim - 1))
        if name in EXPONENTIAL and np.all(values > 0):
            return np.exp(np.sum(weights * np.log(values), axis=0))
        return np.sum(weights * values, axis=0)

    def save(self, path):
        arrays = {f"axis_{key}": value for key, value in self.axes.items()}
        arrays.update({quantity: self.data[quantity].astype(np.float32) for quantity in QUANTITIES})
        np.savez_compressed(path, device=self.device, process=self.process, temp=self.temp, **arrays)

    @classmethod
    def load(cls, path):
        with np.load(path) as archive:
            axes = {key[5:]: archive[key] for key in archive.files if key.startswith("axis_")}
            data = {quantity: archive[quantity].astype(float) for quantity in QUANTITIES if quantity in archive.files}
            return cls(str(archive["device"]), str(archive["process"]), float(archive["temp"]), axes, data)


def table_path(directory, device, process, temp):
    return Path(directory) / f"{device}_{process}_{temp:g}.npz"


def load(device, process, temp, directory="build/luts"):
    path = table_path(directory, device, process, temp)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run make luts")
    return Table.load(path)


def write_csv(tables, path, gm_ids=np.arange(4.0, 24.1, 2.0)):
    """gm/ID-indexed rows of every table of one device, at vsb 0 and every vds of the grid."""
    columns = ["process", "temp_c", "finger_width_um", "length_um", "vds_v", "gm_id_per_v", "vgs_v",
               "id_w_ua_per_um", "gain", "ft_ghz", "vdsat_v", "cgg_ff_per_um"]
    rows = [",".join(columns)]
    for table in tables:
        for finger_width in table.axes["finger_widths"]:
            width = finger_width * int(table.axes["fingers"])
            for length in table.axes["lengths"]:
                for vds in table.axes["vds"]:
                    peak = table.curve("gm_id", length, vds, 0.0, finger_width)
                    peak = peak[table.curve("id_w", length, vds, 0.0, finger_width) > CURRENT_FLOOR].max()
                    low = table.curve("gm_id", length, vds, 0.0, finger_width)[-1]
                    for gm_id in gm_ids[(gm_ids <= peak) & (gm_ids >= low)]:
                        values = {
                            name: table.at_grid(name, "gm_id", gm_id, length, vds, 0.0, finger_width)
                            for name in ("vgs", "id_w", "gain", "ft", "vdsat", "cgg")
                        }
                        rows.append(
                            f"{table.process},{table.temp:g},{finger_width:g},{length:g},{vds:g},{gm_id:g},"
                            f"{values['vgs']:.4f},{1e6 * values['id_w']:.5g},{values['gain']:.4g},"
                            f"{1e-9 * values['ft']:.4g},{values['vdsat']:.4f},"
                            f"{1e15 * values['cgg'] / width:.4g}"
                        )
    Path(path).write_text("\n".join(rows) + "\n")


# headroom stacks: lengths and finger width assumed before sizing
PAIR_LENGTH = 1.0
CASCODE_LENGTH = 1.0
OUTPUT_LENGTH = 0.5
SOURCE_LENGTH = 2.0
FINGER_WIDTH = 10.0
TAIL_DENSITY = 120e-6 / 120.0  # A/um, the NMOS tail of ocarail_core
PAIR_VDS = 0.8
SOURCE_VDS = 0.3
HEADROOM_LIMIT = 2.8
HEADROOM_CORNERS = ("slow_cold", "slow_hot", "fast_hot")
SUMMING_STACK = "Top source and cascode vdsat"


def diode_vgs(table, length, gm_id, vsb=0.0):
    """Vgs of a diode-connected device, with its vds equal to its vgs."""
    vgs = 1.2
    for _ in range(4):
        vgs = float(table.lookup("vgs", length, vgs, vsb=vsb, finger_width=FINGER_WIDTH, gm_id=gm_id))
    return vgs


def headroom(nfet, pfet, gm_id):
    """Stack voltages of the plan's headroom checks, every device but the NMOS tail at one gm/ID."""
    rows = {}
    tail_n = float(nfet.lookup("vdsat", SOURCE_LENGTH, SOURCE_VDS, finger_width=FINGER_WIDTH, id_w=TAIL_DENSITY))
    tail_p = float(pfet.lookup("vdsat", SOURCE_LENGTH, SOURCE_VDS, finger_width=FINGER_WIDTH, gm_id=gm_id))
    source_n = float(nfet.lookup("vdsat", SOURCE_LENGTH, SOURCE_VDS, finger_width=FINGER_WIDTH, gm_id=gm_id))
    source_p = tail_p

    # pairs meet where each tail sits at its vdsat, PMOS well at avdd
    pair_n = float(nfet.lookup("vgs", PAIR_LENGTH, PAIR_VDS, vsb=tail_n, finger_width=FINGER_WIDTH, gm_id=gm_id))
    pair_p = float(pfet.lookup("vgs", PAIR_LENGTH, PAIR_VDS, vsb=tail_p, finger_width=FINGER_WIDTH, gm_id=gm_id))
    rows["NMOS tail vdsat (120 uA, w=120 l=2)"] = tail_n
    rows["PMOS tail vdsat"] = tail_p
    rows["NMOS pair vgs, vsb at tail vdsat"] = pair_n
    rows["PMOS pair vgs, vbs at tail vdsat"] = pair_p
    rows["Input pairs overlap"] = pair_n + pair_p + tail_n + tail_p

    # class-AB stacks, the floating NMOS always on the substrate
    output_p = diode_vgs(pfet, OUTPUT_LENGTH, gm_id)
    output_n = diode_vgs(nfet, OUTPUT_LENGTH, gm_id)
    floating_p = diode_vgs(pfet, OUTPUT_LENGTH, gm_id)
    floating_p_shared = diode_vgs(pfet, OUTPUT_LENGTH, gm_id, vsb=output_p)
    floating_n = diode_vgs(nfet, OUTPUT_LENGTH, gm_id, vsb=output_n)
    rows["PMOS output vgs"] = output_p
    rows["NMOS output vgs"] = output_n
    rows["Floating PMOS vgs, own well"] = floating_p
    rows["Floating PMOS vgs, well at avdd"] = floating_p_shared
    rows["Floating NMOS vgs, vsb at NMOS output vgs"] = floating_n
    rows["PMOS stack, own well"] = output_p + floating_p + source_n
    rows["PMOS stack, well at avdd"] = output_p + floating_p_shared + source_n
    rows["NMOS stack"] = output_n + floating_n + source_p

    floating_vdsat = max(
        float(pfet.lookup("vdsat", OUTPUT_LENGTH, SOURCE_VDS, finger_width=FINGER_WIDTH, gm_id=gm_id)),
        float(nfet.lookup("vdsat", OUTPUT_LENGTH, SOURCE_VDS, vsb=output_n, finger_width=FINGER_WIDTH, gm_id=gm_id)),
    )
    rows["Output gates and floating pair"] = output_p + output_n + floating_vdsat

    # summing stage top, inside avdd - gp, cascode well at avdd
    cascode_p = float(pfet.lookup("vdsat", CASCODE_LENGTH, SOURCE_VDS, vsb=source_p, finger_width=FINGER_WIDTH,
                                  gm_id=gm_id))
    rows["PMOS top source vdsat"] = source_p
    rows["PMOS folding cascode vdsat, vbs at source vdsat"] = cascode_p
    rows[SUMMING_STACK] = source_p + cascode_p
    return rows


SUMS = ("Input pairs overlap", "PMOS stack, own well", "PMOS stack, well at avdd", "NMOS stack",
        "Output gates and floating pair")


def does_not_fit(label, column):
    """True where a stack of one column is taller than the room it is given."""
    if label in SUMS:
        return column[label] > HEADROOM_LIMIT
    if label == SUMMING_STACK:
        return column[label] > column["PMOS output vgs"]
    return False


def headroom_table(nfet, pfet, gm_ids=(8.0, 10.0, 12.0, 14.0)):
    if (nfet.device, pfet.device) != ("nfet", "pfet"):
        raise ValueError(f"headroom needs an nfet and a pfet table, not {nfet.device} and {pfet.device}")
    if (nfet.process, nfet.temp) != (pfet.process, pfet.temp):
        raise ValueError(f"nfet at {nfet.process} {nfet.temp:g} C against pfet at {pfet.process} {pfet.temp:g} C")
    columns = [headroom(nfet, pfet, gm_id) for gm_id in gm_ids]
    labels = list(columns[0])
    label_width = max(len(label) for label in labels) + 2
    rule = "=" * label_width + "  " + "  ".join("=" * 8 for _ in gm_ids)
    lines = [
        rule,
        "Voltage (V)".ljust(label_width) + "  " + "  ".join(f"{gm_id:g} /V".rjust(8) for gm_id in gm_ids),
        rule,
    ]
    for label in labels:
        cells = []
        for column in columns:
            mark = "*" if does_not_fit(label, column) else " "
            cells.append(f"{column[label]:.3f}{mark}".rjust(8))
        lines.append(label.ljust(label_width) + "  " + "  ".join(cells))
    lines.append(rule)
    return "\n".join(lines)


def headroom_pairs(tables, corners=HEADROOM_CORNERS):
    """The nfet and pfet table of each corner, by corner name."""
    pairs = {}
    for name in corners:
        corner = kit.CORNERS[name]
        found = {table.device: table for table in tables
                 if table.process == corner["process"] and table.temp == corner["temp"]}
        missing = [device for device in DEVICES if device not in found]
        if missing:
            raise ValueError(f"{name} needs {' and '.join(missing)} at {corner['process']} {corner['temp']:g} C, "
                             "which was not swept")
        pairs[name] = (found["nfet"], found["pfet"])
    return pairs


def headroom_report(pairs):
    lines = [
        ".. Written by make luts (python -m ocarail.luts) as build/luts/headroom.rst from the tables it has just",
        "   swept. Change ocarail/luts.py and copy the new file here rather than editing this one.",
        "",
        "Headroom",
        "========",
        "",
        "The stack voltages below are read from the look-up tables, with each source-to-body voltage taken at the "
        "real source voltage of its device. Every device runs at the gm/ID of its column except the NMOS tail, "
        f"which carries 120 uA in w=120 l=2. Pairs and folding cascodes use l={PAIR_LENGTH:g}, output, replica "
        f"and floating devices l={OUTPUT_LENGTH:g}, current sources l={SOURCE_LENGTH:g}, all with "
        f"{FINGER_WIDTH:g} um fingers.",
        "",
        f"Each stack must fit in {HEADROOM_LIMIT:g} V, which is the lowest supply of 3.0 V less 0.2 V of margin, "
        "at every process and temperature. The top source and the folding cascode of the summing stage share "
        "the room between avdd and gp, which is the vgs of the PMOS output device, so the sum of their vdsat "
        "must stay below it. The output device is wide and runs at a higher gm/ID than the long top source, so "
        "that comparison can also be read across columns. A value marked with an asterisk does not fit in its "
        "own column.",
    ]
    for name, (nfet, pfet) in pairs.items():
        title = f"{name} ({nfet.process}, {nfet.temp:g} C)"
        lines += ["", title, "-" * len(title), "", headroom_table(nfet, pfet)]
    return "\n".join(lines) + "\n"


def summary(tables, length=1.0, vds=1.2, gm_id=12.0):
    lines = [f"l={length:g} vds={vds:g} vsb=0 at gm/ID {gm_id:g} /V, 5 um fingers",
             f"{'device':6} {'process':7} {'temp':>5} {'vth':>6} {'peak':>6} {'vgs':>6} {'id/w':>8} {'gain':>6} {'ft':>7}",
             f"{'':6} {'':7} {'C':>5} {'V':>6} {'/V':>6} {'V':>6} {'uA/um':>8} {'':>6} {'GHz':>7}"]
    for table in tables:
        peak = table.curve("gm_id", length, vds)[table.curve("id_w", length, vds) > CURRENT_FLOOR].max()
        values = {name: float(table.lookup(name, length, vds, gm_id=gm_id)) for name in ("vth", "vgs", "id_w", "gain", "ft")}
        lines.append(
            f"{table.device:6} {table.process:7} {table.temp:5g} {values['vth']:6.3f} {peak:6.1f} {values['vgs']:6.3f} "
            f"{1e6 * values['id_w']:8.3g} {values['gain']:6.0f} {1e-9 * values['ft']:7.3g}"
        )
    return "\n".join(lines)


def build(directory, processes=kit.PROCESSES, temps=TEMPS, jobs=2, grid=Grid()):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    tasks = [(device, process, temp) for device in DEVICES for process in processes for temp in temps]

    def one(task):
        device, process, temp = task
        table = characterise(device, process, temp, directory / "runs" / f"{device}_{process}_{temp:g}", grid)
        table.save(table_path(directory, device, process, temp))
        return table

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tables = list(pool.map(one, tasks))
    for device in DEVICES:
        write_csv([table for table in tables if table.device == device], directory / f"{device}_gm_id.csv")
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocarail.luts")
    parser.add_argument("--out", default="build/luts")
    parser.add_argument("--process", nargs="+", default=list(kit.PROCESSES), choices=kit.PROCESSES)
    parser.add_argument("--temp", nargs="+", type=float, default=list(TEMPS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        tables = build(args.out, args.process, args.temp, args.jobs)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"luts: {error}", file=sys.stderr)
        return 1
    print(summary(tables))

    try:
        report = headroom_report(headroom_pairs(tables))
    except ValueError as error:
        print(f"\nheadroom not written: {error}")
    else:
        (Path(args.out) / "headroom.rst").write_text(report)
        print()
        print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
