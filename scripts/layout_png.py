# Renders a GDS to a small PNG with the kit's layer colours: layout_png.py GDS PNG
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# DRAWN LAYERS ONLY
# Pin, label and boundary purposes would cover the devices.
hidden = {(81, 4), (235, 4), (64, 16), (67, 16), (68, 16), (69, 16), (67, 5), (68, 5), (69, 5)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.save_image(png, 420, 660)
