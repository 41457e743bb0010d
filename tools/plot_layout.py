#!/usr/bin/env python3
"""Plot a GDS top cell to a small PNG with KLayout's own renderer."""

import argparse

import klayout.lay as lay

# layer, datatype, colour: wells, diffusion, poly, local interconnect and metals
LAYERS = [
    (64, 20, 0xb0b0b0),
    (65, 20, 0x40a040),
    (65, 44, 0x80c080),
    (66, 20, 0xd04040),
    (67, 20, 0x9060c0),
    (68, 20, 0x4060e0),
    (69, 20, 0xe0a020),
    (70, 20, 0x20b0b0),
    (89, 44, 0xe060a0),
    (71, 20, 0x606060),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = "%d/%d@1" % (layer, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
