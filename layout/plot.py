"""Draw a block's GDS as a small PNG for the datasheet, with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py build/layout/BLOCK.gds doc/plots/layout_BLOCK.png
"""
import os
import sys

import klayout.lay as lay

PX = 900  # longer side in pixels: keeps the PNG well under 200 KiB


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    w, h = box.width(), box.height()
    size = (PX, max(1, round(PX * h / w))) if w >= h else (max(1, round(PX * w / h)), PX)
    view.save_image(png, *size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
