from pathlib import Path

import pytest

from ocarail import kit, supply
from ocarail.supply import SupplyError

CASES = Path(__file__).parent / "cases"
VDD = kit.CORNERS["tt"]["vdd"]


def case_deck(folder):
    header = folder / "header.spice"
    header.write_text("* no models\n")
    return supply.deck((CASES / "supply_core.spice").read_text(), CASES, header, kit.CORNERS["tt"],
                       cells=(CASES / "supply_top.spice",))


# probes

def test_each_block_gets_its_own_supplies():
    lines, probes = supply.probed_core((CASES / "supply_core.spice").read_text(), CASES)
    assert probes == [("xfixed", "avdd"), ("xfixed", "avss"), ("xramp", "avdd"), ("xramp", "avss")]
    assert "vavdd_xfixed avdd avdd_xfixed 0" in lines
    assert "vavss_xfixed avss_xfixed avss 0" in lines
    assert "xramp avdd_xramp avss_xramp inp ramp" in lines
    assert lines[0] == f'.include "{(CASES / "supply_blocks.spice").resolve()}"'


def test_project_core_blocks_each_probed_on_both_supplies():
    _, probes = supply.probed_core(supply.CORE.read_text(), supply.CORE.parent)
    blocks = ["xbias", "xclassab", "xinput", "xlimit", "xoutput", "xsumming"]
    assert sorted({block for block, _ in probes}) == blocks
    assert len(probes) == 2 * len(blocks)


@pytest.mark.parametrize("text, message", [
    (".subckt ocarail_core avdd avss\nxa avdd avss a\n", "no .ends"),
    (".subckt ocarail_core avdd avss\nxa inp out a\n.ends\n", "neither supply"),
    (".subckt ocarail_core avdd avss\nra avdd avss 1k\n.ends\n", "block instances only"),
    (".subckt ocarail_core avdd out\nxa avdd out a\n.ends\n", "no avss port"),
    ("xa avdd avss a\n", "0 definitions"),
])
def test_unusable_core_fails(text, message):
    with pytest.raises(SupplyError, match=message):
        supply.probed_core(text, CASES)


# readings

def test_known_currents(tmp_path):
    text, probes = case_deck(tmp_path)
    readings = supply.simulate(text, probes, tmp_path, VDD)
    assert readings["xfixed", "avdd"][0] == pytest.approx(3.3e-3, rel=1e-5)
    assert readings["xfixed", "avss"][0] == pytest.approx(3.3e-3, rel=1e-5)
    assert readings["xramp", "avdd"][0] == pytest.approx(0.825e-3, rel=1e-5)
    current, inp = readings["xramp", "avss"]
    assert current == pytest.approx(0.825e-3 + VDD / 2050, rel=1e-5)
    assert inp == pytest.approx(VDD, abs=0.01)


def test_failed_measure_fails(tmp_path):
    text, probes = case_deck(tmp_path)
    broken = text.replace("max i(v.xdut.xcore.vavdd_xfixed)", "max i(v.xdut.xcore.vnothing)")
    assert broken != text
    with pytest.raises(SupplyError):
        supply.simulate(broken, probes, tmp_path, VDD)


def test_measure_outside_the_run_fails(tmp_path):
    text, probes = case_deck(tmp_path)
    broken = text.replace(f"from={supply.SETTLE / 2:g} to={supply.SETTLE + supply.RAMP:g}", "from=1 to=2", 1)
    assert broken != text
    with pytest.raises(SupplyError):
        supply.simulate(broken, probes, tmp_path, VDD)


PROBES = [("xa", "avdd"), ("xa", "avss")]


def test_parse_reads_current_and_input():
    readings = supply.parse("supply xa avdd 0.0012 4e-05\nsupply xa avss 0.0011 1e-05\n", PROBES, 3.0)
    assert readings["xa", "avdd"] == (pytest.approx(1.2e-3), pytest.approx(1.5))
    assert readings["xa", "avss"] == (pytest.approx(1.1e-3), pytest.approx(0.0))


@pytest.mark.parametrize("output, message", [
    ("supply xa avdd 0.0012 4e-05\n", "no reading of xa avss"),
    ("supply xa avdd 0.0012 4e-05\nsupply xa avss 1.1mA 1e-05\n", "garbled"),
    ("supply xa avdd 0.0012 4e-05\nsupply xa avss nan 1e-05\n", "read as nan"),
    ("supply xa avdd -0.0012 4e-05\nsupply xa avss 0.0011 1e-05\n", "read as -0.0012"),
    ("supply xa avdd 0.0012 4e-05\nsupply xa avss 0.0011 1e-05\nsupply xb avss 0.001 1e-05\n", "no probe"),
    ("Error: measure xa_avss failed\nsupply xa avdd 0.0012 4e-05\nsupply xa avss 0.0011 1e-05\n", "ngspice"),
])
def test_bad_output_fails(output, message):
    with pytest.raises(SupplyError, match=message):
        supply.parse(output, PROBES, 3.0)


def test_worst_is_the_highest_in_either_order():
    low = {("xa", "avdd"): (1e-3, 0.5)}
    high = {("xa", "avdd"): (2e-3, 2.5)}
    assert supply.worst({"tt": low, "fast_hot": high})["xa", "avdd"] == (2e-3, "fast_hot", 2.5)
    assert supply.worst({"fast_hot": high, "tt": low})["xa", "avdd"] == (2e-3, "fast_hot", 2.5)
