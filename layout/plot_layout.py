"""A PNG of a built GDS in the kit's KLayout colours (make layout-png)."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 700


def main(argv):
    if len(argv) not in (2, 4):
        print("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH HEIGHT]", file=sys.stderr)
        return 2
    gds, png = argv[:2]
    width, height = (int(argv[2]), int(argv[3])) if len(argv) == 4 else (WIDTH, HEIGHT)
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
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
