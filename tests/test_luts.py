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


def ekv_table(floor_at_low_vgs=False, grid=None, device="nfet", process="tt", temp=25.0, threshold=THRESHOLD):
    if grid is None:
        grid = luts.Grid(finger_widths=(5.0,), lengths=(1.0,), vsb=(0.0, 0.5, 1.0), vds=(0.5, 1.5), vgs_step=0.02,
                         vgs_max=2.0)
    axes = luts.grid_axes(grid)
    vgs = axes["vgs"]
    shape = (len(grid.finger_widths), len(grid.lengths), len(grid.vsb), len(grid.vds), len(vgs))
    data = {quantity: np.zeros(shape) for quantity in luts.QUANTITIES}
    for i, finger_width in enumerate(grid.finger_widths):
        width = finger_width * grid.fingers
        for k, vsb in enumerate(grid.vsb):
            u = (vgs - threshold - BODY * vsb) / (2 * SLOPE * THERMAL)
            current = width * 1e-6 * np.logaddexp(0.0, u) ** 2
            gm = current * ekv_gm_id(u)
            if floor_at_low_vgs:
                # leakage below the floor with a false high slope
                current = np.where(vgs < 0.3, 1e-14, current)
                gm = np.where(vgs < 0.3, 1e-9, gm)
            data["id"][i, :, k, :] = current
            data["gm"][i, :, k, :] = gm
            data["gds"][i, :, k, :] = current * EARLY
            data["gmbs"][i, :, k, :] = gm * BODY
            data["vth"][i, :, k, :] = threshold + BODY * vsb
            data["vdsat"][i, :, k, :] = 2.0 / ekv_gm_id(u)
            data["cgg"][i, :, k, :] = GATE
            data["cgd"][i, :, k, :] = GATE / 10
    return luts.Table(device, process, temp, axes, data)


def expected_vgs(gm_id, vsb, threshold=THRESHOLD):
    u = brentq(lambda u: ekv_gm_id(u) - gm_id, -20.0, 200.0)
    return threshold + BODY * vsb + 2 * SLOPE * THERMAL * u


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


@pytest.mark.parametrize("vgs", [0.7, 0.9, 1.2])
def test_current_between_vsb_grid_points(vgs):
    # the current falls by a factor per volt of vsb, so a linear mean of the neighbours overstates it
    table = ekv_table()
    current = table.lookup("id", 1.0, 1.5, vsb=0.25, finger_width=5.0, vgs=vgs)
    linear = (ekv_current(vgs, 0.0, 10.0) + ekv_current(vgs, 0.5, 10.0)) / 2
    assert current == pytest.approx(ekv_current(vgs, 0.25, 10.0), rel=0.1)
    assert abs(current / ekv_current(vgs, 0.25, 10.0) - 1) < abs(linear / ekv_current(vgs, 0.25, 10.0) - 1)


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


HEADROOM_GRID = luts.Grid(finger_widths=(10.0,), lengths=(0.5, 1.0, 2.0), vsb=(0.0, 0.5, 1.0, 1.5, 2.0),
                          vds=(0.1, 0.5, 1.0, 2.0), vgs_step=0.02, vgs_max=2.5)


def headroom_tables(process="ss", temp=-40.0, threshold_p=THRESHOLD):
    nfet = ekv_table(grid=HEADROOM_GRID, device="nfet", process=process, temp=temp)
    pfet = ekv_table(grid=HEADROOM_GRID, device="pfet", process=process, temp=temp, threshold=threshold_p)
    return nfet, pfet


def table_row(text, label):
    rows = [line for line in text.splitlines() if line.startswith(label + "  ")]
    assert len(rows) == 1, text
    return rows[0][len(label):].split()


def test_summing_stack_against_output_vgs():
    rows = luts.headroom(*headroom_tables(), gm_id=10.0)
    assert rows["PMOS top source vdsat"] == pytest.approx(0.2, abs=2e-3)
    assert rows["PMOS folding cascode vdsat, vbs at source vdsat"] == pytest.approx(0.2, abs=2e-3)
    assert rows[luts.SUMMING_STACK] == pytest.approx(0.4, abs=4e-3)
    assert rows["PMOS output vgs"] == pytest.approx(expected_vgs(10.0, 0.0), abs=2e-3)
    assert rows["PMOS stack, well at avdd"] == pytest.approx(
        expected_vgs(10.0, 0.0) + expected_vgs(10.0, expected_vgs(10.0, 0.0)) + 0.2, abs=6e-3
    )


