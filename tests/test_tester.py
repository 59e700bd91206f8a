import os
import subprocess
import sys
from pathlib import Path

import pytest

from ocarail import kit
from ocarail.tester import ROOT, Ngspice, SimulationTester
from ocarail.trim import GarbledReading, MissingReading, trim

CASES = Path(__file__).parent / "cases"
CELLS = [ROOT / "circuits/ocarail_core.spice", ROOT / "circuits/ocarail_trim.spice"]
MICROVOLT_IN_MV = 1e-3


def ocarail_tester(folder, seed=7, parsed_at=25, temperature=25, vdd=3.3, **deck_options):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(temp=parsed_at, seed=seed))
    return SimulationTester(folder, header, CELLS, vdd=vdd, dvdd=1.8, temperature=temperature, **deck_options)


def offset_at(tester, code):
    tester.apply(code)
    return tester.read_offset_mv()


def diode_deck(folder, temperature):
    header = folder / f"header{temperature}.spice"
    header.write_text(kit.header(temp=temperature))
    deck = folder / f"diode{temperature}.spice"
    deck.write_text("* diode-connected nfet\n"
                    f'.include "{header}"\n'
                    "ibias 0 gate 10u\n"
                    "xm gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12.58 ps=12.58\n"
                    ".end\n")
    return deck


# reading and parsing

def test_transient_fallback_is_missing(tmp_path):
    with Ngspice(CASES / "floating_node.spice", tmp_path) as sim:
        with pytest.raises(MissingReading, match="transient"):
            sim.operating_point()
    assert "Transient op finished successfully" in (tmp_path / "floating_node.log").read_text()


def test_value_is_read_exactly(tmp_path):
    with Ngspice(CASES / "divider.spice", tmp_path) as sim:
        sim.operating_point()
        assert sim.value("v(mid)") == pytest.approx(0.5, abs=1e-12)
        assert sim.value("v(top)") == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("definition, error", [
    ("sqrt(-1)", GarbledReading),
    ("log(0)", GarbledReading),
    ("v(mid)*1e400", GarbledReading),
    ("v(mid)/0", MissingReading),
])
def test_bad_value_fails(tmp_path, definition, error):
    with Ngspice(CASES / "divider.spice", tmp_path) as sim:
        sim.operating_point()
        with pytest.raises(error):
            sim.command(f"let reading = {definition}")
            sim.value("reading")


def test_no_stale_value_after_plot_is_dropped(tmp_path):
    with Ngspice(CASES / "divider.spice", tmp_path) as sim:
        sim.operating_point()
        sim.command("destroy all")
        with pytest.raises(MissingReading):
            sim.value("v(mid)")
        with pytest.raises(MissingReading):
            sim.value("v(nowhere)")


def test_ended_process_is_missing(tmp_path):
    sim = Ngspice(CASES / "divider.spice", tmp_path)
    sim.process.kill()
    sim.process.wait()
    with pytest.raises(MissingReading, match="ended"):
        sim.operating_point()
    sim.close()


# temperature in one process

def test_temperature_change_moves_a_diode(tmp_path):
    with Ngspice(diode_deck(tmp_path, -40), tmp_path) as sim:
        sim.operating_point()
        cold = sim.value("v(gate)")
        sim.set_temperature(25)
        sim.operating_point()
        warm = sim.value("v(gate)")
        sim.temperature = 85
        with pytest.raises(MissingReading, match="not 85"):
            sim.operating_point()
    with Ngspice(diode_deck(tmp_path, 25), tmp_path) as sim:
        sim.operating_point()
        parsed_warm = sim.value("v(gate)")

    assert 0.04 < cold - warm < 0.1
    assert warm == pytest.approx(parsed_warm, abs=1e-9)


