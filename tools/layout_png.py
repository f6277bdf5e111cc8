#!/usr/bin/env python3
"""Picture of a sky130 GDS for the block documents: python3 tools/layout_png.py GDS PNG.
Needs the klayout Python module."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom up: (layer, datatype, colour, dither pattern)
STYLE = [
    (65, 20, 0x40C040, 5),    # diff
    (65, 44, 0xB0B030, 5),    # tap
    (66, 20, 0xE03030, 0),    # poly
    (66, 13, 0xFF9090, 1),    # poly resistor
    (67, 20, 0xA070D0, 9),    # li
    (68, 20, 0x3070F0, 9),    # met1
    (69, 20, 0xF0A000, 10),   # met2
    (70, 20, 0x20C0C0, 11),   # met3
]
WIDTH = 560


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 1, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
