import re
import shutil
import struct
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from ocarail import kit, luts

THERMAL = 0.02585
SLOPE = 1.4
THRESHOLD = 0.8
BODY = 0.2
GATE = 20e-15
EARLY = 0.05


def ekv_current(vgs, vsb, width):
    """EKV drain current with a body effect that is linear in vsb."""
    u = (vgs - THRESHOLD - BODY * vsb) / (2 * SLOPE * THERMAL)
    return width * 1e-6 * np.logaddexp(0.0, u) ** 2


def ekv_gm_id(u):
    return 1.0 / (1.0 + np.exp(-u)) / np.logaddexp(0.0, u) / (SLOPE * THERMAL)


def ekv_table(floor_at_low_vgs=False):
    grid = luts.Grid(finger_widths=(5.0,), lengths=(1.0,), vsb=(0.0, 0.5, 1.0), vds=(0.5, 1.5), vgs_step=0.02, vgs_max=2.0)
    axes = luts.grid_axes(grid)
    vgs = axes["vgs"]
    width = 5.0 * grid.fingers
    shape = (1, 1, 3, 2, len(vgs))
    data = {quantity: np.zeros(shape) for quantity in luts.QUANTITIES}
    for k, vsb in enumerate(grid.vsb):
        for n in range(2):
            current = ekv_current(vgs, vsb, width)
            u = (vgs - THRESHOLD - BODY * vsb) / (2 * SLOPE * THERMAL)
            gm = current * ekv_gm_id(u)
            if floor_at_low_vgs:
                # leakage below the floor with a false high slope
                current = np.where(vgs < 0.3, 1e-14, current)
                gm = np.where(vgs < 0.3, 1e-9, gm)
            data["id"][0, 0, k, n] = current
            data["gm"][0, 0, k, n] = gm
            data["gds"][0, 0, k, n] = current * EARLY
            data["gmbs"][0, 0, k, n] = gm * BODY
            data["vth"][0, 0, k, n] = THRESHOLD + BODY * vsb
            data["vdsat"][0, 0, k, n] = 2.0 / ekv_gm_id(u)
            data["cgg"][0, 0, k, n] = GATE
            data["cgd"][0, 0, k, n] = GATE / 10
    return luts.Table("nfet", "tt", 25.0, axes, data)


def expected_vgs(gm_id, vsb):
    u = brentq(lambda u: ekv_gm_id(u) - gm_id, -20.0, 200.0)
    return THRESHOLD + BODY * vsb + 2 * SLOPE * THERMAL * u


def test_junctions_of_two_and_three_fingers():
    two = luts.junctions(10.0, 2)
    assert two == pytest.approx({"ad": 1.45, "as": 2.9, "pd": 10.58, "ps": 21.16})
    three = luts.junctions(9.0, 3)
    assert three == pytest.approx({"ad": 1.74, "as": 1.74, "pd": 13.16, "ps": 13.16})


def test_vgs_at_gm_id_follows_ekv():
    table = ekv_table()
    for gm_id in (8.0, 15.0, 24.0):
        vgs = table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=gm_id)
        assert vgs == pytest.approx(expected_vgs(gm_id, 0.0), abs=2e-3)


def test_lookup_orders_inversion_levels():
    table = ekv_table()
    strong = table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=8.0)
    weak = table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=20.0)
    assert strong > weak + 0.05
    assert table.lookup("id_w", 1.0, 0.5, finger_width=5.0, gm_id=8.0) > 5 * table.lookup(
        "id_w", 1.0, 0.5, finger_width=5.0, gm_id=20.0
    )


def test_current_density_between_gate_steps():
    table = ekv_table()
    density = ekv_current(0.51, 0.0, 10.0) / 10.0
    assert table.lookup("id_w", 1.0, 0.5, finger_width=5.0, vgs=0.51) == pytest.approx(density, rel=0.003, abs=0)


def test_current_density_and_ft_at_gm_id():
    table = ekv_table()
    gm_id = 12.0
    vgs = expected_vgs(gm_id, 0.0)
    current = ekv_current(vgs, 0.0, 10.0)
    assert table.lookup("id_w", 1.0, 0.5, finger_width=5.0, gm_id=gm_id) == pytest.approx(current / 10.0, rel=0.01, abs=0)
    ft = gm_id * current / (2 * np.pi * GATE)
    assert table.lookup("ft", 1.0, 0.5, finger_width=5.0, gm_id=gm_id) == pytest.approx(ft, rel=0.01)
    assert table.lookup("gain", 1.0, 0.5, finger_width=5.0, gm_id=gm_id) == pytest.approx(gm_id / EARLY, rel=0.01)