def test_row_temperature_matches_a_deck_parsed_there(tmp_path):
    def reading(tester):
        return offset_at(tester, 32), tester.ngspice.value("v(ibias)")

    with ocarail_tester(tmp_path / "switched", parsed_at=-40, temperature=25) as tester:
        switched_warm = reading(tester)
        tester.set_temperature(-40)
        tester.set_supply(3.0)
        switched_cold = reading(tester)
    with ocarail_tester(tmp_path / "warm", parsed_at=25, temperature=25) as tester:
        parsed_warm = reading(tester)
    with ocarail_tester(tmp_path / "cold", parsed_at=-40, temperature=-40, vdd=3.0) as tester:
        parsed_cold = reading(tester)

    assert switched_warm[0] == pytest.approx(parsed_warm[0], abs=MICROVOLT_IN_MV)
    assert switched_cold[0] == pytest.approx(parsed_cold[0], abs=MICROVOLT_IN_MV)
    assert switched_warm[1] == pytest.approx(parsed_warm[1], abs=1e-6)
    assert switched_cold[1] == pytest.approx(parsed_cold[1], abs=1e-6)
    assert switched_cold[1] - switched_warm[1] > 0.03


# mismatch draw

def test_mismatch_draw_holds_across_simulations(tmp_path):
    with ocarail_tester(tmp_path / "first", seed=7) as tester:
        first = offset_at(tester, 32)
    with ocarail_tester(tmp_path / "again", seed=7) as tester:
        again = offset_at(tester, 32)
    with ocarail_tester(tmp_path / "other", seed=8) as tester:
        other = offset_at(tester, 32)

    assert again == pytest.approx(first, abs=MICROVOLT_IN_MV)
    assert abs(other - first) > 50 * MICROVOLT_IN_MV


def test_mismatch_draw_holds_across_conditions(tmp_path):
    with ocarail_tester(tmp_path, seed=7) as tester:
        start = offset_at(tester, 32)
        offset_at(tester, 0)
        tester.set_temperature(-40)
        tester.set_supply(3.6)
        offset_at(tester, 63)
        tester.set_temperature(25)
        tester.set_supply(3.3)
        assert offset_at(tester, 32) == pytest.approx(start, abs=MICROVOLT_IN_MV)


# procedure on ocarail

def test_trim_on_ocarail(tmp_path):
    with ocarail_tester(tmp_path, seed=7) as tester:
        record = trim(tester)
        assert record.passed, record.reason
        assert 0 < record.code < 63
        below = offset_at(tester, record.code - 1)
        above = offset_at(tester, record.code + 1)

    assert below < record.residual_mv < above
    assert abs(record.residual_mv) <= min(abs(below), abs(above))
    assert record.step_mv > 0


def test_flipped_dac_fails_on_ocarail(tmp_path):
    top = (ROOT / "circuits/ocarail.spice").read_text()
    flipped = top.replace("ibias trim_up trim_dn trim5", "ibias trim_dn trim_up trim5")
    assert flipped != top
    (tmp_path / "flipped.spice").write_text(flipped)

    with ocarail_tester(tmp_path, seed=7, top=tmp_path / "flipped.spice") as tester:
        record = trim(tester)

    assert not record.passed
    assert not record.reading_failed
    assert record.code in (0, 1, 62, 63)
    assert record.step_mv < 0


# command bench

def bench_environment(folder, netlist, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(temp=temperature, seed=7))
    return os.environ | {
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": str(temperature),
        "SIGNOFF_SEED": "7", "SIGNOFF_DVDD": "1.8", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
    }


def test_bench_prints_its_figures(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{cell}"\n' for cell in CELLS))
    done = subprocess.run([sys.executable, ROOT / "benches/trim.py"], cwd=ROOT, capture_output=True, text=True,
                          env=bench_environment(tmp_path / "run", netlist, 85))
    assert done.returncode == 0, done.stderr

    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"offset_untrimmed_mv", "residual_mv", "offset_trimmed_mv", "supply_shift_mv", "trim_code"}
    assert 0 <= int(figures["trim_code"]) <= 63
    assert all(float(value) >= 0 for value in figures.values())

    # two offsets no larger than the worst one differ by at most twice it
    assert float(figures["supply_shift_mv"]) <= 2 * float(figures["offset_trimmed_mv"])
    assert "Doing analysis at TEMP = 85.000000" in (tmp_path / "run/trim.log").read_text()


def test_bench_fails_without_the_cells(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches/trim.py"], cwd=ROOT, capture_output=True, text=True,
                          env=bench_environment(tmp_path, CASES / "divider.spice", 25))
    assert done.returncode != 0
    assert "trim bench" in done.stderr
    assert " = " not in done.stdout
