#!/usr/bin/env python3
"""Draws a small PNG of a block's GDS with the kit's KLayout layer colours.

$PYTHON_EXE scripts/layout_png.py build/gds/ptat_core.gds doc/layout_ptat_core.png
"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 800, 600


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout: {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
