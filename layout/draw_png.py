# ==============================================================================
# draw_png.py    Picture of a drawn cell for the documents
# ==============================================================================
# Run with the klayout module's Python: draw_png.py CELL.gds OUT.png

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 700)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: draw_png.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
