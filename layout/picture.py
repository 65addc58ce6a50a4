"""Picture of a GDS for the documents: python3 layout/picture.py GDS PNG [WIDTH]"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: colour, stipple (0 solid, 1 hollow, others hatched)
STYLE = {
    (31, 0): (0xc8e6c0, 0),   # NWell
    (1, 0): (0x2e9c2e, 0),    # Activ
    (5, 0): (0xd02020, 0),    # GatPoly
    (8, 0): (0x3050d0, 5),    # Metal1
    (10, 0): (0xb040c0, 5),   # Metal2
    (30, 0): (0xe09000, 0),   # Metal3
    (50, 0): (0x008080, 0),   # Metal4
    (67, 0): (0xa0a0a0, 0),   # Metal5
    (36, 0): (0xf0c890, 0),   # MIM
    (126, 0): (0x8a5a2a, 9),  # TopMetal1
}

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
layout = view.cellview(0).layout()
for (number, datatype), (colour, stipple) in STYLE.items():
    if layout.find_layer(number, datatype) is None:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = layout.top_cell().dbbox()
view.save_image(png, width, round(width * box.height() / box.width()))
