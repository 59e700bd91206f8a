import math

import numpy as np
import pytest
from scipy.optimize import brentq

from ocarail import luts, size
from ocarail.tester import ROOT

THERMAL = 0.02585
SLOPE = 1.4
THRESHOLD = 0.8
BODY = 0.2


def ekv_gm_id(u):
    return 1.0 / (1.0 + np.exp(-u)) / np.logaddexp(0.0, u) / (SLOPE * THERMAL)


def ekv_density(u):
    """Drain current per um of width, A/um."""
    return 1e-6 * np.logaddexp(0.0, u) ** 2


def ekv_table(device="nfet"):
    """A table with no Vds dependence and a body effect that is linear in vsb."""
    grid = luts.Grid(finger_widths=(5.0,), lengths=(1.0,), vsb=(0.0, 0.6, 1.2), vds=(0.5, 1.5), vgs_step=0.01,
                     vgs_max=2.5)
    axes = luts.grid_axes(grid)
    vgs = axes["vgs"]
    shape = (1, 1, len(grid.vsb), len(grid.vds), len(vgs))
    data = {quantity: np.zeros(shape) for quantity in luts.QUANTITIES}
    width = grid.finger_widths[0] * grid.fingers
    for k, vsb in enumerate(grid.vsb):
        u = (vgs - THRESHOLD - BODY * vsb) / (2 * SLOPE * THERMAL)
        current = width * ekv_density(u)
        data["id"][0, 0, k, :] = current
        data["gm"][0, 0, k, :] = current * ekv_gm_id(u)
        data["gds"][0, 0, k, :] = current * 0.05
        data["gmbs"][0, 0, k, :] = current * ekv_gm_id(u) * BODY
        data["vth"][0, 0, k, :] = THRESHOLD + BODY * vsb
        data["vdsat"][0, 0, k, :] = 2.0 / ekv_gm_id(u)
        data["cgg"][0, 0, k, :] = 20e-15
        data["cgd"][0, 0, k, :] = 2e-15
    return luts.Table(device, "tt", 25.0, axes, data)


def instance(name, width, fingers, kind="nfet"):
    model = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}[kind]
    return size.Instance(name, "ocarail_test", model, ("d", "g", "s", "b"), {"w": width, "l": 1.0, "nf": fingers})


# Miller two-stage case derived by hand, with gm1 = 100 uS, Cc = 1 pF, C1 = 0.2 pF, CL = 8 pF,
# gm2 = 1.96 mS, R1 = 1 MOhm and R2 = 100 kOhm.
#   gm1 / (2 pi Cc) = 15.915 MHz
#   p2 = gm2 Cc / (2 pi (C1 CL + Cc (C1 + CL))) = 1.96 mS / (2 pi 9.8 pF) = 31.831 MHz, twice the above,
#   where gm2 / (2 pi CL) would give 39.0 MHz
#   A0 = gm1 R1 gm2 R2 = 19600
#   b1 = R1 (C1 + Cc) + R2 (CL + Cc) + gm2 R1 R2 Cc = 1.2 us + 0.9 us + 196 us = 198.1 us, p1 = 803.4 Hz
#   A0 p1 = 15.747 MHz, so with x = f / p2 the unity gain falls where x^2 (1 + x^2) = (15.747 / 31.831)^2,
#   x = 0.45097 and f = 14.355 MHz.
#   With Rz = 1 / gm2 the zero goes to infinity, and the pole of Rz and C1 sits at 1.560 GHz:
#   PM = 180 - 90.00 - atan(0.45097) - atan(14.355 / 1560) = 65.20 deg.
#   With Rz = 0 the zero lies in the right half-plane at gm2 / (2 pi Cc) = 311.94 MHz and lags:
#   PM = 90 - 24.27 - 2.64 = 63.09 deg.
#   With Rz = 3 / gm2 it moves to the left half-plane at 1 / (2 pi Cc 2 / gm2) = 155.97 MHz and leads,
#   while the pole of Rz and C1 sits at 519.9 MHz: PM = 90 - 24.30 + 5.27 - 1.59 = 69.38 deg.
CASE = dict(gm1=100e-6, gm2=1.96e-3, r1=1e6, r2=1e5, c1=0.2e-12, cc=1e-12, cl=8e-12)


