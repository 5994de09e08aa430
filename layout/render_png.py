"""Render a GDS file to a PNG picture with KLayout (python3 with the klayout module)."""
import sys

import klayout.lay as lay


def render(gds, png, pixels=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
