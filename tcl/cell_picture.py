import math
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: cell_picture.py CELL.gds LAYERS.lyp PICTURE.png")
gds, properties, picture = sys.argv[1:]

view = lay.LayoutView(True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
if not view.load_layer_props(properties):
    sys.exit(f"cannot read the layer properties {properties}")
view.max_hier()

layout = view.cellview(index).layout()
top = layout.top_cell()
box = top.dbbox()
if box.empty():
    sys.exit(f"{gds} holds nothing to draw")


def scale_length(width):
    """the largest of 1, 2 and 5 times a power of ten that fits in a fifth of the width"""
    decade = 10 ** math.floor(math.log10(width / 5))
    return max(step * decade for step in (1, 2, 5) if step * decade <= width / 5)


# Port names are the top cell's labels, drawn once each on a layer of their own. Every other text,
# the device generators' included, is removed from the copy in memory, because the view draws
# either every text or none.
ports = {}
for layer in layout.layer_indexes():
    for shape in top.shapes(layer).each():
        if shape.is_text():
            ports.setdefault(shape.text_string, shape.dtext.trans.disp)
for cell in layout.each_cell():
    for layer in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
        for shape in texts:
            cell.shapes(layer).erase(shape)
if not ports:
    sys.exit(f"{gds} has no port label in its top cell {top.name}")
label_layer = layout.layer(db.LayerInfo(1000, 0, "ports"))
for name, place in ports.items():
    top.shapes(label_layer).insert(db.DText(name, db.DTrans(place)))
labels = lay.LayerPropertiesNode()
labels.source = "1000/0@1"
labels.name = "ports"
labels.frame_color = 0x000000
labels.fill_color = 0x000000
view.insert_layer(view.end_layers(), labels)
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
view.set_config("default-text-size", f"{box.width() / 45:.4g}")
view.set_config("apply-text-trans", "false")

# scale bar under the cell's lower left corner
length = scale_length(box.width())
margin = box.height() * 0.08 + box.width() * 0.04
y = box.bottom - margin / 2
ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left, y)
ruler.p2 = db.DPoint(box.left + length, y)
ruler.fmt = f"{length:g} µm"
ruler.style = lay.Annotation.StyleRuler
ruler.outline = lay.Annotation.OutlineDiag
view.insert_annotation(ruler)
view.zoom_box(db.DBox(box.left, box.bottom - margin, box.right, box.top).enlarged(box.width() * 0.02, box.height() * 0.02))

# the picture keeps the cell's aspect ratio within 640 by 480, so that a long cell is not a thin line
width = 640
height = max(160, min(480, round(width * (box.height() + margin) / box.width()) + 40))
view.save_image(picture, width, height)
print(top.name, f"{box.width():.6g}", f"{box.height():.6g}")
