"""PNG of the drawn blocks stacked as a column strip, bottom first: klayout -zz -r scripts/plot_strip.py -rd gds="A B" -rd png=OUT"""

import os

import pya

GAP_UM = 4.0

pdk = os.environ["PDK_ROOT"]
strip = pya.Layout()
strip.dbu = 0.001
top = strip.create_cell("column_strip")

# STACK
# Each block is read into the strip's layout and placed above the one before, left edges aligned.
y = 0.0
for path in gds.split():
    block = pya.Layout()
    block.read(path)
    source = block.top_cell()
    cell = strip.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(-box.left, y - box.bottom)))
    y += box.height() + GAP_UM

# PICTURE
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(False)
view.cellview(index).layout().assign(strip)
view.cellview(index).set_cell_name("column_strip")
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
height = 1400
width = max(300, int(height * strip.top_cell().dbbox().width() / strip.top_cell().dbbox().height()))
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
