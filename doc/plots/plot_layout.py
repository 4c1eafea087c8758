#!/usr/bin/env python3
"""Draws a GDS as a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 800)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(*sys.argv[1:])
