# ============================================================================
# plot.py    PNG picture of a drawn cell from its GDS
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
TITLE_LAYER = db.LayerInfo(255, 0, "title")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Draw a cell of a GDS file as a PNG picture.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default=None, help="title above the cell (default: name and size)")
    parser.add_argument("--width", type=int, default=700, help="picture width in pixels")
    return parser.parse_args(argv)


def plot(gds, cell_name, png, title, width):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"{gds} has no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"cell {cell_name} in {gds} is empty")
    view.select_cell(cell.cell_index(), index)
    if title is None:
        title = f"{cell_name}, {box.width():.1f} x {box.height():.1f} um"

    # title as a text in a spare layer of the loaded copy only
    margin = 0.06 * max(box.width(), box.height())
    size = 0.6 * margin
    text = db.DText(title, db.DTrans(box.left, box.top + 0.3 * margin), size, 0)
    cell.shapes(layout.layer(TITLE_LAYER)).insert(text)
    view.add_missing_layers()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", str(size))
    view.max_hier()
    frame = box.enlarged(margin, margin)
    frame = db.DBox(frame.left, frame.bottom, frame.right, frame.top + margin)
    view.zoom_box(frame)
    height = int(width * frame.height() / frame.width())
    view.save_image(png, width, height)


def main(argv=None):
    arguments = parse_arguments(sys.argv[1:] if argv is None else argv)
    if not os.path.isfile(arguments.gds):
        raise SystemExit(f"no GDS file {arguments.gds}")
    plot(arguments.gds, arguments.cell, arguments.png, arguments.title, arguments.width)


if __name__ == "__main__":
    main()
