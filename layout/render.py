import os

import pya

MARKERS = {51, 52, 63}  # HeatTrans, HeatRes and TEXT, which only repeat the device names

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (klayout -zz -r layout/render.py -rd gds=FILE -rd png=FILE [-rd size=PIXELS])
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer in MARKERS:
        properties = layers.current().dup()
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
pixels = int(globals().get("size", 700))
view.save_image(png, pixels, pixels)  # noqa: F821
