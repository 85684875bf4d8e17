import os
import pya

# Variables from the command line: gds (input), png (output); routing=1 shows the metals and the outline only
view = pya.LayoutView()
view.load_layout(gds)
view.max_hier()
props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

metals_only = globals().get("routing") == "1"
routing_layers = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if metals_only:
        # the standard cells' own layers would hide the routing at this size
        node.visible = (node.source_layer, node.source_datatype) in routing_layers
    else:
        # fills off: outlines keep the devices legible at this size
        node.dither_pattern = 1
        node.width = 1
    view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
if metals_only:
    view.save_image(png, 800, 800)
else:
    view.save_image(png, 1000, 1500)
