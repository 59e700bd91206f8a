import klayout.db as db
import pytest

from ocarail import em
from ocarail.em import EmError

LEF = """VERSION 5.7 ;

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.48 ; # mA per via Iavg_max at Tj = 90oC
END via2

LAYER met3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # mA/um Iavg_max at Tj = 90oC
END met3
"""


@pytest.fixture
def lef(tmp_path):
    path = tmp_path / "ratings.lef"
    path.write_text(LEF)
    return path


def cut(x, y):
    return ("via2", (x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def write_gds(path, shapes, cell="ocarail_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*em.GDS_LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def write_table(path, *rows):
    lines = ["Layout", "======", "", ".. csv-table:: Current ratings", "   :header: " + ", ".join(em.COLUMNS), ""]
    lines += ["   " + row for row in rows]
    lines += ["", "Checks", "------", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, lef, shapes, *rows, names=None):
    gds = write_gds(tmp_path / "core.gds", shapes)
    table = write_table(tmp_path / "layout.rst", *rows)
    results, _ = em.check(gds, table, lef, names=names)
    return results


def track(width, y=1.0, x1=0.0, x2=10.0, layer="met2"):
    return (layer, (x1, y - width / 2, x2, y + width / 2))


# cuts

def test_one_cut_short_fails_and_enough_cuts_pass(tmp_path, lef):
    row = "drop, via2, 0.5 0.5 3.5 1.5, {} cuts, 1.2, test, {}"
    [short] = run(tmp_path, lef, [cut(1, 1), cut(2, 1)], row.format(2, "0.96"))
    assert short.measured == 2
    assert short.capacity == pytest.approx(0.96)
    assert short.problems == ("short by 0.24 mA",)

    [enough] = run(tmp_path, lef, [cut(1, 1), cut(2, 1), cut(3, 1)], row.format(3, "1.44"))
    assert enough.measured == 3
    assert enough.passed


def test_cut_drawn_twice_counts_once(tmp_path, lef):
    [result] = run(tmp_path, lef, [cut(1, 1), cut(1, 1)], "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48")
    assert result.measured == 1
    assert result.passed


def test_cut_counts_by_its_centre_and_windows_add(tmp_path, lef):
    shapes = [cut(1, 1), cut(2, 1), cut(5, 1)]
    [result] = run(tmp_path, lef, shapes, "drop, via2, 0.5 0.5 1.95 1.5; 4.5 0.5 5.5 1.5, 2 cuts, 0.9, test, 0.96")
    assert result.measured == 2
    assert result.passed


# widths

def test_track_too_narrow_fails(tmp_path, lef):
    row = "track, met2, 5.0 0.0 5.4 2.0, {} um, 1.2, test, {}"
    [narrow] = run(tmp_path, lef, [track(0.4)], row.format("0.40", "1.12"))
    assert narrow.measured == pytest.approx(0.4, abs=1e-9)
    assert narrow.problems == ("short by 0.08 mA",)

    [wide] = run(tmp_path, lef, [track(0.45)], row.format("0.45", "1.26"))
    assert wide.measured == pytest.approx(0.45, abs=1e-9)
    assert wide.passed


def test_parallel_risers_add(tmp_path, lef):
    risers = [("met3", (0.8, 0.0, 1.2, 5.0)), ("met3", (2.8, 0.0, 3.2, 5.0))]
    [result] = run(tmp_path, lef, risers, "risers, met3, 0.5 2.0 3.5 2.4, 0.80 um, 5.0, test, 5.44")
    assert result.measured == pytest.approx(0.8, abs=1e-9)
    assert result.passed


@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6)])
def test_narrowest_width_is_taken_in_either_order(tmp_path, lef, first, second):
    shapes = [track(first, x1=0.0, x2=5.0), track(second, x1=5.0, x2=10.0)]
    [result] = run(tmp_path, lef, shapes, "neck, met2, 4.0 0.0 6.0 2.6, 0.30 um, 0.5, test, 0.84")
    assert result.measured == pytest.approx(0.3, abs=1e-9)
    assert result.passed