def test_gm_id_from_current_density():
    table = ekv_table()
    vgs = expected_vgs(10.0, 0.0)
    density = ekv_current(vgs, 0.0, 10.0) / 10.0
    assert table.lookup("gm_id", 1.0, 0.5, finger_width=5.0, id_w=density) == pytest.approx(10.0, rel=0.01)


def test_vsb_between_grid_points():
    table = ekv_table()
    vgs = table.lookup("vgs", 1.0, 1.0, vsb=0.75, finger_width=5.0, gm_id=12.0)
    assert vgs == pytest.approx(expected_vgs(12.0, 0.75), abs=2e-3)


def test_peak_ignores_leakage_floor():
    table = ekv_table(floor_at_low_vgs=True)
    vgs = table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=15.0)
    assert vgs == pytest.approx(expected_vgs(15.0, 0.0), abs=2e-3)
    with pytest.raises(ValueError):
        table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=1.0 / (SLOPE * THERMAL) + 5.0)


def test_decreasing_branch_both_orders():
    assert list(luts.decreasing_branch(np.array([1.0, 5.0, 3.0, 4.0, 2.0, 1.0]))) == [1, 2, 4, 5]
    assert list(luts.decreasing_branch(np.array([1.0, 2.0, 3.0, 6.0, 5.0]))) == [3, 4]
    assert list(luts.increasing_branch(np.array([1.0, 3.0, 2.0, 4.0]))) == [0, 1, 3]
    assert list(luts.increasing_branch(np.array([4.0, 3.0, 5.0]))) == [0, 2]


def test_unreachable_or_off_grid_requests_fail():
    table = ekv_table()
    peak = 1.0 / (SLOPE * THERMAL)
    with pytest.raises(ValueError):
        table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=peak + 1.0)
    with pytest.raises(ValueError):
        table.lookup("vgs", 2.0, 0.5, finger_width=5.0, gm_id=10.0)
    with pytest.raises(ValueError):
        table.lookup("vgs", 1.0, 3.0, finger_width=5.0, gm_id=10.0)
    with pytest.raises(ValueError):
        table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=10.0, id_w=1e-6)


def test_table_round_trip(tmp_path):
    table = ekv_table()
    path = tmp_path / "nfet_tt_25.npz"
    table.save(path)
    loaded = luts.load("nfet", "tt", 25, tmp_path)
    assert loaded.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=12.0) == pytest.approx(
        table.lookup("vgs", 1.0, 0.5, finger_width=5.0, gm_id=12.0), abs=1e-5
    )
    with pytest.raises(FileNotFoundError):
        luts.load("pfet", "tt", 25, tmp_path)

    with np.load(path) as archive:
        arrays = {key: archive[key] for key in archive.files if key != "gm"}
    np.savez(path, **arrays)
    with pytest.raises(ValueError):
        luts.load("nfet", "tt", 25, tmp_path)


