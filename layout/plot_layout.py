"""Draw the dac_array GDS as a small PNG for the documents."""
import os
import sys

import klayout.lay as lay

HEIGHT = 900
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    width = int(HEIGHT * box.width() / box.height())
    view.save_image_with_options(png, width, HEIGHT, 0, 0, 0, box, False)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
