import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: cell_picture.py CELL.gds LAYERS.lyp PICTURE.png")
gds, properties, picture = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
if not view.load_layer_props(properties):
    sys.exit(f"cannot read the layer properties {properties}")
view.max_hier()
view.zoom_fit()

top = view.cellview(index).layout().top_cell()
box = top.dbbox()
if box.empty():
    sys.exit(f"{gds} holds nothing to draw")

# the picture keeps the cell's aspect ratio within 640 by 480, so that a long cell is not a thin line
width = 640
height = max(160, min(480, round(width * box.height() / box.width()) + 40))
view.save_image(picture, width, height)
print(top.name, f"{box.width():.6g}", f"{box.height():.6g}")
