#!/usr/bin/env python3
# ============================================================================
# render.py             PNG of the drawn current array
# ============================================================================
"""Render a GDS to a PNG with KLayout's default layer colours.

Run with the Python that carries the klayout module:
  $PYTHON_EXE layout/render.py build/layout/current_array.gds doc/current_array.png
"""

import sys

import klayout.lay as lay

WIDTH = 600
HEIGHT = 1000


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
