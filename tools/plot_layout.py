"""Draw a GDS layout as a PNG with the kit's layer colours, for the README."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell is empty")
    height = round(width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise ValueError(f"{properties}: missing")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(str(png), width, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=600, help="width of the picture in pixels")
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"plot_layout: {arguments.gds}: missing", file=sys.stderr)
        return 1
    try:
        box = draw(arguments.gds, arguments.png, arguments.width)
    except (RuntimeError, ValueError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
