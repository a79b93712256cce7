# klayout -zz -r scripts/column_png.py -rd gds=build/layout/column.gds -rd png=doc/column_layout.png
import os
import sys

import pya

source = pya.Layout()
source.read(gds)
column = source.top_cell()

# column on its side, periphery on the left
layout = pya.Layout()
layout.dbu = source.dbu
column_copy = layout.create_cell(column.name)
column_copy.copy_tree(column)
picture = layout.create_cell("picture")
picture.insert(pya.CellInstArray(column_copy.cell_index(), pya.Trans(pya.Trans.R270)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(properties):
    sys.exit(f"layer properties not found: {properties}")
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.select_cell(picture.cell_index(), 0)
view.zoom_fit()

box = picture.dbbox()
width = 2400
height = int(width * box.height() / box.width()) + 20
view.save_image(png, width, height)
