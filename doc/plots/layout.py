import os

import pya

gds = globals().get("gds", "build/gds/cvc_core.gds")
png = globals().get("png", "doc/cvc_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
shown = {(1, 0), (5, 0), (6, 0), (31, 0), (128, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (67, 0), (36, 0), (126, 0)}
pins = {(8, 25), (10, 25), (30, 25), (50, 25)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Implants and markers only crowd a picture of this size. The pin labels stay, to name the switches.
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in shown | pins
    view.set_layer_properties(node, layer)
    node.next()

view.zoom_fit()
view.save_image(png, 2000, 920)