def test_two_stage_poles_and_margin_with_the_zero_cancelled():
    result = size.two_stage(rz=1 / CASE["gm2"], **CASE)
    assert result["gbw"] == pytest.approx(15.915e6, rel=1e-3)
    assert result["p2"] == pytest.approx(31.831e6, rel=1e-3)
    assert result["p1"] == pytest.approx(803.4, rel=1e-3)
    assert result["gain"] == pytest.approx(19600, rel=1e-9)
    assert math.isinf(result["zero"])
    assert result["nulling"] == pytest.approx(1.560e9, rel=1e-3)
    assert result["ugb"] == pytest.approx(14.355e6, rel=2e-3)
    assert result["pm"] == pytest.approx(65.20, abs=0.1)


def test_zero_below_and_above_one_over_gm2():
    right = size.two_stage(rz=0.0, **CASE)
    assert right["zero"] == pytest.approx(311.94e6, rel=1e-3)
    assert right["pm"] == pytest.approx(63.09, abs=0.15)

    left = size.two_stage(rz=3 / CASE["gm2"], **CASE)
    assert left["zero"] == pytest.approx(-155.97e6, rel=1e-3)
    assert left["nulling"] == pytest.approx(519.9e6, rel=1e-3)
    assert left["pm"] == pytest.approx(69.38, abs=0.15)


def test_mirror_doublet_at_the_crossing():
    result = size.two_stage(rz=1 / CASE["gm2"], mirror=50e6, **CASE)
    f = result["ugb"]

    # half the signal through a pole at 50 MHz, so a zero at 100 MHz
    doublet = abs(2 + 1j * f / 50e6) / abs(2 * (1 + 1j * f / 50e6))
    magnitude = 19600 / math.hypot(1, f / 803.4) / math.hypot(1, f / 31.831e6) / math.hypot(1, f / 1.560e9)
    assert magnitude * doublet == pytest.approx(1.0, rel=2e-3)
    phase = (math.atan(f / 803.4) + math.atan(f / 31.831e6) + math.atan(f / 1.560e9)
             + math.atan(f / 50e6) - math.atan(f / 100e6))
    assert result["pm"] == pytest.approx(180 - math.degrees(phase), abs=0.05)
    assert result["pm"] < size.two_stage(rz=1 / CASE["gm2"], **CASE)["pm"] - 5


def test_two_stage_without_gain_fails():
    with pytest.raises(size.SizeError):
        size.two_stage(**dict(CASE, r1=1.0))


def test_slew_takes_the_smaller_current_on_each_edge():
    # after the handover the top source less the sink and the DAC is below the tail
    rise, fall = size.slew_rates(tail=120e-6, top_source=160e-6, dac=20e-6, cc=3e-12)
    assert rise == pytest.approx(40e6)
    assert fall == pytest.approx(30e6)

    # here the tail is the smaller one on both edges
    rise, fall = size.slew_rates(tail=60e-6, top_source=160e-6, dac=20e-6, cc=3e-12)
    assert rise == pytest.approx(20e6)
    assert fall == pytest.approx(20e6)

    # and here the top source limits the rising edge as well
    rise, fall = size.slew_rates(tail=120e-6, top_source=100e-6, dac=20e-6, cc=3e-12)
    assert rise == pytest.approx(30e6)
    assert fall == pytest.approx(10e6)


def test_slew_fails_when_the_top_sources_are_starved():
    with pytest.raises(size.SizeError):
        size.slew_rates(tail=120e-6, top_source=60e-6, dac=20e-6, cc=3e-12)


def test_lowest_in_either_order():
    assert size.lowest([("nmos", 0.9e-3), ("pmos", 0.8e-3)]) == ("pmos", 0.8e-3)
    assert size.lowest([("pmos", 0.8e-3), ("nmos", 0.9e-3)]) == ("pmos", 0.8e-3)
    with pytest.raises(size.SizeError):
        size.lowest([])


def test_width_from_a_synthetic_table():
    table = ekv_table()
    devices = size.Devices({"nfet": table, "pfet": table}, {"xmn1": instance("xmn1", 40.0, 4)})
    entry = size.Design("xmn1", 60e-6, 1.0, 1.0, 0.0, "gm/ID", 12.0)
    u = brentq(lambda u: ekv_gm_id(u) - 12.0, -20.0, 50.0)
    expected = 60e-6 / ekv_density(u)
    row = size.size_entry(devices, entry)
    assert row["width"] == pytest.approx(expected, rel=0.01)

    # at the drawn width of 40 um the density is lower than at the sized one, so gm/ID is higher
    assert expected < 40.0
    assert row["gm_id"] > 12.0


