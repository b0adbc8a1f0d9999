# ==============================================================================
# layoutplot.py  TIA layout plot for the datasheet
# ==============================================================================

# Writes doc/tia_layout.png from build/layout/tia.gds ('make layout-plot'),
# drawn with the kit's KLayout layer colours.

import argparse
import os

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400


def render(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such layout, run 'make layout' first")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    layout = db.Layout()
    layout.read(gds)
    size = layout.top_cell().dbbox()
    height = int(WIDTH * size.height() / size.width()) + 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.resize(WIDTH, height)
    view.zoom_box(size.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH, height)
    print(f"{png}: {size.width():.1f} x {size.height():.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
