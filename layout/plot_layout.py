#!/usr/bin/env python3
# Layout plot

import sys

import klayout.db as db
import klayout.lay as lay

# Drawing layers shown, bottom to top, with their colours
LAYERS = [
    ((64, 20), 0xc8c8ff, "nwell"), ((65, 20), 0x3cb43c, "diff"), ((65, 44), 0x7a9a3c, "tap"),
    ((66, 20), 0xd23c3c, "poly"), ((67, 20), 0x9a6adc, "li1"), ((68, 20), 0x3c78d2, "met1"),
    ((69, 20), 0xd2a03c, "met2"), ((70, 20), 0x3cc8c8, "met3"), ((71, 20), 0x8c8c8c, "met4"),
]


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if layer in (68, 69, 70, 71) else 0
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / max(box.width(), 1e-9))
    view.save_image(png, width, max(height, 200))
    print(f"plot: {png}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
