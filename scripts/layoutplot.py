"""Picture of the drawn core for the datasheet, from the GDS that make layout writes."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-gds", default="build/layout/rx_core.gds")
    parser.add_argument("-out", default="doc/layout.png")
    parser.add_argument("-width", type=int, default=1600)
    arguments = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for path in (arguments.gds, layers):
        if not os.path.isfile(path):
            sys.exit(f"layoutplot.py: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(arguments.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(arguments.out, arguments.width, height)


main()
