import os
import pya

# Variables from the command line: gds (input), png (output)
view = pya.LayoutView()
view.load_layout(gds)
view.max_hier()
props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fills off: outlines keep the devices legible at this size
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.dither_pattern = 1
    node.width = 1
    view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
view.save_image(png, 1000, 1500)