def test_translinear_loop_at_equal_densities():
    table = ekv_table()
    instances = {}
    for kind, letter in (("nfet", "n"), ("pfet", "p")):
        instances[f"xm{letter}o"] = instance(f"xm{letter}o", 240.0, 48, kind)
        instances[f"xm{letter}ab"] = instance(f"xm{letter}ab", 15.0, 3, kind)
    instances["xmnsno"] = instance("xmnsno", 5.0, 1)
    instances["xmnsab"] = instance("xmnsab", 5.0, 1)
    instances["xmpspo"] = instance("xmpspo", 5.0, 1, "pfet")
    instances["xmpsab"] = instance("xmpsab", 5.0, 1, "pfet")
    devices = size.Devices({"nfet": table, "pfet": table}, instances)

    # output devices 48 times the replicas and floating devices 3 times the stack's, so at
    # 10 uA in each stack and 60 uA in the branch every density matches and the output carries 480 uA
    stage = size.output_stage(devices, vdd=2.6, out=1.3, stack_n=10e-6, stack_p=10e-6, branch=60e-6)
    assert stage["iq"] == pytest.approx(480e-6, rel=0.01)
    assert stage["floating_n"] == pytest.approx(30e-6, rel=0.01)
    assert stage["floating_p"] == pytest.approx(30e-6, rel=0.01)

    # a larger branch current takes a larger share of the loop and leaves less for the output
    starved = size.output_stage(devices, vdd=2.6, out=1.3, stack_n=10e-6, stack_p=10e-6, branch=120e-6)
    assert starved["iq"] < 0.5 * stage["iq"]


def test_every_core_device_has_an_entry():
    devices = size.core_devices(size.read_netlist(ROOT / "circuits/ocarail_core.spice"))
    assert len(devices) == len(size.DESIGN)
    size.check_coverage(devices)


def test_holds_are_apart_from_the_sized_devices():
    instances = size.read_netlist(ROOT / "circuits/ocarail_core.spice")
    holds = {name for name in instances if name.startswith("xmh")}
    assert holds == set(size.HOLDS)
    assert not holds & set(size.core_devices(instances))
    report = size.hold_report(instances)
    assert "xmhp" in report and "w=20" in report


def test_a_device_without_an_entry_fails():
    devices = size.core_devices(size.read_netlist(ROOT / "circuits/ocarail_core.spice"))
    devices["xmextra"] = instance("xmextra", 10.0, 1)
    with pytest.raises(size.SizeError, match="xmextra"):
        size.check_coverage(devices)
    with pytest.raises(size.SizeError, match="xmn1"):
        size.check_coverage(devices, [entry for entry in size.DESIGN if entry.name != "xmn1"])


def test_garbled_netlist_parameter_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt ocarail_input a b\n"
                       "xmn1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=eighty l=1\n"
                       ".ends\n")
    with pytest.raises(size.SizeError, match="xmn1"):
        size.read_netlist(netlist)


@pytest.mark.parametrize("name, temp, label, vdd, res", [
    ("ss", "-40", "slow_cold", 3.0, "high"),
    ("ss", "85", "slow_hot", 3.0, "high"),
    ("ff", "-40", "fast_cold", 3.6, "low"),
    ("tt", None, "tt", 3.3, "typ"),
    ("slow_hot", None, "slow_hot", 3.0, "high"),
    ("fast_hot", "85", "fast_hot", 3.6, "low"),
])
def test_corner_of_the_specification(name, temp, label, vdd, res):
    corner = size.resolve_corner(name, temp)
    assert (corner.label, corner.specification, corner.vdd, corner.res) == (label, label, vdd, res)


def test_process_without_a_corner_of_the_specification():
    corner = size.resolve_corner("sf", "25")
    assert corner.specification is None
    assert (corner.process, corner.temp, corner.vdd, corner.res) == ("sf", 25.0, 3.3, "typ")
    assert size.resolve_corner("tt", "85").specification is None


@pytest.mark.parametrize("name, temp, message", [
    ("nokit", None, "unknown corner 'nokit'"),
    ("nokit", "25", "unknown corner 'nokit'"),
    ("tt", "60", "not 60 C"),
    ("ss", "warm", "not a temperature"),
    ("slow_cold", "85", "slow_cold is ss at -40 C"),
])
def test_corner_that_the_tables_do_not_hold(name, temp, message):
    with pytest.raises(size.SizeError, match=message):
        size.resolve_corner(name, temp)


