import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
