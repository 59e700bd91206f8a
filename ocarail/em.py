"""Current ratings of the drawn core's supply and output paths, measured on the built GDS."""

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TITLE = "Current ratings"
COLUMNS = ("Path", "Layer", "Window (um)", "Drawn", "Current (mA)", "Source", "Rating (mA)")
GDS_LAYERS = {
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
UNITS = {"CUT": "mA per via", "ROUTING": "mA/um"}
DRAWN = {"CUT": re.compile(r"(\d+) cuts?"), "ROUTING": re.compile(r"(\d+(?:\.\d+)?) um")}
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")

# drawn widths are on the 5 nm grid, ratings are printed to 0.01 mA
WIDTH_TOLERANCE = 0.001
RATING_TOLERANCE = 0.005 + 1e-9


class EmError(Exception):
    """An input that cannot be checked: a missing file, a garbled table or an unknown path."""


@dataclass(frozen=True)
class Row:
    name: str
    layer: str
    windows: tuple
    drawn: float
    current: float
    source: str
    rating: float


def default_lef():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


# kit ratings

def read_ratings(lef):
    """DC current rating of each layer at 90 C: {layer: (kind, mA a cut or mA a um of width)}."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise EmError(f"no technology LEF: {error}") from None
    ratings = {}
    for match in re.finditer(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", text, re.M | re.S):
        layer, body = match.groups()
        density = re.search(r"^\s*DCCURRENTDENSITY AVERAGE (\S+) ;(.*)$", body, re.M)
        if not density:
            continue
        kind = re.search(r"^\s*TYPE (\w+) ;", body, re.M)
        if not kind or kind.group(1) not in UNITS:
            raise EmError(f"LEF layer {layer} has a current rating but no routing or cut type")
        kind = kind.group(1)

        # the LEF's comment gives the unit, which differs between cut and routing layers
        if UNITS[kind] not in density.group(2):
            raise EmError(f"LEF layer {layer}: no unit of {UNITS[kind]} beside its rating")
        try:
            value = float(density.group(1))
        except ValueError:
            raise EmError(f"LEF layer {layer}: garbled rating {density.group(1)!r}") from None
        if not value > 0:
            raise EmError(f"LEF layer {layer}: rating {value:g}")
        ratings[layer] = (kind, value)
    if not ratings:
        raise EmError(f"{lef} holds no current rating")
    return ratings


# table

def table_lines(text, title=TITLE):
    """Header and content lines of the one csv-table of that title in a reStructuredText document."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == f".. csv-table:: {title}"]
    if len(starts) != 1:
        raise EmError(f"{len(starts)} csv-tables titled {title!r}")
    header, content = None, []
    k = starts[0] + 1
    while k < len(lines) and lines[k].startswith("   :"):
        option, _, value = lines[k].strip()[1:].partition(":")
        if option == "header":
            header = value.strip()
        k += 1
    for line in lines[k:]:
        if line.strip() and not line.startswith("   "):
            break
        if line.strip():
            content.append(line.strip())
    if header is None:
        raise EmError(f"table {title!r} has no header")
    return header, content


def parse_window(text):
    windows = []
    for part in text.split(";"):
        numbers = part.split()
        if len(numbers) != 4 or not all(NUMBER.fullmatch(number) for number in numbers):
            raise EmError(f"window {part.strip()!r} is not x1 y1 x2 y2")
        x1, y1, x2, y2 = map(float, numbers)
        if not (x1 < x2 and y1 < y2):
            raise EmError(f"window {part.strip()!r} has no area")
        windows.append((x1, y1, x2, y2))
    return tuple(windows)


def parse_row(fields, ratings):
    if len(fields) != len(COLUMNS):
        raise EmError(f"row {fields!r} has {len(fields)} fields, not {len(COLUMNS)}")
    name, layer, window, drawn, current, source, rating = (field.strip() for field in fields)
    if not re.fullmatch(r"[\w.]+", name):
        raise EmError(f"path name {name!r}")
    if layer not in GDS_LAYERS:
        raise EmError(f"{name}: unknown layer {layer!r}")
    if layer not in ratings:
        raise EmError(f"{name}: the LEF gives no rating of {layer}")
    kind = ratings[layer][0]
    windows = parse_window(window)
    if kind == "ROUTING" and any(abs((x2 - x1) - (y2 - y1)) < 1e-9 for x1, y1, x2, y2 in windows):
        raise EmError(f"{name}: a square window does not say which way the track runs")
    match = DRAWN[kind].fullmatch(drawn)
    if not match:
        raise EmError(f"{name}: drawn {drawn!r} is not {'N cuts' if kind == 'CUT' else 'W um'}")
    if not NUMBER.fullmatch(current) or not NUMBER.fullmatch(rating):
        raise EmError(f"{name}: current {current!r} or rating {rating!r} is not a number")
    if not float(current) > 0:
        raise EmError(f"{name}: current {current} mA")
    if not source:
        raise EmError(f"{name}: no source of its current")
    return Row(name, layer, windows, float(match.group(1)), float(current), source, float(rating))


def read_table(document, ratings, title=TITLE):
    try:
        text = Path(document).read_text()
    except OSError as error:
        raise EmError(f"no table: {error}") from None
    header, content = table_lines(text, title)
    if tuple(field.strip() for field in next(csv.reader([header]))) != COLUMNS:
        raise EmError(f"header {header!r} is not {', '.join(COLUMNS)}")
    rows = [parse_row(fields, ratings) for fields in csv.reader(content, skipinitialspace=True)]
    if not rows:
        raise EmError(f"table {title!r} is empty")
    names = [row.name for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise EmError(f"paths named twice: {', '.join(doubled)}")
    return rows


# measurement

class Layout:
    """The flattened layers of one cell of a GDS file, in um."""

    def __init__(self, gds, cell):
        if not Path(gds).is_file():
            raise EmError(f"no GDS at {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise EmError(f"{gds} cannot be read: {error}") from None
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise EmError(f"{gds} holds no cell {cell}")
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*GDS_LAYERS[layer])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]

    def box(self, window):
        x1, y1, x2, y2 = (round(value / self.layout.dbu) for value in window)
        return db.Box(x1, y1, x2, y2)

    def cuts(self, layer, window):
        """Cuts whose centre lies in the window; overlapping copies of one cut count once."""
        box = self.box(window)
        return sum(1 for polygon in self.region(layer).each() if box.contains(polygon.bbox().center()))

    def width(self, layer, window):
        """Narrowest width of metal across the window, or None when the window holds none.

        The window's long side lies across the path, so the width is summed along the long side
        and its smallest value taken along the short side.
        """
        box = self.box(window)
        clipped = self.region(layer) & db.Region(box)
        if clipped.is_empty():
            return None
        across_x = box.width() > box.height()
        edges = {box.bottom, box.top} if across_x else {box.left, box.right}
        for polygon in clipped.each():
            for edge in polygon.each_edge():
                edges.add(edge.p1.y if across_x else edge.p1.x)
        edges = sorted(edges)
        narrowest = None
        for low, high in zip(edges, edges[1:]):
            if across_x:
                slab = db.Box(box.left, low, box.right, high)
            else:
                slab = db.Box(low, box.bottom, high, box.top)
            width = (clipped & db.Region(slab)).area() / (high - low)
            narrowest = width if narrowest is None else min(narrowest, width)
        return narrowest * self.layout.dbu


@dataclass(frozen=True)
class Result:
    row: Row
    measured: float
    capacity: float
    problems: tuple

    @property
    def passed(self):
        return not self.problems


def check_row(row, layout, ratings):
    kind, rating = ratings[row.layer]
    if kind == "CUT":
        measured = sum(layout.cuts(row.layer, window) for window in row.windows)
        if measured == 0:
            return Result(row, 0, 0.0, (f"no {row.layer} cut in its window",))
        stale = measured != row.drawn
    else:
        widths = [layout.width(row.layer, window) for window in row.windows]
        if any(width is None for width in widths):
            return Result(row, 0.0, 0.0, (f"no {row.layer} in its window",))
        measured = sum(widths)
        stale = abs(measured - row.drawn) > WIDTH_TOLERANCE

    capacity = measured * rating
    problems = []
    if stale:
        problems.append(f"drawn {format_drawn(kind, row.drawn)} in the table")
    if abs(capacity - row.rating) > RATING_TOLERANCE:
        problems.append(f"rating {row.rating:.2f} mA in the table")
    if capacity < row.current:
        problems.append(f"short by {row.current - capacity:.2f} mA")
    return Result(row, measured, capacity, tuple(problems))


def format_drawn(kind, value):
    if kind == "CUT":
        return f"{value:g} cut" if value == 1 else f"{value:g} cuts"
    return f"{value:.3f} um"


def check(gds, document, lef, cell="ocarail_core", names=None, title=TITLE):
    ratings = read_ratings(lef)
    rows = read_table(document, ratings, title)
    if names:
        known = {row.name for row in rows}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise EmError(f"no path named {', '.join(unknown)} in the table")
        rows = [row for row in rows if row.name in names]
    layout = Layout(gds, cell)
    return [check_row(row, layout, ratings) for row in rows], ratings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ocarail.em", description=__doc__)
    parser.add_argument("--gds", default="build/layout/ocarail_core.gds")
    parser.add_argument("--cell", default="ocarail_core")
    parser.add_argument("--table", default="doc/layout.rst")
    parser.add_argument("--lef", default=None)
    parser.add_argument("--path", action="append", dest="names", help="check only this path (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        results, ratings = check(arguments.gds, arguments.table, arguments.lef or default_lef(), arguments.cell,
                                 arguments.names)
    except EmError as error:
        print(f"em: {error}", file=sys.stderr)
        return 2

    width = max(len(result.row.name) for result in results)
    for result in results:
        kind = ratings[result.row.layer][0]
        verdict = "pass" if result.passed else "FAIL, " + ", ".join(result.problems)
        print(f"{result.row.name:{width}s}  {result.row.layer:5s} {format_drawn(kind, result.measured):>10s}"
              f"  {result.capacity:7.2f} mA rated  {result.row.current:7.3f} mA worst  {verdict}")
    failed = sum(not result.passed for result in results)
    if failed:
        print(f"em: {failed} of {len(results)} paths fail")
        return 1
    print(f"em: all {len(results)} paths within their ratings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
