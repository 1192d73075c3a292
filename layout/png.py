#-------------------------------------------------------------------------------
# png.py  Picture of a layout for the documents
#-------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Height follows the drawing, so the picture keeps its proportions
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
