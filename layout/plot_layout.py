"""Layout picture: a PNG of the built core's GDS, with the kit's KLayout layer colours.

    $PYTHON_EXE layout/plot_layout.py build/layout/saith_core.gds docs/saith_core_layout.png

Generates the committed docs/saith_core_layout.png (make layout-png); run with KLayout's
Python module ($PYTHON_EXE has it).
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 700


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv
    if not os.path.isfile(gds):
        print(f"plot_layout: no such layout {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {png} ({WIDTH} x {HEIGHT})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