def test_track_broken_in_its_window_has_no_width(tmp_path, lef):
    shapes = [track(0.4, x1=0.0, x2=4.5), track(0.4, x1=5.5, x2=10.0)]
    [result] = run(tmp_path, lef, shapes, "gap, met2, 4.0 0.0 6.0 2.6, 0.40 um, 0.5, test, 1.12")
    assert result.measured == 0
    assert not result.passed


# stale table

@pytest.mark.parametrize("drawn, rating", [("2 cuts", "0.96"), ("4 cuts", "1.92")])
def test_stale_cut_count_fails(tmp_path, lef, drawn, rating):
    shapes = [cut(1, 1), cut(2, 1), cut(3, 1)]
    [result] = run(tmp_path, lef, shapes, f"drop, via2, 0.5 0.5 3.5 1.5, {drawn}, 0.5, test, {rating}")
    assert result.measured == 3
    assert f"drawn {drawn} in the table" in result.problems


@pytest.mark.parametrize("drawn", ["0.35", "0.45"])
def test_stale_width_fails(tmp_path, lef, drawn):
    [result] = run(tmp_path, lef, [track(0.4)], f"track, met2, 5.0 0.0 5.4 2.0, {drawn} um, 0.5, test, 1.12")
    assert result.measured == pytest.approx(0.4, abs=1e-9)
    assert result.problems == (f"drawn {float(drawn):.3f} um in the table",)


def test_stale_rating_fails(tmp_path, lef):
    [result] = run(tmp_path, lef, [cut(1, 1)], "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.96")
    assert result.problems == ("rating 0.96 mA in the table",)


# unknown paths and missing inputs

def test_window_without_a_shape_fails(tmp_path, lef):
    results = run(tmp_path, lef, [cut(1, 1), track(0.4)],
                  "drop, via2, 20.0 20.0 21.0 21.0, 1 cut, 0.4, test, 0.48",
                  "track, met2, 20.0 0.0 20.4 2.0, 0.40 um, 0.5, test, 1.12")
    assert [result.problems for result in results] == [("no via2 cut in its window",), ("no met2 in its window",)]


def test_path_not_in_the_table_fails(tmp_path, lef):
    with pytest.raises(EmError, match="no path named elsewhere"):
        run(tmp_path, lef, [cut(1, 1)], "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48", names=["elsewhere"])


def test_path_asked_for_by_name_is_checked_alone(tmp_path, lef):
    results = run(tmp_path, lef, [cut(1, 1)], "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48",
                  "other, via2, 5.0 5.0 6.0 6.0, 1 cut, 0.4, test, 0.48", names=["drop"])
    assert [result.row.name for result in results] == ["drop"]


def test_missing_gds_fails(tmp_path, lef):
    table = write_table(tmp_path / "layout.rst", "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48")
    with pytest.raises(EmError, match="no GDS"):
        em.check(tmp_path / "missing.gds", table, lef)
    assert em.main(["--gds", str(tmp_path / "missing.gds"), "--table", str(table), "--lef", str(lef)]) == 2


def test_gds_without_the_cell_fails(tmp_path, lef):
    gds = write_gds(tmp_path / "other.gds", [cut(1, 1)], cell="other")
    table = write_table(tmp_path / "layout.rst", "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48")
    with pytest.raises(EmError, match="no cell ocarail_core"):
        em.check(gds, table, lef)


# garbled table

GOOD = "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48"


