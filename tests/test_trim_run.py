import pytest

from ocarail import trim_run
from ocarail.trim import TrimRecord


def netlists(tmp_path):
    return dict(layout=tmp_path / "ocarail_core.gds", extracted=tmp_path / "extracted/ocarail_core.spice",
                schematic=tmp_path / "ocarail_core.spice")


def writes(path):
    def extract():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(".subckt ocarail_core\n.ends\n")
    return extract


def fails():
    raise trim_run.ExtractionError("signoff extract exited with 1")


def test_schematic_without_layout(tmp_path):
    paths = netlists(tmp_path)
    assert trim_run.core_netlist(fails, **paths) == (paths["schematic"], "schematic")


def test_extracted_once_layout_is_built(tmp_path):
    paths = netlists(tmp_path)
    paths["layout"].write_bytes(b"gds")
    assert trim_run.core_netlist(writes(paths["extracted"]), **paths) == (paths["extracted"], "extracted")


@pytest.mark.parametrize("extract", [fails, lambda: None])
def test_failed_extraction_leaves_no_stale_netlist(tmp_path, extract):
    paths = netlists(tmp_path)
    paths["layout"].write_bytes(b"gds")
    writes(paths["extracted"])()
    with pytest.raises(trim_run.ExtractionError):
        trim_run.core_netlist(extract, **paths)
    assert not paths["extracted"].exists()


def test_run_prints_and_simulates_the_extracted_core(tmp_path, monkeypatch, capsys):
    paths = netlists(tmp_path)
    paths["layout"].write_bytes(b"gds")
    simulated = []

    class Tester:
        def __init__(self, folder, header, cells, **conditions):
            simulated.extend(cells)

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

    record = TrimRecord(code=30, untrimmed_mv=1.2, residual_mv=0.1, step_mv=0.6, passed=True, reason="within")
    monkeypatch.setattr(trim_run, "LAYOUT", paths["layout"])
    monkeypatch.setattr(trim_run, "EXTRACTED", paths["extracted"])
    monkeypatch.setattr(trim_run, "extract", lambda folder: writes(paths["extracted"])())
    monkeypatch.setattr(trim_run, "SimulationTester", Tester)
    monkeypatch.setattr(trim_run, "trim", lambda tester: record)

    assert trim_run.main(["--seed", "7", "--folder", str(tmp_path / "trim")]) == 0
    assert simulated == [paths["extracted"], trim_run.TRIM_DAC]
    assert f"core netlist: {paths['extracted']} (extracted)" in capsys.readouterr().out


def test_run_stops_when_extraction_fails(tmp_path, monkeypatch, capsys):
    paths = netlists(tmp_path)
    paths["layout"].write_bytes(b"gds")
    monkeypatch.setattr(trim_run, "LAYOUT", paths["layout"])
    monkeypatch.setattr(trim_run, "EXTRACTED", paths["extracted"])
    monkeypatch.setattr(trim_run, "extract", lambda folder: fails())
    monkeypatch.setattr(trim_run, "SimulationTester", None)

    assert trim_run.main(["--seed", "7", "--folder", str(tmp_path / "trim")]) == 1
    assert "trim not run" in capsys.readouterr().out
