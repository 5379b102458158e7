# ==============================================================================
# plot.py   renders the drawn decision core to a PNG
# ==============================================================================

import os
import sys

import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 900


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"plot.py: no layout {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
