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

# Metals and the outline only: the cells' own layers would hide the routing at this size
routing = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in routing
    view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
view.save_image(png, 800, 800)
