#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  picture of a drawn block from its GDS
# ----------------------------------------------------------------------------
"""Render the top cell of a GDS file to a PNG with the kit's layer colours.

Run it with a Python that has the klayout module ($PYTHON_EXE here):
layout_png.py GDS PNG [--width PIXELS]
"""

import argparse
import os
import pathlib
import sys

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width):
    import klayout.lay as lay

    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not gds.is_file():
        raise SystemExit(f"layout_png: {gds} is missing")
    if not properties.is_file():
        raise SystemExit(f"layout_png: {properties} is missing")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()

    # the picture takes the shape of the cell, with a thin margin
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"layout_png: {gds} has nothing drawn")
    box = box.enlarged(0.02 * box.width(), 0.02 * box.height())
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(argv):
    parser = argparse.ArgumentParser(description="render a GDS to a PNG")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
