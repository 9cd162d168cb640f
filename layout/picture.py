# Rajir core picture

import os

import pya

# This writes the committed PNG of the core, doc/rajir_core_layout.png
SOURCE = "build/gds/rajir_core.gds"
TARGET = "doc/rajir_core_layout.png"
PIXELS = 720
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the plates' solid layers and keep their MIM outlines, so the leaves and wires show
hidden = {(129, 0), (126, 0), (125, 0), (67, 0), (66, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(TARGET, PIXELS, PIXELS)
print(f"picture of {SOURCE} written to {TARGET}")
