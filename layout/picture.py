"""Draw a PNG of a GDS file with the kit's KLayout layer colours."""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1200, height=900):
    if not os.path.isfile(gds):
        sys.exit(f"picture: no layout at {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
