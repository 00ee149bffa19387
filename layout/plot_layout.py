#!/usr/bin/env python3
import sys

import klayout.lay as lay

# LAYERS
# GDS layer/datatype of the kit, and the colour each is drawn in.
LAYERS = [
    ("nwell", 64, 20, "#d0d0d0"),
    ("diff", 65, 20, "#3cb043"),
    ("tap", 65, 44, "#7fd47f"),
    ("poly", 66, 20, "#d02020"),
    ("li1", 67, 20, "#a070d0"),
    ("met1", 68, 20, "#2060e0"),
    ("met2", 69, 20, "#e0a020"),
    ("met3", 70, 20, "#20b0b0"),
    ("met4", 71, 20, "#b05090"),
    ("capm", 89, 44, "#606060"),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
