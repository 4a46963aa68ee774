# Picture of the drawn vco_pair for the documentation
# usage: $PYTHON_EXE layout/picture.py build/layout/vco_pair.gds doc/vco_pair_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Implants and markers hide the devices at this scale.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (64, 5), (67, 5), (68, 5), (69, 5)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(layers, node)
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 1600
view.save_image(png, width, int(width * box.height() / box.width()))