@pytest.mark.parametrize("arguments", [["--corner", "nokit"], ["--corner", "tt", "--temp", "60"]])
def test_main_fails_before_anything_runs(tmp_path, capsys, arguments):
    out = tmp_path / "size"
    assert size.main(arguments + ["--out", str(out), "--luts", str(tmp_path / "luts")]) == 1
    assert "make size:" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_without_tables(tmp_path, capsys):
    assert size.main(["--corner", "tt", "--out", str(tmp_path / "size"), "--luts", str(tmp_path / "luts")]) == 1
    assert "make luts" in capsys.readouterr().err


LOOP_POINT = """iout_p_ua = {ip}
iout_n_ua = {in_}
iout_q_ua = {ip}
ugb                 =  1e+07
cm_v = {cm}
ugb_mhz = {ugb}
pm_deg = {pm}
gain_cm_db = 90
"""


def write_runs(folder, corner="tt", ugbs=(36.4, 41.6, 42.0), cms=(0.15, 1.65, 3.15), settle=None):
    log = ""
    for cm, ugb in zip(cms, ugbs):
        log += LOOP_POINT.format(ip=830, in_=820, cm=cm, ugb=ugb, pm=74.0 + cm)
        if abs(cm - 1.65) < 1e-6:
            log += "gain_db = 102.7\n"
    (folder / "spec" / "loop" / corner).mkdir(parents=True)
    (folder / "spec" / "loop" / corner / "run.log").write_text(log)
    (folder / "spec" / "settle" / f"{corner}_vdd_3.0").mkdir(parents=True)
    if settle is None:
        settle = "settle_ns = 65.9\nsettle_ns = 110.8\nslew_rise_vus = 41.4\nslew_fall_vus = 22.1\n"
    (folder / "spec" / "settle" / f"{corner}_vdd_3.0" / "run.log").write_text(settle)
    rows = ["row,where,value,unit,netlist"]
    rows += [f"ugb,{corner},{ugb},MHz,schematic" for ugb in ugbs]
    rows += [f"gain,{corner},102.7,dB,schematic", f"settle,{corner} vdd=3.0,65.9,ns,schematic",
             f"settle,{corner} vdd=3.0,110.8,ns,schematic"]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("ugbs, cm", [((36.4, 41.6, 42.0), 0.15), ((42.0, 41.6, 36.4), 3.15)])
def test_simulated_figures_take_the_lowest_ugb_in_either_order(tmp_path, ugbs, cm):
    write_runs(tmp_path, ugbs=ugbs)
    results = size.simulated(tmp_path, "tt", 3.3)
    assert results["ugb_low"] == pytest.approx(36.4)
    assert results["ugb_low_cm"] == pytest.approx(cm)
    assert results["ugb"] == pytest.approx(41.6)
    assert results["pm"] == pytest.approx(75.65)
    assert results["gain"] == pytest.approx(102.7)
    assert (results["slew_rise"], results["slew_fall"]) == (pytest.approx(41.4), pytest.approx(22.1))
    assert (results["iout_p"], results["iout_n"]) == (pytest.approx(830), pytest.approx(820))


@pytest.mark.parametrize("settle", [
    "settle_ns = 65.9\nsettle_ns = 110.8\nslew_rise_vus = 41.4\n",
    "settle_ns = 65.9\nslew_rise_vus = 41.4\nslew_fall_vus = 22.1\n",
])
def test_missing_settle_figure_fails(tmp_path, settle):
    write_runs(tmp_path, settle=settle)
    with pytest.raises(size.SizeError):
        size.simulated(tmp_path, "tt", 3.3)


def test_garbled_loop_figure_fails(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "spec" / "loop" / "tt" / "run.log"
    log.write_text(log.read_text().replace("ugb_mhz = 41.6", "ugb_mhz = 4l.6"))
    with pytest.raises(size.SizeError, match="ugb_mhz"):
        size.simulated(tmp_path, "tt", 3.3)


def test_run_without_mid_supply_fails(tmp_path):
    write_runs(tmp_path, cms=(0.15, 1.6, 3.15))
    with pytest.raises(size.SizeError, match="mid-supply"):
        size.simulated(tmp_path, "tt", 3.3)


def test_missing_values_table_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(size.SizeError, match="values.csv"):
        size.simulated(tmp_path, "tt", 3.3)
