"""Core layout plot

    $PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png

Needs the klayout module and PDK_ROOT for the kit's layer colours.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout/plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
