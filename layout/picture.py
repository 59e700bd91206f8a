import argparse
import os
import sys

import klayout.lay as lay

CELL = "ocarail_core"
SIZE = 800

# fallback colours by gds layer
COLOURS = {
    (64, 20): ("nwell", 0x9999ff),
    (65, 20): ("diff", 0x00cc66),
    (66, 20): ("poly", 0xff0000),
    (67, 20): ("li", 0xcc66ff),
    (68, 20): ("met1", 0x0000ff),
    (69, 20): ("met2", 0xff00ff),
    (70, 20): ("met3", 0x00cccc),
    (71, 20): ("met4", 0xcccc00),
    (72, 20): ("met5", 0xff9900),
    (89, 44): ("capm", 0x663300),
}


def fail(message):
    print(f"layout/picture.py: {message}", file=sys.stderr)
    sys.exit(1)


def default_properties():
    root = os.environ.get("PDK_ROOT", "")
    return os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        fail(f"{path} has no top cell")
    for cell in tops:
        if cell.name == CELL:
            return cell
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        fail(f"{path} has several top cells and none is {CELL}: {names}")
    return tops[0]


def explicit_layers(view, layout):
    view.clear_layers()
    for info in layout.layer_infos():
        entry = COLOURS.get((info.layer, info.datatype))
        if entry is None:
            continue
        name, colour = entry
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)


def main():
    parser = argparse.ArgumentParser(description="draw the built core GDS as a small PNG")
    parser.add_argument("gds", nargs="?", default="build/layout/ocarail_core.gds")
    parser.add_argument("png", nargs="?", default="doc/ocarail_core_layout.png")
    parser.add_argument("--layers", default=default_properties(),
                        help="klayout layer properties file")
    parser.add_argument("--size", type=int, default=SIZE,
                        help="pixels on the long side")
    parser.add_argument("--dark", action="store_true", help="black background")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        fail(f"no GDS at {args.gds}, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000" if args.dark else "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(args.gds, False)
    except RuntimeError as error:
        fail(f"cannot read {args.gds}: {error}")
    layout = view.cellview(index).layout()
    cell = top_cell(layout, args.gds)
    view.cellview(index).cell = cell

    loaded = False
    if os.path.isfile(args.layers):
        try:
            view.load_layer_props(args.layers)
            loaded = True
        except RuntimeError as error:
            print(f"layout/picture.py: {args.layers} not loaded: {error}", file=sys.stderr)
    if not loaded:
        print("layout/picture.py: using the explicit colour map", file=sys.stderr)
        explicit_layers(view, layout)

    box = cell.dbbox()
    if box.empty():
        fail(f"top cell {cell.name} in {args.gds} is empty")
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    if box.width() >= box.height():
        width, height = args.size, round(args.size * box.height() / box.width())
    else:
        width, height = round(args.size * box.width() / box.height()), args.size

    view.max_hier()
    view.zoom_box(box)
    folder = os.path.dirname(args.png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(args.png, width, height, 0, 1, 0, box, False)
    print(f"{args.png}: {width} x {height} px, {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
