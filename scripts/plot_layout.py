"""Render the drawn unit array from its GDS to a PNG, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

# drawing layers shown: NWell, Activ, GatPoly, Metal1 to Metal4
SHOWN = {"31/0", "1/0", "5/0", "8/0", "10/0", "30/0", "50/0"}


def main(gds_path, image_path, width=1400):
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(width)
    view.save_image(image_path, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:])
