"""Draw the core's layout as a PNG: klayout -zz -rd gds=build/gds/aco_core.gds -rd png=doc/layout_aco_core.png -r doc/plot_layout.py"""

import os

import pya

GDS = globals().get("gds", "build/gds/aco_core.gds")
PNG = globals().get("png", "doc/layout_aco_core.png")
WIDTH = 900
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0), (33, 0),
         (8, 25), (10, 25), (126, 25)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "0")
view.set_config("default-text-size", "2")

# only wells, poly, metals, MIM and the port labels: the implant and marker layers hide the wiring
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(PNG, WIDTH, height)
