#!/usr/bin/env python3
import sys

import klayout.lay as lay


def main(gds, layer_properties, png):
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)


if __name__ == "__main__":
    main(*sys.argv[1:4])
