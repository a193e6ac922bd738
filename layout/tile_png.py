# Tile layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = "build/layout/tile.gds"
png = "doc/tile.png"
layer_properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers worth showing (GDS layer, datatype); implants, markers and pins stay hidden
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}

# check the inputs
for path in (gds, layer_properties):
    if not os.path.isfile(path):
        sys.exit(f"tile_png: {path} is missing")
print(f"tile_png: reading {gds}")

# load and pick the layers
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

# render at about 30 pixels a micron
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = int(box.width() * 30)
height = int(box.height() * 30)
view.save_image(png, width, height)
print(f"tile_png: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB")
