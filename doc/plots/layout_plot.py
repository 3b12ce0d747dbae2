#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plot.py     Picture of a drawn cell with the kit's layer colours
# ----------------------------------------------------------------------------

# Runs under $PYTHON_EXE, whose Python has KLayout's modules.

import argparse
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--layers", required=True, help="the kit's .lyp file")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.output, 900, 680)
    return 0


if __name__ == "__main__":
    sys.exit(main())
