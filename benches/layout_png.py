"""A picture of one cell's layout for the datasheet, drawn by KLayout in batch (make datasheet).

    klayout -z -nc -rx -r benches/layout_png.py -rd gds=CELL.gds -rd lyp=LAYERS.lyp -rd png=OUT.png

writes OUT.png (the cell's box at 1200 pixels across, the kit's layer colours, no text) and OUT.json
(the cell's name, its drawn size and the picture's box, in um), which benches/plots.py frames with
axes and a title. KLayout sets gds, lyp and png from -rd; with no display, QT_QPA_PLATFORM=offscreen.
"""

import json

import pya

WIDTH = 1200
MARGIN = 0.02

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (from -rd)
view.load_layer_props(lyp)  # noqa: F821 (from -rd)
view.max_hier()

layout = view.cellview(0).layout()
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{gds}: {len(tops)} top cells, expected one")  # noqa: F821
cell = tops[0]
drawn = cell.dbbox()
if drawn.empty() or drawn.width() <= 0 or drawn.height() <= 0:
    raise RuntimeError(f"{gds}: cell {cell.name} is empty")  # noqa: F821
box = drawn.enlarged(MARGIN * drawn.width(), MARGIN * drawn.width())
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)  # noqa: F821

with open(png.rsplit(".", 1)[0] + ".json", "w") as handle:  # noqa: F821
    json.dump({"cell": cell.name, "width_um": drawn.width(), "height_um": drawn.height(),
               "picture_um": [box.left, box.bottom, box.right, box.top]}, handle)
