"""Render a GDS file to a PNG with the kit's layer colours: picture.py GDS PNG LAYER_PROPERTIES."""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: picture.py GDS PNG LAYER_PROPERTIES")
    gds, png, properties = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
