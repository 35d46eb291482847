import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Implant and marker layers hide the devices, so only wells, diffusion, poly and metals are drawn
shown = {"NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM"}
layer = view.begin_layers()
while not layer.at_end():
    properties_node = layer.current()
    properties_node.visible = properties_node.source_name in shown or properties_node.name.split(".")[0] in shown
    layer.next()

view.save_image(png, 800, 174)
