"""PNG of a built cell in the kit's layer colours: render.py GDS PNG [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=900, height=480):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    view.load_layer_props(properties)
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:])
