import os
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/indigo_integrator_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/indigo_integrator_core.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, False)
view.load_layer_props(properties)
view.max_hier()

# hide the marker layers, which would wash out the devices
hidden = {(44, 0), (31, 0), (14, 0), (40, 0), (51, 0), (63, 0), (32, 0)}
layout = view.active_cellview().layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False

view.zoom_fit()
view.save_image(target, 1200, 800)
