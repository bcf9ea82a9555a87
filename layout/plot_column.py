# klayout -zz -r layout/plot_column.py -rd gds=build/layout/cadet_column.gds -rd png=doc/column_layout.png
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the column lies on its side, precharge on the right
layout = pya.Layout()
layout.read(gds)
column = layout.cell("cadet_column")
plot = layout.create_cell("column_plot")
plot.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pya.Trans.R270, 0, 0)))

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = plot
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants and markers hide the devices, so only wells, diffusion, poly, cuts, metals and MIM are shown
shown = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (36, 0), (129, 0), (126, 0), (125, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

box = plot.dbbox().enlarged(0.5, 0.5)
width = 2400
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
