"""Generates doc/cfta_layout.png, a picture of the cfta core layout, from build/layout/cfta.gds.

Usage: $PYTHON_EXE scripts/layout_png.py build/layout/cfta.gds doc/cfta_layout.png
Needs the klayout Python module (make layout-png).
"""

import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, purpose, colour, KLayout dither pattern (0 solid, 1 hollow, 2.. stipples)
LAYERS = [
    ("nwell", 64, 20, 0xDCEDC8, 0),
    ("diff", 65, 20, 0x43A047, 0),
    ("tap", 65, 44, 0x81C784, 0),
    ("poly", 66, 20, 0xE53935, 0),
    ("li1", 67, 20, 0x8E24AA, 2),
    ("met1", 68, 20, 0x1E88E5, 5),
    ("met2", 69, 20, 0xEC407A, 9),
    ("met3", 70, 20, 0x00ACC1, 5),
    ("capm", 89, 44, 0x5D4037, 1),
    ("met4", 71, 20, 0xFB8C00, 9),
    ("met5", 72, 20, 0x6D4C41, 1),
]
WIDTH = 1000


def main(gds, png, layers=LAYERS):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    cv = view.cellview(view.load_layout(gds, True))
    style = {(layer, purpose): (name, colour, dither) for name, layer, purpose, colour, dither in layers}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        if key in style:
            node.name, colour, dither = style[key]
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = dither
            node.visible = True
        else:
            node.visible = False
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = cv.cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