def test_summing_stack_marked_only_where_it_does_not_fit():
    # a low PMOS threshold leaves less room under gp than the two vdsat need
    roomy = luts.headroom_table(*headroom_tables())
    cramped = luts.headroom_table(*headroom_tables(threshold_p=0.1))
    assert not any(cell.endswith("*") for cell in table_row(roomy, luts.SUMMING_STACK))
    assert all(cell.endswith("*") for cell in table_row(cramped, luts.SUMMING_STACK))
    assert float(table_row(cramped, "PMOS output vgs")[0]) < float(table_row(cramped, luts.SUMMING_STACK)[0].rstrip("*"))
    assert not any(cell.endswith("*") for cell in table_row(cramped, "PMOS output vgs"))

    column = {luts.SUMMING_STACK: 0.5, "PMOS output vgs": 0.6}
    assert not luts.does_not_fit(luts.SUMMING_STACK, column)
    column = {luts.SUMMING_STACK: 0.6, "PMOS output vgs": 0.5}
    assert luts.does_not_fit(luts.SUMMING_STACK, column)
    assert luts.does_not_fit("NMOS stack", {"NMOS stack": luts.HEADROOM_LIMIT + 0.01})
    assert not luts.does_not_fit("NMOS stack", {"NMOS stack": luts.HEADROOM_LIMIT - 0.01})


def test_headroom_report_at_each_corner():
    tables = []
    for name in luts.HEADROOM_CORNERS:
        corner = kit.CORNERS[name]
        tables += headroom_tables(corner["process"], float(corner["temp"]))
    pairs = luts.headroom_pairs(tables)
    assert list(pairs) == ["slow_cold", "slow_hot", "fast_hot"]
    assert [(pair[0].process, pair[0].temp, pair[1].device) for pair in pairs.values()] == [
        ("ss", -40.0, "pfet"), ("ss", 85.0, "pfet"), ("ff", 85.0, "pfet")
    ]
    report = luts.headroom_report(pairs)
    assert report.startswith(".. Written by make luts")
    for title in ("slow_cold (ss, -40 C)", "slow_hot (ss, 85 C)", "fast_hot (ff, 85 C)"):
        assert f"\n{title}\n{'-' * len(title)}\n" in report
    assert report.count(luts.SUMMING_STACK + "  ") == 3


def test_headroom_needs_every_corner_and_both_devices():
    tables = list(headroom_tables("ss", -40.0)) + list(headroom_tables("ss", 85.0))
    with pytest.raises(ValueError, match="fast_hot"):
        luts.headroom_pairs(tables)
    with pytest.raises(ValueError, match="pfet"):
        luts.headroom_pairs([table for table in tables if table.device == "nfet"], corners=("slow_cold",))

    nfet, pfet = headroom_tables()
    with pytest.raises(ValueError):
        luts.headroom_table(pfet, nfet)
    with pytest.raises(ValueError):
        luts.headroom_table(nfet, headroom_tables("ff", 85.0)[1])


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
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = re.findall(r"=\s*([-+0-9.eE]+)", result.stdout)
    assert result.returncode == 0 and printed, result.stdout + result.stderr
    assert table.lookup("cgg", 1.0, 1.2, gm_id=10.0) == pytest.approx(float(printed[-1]), rel=0.03, abs=0)


def test_failing_model_check_stops_the_sweep(tmp_path):
    # the kit holds no pfet_g5v0d10v5 model bin below l=0.5, so the netlist does not load
    grid = luts.Grid(finger_widths=(1.8,), lengths=(0.2,), vsb=(0.0,), vds=(1.2,), vgs_step=0.1, vgs_max=1.0)
    with pytest.raises(RuntimeError):
        luts.characterise("pfet", "tt", 25, tmp_path, grid)
