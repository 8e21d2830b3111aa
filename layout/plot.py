import os

import pya

GDS = os.environ.get("CLASP_CORE_GDS", "build/gds/clasp_core.gds")
PNG = os.environ.get("CLASP_CORE_PNG", "doc/plots/clasp_core_layout.png")
WIDTH = int(os.environ.get("CLASP_CORE_PNG_WIDTH", "1000"))
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# implants, blocks and markers hide the devices, so only these are drawn
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (128, 0), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "1")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()))
