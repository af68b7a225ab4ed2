import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)

    # text and marker layers clutter a picture this small
    for layer in view.each_layer():
        if layer.source_layer in (63, 111, 189) or layer.source_datatype not in (0, 25):
            layer.visible = False

    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL.gds CELL.png")
    plot(sys.argv[1], sys.argv[2])
