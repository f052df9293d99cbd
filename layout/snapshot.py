import os
import sys

import pya

GDS, PNG = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/power_core.gds", "doc/power_core_layout.png")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(TECH)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# Cuts, implants and pin shapes are left out, so the arrays and the straps stay readable
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (30, 0), (126, 0), (10, 25), (134, 25)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 560, 720)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
