"""Draws a routed GDS to a small PNG: python3 flow/layout_png.py IN.gds OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
HEIGHT = 860

# GDS layer, fill colour: cell outlines, then M1 to M6 from the bottom up
LAYERS = [
    ((100, 0), None, 0xb0b0b0),
    ((19, 0), 0xd8d8d8, 0xd8d8d8),
    ((20, 0), 0x4060d0, 0x4060d0),
    ((30, 0), 0x30a040, 0x30a040),
    ((40, 0), 0xd03030, 0xd03030),
    ((50, 0), 0xe09020, 0xe09020),
    ((60, 0), 0x8040b0, 0x8040b0),
]
# title layer, outside the kit's layer map
TITLE_LAYER = (255, 0)


def add_layer(view, index, layer, fill, frame):
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer[0]}/{layer[1]}@{index + 1}"
    properties.frame_color = frame
    if fill is None:
        properties.dither_pattern = 1
    else:
        properties.fill_color = fill
        properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit(f"layout_png: {gds} has no top cell")
    view.clear_layers()
    for layer, fill, frame in LAYERS:
        add_layer(view, index, layer, fill, frame)

    # title above the die, in the layout's own units so that it scales with the picture
    box = top.bbox()
    height = box.height() // 14
    text = db.TextGenerator.default_generator().text(top.name, layout.dbu, height * layout.dbu)
    text.move(box.left, box.top + height // 2)
    top.shapes(layout.layer(*TITLE_LAYER)).insert(text)
    add_layer(view, index, TITLE_LAYER, 0x000000, 0x000000)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    size = os.path.getsize(png)
    print(f"layout_png: {png}, {size} bytes")
    if size > 200_000:
        sys.exit("layout_png: picture above 200 kB")


if __name__ == "__main__":
    main()
