"""Writes a PNG of the drawn core from its GDS, for the docs."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top; the rest would only hide these
SHOWN = ["64/18", "64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20", "72/20"]


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(*sys.argv[1:3])
