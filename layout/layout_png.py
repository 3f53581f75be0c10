#!/usr/bin/env python3
# Layout picture

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(description="write a PNG of a GDS with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560)
    args = parser.parse_args()

    # load with every hierarchy level shown
    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}, {args.width} x {height} px, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
