"""Render a GDS to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{gds} has no top cell")
    box = top.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
