#!/usr/bin/env python3
"""Core layout picture"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with their fill colours
LAYERS = {
    (64, 18): 0xf4c2c2,  # deep n-well
    (64, 20): 0xd8e8ff,  # n-well
    (65, 20): 0x3cb043,  # diffusion
    (66, 20): 0xd02020,  # poly
    (68, 20): 0x3050d0,  # metal1
    (69, 20): 0xb030b0,  # metal2
    (70, 20): 0x20b0b0,  # metal3
    (89, 44): 0xc08020,  # MIM top plate
    (71, 20): 0x806040,  # metal4
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"no layout at {args.gds}, run make layout first")

    # Load the layout with every level of hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()

    # Colour the chosen layers and hide the rest
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in LAYERS
        if key in LAYERS:
            props.fill_color = LAYERS[key]
            props.frame_color = LAYERS[key]
            props.dither_pattern = 5
        layer.next()

    # Fit the cell and keep its aspect ratio
    view.zoom_fit()
    box = view.box()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({os.path.getsize(args.out) // 1024} kB) from {args.gds}")


if __name__ == "__main__":
    main()