def write_raw(path, names, values, points=None, data=None):
    points = len(values[0]) if points is None else points
    header = [
        "Title: test",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{n}\t{name}\tvoltage" for n, name in enumerate(names)]
    header.append("Binary:")
    if data is None:
        data = b"".join(struct.pack("<" + "d" * len(names), *row) for row in zip(*values))
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_read_raw_known_vectors(tmp_path):
    path = tmp_path / "sweep.raw"
    names = ["v(v-sweep)", "i(@m.x0_0_0.msky[id])", "@m.x0_0_0.msky[gm]"]
    values = [[0.0, 0.5, 1.0], [1e-9, 2e-6, 3e-5], [4e-8, 5e-5, 6e-4]]
    write_raw(path, names, values)
    vectors = luts.read_raw(path)
    assert list(vectors) == ["v(v-sweep)", "@m.x0_0_0.msky[id]", "@m.x0_0_0.msky[gm]"]
    assert vectors["@m.x0_0_0.msky[id]"] == pytest.approx([1e-9, 2e-6, 3e-5], rel=1e-12, abs=0)
    assert vectors["@m.x0_0_0.msky[gm]"] == pytest.approx([4e-8, 5e-5, 6e-4], rel=1e-12, abs=0)


def test_read_raw_garbled_or_missing(tmp_path):
    path = tmp_path / "sweep.raw"
    names = ["v(v-sweep)", "@m.x0_0_0.msky[gm]"]
    values = [[0.0, 1.0], [1.0, 2.0]]

    write_raw(path, names, values, points=3)
    with pytest.raises(ValueError):
        luts.read_raw(path)

    write_raw(path, names, values, data=struct.pack("<3d", 0.0, 1.0, 1.0))
    with pytest.raises(ValueError):
        luts.read_raw(path)

    write_raw(path, names, [[0.0, 1.0], [1.0, float("nan")]])
    with pytest.raises(ValueError):
        luts.read_raw(path)

    path.write_bytes(b"Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        luts.read_raw(path)

    with pytest.raises(FileNotFoundError):
        luts.read_raw(tmp_path / "absent.raw")


SMALL = luts.Grid(finger_widths=(5.0,), lengths=(1.0,), vsb=(0.0, 1.0), vds=(1.2,), vgs_step=0.02, vgs_max=3.0)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed to sweep the kit's devices"
    root = tmp_path_factory.mktemp("luts")
    return {
        (device, temp): luts.characterise(device, "tt", temp, root / f"{device}_{temp}", SMALL)
        for device in luts.DEVICES
        for temp in (-40, 25, 85)
    }


@pytest.mark.parametrize("device, vth", [("nfet", (0.6, 1.0)), ("pfet", (0.8, 1.2))])
def test_kit_device_at_typical(swept, device, vth):
    table = swept[(device, 25)]
    peak = table.curve("gm_id", 1.0, 1.2)[table.curve("id_w", 1.0, 1.2) > luts.CURRENT_FLOOR].max()
    assert 15.0 < peak < 35.0
    assert vth[0] < table.lookup("vth", 1.0, 1.2, gm_id=10.0) < vth[1]
    assert 0.2e9 < table.lookup("ft", 1.0, 1.2, gm_id=10.0) < 3e9
    assert 30.0 < table.lookup("gain", 1.0, 1.2, gm_id=10.0) < 1000.0
    body = table.lookup("vgs", 1.0, 1.2, vsb=1.0, gm_id=10.0) - table.lookup("vgs", 1.0, 1.2, gm_id=10.0)
    assert 0.1 < body < 0.5


@pytest.mark.parametrize("device", list(luts.DEVICES))
def test_kit_device_over_temperature(swept, device):
    density = 1e-6
    cold = swept[(device, -40)].lookup("gm_id", 1.0, 1.2, id_w=density)
    typical = swept[(device, 25)].lookup("gm_id", 1.0, 1.2, id_w=density)
    hot = swept[(device, 85)].lookup("gm_id", 1.0, 1.2, id_w=density)
    assert cold > typical > hot
    assert swept[(device, -40)].lookup("vth", 1.0, 1.2, gm_id=10.0) > swept[(device, 85)].lookup("vth", 1.0, 1.2, gm_id=10.0)


def test_gate_capacitance_against_ac(swept, tmp_path):
    table = swept[("nfet", 25)]
    vgs = float(table.lookup("vgs", 1.0, 1.2, gm_id=10.0))
    areas = " ".join(f"{key}={value:g}" for key, value in luts.junctions(10.0, 2).items())
    deck = "\n".join([
        "gate capacitance",
        kit.header(),
        f"x1 d g 0 0 {luts.DEVICES['nfet']} w=10 l=1 nf=2 {areas}",
        "vd d 0 1.2",
        f"vg g 0 dc {vgs:.6f} ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "print -imag(i(vg))/(2*pi*1e6)",
        ".endc",
        ".end",
    ])
    (tmp_path / "gate.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = re.findall(r"=\s*([-+0-9.eE]+)", result.stdout)
    assert result.returncode == 0 and printed, result.stdout + result.stderr
    assert table.lookup("cgg", 1.0, 1.2, gm_id=10.0) == pytest.approx(float(printed[-1]), rel=0.03, abs=0)


def test_failing_model_check_stops_the_sweep(tmp_path):
    # the kit's pfet_g5v0d10v5 fails ngspice's parameter check with 1.8 um fingers at l=0.5
    grid = luts.Grid(finger_widths=(1.8,), lengths=(0.5,), vsb=(0.0,), vds=(1.2,), vgs_step=0.1, vgs_max=1.0)
    with pytest.raises(RuntimeError):
        luts.characterise("pfet", "tt", 25, tmp_path, grid)
