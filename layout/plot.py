"""Plot a drawn GDS to a PNG and print the top cell's size."""

import os
import sys

import klayout.db as db


def cell_size(layout):
    """Width, height (um) and area (um2) of the single top cell's bounding box."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"top cell {tops[0].name} is empty")
    return tops[0].name, box.width(), box.height(), box.width() * box.height()


def plot(gds, png, aspect, width=1000):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, max(200, round(width * aspect)))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.exists(gds):
        sys.exit(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(gds)
    name, width, height, area = cell_size(layout)
    plot(gds, png, height / width)
    print(f"{name}: width {width:.2f} um, height {height:.2f} um, area {area:.0f} um2")


if __name__ == "__main__":
    main(sys.argv)
