"""Render a drawn block's GDS to a small PNG with the kit's layer colours"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # size the picture to the cell, then fit the cell into it
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


def main(argv):
    if len(argv) != 2:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    gds, png = argv
    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None:
        print(f"layout_png.py: {gds} has no top cell", file=sys.stderr)
        return 1
    print(f"rendering {gds} ({layout.top_cell().name}) to {png}")
    render(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
