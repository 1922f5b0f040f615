#!/usr/bin/env python3
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers only, bottom to top: (layer, datatype, colour, KLayout stipple)
LAYERS = [
    (64, 20, 0xb0b070, 1), (65, 20, 0x30b030, 0), (65, 44, 0x208020, 0), (66, 20, 0xd03030, 0),
    (66, 13, 0x900090, 0), (67, 20, 0x8080ff, 1), (68, 20, 0x4090d0, 1),
    (69, 20, 0xc0a000, 1), (70, 20, 0x00a0a0, 1), (89, 44, 0xff8000, 3), (71, 20, 0x806040, 1),
]


def main(gds, png, pixels=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = int(pixels * box.height() / box.width())
    view.save_image(png, pixels, max(height, 1))


if __name__ == "__main__":
    main(*sys.argv[1:3], *(int(word) for word in sys.argv[3:4]))