@pytest.mark.parametrize("row, message", [
    ("drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, 0.48", "6 fields"),
    ("drop, via2, 0.5 0.5 1.5, 1 cut, 0.4, test, 0.48", "not x1 y1 x2 y2"),
    ("drop, via2, 0.5 0.5 1.5 one, 1 cut, 0.4, test, 0.48", "not x1 y1 x2 y2"),
    ("drop, via2, 1.5 0.5 0.5 1.5, 1 cut, 0.4, test, 0.48", "no area"),
    ("track, met2, 5.0 0.0 7.0 2.0, 0.40 um, 0.4, test, 1.12", "square"),
    ("drop, via9, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48", "unknown layer"),
    ("drop, via3, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48", "no rating of via3"),
    ("drop, via2, 0.5 0.5 1.5 1.5, 1, 0.4, test, 0.48", "not N cuts"),
    ("drop, via2, 0.5 0.5 1.5 1.5, 0.40 um, 0.4, test, 0.48", "not N cuts"),
    ("track, met2, 5.0 0.0 5.4 2.0, 2 cuts, 0.4, test, 1.12", "not W um"),
    ("drop, via2, 0.5 0.5 1.5 1.5, 1 cut, lots, test, 0.48", "not a number"),
    ("drop, via2, 0.5 0.5 1.5 1.5, 1 cut, -0.4, test, 0.48", "current -0.4 mA"),
    ("drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, , 0.48", "no source"),
    ("drop path, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48", "path name"),
])
def test_garbled_row_fails(tmp_path, lef, row, message):
    with pytest.raises(EmError, match=message):
        run(tmp_path, lef, [cut(1, 1)], row)


def test_path_named_twice_fails(tmp_path, lef):
    with pytest.raises(EmError, match="named twice"):
        run(tmp_path, lef, [cut(1, 1)], GOOD, GOOD)


def test_table_without_its_header_fails(tmp_path, lef):
    table = tmp_path / "layout.rst"
    table.write_text(".. csv-table:: Current ratings\n   :header: Path, Layer, Window (um)\n\n   " + GOOD + "\n")
    with pytest.raises(EmError, match="header"):
        em.check(write_gds(tmp_path / "core.gds", [cut(1, 1)]), table, lef)


def test_document_without_the_table_fails(tmp_path, lef):
    table = tmp_path / "layout.rst"
    table.write_text("Layout\n======\n")
    with pytest.raises(EmError, match="0 csv-tables"):
        em.check(write_gds(tmp_path / "core.gds", [cut(1, 1)]), table, lef)


# kit ratings

def test_kit_ratings():
    ratings = em.read_ratings(em.default_lef())
    assert ratings["via2"] == ("CUT", 0.48)
    assert ratings["via3"] == ("CUT", 0.48)
    assert ratings["via"] == ("CUT", 0.29)
    assert ratings["mcon"] == ("CUT", 0.36)
    assert ratings["via4"] == ("CUT", 2.49)
    assert ratings["met2"] == ("ROUTING", 2.8)
    assert ratings["met4"] == ("ROUTING", 6.8)
    assert ratings["met5"] == ("ROUTING", 10.17)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(EmError, match="no technology LEF"):
        em.read_ratings(tmp_path / "missing.lef")


def test_rating_without_its_unit_fails(tmp_path):
    path = tmp_path / "ratings.lef"
    path.write_text(LEF.replace("# mA per via", "#"))
    with pytest.raises(EmError, match="no unit of mA per via"):
        em.read_ratings(path)


# command line

def test_main_prints_a_line_a_path_and_fails_on_a_short_path(tmp_path, lef, capsys):
    gds = write_gds(tmp_path / "core.gds", [cut(1, 1), track(0.4, y=5.0)])
    table = write_table(tmp_path / "layout.rst", "drop, via2, 0.5 0.5 1.5 1.5, 1 cut, 0.4, test, 0.48",
                        "track, met2, 5.0 4.0 5.4 6.0, 0.40 um, 2.0, test, 1.12")
    assert em.main(["--gds", str(gds), "--table", str(table), "--lef", str(lef)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("drop ") and lines[0].endswith("pass")
    assert lines[1].startswith("track") and "FAIL, short by 0.88 mA" in lines[1]
    assert lines[2] == "em: 1 of 2 paths fail"

    assert em.main(["--gds", str(gds), "--table", str(table), "--lef", str(lef), "--path", "drop"]) == 0
