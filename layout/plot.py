import os

import pya

TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0),
         (49, 0), (50, 0), (67, 0), (126, 0)}

# LAYOUT, TURNED ON ITS SIDE
# The slice is about fourteen times taller than wide, so it is drawn with the array on the right.
layout = pya.Layout()
layout.read(gds)
slice_cell = layout.cell("colslice")
turned = layout.create_cell("turned")
turned.insert(pya.DCellInstArray(slice_cell.cell_index(), pya.DTrans(pya.DTrans.R270)))

# VIEW
view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = turned
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 2800, 230)
