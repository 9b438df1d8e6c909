#!/usr/bin/env python3
"""Draw a small picture of a GDS layout for the documents.

Usage: python3 doc/plot_layout.py build/layout/assist_core.gds doc/assist_core.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype, fill colour
LAYERS = {
    (64, 20): 0x9090ff,  # nwell
    (65, 20): 0x00c000,  # diffusion
    (66, 20): 0xff3030,  # poly
    (67, 20): 0x3060ff,  # li
    (68, 20): 0x00b0b0,  # met1
    (69, 20): 0xc0a000,  # met2
    (70, 20): 0xff80ff,  # met3
    (71, 20): 0x80ff80,  # met4
    (89, 44): 0xffa000,  # mim top plate
}


def main(source, target, width=1200, height=700):
    view = lay.LayoutView()
    view.load_layout(source)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in LAYERS
        if key in LAYERS:
            layer.fill_color = LAYERS[key]
            layer.frame_color = LAYERS[key]
        properties.next()
    view.zoom_fit()
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
