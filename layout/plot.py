# Generates doc/plots/bvd_core_layout.png, a picture of the drawn output core, from the GDS of make layout:
#   klayout -zz -rd gds=build/layout/bvd_core.gds -rd png=doc/plots/bvd_core_layout.png -r layout/plot.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
# The PCells' own texts (layer 63) would cover the devices.
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source_layer == 63:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 900)
